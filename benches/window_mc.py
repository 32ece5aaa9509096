"""Window margin sweep (`make window-mc`): the lock detector's window against the loop's zero-charge
offset under the kit's device mismatch, one fixed seed a sample, at the slow and fast corners.

Why: the loop locks at its zero-charge offset z (fb minus ref where PFD + pump + filter put no net
charge into the filter: the static phase error), and lock is declared only while fb minus ref stays
inside the lock detector's window (lo, hi). The margins hi - z and z - lo are what a healthy loop has
for its settling, its jitter and the wander of its tail before SETTLE's count breaks; both z and the
window move with mismatch. Issue 19 asks for the window sized from the static-error budget at every
corner with mismatch, 20 samples at fast and slow of the four blocks together.

What a sample runs: one deck that holds the PFD, the drawn pump (its extraction), the bias block, the
filter and the lock detector (benches/blocks/window_margin.sp), so that one mismatch sample covers all
four. The window's edges by the model's own bisection (dilaro.blocks.lockdet_bisect on that deck: a
first run on a 20 ps grid, then midpoints down to 2.5 ps); the zero-charge offset from the first run's
charges at the offsets within ZERO_SPAN_PS of 0 (0 and +-20.13 ps; dilaro.blocks.zero_offset). Each
sample's deck is the same netlist with the same seed, so every bisection run draws the same sample.
The header is the corner's (dilaro.spice.header_text) with the kit's mismatch switched on
(MC_MM_SWITCH=1) and ngspice's seed set (.option seed=N), N = 1..samples; each sample runs in a
process of its own (the header is given to dilaro.spice through SIGNOFF_HEADER), --jobs at a time.

Prints a line a sample (corner, seed, lo, hi, z, the two margins, ps) and a summary a corner (the
smallest margin and its sample, the spread of z and of the edges), and writes them to
OUT/results.txt. Not a signoff bench: a longer sweep whose results the project records
(docs/notes/window-margin.md). A sample whose runs or figures fail is printed as failed with its
reason and counted; the sweep exits non-zero when any failed.
"""

import argparse
import os
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import blocks, spice                            # noqa: E402

DECK = ROOT / "benches" / "blocks" / "window_margin.sp"
ZERO_SPAN_PS = 35.0            # the charge points of the zero's line: |fb - ref| within this (ps)
WM_NUMBERS = ("seed", "lo_ps", "hi_ps", "z_ps", "m_hi_ps", "m_lo_ps", "runs")


def mismatch_header(corner, seed):
    """The corner's header with the kit's mismatch on and ngspice's seed set (dilaro.spice.seeded_header);
    raises when the header does not hold the switch to turn on."""
    return spice.seeded_header(corner, seed, mismatch=True)


def charge_points(text):
    """(offset s, charge C) of every WMQ line of a window_margin run; BlockError on a garbled line or
    none."""
    points = []
    for r in blocks.records(text, "WMQ"):
        _, off_ps, q = blocks.need(r, ("n", "off_ps", "q"), "WMQ")
        points.append((off_ps * 1e-12, q))
    if not points:
        raise blocks.BlockError("WMQ: no charge line in the run's output")
    return points


def margins(lo_s, hi_s, points, span_ps=ZERO_SPAN_PS):
    """The zero-charge offset z (s) of the points within span_ps of 0, and the margins (hi - z, z - lo)
    (s). BlockError when the window does not hold 0 on its inside (lo < 0 < hi), or from the zero's fit."""
    if not lo_s < 0 < hi_s:
        raise blocks.BlockError(f"window ({lo_s * 1e12:.2f}, {hi_s * 1e12:.2f}) ps does not hold 0")
    near = [(dt, q) for dt, q in points if abs(dt) <= span_ps * 1e-12]
    z, _ = blocks.zero_offset(near)
    return z, hi_s - z, z - lo_s


def one_sample(corner_name, seed, folder):
    """One sample in folder (run in a process of its own: SIGNOFF_HEADER names its header). Prints one
    'WM corner=.. seed=.. lo_ps=.. hi_ps=.. z_ps=.. m_hi_ps=.. m_lo_ps=.. runs=..' line."""
    corner = spice.corners()[corner_name]
    found = blocks.lockdet_bisect(folder, corner, deck=DECK)
    text = (Path(folder) / "r0" / f"{DECK.stem}.log").read_text()
    z, m_hi, m_lo = margins(found["lockdet_lo_s"], found["lockdet_hi_s"], charge_points(text))
    print(f"WM corner={corner_name} seed={seed} lo_ps={found['lockdet_lo_s'] * 1e12:.3f} "
          f"hi_ps={found['lockdet_hi_s'] * 1e12:.3f} z_ps={z * 1e12:.3f} m_hi_ps={m_hi * 1e12:.3f} "
          f"m_lo_ps={m_lo * 1e12:.3f} runs={len(found['runs'])}", flush=True)


def run_sample(corner_name, seed, out):
    """A sample in a child process; returns (the WM record or None, the failure's text or None)."""
    folder = out / f"{corner_name}-s{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "mismatch_header.spice"
    header.write_text(mismatch_header(spice.corners()[corner_name], seed))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_CORNER=corner_name)
    env.pop("SIGNOFF_NETLIST", None)
    proc = subprocess.run([sys.executable, __file__, "--one", corner_name, str(seed), str(folder)],
                          env=env, capture_output=True, text=True)
    (folder / "sample.log").write_text(proc.stdout + proc.stderr)
    records = blocks.records(proc.stdout, "WM", numeric=WM_NUMBERS)
    if proc.returncode != 0 or len(records) != 1:
        last = (proc.stderr.strip().splitlines() or ["no output"])[-1]
        return None, f"corner={corner_name} seed={seed}: failed ({last})"
    return records[0], None


def summary(rows):
    """Lines: per corner, the smallest margin and its sample, and the spreads of z, lo and hi."""
    lines = []
    for corner in sorted({r["corner"] for r in rows}):
        mine = [r for r in rows if r["corner"] == corner]
        worst = min(mine, key=lambda r: min(r["m_hi_ps"], r["m_lo_ps"]))
        side = "late" if worst["m_hi_ps"] <= worst["m_lo_ps"] else "early"
        def spread(key):
            vals = [r[key] for r in mine]
            sd = statistics.stdev(vals) if len(vals) > 1 else 0.0
            return f"{statistics.mean(vals):+.2f} +- {sd:.2f} ({min(vals):+.2f} .. {max(vals):+.2f})"
        lines.append(f"{corner}: {len(mine)} samples; smallest margin {min(worst['m_hi_ps'], worst['m_lo_ps']):.2f} ps "
                     f"({side} edge, seed {int(worst['seed'])}); z {spread('z_ps')} ps; lo {spread('lo_ps')} ps; "
                     f"hi {spread('hi_ps')} ps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--samples", type=int, default=20, help="seeds FIRST..SAMPLES at each corner")
    parser.add_argument("--first", type=int, default=1, help="the first seed (a sweep continued)")
    parser.add_argument("--jobs", type=int, default=1, help="samples at once, one ngspice each (at most the cores)")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "window-mc"))
    parser.add_argument("--one", nargs=3, metavar=("CORNER", "SEED", "FOLDER"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.one:
        one_sample(args.one[0], int(args.one[1]), Path(args.one[2]))
        return 0
    jobs = max(1, min(args.jobs, os.cpu_count() or 1))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    if not 1 <= args.first <= args.samples:
        parser.error(f"--first {args.first} is outside 1..{args.samples}")
    tasks = [(c, s) for c in args.corners for s in range(args.first, args.samples + 1)]
    rows, failed = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for record, error in pool.map(lambda t: run_sample(t[0], t[1], out), tasks):
            if error:
                failed.append(error)
                print(f"window-mc: {error}", flush=True)
            else:
                rows.append(record)
                print(f"window-mc: {record['corner']} seed {int(record['seed'])}: lo {record['lo_ps']:+.2f} "
                      f"hi {record['hi_ps']:+.2f} z {record['z_ps']:+.2f} margins {record['m_hi_ps']:.2f} / "
                      f"{record['m_lo_ps']:.2f} ps ({time.time() - started:.0f} s)", flush=True)
    lines = [f"generated by benches/window_mc.py: {len(rows)} samples, {len(failed)} failed, "
             f"corners {' '.join(args.corners)}, seeds {args.first}..{args.samples}"]
    lines += [f"{r['corner']} seed {int(r['seed'])}: lo {r['lo_ps']:+.3f} hi {r['hi_ps']:+.3f} z {r['z_ps']:+.3f} "
              f"margin late {r['m_hi_ps']:.3f} early {r['m_lo_ps']:.3f} ps ({int(r['runs'])} runs)" for r in rows]
    lines += summary(rows) + [f"failed: {e}" for e in failed]
    (out / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(summary(rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
