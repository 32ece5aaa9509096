"""A band searched at one end of the temperature range, held at the other (signoff's bench `bandtemp`).

The logic searches the band once, at a start, and keeps it through both standbys while the die moves
anywhere in -40..105 C; the loop has to find N x fref with that band inside the pump's matched control
range, at N = 25 and 26, at every process corner and supply end. At the corner that signoff gives (its
process, res and cap: $SIGNOFF_HEADER), for each supply end (1.71 and 1.89 V) and each direction (searched
at -40 C and held at 105 C, and the other way round), this bench
  1. runs the logic's band search (dilaro.bandsearch.sar, code by code) on the oscillator's transistor
     runs at the search's temperature, at the bias block's vpreset of that temperature, for 3.90625 and
     4.0625 GHz; the bands it may keep are the result and, where the result's frequency lies within two
     counts of the logic's 512-cycle window above the target, the next faster code too
     (dilaro.bandhold.search_candidates);
  2. at the hold's temperature, takes the pump's matched control range (both gears, up and down within
     10 % of their value at vdd/2: benches/blocks/cp_range.sp, dilaro.bandhold.matched_range) and runs
     each kept band at three control voltages, the range's ends and its middle (benches/blocks/vco_hold.sp: the
     oscillator with the top's tank loads);
  3. judges whether N x fref lies between the band's frequencies at the range's two edges
     (dilaro.bandhold.reach) and where it locks (dilaro.bandhold.lock_point).
Each run's header is signoff's own with its .temp and .param vdd lines replaced
(dilaro.spice.prepare_at): the same models, the corner's process, res and cap.

Prints, for each case (supply v171 or v189, direction cold_hot = searched at -40 C and held at 105 C or
hot_cold, n25 or n26): CASE_band (the kept band; the worse where two may be kept), CASE_ok (1 when it
reaches), CASE_up_pct and CASE_down_pct (dilaro.bandhold.reach's margins, %), CASE_lock_v (the held lock
point, V; not printed where it does not reach); for each supply and temperature the range's edges
(vXXX_tTTT_range_lo_v, _hi_v) and vpreset (vXXX_tTTT_vpreset_v); and the summary:
    held_lock_ok       1 when every case reaches (the row band_hold_temp)
    held_margin_pct    the worst of every case's up and down margins (%)
    held_lock_v_min, held_lock_v_max   the lowest and highest held lock points (V)
Exits non-zero when a run or a measurement fails: a figure is never filled in.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import bandhold, spice                         # noqa: E402

FREF = 156.25e6
NS = (25, 26)
SUPPLIES = (1.71, 1.89)                 # the specification's supply ends
TEMPS = (-40.0, 105.0)                  # the specification's temperature ends
WINDOW = 512                            # the logic's band-search window (clk_logic cycles)
HOLD_POINTS = 3                         # control voltages per held band: the matched range's ends and middle
TOL = 0.10                              # the pump's matched range: currents within 10 % of their value at vdd/2
GROWTH_TOL = 0.01                       # a point whose swing still moves by more than this is refused
VCO_DECK = ROOT / "benches" / "blocks" / "vco_hold.sp"
CP_DECK = ROOT / "benches" / "blocks" / "cp_range.sp"


class BenchError(RuntimeError):
    """A run whose output gives no figure."""


def _tag(vdd, temp):
    return f"v{round(vdd * 100):d}_t{'m' if temp < 0 else ''}{abs(round(temp)):d}"


def _fields(line, tag):
    out = {}
    for item in line.split()[1:]:
        if "=" not in item:
            raise BenchError(f"{tag}: garbled field {item!r} in {line!r}")
        k, v = item.split("=", 1)
        out[k] = v
    return out


def parse_vco(text, points):
    """(vpreset, [{code, vctrl, f_hz, vcm, vdiff_pk, growth}] in the order of points) from vco_hold's lines;
    raises BenchError when a line is missing, garbled or not settled."""
    bias = [l for l in text.splitlines() if l.startswith("VCO_HOLD_BIAS ")]
    if len(bias) != 1:
        raise BenchError(f"VCO_HOLD_BIAS: expected one line, found {len(bias)}")
    try:
        vpre = float(_fields(bias[0], "VCO_HOLD_BIAS")["vpreset"])
    except (KeyError, ValueError) as e:
        raise BenchError(f"VCO_HOLD_BIAS: no vpreset in {bias[0]!r}") from e
    rows = [l for l in text.splitlines() if l.startswith("VCO_HOLD ")]
    if len(rows) != len(points):
        raise BenchError(f"VCO_HOLD: {len(rows)} lines for {len(points)} points")
    out = []
    for line, (code, vc) in zip(rows, points):
        f = _fields(line, "VCO_HOLD")
        try:
            rec = {k: float(f[k]) for k in ("code", "vctrl", "f_hz", "vcm", "vdiff_pk", "growth")}
        except (KeyError, ValueError) as e:
            raise BenchError(f"VCO_HOLD: missing or garbled figure in {line!r}") from e
        if round(rec["code"]) != code:
            raise BenchError(f"VCO_HOLD: code {rec['code']} where {code} was asked")
        want_v = vpre if vc is None else vc
        if abs(rec["vctrl"] - want_v) > 1e-4:          # the deck echoes six significant digits
            raise BenchError(f"VCO_HOLD: vctrl {rec['vctrl']} where {want_v} was asked")
        if not (rec["f_hz"] > 0 and rec["vdiff_pk"] > 0):
            raise BenchError(f"VCO_HOLD: no oscillation at code {code}, {want_v} V: {line!r}")
        if abs(rec["growth"] - 1) > GROWTH_TOL:
            raise BenchError(f"VCO_HOLD: the swing still moves by {rec['growth'] - 1:+.2%} at code {code}, "
                             f"{want_v} V: the frequency is not that of a settled oscillation")
        out.append(rec)
    return vpre, out


def parse_cp(text):
    """{gear: (v list, up list, dn list)} from cp_range's lines; raises BenchError when garbled."""
    table = {}
    for line in text.splitlines():
        if not line.startswith("CP_RANGE "):
            continue
        f = _fields(line, "CP_RANGE")
        try:
            gear, mode, v, i = f["gear"], f["mode"], float(f["v"]), float(f["i"])
        except (KeyError, ValueError) as e:
            raise BenchError(f"CP_RANGE: missing or garbled figure in {line!r}") from e
        table.setdefault((gear, mode), []).append((v, i))
    out = {}
    for gear in ("track", "acq"):
        up, dn = table.get((gear, "up"), []), table.get((gear, "dn"), [])
        if len(up) < 3 or [p[0] for p in up] != [p[0] for p in dn]:
            raise BenchError(f"CP_RANGE: gear {gear}: up and dn sweeps missing or on different voltages")
        out[gear] = ([p[0] for p in up], [p[1] for p in up], [p[1] for p in dn])
    return out


def vco_deck(points):
    """vco_hold.sp with its compose lines set to the points [(code, vctrl in V, or None for vpreset)]."""
    if not points:
        raise BenchError("no oscillator point to run")
    text = VCO_DECK.read_text()
    # each list closes with the deck's sentinel (code 99), which the deck's loop does not run; a point at
    # vpreset has pvp 1 (its pvc is then not read); no value is negative (compose reads "7 -1" as 6)
    if any(v is not None and not v > 0 for _, v in points):
        raise BenchError(f"control voltages must be positive (or None for vpreset): {points}")
    codes = " ".join(str(int(c)) for c, _ in points) + " 99"
    vcs = " ".join("0.9" if v is None else f"{v:.6g}" for _, v in points) + " 0"
    vps = " ".join("1" if v is None else "0" for _, v in points) + " 0"
    subs = 0
    for name, values in (("pcode", codes), ("pvc", vcs), ("pvp", vps)):
        text, n = re.subn(rf"(?m)^compose {name} values .*$", f"compose {name} values {values}", text)
        subs += n
    if subs != 3:
        raise BenchError(f"{VCO_DECK} lacks its compose lines")
    return text


class Runner:
    """Runs the decks at one (supply, temperature) in its own folder, counting the runs."""

    def __init__(self, folder, corner, vdd, temp):
        self.folder = Path(folder)
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.count = 0
        self.vpreset = None
        self.cache = {}

    def _prepare(self, name):
        # signoff/dilaro.toml's pump is its joined extraction already (the cell's extracted key), as in
        # every other bench of that configuration: the netlist is taken as it is
        return spice.prepare_at(self.folder / name, self.corner, temp=self.temp, vdd=self.vdd)

    def vco(self, points):
        self.count += 1
        sub = self._prepare(f"vco{self.count:02d}")
        out = spice.run(vco_deck(points), sub, "vco_hold", bench=VCO_DECK)
        vpre, recs = parse_vco(out, points)
        if self.vpreset is None:
            self.vpreset = vpre
        elif abs(vpre - self.vpreset) > 1e-4:
            raise BenchError(f"vpreset {vpre} V in {sub} differs from {self.vpreset} V of the same corner's first run")
        return recs

    def at_vpreset(self, codes):
        """{code: f} at this temperature's vpreset (runs only the codes not yet run)."""
        todo = [c for c in codes if c not in self.cache]
        if todo:
            for rec in self.vco([(c, None) for c in todo]):
                self.cache[round(rec["code"])] = rec["f_hz"]
        return {c: self.cache[c] for c in codes}

    def pump_range(self):
        sub = self._prepare("cp_range")
        table = parse_cp(spice.run(CP_DECK.read_text(), sub, "cp_range", bench=CP_DECK))
        v = table["track"][0]
        if table["acq"][0] != v:
            raise BenchError("CP_RANGE: the two gears' sweeps are on different voltages")
        currents = [table[g][k] for g in ("track", "acq") for k in (1, 2)]
        return bandhold.matched_range(v, currents, self.vdd / 2, TOL)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/bandtemp-CORNER)")
    args = parser.parse_args(argv)
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"bandtemp-{name}")
    started = time.time()

    def say(text):
        print(f"bandtemp {name}: {text} ({time.time() - started:.0f} s)", file=sys.stderr, flush=True)

    runners = {(v, t): Runner(folder / _tag(v, t), corner, v, t) for v in SUPPLIES for t in TEMPS}
    cases, lines = [], []
    for vdd in SUPPLIES:
        searched = {}
        for t in TEMPS:
            run = runners[(vdd, t)]
            for n in NS:
                searched[(t, n)] = bandhold.search_candidates(run.at_vpreset, n * FREF, WINDOW)
            say(f"{vdd} V, {t:g} C: vpreset {run.vpreset:.4f} V, kept bands "
                + ", ".join(f"N={n}: {searched[(t, n)]}" for n in NS))
            lines.append(f"{_tag(vdd, t)}_vpreset_v = {run.vpreset:.6g}")
        for t_search in TEMPS:
            t_hold = TEMPS[1] if t_search == TEMPS[0] else TEMPS[0]
            run = runners[(vdd, t_hold)]
            rng = run.pump_range()
            lines.append(f"{_tag(vdd, t_hold)}_range_lo_v = {rng.lo:.6g}")
            lines.append(f"{_tag(vdd, t_hold)}_range_hi_v = {rng.hi:.6g}")
            vs = [round(rng.lo + (rng.hi - rng.lo) * k / (HOLD_POINTS - 1), 4) for k in range(HOLD_POINTS)]
            bands = sorted({b for n in NS for b in searched[(t_search, n)]})
            recs = run.vco([(b, v) for b in bands for v in vs])
            table = {b: {} for b in bands}
            for (b, v), rec in zip([(b, v) for b in bands for v in vs], recs):
                table[b][v] = rec["f_hz"]
            direction = "cold_hot" if t_search < t_hold else "hot_cold"
            for n in NS:
                target = n * FREF
                worst = None
                for b in searched[(t_search, n)]:
                    pts = table[b]
                    r = bandhold.reach(pts[min(pts)], pts[max(pts)], target)
                    if worst is None or min(r.up, r.down) < min(worst[1].up, worst[1].down):
                        worst = (b, r)
                b, r = worst
                key = f"v{round(vdd * 100):d}_{direction}_n{n}"
                lines.append(f"{key}_band = {b}")
                lines.append(f"{key}_ok = {1 if r.ok else 0}")
                lines.append(f"{key}_up_pct = {r.up * 100:.4g}")
                lines.append(f"{key}_down_pct = {r.down * 100:.4g}")
                lock_v = bandhold.lock_point(table[b], target) if r.ok else None
                if lock_v is not None:
                    lines.append(f"{key}_lock_v = {lock_v:.4g}")
                cases.append((key, r, lock_v))
                print(f"note: {key}: searched at {t_search:g} C (vpreset {runners[(vdd, t_search)].vpreset:.4f} V), "
                      f"band {b} held at {t_hold:g} C, range {rng.lo:.3f}-{rng.hi:.3f} V"
                      f"{' (clipped by the sweep)' if rng.lo_clipped or rng.hi_clipped else ''}: "
                      f"{table[b][min(table[b])] / 1e6:.1f}..{table[b][max(table[b])] / 1e6:.1f} MHz for "
                      f"{target / 1e6:.2f} MHz: {'reaches' if r.ok else 'DOES NOT REACH'}"
                      + (f", lock point {lock_v:.3f} V" if lock_v is not None else ""))
            say(f"{vdd} V, searched at {t_search:g} C and held at {t_hold:g} C: done")
    for line in lines:
        print(line)
    print(f"held_lock_ok = {1 if all(r.ok for _, r, _ in cases) else 0}")
    print(f"held_margin_pct = {min(min(r.up, r.down) for _, r, _ in cases) * 100:.4g}")
    locks = [v for _, _, v in cases if v is not None]
    if locks:
        print(f"held_lock_v_min = {min(locks):.4g}")
        print(f"held_lock_v_max = {max(locks):.4g}")
    print(f"note: bandtemp at {name}: {sum(r.count for r in runners.values())} oscillator runs and "
          f"{len(TEMPS) * len(SUPPLIES)} pump runs in {folder}, {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (bandhold.BandHoldError, BenchError, spice.SimError) as e:
        print(f"bandtemp: {e}", file=sys.stderr)
        sys.exit(1)
