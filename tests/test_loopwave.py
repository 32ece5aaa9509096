"""The loop bench's reading of its waveforms (dilaro.loopwave), on synthetic runs with known answers.

The files tests/cases/wave_*.txt and the in-memory variants come from tests/cases/make_wave_cases.py
(its text gives every wave and the answers): an ideal reference, a divider output whose phase error
settles, changes gear at 157.815 ns with a 17 ps step and 5 ps of overshoot, and stays at 17 ps; a
control line with 1 mV at fref and 0.25 mV at fref/2; a supply of 18 mW for 100 ns, then 9 mW.
"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dilaro import loopwave, spice
from dilaro.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("make_wave_cases", CASES / "make_wave_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

FREF, KV, VDD, PS = cases.FREF, cases.KV, cases.VDD, 1e-12
T_PRESET = cases.T_PRESET_END


def figures_of(t, waves, **kw):
    return loopwave.loop_figures(t, waves, FREF, KV, T_PRESET, VDD, **kw)


def as_roles(t, named):
    return t, {role: named[name] for role, name in loopwave.LOOP_COLUMNS.items() if name in named}


def test_locked_run_known_answers():
    t, waves = loopwave.read_loop_waves(CASES / "wave_locked.txt")
    figures, extras = figures_of(t, waves)
    assert figures["locked"] == 1 and extras["reasons"] == {}
    assert figures["gear_kick_ps"] == pytest.approx(22, abs=0.01)
    assert figures["gear_step_ps"] == pytest.approx(17, abs=0.01)
    assert figures["static_phase_error_ps"] == pytest.approx(17, abs=0.01)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(KV * 1e-3 / (2 * FREF)), abs=0.02)
    assert figures["ref_spur_half_dbc"] == pytest.approx(20 * math.log10(KV * 0.25e-3 / FREF), abs=0.02)
    assert figures["power_mw"] == pytest.approx(9.0, abs=1e-6)       # the last 16 periods, not the first 100 ns
    assert extras["t_switch"] == pytest.approx(157.815e-9, abs=1e-15)   # half a period before edge 25
    assert extras["times"][0] >= cases.T_START
    np.testing.assert_allclose(extras["errors"][-20:], 17 * PS, atol=0.01 * PS)
    assert extras["windows"]["power"][1] == pytest.approx(t[-1])
    assert extras["windows"]["power"][1] - extras["windows"]["power"][0] == pytest.approx(16 / FREF)
    assert extras["windows"]["kick"][0] > extras["t_switch"]


def test_swapped_ref_and_fb_columns_fail():
    t, waves = loopwave.read_loop_waves(CASES / "wave_swapped.txt")
    with pytest.raises(MeasureError, match="ref"):
        figures_of(t, waves)
    t, waves = loopwave.read_loop_waves(CASES / "wave_locked.txt")
    swapped = dict(waves, ref=waves["fb"], fb=waves["ref"])
    with pytest.raises(MeasureError, match="ref"):
        figures_of(t, swapped)


def test_fb_that_copies_ref_fails():
    t, waves = loopwave.read_loop_waves(CASES / "wave_locked.txt")
    with pytest.raises(MeasureError, match="copy of ref"):
        figures_of(t, dict(waves, fb=waves["ref"].copy()))


def test_reference_at_the_wrong_rate_fails():
    t, named = cases.loop_run()
    t, waves = as_roles(t, named)
    with pytest.raises(MeasureError, match="periodic"):
        loopwave.loop_figures(t, waves, FREF * 1.002, KV, T_PRESET, VDD)   # 0.2 % off: the wrong fref


def test_missing_column_and_garbled_row_fail():
    with pytest.raises(MeasureError, match="v\\(acq\\)"):
        loopwave.read_loop_waves(CASES / "wave_missing_column.txt")
    with pytest.raises(MeasureError, match="not a number"):
        loopwave.read_loop_waves(CASES / "wave_garbled.txt")
    t, waves = loopwave.read_loop_waves(CASES / "wave_locked.txt")
    del waves["ivdd"]
    with pytest.raises(MeasureError, match="ivdd"):
        figures_of(t, waves)


def test_power_is_over_whole_reference_periods_at_the_end():
    t, named = cases.loop_run()
    bt, bv = cases._triangle(t[-1], FREF, 1e-3, 0.37e-9)        # a current ripple at fref: 2 mA fundamental
    named["i(vdd)"] = named["i(vdd)"] + 2 * np.interp(t, bt, bv)
    figures, extras = figures_of(*as_roles(t, named))
    assert figures["power_mw"] == pytest.approx(9.0, abs=1e-9)   # whole periods: the ripple counts zero
    p0, p1 = extras["windows"]["power"]
    assert p0 > 300e-9                                             # not the first 100 ns (18 mW there)
    assert loopwave.power_window(1e-6, FREF) == pytest.approx((1e-6 - 16 / FREF, 1e-6))
    with pytest.raises(MeasureError):
        loopwave.power_window(1e-6, FREF, periods=2.5)


def test_windows_end_at_t_stop():
    t, named = cases.loop_run()
    stop = t[-1] - 3 / FREF
    figures, extras = figures_of(*as_roles(t, named), t_stop=stop)
    assert extras["windows"]["power"][1] == pytest.approx(stop)
    assert extras["windows"]["spur"][1] == pytest.approx(stop)
    assert extras["times"][-1] + 0.5 / FREF <= stop
    assert figures["power_mw"] == pytest.approx(9.0, abs=1e-6)


def test_acquisition_gear_to_the_end_reads_unlocked_and_prints_no_gated_figure():
    t, named = cases.loop_run(acq_falls=False)
    figures, extras = figures_of(*as_roles(t, named))
    assert figures == {"locked": 0}
    assert "tracking gear" in extras["reasons"]["not locked"]
    assert "never changed" in extras["reasons"]["gear_kick_ps, gear_step_ps"]
    assert "not locked" in extras["reasons"]["static_phase_error_ps, ref_spur_dbc, ref_spur_half_dbc, power_mw"]


def test_error_still_ramping_at_the_end_reads_unlocked():
    errors, t_switch = cases.default_errors(70)
    errors[-20:] = 17 * PS + np.arange(20) * PS            # 17 to 36 ps over the last 20 cycles
    t, named = cases.loop_run(errors=errors, t_switch=t_switch)
    figures, extras = figures_of(*as_roles(t, named))
    assert figures["locked"] == 0 and "settled" in extras["reasons"]["not locked"]
    assert "static_phase_error_ps" not in figures and "power_mw" not in figures
    assert "ref_spur_dbc" not in figures and "ref_spur_half_dbc" not in figures


def test_unsettled_acquisition_at_the_switch_gives_no_kick():
    n = 70
    errors, t_switch = cases.default_errors(n, residue=0)
    ref = cases.TD + np.arange(n) / FREF
    k_switch = int(np.searchsorted(ref, t_switch))
    residue = -49 * PS * np.exp(-(ref - ref[k_switch]) / 40e-9)     # still falling at the switch
    errors = errors + np.where(np.arange(n) < k_switch, residue, residue[k_switch] * np.exp(-np.arange(n) / 1e9))
    t, named = cases.loop_run(errors=errors, t_switch=t_switch)
    figures, extras = figures_of(*as_roles(t, named))
    assert "gear_kick_ps" not in figures and "gear_step_ps" not in figures
    assert "not settled" in extras["reasons"]["gear_kick_ps, gear_step_ps"]


def test_kick_and_step_either_sign():
    errors, t_switch = cases.default_errors(70)
    settled = errors.copy()
    after = np.arange(70) >= int(np.searchsorted(cases.TD + np.arange(70) / FREF, t_switch))
    mirrored = np.where(after, -settled, settled)
    for e, sign in ((settled, +1), (mirrored, -1)):
        t, named = cases.loop_run(errors=e, t_switch=t_switch)
        figures, _ = figures_of(*as_roles(t, named))
        assert figures["gear_kick_ps"] == pytest.approx(22, abs=0.01)
        assert figures["gear_step_ps"] == pytest.approx(17 * sign, abs=0.01)
        assert figures["static_phase_error_ps"] == pytest.approx(17, abs=0.01)


def test_cycle_slip_and_other_rates_fail():
    with pytest.raises(MeasureError, match="cycle slip"):
        figures_of(*as_roles(*cases.loop_run(drop_fb=(30,))))       # one fb edge missing after t_start
    with pytest.raises(MeasureError, match="cycle slip"):
        figures_of(*as_roles(*cases.loop_run(drop_fb=(66, 67, 68, 69))))   # the divider stops before the end
    for rate in (1.25, 2.0):
        with pytest.raises(MeasureError):
            figures_of(*as_roles(*cases.loop_run(fb_rate=rate)))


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
    np.testing.assert_array_equal(low, [False, True, True, False, True])   # [5, 7) holds the high at 5.1
    low = loopwave.acq_low_cycles(t, acq, 0.9, [3.0, 4.0, 5.02], t_end=5.04)
    np.testing.assert_array_equal(low, [True, True, True])                # 5.02..5.04: still below 0.9
    t_switch, falls, rises = loopwave.gear_change(t, acq, 0.9, t_start=0.5)
    assert t_switch == pytest.approx(2.05)
    assert loopwave.gear_change(t, acq, 0.9, t_start=3.0)[0] == pytest.approx(6.55)
    assert loopwave.gear_change(t, acq, 0.9, t_start=7.0)[0] is None
    np.testing.assert_allclose(falls, [2.05, 5.1 + 0.5 * 2.9])
    np.testing.assert_allclose(rises, [5.05])


def test_note_lines_are_not_read_as_figures():
    t, named = cases.loop_run(acq_falls=False)
    _, extras = figures_of(*as_roles(t, named))
    lines = loopwave.note_lines(extras)
    assert lines and all(line.startswith("note: ") for line in lines)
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
    t, named = cases.loop_run()
    _, t_switch = cases.default_errors(70)
    named["v(acq)"] = np.interp(t, [0, t_switch - 25e-12, t_switch + 25e-12, 250e-9, 250.05e-9, 260e-9, 260.05e-9],
                                [VDD, VDD, 0, 0, VDD, VDD, 0])
    figures, extras = figures_of(*as_roles(t, named))
    assert "fell 2 time(s) and rose 1" in extras["reasons"]["gear changes"]
    assert extras["t_switch"] == pytest.approx(t_switch, abs=1e-14)      # the kick is the first change's
    assert figures["locked"] == 1                                        # tracking again over the last 20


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
