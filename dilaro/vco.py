"""The oscillator's tuning: f(band, vctrl) from transistor transients, and the figures taken from it.

tune() runs one transient deck per band (benches/blocks/vco_tune.sp with the band code filled in),
stepping vctrl inside the deck; each point is a start-up kicked by .ic, then the frequency over
N_CYCLES periods after T_SETTLE. From the table f[band][vctrl] (Hz):

    Kvco(band)       = (f(v+) - f(v-)) / (v+ - v-)           the control points either side of 0.9 V
    range(band)      = [min_v f, max_v f]                     over the table's control voltages
    centre(band)     = (min_v f + max_v f) / 2
    overlap(k, k+1)  = min(hi_k, hi_k+1) - max(lo_k, lo_k+1)  (negative when the bands leave a gap)
    step(k, k+1)     = |centre(k) - centre(k+1)|
    band_overlap_min_pct = min_k overlap(k, k+1) / step(k, k+1) * 100
    fmin, fmax       = min and max of f over every band and control voltage

f(vctrl) rises with vctrl in every band (the varactor's capacitance falls), so a band's range is set by
its two ends, the control window's edges: range, overlap, fmin and fmax need each band at those two
points only (ends_view), while the band search and the loop need the whole table in the bands they use
(dilaro.blocks runs the rest at the ends alone). bounded_by_ends tells whether a band's measured points
keep that shape (its lowest and highest frequency at the window's edges); f_pchip is the model's
interpolation of a band's table (dilaro.model.f_at), for the band search while the block runs go on.

The divider's checks against the oscillator (schematic block benches, run here because the tank's swing
is what the divider is judged against):

    div_window: benches/blocks/div_window.sp, the divider chain under an ideal sine, one deck per case
        (fin, N); per case the working window [amp_lo, amp_hi] of per-side amplitudes that count exactly.
    div_tank:   benches/blocks/div_tank.sp, the real tank (coil, buffer and prescaler loads) driving the
        chain at one band and vctrl; per point the tank's per-side swing and whether fb counts N = 25
        and N = 26 exactly.
    margins:    lo = swing_min / amp_lo and hi = amp_hi / swing_max, the worst over the cases, where
        swing_min and swing_max are the smallest and largest per-side tank swing over the points.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dilaro import spice

VCTRLS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
V_CENTRE = 0.9          # the tuning report's reference control voltage (Kvco and bands_holding about it); the
                        # band search runs at the bias block's vpreset, which the model bench reads
DECK = spice.ROOT / "benches" / "blocks" / "vco_tune.sp"


def band_bits(band):
    """Band code 0..15 -> (b3, b2, b1, b0) as 0/1."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0..15")
    return tuple((band >> k) & 1 for k in (3, 2, 1, 0))


def tuning_deck(band, vctrls=VCTRLS):
    """The tuning bench with its band code (.param bit3..bit0) and control voltages (foreach) filled in."""
    b3, b2, b1, b0 = band_bits(band)
    text = DECK.read_text()
    text, n_code = re.subn(r"(?m)^\.param bit3=.*$", f".param bit3={b3} bit2={b2} bit1={b1} bit0={b0}", text)
    text, n_loop = re.subn(r"(?m)^foreach vc .*$", "foreach vc " + " ".join(f"{v:g}" for v in vctrls), text)
    if n_code != 1 or n_loop != 1:
        raise ValueError(f"{DECK} lacks its '.param bit3=' or 'foreach vc' line")
    return text


POINT = re.compile(r"^VCO_POINT\s+(.*)$", re.M)


def run_band(folder, corner, band, vctrls=VCTRLS):
    """One band at one corner: {vctrl: {f_hz, vdiff_pk, vcm, idd_a, growth}} from the tuning deck."""
    corners = spice.corners()
    run_dir = spice.prepare(Path(folder) / f"band{band:02d}", corners[corner] if isinstance(corner, str) else corner)
    out = spice.run(tuning_deck(band, vctrls), run_dir, "vco_tune")
    points = {}
    for line in POINT.findall(out):
        fields = dict(item.split("=", 1) for item in line.split())
        points[round(float(fields["vctrl"]), 6)] = {k: float(v) for k, v in fields.items() if k != "vctrl"}
    missing = [v for v in vctrls if round(v, 6) not in points]
    if missing:
        raise spice.SimError(f"band {band}: no VCO_POINT printed for vctrl {missing}")
    return {v: points[round(v, 6)] for v in vctrls}


def tune_points(folder, corner, bands=range(16), vctrls=VCTRLS, parallel=3):
    """Every band's points at one corner, up to `parallel` ngspice runs at once: {band: {vctrl: point}}."""
    bands = list(bands)
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = list(pool.map(lambda b: run_band(folder, corner, b, vctrls), bands))
    return dict(zip(bands, results))


def tune(folder, corner, bands=range(16), vctrls=VCTRLS, parallel=3):
    """The tuning table f[band][vctrl] in Hz at one corner."""
    points = tune_points(folder, corner, bands, vctrls, parallel)
    return {b: {v: p["f_hz"] for v, p in row.items()} for b, row in points.items()}


def check_table(table):
    """A table must hold every band with the same control voltages and finite positive frequencies."""
    if not isinstance(table, dict) or not table:
        raise ValueError("empty or non-dict tuning table")
    vset = None
    for band, row in table.items():
        if not isinstance(row, dict) or len(row) < 2:
            raise ValueError(f"band {band}: needs at least two control voltages")
        if vset is None:
            vset = sorted(row)
        elif sorted(row) != vset:
            raise ValueError(f"band {band}: control voltages {sorted(row)} differ from {vset}")
        for v, f in row.items():
            if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
                raise ValueError(f"band {band}, vctrl {v}: frequency {f!r} is not a positive number")
    return table


def kvco(table, v0=V_CENTRE):
    """Kvco per band in Hz/V at v0: the slope between the control points either side of v0."""
    check_table(table)
    gains = {}
    for band, row in table.items():
        vs = sorted(row)
        below = [v for v in vs if v < v0 - 1e-9]
        above = [v for v in vs if v > v0 + 1e-9]
        if not below or not above:
            raise ValueError(f"band {band}: no control point either side of {v0} V")
        v_minus, v_plus = below[-1], above[0]
        gains[band] = (row[v_plus] - row[v_minus]) / (v_plus - v_minus)
    return gains


def band_range(row):
    """(lowest, highest) frequency of one band over its control voltages."""
    return min(row.values()), max(row.values())


def band_overlaps_pct(table):
    """{(k, k+1): overlap / step * 100} for every pair of adjacent band codes."""
    check_table(table)
    bands = sorted(table)
    if bands != list(range(bands[0], bands[0] + len(bands))) or len(bands) < 2:
        raise ValueError(f"bands {bands} are not at least two adjacent codes")
    result = {}
    for k in bands[:-1]:
        lo_a, hi_a = band_range(table[k])
        lo_b, hi_b = band_range(table[k + 1])
        overlap = min(hi_a, hi_b) - max(lo_a, lo_b)
        step = abs((lo_a + hi_a) / 2 - (lo_b + hi_b) / 2)
        if step == 0:
            raise ValueError(f"bands {k} and {k + 1} have the same centre: no step")
        result[(k, k + 1)] = overlap / step * 100
    return result


def band_overlap_min_pct(table):
    """The worst adjacent-band overlap as a percentage of the band step."""
    return min(band_overlaps_pct(table).values())


def fmin(table):
    """Lowest frequency over every band and control voltage."""
    check_table(table)
    return min(min(row.values()) for row in table.values())


def fmax(table):
    """Highest frequency over every band and control voltage."""
    check_table(table)
    return max(max(row.values()) for row in table.values())


def ends_view(table, v_lo, v_hi):
    """The table cut to each band's two window ends {band: {v_lo: f, v_hi: f}}: what range, overlap, fmin
    and fmax need when f(vctrl) is monotone (bounded_by_ends). A band lacking either end raises."""
    if not isinstance(table, dict) or not table:
        raise ValueError("empty or non-dict tuning table")
    if not v_lo < v_hi:
        raise ValueError(f"window ends {v_lo!r}..{v_hi!r} are not a window")
    out = {}
    for band, row in table.items():
        pts = {round(float(v), 6): f for v, f in row.items()}
        missing = [v for v in (v_lo, v_hi) if round(v, 6) not in pts]
        if missing:
            raise ValueError(f"band {band}: no point at the window's end {missing}")
        out[band] = {v_lo: pts[round(v_lo, 6)], v_hi: pts[round(v_hi, 6)]}
    return check_table(out)


def bounded_by_ends(row):
    """True when a band's lowest and highest frequency lie at its lowest and highest control voltage
    (either way round): its range is then its two ends'. Needs at least two finite positive points."""
    check_table({0: row})
    vs = sorted(row)
    ends = {row[vs[0]], row[vs[-1]]}
    return min(row.values()) in ends and max(row.values()) in ends


def f_pchip(row, v):
    """f at v of one band's table {vctrl: f}: the model's interpolation (dilaro.model.f_at): a monotone
    cubic (PCHIP) through the points, straight lines with the end slopes beyond them."""
    import numpy as np
    from scipy.interpolate import PchipInterpolator
    check_table({0: row})
    vs = np.array(sorted(row), dtype=float)
    fs = np.array([row[v] for v in sorted(row)], dtype=float)
    p = PchipInterpolator(vs, fs)
    if v < vs[0]:
        return float(fs[0] + float(p.derivative()(vs[0])) * (v - vs[0]))
    if v > vs[-1]:
        return float(fs[-1] + float(p.derivative()(vs[-1])) * (v - vs[-1]))
    return float(p(v))


def bands_holding(table, f_target, v0=V_CENTRE, window=0.3):
    """Bands whose f(vctrl) spans f_target within v0 +- window, nearest-to-v0 first: [(band, vctrl_hit)].
    vctrl_hit is the linear interpolation of the table at f_target."""
    check_table(table)
    hits = []
    for band, row in table.items():
        vs = [v for v in sorted(row) if v0 - window - 1e-9 <= v <= v0 + window + 1e-9]
        for va, vb in zip(vs, vs[1:]):
            fa, fb = row[va], row[vb]
            if min(fa, fb) <= f_target <= max(fa, fb) and fa != fb:
                hits.append((band, va + (f_target - fa) * (vb - va) / (fb - fa)))
                break
    return sorted(hits, key=lambda h: abs(h[1] - v0))


F_TARGETS = (3.90625e9, 4.0625e9)   # N = 25 and 26 at fref = 156.25 MHz


def plot_tuning(table, path, title):
    """f against vctrl for every band, with the two output frequencies, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    check_table(table)
    fig, ax = plt.subplots(figsize=(7, 5), dpi=110)
    cmap = plt.get_cmap("viridis")
    for band in sorted(table):
        vs = sorted(table[band])
        ax.plot(vs, [table[band][v] / 1e9 for v in vs], marker=".", color=cmap(band / 15), label=f"{band}")
    for f in F_TARGETS:
        ax.axhline(f / 1e9, color="red", linestyle="--", linewidth=0.8)
        ax.text(min(min(r) for r in table.values()), f / 1e9 + 0.004, f"{f / 1e9:.4f} GHz", color="red", fontsize=8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(title="band", fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- the divider against the tank ----

WINDOW_DECK = spice.ROOT / "benches" / "blocks" / "div_window.sp"
TANK_DECK = spice.ROOT / "benches" / "blocks" / "div_tank.sp"
WINDOW_CASES = ("n25_f3906", "n26_f3906", "n25_f4062", "n26_f4062")
TANK_VCTRLS = (0.35, 0.9, 1.35)


def window_deck(case):
    """The window sweep deck reduced to one case (its two foreach lines)."""
    if case not in WINDOW_CASES:
        raise ValueError(f"unknown window case {case!r}; the deck has {', '.join(WINDOW_CASES)}")
    nn, ftag = case[1:3], case[-4:]
    text, n1 = re.subn(r"(?m)^foreach ftag .*$", f"foreach ftag {ftag}", WINDOW_DECK.read_text())
    text, n2 = re.subn(r"(?m)^ foreach nn .*$", f" foreach nn {nn}", text)
    if n1 != 1 or n2 != 1:
        raise ValueError(f"{WINDOW_DECK} lacks its 'foreach ftag' or 'foreach nn' line")
    return text


def run_window(folder, corner, case):
    """One case of the window sweep: {amp_lo_v, amp_lo_fail_v, amp_hi_v, amp_hi_fail_v}."""
    run_dir = spice.prepare(Path(folder) / case, spice.corners()[corner])
    found = spice.values(spice.run(window_deck(case), run_dir, "div_window"))
    keys = ("amp_lo_v", "amp_lo_fail_v", "amp_hi_v", "amp_hi_fail_v")
    missing = [k for k in keys if f"{case}_{k}" not in found]
    if missing:
        raise spice.SimError(f"window case {case}: no {', '.join(missing)} printed (see {run_dir})")
    return {k: found[f"{case}_{k}"] for k in keys}


def tank_deck(band, vctrl):
    """The oscillator + divider deck with its band code and control voltage filled in."""
    b3, b2, b1, b0 = band_bits(band)
    if not (isinstance(vctrl, (int, float)) and math.isfinite(vctrl) and 0 <= vctrl <= 2):
        raise ValueError(f"vctrl {vctrl!r} is not a control voltage")
    text, n = re.subn(r"(?m)^\.param bit3=.*$", f".param bit3={b3} bit2={b2} bit1={b1} bit0={b0} vc={vctrl:g}",
                      TANK_DECK.read_text())
    if n != 1:
        raise ValueError(f"{TANK_DECK} lacks its '.param bit3=' line")
    return text


TANK_KEYS = ("tank_f_hz", "tank_ta_pk_v", "tank_tb_pk_v", "tank_cm_v", "i_vco_ma", "i_div_ma",
             "n25_edges", "n25_ratio_min", "n25_ratio_max", "n25_pass",
             "n26_edges", "n26_ratio_min", "n26_ratio_max", "n26_pass")


def run_tank(folder, corner, band, vctrl):
    """One point of the oscillator + divider bench: the deck's figures (TANK_KEYS)."""
    run_dir = spice.prepare(Path(folder) / f"band{band:02d}_v{vctrl:g}", spice.corners()[corner])
    found = spice.values(spice.run(tank_deck(band, vctrl), run_dir, "div_tank"))
    missing = [k for k in TANK_KEYS if k not in found]
    if missing:
        raise spice.SimError(f"band {band}, vctrl {vctrl}: no {', '.join(missing)} printed (see {run_dir})")
    return {k: found[k] for k in TANK_KEYS}


def tank_counts(point):
    """True when a point of the tank bench counted N = 25 and N = 26 exactly (four edges in each window,
    every period N tank periods within 0.05). A point missing a figure raises."""
    for n in (25, 26):
        for k in ("edges", "ratio_min", "ratio_max", "pass"):
            if f"n{n}_{k}" not in point:
                raise ValueError(f"tank point lacks n{n}_{k}")
    ok = True
    for n in (25, 26):
        ok &= (point[f"n{n}_pass"] == 1 and abs(point[f"n{n}_edges"] - 4) < 0.5
               and abs(point[f"n{n}_ratio_min"] - n) <= 0.05 and abs(point[f"n{n}_ratio_max"] - n) <= 0.05)
    return bool(ok)


def swing_span(points):
    """(smallest, largest) per-side tank swing over tank points (either node)."""
    if not points:
        raise ValueError("no tank points")
    sides = []
    for p in points:
        for k in ("tank_ta_pk_v", "tank_tb_pk_v"):
            v = p.get(k)
            if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise ValueError(f"tank point with {k} = {v!r}")
            sides.append(v)
    return min(sides), max(sides)


def window_margins(windows, swing_min, swing_max):
    """(lo, hi) margins of the divider's window against the tank: lo = swing_min / amp_lo,
    hi = amp_hi / swing_max, each the worst (smallest) over the cases. A case whose window is empty, or
    whose top was not bounded by a fail (amp_hi_fail_v = 0 means none up to the grid's top), still gives
    its amp_hi as found: the margin is then at least that figure."""
    if not windows:
        raise ValueError("no window cases")
    if not (0 < swing_min <= swing_max):
        raise ValueError(f"tank swing span {swing_min!r}..{swing_max!r} is not a span")
    los, his = [], []
    for case, w in windows.items():
        lo, hi = w.get("amp_lo_v"), w.get("amp_hi_v")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (lo, hi)):
            raise ValueError(f"window case {case}: {lo!r}..{hi!r}")
        if lo <= 0 or hi <= 0 or hi < lo:
            raise ValueError(f"window case {case}: no working window ({lo}..{hi} V)")
        los.append(swing_min / lo)
        his.append(hi / swing_max)
    return min(los), min(his)


def div_window_main(corner, folder, parallel):
    """Print the divider's window per case at one corner."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = dict(zip(WINDOW_CASES, pool.map(lambda c: run_window(folder, corner, c), WINDOW_CASES)))
    print(f"# divider input window, schematic, corner {corner}, deck {WINDOW_DECK.relative_to(spice.ROOT)}, runs in {folder}")
    for case, w in results.items():
        print(f"{case}: amp_lo_v = {w['amp_lo_v']:g} (first fail below {w['amp_lo_fail_v']:g})  "
              f"amp_hi_v = {w['amp_hi_v']:g} (first fail above {w['amp_hi_fail_v']:g}; 0 = none to the grid top)")
    print(f"window_lo_v = {max(w['amp_lo_v'] for w in results.values()):g}")
    print(f"window_hi_v = {min(w['amp_hi_v'] for w in results.values()):g}")
    return results


def div_tank_main(corner, folder, bands, vctrls, parallel):
    """Run the oscillator + divider points at one corner, print each and the summary."""
    cases = [(b, v) for b in bands for v in vctrls]
    print(f"# oscillator + divider, schematic, corner {corner}, deck {TANK_DECK.relative_to(spice.ROOT)}, runs in {folder}", flush=True)

    def one(case):
        point = run_tank(folder, corner, *case)
        print(f"band {case[0]:2d} vctrl {case[1]:4.2f}: f = {point['tank_f_hz'] / 1e9:.4f} GHz, swing "
              f"{point['tank_ta_pk_v']:.3f}/{point['tank_tb_pk_v']:.3f} V per side, N=25 {point['n25_ratio_min']:.3f}.."
              f"{point['n25_ratio_max']:.3f}, N=26 {point['n26_ratio_min']:.3f}..{point['n26_ratio_max']:.3f}, "
              f"i_div {point['i_div_ma']:.2f} mA: {'counts' if tank_counts(point) else 'MISCOUNTS'}", flush=True)
        return point
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        points = dict(zip(cases, pool.map(one, cases)))
    lo, hi = swing_span(points.values())
    bad = [c for c, p in points.items() if not tank_counts(p)]
    print(f"tank_swing_min_v = {lo:.3f}")
    print(f"tank_swing_max_v = {hi:.3f}")
    print(f"points = {len(points)}")
    print(f"miscounts = {len(bad)}" + ("" if not bad else "   (" + ", ".join(f"band {b} at {v} V" for b, v in bad) + ")"))
    return points


def main(argv=None):
    """python3 -m dilaro.vco [--corner tt] [--bands 0,15] [--out DIR] [--plot PNG]: tune, print the figures.
    With --div-window and/or --div-tank [--bands 0,7,15] [--vctrls 0.35,0.9,1.35]: the divider's checks."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default=None, help="comma-separated band codes (default: all 16)")
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--div-window", action="store_true",
                        help="instead of tuning: the divider chain's input window under an ideal sine")
    parser.add_argument("--div-tank", action="store_true",
                        help="instead of tuning: the real tank driving the divider, at --bands and --vctrls")
    parser.add_argument("--vctrls", default=",".join(f"{v:g}" for v in TANK_VCTRLS))
    args = parser.parse_args(argv)
    if args.div_window or args.div_tank:
        windows = points = None
        if args.div_window:
            windows = div_window_main(args.corner, Path(args.out or spice.ROOT / "build" / "runs" / f"div_window-{args.corner}"),
                                      args.parallel)
        if args.div_tank:
            bands = (0, 7, 15) if args.bands is None else [int(b) for b in args.bands.split(",")]
            points = div_tank_main(args.corner, Path(args.out or spice.ROOT / "build" / "runs" / f"div_tank-{args.corner}"),
                                   bands, [float(v) for v in args.vctrls.split(",")], args.parallel)
        if windows is not None and points is not None:
            lo, hi = window_margins(windows, *swing_span(points.values()))
            print(f"window_margin_low = {lo:.2f}   (smallest tank swing / highest amp_lo; >= 1.5 wanted)")
            print(f"window_margin_high = {hi:.2f}   (lowest amp_hi / largest tank swing; >= 1.5 wanted; a window that"
                  " reached the grid's top makes this a lower bound)")
        return
    bands = range(16) if args.bands is None else [int(b) for b in args.bands.split(",")]
    folder = Path(args.out or spice.ROOT / "build" / "runs" / f"vco_tune-{args.corner}")
    points = tune_points(folder, args.corner, bands, VCTRLS, args.parallel)
    table = {b: {v: p["f_hz"] for v, p in row.items()} for b, row in points.items()}
    print(f"# dilaro_vco tuning, schematic, corner {args.corner}, deck {DECK.relative_to(spice.ROOT)}, runs in {folder}")
    print("band " + " ".join(f"{v:>8g}" for v in VCTRLS) + "   (GHz at vctrl, V)")
    for b in sorted(table):
        print(f"{b:4d} " + " ".join(f"{table[b][v] / 1e9:8.4f}" for v in VCTRLS))
    gains = kvco(table)
    for b in sorted(table):
        row = points[b]
        print(f"band {b:2d}: kvco_mhz_per_v = {gains[b] / 1e6:.1f}  swing_diff_pk_v(0.3/0.9/1.5) = "
              + "/".join(f"{row[v]['vdiff_pk']:.3f}" for v in (0.3, 0.9, 1.5))
              + f"  vcm_v(0.9) = {row[0.9]['vcm']:.3f}  idd_ma(0.9) = {row[0.9]['idd_a'] * 1e3:.3f}"
              + f"  growth_min = {min(p['growth'] for p in row.values()):.4f}")
    print(f"fmin_ghz = {fmin(table) / 1e9:.4f}")
    print(f"fmax_ghz = {fmax(table) / 1e9:.4f}")
    if len(table) > 1 and sorted(table) == list(range(min(table), max(table) + 1)):
        print(f"band_overlap_min_pct = {band_overlap_min_pct(table):.1f}")
        steps = [abs(sum(band_range(table[k])) / 2 - sum(band_range(table[k + 1])) / 2) for k in sorted(table)[:-1]]
        print(f"band_step_mhz_min = {min(steps) / 1e6:.1f}")
        print(f"band_step_mhz_max = {max(steps) / 1e6:.1f}")
    for f in F_TARGETS:
        hits = bands_holding(table, f)
        print(f"target {f / 1e9:.5f} GHz: " + (", ".join(f"band {b} at {v:.3f} V" for b, v in hits) or "in no band within 0.9 +- 0.3 V"))
    print(f"vco_power_mw_max = {max(p['idd_a'] for row in points.values() for p in row.values()) * spice.corners()[args.corner]['vdd'] * 1e3:.2f}")
    if args.plot:
        plot_tuning(table, args.plot, f"dilaro_vco tuning, from the schematic at {args.corner} "
                    f"({DECK.relative_to(spice.ROOT)}, 16 bands)")
        print(f"plot written: {args.plot}")


if __name__ == "__main__":
    main()
