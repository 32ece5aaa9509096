"""The standby deck's measurements (dilaro.standby) and the loop bench's standby deck, on known answers.

tests/cases/standby_log.txt is an excerpt of a real ngspice log of the co-simulation deck with the
standby pin driven (its first lines say which); the other inputs are synthetic and built here: a
tank swing that decays and restarts at stated times, phase-error trains that settle at stated edges,
edge trains with a stated fb - ref, and supply currents of a stated mean.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dilaro import spice
from dilaro import standby as sb
from dilaro.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402  (benches/loop.py: the loop bench)

PS, NS = 1e-12, 1e-9
TREF = 1 / loop.FREF


# ---- the Icarus top's log ----------------------------------------------------------------------

def test_log_known_answer():
    ev = sb.log_events((CASES / "standby_log.txt").read_text())
    assert ev["gear"] == pytest.approx(768.116 * NS, abs=1e-15)
    assert ev["rise"] == pytest.approx(800.132 * NS, abs=1e-15)
    assert ev["fall"] == pytest.approx(928.132 * NS, abs=1e-15)


def test_log_missing_or_garbled_lines_fail():
    text = (CASES / "standby_log.txt").read_text()
    with pytest.raises(MeasureError, match="gear change"):
        sb.log_events("\n".join(line for line in text.splitlines() if "first gear change" not in line))
    with pytest.raises(MeasureError, match="never fell"):
        sb.log_events("\n".join(line for line in text.splitlines() if "standby pin 0 at" not in line))
    with pytest.raises(MeasureError, match="rose 0"):
        sb.log_events(text.replace("standby pin 1 at", "standby pin 1 at about"))
    with pytest.raises(MeasureError, match="rose 2"):
        sb.log_events(text + "\ndilaro_ctrl_cosim: standby pin 1 at 990000 ps\n")
    # the pin's changes swapped: it falls before it rises
    swapped = text.replace("pin 1 at 800132", "pin X at 800132").replace("pin 0 at 928132", "pin 1 at 928132") \
                  .replace("pin X at 800132", "pin 0 at 800132")
    with pytest.raises(MeasureError, match="not increasing"):
        sb.log_events(swapped)
    with pytest.raises(MeasureError):
        sb.log_events("")


# ---- edges -------------------------------------------------------------------------------------

def ramp(t_edge, rising, t_end=100 * NS):
    t = np.linspace(0, t_end, 10001)
    v = np.clip((t - t_edge) / (0.1 * NS), 0, 1) * 1.8
    return t, (v if rising else 1.8 - v)


def test_first_crossing_rise_and_fall():
    t, v = ramp(40 * NS, True)
    assert sb.first_crossing(t, v, 0.9, 10 * NS) == pytest.approx(40.05 * NS, abs=1e-13)
    with pytest.raises(MeasureError, match="fell"):
        sb.first_crossing(t, v, 0.9, 10 * NS, rising=False)
    t, v = ramp(40 * NS, False)
    assert sb.first_crossing(t, v, 0.9, 10 * NS, rising=False) == pytest.approx(40.05 * NS, abs=1e-13)
    with pytest.raises(MeasureError, match="rose"):
        sb.first_crossing(t, v, 0.9, 10 * NS)
    with pytest.raises(MeasureError):
        sb.first_crossing(t, v, 0.9, 50 * NS, rising=False)


# ---- the oscillator's stop and restart ---------------------------------------------------------

def tank(t_off=100 * NS, tau=2 * NS, t_on=300 * NS, t_rise=5 * NS, amp=1.0, f=4e9):
    """A 4 GHz swing of amplitude amp that decays with tau from t_off and grows (linearly over
    t_rise) from t_on; the last and first samples above a threshold th then lie at
    t_off + tau ln(amp / th) and t_on + t_rise th / amp (within a cycle)."""
    t = np.arange(0, 400 * NS, 8 * PS)
    env = np.where(t < t_off, amp, amp * np.exp(-(t - t_off) / tau))
    env = np.where(t >= t_on, amp * np.clip((t - t_on) / t_rise, 0, 1), env)
    return t, env * np.sin(2 * math.pi * f * t)


def test_osc_stop_restart_known_answer():
    t, s = tank()
    stop, start = sb.osc_stop_restart(t, s, 0.1, 100 * NS, 300 * NS)
    assert stop == pytest.approx(100 * NS + 2 * NS * math.log(10), abs=0.25 * NS)
    assert start == pytest.approx(300 * NS + 0.5 * NS, abs=0.25 * NS)
    # a slower decay moves the stop by the factor of its time constant (a factor of 2 shows)
    t, s = tank(tau=4 * NS)
    stop2, _ = sb.osc_stop_restart(t, s, 0.1, 100 * NS, 300 * NS)
    assert stop2 - 100 * NS == pytest.approx(2 * (stop - 100 * NS), rel=0.1)


def test_osc_that_never_stops_or_never_restarts_fails():
    t, s = tank(tau=1e-3)
    with pytest.raises(MeasureError, match="never stayed below"):
        sb.osc_stop_restart(t, s, 0.1, 100 * NS, 300 * NS)
    t, s = tank(t_on=1.0)
    with pytest.raises(MeasureError, match="never swung"):
        sb.osc_stop_restart(t, s, 0.1, 100 * NS, 300 * NS)
    t, s = tank()
    with pytest.raises(MeasureError, match="not swinging"):
        sb.osc_stop_restart(t, s * 0.01, 0.1, 100 * NS, 300 * NS)
    with pytest.raises(MeasureError):
        sb.osc_stop_restart(t, s, 0.1, 300 * NS, 100 * NS)


# ---- fb - ref at the release -------------------------------------------------------------------

def test_release_error_sign_and_pairing():
    ref = 0.8 * NS + TREF * np.arange(100)
    # fb 300 ps late: positive; 300 ps early: negative
    assert sb.release_error(ref, ref + 300 * PS, 200 * NS)[0] == pytest.approx(300 * PS, abs=1e-15)
    assert sb.release_error(ref, ref - 300 * PS, 200 * NS)[0] == pytest.approx(-300 * PS, abs=1e-15)
    e, r0 = sb.release_error(ref, ref + 300 * PS, 200 * NS)
    assert r0 == ref[ref > 200 * NS][0]
    with pytest.raises(MeasureError):
        sb.release_error(ref, ref, 1.0)
    with pytest.raises(MeasureError):
        sb.release_error(ref, [], 200 * NS)


# ---- the settle ----------------------------------------------------------------------------------

def train(settle_edge, n=200, settled=5 * PS, start=400 * PS, tau_edges=None):
    """Errors that ring down and then sit at `settled` (+- 1 ps of alternation) from edge settle_edge."""
    times = 1e-6 + TREF * np.arange(n)
    k = np.arange(n)
    errors = np.where(k < settle_edge, settled + start * (-1) ** k, settled + 1 * PS * (-1) ** k)
    return times, errors


def test_settle_known_answers_in_both_orders():
    times, errors = train(60)
    # the gear change before the settle: the settle edge counts
    t_settle, settled = sb.settle_time(times, errors, times[30], 10 * PS)
    assert t_settle == times[60]
    assert settled == pytest.approx(5 * PS, abs=1e-15)
    # the gear change after it: not before the gear change
    t_settle, _ = sb.settle_time(times, errors, times[90] + 1 * NS, 10 * PS)
    assert t_settle == times[90] + 1 * NS


def test_settle_tolerance_and_sign():
    times, errors = train(60, settled=-5 * PS)
    errors = errors.copy()
    errors[100] = -5 * PS + 12 * PS          # one edge 12 ps off: the settle moves past it
    t_settle, settled = sb.settle_time(times, errors, times[0], 10 * PS)
    assert settled == pytest.approx(-5 * PS, abs=0.2 * PS)
    assert t_settle == times[101]
    assert sb.settle_time(times, errors, times[0], 20 * PS)[0] == times[60]


def test_a_drifting_tail_is_not_settled():
    times, errors = train(60)
    # a slow ramp of 6 ps per 100 ns, as the end of a tracking-gear tail: every error of the last stretch
    # lies within 10 ps of the mean of the last 20, but the errors are still moving
    ramp = errors + 6e-5 * (times - times[-1])
    with pytest.raises(MeasureError, match="drift"):
        sb.settle_time(times, ramp, times[0], 10 * PS)
    # 1.5 ps per 100 ns moves the error 7.5 ps over the 500 ns horizon, inside 10 ps: settled
    gentle = errors + 1.5e-5 * (times - times[-1])
    assert sb.settle_time(times, gentle, times[0], 10 * PS)[0] >= times[60]


def test_unsettled_or_short_runs_fail():
    times, errors = train(195)
    with pytest.raises(MeasureError, match="within"):
        sb.settle_time(times, errors, times[0], 10 * PS)
    times, errors = train(5, n=15)
    with pytest.raises(MeasureError, match="at least"):
        sb.settle_time(times, errors, times[0], 10 * PS)
    times, errors = train(5)
    with pytest.raises(MeasureError, match="too soon"):
        sb.settle_time(times, errors, times[-5], 10 * PS)


def test_tail_drift_known_slope_and_sign():
    times = 1e-6 + TREF * np.arange(100)
    errors = 3 * PS + 2e-5 * (times - times[0])          # 2 ps per 100 ns, rising
    assert sb.tail_drift(times, errors) == pytest.approx(2e-5, rel=1e-6)
    assert sb.tail_drift(times, -errors) == pytest.approx(-2e-5, rel=1e-6)
    flat = np.full(100, 4 * PS)
    assert sb.tail_drift(times, flat) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        sb.tail_drift(times[:10], errors[:10])


# ---- the standby's power and the relock -------------------------------------------------------

def test_standby_power_known_mean_and_window():
    t = np.linspace(0, 400 * NS, 4001)
    idd = np.where(t < 200 * NS, -10e-3, -0.3e-3)        # 10 mA running, 0.3 mA in standby (source sign)
    assert sb.standby_power(t, idd, 1.89, 250 * NS, 390 * NS) == pytest.approx(0.3e-3 * 1.89, rel=1e-9)
    # a window over both halves weighs them by time
    assert sb.standby_power(t, idd, 1.8, 100 * NS, 300 * NS) == pytest.approx(1.8 * 5.15e-3, rel=2e-3)
    # the sign: a supply that takes current back reads negative
    assert sb.standby_power(t, -idd, 1.8, 250 * NS, 390 * NS) < 0


def test_standby_power_bad_inputs_fail():
    t = np.linspace(0, 400 * NS, 4001)
    idd = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError, match="reversed"):
        sb.standby_power(t, idd, 1.8, 300 * NS, 200 * NS)
    with pytest.raises(MeasureError, match="points"):
        sb.standby_power(t, idd, 1.8, 401 * NS, 500 * NS)
    bad = idd.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        sb.standby_power(t, bad, 1.8, 0, 300 * NS)
    with pytest.raises(MeasureError):
        sb.standby_power(t[:-1], idd, 1.8, 0, 300 * NS)


def test_relock_from_the_pin_and_held():
    t_fall = 1 * NS
    times, errors = train(40, n=200)
    got, settled, t_edge = sb.relock(times, errors, t_fall, times[-1] + 1 * NS)
    assert settled == pytest.approx(5 * PS, rel=1e-6)
    assert t_edge == pytest.approx(times[40], rel=1e-12)
    assert got == pytest.approx(times[40] - t_fall, rel=1e-12)
    # a later pin's fall shortens the relock by as much
    got2, _, _ = sb.relock(times, errors, t_fall + 10 * NS, times[-1] + 1 * NS)
    assert got - got2 == pytest.approx(10 * NS, rel=1e-9)


def test_relock_not_held_long_enough_fails():
    times, errors = train(150, n=200)          # settled at edge 150 of 200: 320 ns before the end
    t_end = times[-1]
    assert t_end - times[150] < sb.HOLD_S + 20 * NS
    with pytest.raises(MeasureError, match="to the run.s end"):
        sb.relock(times, errors, 0.0, t_end, hold_s=t_end - times[150] + TREF)
    sb.relock(times, errors, 0.0, t_end, hold_s=t_end - times[150] - TREF)


def test_relock_to_a_given_settled_error():
    times, errors = train(40, n=200, settled=5 * PS)
    # timed to the given settled value: the same edge when it is the train's own
    got, settled, t_edge = sb.relock(times, errors, 0.0, times[-1] + 1 * NS, settled_s=5 * PS)
    assert settled == 5 * PS and t_edge == pytest.approx(times[40], rel=1e-12)
    # a settled value 12 ps away: the train never comes within 10 ps of it
    with pytest.raises(MeasureError, match="not relocked"):
        sb.relock(times, errors, 0.0, times[-1] + 1 * NS, settled_s=17 * PS)
    # 8 ps away in either direction: within 10 ps (+-1 ps alternation: 9 ps at most)
    for s_ in (-3 * PS, 13 * PS):
        assert sb.relock(times, errors, 0.0, times[-1] + 1 * NS, settled_s=s_)[2] == pytest.approx(times[40], rel=1e-12)
    # not before the pin's fall
    got2 = sb.relock(times, errors, times[60], times[-1] + 1 * NS, settled_s=5 * PS)
    assert got2[2] == pytest.approx(times[60], rel=1e-12) and got2[0] == 0.0
    with pytest.raises(MeasureError):
        sb.relock(times, errors, 0.0, times[-1], settled_s=float("nan"))


def test_wake_release_is_the_reference_edge_after_div_rst_falls():
    t, div_rst = ramp(50 * NS, False)                   # div_rst falls at 50 ns (through 0.9 V at 50.05)
    ref = 1 * NS + 6.4 * NS * np.arange(15)             # 1, 7.4, ... 45.8, 52.2, ... ns
    assert sb.wake_release(t, div_rst, ref, 10 * NS, 0.9) == pytest.approx(52.2 * NS, rel=1e-12)
    # a reference edge right at the fall is not after it
    assert sb.wake_release(t, div_rst, np.array([50.0 * NS, 50.1 * NS]), 10 * NS, 0.9) == pytest.approx(50.1 * NS, rel=1e-12)
    with pytest.raises(MeasureError, match="no reference edge"):
        sb.wake_release(t, div_rst, ref[ref < 50 * NS], 10 * NS, 0.9)
    with pytest.raises(MeasureError, match="div_rst"):
        sb.wake_release(t, div_rst, ref, 60 * NS, 0.9)   # no fall after 60 ns


# ---- the bench's own path: the relock to a given settled error; the release; uneven grids ---------

def test_release_error_needs_an_fb_edge_after_the_release():
    ref = 0.8 * NS + TREF * np.arange(100)
    t_rel = ref[50] - 1 * NS
    # the divider held through the wake: every fb edge lies before the release (the nearest is 307 ns back)
    held = ref[:2] + 300 * PS
    with pytest.raises(MeasureError, match="no fb edge after the release"):
        sb.release_error(ref, held, t_rel)
    # fb edges after the release too: the pairing takes only those, and the first error is theirs
    fb = np.concatenate([held, ref[50:] - 120 * PS])
    e, r0 = sb.release_error(ref, fb, t_rel)
    assert r0 == ref[50] and e == pytest.approx(-120 * PS, rel=1e-6, abs=0)
    # an fb edge after the release but more than half a period from the reference edge: another cycle's
    with pytest.raises(MeasureError, match="half a reference period"):
        sb.release_error(ref, ref[50:] + 0.6 * TREF, t_rel)


def drifting(slope, n=200, settled=5 * PS, through=170 * NS):
    """Errors that ring (+-400 ps) for 40 edges, then sit at `settled` (+-0.2 ps of alternation) plus a
    straight-line drift of `slope` (s per s) that passes through it `through` before the last edge."""
    times = 1e-6 + TREF * np.arange(n)
    k = np.arange(n)
    errors = settled + 0.2 * PS * (-1) ** k + slope * (times - (times[-1] - through))
    return times, np.where(k < 40, settled + 400 * PS * (-1) ** k, errors)


def test_relock_to_a_given_settled_error_that_still_drifts_is_not_relocked():
    # 5.6 ps per 100 ns at the end, through the settled value: the last 330 ns lie within 10 ps of it
    # (more than HOLD_S), so the band alone would read relocked; the drift carries the error 28 ps over
    # the 500 ns horizon
    times, errors = drifting(5.6e-5)
    inside = np.abs(errors - 5 * PS) <= 10 * PS
    assert inside[times >= times[-1] - 330 * NS].all()
    with pytest.raises(MeasureError, match="still drift"):
        sb.relock(times, errors, 0.0, times[-1] + 1 * NS, settled_s=5 * PS)
    # falling as fast: the same
    times, errors = drifting(-5.6e-5)
    with pytest.raises(MeasureError, match="still drift"):
        sb.relock(times, errors, 0.0, times[-1] + 1 * NS, settled_s=5 * PS)
    # 1.5 ps per 100 ns (7.5 ps over the horizon): relocked, at the edge from which the band holds
    times, errors = drifting(1.5e-5)
    got, settled, t_edge = sb.relock(times, errors, 0.0, times[-1] + 1 * NS, settled_s=5 * PS)
    bad = np.nonzero(np.abs(errors - 5 * PS) > 10 * PS)[0]
    assert settled == 5 * PS and t_edge == pytest.approx(times[bad[-1] + 1], rel=1e-12)
    assert times[-1] - t_edge > 700 * NS


def test_relock_to_a_given_settled_error_must_hold():
    # within 10 ps of the given value from edge 160 of 200: 250 ns before the end, less than HOLD_S (300 ns)
    times, errors = train(160, n=200, settled=5 * PS)
    t_end = times[-1]
    assert t_end - times[160] < sb.HOLD_S < t_end - times[152]
    with pytest.raises(MeasureError, match="to the run.s end"):
        sb.relock(times, errors, 0.0, t_end, settled_s=5 * PS)
    # from edge 150 (314 ns before the end): held
    times, errors = train(150, n=200, settled=5 * PS)
    assert sb.relock(times, errors, 0.0, t_end, settled_s=5 * PS)[2] == pytest.approx(times[150], rel=1e-12)
    # the hold counts from the relock edge to t_end, not to the last error
    with pytest.raises(MeasureError, match="to the run.s end"):
        sb.relock(times, errors, 0.0, times[150] + sb.HOLD_S - 1 * NS, settled_s=5 * PS)


def test_standby_power_on_an_uneven_grid():
    """The simulator's points are uneven: dense where the circuit moves, sparse where it rests. A current
    that ramps linearly over a window whose ends fall between sparse points: the mean over the window is
    the current at its middle, exactly (the points inside alone would span a shorter, shifted window)."""
    t = np.concatenate([np.linspace(0, 100 * NS, 1001), np.linspace(110 * NS, 400 * NS, 30)])
    idd = -(1e-3 + 2e-3 * t / (400 * NS))                 # source sign: -1 mA .. -3 mA
    t0, t1 = 55.05 * NS, 387 * NS                         # t1 between the sparse points 380 and 390 ns
    want = 1.8 * (1e-3 + 2e-3 * ((t0 + t1) / 2) / (400 * NS))
    assert sb.standby_power(t, idd, 1.8, t0, t1) == pytest.approx(want, rel=1e-12)
    # a step between two sparse points: the straight line between them, as ngspice's own interpolation
    step = np.where(t < 200 * NS, -10e-3, -0.3e-3)
    k = np.searchsorted(t, 200 * NS)                      # the first sparse point at or after 200 ns
    t_a, t_b = t[k - 1], t[k]
    got = sb.standby_power(t, step, 1.0, 120 * NS, 380 * NS)
    want = (10e-3 * (t_a - 120 * NS) + (10e-3 + 0.3e-3) / 2 * (t_b - t_a) + 0.3e-3 * (380 * NS - t_b)) / (260 * NS)
    assert got == pytest.approx(want, rel=1e-12)
