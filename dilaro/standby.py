"""Standby and wake: the measurements of the loop bench's standby deck (benches/loop.py), on its waves and
its ngspice log.

The deck runs the whole transistor loop through a lock, a warm standby entered by the standby pin from
the locked tracking gear, and the wake; the Icarus top (benches/cosim/dilaro_ctrl_cosim.sv) prints the
pin's changes and the first gear change in the log, which log_events reads. The bench's standby_figures
turns the waves into the figures with these functions: relock_time_us (from the pin's fall to the first
reference edge from which fb - ref stays within the tolerance of the settled value to the run's end, the
errors no longer drifting there: relock, given the first deck's static error), standby_power_mw (the
supply's mean power over the settled standby) and the wake's parts (the oscillator's stop and restart,
the divider's release and its first error, the filter's nodes through the standby, locked's rise).
Every function raises MeasureError on a missing or garbled input; none returns a stand-in value.
"""

import re

import numpy as np

from dilaro import measure
from dilaro.measure import MeasureError

OSC_SWING_V = 0.1          # the tank runs when |v(ta) - v(tb)| exceeds this
QUIET_S = 2e-9             # stopped: no swing above OSC_SWING_V for this long (8 cycles at 4 GHz)
RELOCK_TOL_S = 10e-12      # the row's tolerance: within 10 ps of the settled error
HOLD_S = 0.3e-6            # and staying so for at least this long before the run's end
SETTLE_LAST = 20           # the settled value: the mean of the last 20 errors
MIN_STRETCH = 20           # at least this many reference edges in the final in-tolerance stretch
DRIFT_HORIZON_S = 0.5e-6   # settled only if the end's drift moves the error less than the tolerance over
                           # this long
POWER_SETTLE_S = 150e-9    # the standby's power is averaged from this long after the pin's rise (the
                           # logic's three edges, the tank's stop and the pump's lines falling to their
                           # keep-alive take under 100 ns) to the pin's fall

LOG_PIN = re.compile(r"dilaro_ctrl_cosim: standby pin ([01]) at (\d+) ps")
LOG_GEAR = re.compile(r"dilaro_ctrl_cosim: first gear change at (\d+) ps")


def log_events(text):
    """{"rise": s, "fall": s, "gear": s} from the Icarus top's lines in an ngspice log: the standby
    pin's first rise, the first fall after it, and the first gear change. MeasureError when a line is
    missing, the pin changes more than once each way, or the order is not gear < rise < fall."""
    pins = [(int(v), int(ps) * 1e-12) for v, ps in LOG_PIN.findall(text)]
    gears = [int(ps) * 1e-12 for ps in LOG_GEAR.findall(text)]
    if not gears:
        raise MeasureError("log: no 'first gear change' line from the Icarus top (the first lock never changed gear)")
    rises = [t for v, t in pins if v == 1]
    falls = [t for v, t in pins if v == 0]
    if len(rises) != 1 or len(falls) > 1:
        raise MeasureError(f"log: the standby pin rose {len(rises)} and fell {len(falls)} times; once each is expected")
    if not falls:
        raise MeasureError("log: the standby pin never fell (the run ended in standby)")
    if not gears[0] < rises[0] < falls[0]:
        raise MeasureError(f"log: the order gear change {gears[0]:.6g} s, pin rise {rises[0]:.6g} s, "
                           f"pin fall {falls[0]:.6g} s is not increasing")
    return {"gear": gears[0], "rise": rises[0], "fall": falls[0]}


def first_crossing(t, v, level, after, rising=True, what="wave"):
    """The first crossing of `level` after time `after` (rising, else falling); MeasureError if none."""
    v = np.asarray(v, dtype=float)
    edges = measure.rising_edges(t, v, level) if rising else measure.rising_edges(t, -v, -level)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{what} never {'rose' if rising else 'fell'} through {level:.4g} after {after:.9g} s")
    return float(edges[0])


def osc_stop_restart(t, swing, threshold, t_off, t_on, quiet_s=QUIET_S):
    """(stop, restart) of the oscillator from its swing (e.g. |v(ta) - v(tb)|): stop is the last sample
    in [t_off, t_on) whose |swing| exceeds threshold, restart the first sample at or after t_on that
    does. MeasureError when it was not running at t_off, never went quiet before t_on (no stretch of
    quiet_s without a sample above threshold before t_on: a running swing crosses zero every half
    cycle, so one quiet sample is not a stop), or never restarted."""
    t = np.asarray(t, dtype=float)
    s = np.abs(np.asarray(swing, dtype=float))
    if t.shape != s.shape or len(t) < 2:
        raise MeasureError("osc_stop_restart: time and swing differ in length or are too short")
    if not t_off < t_on:
        raise MeasureError(f"osc_stop_restart: the off time {t_off:.9g} s is not before the on time {t_on:.9g} s")
    before = (t <= t_off) & (t > t_off - 1e-9)
    if not before.any() or s[before].max() <= threshold:
        raise MeasureError("osc_stop_restart: the oscillator was not swinging in the ns before it was turned off")
    off = np.nonzero((t >= t_off) & (t < t_on))[0]
    loud = off[s[off] > threshold]
    stop = float(t[loud[-1]]) if len(loud) else float(t_off)
    if len(off) == 0 or t_on - stop < quiet_s:
        raise MeasureError("osc_stop_restart: the swing never stayed below the threshold for "
                           f"{quiet_s * 1e9:.3g} ns while the oscillator was off")
    on = np.nonzero((t >= t_on) & (s > threshold))[0]
    if len(on) == 0:
        raise MeasureError("osc_stop_restart: the oscillator never swung above the threshold after it was turned on")
    return stop, float(t[on[0]])


def release_error(ref_edges, fb_edges, t_release):
    """(e, r0): fb - ref at the first reference edge r0 after t_release, with the fb edge nearest r0 among
    those after t_release. MeasureError when no reference edge follows the release, when no fb edge does
    (the divider never restarted: an edge from before the release is not its first error), or when the
    nearest fb edge lies half a reference period or more from r0 (the median spacing of the reference
    edges: an edge that far is another cycle's, not the release's error)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < 2:
        raise MeasureError(f"release_error: {len(ref)} reference edge(s); at least 2 are needed for the period")
    after = ref[ref > t_release]
    if len(after) == 0:
        raise MeasureError(f"release_error: no reference edge after the release at {t_release:.9g} s")
    fb_after = fb[fb > t_release]
    if len(fb_after) == 0:
        raise MeasureError(f"release_error: no fb edge after the release at {t_release:.9g} s "
                           f"({len(fb)} before it): the divider did not restart")
    r0 = float(after[0])
    f0 = float(fb_after[np.argmin(np.abs(fb_after - r0))])
    half = float(np.median(np.diff(ref))) / 2
    if abs(f0 - r0) >= half:
        raise MeasureError(f"release_error: the fb edge nearest the reference edge at {r0:.9g} s lies "
                           f"{(f0 - r0) * 1e9:+.4g} ns from it, half a reference period or more")
    return f0 - r0, r0


def settle_time(times, errors, t_gear, tol_s, last=SETTLE_LAST, min_stretch=MIN_STRETCH, horizon_s=DRIFT_HORIZON_S):
    """(t_settle, settled): settled is the mean of the last `last` errors; t_settle is the first
    reference edge from which every error stays within tol_s of it to the end, and not before the gear
    change t_gear (max of the two), the rule of dilaro.model.lock_run. MeasureError when the errors are
    fewer than `last`, when the last `last` lie before the gear change, when the final in-tolerance
    stretch has fewer than min_stretch edges, or when the errors still drift at the end (tail_drift
    times horizon_s beyond tol_s: the last errors are not the settled value yet, however flat the short
    stretch before them looks); each of these is "not settled within the run"."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(errors) < last:
        raise MeasureError(f"settle_time: {len(errors)} errors; at least {last} are needed")
    if times[-last] < t_gear:
        raise MeasureError("settle_time: the run ends too soon after the gear change for a settled value")
    settled = float(errors[-last:].mean())
    bad = np.nonzero(np.abs(errors - settled) > tol_s)[0]
    first_good = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(errors) - first_good < min_stretch:
        raise MeasureError(f"settle_time: only the last {len(errors) - first_good} errors lie within "
                           f"{tol_s * 1e12:.3g} ps of the settled value; {min_stretch} are needed")
    drift = tail_drift(times, errors, min(len(errors), 2 * last))
    if abs(drift) * horizon_s > tol_s:
        raise MeasureError(f"settle_time: the errors still drift {drift * 1e12 * 1e-7:.3g} ps per 100 ns at the "
                           f"end ({abs(drift) * horizon_s * 1e12:.3g} ps over {horizon_s * 1e9:.0f} ns, more than "
                           f"{tol_s * 1e12:.3g} ps): not settled within the run")
    return max(float(times[first_good]), float(t_gear)), settled


def tail_drift(times, errors, last=2 * SETTLE_LAST):
    """The slope of a straight-line fit to the last `last` errors, in s per s: a settle judged on a
    short tail is only as good as this is small (a slope of 1e-5 is 1 ps per 100 ns)."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(errors) < last or last < 2:
        raise MeasureError(f"tail_drift: {len(errors)} errors; at least {max(last, 2)} are needed")
    return float(np.polyfit(times[-last:] - times[-1], errors[-last:], 1)[0])


def wake_release(t, div_rst, ref_edges, t_on, level):
    """The divider's release after a wake: the logic's div_rst falls through `level` after t_on (en_core's
    rise) and the retimer (dilaro_divsync) releases the divider on the next reference rising edge, which
    this returns (s). MeasureError when div_rst never falls after t_on or no reference edge follows."""
    pin = first_crossing(t, div_rst, level, t_on, rising=False, what="div_rst")
    ref = np.asarray(ref_edges, dtype=float)
    after = ref[ref > pin]
    if len(after) == 0:
        raise MeasureError(f"no reference edge after div_rst's fall at {pin:.9g} s")
    return float(after[0])


def standby_power(t, idd, vdd, t_from, t_to):
    """The mean supply power (W) over [t_from, t_to] from the supply source's current idd (ngspice's
    i(Vdd): negative while the supply delivers): -vdd times the time-weighted mean of idd over exactly
    that window, the current taken as the straight line between the simulator's own (uneven) points and
    the window's ends interpolated (dilaro.measure.mean_power). MeasureError when the window is empty,
    reversed, outside the run or has fewer than 10 points, or the inputs are not finite."""
    t = np.asarray(t, dtype=float)
    idd = np.asarray(idd, dtype=float)
    if t.shape != idd.shape or not (np.isfinite(t).all() and np.isfinite(idd).all()):
        raise MeasureError("standby_power: time and current differ in length or hold nan/inf")
    if not t_from < t_to:
        raise MeasureError(f"standby_power: the window {t_from:.9g} .. {t_to:.9g} s is empty or reversed")
    m = (t >= t_from) & (t <= t_to)
    if m.sum() < 10:
        raise MeasureError(f"standby_power: {int(m.sum())} points in the window; at least 10 are needed")
    return measure.mean_power(t, idd, vdd, t_from, t_to)


def relock(times, errors, t_fall, t_end, tol_s=RELOCK_TOL_S, hold_s=HOLD_S, settled_s=None):
    """(relock time from t_fall, settled error, the edge it is measured to) of the wake.

    settled_s None: settle_time from the standby pin's fall (the settled error is the mean of the run's
    last errors). settled_s given (the loop's settled static error, e.g. from a settled tracking lock of
    the same circuit at the same corner; the loop bench's way): the first reference edge, not before
    t_fall, from which every error stays within tol_s of settled_s to the run's end, and the errors no
    longer drifting at the end: settle_time's rule, tail_drift of the last 2 SETTLE_LAST errors times
    DRIFT_HORIZON_S within tol_s (a tail still moving would leave the band after the run's end). Either
    way the relock must have held hold_s before t_end (the run's end). MeasureError when not settled,
    still drifting, not held long enough, or the inputs are short or not finite."""
    if settled_s is None:
        t_settle, settled = settle_time(times, errors, t_fall, tol_s)
    else:
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
        if times.shape != errors.shape or len(errors) < MIN_STRETCH or not np.isfinite(settled_s) \
                or not (np.isfinite(times).all() and np.isfinite(errors).all()):
            raise MeasureError(f"relock: {len(errors)} errors (at least {MIN_STRETCH}), or nan/inf in them "
                               "or in the settled value")
        settled = float(settled_s)
        bad = np.nonzero((np.abs(errors - settled) > tol_s) | (times < t_fall))[0]
        first_good = 0 if len(bad) == 0 else int(bad[-1]) + 1
        if first_good >= len(errors):
            raise MeasureError(f"relock: the last error lies {abs(errors[-1] - settled) * 1e12:.3g} ps from the "
                               f"settled {settled * 1e12:.4g} ps, beyond {tol_s * 1e12:.3g} ps: not relocked "
                               "within the run")
        drift = tail_drift(times, errors, min(len(errors), 2 * SETTLE_LAST))
        if abs(drift) * DRIFT_HORIZON_S > tol_s:
            raise MeasureError(f"relock: the errors still drift {drift * 1e12 * 1e-7:.3g} ps per 100 ns at the end "
                               f"({abs(drift) * DRIFT_HORIZON_S * 1e12:.3g} ps over {DRIFT_HORIZON_S * 1e9:.0f} ns, "
                               f"more than {tol_s * 1e12:.3g} ps): not relocked within the run")
        t_settle = max(float(times[first_good]), float(t_fall))
    if t_end - t_settle < hold_s:
        raise MeasureError(f"relock: within {tol_s * 1e12:.3g} ps of {settled * 1e12:.4g} ps from "
                           f"{(t_settle - t_fall) * 1e6:.4g} us after the pin's fall, but only "
                           f"{(t_end - t_settle) * 1e9:.0f} ns to the run's end ({hold_s * 1e9:.0f} ns needed)")
    return t_settle - t_fall, settled, t_settle
