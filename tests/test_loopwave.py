"""The loop bench's reading of its waveforms (dilaro.loopwave), on synthetic runs with known answers.

The files tests/cases/wave_*.txt and the in-memory variants come from tests/cases/make_wave_cases.py
(its text gives every wave and the answers): an ideal reference, a divider output whose phase error
settles, changes gear at 157.815 ns with a 17 ps step and 5 ps of overshoot, and stays at 17 ps; a
control line with 1 mV at fref and 0.25 mV at fref/2; a supply of 18 mW for 100 ns, then 9 mW.
The committed files run 70 reference cycles (448 ns) and carry only the phase-error waves
(LOOP_COLUMNS); the runs that lock here run 110 cycles (704 ns: the 38 cycles that lock is judged on
lie 47 cycles after the gear change) and get, from with_lock_waves below, the IP's locked pin (high
from 100 ns) and its output pins: outp - outn a +-0.3 V trapezoid (30 ps edges) with `ratio` rising
zero crossings evenly spread over each fb cycle, the first 0.37 of an output period after the fb edge
(a divider's delay), as the divider's fb would be made from them.
"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dilaro import loopwave, measure, spice
from dilaro.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("make_wave_cases", CASES / "make_wave_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

FREF, KV, VDD, PS = cases.FREF, cases.KV, cases.VDD, 1e-12
T_PRESET = cases.T_PRESET_END
N = 25
CYCLES = 110
FIGURE_NAMES = cases.NAMES + ["v(locked)", "v(outp)", "v(outn)"]


def with_lock_waves(t, named, ratio=N, pin_rise=100e-9, pin_low=None, out_phase=0.37):
    """(t, named) with v(locked), v(outp) and v(outn) added (see the module's text); pin_low: (t0, t1),
    the pin low between them. Every wave stays piecewise linear with a row at each of its breakpoints
    (the new grid holds the old rows and the new waves' breakpoints), so the known answers still hold."""
    fb = measure.rising_edges(t, named["v(xpll.fb)"], VDD / 2)
    period = np.append(np.diff(fb), np.diff(fb)[-1])
    rises = np.concatenate([fb[k] + (out_phase + np.arange(ratio)) * period[k] / ratio for k in range(len(fb))])
    half = period.repeat(ratio) / ratio / 2
    keep = rises + half + 15e-12 < t[-1]
    rises, half = rises[keep], half[keep]
    ot = np.concatenate(([0.0], np.column_stack([rises - 15e-12, rises + 15e-12,
                                                 rises + half - 15e-12, rises + half + 15e-12]).ravel()))
    ov = np.concatenate(([-0.3], np.tile([-0.3, 0.3, 0.3, -0.3], len(rises))))
    pt, pv = [0.0, pin_rise - 25e-12, pin_rise + 25e-12], [0.0, 0.0, VDD]
    if pin_low is not None:
        pt += [pin_low[0] - 25e-12, pin_low[0] + 25e-12, pin_low[1] - 25e-12, pin_low[1] + 25e-12]
        pv += [VDD, 0.0, 0.0, VDD]
    grid = np.unique(np.concatenate((t, ot, pt)))
    grid = grid[(grid >= 0) & (grid <= t[-1])]
    out = {name: np.interp(grid, t, v) for name, v in named.items()}
    d = np.interp(grid, ot, ov)
    out["v(outp)"], out["v(outn)"] = 1.5 + d / 2, 1.5 - d / 2
    out["v(locked)"] = np.interp(grid, pt, pv)
    return grid, out


def as_roles(t, named):
    return t, {role: named[name] for role, name in loopwave.FIGURE_COLUMNS.items() if name in named}


def run(n_cycles=CYCLES, ratio=N, pin_rise=100e-9, pin_low=None, **kw):
    """A synthetic run with the lock waves, as (t, {role: samples})."""
    if "errors" not in kw:
        errors, t_switch = cases.default_errors(n_cycles)
        kw = dict(kw, errors=errors, t_switch=kw.get("t_switch", t_switch))
    t, named = cases.loop_run(n_cycles=n_cycles, **kw)
    return as_roles(*with_lock_waves(t, named, ratio=ratio, pin_rise=pin_rise, pin_low=pin_low))


def figures_of(t, waves, n=N, **kw):
    return loopwave.loop_figures(t, waves, FREF, KV, T_PRESET, VDD, n, **kw)


def errors_with(change, n_cycles=CYCLES):
    """The default errors with change(ref_edge_times, errors) applied; (errors, t_switch)."""
    errors, t_switch = cases.default_errors(n_cycles)
    ref = cases.TD + np.arange(n_cycles) / FREF + 15e-12
    return change(ref, errors.copy()), t_switch


GATED = "static_phase_error_ps, ref_spur_dbc, ref_spur_half_dbc, power_mw"


def test_lock_is_judged_over_three_tracking_time_constants():
    assert loopwave.TRACK_TAU_S == pytest.approx(1 / (2 * math.pi * 2e6), rel=0.01)
    assert loopwave.LOCK_HOLD_S == pytest.approx(240e-9, rel=1e-12)
    assert loopwave.lock_cycles(FREF) == 38                 # 243.2 ns: the fewest whole cycles in 240 ns
    assert loopwave.lock_cycles(2 * FREF) == 75
    assert loopwave.lock_cycles(FREF / 2) == 19
    with pytest.raises(MeasureError):
        loopwave.lock_cycles(0)


def test_locked_run_known_answers(tmp_path):
    t, named = with_lock_waves(*cases.loop_run(n_cycles=CYCLES, errors=errors_with(lambda r, e: e)[0],
                                               t_switch=errors_with(lambda r, e: e)[1]))
    path = tmp_path / "loop_waves.txt"
    path.write_text(cases._text(t, named, FIGURE_NAMES))          # the bench's file, every column by name
    t, waves = loopwave.read_loop_waves(path)
    figures, extras = figures_of(t, waves)
    assert figures["locked"] == 1 and extras["reasons"] == {}
    assert figures["gear_kick_ps"] == pytest.approx(22, rel=5e-4)
    assert figures["gear_step_ps"] == pytest.approx(17, rel=5e-4)
    # the kick and the gears' static-point gap apart: 5 ps of overshoot past the 17 ps gap
    assert figures["gear_kick_less_gap_ps"] == pytest.approx(5, rel=2e-3)
    assert figures["gear_gap_ps"] == pytest.approx(17, rel=5e-4)
    assert figures["static_phase_error_ps"] == pytest.approx(17, rel=5e-4)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(KV * 1e-3 / (2 * FREF)), rel=3e-4)
    assert figures["ref_spur_half_dbc"] == pytest.approx(20 * math.log10(KV * 0.25e-3 / FREF), rel=3e-4)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-6)       # the last 16 periods, not the first 100 ns
    assert extras["t_switch"] == pytest.approx(157.815e-9, rel=1e-6)   # half a period before edge 25
    assert extras["times"][0] >= cases.T_START
    np.testing.assert_allclose(extras["errors"][-38:], 17 * PS, rtol=1e-3)
    assert extras["windows"]["power"][1] == pytest.approx(t[-1], rel=1e-12)
    assert extras["windows"]["power"][1] - extras["windows"]["power"][0] == pytest.approx(16 / FREF, rel=1e-9)
    assert extras["windows"]["kick"][0] > extras["t_switch"]
    lock0, lock1 = extras["windows"]["lock"]
    assert lock1 - lock0 == pytest.approx(37.5 / FREF, rel=1e-3)     # 38 cycles, the last to the end
    assert (extras["output"].counts == 25).all() and len(extras["output"].counts) == 37
    assert extras["output"].f_out == pytest.approx(N * FREF, rel=1e-6)
    assert abs(extras["lock"].drift) < 0.01 * PS and extras["lock"].spread < 0.01 * PS


def test_the_committed_70_cycle_run_ends_too_soon_to_be_locked():
    """wave_locked.txt ends 45 cycles after the gear change: the step's overshoot (18.5 ps falling to
    17.1) lies in the last 38 cycles, so it is not locked, and its kick and step still read 22 and 17."""
    t, waves = loopwave.read_loop_waves(CASES / "wave_locked.txt", loopwave.LOOP_COLUMNS)
    named = {loopwave.LOOP_COLUMNS[role]: v for role, v in waves.items()}
    figures, extras = figures_of(*as_roles(*with_lock_waves(t, named)))
    assert figures["locked"] == 0 and "fitted line" in extras["reasons"]["not locked"]
    assert "ends 288.2 ns after the gear change" in extras["reasons"]["lock window length"]   # 45 cycles, to t_end
    assert figures["gear_kick_ps"] == pytest.approx(22, rel=5e-4)
    assert figures["gear_step_ps"] == pytest.approx(17, rel=5e-4)
    assert "not locked" in extras["reasons"][GATED]


# ---- the review's R4 cases: each read locked under the first cut's rule ----------------------

def test_a_320ns_tail_with_6ps_left_reads_unlocked():
    """6 ps left 20 cycles before the end (the first cut's window; 4.1 ps at the end), or at the end."""
    for back in (20, 1):
        errors, t_switch = errors_with(lambda r, e: e + np.where(r > 200e-9, 6 * PS * np.exp(-(r - r[-back]) / 320e-9), 0))
        figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
        assert figures["locked"] == 0 and "drift" in extras["reasons"]["not locked"], back
        assert "static_phase_error_ps" not in figures and "power_mw" not in figures
        assert extras["static_error_s"] is None
    # 0.5 ps left: locked (the tail moves 0.54 ps over the window)
    errors, t_switch = errors_with(lambda r, e: e + np.where(r > 200e-9, 0.5 * PS * np.exp(-(r - r[-1]) / 320e-9), 0))
    figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
    assert figures["locked"] == 1
    assert extras["lock"].drift == pytest.approx(-0.5434 * PS, rel=0.01)


def test_a_14ppm_drift_reads_unlocked_either_sign():
    for sign in (+1, -1):
        errors, t_switch = errors_with(lambda r, e: e + sign * 14e-6 * np.clip(r - 250e-9, 0, None))
        figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
        assert figures["locked"] == 0 and "ppm" in extras["reasons"]["not locked"], sign
        assert extras["lock"].drift == pytest.approx(sign * 14e-6 * 37 / FREF, rel=1e-3)


def test_an_alternating_9ps_error_reads_unlocked():
    errors, t_switch = errors_with(lambda r, e: e + np.where(r > 300e-9, 9 * PS * (-1.0) ** np.arange(len(r)), 0))
    figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
    assert figures["locked"] == 0 and "fitted line" in extras["reasons"]["not locked"]


def test_a_divider_at_26_reads_unlocked_at_n_25_and_at_25_reads_unlocked_at_n_26():
    t, waves = run(ratio=26)
    figures, extras = figures_of(t, waves, n=25)
    assert figures["locked"] == 0 and "26 rising edges" in extras["reasons"]["not locked"]
    assert extras["output"].f_out == pytest.approx(26 * FREF, rel=1e-6)
    assert figures_of(t, waves, n=26)[0]["locked"] == 1
    t, waves = run(ratio=25)
    figures, extras = figures_of(t, waves, n=26)
    assert figures["locked"] == 0 and "25 rising edges" in extras["reasons"]["not locked"]
    for ratio in (50, 12):                                   # an output at twice or half the rate
        assert figures_of(*run(ratio=ratio))[0]["locked"] == 0, ratio


def test_the_locked_pin_low_reads_unlocked():
    t, waves = run(pin_rise=10e-6)                            # the pin never rose
    figures, extras = figures_of(t, waves)
    assert figures["locked"] == 0 and "locked pin" in extras["reasons"]["not locked"]
    figures, extras = figures_of(*run(pin_low=(500e-9, 510e-9)))   # a drop inside the window
    assert figures["locked"] == 0 and "locked pin" in extras["reasons"]["not locked"]
    assert figures_of(*run(pin_low=(200e-9, 210e-9)))[0]["locked"] == 1   # before it: fine


def test_the_last_cycle_counts_for_the_gear_and_the_pin():
    """acq rising, or the pin falling, after the last reference edge that is counted but before the end
    of the window: not locked; the same with the window ended before it: locked."""
    t, waves = run()
    _, extras = figures_of(t, waves)
    last = extras["times"][-1]
    t_end = extras["windows"]["lock"][1]
    assert t_end > last + 0.5 / FREF
    at = last + 0.25 / FREF
    rise = np.interp(t, [0, at, at + 50e-12], [0, 0, VDD])
    for role, wave, word in (("acq", np.maximum(waves["acq"], rise), "tracking gear"),
                             ("locked", np.minimum(waves["locked"], VDD - rise), "locked pin")):
        figures, extras = figures_of(t, dict(waves, **{role: wave}))
        assert figures["locked"] == 0 and word in extras["reasons"]["not locked"], role
        stop = at - 0.05 / FREF                       # the window ends before the change: its last cycle is clean
        figures, extras = figures_of(t, dict(waves, **{role: wave}), t_stop=stop)
        assert figures["locked"] == 1, role


def test_a_dead_output_reads_unlocked():
    t, waves = run()
    figures, extras = figures_of(t, dict(waves, outp=np.full_like(t, 1.5), outn=np.full_like(t, 1.5)))
    assert figures["locked"] == 0 and "can't be counted" in extras["reasons"]["not locked"]


def test_output_check_holds_the_frequency_to_10ppm():
    """fb 20 ppm slow with 25 output edges in each of its cycles: counts right, frequency not; 5 ppm: ok."""
    for ppm, ok in ((20, False), (5, True)):
        fb = 1e-9 + np.arange(40) * (1 + ppm * 1e-6) / FREF
        period = fb[1] - fb[0]
        rises = np.concatenate([fb[k] + (0.37 + np.arange(25)) * period / 25 for k in range(40)])
        h = period / 50
        bt = np.column_stack([rises - 15e-12, rises + 15e-12, rises + h - 15e-12, rises + h + 15e-12]).ravel()
        bv = np.tile([-0.3, 0.3, 0.3, -0.3], len(rises))
        t = np.concatenate(([0.0], bt))
        d = np.interp(t, bt, bv)
        check = loopwave.output_check(t, d / 2, -d / 2, fb[2:-2], 25, FREF, t[-1])
        assert (check.counts == 25).all()
        assert check.ok is ok and (ok or "ppm" in check.reason), ppm
        assert check.f_out == pytest.approx(25 * FREF / (1 + ppm * 1e-6), rel=1e-8)


def test_missing_lock_waves_or_a_bad_n_fail():
    t, waves = run()
    for role in ("locked", "outp", "outn"):
        with pytest.raises(MeasureError, match=role):
            figures_of(t, {r: v for r, v in waves.items() if r != role})
    with pytest.raises(MeasureError, match="locked"):
        figures_of(t, dict(waves, locked=waves["locked"][:-1]))
    for bad in (25.5, 1, True, 0, None, "25", float("nan")):
        with pytest.raises(MeasureError):
            figures_of(t, waves, n=bad)
    with pytest.raises(MeasureError):
        figures_of(*run(n_cycles=40))                        # fewer than 38 errors after t_start


def committed(name):
    """A committed case file (phase-error waves only) with the lock waves added: (t, {role: samples})."""
    t, waves = loopwave.read_loop_waves(CASES / name, loopwave.LOOP_COLUMNS)
    return as_roles(*with_lock_waves(t, {loopwave.LOOP_COLUMNS[role]: v for role, v in waves.items()}))


def test_swapped_ref_and_fb_columns_fail():
    with pytest.raises(MeasureError, match="ref"):
        figures_of(*committed("wave_swapped.txt"))
    t, waves = run()
    with pytest.raises(MeasureError, match="ref"):
        figures_of(t, dict(waves, ref=waves["fb"], fb=waves["ref"]))


def test_fb_that_copies_ref_fails():
    t, waves = run()
    with pytest.raises(MeasureError, match="copy of ref"):
        figures_of(t, dict(waves, fb=waves["ref"].copy()))


def test_reference_at_the_wrong_rate_fails():
    t, waves = run()
    with pytest.raises(MeasureError, match="periodic"):
        loopwave.loop_figures(t, waves, FREF * 1.002, KV, T_PRESET, VDD, N)   # 0.2 % off: the wrong fref


def test_missing_column_and_garbled_row_fail():
    with pytest.raises(MeasureError, match="v\\(acq\\)"):
        loopwave.read_loop_waves(CASES / "wave_missing_column.txt")
    with pytest.raises(MeasureError, match="not a number"):
        loopwave.read_loop_waves(CASES / "wave_garbled.txt", loopwave.LOOP_COLUMNS)
    with pytest.raises(MeasureError, match="v\\(locked\\)"):
        loopwave.read_loop_waves(CASES / "wave_locked.txt")        # the bench's file must carry the pin
    t, waves = run()
    del waves["ivdd"]
    with pytest.raises(MeasureError, match="ivdd"):
        figures_of(t, waves)


def test_power_is_over_whole_reference_periods_at_the_end():
    errors, t_switch = cases.default_errors(CYCLES)
    t, named = cases.loop_run(n_cycles=CYCLES, errors=errors, t_switch=t_switch)
    bt, bv = cases._triangle(t[-1], FREF, 1e-3, 0.37e-9)        # a current ripple at fref: 2 mA fundamental
    named["i(vdd)"] = named["i(vdd)"] + 2 * np.interp(t, bt, bv)
    figures, extras = figures_of(*as_roles(*with_lock_waves(t, named)))
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-9)   # whole periods: the ripple counts zero
    p0, p1 = extras["windows"]["power"]
    assert p0 > 300e-9                                             # not the first 100 ns (18 mW there)
    assert loopwave.power_window(1e-6, FREF) == pytest.approx((1e-6 - 16 / FREF, 1e-6), rel=1e-12)
    with pytest.raises(MeasureError):
        loopwave.power_window(1e-6, FREF, periods=2.5)


def test_windows_end_at_t_stop():
    t, waves = run()
    stop = t[-1] - 3 / FREF
    figures, extras = figures_of(t, waves, t_stop=stop)
    assert figures["locked"] == 1
    assert extras["windows"]["power"][1] == pytest.approx(stop, rel=1e-12)
    assert extras["windows"]["spur"][1] == pytest.approx(stop, rel=1e-12)
    assert extras["windows"]["lock"][1] == pytest.approx(stop, rel=1e-12)
    assert extras["times"][-1] + 0.5 / FREF <= stop
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-6)


def test_acquisition_gear_to_the_end_reads_unlocked_and_prints_no_gated_figure():
    figures, extras = figures_of(*run(acq_falls=False))
    assert figures == {"locked": 0}
    assert "tracking gear" in extras["reasons"]["not locked"]
    assert "never changed" in extras["reasons"][loopwave.KICK_FIGURES]
    assert "not locked" in extras["reasons"][GATED]


def test_error_still_ramping_at_the_end_reads_unlocked():
    errors, t_switch = cases.default_errors(CYCLES)
    errors[-20:] = 17 * PS + np.arange(20) * PS            # 17 to 36 ps over the last 20 cycles
    figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
    assert figures["locked"] == 0 and "drift" in extras["reasons"]["not locked"]
    assert "static_phase_error_ps" not in figures and "power_mw" not in figures
    assert "ref_spur_dbc" not in figures and "ref_spur_half_dbc" not in figures


def test_unsettled_acquisition_at_the_switch_gives_no_kick():
    n = CYCLES
    errors, t_switch = cases.default_errors(n, residue=0)
    ref = cases.TD + np.arange(n) / FREF
    k_switch = int(np.searchsorted(ref, t_switch))
    residue = -49 * PS * np.exp(-(ref - ref[k_switch]) / 40e-9)     # still falling at the switch
    errors = errors + np.where(np.arange(n) < k_switch, residue, residue[k_switch] * np.exp(-np.arange(n) / 1e9))
    figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
    assert "gear_kick_ps" not in figures and "gear_step_ps" not in figures
    assert "not settled" in extras["reasons"][loopwave.KICK_FIGURES]


def test_kick_and_step_either_sign():
    errors, t_switch = cases.default_errors(CYCLES)
    settled = errors.copy()
    after = np.arange(CYCLES) >= int(np.searchsorted(cases.TD + np.arange(CYCLES) / FREF, t_switch))
    mirrored = np.where(after, -settled, settled)
    for e, sign in ((settled, +1), (mirrored, -1)):
        figures, extras = figures_of(*run(errors=e, t_switch=t_switch))
        assert figures["locked"] == 1
        assert figures["gear_kick_ps"] == pytest.approx(22, rel=5e-4)
        assert figures["gear_step_ps"] == pytest.approx(17 * sign, rel=5e-4)
        assert figures["static_phase_error_ps"] == pytest.approx(17, rel=5e-4)
        # the magnitude is the figure; the signed value (the standby deck's relock target) keeps the sign
        assert extras["static_error_s"] == pytest.approx(17 * PS * sign, rel=5e-4)


def test_cycle_slip_and_other_rates_fail():
    with pytest.raises(MeasureError, match="cycle slip"):
        figures_of(*run(drop_fb=(30,)))                       # one fb edge missing after t_start
    with pytest.raises(MeasureError, match="cycle slip"):
        figures_of(*run(drop_fb=(106, 107, 108, 109)))        # the divider stops before the end
    for rate in (1.25, 2.0):
        with pytest.raises(MeasureError):
            figures_of(*run(fb_rate=rate))


def test_reference_edges_choice():
    ref = 1e-9 + np.arange(20) / FREF
    fb = ref[3:] + 5e-12                                  # the divider starts at the 4th edge
    chosen = loopwave.reference_edges(ref, fb, FREF, t_start=2e-9, t_end=ref[-1] + 0.4 / FREF)
    assert chosen[0] == ref[3]                            # not before the divider's first edge
    assert chosen[-1] == ref[-2]                          # the last interval would end after t_end
    chosen = loopwave.reference_edges(ref, fb, FREF, t_start=ref[8], t_end=ref[-1] + 0.5 / FREF)
    assert chosen[0] == ref[8] and chosen[-1] == ref[-1]


def test_acq_low_cycles_and_gear_change():
    t = np.array([0.0, 1.0, 2.0, 2.1, 5.0, 5.1, 8.0, 10.0])
    acq = np.array([1.8, 1.8, 1.8, 0.0, 0.0, 1.8, 0.0, 0.0])      # falls at 2.05, rises at 5.05, falls at 6.55
    low = loopwave.acq_low_cycles(t, acq, 0.9, [0.0, 3.0, 4.0, 5.0, 7.0], t_end=10.0)
    np.testing.assert_array_equal(low, [False, True, True, False, True])   # [5, 7] holds the high at 5.1
    low = loopwave.acq_low_cycles(t, acq, 0.9, [3.0, 4.0, 5.02], t_end=5.04)
    np.testing.assert_array_equal(low, [True, True, True])                # 5.02..5.04: still below 0.9
    t_switch, falls, rises = loopwave.gear_change(t, acq, 0.9, t_start=0.5)
    assert t_switch == pytest.approx(2.05, rel=1e-12)
    assert loopwave.gear_change(t, acq, 0.9, t_start=3.0)[0] == pytest.approx(6.55, rel=1e-12)
    assert loopwave.gear_change(t, acq, 0.9, t_start=7.0)[0] is None
    np.testing.assert_allclose(falls, [2.05, 5.1 + 0.5 * 2.9], rtol=1e-12)
    np.testing.assert_allclose(rises, [5.05], rtol=1e-12)


def test_acq_low_cycles_read_the_cycle_ends():
    """A cycle's ends count, interpolated, with no sample inside it: acq rising from 0 at 4 to 1.8 at 8
    crosses 0.9 at 6; the cycle [4.5, 5.9] is low, [4.5, 6.1] is not, nor is [6.1, 7] (its start is
    high); a sample exactly at a cycle's end counts for both cycles that share it; the last cycle ends at
    t_end, not at the last edge."""
    t = np.array([0.0, 4.0, 8.0, 9.0, 10.0])
    acq = np.array([0.0, 0.0, 1.8, 0.0, 0.0])
    np.testing.assert_array_equal(loopwave.acq_low_cycles(t, acq, 0.9, [4.5], t_end=5.9), [True])
    np.testing.assert_array_equal(loopwave.acq_low_cycles(t, acq, 0.9, [4.5], t_end=6.1), [False])
    np.testing.assert_array_equal(loopwave.acq_low_cycles(t, acq, 0.9, [4.5, 6.1], t_end=7.0), [False, False])
    np.testing.assert_array_equal(loopwave.acq_low_cycles(t, acq, 0.9, [7.0, 8.0], t_end=8.5), [False, False])
    np.testing.assert_array_equal(loopwave.acq_low_cycles(t, acq, 0.9, [9.5, 9.8], t_end=10.0), [True, True])
    np.testing.assert_array_equal(loopwave.acq_low_cycles(t, acq, 0.9, [0.5, 1.0], t_end=7.0), [True, False])
    # the pin, the other way up: high throughout, ends included
    pin = 1.8 - acq
    np.testing.assert_array_equal(loopwave.pin_high_cycles(t, pin, 0.9, [0.5, 1.0, 4.5], t_end=5.9),
                                  [True, True, True])
    np.testing.assert_array_equal(loopwave.pin_high_cycles(t, pin, 0.9, [0.5, 1.0, 4.5], t_end=6.1),
                                  [True, True, False])
    for bad in (([0.5, 0.2], 5.0), ([-1.0], 5.0), ([0.5], 11.0)):
        with pytest.raises(MeasureError):
            loopwave.acq_low_cycles(t, acq, 0.9, *bad)


def test_note_lines_are_not_read_as_figures():
    for waves in (run(acq_falls=False), run()):
        _, extras = figures_of(*waves)
        lines = loopwave.note_lines(extras)
        assert lines and all(line.startswith("note: ") for line in lines)
        assert any("lock over the last 38 cycles" in line for line in lines)
        assert spice.values("\n".join(lines)) == {}


def test_lock_transient_plot_uses_the_same_edges(tmp_path):
    from dilaro import plots
    (tmp_path / "loop_waves.txt").write_text((CASES / "wave_locked.txt").read_text())
    plots.lock_transient(tmp_path, tmp_path / "lock.png", "synthetic")
    assert (tmp_path / "lock.png").stat().st_size > 1000
    (tmp_path / "loop_waves.txt").write_text((CASES / "wave_swapped.txt").read_text())
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "bad.png", "swapped")


def test_a_return_to_acquisition_is_noted():
    errors, t_switch = cases.default_errors(CYCLES)
    t, named = cases.loop_run(n_cycles=CYCLES, errors=errors, t_switch=t_switch)
    named["v(acq)"] = np.interp(t, [0, t_switch - 25e-12, t_switch + 25e-12, 250e-9, 250.05e-9, 260e-9, 260.05e-9],
                                [VDD, VDD, 0, 0, VDD, VDD, 0])
    figures, extras = figures_of(*as_roles(*with_lock_waves(t, named)))
    assert "fell 2 time(s) and rose 1" in extras["reasons"]["gear changes"]
    assert extras["t_switch"] == pytest.approx(t_switch, rel=1e-6)       # the kick is the first change's
    assert figures["locked"] == 1                                        # tracking again over the last 38


def test_rail_time_counts_cycles_past_the_window():
    """A control line at 1.6 V (vdd 1.8) for 5 of 20 cycles, then at 0.2 V for 2 cycles: 7 cycles out,
    5 in the longest run; inside the window: none; a factor of 2 in the period doubles the time."""
    from dilaro.loopwave import rail_time
    period = 6.4e-9
    edges = np.arange(21) * period
    t = np.linspace(0, 20 * period, 20001)
    v = np.full_like(t, 0.9)
    v[(t >= 3 * period) & (t < 8 * period)] = 1.6
    v[(t >= 12 * period) & (t < 14 * period)] = 0.2
    total, longest = rail_time(t, v, 1.8, edges)
    assert total == pytest.approx(7 * period, rel=0.02)
    assert longest == pytest.approx(5 * period, rel=0.02)
    assert rail_time(t, np.full_like(t, 0.9), 1.8, edges) == (0.0, 0.0)
    total2, _ = rail_time(t * 2, v, 1.8, edges * 2)
    assert total2 == pytest.approx(2 * total, rel=1e-6)
    with pytest.raises(MeasureError):
        rail_time(t, v, 1.8, edges[:1])


# ---- the static error's history: a crest is not a settled lock -----------------------------------

def wander(period=1.6e-6, amplitude=4 * PS):
    """The default errors (settled at 17 ps) with a slow wander +-amplitude about them from the end of the
    gear step (12 cycles after the switch), its crest in the middle of the lock window (the last 38
    cycles): over those 243 ns the crest fits a flat line within 0.5 ps, as a settled lock does."""
    def change(ref, e):
        t_crest = ref[-19]
        late = ref >= ref[0] + 0.24e-6
        return np.where(late, e + amplitude * np.cos(2 * math.pi * (ref - t_crest) / period), e)
    return errors_with(change)


def test_a_wander_whose_crest_lies_in_the_lock_window_reads_no_static_error():
    errors, t_switch = wander()
    figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
    # the lock rule itself reads it locked (its line flat, every error within 0.8 ps of it) ...
    assert figures["locked"] == 1
    assert abs(extras["lock"].drift) < 0.3 * PS and extras["lock"].spread < 0.8 * PS
    # ... and the last 10 errors sit on the crest, 3.7 ps above the wander's 17 ps mean
    assert np.mean(errors[-10:]) == pytest.approx(20.7 * PS, rel=0.01)
    # the history before the lock window lies below it: no static error is read off the crest
    assert "static_phase_error_ps" not in figures and extras["static_error_s"] is None
    assert "crest" in extras["reasons"]["static_phase_error_ps"]
    assert extras["history_offset_s"] < -0.8 * PS
    # the wander ten times smaller (+-0.4 ps): within the spread, read as settled, at 17.4 ps
    errors, t_switch = wander(amplitude=0.4 * PS)
    figures, extras = figures_of(*run(errors=errors, t_switch=t_switch))
    assert figures["locked"] == 1 and figures["static_phase_error_ps"] == pytest.approx(17.4, rel=3e-3)


@pytest.mark.parametrize("tau", [80e-9, 270e-9, 485e-9, 740e-9])
def test_a_settling_tail_history_is_accepted_and_its_reverse_is_not(tau):
    """static_history on a tail e = 17 ps + A exp(-t / tau) whose window moves 0.9 ps: the history's offset
    is what a tail leaves (R = 1.2 .. 7.7 times the drift, against it): ok. The same history on the
    other side of the window (the errors coming back: a crest's) is not."""
    cycles = 38
    t = np.arange(2 * cycles) / FREF
    x = np.exp(-(t - t[cycles]) / tau)
    a = 0.9 * PS / (x[cycles] - x[-1])
    e = 17 * PS + a * x
    _, b, _ = measure.line_fit(t[cycles:], e[cycles:])
    drift = b * (t[-1] - t[cycles])
    ok, why, offset = loopwave.static_history(t, e, cycles, drift)
    assert ok and why == "" and offset * drift < 0
    back = e.copy()
    back[:cycles] = 2 * e[cycles:].mean() - e[:cycles]
    ok, why, _ = loopwave.static_history(t, back, cycles, drift)
    assert not ok and "crest" in why
    # too little history (the gear changed just before the window): it can't be judged, so not ok
    ok, why, _ = loopwave.static_history(t, e, cycles, drift, t_switch=t[cycles - 5])
    assert not ok and "10 are needed" in why
