"""Wake start sweep (`make wake-start`): the oscillator's start phase from its hold, released by the
reference through the fine delay and the retimer, under the tank's seeded thermal noise, at each corner.

Why: a warm wake relocks fast only if the first fb edge lands near the reference, and that needs the
tank's phase at the wake set by the design: a start from a balanced tank takes its phase from noise
(uniform over a period). The oscillator now starts from a hold (a clamp across the tank and a preset
current in the coil, circuits/dilaro_vco.sp) that the retimer (circuits/dilaro_divsync.sp) releases on an
edge of the fine delay's output (circuits/dilaro_fdel.sp); both blocks are judged here and are not yet in
the top (docs/notes/vco-hold-capacitance.md). This sweep shows, at each corner, that the
start's phase against the reference
  - spreads by at most 1 ps rms over 8 noise seeds (the noise a seeded transient current across the
    tank, sized from .noise: benches/blocks/wake_start_noise.sp, the larger of the held and the
    released point's densities),
  - moves one for one with the fine delay's code, monotonically (8 codes over the range, noise on),
  - moves by a few ps at most under the kit's mismatch (5 samples, noise on).
A noiseless run is not evidence of a start phase, so every transient here has the noise on.

Each run is benches/blocks/wake_start.sp in a folder of its own, the corner's header with ngspice's seed
set (.option seed=N; for the mismatch samples with MC_MM_SWITCH=1 too), --jobs at a time. Prints a line
a run and a summary a corner, and writes them to OUT/results.txt. Not a signoff bench: a longer sweep whose
results the project records (docs/notes/wake-start-phase.md). A run that fails is printed as failed and
counted; the sweep exits non-zero when any run failed or a claim above is missed at a corner.
"""

import argparse
import math
import os
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import blocks, spice                            # noqa: E402

DECK = ROOT / "benches" / "blocks" / "wake_start.sp"
NOISE_DECK = ROOT / "benches" / "blocks" / "wake_start_noise.sp"
TS = 5e-12                      # the noise current's sample time in wake_start.sp (trrandom's TS)
NOISE_SEEDS = tuple(range(1, 9))
MISMATCH_SEEDS = tuple(range(101, 106))
CODES = (0, 9, 18, 27, 36, 45, 54, 63)
MID_CODE = 32
SPREAD_MAX_PS = 1.0             # the start's rms spread over the noise seeds
ONE_FOR_ONE_PS = 5.0            # start - refw over the codes: within this of its mean
MISMATCH_PS = 5.0               # the start's first crossing after hold's fall under mismatch: within this of the nominal
FB_DECK = ROOT / "benches" / "blocks" / "wake_fb.sp"
FREF = 156.25e6
FB_CODES = (0, 21, 42, 63)
# the band and the control voltage a wake holds at each corner and N: the model bench's picks and the
# tracking gear's lock voltages in its tables (by-hand runs build/runs/m20d-tt, m20c-slow, m20d-fast of
# 2026-12-22, this tree); the fb runs correct the first fb edge for what is left of N fref (fb_error)
WAKE_POINTS = {"tt": {25: (7, 0.8297), 26: (3, 0.8598)},
               "slow": {25: (5, 0.7359), 26: (1, 0.6362)},
               "fast": {25: (8, 0.8511), 26: (3, 0.8281)}}
FB_FIGURES = ("refw_ps", "hold_ps", "fb1_ps", "f_ghz")
FIGURES = ("refw_ps", "hold_ps", "start_ps", "first_ps", "period_ps", "lead_ps", "swing_v", "nbias_rel_v", "nbias_end_v")


def sigma_from_density(density, ts=TS):
    """The standard deviation (A) of a Gaussian current held for ts (s) a sample whose one-sided density
    at low frequency is density (A/sqrt(Hz)): S = 2 sigma^2 ts."""
    if not density > 0 or not ts > 0:
        raise blocks.BlockError(f"noise density {density!r} A/sqrt(Hz) or sample time {ts!r} s is not positive")
    return density / math.sqrt(2 * ts)


def parse_start(text):
    """wake_start.sp's figures (FIGURES) from its output; BlockError when one is missing or garbled, or
    when the tank did not reach a swing (swing_v under 0.3 V)."""
    values = spice.values(text)
    missing = [k for k in FIGURES if k not in values]
    if missing:
        raise blocks.BlockError(f"wake_start: no {', '.join(missing)} in the run's output")
    out = {k: values[k] for k in FIGURES}
    if not out["swing_v"] > 0.3:
        raise blocks.BlockError(f"wake_start: the tank's swing is {out['swing_v']:.3g} V at the end: no start")
    return out


def parse_fb(text):
    """wake_fb.sp's figures (FB_FIGURES); BlockError when one is missing or the tank ran below 3 GHz."""
    values = spice.values(text)
    missing = [k for k in FB_FIGURES if k not in values]
    if missing:
        raise blocks.BlockError(f"wake_fb: no {', '.join(missing)} in the run's output")
    out = {k: values[k] for k in FB_FIGURES}
    if not 3.0 < out["f_ghz"] < 5.0:
        raise blocks.BlockError(f"wake_fb: the tank ran at {out['f_ghz']:.4g} GHz")
    return out


def fb_time(fb1_ps, hold_ps, f_ghz, n):
    """The first fb edge's time from the releasing edge (ps) with the tank's frequency corrected to N fref:
    the count of tank cycles from the start (hold's fall) to that edge is fixed, so at N fref the edge
    comes (fb1 - hold) (f / (N fref) - 1) later than at f. Both times from the releasing edge (ps)."""
    if n not in (25, 26) or not f_ghz > 0:
        raise blocks.BlockError(f"fb_time: N {n} or frequency {f_ghz} GHz is not usable")
    return fb1_ps + (fb1_ps - hold_ps) * (f_ghz * 1e9 / (n * FREF) - 1)


def residual_ps(at_ps):
    """A time from a reference edge (ps) against the nearest reference edge: -3200 .. +3200 ps."""
    period = 1e12 / FREF
    return at_ps - period * round(at_ps / period)


def parse_noise(text, hv, vdd):
    """wake_start_noise.sp's density (A/sqrt(Hz)); BlockError when missing or not positive, or when the
    hold's pre (the clamp's gate) at the operating point is not as the run asked (hv = 1: above 0.9 vdd,
    held; 0: under 0.1 vdd, released)."""
    values = spice.values(text)
    if "op_pre_v" not in values:
        raise blocks.BlockError("wake_start_noise: no op_pre_v in the run's output")
    if not (values["op_pre_v"] > 0.9 * vdd if hv else values["op_pre_v"] < 0.1 * vdd):
        raise blocks.BlockError(f"wake_start_noise: the hold's pre is at {values['op_pre_v']:.3g} V, not "
                                f"{'held' if hv else 'released'}")
    if "in_a_rthz" not in values:
        raise blocks.BlockError("wake_start_noise: no in_a_rthz in the run's output")
    if not values["in_a_rthz"] > 0:
        raise blocks.BlockError(f"wake_start_noise: density {values['in_a_rthz']!r} is not positive")
    return values["in_a_rthz"]


def spread_ps(values):
    """The rms deviation about the mean (ps) of start phases (ps); BlockError with fewer than two."""
    if len(values) < 2:
        raise blocks.BlockError(f"a spread needs two runs or more, not {len(values)}")
    return statistics.pstdev(values)


def code_check(rows):
    """rows: (code, refw_ps, start_ps). Returns (monotonic, worst |start - refw - mean| ps, the slope of
    start against refw). Sorted by code here, so the rows may come in any order."""
    if len(rows) < 3:
        raise blocks.BlockError(f"the code check needs three codes or more, not {len(rows)}")
    rows = sorted(rows)
    starts = [r[2] for r in rows]
    monotonic = all(b > a for a, b in zip(starts, starts[1:]))
    lag = [r[2] - r[1] for r in rows]
    mean = statistics.mean(lag)
    xs, ys = [r[1] for r in rows], starts
    mx, my = statistics.mean(xs), statistics.mean(ys)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return monotonic, max(abs(v - mean) for v in lag), slope


def code_params(code):
    """The deck's .param values c5..c0 for a code 0..63."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} is outside 0..63")
    return {f"c{b}": (code >> b) & 1 for b in range(6)}


def deck_text(path, params):
    """The deck with its .param line's values replaced by params (each name must be on that line)."""
    lines = path.read_text().splitlines()
    at = [i for i, line in enumerate(lines) if line.startswith(".param ")]
    if len(at) != 1:
        raise blocks.BlockError(f"{path.name}: not one .param line")
    words = dict(w.split("=", 1) for w in lines[at[0]].split()[1:])
    for key, value in params.items():
        if key not in words:
            raise blocks.BlockError(f"{path.name}: no parameter {key}")
        words[key] = f"{value:.6g}" if isinstance(value, float) else str(value)
    lines[at[0]] = ".param " + " ".join(f"{k}={v}" for k, v in words.items())
    return "\n".join(lines) + "\n"


def run_one(out, corner_name, kind, seed, params, deck=DECK):
    """One run in its own folder; returns its output's text."""
    corner = spice.corners()[corner_name]
    folder = spice.prepare(out / corner_name / f"{kind}-{seed}-{params.get('code', 'n')}", corner)
    (folder / "header.spice").write_text(spice.seeded_header(corner, seed, mismatch=kind == "mm"))
    deck_params = {k: v for k, v in params.items() if k != "code"}
    # the varactor model's cosh may overflow in the operating point's gmin stepping (the band's bits and
    # the control voltage decide where); accepted only when the stepping then completed
    out = spice.run(deck_text(deck, deck_params), folder, deck.stem, bench=deck, tolerate=spice.COSH_OVERFLOW)
    spice.op_cosh_check(out, f"{folder / deck.stem}.sp")
    return out


def corner_tasks(corner, sigma):
    tasks = [(corner, "noise", s, dict(code=MID_CODE, sig=sigma, **code_params(MID_CODE))) for s in NOISE_SEEDS]
    tasks += [(corner, "code", NOISE_SEEDS[0], dict(code=c, sig=sigma, **code_params(c))) for c in CODES]
    tasks += [(corner, "mm", s, dict(code=MID_CODE, sig=sigma, **code_params(MID_CODE))) for s in MISMATCH_SEEDS]
    return tasks


def fb_tasks(corner, sigma):
    tasks = []
    for n, (band, v0) in WAKE_POINTS[corner].items():
        bits = {f"bit{k}": (band >> k) & 1 for k in range(4)}
        tasks += [(corner, f"fb{n}", NOISE_SEEDS[0], dict(code=c, sig=sigma, v0=v0, sel=int(n == 26), **bits,
                                                          **code_params(c))) for c in FB_CODES]
    return tasks


def summarise_fb(corner, rows):
    """Lines for the fb runs of one corner: the residual at each code and N, and its slope on the line's
    delay. rows: dicts with kind (fb25 / fb26), code, FB_FIGURES and at_ps (fb_time)."""
    lines, ok = [], True
    for n in (25, 26):
        mine = sorted((r["code"], r["refw_ps"], r["at_ps"]) for r in rows if r["kind"] == f"fb{n}")
        if len(mine) < 3:
            lines.append(f"{corner} N = {n}: fewer than three fb runs")
            ok = False
            continue
        mono, dev, slope = code_check(mine)
        ok = ok and mono and dev <= ONE_FOR_ONE_PS
        lines.append(f"{corner} N = {n}: first fb edge less the reference (corrected to N fref) "
                     + ", ".join(f"code {c}: {residual_ps(t):+.1f}" for c, _, t in mine) + " ps; against the line's delay: "
                     + f"slope {slope:.4f}, within {dev:.2f} ps of one for one, {'monotonic' if mono else 'NOT monotonic'}")
    return lines, ok


def summarise(corner, rows, density, sigma):
    """Lines for one corner and whether its claims hold. rows: dicts with kind, seed, code and FIGURES."""
    noise = [r["start_ps"] for r in rows if r["kind"] == "noise"]
    codes = [(r["code"], r["refw_ps"], r["start_ps"]) for r in rows if r["kind"] == "code"]
    mm = [r for r in rows if r["kind"] == "mm"]
    lead0 = statistics.mean(r["lead_ps"] for r in rows if r["kind"] == "noise")
    first0 = statistics.mean(r["first_ps"] for r in rows if r["kind"] == "noise")
    refw0 = statistics.mean(r["refw_ps"] for r in rows if r["kind"] == "noise")
    ret0 = statistics.mean(r["hold_ps"] - r["refw_ps"] for r in rows if r["kind"] == "noise")
    sd = spread_ps(noise)
    mono, dev, slope = code_check(codes)
    centre = statistics.mean(noise)
    moves = [r["first_ps"] - first0 for r in mm]
    grown = [r["lead_ps"] - lead0 for r in mm]
    ok = sd <= SPREAD_MAX_PS and mono and dev <= ONE_FOR_ONE_PS and bool(mm) and max(abs(m) for m in moves) <= MISMATCH_PS
    lines = [f"{corner}: noise density {density:.4g} A/sqrt(Hz) (sigma {sigma * 1e6:.3f} uA a {TS * 1e12:g} ps sample)",
             f"{corner}: start over {len(noise)} noise seeds (code {MID_CODE}): mean {centre:.2f} ps, rms {sd:.3f} ps, "
             f"range {min(noise):.2f} .. {max(noise):.2f} ps (bound {SPREAD_MAX_PS} ps rms)",
             f"{corner}: codes {', '.join(str(c[0]) for c in sorted(codes))}: refw {min(c[1] for c in codes):.1f} .. "
             f"{max(c[1] for c in codes):.1f} ps, start - refw within {dev:.2f} ps of its mean (bound {ONE_FOR_ONE_PS} ps), "
             f"slope {slope:.4f}, {'monotonic' if mono else 'NOT monotonic'}",
             (f"{corner}: mismatch ({len(mm)} samples, noise on): the start's first crossing after hold's fall moves "
              + ", ".join(f"{m:+.2f}" for m in moves) + f" ps (largest {max(abs(m) for m in moves):.2f} ps, bound "
              + f"{MISMATCH_PS} ps); the grown tank's phase referred back with its own period (lead) "
              + ", ".join(f"{m:+.2f}" for m in grown) + " ps; the line's delay " + ", ".join(f"{r['refw_ps'] - refw0:+.1f}" for r in mm)
              + " ps and the retimer's " + ", ".join(f"{r['hold_ps'] - r['refw_ps'] - ret0:+.1f}" for r in mm)
              + " ps (static: the calibration's)")
             if mm else f"{corner}: no mismatch sample ran",
             f"{corner}: {'met' if ok else 'MISSED'}"]
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice each (at most the cores)")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "wake-start"))
    parser.add_argument("--parts", nargs="+", choices=("start", "fb"), default=["start", "fb"],
                        help="start: the oscillator's start (noise seeds, codes, mismatch); fb: the first fb edge "
                             "with the divider, at FB_CODES and N = 25, 26")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, os.cpu_count() or 1))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    lines, failed, all_ok = [], [], True
    densities = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        nz = {(c, hv): pool.submit(run_one, out, c, f"nz{hv}", 1, {"hv": hv}, NOISE_DECK)
              for c in args.corners for hv in (0, 1)}
        for c in args.corners:
            try:
                densities[c] = max(parse_noise(nz[(c, hv)].result(), hv, spice.corners()[c]["vdd"]) for hv in (0, 1))
            except (spice.SimError, blocks.BlockError) as error:
                failed.append(f"{c} noise: {error}")
        tasks = [t for c in densities for t in
                 (corner_tasks(c, sigma_from_density(densities[c])) if "start" in args.parts else [])
                 + (fb_tasks(c, sigma_from_density(densities[c])) if "fb" in args.parts else [])]
        futures = [(t, pool.submit(run_one, out, *t, deck=FB_DECK if t[1].startswith("fb") else DECK)) for t in tasks]
        rows = {c: [] for c in densities}
        for (corner, kind, seed, params), fut in futures:
            try:
                if kind.startswith("fb"):
                    row = dict(parse_fb(fut.result()), kind=kind, seed=seed, code=params["code"])
                    row["at_ps"] = fb_time(row["fb1_ps"], row["hold_ps"], row["f_ghz"], int(kind[2:]))
                else:
                    row = dict(parse_start(fut.result()), kind=kind, seed=seed, code=params["code"])
            except (spice.SimError, blocks.BlockError) as error:
                failed.append(f"{corner} {kind} seed {seed} code {params['code']}: {error}")
                print(f"wake-start: failed: {failed[-1]}", flush=True)
                continue
            rows[corner].append(row)
            if kind.startswith("fb"):
                line = (f"{corner} {kind} seed {seed} code {params['code']}: refw {row['refw_ps']:.2f} hold {row['hold_ps']:.1f} "
                        f"fb1 {row['fb1_ps']:.2f} ps at {row['f_ghz']:.5f} GHz, corrected {row['at_ps']:.2f} ps, "
                        f"residual {residual_ps(row['at_ps']):+.2f} ps")
                lines.append(line)
                print(f"wake-start: {line} ({time.time() - started:.0f} s)", flush=True)
                continue
            line = (f"{corner} {kind} seed {seed} code {params['code']}: refw {row['refw_ps']:.2f} hold {row['hold_ps']:.2f} "
                    f"start {row['start_ps']:.3f} first {row['first_ps']:.3f} lead {row['lead_ps']:.3f} period {row['period_ps']:.3f} ps, swing {row['swing_v']:.3f} V, nbias {row['nbias_rel_v']:.4f} / "
                    f"{row['nbias_end_v']:.4f} V")
            lines.append(line)
            print(f"wake-start: {line} ({time.time() - started:.0f} s)", flush=True)
    summary = []
    for c in densities:
        for part, fn in (("start", lambda: summarise(c, [r for r in rows[c] if not r["kind"].startswith("fb")],
                                                     densities[c], sigma_from_density(densities[c]))),
                         ("fb", lambda: summarise_fb(c, [r for r in rows[c] if r["kind"].startswith("fb")]))):
            if part not in args.parts:
                continue
            try:
                more, ok = fn()
            except blocks.BlockError as error:
                more, ok = [f"{c}: no {part} summary: {error}"], False
            summary += more
            all_ok = all_ok and ok
    head = [f"generated by benches/wake_start.py: corners {' '.join(args.corners)}, {len(failed)} runs failed"]
    (out / "results.txt").write_text("\n".join(head + lines + summary + [f"failed: {f}" for f in failed]) + "\n")
    print("\n".join(summary))
    return 1 if failed or not all_ok else 0


if __name__ == "__main__":
    sys.exit(main())
