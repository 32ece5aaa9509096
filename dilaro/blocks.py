"""The loop model's parameters, from ngspice runs of the project's blocks at one corner.

measure(folder, corner_name) runs the block decks below through dilaro.spice (under signoff, on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand, on the header and cells it builds) and returns the
parameter dictionary that dilaro.model reads (SI units):

  key            deck (benches/blocks/)  what is measured
  vpreset        mdl_cp.sp    DC: the bias block's vpreset output
  icp            mdl_cp.sp    DC: pump output current with up held on (sourcing) and with dn held on
                              (sinking), each gear, vctrl 0.3 .. 1.5 V in 0.05 V steps; the bias block
                              feeds the pump's ibias as in the top
  leak           mdl_cp.sp    DC: net output current with up = dn = 0 at vctrl = LEAK_V, each gear,
                              positive into vctrl
  pfd_reset_s    mdl_pfd.sp   transient, tracking gear: the overlap of the up and dn pulses (vdd/2 points)
                              with coincident ref and fb edges (reset_pulse)
  offset_s       mdl_pfd.sp   transient, one run per gear: PFD + pump + filter, charge per reference
                              cycle at the offsets OFFSETS_PS (fb minus ref), zero of the least-squares
                              line (zero_offset)
  r_track, r_acq, c1, c2, r3, c3
                 mdl_lpf.sp   AC admittances at the filter's ports, solved for the elements
                              (filter_elements)
  c_var          mdl_cvar.sp  transient: step of the mean charge (over whole tank periods) that the running
                              oscillator's control port (band CVAR_BAND) draws over a 50 mV step about
                              0.9 V, less a reference run's drift (c_var_from)
  q_gear         mdl_gear.sp  transient: charge that acq 1 -> 0 (a kit-sized buffer from an ideal step)
                              moves into an ideal source holding vctrl, split into the fast part (vctrl's
                              side) and the part that drains from the C1 node through R (q_gear_from)
  div_delay_s    mdl_div.sp   transient: the real oscillator (band DIV_BAND, 0.9 V) into the divider
                              chain: fb edge minus the tank's zero crossing that caused it (informational)
  tables         vco_tune.sp  (through dilaro.vco.run_band) f(vctrl) per band at the control voltages
                              VCTRLS, inside the pump's matched window at every corner; with search=
                              (targets), the whole table only in the bands that the logic's band search
                              (dilaro.bandsearch.sar, at the measured vpreset) tries or picks for those
                              targets, and every other band at the window's two ends alone (all that
                              range and overlap need: dilaro.vco.ends_view)

The warm standby's keys (STANDBY_KEYS: the hold's leak, the wake's residual phase and kicks, the entry's
step) come from measure_hold and measure_wake (standby_hold.sp; standby_start.sp and wake_release.sp), at
the end of this file, which the model bench calls after measure() with the bands it picked.
The lock detector's window (lockdet_lo_s, lockdet_hi_s) comes from lockdet_window.sp runs by bisection
(lockdet_bisect).

Every figure comes from a run; a run that fails, or a printed line that is missing or garbled, raises
(spice.SimError or BlockError, a ValueError): nothing is filled in.

Cheaper calls: bands= fewer bands; only= a set of keys (the decks that those keys need, and no other,
are run): e.g. only=MODEL_KEYS (all but div_delay_s) for the model, LOOP_KEYS (nor the lock detector) and bands=(7,) for the loop bench; search= the band
search's targets (the model and logic benches: N = 25 and 26), which runs the whole table in about 7
bands and the ends in the other 9 (53 control points instead of 80).
"""

import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dilaro import bandsearch, spice, vco

FREF = 156.25e6
GEARS = ("track", "acq")
VCTRLS = (0.35, 0.6, 0.9, 1.2, 1.35)      # tables' control voltages (V); the pump's 1 % window is 0.38..1.37 V at slow
LEAK_V = 0.9                             # control voltage of the leakage figure (V)
CVAR_BAND = 7                            # band of the varactor-load run
DIV_BAND = 7                             # band of the divider-latency run
OFFSETS_PS = (-31.7, -16.9, 0.0, 17.3, 32.9)   # fb minus ref per measured cycle (ps), see mdl_pfd.sp
OFFSET_NUDGE_PS = 0.41                   # one retry with the non-zero offsets moved by this much (ps)
KEYS = ("vpreset", "icp", "leak", "pfd_reset_s", "offset_s", "kpd", "r_track", "r_acq", "c1", "c2", "r3", "c3",
        "c_var", "q_gear", "div_delay_s", "tables", "lockdet_lo_s", "lockdet_hi_s", "lockdet_cycles")
LOCKDET_KEYS = frozenset({"lockdet_lo_s", "lockdet_hi_s", "lockdet_cycles"})
# the model's rows (the lock and gear rule reads the lock detector's window): all but the divider's latency
MODEL_KEYS = frozenset(KEYS) - {"div_delay_s"}
# the loop bench's phase-step comparison (the tracking gear's linear response): no lock detector either
LOOP_KEYS = MODEL_KEYS - LOCKDET_KEYS
DECKS = {name: spice.ROOT / "benches" / "blocks" / f"mdl_{name}.sp" for name in ("cp", "pfd", "lpf", "cvar", "gear", "div")}
# which deck gives which keys
DECK_KEYS = {"cp": ("vpreset", "icp", "leak"), "pfd": ("pfd_reset_s", "offset_s", "kpd"),
             "lpf": ("r_track", "r_acq", "c1", "c2", "r3", "c3"), "cvar": ("c_var",), "gear": ("q_gear",),
             "div": ("div_delay_s",), "lockdet": tuple(sorted(LOCKDET_KEYS))}
# ngspice lines that void a run although ngspice exits 0 (a meas integ/avg over a window outside the data
# prints 0 with "from= nan" and no error)
BAD_OUTPUT = re.compile(r"(?i)timestep too small|is not available|no such vector|undefined variable"
                        r"|unknown subckt|could not find|\b(from|to)=\s*nan\b")


class BlockError(ValueError):
    """A block run's printed lines are missing or garbled, or they give no valid figure."""


# ---------------------------------------------------------------------------------------------------
# Printed lines
# ---------------------------------------------------------------------------------------------------

def records(text, tag, numeric=None):
    """Every line 'TAG key=value ...' as a dict. Values named in `numeric` (all, if None) must be numbers.
    A tagged line with a field that is not key=value, or an empty or non-numeric number, raises."""
    found = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        fields = {}
        for item in parts[1:]:
            if "=" not in item:
                raise BlockError(f"{tag}: garbled field {item!r} in line {line.strip()!r}")
            key, value = item.split("=", 1)
            if numeric is None or key in numeric:
                try:
                    number = float(value)
                except ValueError:
                    raise BlockError(f"{tag}: {key}={value!r} is not a number in line {line.strip()!r}") from None
                if not math.isfinite(number):
                    raise BlockError(f"{tag}: {key} is not finite in line {line.strip()!r}")
                fields[key] = number
            else:
                fields[key] = value
        found.append(fields)
    return found


def need(record, keys, tag):
    """The record's values for keys, in order; a missing key raises."""
    missing = [k for k in keys if k not in record]
    if missing:
        raise BlockError(f"{tag}: line lacks {', '.join(missing)}")
    return [record[k] for k in keys]


# ---------------------------------------------------------------------------------------------------
# Pump (mdl_cp.sp)
# ---------------------------------------------------------------------------------------------------

def parse_cp(text, leak_v=LEAK_V):
    """icp tables, leakage at leak_v, vpreset and the bias current, from mdl_cp's MDL_CP and MDL_BIAS lines."""
    bias = records(text, "MDL_BIAS")
    if len(bias) != 1:
        raise BlockError(f"MDL_BIAS: expected one line, found {len(bias)}")
    ib_cp, vpreset = need(bias[0], ("ib_cp", "vpreset"), "MDL_BIAS")
    if ib_cp <= 1e-6:
        raise BlockError(f"MDL_BIAS: the bias block sources {ib_cp:.3g} A into the pump: the operating point "
                         "found its zero-current state")
    rows = records(text, "MDL_CP", numeric=("v", "i"))
    table = {}
    for row in rows:
        gear, mode, v, i = need(row, ("gear", "mode", "v", "i"), "MDL_CP")
        if gear not in GEARS or mode not in ("up", "dn", "leak"):
            raise BlockError(f"MDL_CP: unknown gear {gear!r} or mode {mode!r}")
        key = round(v, 6)
        if key in table.setdefault((gear, mode), {}):
            raise BlockError(f"MDL_CP: gear {gear} mode {mode} v {v} printed twice")
        table[(gear, mode)][key] = i
    icp, leak = {}, {}
    for gear in GEARS:
        for mode in ("up", "dn", "leak"):
            if len(table.get((gear, mode), {})) < 2:
                raise BlockError(f"MDL_CP: gear {gear} mode {mode}: fewer than two points")
        vs = sorted(table[(gear, "up")])
        if sorted(table[(gear, "dn")]) != vs:
            raise BlockError(f"MDL_CP: gear {gear}: up and dn sweeps have different control voltages")
        icp[gear] = {"v": vs, "up": [table[(gear, "up")][v] for v in vs], "dn": [table[(gear, "dn")][v] for v in vs]}
        at = round(leak_v, 6)
        if at not in table[(gear, "leak")]:
            raise BlockError(f"MDL_CP: gear {gear}: no leakage point at {leak_v} V")
        leak[gear] = table[(gear, "leak")][at]
    return {"vpreset": vpreset, "icp": icp, "leak": leak, "ib_cp": ib_cp}


# ---------------------------------------------------------------------------------------------------
# PFD + pump + filter (mdl_pfd.sp)
# ---------------------------------------------------------------------------------------------------

def reset_pulse(up_rise, up_fall, dn_rise, dn_fall):
    """Both-on width of an up and a dn pulse: min(falls) - max(rises). Raises unless both pulses exist
    and overlap."""
    if not (up_fall > up_rise and dn_fall > dn_rise):
        raise BlockError(f"pulses end before they start: up {up_rise}..{up_fall}, dn {dn_rise}..{dn_fall}")
    width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if width <= 0:
        raise BlockError(f"up ({up_rise}..{up_fall}) and dn ({dn_rise}..{dn_fall}) do not overlap: no reset pulse")
    return width


def zero_offset(points):
    """Zero of the least-squares line q = a + b dt through (dt, q) points: dt0 = -a/b (s).
    Needs three distinct offsets and a positive slope (charge rises as fb lags ref); a zero farther than
    one span outside the offsets run is an extrapolation the line does not support, and raises."""
    pts = [(float(dt), float(q)) for dt, q in points]
    dts = sorted({dt for dt, _ in pts})
    if len(dts) < 3:
        raise BlockError(f"zero offset needs at least three distinct offsets, got {len(dts)}")
    n = len(pts)
    sx = sum(dt for dt, _ in pts)
    sy = sum(q for _, q in pts)
    sxx = sum(dt * dt for dt, _ in pts)
    sxy = sum(dt * q for dt, q in pts)
    den = n * sxx - sx * sx
    b = (n * sxy - sx * sy) / den
    a = (sy - b * sx) / n
    if not b > 0:
        raise BlockError(f"charge per cycle does not rise with the offset (slope {b:.3g} C/s): no zero")
    dt0 = -a / b
    span = dts[-1] - dts[0]
    if not dts[0] - span <= dt0 <= dts[-1] + span:
        raise BlockError(f"zero-charge offset {dt0 * 1e12:.1f} ps lies far outside the offsets run "
                         f"({dts[0] * 1e12:.1f} .. {dts[-1] * 1e12:.1f} ps)")
    return dt0, b


def parse_pfd(text, gear_index, n_offsets=len(OFFSETS_PS)):
    """(reset pulse width, zero-charge offset, charge gain C/s, points) of one gear from mdl_pfd's lines."""
    pulses = [r for r in records(text, "MDL_PULSE") if r.get("gear") == gear_index]
    if len(pulses) != 1:
        raise BlockError(f"MDL_PULSE gear {gear_index}: expected one line, found {len(pulses)}")
    width = reset_pulse(*need(pulses[0], ("up_rise", "up_fall", "dn_rise", "dn_fall"), "MDL_PULSE"))
    rows = [r for r in records(text, "MDL_Q") if r.get("gear") == gear_index]
    points = [tuple(need(r, ("dt", "q"), "MDL_Q")) for r in rows]
    if len(points) != n_offsets:
        raise BlockError(f"MDL_Q gear {gear_index}: expected {n_offsets} lines, found {len(points)}")
    dt0, gain = zero_offset(points)
    return width, dt0, gain, points


def pfd_deck(gear_index, offsets_ps=OFFSETS_PS):
    """mdl_pfd.sp for one gear (0 tracking, 1 acquisition) with its five offsets filled in."""
    if len(offsets_ps) != 5:
        raise ValueError("mdl_pfd.sp takes five offsets")
    text = DECKS["pfd"].read_text()
    line = ".param " + " ".join(f"d{k + 1}={d:g}p" for k, d in enumerate(offsets_ps))
    text, n1 = re.subn(r"(?m)^\.param d1=.*$", line, text)
    text, n2 = re.subn(r"(?m)^foreach g 0 1$", f"foreach g {gear_index}", text)
    if n1 != 1 or n2 != 1:
        raise BlockError(f"{DECKS['pfd']} lacks its '.param d1=' or 'foreach g 0 1' line")
    return text


# ---------------------------------------------------------------------------------------------------
# Filter (mdl_lpf.sp)
# ---------------------------------------------------------------------------------------------------

def filter_elements(y_vctrl_lo, y_vctrl_hi, f_lo, f_hi, y_vc3, f_vc3):
    """R, C1, C2, R3, C3 of the filter from port admittances (complex, S):
        y_vc3   at vc3 with vctrl grounded:   Y = 1/R3 + jw C3
        y_vctrl at vctrl with vc3 grounded:   Y = 1/R3 + jw C2 + 1/(R + 1/(jw C1)),  at f_lo and f_hi
    (f_lo well below 1/(2 pi R C1), f_hi well above it). Solved by fixed-point iteration on
        Im Y'(f_lo) = w C2 + Im B(f_lo),  Y'(f_hi) = jw C2 + B(f_hi),  B = 1/(R + 1/(jw C1)),  Y' = Y - 1/R3.
    Returns a dict r, c1, c2, r3, c3; raises on a non-physical result."""
    g3 = y_vc3.real
    w3 = 2 * math.pi * f_vc3
    if g3 <= 0 or y_vc3.imag <= 0:
        raise BlockError(f"vc3 admittance {y_vc3} is not a resistor with a shunt capacitor")
    r3, c3 = 1 / g3, y_vc3.imag / w3
    wl, wh = 2 * math.pi * f_lo, 2 * math.pi * f_hi
    yl, yh = y_vctrl_lo - g3, y_vctrl_hi - g3
    c_tot = yl.imag / wl
    c2 = yh.imag / wh
    c1 = c_tot - c2
    r = 1 / yh.real if yh.real > 0 else float("nan")
    for _ in range(50):
        if not (c1 > 0 and c2 > 0 and r > 0):
            break
        branch_h = 1 / (r + 1 / (1j * wh * c1))
        c2_new = (yh.imag - branch_h.imag) / wh
        c1_new = (yl.imag - wl * c2_new) / wl * (1 + (wl * r * c1) ** 2)
        z = 1 / (yh - 1j * wh * c2_new)
        r_new = z.real
        done = abs(c2_new - c2) <= 1e-9 * c2 and abs(c1_new - c1) <= 1e-9 * c1 and abs(r_new - r) <= 1e-9 * r
        c1, c2, r = c1_new, c2_new, r_new
        if done:
            break
    else:
        raise BlockError("filter elements: the solution did not converge")
    if not (c1 > 0 and c2 > 0 and r > 0 and r3 > 0 and c3 > 0):
        raise BlockError(f"filter elements are not physical: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}, "
                         f"R3 {r3:.4g}, C3 {c3:.4g}")
    return {"r": r, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


def parse_lpf(text):
    """r_track, r_acq, c1, c2, r3, c3 from mdl_lpf's MDL_Y lines (c1, c2 from the tracking gear)."""
    ys = {}
    for row in records(text, "MDL_Y", numeric=("acq", "f", "yr", "yi")):
        port, acq, f, yr, yi = need(row, ("port", "acq", "f", "yr", "yi"), "MDL_Y")
        key = (port, int(acq), f)
        if key in ys:
            raise BlockError(f"MDL_Y: {key} printed twice")
        ys[key] = complex(yr, yi)
    vc3 = [(k[2], y) for k, y in ys.items() if k[0] == "vc3"]
    if len(vc3) != 1:
        raise BlockError(f"MDL_Y: expected one vc3 line, found {len(vc3)}")
    out = {}
    for acq in (0, 1):
        fs = sorted(k[2] for k in ys if k[0] == "vctrl" and k[1] == acq)
        if len(fs) != 2:
            raise BlockError(f"MDL_Y: acq {acq}: expected two vctrl frequencies, found {len(fs)}")
        el = filter_elements(ys[("vctrl", acq, fs[0])], ys[("vctrl", acq, fs[1])], fs[0], fs[1], vc3[0][1], vc3[0][0])
        out[acq] = el
    return {"r_track": out[0]["r"], "r_acq": out[1]["r"], "c1": out[0]["c1"], "c2": out[0]["c2"],
            "r3": out[0]["r3"], "c3": out[0]["c3"], "acq_c1": out[1]["c1"], "acq_c2": out[1]["c2"]}


# ---------------------------------------------------------------------------------------------------
# Varactor load (mdl_cvar.sp), gear-switch charge (mdl_gear.sp), divider latency (mdl_div.sp)
# ---------------------------------------------------------------------------------------------------

def _runs(text, tag, keys):
    rows = {}
    for row in records(text, tag):
        run = need(row, ("run",), tag)[0]
        if run in rows:
            raise BlockError(f"{tag}: run {run:g} printed twice")
        rows[run] = need(row, keys, tag)
    if sorted(rows) != [1.0, 2.0]:
        raise BlockError(f"{tag}: expected runs 1 and 2, found {sorted(rows)}")
    return rows[1.0], rows[2.0]


def c_var_from(dq_step, dq_ref, dv):
    """Varactor capacitance from the step of the mean port charge over a control step, less the reference
    run's change over the same windows: (dq_step - dq_ref) / dv."""
    if not dv > 0:
        raise BlockError(f"c_var: control step {dv} must be positive")
    c = (dq_step - dq_ref) / dv
    if not c > 0:
        raise BlockError(f"c_var: the control port drew {c:.3g} F: not a capacitance")
    return c


def parse_cvar(text):
    keys = ("pre_from", "pre_to", "post_from", "post_to", "q_pre", "q_post")
    step, ref = _runs(text, "MDL_CVAR", keys)
    for row in (step, ref):
        if not row[0] < row[1] < row[2] < row[3]:
            raise BlockError(f"MDL_CVAR: windows out of order: {row[:4]}")
    dvs = records(text, "MDL_CVAR_DV")
    if len(dvs) != 1:
        raise BlockError(f"MDL_CVAR_DV: expected one line, found {len(dvs)}")
    return c_var_from(step[5] - step[4], ref[5] - ref[4], need(dvs[0], ("dv",), "MDL_CVAR_DV")[0])


def q_gear_from(step, ref, vdd):
    """{'vctrl', 'c1'} charges (C) from mdl_gear's two runs (the step and the reference), each a dict of
    q_fast, q_slow, q_total, t_sw, fast_end, slow_from, slow_to, acq_before, acq_after.
    vctrl = dq_fast - dq_slow (fast_end - t_sw) / (slow_to - slow_from);  c1 = dq_total - vctrl."""
    if not (step["acq_before"] > vdd / 2 > step["acq_after"]):
        raise BlockError(f"q_gear: acq did not fall in the step run ({step['acq_before']} -> {step['acq_after']} V)")
    if not (ref["acq_before"] > vdd / 2 and ref["acq_after"] > vdd / 2):
        raise BlockError("q_gear: acq moved in the reference run")
    if not step["slow_to"] > step["slow_from"] >= step["fast_end"] > step["t_sw"] > 0:
        raise BlockError("q_gear: windows out of order")
    dq = {k: step[k] - ref[k] for k in ("q_fast", "q_slow", "q_total")}
    q_vctrl = dq["q_fast"] - dq["q_slow"] * (step["fast_end"] - step["t_sw"]) / (step["slow_to"] - step["slow_from"])
    return {"vctrl": q_vctrl, "c1": dq["q_total"] - q_vctrl}


def parse_gear(text, vdd):
    keys = ("q_fast", "q_slow", "q_total", "t_sw", "fast_end", "slow_from", "slow_to", "acq_before", "acq_after")
    step, ref = _runs(text, "MDL_GEAR", keys)
    return q_gear_from(dict(zip(keys, step)), dict(zip(keys, ref)), vdd)


def parse_div(text):
    """(div_delay_s, ratio) from mdl_div's MDL_DIV line."""
    rows = records(text, "MDL_DIV")
    if len(rows) != 1:
        raise BlockError(f"MDL_DIV: expected one line, found {len(rows)}")
    period, t_fb, t_clk, t_presc, t_tank, ratio = need(
        rows[0], ("t_period", "t_fb", "t_clk", "t_presc", "t_tank", "ratio"), "MDL_DIV")
    if not (t_tank <= t_presc <= t_clk <= t_fb and period > 0):
        raise BlockError(f"MDL_DIV: edges out of order (tank {t_tank}, prescaler {t_presc}, clk {t_clk}, fb {t_fb})")
    delay = t_fb - t_tank
    if not delay > 0:
        raise BlockError("MDL_DIV: no latency")
    return delay, ratio


def band_deck(deck, band):
    """A deck with its '.param bit3=...' line set to the band code."""
    b3, b2, b1, b0 = vco.band_bits(band)
    text = Path(deck).read_text()
    text, n = re.subn(r"(?m)^\.param bit3=.*$", f".param bit3={b3} bit2={b2} bit1={b1} bit0={b0}", text)
    if n != 1:
        raise BlockError(f"{deck} lacks its '.param bit3=' line")
    return text


def run_pfd(folder, corner, gear_index, progress=False):
    """mdl_pfd.sp for one gear in folder: (its output, the offsets used, ps). ngspice's step control can
    stall on an fb edge at some offsets from ref's ('Timestep too small', seen at -15 ps; see mdl_pfd.sp):
    the fit takes any offsets, so the run is made once more with the non-zero offsets moved by
    OFFSET_NUDGE_PS; any other failure, or a second one, raises."""
    folder = Path(folder)
    try:
        return _run(pfd_deck(gear_index), folder, "mdl_pfd", corner), OFFSETS_PS
    except spice.SimError as error:
        log = folder / "mdl_pfd.log"
        text = str(error) + (log.read_text() if log.exists() else "")
        if "timestep too small" not in text.lower():
            raise
        offsets = tuple(d + OFFSET_NUDGE_PS if d else d for d in OFFSETS_PS)
        _say(progress, f"{folder.name}: timestep too small; again with offsets {', '.join(f'{d:g}' for d in offsets)} ps")
        return _run(pfd_deck(gear_index, offsets), folder, "mdl_pfd", corner), offsets


# ---------------------------------------------------------------------------------------------------
# The band search over tables still being run
# ---------------------------------------------------------------------------------------------------

def search_next(full, vpreset, target):
    """(bands, done) of the logic's band search (dilaro.bandsearch.sar) for target (Hz) at vpreset, on
    the bands whose whole table is known, full = {band: {vctrl: f}} (f read as the model reads it,
    dilaro.vco.f_pchip). Each decision reads one trial code's frequency, so the trials up to the first
    code lacking its table are the rule's own: done False, bands = [that code]; once every trial and
    the result have their table, done True and bands = the trials and the result, in order."""
    unknown = float("nan")           # a code not yet run: no decision may read it (see the loop below)
    band, _, trials = bandsearch.sar(
        lambda codes: {c: vco.f_pchip(full[c], vpreset) if c in full else unknown for c in codes}, target)
    path = [t[0] for t in trials] + [band]
    for code in path:
        if code not in full:
            return [code], False
    return list(dict.fromkeys(path)), True


# ---------------------------------------------------------------------------------------------------
# The dictionary
# ---------------------------------------------------------------------------------------------------

def assemble(corner_name, vdd, parts, keys=KEYS, runs=None):
    """The parameter dictionary: corner, vdd, fref, then each of keys from parts (a dict of figures).
    A key that is asked for and missing raises BlockError."""
    unknown = sorted(set(keys) - set(KEYS))
    if unknown:
        raise BlockError(f"unknown parameter keys: {', '.join(unknown)}")
    missing = [k for k in KEYS if k in keys and k not in parts]
    if missing:
        raise BlockError(f"parameters missing: {', '.join(missing)}")
    out = {"corner": corner_name, "vdd": float(vdd), "fref": FREF}
    out.update({k: parts[k] for k in KEYS if k in keys})
    if runs is not None:
        out["runs"] = runs
    return out


def _run(deck_text, folder, name, corner, op_cosh=False):
    """One ngspice run in its own prepared folder; ngspice lines that void a run raise SimError. op_cosh:
    the varactor model's cosh overflows in the operating point's gmin stepping are accepted when the
    stepping then completed (dilaro.spice.op_cosh_check), and nowhere else."""
    run_dir = spice.prepare(folder, corner)
    if op_cosh:
        out = spice.run(deck_text, run_dir, name, tolerate=spice.COSH_OVERFLOW)
        spice.op_cosh_check(out, f"{run_dir / name}.sp")
    else:
        out = spice.run(deck_text, run_dir, name)
    bad = [line.strip() for line in out.splitlines() if BAD_OUTPUT.search(line)]
    if bad:
        raise spice.SimError(f"{run_dir / name}.sp: {'; '.join(bad[:3])}")
    return out


def _say(progress, text):
    if progress:
        print(f"blocks: {text}", file=sys.stderr, flush=True)


def measure(folder, corner_name, parallel=1, bands=range(16), only=None, vctrls=VCTRLS, progress=True, info=None,
            search=None):
    """The parameter dictionary at one corner from block runs in folder (sub-folders per deck and band).

    parallel: ngspice runs at once (each single-threaded; signoff runs the benches side by side, so 1 by
    default). bands: the band codes of the tables. only: a set of keys (KEYS) to measure; None for all.
    vctrls: the tables' control voltages. search: None (every band in bands at every vctrl), or the band
    search's target frequencies (Hz): the pump's deck runs first (vpreset), then the search
    (search_next) asks for the whole table of each code it tries, in its own order, and every band left
    is run at the window's two ends only (min and max of vctrls); should a band run whole have its
    lowest or highest frequency inside the window (the ends would not bound the others' ranges), the
    bands left are run whole too. progress: print each run's end and time on stderr. info: a dict that
    receives side figures (the bias current, the charge gains, the divider's ratio, run times, the bands
    run whole and at their ends), or None.
    Raises spice.SimError when a run fails and BlockError when its lines give no figure."""
    started = time.time()
    folder = Path(folder)
    table = spice.corners()
    if corner_name not in table:
        raise BlockError(f"unknown corner {corner_name!r}; the limits file has {', '.join(table)}")
    corner = table[corner_name]
    vdd = corner["vdd"]
    keys = set(KEYS) if only is None else set(only)
    unknown = keys - set(KEYS)
    if unknown:
        raise BlockError(f"unknown parameter keys: {', '.join(sorted(unknown))}")
    bands = sorted(set(bands))
    if "tables" in keys and not bands:
        raise BlockError("tables asked for with no band")
    vctrls = tuple(sorted(vctrls))
    ends = (vctrls[0], vctrls[-1])
    if search is not None:
        search = tuple(float(t) for t in search)
        if "tables" not in keys or "vpreset" not in keys:
            raise BlockError("search= needs the tables and vpreset (the search runs at the preset voltage)")
        if not search or not all(t > 0 and math.isfinite(t) for t in search):
            raise BlockError(f"search targets {search!r} are not frequencies")
        if len(vctrls) < 2:
            raise BlockError("search= needs at least the window's two ends in vctrls")
    info = {} if info is None else info
    parts, runs, times = {}, {}, {}

    def rel(path):
        try:
            return str(Path(path).resolve().relative_to(spice.ROOT))
        except ValueError:
            return str(path)

    def job_pfd(gear_index):
        name = f"pfd_{GEARS[gear_index]}"
        sub = folder / name
        out, offsets = run_pfd(sub, corner, gear_index, progress)
        return name, (gear_index, parse_pfd(out, gear_index, len(offsets)), offsets, sub)

    def job_deck(name):
        sub = folder / name
        text = DECKS[name].read_text()
        if name == "cvar":
            text = band_deck(DECKS[name], CVAR_BAND)
        elif name == "div":
            text = band_deck(DECKS[name], DIV_BAND)
        out = _run(text, sub, f"mdl_{name}", corner)
        return name, (out, sub)

    def job_lockdet(_):
        return "lockdet", lockdet_parts(folder / "lockdet", corner_name, progress)

    def job_band(band_points):
        band, points_v = band_points
        points = vco.run_band(folder / "vco", corner_name, band, points_v)
        return f"band{band:02d}", (band, points)

    jobs = []          # (callable, argument): the pump's deck first when the search waits for it, then longest first
    if search is not None:
        jobs.append((job_deck, "cp"))
    if keys & {"offset_s", "pfd_reset_s", "kpd"}:
        jobs.append((job_pfd, 0))
    if keys & {"offset_s", "kpd"}:
        jobs.append((job_pfd, 1))
    if "div_delay_s" in keys:
        jobs.append((job_deck, "div"))
    for name in ("cvar", "cp", "gear", "lpf"):
        if keys & set(DECK_KEYS[name]) and (job_deck, name) not in jobs:
            jobs.append((job_deck, name))
    if keys & LOCKDET_KEYS:
        jobs.append((job_lockdet, None))
    if "tables" in keys and search is None:
        jobs += [(job_band, (b, vctrls)) for b in bands]
    if search is None:
        _say(progress, f"{len(jobs)} runs at {corner_name}, {parallel} at once, in {folder}")
    else:
        _say(progress, f"{len(jobs)} runs and the band search's tables at {corner_name}, {parallel} at once, in {folder}")

    def timed(fn, arg):
        t0 = time.time()
        name, result = fn(arg)
        times[name] = time.time() - t0
        _say(progress, f"{name} done in {times[name]:.0f} s")
        return name, result

    results = {}
    full, paths, rest = {}, {}, []
    with ThreadPoolExecutor(max_workers=max(1, int(parallel))) as pool:
        futures = []

        def submit(fn, arg):
            fut = pool.submit(timed, fn, arg)
            futures.append(fut)
            return fut

        def collect(futs):
            for fut in futs:
                name, result = fut.result()
                results[name] = result
                if name.startswith("band") and len(result[1]) == len(vctrls):
                    full[result[0]] = {v: p["f_hz"] for v, p in result[1].items()}

        try:
            first = [submit(fn, arg) for fn, arg in jobs]
            if search is not None:
                collect(first[:1])
                vpreset = parse_cp(results["cp"][0])["vpreset"]
                while True:
                    need = []
                    for target in search:
                        codes, done = search_next(full, vpreset, target)
                        if done:
                            paths[target] = codes
                        else:
                            need += [c for c in codes if c not in need]
                    if not need:
                        break
                    outside = [c for c in need if c not in bands]
                    if outside:
                        raise BlockError(f"the band search tries code(s) {outside}, outside the bands asked for ({bands})")
                    collect([submit(job_band, (c, vctrls)) for c in need])
                rest = [b for b in bands if b not in full]
                collect([submit(job_band, (b, ends)) for b in rest])
                odd = [b for b in sorted(full) if not vco.bounded_by_ends(full[b])]
                if odd and rest:
                    _say(progress, f"band(s) {odd}: a frequency extreme inside the window; the other bands run whole too")
                    collect([submit(job_band, (b, vctrls)) for b in rest])
                    rest = []
            collect(first)
        except BaseException:
            for fut in futures:
                fut.cancel()
            raise

    if "cp" in results:
        out, sub = results["cp"]
        cp = parse_cp(out)
        parts.update({k: cp[k] for k in ("vpreset", "icp", "leak")})
        info["ib_cp_a"] = cp["ib_cp"]
        for k in DECK_KEYS["cp"]:
            runs[k] = f"{rel(DECKS['cp'])} in {rel(sub)}"
    if "pfd_track" in results:
        offsets, gains = {}, {}
        for name in ("pfd_track", "pfd_acq"):
            if name not in results:
                continue
            gear_index, (width, dt0, gain, points), used, sub = results[name]
            gear = GEARS[gear_index]
            offsets[gear] = dt0
            gains[gear] = gain
            info[f"q_per_s_{gear}"] = gain
            info[f"pfd_reset_s_{gear}"] = width
            info[f"offset_points_{gear}"] = [list(p) for p in points]
            where = f"{rel(DECKS['pfd'])} (gear {gear}, offsets {', '.join(f'{d:g}' for d in used)} ps) in {rel(sub)}"
            runs[f"offset_s.{gear}"] = where
            if gear == "track":
                parts["pfd_reset_s"] = width
                runs["pfd_reset_s"] = where
        if "offset_s" in keys:
            parts["offset_s"] = offsets
        if "kpd" in keys:
            # the PFD + pump's charge per second of ref-fb offset near zero (the slope of the same fit):
            # the small-signal pump gain, in A
            parts["kpd"] = gains
    if "lpf" in results:
        out, sub = results["lpf"]
        lpf = parse_lpf(out)
        parts.update({k: lpf[k] for k in DECK_KEYS["lpf"]})
        info["acq_c1"], info["acq_c2"] = lpf["acq_c1"], lpf["acq_c2"]
        for k in DECK_KEYS["lpf"]:
            runs[k] = f"{rel(DECKS['lpf'])} in {rel(sub)}"
    if "cvar" in results:
        out, sub = results["cvar"]
        parts["c_var"] = parse_cvar(out)
        runs["c_var"] = f"{rel(DECKS['cvar'])} (band {CVAR_BAND}) in {rel(sub)}"
    if "gear" in results:
        out, sub = results["gear"]
        parts["q_gear"] = parse_gear(out, vdd)
        runs["q_gear"] = f"{rel(DECKS['gear'])} in {rel(sub)}"
    if "div" in results:
        out, sub = results["div"]
        parts["div_delay_s"], info["div_ratio"] = parse_div(out)
        runs["div_delay_s"] = f"{rel(DECKS['div'])} (band {DIV_BAND}) in {rel(sub)}"
    if "tables" in keys:
        tabs = {}
        for b in bands:
            band, points = results[f"band{b:02d}"]
            vs = sorted(points)
            tabs[str(band)] = {"v": vs, "f": [points[v]["f_hz"] for v in vs]}
            # the oscillator's own supply current at each point (side figure: its power by band)
            info.setdefault("vco_idd_a", {})[str(band)] = {"v": vs, "idd": [points[v]["idd_a"] for v in vs]}
        parts["tables"] = tabs
        runs["tables"] = (f"benches/blocks/vco_tune.sp (dilaro.vco.run_band, vctrl {', '.join(f'{v:g}' for v in vctrls)} V)"
                          f" in {rel(folder / 'vco')}/bandNN")
        if search is not None:
            runs["tables"] += (f"; the whole table in band(s) {', '.join(str(b) for b in sorted(full))} (the band search's"
                               f" trials and result at {', '.join(f'{t / 1e9:.6g}' for t in search)} GHz, vpreset"
                               f" {parts['vpreset']:.6g} V), vctrl {ends[0]:g} and {ends[1]:g} V alone in "
                               + (', '.join(str(b) for b in rest) or 'none'))
            info["table_whole_bands"] = sorted(full)
            info["table_ends_bands"] = list(rest)
            info["table_ends_v"] = ends
            info["search_paths"] = {f"{t:.6g}": list(p) for t, p in paths.items()}
    if "lockdet" in results:
        lk_parts, where, lk_info = results["lockdet"]
        parts.update(lk_parts)
        info.update(lk_info)
        for k in DECK_KEYS["lockdet"]:
            runs[k] = where
    info["run_s"] = times
    info["total_s"] = time.time() - started
    return assemble(corner_name, vdd, parts, keys, {k: v for k, v in runs.items() if k.split(".")[0] in keys})


# ---------------------------------------------------------------------------------------------------
# Lock detector (lockdet_window.sp): the edges of dilaro_lockdet's phase window. This section is the
# lock detector's alone: keys lockdet_lo_s and lockdet_hi_s (measure() takes them through lockdet_parts)
# ---------------------------------------------------------------------------------------------------

LOCKDET_DECK = spice.ROOT / "benches" / "blocks" / "lockdet_window.sp"
# fb minus ref of the sweep points (ps), each held two cycles: 0, then the two sides alternating and
# outward, 2.5 ps steps from 15.13 to 72.63 ps, then 80.13 .. 150.13 ps (off-round: see the deck). The
# deck as written holds this sweep (a run by hand); the model's measurement bisects instead (below).
LOCKDET_SWEEP_PS = (0.0,) + tuple(s * (15.13 + 2.5 * i) for i in range(24) for s in (1, -1)) + tuple(
    s * d for d in (80.13, 100.13, 125.13, 150.13) for s in (1, -1))
# the bisection's first run (lockdet_bisect): 0, then the sweep's own points every 20 ps on each side out
# to 80.13 ps and 150.13 ps (a second window or a stray point at this grid still shows), with the pattern;
# then runs of one midpoint a side until each edge lies between two points at most LOCKDET_STEP_PS apart:
# from a 20 ps bracket, three halvings land on the sweep's own 2.5 ps grid
LOCKDET_BRACKET_PS = (0.0,) + tuple(s * d for d in (20.13, 40.13, 60.13, 80.13, 150.13) for s in (1, -1))
LOCKDET_STEP_PS = 2.5                      # the sweep's step: the edges' resolution (+-1.25 ps)
LOCKDET_MAX_RUNS = 12                      # a bisection that has not closed by then fails
# single cycles after the sweep, for the two-cycle history: lone late and early cycles among cycles at 0
LOCKDET_PATTERN_PS = (0.0, 0.0, 150.13, 0.0, 0.0, -150.13, 0.0, 0.0, 150.13, -150.13, 0.0, 0.0, 0.0)
LOCKDET_START = 2                          # cycles at offset 0 before the sweep
LOCKDET_TREF_NS = 6.4                      # the deck's reference period (ns)
LOCKDET_T0_NS = 1.0                        # the deck's first reference edge starts here (ns)
LOCKDET_NUDGE_PS = 0.41                    # a stalled cycle's offset moves by this much (ps) ...
LOCKDET_RETRIES = 4                        # ... at most this many times
LOCKDET_RAIL = 0.1                         # pd_ok within this fraction of vdd of a rail is a CMOS level
LOCKDET_STALL = re.compile(r"(?i)timestep too small; time = ([-+0-9.eE]+)")


def lockdet_cycles(sweep_ps=LOCKDET_SWEEP_PS, pattern_ps=LOCKDET_PATTERN_PS):
    """fb minus ref of every cycle of the deck (ps): the start, each sweep point twice, the pattern."""
    return [0.0] * LOCKDET_START + [d for d in sweep_ps for _ in (0, 1)] + [float(d) for d in pattern_ps]


def lockdet_deck(sweep_ps=LOCKDET_SWEEP_PS, pattern_ps=LOCKDET_PATTERN_PS, text=None):
    """lockdet_window.sp with its fb source, cycle count, stop time and offsets written for the sweep
    and pattern (between its @fb and @offsets markers)."""
    cycles = lockdet_cycles(sweep_ps, pattern_ps)
    pwl = ["Vfb fb 0 pwl(0 0"]
    for k, d in enumerate(cycles):
        t = LOCKDET_T0_NS + k * LOCKDET_TREF_NS
        pwl.append(f"+ {{{t:g}n+{d:g}p}} 0 {{{t:g}n+{d:g}p+50p}} {{vdd}}"
                   f" {{{t + 3.15:g}n+{d:g}p+50p}} {{vdd}} {{{t + 3.15:g}n+{d:g}p+100p}} 0")
    stop = LOCKDET_T0_NS + len(cycles) * LOCKDET_TREF_NS + 0.5
    net = ("\n".join(pwl) + "\n+ )\n" + f".csparam ncyc = {len(cycles)}\n.csparam npts = {len(sweep_ps)}\n"
           + f".tran 2p {stop:g}n 0 5p\n")
    # compose's values are read as one expression list, where "0 -20" would be a difference: offsets
    # go in shifted by 1000 ps
    ctl = f"compose offs values {' '.join(f'{d + 1000:g}' for d in cycles)}\nlet offs = offs - 1000\n"
    text = LOCKDET_DECK.read_text() if text is None else text
    text, n1 = re.subn(r"(?s)(\* @fb-begin[^\n]*\n).*?(\* @fb-end)", lambda m: m.group(1) + net + m.group(2), text)
    text, n2 = re.subn(r"(?s)(\* @offsets-begin[^\n]*\n).*?(\* @offsets-end)", lambda m: m.group(1) + ctl + m.group(2), text)
    if n1 != 1 or n2 != 1:
        raise BlockError(f"{LOCKDET_DECK} lacks its @fb or @offsets markers")
    return text


def _lockdet_level(v, vdd, want, what):
    """A pd_ok level that must sit at the rail of want (1 or 0)."""
    rail = vdd if want else 0.0
    if abs(v - rail) > LOCKDET_RAIL * vdd:
        raise BlockError(f"{what}: pd_ok = {v:g} V, not at the {'high' if want else 'low'} rail (vdd {vdd:g} V)")


def lockdet_edges(points):
    """(lo_ok, lo_bad, hi_ok, hi_bad) in the points' unit from (offset, ok) pairs: the window is the run
    of ok points about 0, and every point outside it must be outside (one window, both edges inside
    the sweep)."""
    judged = {}
    for d, ok in points:
        if d in judged and judged[d] != ok:
            raise BlockError(f"lockdet: offset {d:g} judged both inside and outside")
        judged[d] = ok
    if judged.get(0.0) != 1:
        raise BlockError("lockdet: no point at offset 0 judged inside the window")
    offs = sorted(judged)
    i0 = offs.index(0.0)
    hi = i0
    while hi + 1 < len(offs) and judged[offs[hi + 1]]:
        hi += 1
    lo = i0
    while lo > 0 and judged[offs[lo - 1]]:
        lo -= 1
    if hi + 1 == len(offs) or lo == 0:
        raise BlockError("lockdet: the window reaches the end of the sweep on the "
                         + ("late" if hi + 1 == len(offs) else "early") + " side")
    stray = [d for d in offs[:lo] + offs[hi + 1:] if judged[d]]
    if stray:
        raise BlockError(f"lockdet: offsets {', '.join(f'{d:g}' for d in stray)} judged inside, outside the window about 0")
    return offs[lo], offs[lo - 1], offs[hi], offs[hi + 1]


def lockdet_run_points(text, vdd, sweep_ps=LOCKDET_SWEEP_PS, pattern_ps=LOCKDET_PATTERN_PS):
    """One lockdet_window run's judged points and cycles: ({n: (off_ps, ok)}, {k: (off_ps, v)}). Raises
    BlockError on a missing, repeated or garbled LDW or LDC line, a pd_ok not at a CMOS level or not
    settled over the cycle, or an LDW point whose offset is not its two LDC cycles'."""
    n_pts = len(sweep_ps)
    cycles = lockdet_cycles(sweep_ps, pattern_ps)
    by_n = {}
    for r in records(text, "LDW"):
        n, d, ok, v, ve, vl = need(r, ("n", "off_ps", "ok", "v", "v_early", "v_late"), "LDW")
        if n != int(n) or not 0 <= n < n_pts or int(n) in by_n:
            raise BlockError(f"LDW: point n={n:g} unexpected or repeated")
        if ok not in (0.0, 1.0):
            raise BlockError(f"LDW n={n:g}: ok={ok:g} is not 0 or 1")
        for level, when in ((v, "at the sampling instant"), (ve, "1.5 ns after the reference edge"),
                            (vl, "6.0 ns after the reference edge")):
            _lockdet_level(level, vdd, ok, f"LDW n={n:g} off_ps={d:g} {when}")
        by_n[int(n)] = (d, int(ok))
    if len(by_n) != n_pts:
        raise BlockError(f"LDW: expected {n_pts} points, found {len(by_n)}")
    # every cycle: the two-cycle history
    ldc = {}
    for r in records(text, "LDC"):
        n, d, v = need(r, ("n", "off_ps", "v"), "LDC")
        if n != int(n) or not 0 <= n < len(cycles) or int(n) in ldc:
            raise BlockError(f"LDC: cycle n={n:g} unexpected or repeated")
        ldc[int(n)] = (d, v)
    if len(ldc) != len(cycles):
        raise BlockError(f"LDC: expected {len(cycles)} cycles, found {len(ldc)}")
    for j, (d, _) in by_n.items():
        c2 = LOCKDET_START + 2 * j + 1
        if abs(ldc[c2][0] - d) > 1e-6 or abs(ldc[c2 - 1][0] - d) > 1e-6:
            raise BlockError(f"LDC: cycles {c2 - 1}, {c2} do not hold LDW point {j}'s offset {d:g}")
    return by_n, ldc


def lockdet_history(ldc, vdd, edges):
    """How many of one run's cycles (ldc: {k: (off_ps, v)}) were checked against the two-cycle history
    (each reading the AND of its own and the previous cycle's judgement) with the window's edges
    (lo_ok, lo_bad, hi_ok, hi_bad, ps); a cycle whose reading breaks it raises. A cycle at or between
    an edge's two points, or after one, is not judged (either reading may stand)."""
    lo_ok, lo_bad, hi_ok, hi_bad = edges
    near = {lo_ok, lo_bad, hi_ok, hi_bad}

    def inside(d):
        return lo_ok <= d <= hi_ok

    def open_edge(d):
        return lo_bad < d < lo_ok or hi_ok < d < hi_bad

    checked = 0
    for k in range(1, len(ldc)):
        d, v = ldc[k]
        dp = ldc[k - 1][0]
        if d in near or dp in near or open_edge(d) or open_edge(dp):
            continue            # a step from an edge: either judgement may stand
        _lockdet_level(v, vdd, int(inside(d) and inside(dp)), f"LDC n={k} off_ps={d:g} (previous {dp:g})")
        checked += 1
    return checked


def parse_lockdet(text, vdd, sweep_ps=LOCKDET_SWEEP_PS, pattern_ps=LOCKDET_PATTERN_PS):
    """The window's edges from one lockdet_window run's lines: {'lockdet_lo_s', 'lockdet_hi_s'} (fb minus
    ref, s, lo < 0 < hi, each the midpoint between the last point inside and the first outside), the
    edges' points ('edges_ps': lo_ok, lo_bad, hi_ok, hi_bad), the run's points and cycles ('points',
    'ldc') and side figures. Raises BlockError as lockdet_run_points does, and on more than one window,
    an edge outside the sweep, the deck's printed edges disagreeing, or a cycle whose reading is not the
    AND of its own and the previous cycle's judgement."""
    by_n, ldc = lockdet_run_points(text, vdd, sweep_ps, pattern_ps)
    lo_ok, lo_bad, hi_ok, hi_bad = lockdet_edges(by_n.values())
    lo_ps, hi_ps = (lo_ok + lo_bad) / 2, (hi_ok + hi_bad) / 2
    printed = spice.values(text)
    for name, mine in (("lockdet_early_ps", lo_ps), ("lockdet_late_ps", hi_ps)):
        if name not in printed:
            raise BlockError(f"lockdet: the deck printed no {name}")
        if abs(printed[name] - mine) > 1e-3:
            raise BlockError(f"lockdet: the deck's {name} = {printed[name]:g} against {mine:g} from its LDW lines")
    checked = lockdet_history(ldc, vdd, (lo_ok, lo_bad, hi_ok, hi_bad))
    return {"lockdet_lo_s": lo_ps * 1e-12, "lockdet_hi_s": hi_ps * 1e-12,
            "step_lo_s": (lo_ok - lo_bad) * 1e-12, "step_hi_s": (hi_bad - hi_ok) * 1e-12, "cycles_checked": checked,
            "edges_ps": (lo_ok, lo_bad, hi_ok, hi_bad), "points": list(by_n.values()), "ldc": ldc}


def _lockdet_stalled_cycle(message):
    """The deck's cycle in which ngspice stopped with 'timestep too small', or None."""
    m = LOCKDET_STALL.search(message)
    if not m:
        return None
    t_ns = float(m.group(1)) * 1e9
    return int(math.floor((t_ns - LOCKDET_T0_NS + 0.5) / LOCKDET_TREF_NS))


def run_lockdet(folder, corner, progress=False, sweep_ps=LOCKDET_SWEEP_PS, pattern_ps=LOCKDET_PATTERN_PS,
                deck=LOCKDET_DECK):
    """lockdet_window.sp (or another deck with its markers and lines, deck) in folder: (its output, the
    sweep and pattern used, ps). A run that ngspice stops with 'timestep too small' on an fb edge (see
    the deck) runs again with that cycle's offset (its sweep point's or pattern entry's) moved by
    LOCKDET_NUDGE_PS, at most LOCKDET_RETRIES times; a stall on a cycle at offset 0, any other failure,
    or one retry too many raises."""
    folder = Path(folder)
    deck = Path(deck)
    sweep, pattern = list(sweep_ps), list(pattern_ps)
    for attempt in range(LOCKDET_RETRIES + 1):
        try:
            return (_run(lockdet_deck(sweep, pattern, text=deck.read_text()), folder, deck.stem, corner),
                    tuple(sweep), tuple(pattern))
        except spice.SimError as error:
            log = folder / f"{deck.stem}.log"
            k = _lockdet_stalled_cycle(str(error) + (log.read_text() if log.exists() else ""))
            if k is None or attempt == LOCKDET_RETRIES:
                raise
            j = k - LOCKDET_START
            if 0 <= j < 2 * len(sweep):
                target, index = sweep, j // 2
            elif 0 <= j - 2 * len(sweep) < len(pattern):
                target, index = pattern, j - 2 * len(sweep)
            else:
                raise
            if target[index] == 0:
                raise
            target[index] = round(target[index] + LOCKDET_NUDGE_PS, 6)
            _say(progress, f"{folder.name}: timestep too small in cycle {k}; again with {target[index]:g} ps there")
    raise AssertionError("unreachable")


def lockdet_bisect(folder, corner, progress=False, first_ps=LOCKDET_BRACKET_PS, pattern_ps=LOCKDET_PATTERN_PS,
                   step_ps=LOCKDET_STEP_PS, max_runs=LOCKDET_MAX_RUNS, deck=LOCKDET_DECK):
    """The window's edges by bisection over lockdet_window runs in folder/rK (each by run_lockdet, with
    its stall retries). Run 0: the sweep first_ps (0 inside, points outside on each side) and the
    pattern; then each run holds the midpoint of each edge's bracket (the last offset judged inside and
    the first outside on that side) still wider than step_ps, two cycles each, until both are at most
    step_ps wide. The edges come from the union of every run's points (lockdet_edges: one window about 0,
    no point outside it judged inside), every run's cycles are checked against the two-cycle history
    with those edges (lockdet_history), and run 0's printed edges against its own points (parse_lockdet).
    Returns parse_lockdet's dict for the union, plus 'runs' (the sweeps run) and 'moved' (offsets that
    a stall retry moved). deck: lockdet_window.sp, or another deck with its markers and lines (run
    under its own name in each run folder)."""
    folder = Path(folder)
    vdd = corner["vdd"]
    out, sweep, pattern = run_lockdet(folder / "r0", corner, progress, first_ps, pattern_ps, deck)
    first = parse_lockdet(out, vdd, sweep, pattern)
    points, ldcs, runs = list(first["points"]), [first["ldc"]], [tuple(sweep) + tuple(pattern)]
    moved = sorted(set(sweep + pattern) - set(first_ps) - set(pattern_ps))
    edges = first["edges_ps"]
    while True:
        lo_ok, lo_bad, hi_ok, hi_bad = edges
        mids = []
        if hi_bad - hi_ok > step_ps:
            mids.append(round((hi_ok + hi_bad) / 2, 2))
        if lo_ok - lo_bad > step_ps:
            mids.append(round((lo_ok + lo_bad) / 2, 2))
        if not mids:
            break
        if len(runs) >= max_runs:
            raise BlockError(f"lockdet: the bisection has not closed after {len(runs)} runs (edges {edges} ps)")
        if set(mids) & {d for d, _ in points}:
            raise BlockError(f"lockdet: the bisection would run offset(s) {mids} ps again (edges {edges} ps)")
        out, sweep, _ = run_lockdet(folder / f"r{len(runs)}", corner, progress, tuple(mids), (), deck)
        by_n, ldc = lockdet_run_points(out, vdd, sweep, ())
        points += list(by_n.values())
        ldcs.append(ldc)
        runs.append(tuple(sweep))
        moved += sorted(set(sweep) - set(mids))
        edges = lockdet_edges(points)
        _say(progress, f"lockdet: run {len(runs) - 1} at {', '.join(f'{d:g}' for d in sweep)} ps: edges {edges} ps")
    lo_ok, lo_bad, hi_ok, hi_bad = edges
    checked = sum(lockdet_history(ldc, vdd, edges) for ldc in ldcs)
    return {"lockdet_lo_s": (lo_ok + lo_bad) / 2 * 1e-12, "lockdet_hi_s": (hi_ok + hi_bad) / 2 * 1e-12,
            "step_lo_s": (lo_ok - lo_bad) * 1e-12, "step_hi_s": (hi_bad - hi_ok) * 1e-12, "cycles_checked": checked,
            "edges_ps": edges, "points": points, "runs": runs, "moved": moved}


LOCKDET_HISTORY = 2        # reference cycles that dilaro_lockdet's pd_ok covers (its two-flop history)


def lockdet_parts(folder, corner_name, progress=False):
    """For measure: the window's edges at one corner by bisection (lockdet_bisect) in folder. Returns
    (parts, where, info): parts {'lockdet_lo_s', 'lockdet_hi_s', 'lockdet_cycles'}, where the runs'
    description, info the side figures."""
    corner = spice.corners()[corner_name]
    found = lockdet_bisect(folder, corner, progress)
    parts = {k: found[k] for k in ("lockdet_lo_s", "lockdet_hi_s")}
    # the block's history stage ANDs the judgements of the last two reference cycles (its header; the
    # deck's pattern cycles check it, and lockdet_history fails on a violation): the model's lockdet_cycles
    parts["lockdet_cycles"] = LOCKDET_HISTORY
    lo_ok, lo_bad, hi_ok, hi_bad = found["edges_ps"]
    where = (f"{LOCKDET_DECK.relative_to(spice.ROOT)} (bisection, {len(found['runs'])} runs: edges between "
             f"{lo_bad:g} / {lo_ok:g} and {hi_ok:g} / {hi_bad:g} ps"
             + (f"; offsets moved to {', '.join(f'{d:g}' for d in found['moved'])} ps" if found["moved"] else "") + ")")
    info = {"lockdet_step_lo_s": found["step_lo_s"], "lockdet_step_hi_s": found["step_hi_s"],
            "lockdet_cycles_checked": found["cycles_checked"], "lockdet_runs": len(found["runs"])}
    try:
        folder = Path(folder).resolve().relative_to(spice.ROOT)
    except ValueError:
        pass
    return parts, f"{where} in {folder}", info


# ---------------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------------

def _fmt(x):
    return f"{x:.6g}"


def print_params(params, info=None, stream=sys.stdout):
    """Each figure as 'name = value' (lists as 'name = v1 v2 ...')."""
    w = stream.write
    for key in ("corner",):
        w(f"{key} = {params[key]}\n")
    for key in ("vdd", "fref", "vpreset", "pfd_reset_s", "r_track", "r_acq", "c1", "c2", "r3", "c3", "c_var", "div_delay_s"):
        if key in params:
            w(f"{key} = {_fmt(params[key])}\n")
    for key in ("leak", "offset_s", "q_gear"):
        if key in params:
            for sub, value in params[key].items():
                w(f"{key}.{sub} = {_fmt(value)}\n")
    if "icp" in params:
        for gear, tab in params["icp"].items():
            for col in ("v", "up", "dn"):
                w(f"icp.{gear}.{col} = {' '.join(_fmt(x) for x in tab[col])}\n")
    if "tables" in params:
        for band, tab in params["tables"].items():
            w(f"tables.{band}.v = {' '.join(_fmt(x) for x in tab['v'])}\n")
            w(f"tables.{band}.f = {' '.join(_fmt(x) for x in tab['f'])}\n")
    for key, where in params.get("runs", {}).items():
        w(f"# {key}: {where}\n")
    if info:
        for key, value in info.items():
            if key == "run_s":
                w("# run times (s): " + ", ".join(f"{k} {v:.0f}" for k, v in value.items()) + "\n")
            elif isinstance(value, float):
                w(f"# {key} = {_fmt(value)}\n")
            else:
                w(f"# {key} = {value}\n")


def main(argv=None):
    """python3 -m dilaro.blocks --corner tt --out DIR [--parallel N] [--json FILE] [--bands 0,7,15] [--only k1,k2]
    [--vctrls 0.35,0.9,1.35]: measure, print each figure as name = value, write the dictionary as JSON."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/runs/blocks-CORNER)")
    parser.add_argument("--parallel", type=int, default=1)
    parser.add_argument("--json", default=None, help="the dictionary as JSON (default OUT/blocks.json)")
    parser.add_argument("--bands", default=None, help="comma-separated band codes (default all 16)")
    parser.add_argument("--only", default=None, help="comma-separated keys (default all)")
    parser.add_argument("--vctrls", default=None, help="the tables' control voltages, comma-separated (V)")
    args = parser.parse_args(argv)
    folder = Path(args.out or spice.ROOT / "build" / "runs" / f"blocks-{args.corner}")
    bands = range(16) if args.bands is None else [int(b) for b in args.bands.split(",")]
    only = None if args.only is None else set(args.only.split(","))
    vctrls = VCTRLS if args.vctrls is None else tuple(float(v) for v in args.vctrls.split(","))
    info = {}
    try:
        params = measure(folder, args.corner, parallel=args.parallel, bands=bands, only=only, vctrls=vctrls, info=info)
    except (spice.SimError, ValueError) as error:
        print(f"dilaro.blocks failed: {error}", file=sys.stderr)
        return 1
    print_params(params, info)
    path = Path(args.json or folder / "blocks.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"# written: {path} ({info['total_s']:.0f} s at {args.corner}, {args.parallel} runs at once)")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---- the warm standby's block runs (the model's relock from standby) ---------------------------------
#
#   key              deck (benches/blocks/)  what is measured
#   hold_leak_a      standby_hold.sp   transient, 1 ms: the net current onto the held filter in the warm
#                                      standby (bias core and the pump's keep-alive on, pump, preset and gear
#                                      switches open, the oscillator parked), positive charging it up
#   hold_supply_a    standby_hold.sp   those blocks' supply current in the standby (informational)
#   wake_dv_c1_v, wake_dv_vctrl_v, wake_dv_vc3_v
#                    standby_start.sp  transient, 300 ns: the oscillator's own start (its coil and loads, the
#                                      top's wiring) with the filter floating from the held voltage, on the
#                                      warm wake's timing: each filter node at the divider's release less
#                                      its held value
#   entry_dv_v       standby_start.sp  the same run's stop at the standby's entry: the held voltage's step
#                                      (the three nodes' steps weighted by their capacitance)
#   wake_error_s     standby_start.sp + wake_release.sp   fb - ref at the first reference edge after the
#                                      divider's release: the start run gives the tank's phase at the
#                                      releasing edge (its last rising zero crossing before it, corrected
#                                      for the held voltage's frequency error) and its swing; the release
#                                      run (the divider's chain alone, ~60 ns, as div_release.sp with the
#                                      standby's hold) takes an ideal sine of that phase and swing at N fref
#                                      and gives the first fb edge against the next reference edge
# (The analog top through a scripted wake, standby_wake.sp, gives all of these from one 300 ns run of
# the whole top; measure_wake_top runs it by hand. It costs about six times the two runs above.)
HOLD_DECK = spice.ROOT / "benches" / "blocks" / "standby_hold.sp"
WAKE_DECK = spice.ROOT / "benches" / "blocks" / "standby_wake.sp"
START_DECK = spice.ROOT / "benches" / "blocks" / "standby_start.sp"
RELEASE_DECK = spice.ROOT / "benches" / "blocks" / "wake_release.sp"
STANDBY_KEYS = ("hold_leak_a", "hold_supply_a", "wake_error_s", "wake_dv_c1_v", "wake_dv_vctrl_v", "wake_dv_vc3_v",
                "entry_dv_v")


def _figure(text, name, where):
    m = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not m:
        raise BlockError(f"{where}: no line '{name} = number'")
    try:
        value = float(m.group(1))
    except ValueError:
        raise BlockError(f"{where}: '{name} = {m.group(1)}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: {name} = {value}")
    return value


HOLD_IC_V = 0.88              # standby_hold.sp's .ic on the filter's three nodes
HOLD_START_TOL_V = 0.05       # its held node at 0.1 ms within this of the .ic, else the run is refused


def parse_hold(text):
    """hold_leak_a and hold_supply_a from standby_hold.sp's printed figures (pA and uA). BlockError when
    the held node at 0.1 ms (hold_start_v) is not within HOLD_START_TOL_V of the deck's .ic: a run that
    lost its initial conditions measured some other node's slope."""
    start = _figure(text, "hold_start_v", "standby_hold")
    if not abs(start - HOLD_IC_V) <= HOLD_START_TOL_V:
        raise BlockError(f"standby_hold: the held node is at {start:.4g} V at 0.1 ms, not within "
                         f"{HOLD_START_TOL_V * 1e3:.0f} mV of its {HOLD_IC_V} V: its initial conditions were lost")
    return {"hold_leak_a": _figure(text, "hold_leak_pa", "standby_hold") * 1e-12,
            "hold_supply_a": _figure(text, "hold_supply_ua", "standby_hold") * 1e-6}


def _held_param_line(text, what, band, v0, extra="", extra_re=""):
    """text with its one ".param v0=... bit3=... bit2=... bit1=... bit0=..." line (and extra) set to the
    held voltage v0 and the band's bits; BlockError unless that line is there exactly once."""
    bits = " ".join(f"bit{k}={(int(band) >> k) & 1}" for k in (3, 2, 1, 0))
    new, count = re.subn(r"(?m)^\.param v0=\S+ bit3=\S+ bit2=\S+ bit1=\S+ bit0=\S+" + extra_re + "$",
                         f".param v0={float(v0):.5f} {bits}{extra}", text)
    if count != 1:
        raise BlockError(f"{what}: its .param line (v0 and the band's bits) was not found once")
    return new


def wake_deck(band, v0, n=25, text=None):
    """standby_wake.sp with the band's bits, the held voltage v0 (V) and sel26 for N on its .param line."""
    text = WAKE_DECK.read_text() if text is None else text
    if not 0 <= int(band) <= 15 or not 0.1 < float(v0) < 1.7 or n not in (25, 26):
        raise BlockError(f"wake deck: band {band}, v0 {v0} V or N {n} out of range")
    return _held_param_line(text, "wake deck", band, v0, f" sel={1 if n == 26 else 0}", r" sel=\S+")


# the filter's capacitance on each node (pF: C1, C2, C3 with the varactors' at about 0.9 V; the filter's
# design values, dilaro_lpf): the weights of the entry's step once the nodes have shared their charge
ENTRY_WEIGHTS = {"c1": 54.0, "vctrl": 1.1, "vc3": 0.8}


WAKE_EN_S = 30.3e-9          # the deck's en_core rise: the tank's start


def parse_wake(text, edges_path, vdd, f_target=None):
    """The wake's keys from standby_wake.sp's printed figures (mV) and its wrdata file of ref, fb and drst:
    wake_error_s = fb - ref at the first reference rising edge after drst's fall (the nearest fb edge);
    entry_dv_v = the entry's steps on the three nodes weighted by ENTRY_WEIGHTS (the held voltage's step
    once they have shared their charge). f_target (N fref): the first fb edge is moved by what the held
    voltage's frequency error (wake_f_ghz against f_target) put on it from the tank's start, the edge's
    time since WAKE_EN_S times (f_target - f) / f; None leaves it as measured."""
    from dilaro import measure, standby
    out = {"wake_dv_c1_v": _figure(text, "wake_dv_c1_mv", "standby_wake") * 1e-3,
           "wake_dv_vctrl_v": _figure(text, "wake_dv_vctrl_mv", "standby_wake") * 1e-3,
           "wake_dv_vc3_v": _figure(text, "wake_dv_vc3_mv", "standby_wake") * 1e-3,
           "entry_dv_v": sum(ENTRY_WEIGHTS[k] * _figure(text, f"entry_dv_{k}_mv", "standby_wake")
                             for k in ENTRY_WEIGHTS) / sum(ENTRY_WEIGHTS.values()) * 1e-3}
    t_rel = _figure(text, "wake_release_ns", "standby_wake") * 1e-9
    try:
        t, (ref, fb, drst) = measure.read_wrdata(edges_path, ["v(ref)", "v(xpll.fb)", "v(xpll.drst)"])
        e0, r0 = standby.release_error(measure.rising_edges(t, ref, vdd / 2), measure.rising_edges(t, fb, vdd / 2),
                                       t_rel)
    except (measure.MeasureError, OSError, ValueError) as error:
        raise BlockError(f"standby_wake: the release's first error: {error}") from None
    if f_target is not None:
        f = _figure(text, "wake_f_ghz", "standby_wake") * 1e9
        if not 0.9 * f_target < f < 1.1 * f_target:
            raise BlockError(f"standby_wake: the tank ran at {f / 1e9:.5g} GHz, not near {f_target / 1e9:.5g} GHz")
        t_fb = r0 + e0                       # the first fb edge, from the tank's start at WAKE_EN_S
        out["wake_f_error_ppm"] = (f / f_target - 1) * 1e6
        e0 = e0 - (t_fb - WAKE_EN_S) * (f_target - f) / f
    out["wake_error_s"] = e0
    return out


def measure_hold(folder, corner_name, progress=False):
    """hold_leak_a and hold_supply_a at one corner (standby_hold.sp: one ngspice run, seconds)."""
    _say(progress, "standby hold")
    return parse_hold(_run(HOLD_DECK.read_text(), Path(folder) / "hold", "standby_hold", spice.corners()[corner_name]))


def measure_wake_top(folder, corner_name, band, v0, n=25, hold=None, progress=False):
    """The warm standby's keys (STANDBY_KEYS) at one corner from the analog top through a scripted wake
    (standby_wake.sp, one 300 ns run of the whole top: by hand, as a check of measure_wake's two block
    runs): the hold run (or `hold`, its figures from an earlier measure_hold), then the wake run in
    `band` at N with the filter held at v0 (the band's lock voltage); the first fb edge's error
    corrected for the held voltage's frequency error (parse_wake)."""
    corner = spice.corners()[corner_name]
    folder = Path(folder)
    out = dict(measure_hold(folder, corner_name, progress) if hold is None else hold)
    _say(progress, f"standby wake (analog top), band {band}, v0 {v0:.4f} V")
    text = _run(wake_deck(band, v0, n), folder / "wake", "standby_wake", corner)
    out.update(parse_wake(text, folder / "wake" / "wake_edges.txt", corner["vdd"], n * FREF))
    return out


# ---- the wake from two block runs: the oscillator's own start, and the divider's release --------------

START_EDGE_S = 71.415e-9     # standby_start.sp's releasing reference edge (through vdd/2)
RELEASE_EDGE_S = 20.215e-9   # wake_release.sp's (eight reference periods earlier)
RELEASE_TREF_S = 1 / FREF


def start_deck(band, v0, text=None):
    """standby_start.sp with the band's bits and the held voltage v0 (V) on its .param line."""
    text = START_DECK.read_text() if text is None else text
    if not 0 <= int(band) <= 15 or not 0.1 < float(v0) < 1.7:
        raise BlockError(f"start deck: band {band} or v0 {v0} V out of range")
    return _held_param_line(text, "start deck", band, v0)


def parse_start(text, f_target):
    """The filter's keys and the tank's phase from standby_start.sp's printed figures: wake_dv_*_v (each
    node at the release less its held value), entry_dv_v (the entry's steps weighted by ENTRY_WEIGHTS),
    wake_f_error_ppm, swing_v (the tank's differential peak), lead_s: how long before the releasing
    edge (START_EDGE_S) the tank's last rising zero crossing came, as the tank at f_target (N fref)
    would have it: the crossing's time since WAKE_EN_S (the tank's start) scaled by f / f_target (the
    held voltage's frequency error taken out, as parse_wake does for the first fb edge)."""
    where = "standby_start"
    out = {"wake_dv_c1_v": _figure(text, "wake_dv_c1_mv", where) * 1e-3,
           "wake_dv_vctrl_v": _figure(text, "wake_dv_vctrl_mv", where) * 1e-3,
           "wake_dv_vc3_v": _figure(text, "wake_dv_vc3_mv", where) * 1e-3,
           "entry_dv_v": sum(ENTRY_WEIGHTS[k] * _figure(text, f"entry_dv_{k}_mv", where)
                             for k in ENTRY_WEIGHTS) / sum(ENTRY_WEIGHTS.values()) * 1e-3}
    f = _figure(text, "wake_f_ghz", where) * 1e9
    if not 0.9 * f_target < f < 1.1 * f_target:
        raise BlockError(f"{where}: the tank ran at {f / 1e9:.5g} GHz, not near {f_target / 1e9:.5g} GHz")
    swing = _figure(text, "wake_swing_v", where)
    if not 0.2 < swing < 3.0:
        raise BlockError(f"{where}: the tank's swing {swing:g} V at the release: not running at full swing")
    edge = _figure(text, "release_edge_ns", where) * 1e-9
    if abs(edge - START_EDGE_S) > 1e-12:
        raise BlockError(f"{where}: its releasing edge {edge * 1e9:g} ns is not {START_EDGE_S * 1e9:g} ns")
    lead = _figure(text, "start_lead_ps", where) * 1e-12
    if not 0 <= lead <= 1.0 / f:
        raise BlockError(f"{where}: the last crossing {lead * 1e12:g} ps before the edge is not within one period")
    t_cross = START_EDGE_S - lead
    t_cross_target = WAKE_EN_S + (t_cross - WAKE_EN_S) * f / f_target
    out.update({"wake_f_error_ppm": (f / f_target - 1) * 1e6, "swing_v": swing, "f_hz": f,
                "lead_s": START_EDGE_S - t_cross_target})
    return out


def release_phase_deg(lead_s, f_target, t_edge=RELEASE_EDGE_S):
    """The phase (degrees, 0..360) of wake_release.sp's sine, sin(2 pi f t + ph) on inp - inn, that puts
    its last rising zero crossing before the releasing edge t_edge lead_s before it, as in the start run."""
    if not (f_target > 0 and math.isfinite(lead_s)):
        raise BlockError(f"release phase: lead {lead_s} s or frequency {f_target} Hz not valid")
    return float((360.0 * f_target * (lead_s - t_edge)) % 360.0)


def release_deck(n, ph_deg, amp, text=None):
    """wake_release.sp with fin = N fref, sel26, the phase (degrees) and each side's peak (V)."""
    text = RELEASE_DECK.read_text() if text is None else text
    if n not in (25, 26) or not 0 <= float(ph_deg) < 360 or not 0.05 < float(amp) < 1.5:
        raise BlockError(f"release deck: N {n}, phase {ph_deg} deg or amplitude {amp} V out of range")
    new, count = re.subn(r"(?m)^\.param fin=\S+ amp=\S+ sel=\S+ ph=\S+$",
                         f".param fin={n * FREF:.9g} amp={float(amp):.5f} sel={1 if n == 26 else 0} ph={float(ph_deg):.4f}",
                         text)
    if count != 1:
        raise BlockError("release deck: its .param line (fin, amp, sel, ph) was not found once")
    return new


def parse_release(text, n):
    """wake_error_s (fb1 - the next reference edge, from fb1_vs_next_ref_ps) and release_delay_s (the
    retimer's: drst's fall less the releasing edge) from wake_release.sp's printed figures. Checks: the
    releasing edge at RELEASE_EDGE_S, drst falling within 1 ns after it, the next edge a reference period
    later, fb1 after the releasing edge and within half a reference period of the next edge (so that it is
    the fb edge nearest that edge, as release_error takes it), fb2 - fb1 within a quarter input period of
    N / fin (N counted), and the printed difference agreeing with the edges."""
    where = "wake_release"
    fin = n * FREF
    rel, drst, nxt, fb1, fb2 = (_figure(text, k, where) * 1e-9 for k in
                                ("rel_ref_ns", "drst_fall_ns", "next_ref_ns", "fb1_ns", "fb2_ns"))
    err = _figure(text, "fb1_vs_next_ref_ps", where) * 1e-12
    if abs(rel - RELEASE_EDGE_S) > 5e-12:
        raise BlockError(f"{where}: the releasing edge at {rel * 1e9:g} ns, not {RELEASE_EDGE_S * 1e9:g} ns")
    if not 0 < drst - rel < 1e-9:
        raise BlockError(f"{where}: drst fell {(drst - rel) * 1e12:g} ps after the releasing edge")
    if abs(nxt - rel - RELEASE_TREF_S) > 2e-12:
        raise BlockError(f"{where}: the next reference edge {(nxt - rel) * 1e9:g} ns after the releasing one")
    if not fb1 > rel or abs(fb1 - nxt) >= RELEASE_TREF_S / 2:
        raise BlockError(f"{where}: the first fb edge at {fb1 * 1e9:g} ns is not the one nearest the next "
                         f"reference edge ({nxt * 1e9:g} ns)")
    if abs(fb2 - fb1 - n / fin) >= 0.25 / fin:
        raise BlockError(f"{where}: the first fb period {(fb2 - fb1) * 1e9:g} ns is not N = {n} input periods")
    if abs(err - (fb1 - nxt)) > 0.5e-12:
        raise BlockError(f"{where}: fb1_vs_next_ref_ps {err * 1e12:g} disagrees with its edges")
    return {"wake_error_s": err, "release_delay_s": drst - rel}


def measure_wake(folder, corner_name, band, v0, n=25, hold=None, progress=False):
    """The warm standby's keys (STANDBY_KEYS) at one corner: the hold run (or `hold`, its figures from an
    earlier measure_hold), then two block runs, one after the other: the oscillator's start in `band`
    with the filter held at v0 (the band's lock voltage; standby_start.sp: the filter's moves at the
    release and the entry's step, the tank's phase and swing at the releasing edge), and the divider's
    release at N with the tank at that phase and swing (wake_release.sp: the residual phase
    wake_error_s). Side figures: wake_f_error_ppm, wake_phase_deg (the release run's sine phase),
    wake_swing_v, release_delay_s."""
    corner = spice.corners()[corner_name]
    folder = Path(folder)
    out = dict(measure_hold(folder, corner_name, progress) if hold is None else hold)
    _say(progress, f"standby start, band {band}, v0 {v0:.4f} V")
    start = parse_start(_run(start_deck(band, v0), folder / "start", "standby_start", corner, op_cosh=True), n * FREF)
    ph = release_phase_deg(start["lead_s"], n * FREF)
    _say(progress, f"wake release, N {n}, phase {ph:.1f} deg")
    release = parse_release(_run(release_deck(n, ph, start["swing_v"] / 2), folder / "release", "wake_release", corner), n)
    out.update({k: start[k] for k in ("wake_dv_c1_v", "wake_dv_vctrl_v", "wake_dv_vc3_v", "entry_dv_v",
                                      "wake_f_error_ppm")})
    out.update({"wake_error_s": release["wake_error_s"], "release_delay_s": release["release_delay_s"],
                "wake_phase_deg": ph, "wake_swing_v": start["swing_v"]})
    return out
