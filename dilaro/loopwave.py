"""The loop bench's reading of its waveforms: which wave is which, which edges count, which windows.

benches/loop.py runs the whole transistor loop and writes loop_waves.txt (ngspice wrdata, one time
column and one column per saved vector). This module turns that file into the bench's figures with
the measurements of dilaro.measure, and holds every choice the bench makes on the way:

- Columns are taken by name (LOOP_COLUMNS: the role of each wave and the vector that ngspice writes
  for it), never by position; a missing column or a garbled row raises MeasureError.
- Edges: rising crossings of vdd/2 (the reference, the divider's fb, acq's falls).
- The reference edges that count (reference_edges): those at or after t_start (the end of the preset
  plus SETTLE_S), once the divider has started (an fb edge no later than half a period after the
  reference edge), and whose whole pairing interval, half a period either side, ends by the end of
  the run (or t_stop). A divider that stops before the end leaves reference edges without an fb edge:
  a cycle slip, which raises (dilaro.measure.phase_errors).
- Which is ref and which is fb (check_reference, check_feedback): the bench's reference is an ideal
  pulse source, so its edges, as wrdata writes them (11 significant digits: 1e-16 s at 1.2 us), are
  spaced by a fixed period; each spacing must lie within REF_TOLERANCE (0.1 %) of 1/fref and all of
  them within FIXED_PERIOD (1e-5 of a period, 64 fs) of each other. The divider's fb edges, from
  transistors through an acquisition, must not be spaced so evenly: a feedback column that is a copy
  of the reference, or the two columns swapped, raises.
- The gear change (gear_change): the first fall of acq through vdd/2 after t_start.
- The gear at each reference cycle (acq_low_cycles): acq below vdd/2 at every sample of the cycle
  and at its ends.
- Windows: power and the spurs over the last POWER_PERIODS / SPUR_PERIODS (16) whole reference
  periods ending at the end of the run (or t_stop); the gear kick over the KICK_AFTER (40) reference
  cycles after the switch.
- Which figures are printed (loop_figures): locked always; gear_kick_ps and gear_step_ps when the gear
  changed and acquisition had settled; static_phase_error_ps, ref_spur_dbc, ref_spur_half_dbc and
  power_mw only from a run that is locked in the tracking gear at its end. Every figure left out has
  its reason in the extras, which the bench prints as "note:" lines.
"""

import numpy as np

from dilaro import measure
from dilaro.measure import MeasureError

# role -> the vector name that the loop bench's wrdata line writes for it
LOOP_COLUMNS = {"ref": "v(ref)", "fb": "v(xpll.fb)", "vc3": "v(xpll.vc3)", "vctrl": "v(xpll.vctrl)",
                "acq": "v(acq)", "ivdd": "i(vdd)"}
REF_TOLERANCE = 1e-3        # each reference spacing within 0.1 % of 1/fref
FIXED_PERIOD = 1e-5         # an ideal reference's spacings agree within 1e-5 of a period (64 fs)
SETTLE_S = 10e-9            # reference edges count from this long after the preset ends
POWER_PERIODS = 16
SPUR_PERIODS = 16
KICK_AFTER = 40
LOCK_LAST = 20


def read_loop_waves(path, columns=None):
    """Read a loop run's wrdata file: (t, {role: samples}) for the roles of `columns` (LOOP_COLUMNS)."""
    columns = dict(LOOP_COLUMNS if columns is None else columns)
    roles = list(columns)
    t, data = measure.read_wrdata(path, [columns[r] for r in roles])
    return t, dict(zip(roles, data))


def _wave(t, waves, role):
    if role not in waves:
        raise MeasureError(f"no {role!r} wave among {', '.join(sorted(waves)) or 'none'}")
    v = np.asarray(waves[role], dtype=float)
    if v.shape != np.shape(t):
        raise MeasureError(f"the {role!r} wave has {v.shape} samples for {np.shape(t)} times")
    if not np.isfinite(v).all():
        raise MeasureError(f"nan or inf in the {role!r} wave")
    return v


def check_reference(ref_edges, fref):
    """MeasureError unless the edges are an ideal reference's: every spacing within REF_TOLERANCE of
    1/fref, and all spacings within FIXED_PERIOD of a period of each other."""
    e = np.asarray(ref_edges, dtype=float)
    if len(e) < 3:
        raise MeasureError(f"the reference has {len(e)} edge(s) in the window; at least 3 are needed")
    period = 1 / fref
    spacing = np.diff(e)
    rel = spacing / period - 1
    k = int(np.argmax(np.abs(rel)))
    if abs(rel[k]) > REF_TOLERANCE:
        raise MeasureError(f"the ref wave is not periodic at 1/fref = {period * 1e9:.6g} ns within "
                           f"{REF_TOLERANCE:.1%}: its edges at {e[k]:.9g} and {e[k + 1]:.9g} s are "
                           f"{spacing[k] * 1e9:.6g} ns apart (is the ref column the divider's fb?)")
    spread = (spacing.max() - spacing.min()) / period
    if spread > FIXED_PERIOD:
        raise MeasureError(f"the ref wave's edge spacings vary by {spread * period * 1e15:.3g} fs, more than "
                           f"an ideal reference's {FIXED_PERIOD * period * 1e15:.3g} fs (is the ref column "
                           "the divider's fb?)")


def check_feedback(fb_edges, fref):
    """MeasureError when the fb edges are spaced as evenly as the ideal reference's (a copy of ref,
    or ref and fb swapped)."""
    e = np.asarray(fb_edges, dtype=float)
    if len(e) < 3:
        raise MeasureError(f"the divider gave {len(e)} fb edge(s) in the window; at least 3 are needed")
    spacing = np.diff(e)
    spread = (spacing.max() - spacing.min()) * fref
    if spread <= FIXED_PERIOD:
        raise MeasureError(f"the fb wave's edge spacings vary by only {spread / fref * 1e15:.3g} fs, as an "
                           "ideal reference's do: is the fb column a copy of ref, or are ref and fb swapped?")


def reference_edges(ref_edges, fb_edges, fref, t_start, t_end):
    """The reference edges that the phase errors are taken at (see the module's text)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(fb) < 1:
        raise MeasureError("the divider gave no fb edge")
    half = 0.5 / fref
    keep = (ref >= t_start) & (ref >= fb[0] - half) & (ref + half <= t_end)
    return ref[keep]


def phase_error_train(t, waves, fref, level, t_start, t_end=None):
    """Phase errors of a loop run: (times, errors, reference edges used, all fb edges).

    Edges are rising crossings of `level` by waves["ref"] and waves["fb"]; the reference edges are
    chosen by reference_edges over [t_start, t_end] (t_end: the run's end by default), checked by
    check_reference, the fb edges paired with them checked by check_feedback, and the errors are
    dilaro.measure.phase_errors at a reference period of 1/fref (a slip raises).
    """
    t = np.asarray(t, dtype=float)
    ref = _wave(t, waves, "ref")
    fb = _wave(t, waves, "fb")
    t_end = float(t[-1]) if t_end is None else float(t_end)
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError(f"window [{t_start:.9g}, {t_end:.9g}] s is empty or outside the run "
                           f"[{t[0]:.9g}, {t[-1]:.9g}] s")
    ref_all = measure.rising_edges(t, ref, level)
    fb_all = measure.rising_edges(t, fb, level)
    if len(fb_all) < 2:
        raise MeasureError(f"the divider gave {len(fb_all)} fb edge(s); at least 2 are needed")
    chosen = reference_edges(ref_all, fb_all, fref, t_start, t_end)
    check_reference(chosen, fref)
    half = 0.5 / fref
    check_feedback(fb_all[(fb_all >= chosen[0] - half) & (fb_all < chosen[-1] + half)], fref)
    times, errors = measure.phase_errors(chosen, fb_all, tref=1 / fref)
    return times, errors, chosen, fb_all


def gear_change(t, acq, level, t_start, t_end=None):
    """(t_switch, falls, rises): acq's falls and rises through `level` in [t_start, t_end]; t_switch
    is the first fall (the change to the tracking gear), None when acq never fell there."""
    t = np.asarray(t, dtype=float)
    acq = np.asarray(acq, dtype=float)
    t_end = float(t[-1]) if t_end is None else float(t_end)
    falls = measure.rising_edges(t, -acq, -level)
    rises = measure.rising_edges(t, acq, level)
    falls = falls[(falls >= t_start) & (falls <= t_end)]
    rises = rises[(rises >= t_start) & (rises <= t_end)]
    return (float(falls[0]) if len(falls) else None), falls, rises


def acq_low_cycles(t, acq, level, edges, t_end):
    """For each reference cycle [edges[k], edges[k+1]) (the last one: [edges[-1], t_end]), True when
    acq lies below `level` at every sample inside it and at both ends (interpolated)."""
    t = np.asarray(t, dtype=float)
    acq = np.asarray(acq, dtype=float)
    starts = np.asarray(edges, dtype=float)
    if len(starts) == 0:
        return np.zeros(0, dtype=bool)
    ends = np.append(starts[1:], t_end)
    if (ends < starts).any() or starts[0] < t[0] or t_end > t[-1]:
        raise MeasureError("acq_low_cycles: cycles outside the run or out of order")
    high = np.concatenate(([0], np.cumsum(acq >= level)))
    i0 = np.searchsorted(t, starts, side="left")
    i1 = np.searchsorted(t, ends, side="right")
    inside_high = high[i1] - high[i0] > 0
    ends_high = (np.interp(starts, t, acq) >= level) | (np.interp(ends, t, acq) >= level)
    return ~(inside_high | ends_high)


def power_window(t_end, fref, periods=POWER_PERIODS):
    """[t_end - periods/fref, t_end]: whole reference periods ending at t_end."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"power window: periods = {periods}; it must be a whole number >= 1")
    return t_end - periods / fref, t_end


def loop_figures(t, waves, fref, kv, t_preset_end, vdd, settle=SETTLE_S, t_stop=None,
                 power_periods=POWER_PERIODS, spur_periods=SPUR_PERIODS, kick_after=KICK_AFTER):
    """The loop bench's figures from one run: (figures, extras).

    t, waves: the samples and {role: samples} with the roles ref, fb, vc3, acq, ivdd (LOOP_COLUMNS);
    fref (Hz), kv (the oscillator's gain in the band, Hz/V), t_preset_end (s: when the preset was
    released), vdd (V: edge level vdd/2, and the supply for the power). The reference edges count from
    t_preset_end + settle; every window ends at t_stop (default: the run's end).

    figures (floats; a key is absent when that figure was not measured):
      locked                 1 or 0 (dilaro.measure.locked on the last 20 cycles, tracking gear)
      gear_kick_ps           worst |e - e_before| over the 40 reference cycles after the gear change
      gear_step_ps           settled error after the change (mean of the window's last 10) - e_before
      static_phase_error_ps  |mean of the last 10 errors| (only when locked)
      ref_spur_dbc           the spur at fref over the last 16 periods (only when locked)
      ref_spur_half_dbc      the spur at fref/2, the logic's divided clocks (only when locked)
      power_mw               mean supply power over the last 16 reference periods (only when locked)
    extras: times, errors (s), t_switch (s, or None), falls and rises of acq after t_start, windows
    {"power", "spur", "kick"} as (t0, t1), the lock's reason, and reasons {figure names: why absent}.
    Raises MeasureError for what can't be read at all: a missing wave, a window outside the run, a
    reference that isn't one, an fb that copies it, too few edges, a cycle slip.
    """
    t = np.asarray(t, dtype=float)
    for role in ("vc3", "acq", "ivdd"):
        _wave(t, waves, role)
    if not (fref > 0 and kv > 0 and vdd > 0):
        raise MeasureError(f"fref {fref} Hz, kv {kv} Hz/V and vdd {vdd} V must be positive")
    level = vdd / 2
    t_start = t_preset_end + settle
    t_end = float(t[-1]) if t_stop is None else float(t_stop)
    times, errors, ref_edges, fb_edges = phase_error_train(t, waves, fref, level, t_start, t_end)
    acq = waves["acq"]
    acq_low = acq_low_cycles(t, acq, level, times, t_end)
    lock = measure.locked(errors, acq_low, last=LOCK_LAST)
    figures = {"locked": lock.locked}
    reasons = {}
    if not lock.locked:
        reasons["not locked"] = lock.reason
    t_switch, falls, rises = gear_change(t, acq, level, t_start, t_end)
    windows = {}
    if t_switch is None:
        reasons["gear_kick_ps, gear_step_ps"] = (f"not measured: acq never fell through vdd/2 after "
                                                 f"{t_start * 1e9:.4g} ns, so the gear never changed")
    else:
        try:
            kick = measure.gear_kick(times, errors, t_switch, after=kick_after)
        except MeasureError as error:
            reasons["gear_kick_ps, gear_step_ps"] = f"not measured: {error}"
        else:
            figures["gear_kick_ps"] = kick.kick * 1e12
            figures["gear_step_ps"] = kick.step * 1e12
            windows["kick"] = kick.window
        if len(falls) > 1 or len(rises):
            reasons["gear changes"] = (f"acq fell {len(falls)} time(s) and rose {len(rises)} time(s) after "
                                       f"{t_start * 1e9:.4g} ns; the kick is that of the first fall, at "
                                       f"{t_switch * 1e9:.4g} ns")
    gated = "static_phase_error_ps, ref_spur_dbc, ref_spur_half_dbc, power_mw"
    if lock.locked:
        p0, p1 = power_window(t_end, fref, power_periods)
        if p0 < times[-LOCK_LAST]:
            raise MeasureError(f"the power window [{p0:.9g}, {p1:.9g}] s starts before the "
                               f"{LOCK_LAST} cycles that lock was judged on")
        spur = measure.ref_spur_dbc(t, waves["vc3"], fref, kv, periods=spur_periods, t_end=t_end)
        figures["static_phase_error_ps"] = abs(measure.static_phase_error(errors)) * 1e12
        figures["ref_spur_dbc"] = spur.dbc
        figures["ref_spur_half_dbc"] = spur.half_dbc
        figures["power_mw"] = measure.mean_power(t, waves["ivdd"], vdd, p0, p1) * 1e3
        windows["power"] = (p0, p1)
        windows["spur"] = (t_end - spur_periods / fref, t_end)
    else:
        reasons[gated] = "not printed: the run is not locked in the tracking gear at its end"
    extras = {"times": times, "errors": errors, "ref_edges": ref_edges, "fb_edges": fb_edges,
              "t_switch": t_switch, "falls": falls, "rises": rises, "windows": windows,
              "lock_reason": lock.reason, "reasons": reasons}
    return figures, extras


def note_lines(extras):
    """The bench's "note:" lines: why each absent figure is absent, and the windows used."""
    lines = [f"note: {what}: {why}" for what, why in extras["reasons"].items()]
    names = {"kick": "gear kick window", "power": "power window", "spur": "spur window"}
    for key, (t0, t1) in extras["windows"].items():
        lines.append(f"note: {names[key]}: {t0 * 1e9:.5g} to {t1 * 1e9:.5g} ns")
    return lines


RAIL_MARGIN = 0.35          # the pump's matched window is about 0.35 V .. vdd - 0.35 V at every corner


def rail_time(t, vctrl, vdd, edges, margin=RAIL_MARGIN):
    """Seconds, over the reference cycles between consecutive `edges`, during which the cycle's mean
    control voltage lies outside [margin, vdd - margin] (the control line at or past the pump's
    compliance). Returns (total, longest run of consecutive such cycles)."""
    means = measure.cycle_means(t, vctrl, edges)
    out = (means < margin) | (means > vdd - margin)
    spans = np.diff(np.asarray(edges, dtype=float))
    total = float(spans[out].sum())
    longest, run = 0.0, 0.0
    for o, dt in zip(out, spans):
        run = run + dt if o else 0.0
        longest = max(longest, run)
    return total, longest
