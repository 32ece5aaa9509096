"""The loop bench's reading of its waveforms: which wave is which, which edges count, which windows.

benches/loop.py runs the whole transistor loop and writes loop_waves.txt (ngspice wrdata, one time
column and one column per saved vector). This module turns that file into the bench's figures with
the measurements of dilaro.measure, and holds every choice the bench makes on the way:

- Columns are taken by name (FIGURE_COLUMNS: the role of each wave and the vector that ngspice writes
  for it; LOOP_COLUMNS, its phase-error part), never by position; a missing column or a garbled row
  raises MeasureError.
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
  and at its ends; the IP's locked pin likewise (pin_high_cycles: at or above vdd/2 throughout).
- Lock (dilaro.measure.locked, with the output's check beside it): judged over the last
  lock_cycles(fref) reference cycles before the end of the run (or t_stop), LOCK_HOLD_S = 240 ns,
  three of the tracking gear's TRACK_TAU_S = 80 ns (1/(2 pi 2 MHz)): 38 cycles, 243.2 ns, at
  156.25 MHz. Every one of them in the tracking gear with the locked pin high, the fitted line of
  their errors moving at most 1 ps, every error within 0.8 ps of it; and the output divided by N:
  the output's rising edges (outp - outn through 0 with OUT_BAND_V of hysteresis) number exactly N in
  each fb cycle of the window, and their mean period is 1/(N fref) within OUT_TOLERANCE (1e-5). So
  the run must go on, after the gear change, for the gear kick and the tracking gear's slow tail to
  settle under those bounds and then for LOCK_HOLD_S more.
- The static error's history (static_history): a window on the crest of a slow wander fits a flat line
  as a settled one does, so static_phase_error_ps is read only when the mean of the lock_cycles errors
  before the lock window (those after the gear change, at least 10) is what a settling tail would leave:
  offset from the window's mean against the window's own drift D, by at most HISTORY_GROWTH |D|, within
  LOCK_SPREAD (0.8 ps). A history that is not (a crest, a wander, a kick still in it) or too short leaves
  the figure out with its reason.
- Windows: power and the spurs over the last POWER_PERIODS / SPUR_PERIODS (16) whole reference
  periods ending at the end of the run (or t_stop); the gear kick over the KICK_AFTER (40) reference
  cycles after the switch.
- Which figures are printed (loop_figures): locked always; gear_kick_ps and gear_step_ps when the gear
  changed and acquisition had settled, with gear_kick_less_gap_ps and gear_gap_ps beside them (the kick
  and the gears' static-point gap apart); static_phase_error_ps, ref_spur_dbc, ref_spur_half_dbc and
  power_mw only from a run that is locked in the tracking gear at its end. Every figure left out has
  its reason in the extras, which the bench prints as "note:" lines.
"""

from typing import NamedTuple

import numpy as np

from dilaro import measure
from dilaro.measure import MeasureError

# role -> the vector name that the loop bench's wrdata line writes for it: LOOP_COLUMNS, the waves of the
# phase error (the plots and the loop bench's standby deck read these); FIGURE_COLUMNS, everything loop_figures
# needs, with the IP's locked pin and its output pins
LOOP_COLUMNS = {"ref": "v(ref)", "fb": "v(xpll.fb)", "vc3": "v(xpll.vc3)", "vctrl": "v(xpll.vctrl)",
                "acq": "v(acq)", "ivdd": "i(vdd)"}
FIGURE_COLUMNS = dict(LOOP_COLUMNS, locked="v(locked)", outp="v(outp)", outn="v(outn)")
REF_TOLERANCE = 1e-3        # each reference spacing within 0.1 % of 1/fref
FIXED_PERIOD = 1e-5         # an ideal reference's spacings agree within 1e-5 of a period (64 fs)
SETTLE_S = 10e-9            # reference edges count from this long after the preset ends
POWER_PERIODS = 16
SPUR_PERIODS = 16
KICK_AFTER = 40
TRACK_TAU_S = 80e-9         # the tracking gear's time constant, 1/(2 pi 2 MHz) (track_bandwidth 1.8-2.4 MHz)
LOCK_HOLD_S = 3 * TRACK_TAU_S   # lock is judged over the last 240 ns of the run (38 reference cycles)
LOCK_AFTER_GEAR_S = 480e-9  # how long the run should go on after the gear change for lock to be judged:
                            # the gear step's settling under the lock bounds, then LOCK_HOLD_S (the model and
                            # tests/cases/model_params_example.json of commit 0c7f2d1 read locked 300 / 410 /
                            # 460 / 470 ns after the change for a gear step of 1 / 3 / 7 / 10 ps at N = 25);
                            # the bench's sizing, noted when short, not a condition of lock
OUT_BAND_V = 0.05           # the output's edges: outp - outn through 0 from below -50 mV to above +50 mV
                            # (the CML buffer swings about 0.3 V differential peak at 4 GHz)
OUT_TOLERANCE = 1e-5        # the output's mean period within 10 ppm of 1/(N fref) over the window
KICK_FIGURES = "gear_kick_ps, gear_step_ps, gear_kick_less_gap_ps, gear_gap_ps"
HISTORY_GROWTH = 7.7        # a settling tail's offset between the lock_cycles before the lock window and the window
                            # (their means) is R times the window's own drift, against it: R = 1.2 / 1.3 / 1.7 / 7.7
                            # for a time constant of 740 / 485 / 270 / 80 ns (the tracking gear's fastest)


def lock_cycles(fref):
    """How many reference cycles lock is judged on: the fewest that last LOCK_HOLD_S (38 at 156.25 MHz)."""
    if not fref > 0:
        raise MeasureError(f"fref {fref} Hz must be positive")
    return int(np.ceil(LOCK_HOLD_S * fref - 1e-9))


def read_loop_waves(path, columns=None):
    """Read a loop run's wrdata file: (t, {role: samples}) for the roles of `columns` (FIGURE_COLUMNS)."""
    columns = dict(FIGURE_COLUMNS if columns is None else columns)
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


def _cycles_past(t, v, level, edges, t_end, above, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    starts = np.asarray(edges, dtype=float)
    if len(starts) == 0:
        return np.zeros(0, dtype=bool)
    ends = np.append(starts[1:], t_end)
    if (ends < starts).any() or starts[0] < t[0] or t_end > t[-1]:
        raise MeasureError(f"{what}: cycles outside the run or out of order")
    wrong = (v < level) if above else (v >= level)
    count = np.concatenate(([0], np.cumsum(wrong)))
    i0 = np.searchsorted(t, starts, side="left")
    i1 = np.searchsorted(t, ends, side="right")
    inside = count[i1] - count[i0] > 0
    vs, ve = np.interp(starts, t, v), np.interp(ends, t, v)
    at_ends = ((vs < level) | (ve < level)) if above else ((vs >= level) | (ve >= level))
    return ~(inside | at_ends)


def acq_low_cycles(t, acq, level, edges, t_end):
    """For each reference cycle [edges[k], edges[k+1]] (the last one: [edges[-1], t_end]), True when
    acq lies below `level` at every sample inside it and at both ends (interpolated)."""
    return _cycles_past(t, acq, level, edges, t_end, False, "acq_low_cycles")


def pin_high_cycles(t, pin, level, edges, t_end):
    """For each reference cycle as in acq_low_cycles, True when the pin lies at or above `level` at every
    sample inside it and at both ends (interpolated)."""
    return _cycles_past(t, pin, level, edges, t_end, True, "pin_high_cycles")


class OutputCheck(NamedTuple):
    """The output against N: ok, the reason when not, the counts of output edges per fb cycle, the
    output's mean frequency (Hz, nan when there were too few edges)."""
    ok: bool
    reason: str
    counts: np.ndarray
    f_out: float


def output_check(t, outp, outn, fb_edges, n, fref, t_end):
    """Whether the output runs at N fref over the fb cycles between consecutive `fb_edges` (see the
    module's text): an OutputCheck. An output with too few edges to count is not ok (a reason, no
    raise); the waves themselves must be there (dilaro.measure raises on a missing or garbled one)."""
    d = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    edges = measure.rising_edges_hysteresis(t, d, 0.0, OUT_BAND_V)
    edges = edges[edges <= t_end]
    f = np.asarray(fb_edges, dtype=float)
    try:
        div = measure.divide_counts(edges, f)
    except MeasureError as error:
        return OutputCheck(False, f"the output can't be counted against fb: {error}", np.zeros(0, dtype=int),
                           float("nan"))
    reasons = []
    wrong = np.nonzero(div.counts != n)[0]
    if len(wrong):
        k = int(wrong[0])
        reasons.append(f"the output has {div.counts[k]} rising edges in the fb cycle from {f[k] * 1e9:.5g} ns "
                       f"(N = {n}); {len(wrong)} of {len(div.counts)} fb cycles hold other than {n} "
                       f"(from {int(div.counts.min())} to {int(div.counts.max())})")
    f_out = 1 / div.out_period
    rel = f_out / (n * fref) - 1
    if abs(rel) > OUT_TOLERANCE:
        reasons.append(f"the output runs at {f_out / 1e9:.6g} GHz, {rel * 1e6:+.4g} ppm from N fref = "
                       f"{n * fref / 1e9:.6g} GHz (more than {OUT_TOLERANCE * 1e6:g} ppm)")
    return OutputCheck(not reasons, "; ".join(reasons), div.counts, float(f_out))


def static_history(times, errors, cycles, drift, t_switch=None, spread=measure.LOCK_SPREAD, growth=HISTORY_GROWTH):
    """Whether the errors before the lock window are a settling tail's: (ok, reason, offset in s).

    The lock window is the last `cycles` errors, with `drift` its fitted line's movement (signed); the
    history, the `cycles` errors before it (only those at or after t_switch, the gear change, when given;
    at least 10). offset = mean(history) - mean(window). A tail that settles with a time constant of 80 ns
    or more leaves offset = -R drift with 0 < R <= growth; ok when offset lies within `spread` of the
    segment from 0 to -growth drift. Otherwise (the window on a crest: a flat line whose history lies
    below or above it) or with fewer than 10 errors of history, not ok, with the reason."""
    t = np.asarray(times, dtype=float)
    e = np.asarray(errors, dtype=float)
    win = e[-cycles:]
    hist_t, hist = t[:-cycles][-cycles:], e[:-cycles][-cycles:]
    if t_switch is not None:
        hist = hist[hist_t >= t_switch]
    if len(hist) < 10:
        return False, (f"only {len(hist)} error(s) in the tracking gear before the lock window; 10 are needed to "
                       "tell a settled lock from the crest of a wander"), float("nan")
    offset = float(hist.mean() - win.mean())
    lo, hi = sorted((0.0, -growth * drift))
    if lo - spread <= offset <= hi + spread:
        return True, "", offset
    return False, (f"the {len(hist)} errors before the lock window lie {offset * 1e12:+.2f} ps from the window's mean "
                   f"while its line moves {drift * 1e12:+.2f} ps: not a settling tail's history (a tail leaves 0 to "
                   f"{-growth * drift * 1e12:+.2f} ps, within {spread * 1e12:g} ps): the window may sit on the crest "
                   "of a wander"), offset


def power_window(t_end, fref, periods=POWER_PERIODS):
    """[t_end - periods/fref, t_end]: whole reference periods ending at t_end."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"power window: periods = {periods}; it must be a whole number >= 1")
    return t_end - periods / fref, t_end


def loop_figures(t, waves, fref, kv, t_preset_end, vdd, n, settle=SETTLE_S, t_stop=None,
                 power_periods=POWER_PERIODS, spur_periods=SPUR_PERIODS, kick_after=KICK_AFTER):
    """The loop bench's figures from one run: (figures, extras).

    t, waves: the samples and {role: samples} with the roles ref, fb, vc3, acq, ivdd, locked (the IP's
    locked pin), outp and outn (its output pins) (FIGURE_COLUMNS); fref (Hz), kv (the oscillator's
    gain in the band, Hz/V), t_preset_end (s: when the preset was released), vdd (V: edge level
    vdd/2, and the supply for the power), n (the division ratio the run was set to, 25 or 26). The
    reference edges count from t_preset_end + settle; every window ends at t_stop (default: the run's
    end).

    figures (floats; a key is absent when that figure was not measured):
      locked                 1 or 0: dilaro.measure.locked over the last lock_cycles(fref) (38)
                             cycles (tracking gear, locked pin high, drift <= 1 ps, spread <= 0.8 ps)
                             and output_check (N output edges in each fb cycle, f_out = N fref)
      gear_kick_ps           worst |e - e_before| over the 40 reference cycles after the gear change
      gear_step_ps           settled error after the change (mean of the window's last 10) - e_before
      gear_kick_less_gap_ps  the kick with the gears' static-point gap taken out: how far the window's
                             errors leave the span between e_before and e_before + gear_step
      gear_gap_ps            |gear_step_ps|, the gap between the two gears' static points
      static_phase_error_ps  |mean of the last 10 errors| (only when locked and static_history agrees)
      ref_spur_dbc           the spur at fref over the last 16 periods (only when locked)
      ref_spur_half_dbc      the spur at fref/2, the logic's divided clocks (only when locked)
      power_mw               mean supply power over the last 16 reference periods (only when locked)
    extras: times, errors (s), t_switch (s, or None), falls and rises of acq after t_start, windows
    {"power", "spur", "kick", "lock"} as (t0, t1), the lock's reason, the Lock and the OutputCheck,
    reasons {figure names: why absent}, static_error_s: the static phase error signed as
    phase_errors (the figure is its magnitude), None unless locked and its history agrees, and
    history_offset_s: static_history's offset (None unless locked).
    Raises MeasureError for what can't be read at all: a missing wave, a window outside the run, a
    reference that isn't one, an fb that copies it, too few edges, a cycle slip.
    """
    t = np.asarray(t, dtype=float)
    for role in ("vc3", "acq", "ivdd", "locked", "outp", "outn"):
        _wave(t, waves, role)
    if not (fref > 0 and kv > 0 and vdd > 0):
        raise MeasureError(f"fref {fref} Hz, kv {kv} Hz/V and vdd {vdd} V must be positive")
    try:
        whole = not isinstance(n, (bool, str)) and float(n) == int(n) and n >= 2
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise MeasureError(f"n = {n!r}: the division ratio must be a whole number >= 2")
    n = int(n)
    level = vdd / 2
    t_start = t_preset_end + settle
    t_end = float(t[-1]) if t_stop is None else float(t_stop)
    times, errors, ref_edges, fb_edges = phase_error_train(t, waves, fref, level, t_start, t_end)
    acq = waves["acq"]
    cycles = lock_cycles(fref)
    acq_low = acq_low_cycles(t, acq, level, times, t_end)
    pin_high = pin_high_cycles(t, waves["locked"], level, times, t_end)
    lock = measure.locked(times, errors, acq_low, pin_high, last=cycles)
    out = output_check(t, waves["outp"], waves["outn"], (times + errors)[-cycles:], n, fref, t_end)
    figures = {"locked": int(lock.locked and out.ok)}
    lock_reason = "; ".join(r for r in (lock.reason, out.reason) if r)
    reasons = {}
    if not figures["locked"]:
        reasons["not locked"] = lock_reason
    t_switch, falls, rises = gear_change(t, acq, level, t_start, t_end)
    windows = {"lock": (float(times[-cycles]), t_end)}
    if t_switch is None:
        reasons[KICK_FIGURES] = (f"not measured: acq never fell through vdd/2 after "
                                                 f"{t_start * 1e9:.4g} ns, so the gear never changed")
    else:
        try:
            kick = measure.gear_kick(times, errors, t_switch, after=kick_after)
        except MeasureError as error:
            reasons[KICK_FIGURES] = f"not measured: {error}"
        else:
            figures["gear_kick_ps"] = kick.kick * 1e12
            figures["gear_step_ps"] = kick.step * 1e12
            figures["gear_kick_less_gap_ps"] = kick.less_gap * 1e12
            figures["gear_gap_ps"] = kick.gap * 1e12
            windows["kick"] = kick.window
        if t_end - t_switch < LOCK_AFTER_GEAR_S:
            reasons["lock window length"] = (f"the run ends {(t_end - t_switch) * 1e9:.4g} ns after the gear change, less "
                                      f"than the {LOCK_AFTER_GEAR_S * 1e9:.4g} ns that a gear step of up to 10 ps "
                                      "needs to settle under the lock bounds and hold them")
        if len(falls) > 1 or len(rises):
            reasons["gear changes"] = (f"acq fell {len(falls)} time(s) and rose {len(rises)} time(s) after "
                                       f"{t_start * 1e9:.4g} ns; the kick is that of the first fall, at "
                                       f"{t_switch * 1e9:.4g} ns")
    gated = "static_phase_error_ps, ref_spur_dbc, ref_spur_half_dbc, power_mw"
    static_error = None
    windows_history = None
    if figures["locked"]:
        p0, p1 = power_window(t_end, fref, power_periods)
        if p0 < times[-cycles]:
            raise MeasureError(f"the power window [{p0:.9g}, {p1:.9g}] s starts before the "
                               f"{cycles} cycles that lock was judged on")
        spur = measure.ref_spur_dbc(t, waves["vc3"], fref, kv, periods=spur_periods, t_end=t_end)
        ok, why, offset = static_history(times, errors, cycles, lock.drift, t_switch)
        windows_history = offset
        if ok:
            static_error = measure.static_phase_error(errors)
            figures["static_phase_error_ps"] = abs(static_error) * 1e12
        else:
            reasons["static_phase_error_ps"] = f"not printed: {why}"
        figures["ref_spur_dbc"] = spur.dbc
        figures["ref_spur_half_dbc"] = spur.half_dbc
        figures["power_mw"] = measure.mean_power(t, waves["ivdd"], vdd, p0, p1) * 1e3
        windows["power"] = (p0, p1)
        windows["spur"] = (t_end - spur_periods / fref, t_end)
    else:
        reasons[gated] = "not printed: the run is not locked in the tracking gear at its end"
    extras = {"times": times, "errors": errors, "ref_edges": ref_edges, "fb_edges": fb_edges,
              "t_switch": t_switch, "falls": falls, "rises": rises, "windows": windows,
              "lock_reason": lock_reason, "lock": lock, "output": out, "reasons": reasons,
              "static_error_s": static_error, "history_offset_s": windows_history}
    return figures, extras


def note_lines(extras):
    """The bench's "note:" lines: why each absent figure is absent, and the windows used."""
    lines = [f"note: {what}: {why}" for what, why in extras["reasons"].items()]
    names = {"kick": "gear kick window", "power": "power window", "spur": "spur window", "lock": "lock window"}
    for key, (t0, t1) in extras["windows"].items():
        lines.append(f"note: {names[key]}: {t0 * 1e9:.5g} to {t1 * 1e9:.5g} ns")
    lock, out = extras["lock"], extras["output"]
    counts = (f"{int(out.counts.min())}-{int(out.counts.max())}" if len(out.counts) else "no")
    lines.append(f"note: lock over the last {lock.cycles} cycles: the errors' line moves {lock.drift * 1e12:+.3f} ps, "
                 f"the farthest error {lock.spread * 1e12:.3f} ps from it; the output at {out.f_out / 1e9:.7g} GHz, "
                 f"{counts} rising edges a fb cycle")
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
