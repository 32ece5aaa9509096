"""Known-answer tests of the loop bench's measurements (dilaro.measure).

Every waveform here is made in the test, sampled at uneven, seeded-random times as ngspice's
variable step samples, with a known answer; tolerances are far tighter than a factor of 2.
"""

import math

import numpy as np
import pytest

from dilaro.measure import (MeasureError, cycle_means, gear_kick, locked, mean_power,
                            phase_errors, read_wrdata, ref_spur_dbc, rising_edges,
                            static_phase_error)

TREF = 6.4e-9
FREF = 1 / TREF          # 156.25 MHz
KV = 150e6               # Hz/V
PS = 1e-12


def uneven_times(t_end, h_min, h_max, seed=1):
    """Strictly increasing sample times from 0 to t_end, steps drawn from [h_min, h_max]."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(h_min, h_max, int(1.2 * t_end / ((h_min + h_max) / 2)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def clock(t, rises, high=TREF / 2, tau=5 * PS, vdd=1.8):
    """A clock whose rising edges cross vdd/2 at `rises`, each high for `high`, with tanh edges."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.tanh((t - r) / tau) - np.tanh((t - r - high) / tau)
    return vdd / 2 * v


def edge_errors(offset, seed=1):
    """Reference and feedback clocks sampled unevenly, fb shifted by offset: (times, errors)."""
    ref = 1e-9 + TREF * np.arange(30)
    t = uneven_times(ref[-1] + TREF, 0.5 * PS, 4 * PS, seed)
    r = rising_edges(t, clock(t, ref), 0.9)
    f = rising_edges(t, clock(t, ref + offset), 0.9)
    return phase_errors(r, f)


# ---- phase error -----------------------------------------------------------------------------

def test_phase_error_fb_late_is_plus_37ps():
    times, err = edge_errors(+37 * PS)
    assert len(err) == 30
    np.testing.assert_allclose(times, 1e-9 + TREF * np.arange(30), atol=0.2 * PS)
    np.testing.assert_allclose(err, 37 * PS, atol=0.2 * PS)   # 74 ps or 18.5 ps would fail


def test_phase_error_fb_early_is_minus_37ps():
    _, err = edge_errors(-37 * PS, seed=2)
    np.testing.assert_allclose(err, -37 * PS, atol=0.2 * PS)


def test_phase_error_swapped_arguments_flip_sign():
    ref = 1e-9 + TREF * np.arange(10)
    _, err = phase_errors(ref + 37 * PS, ref)
    np.testing.assert_allclose(err, -37 * PS, atol=1e-15)


def test_phase_error_picks_nearest_fb_edge_of_several():
    ref = 1e-9 + TREF * np.arange(10)
    fb = np.sort(np.concatenate((ref + 37 * PS, ref + 37 * PS + TREF / 2)))   # a train at twice the rate
    _, err = phase_errors(ref, fb)
    np.testing.assert_allclose(err, 37 * PS, atol=1e-15)


def test_phase_error_without_fb_edge_within_half_period_fails():
    ref = 1e-9 + TREF * np.arange(10)
    fb = np.delete(ref + 37 * PS, 5)          # a missing feedback edge (a slipped cycle)
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


def test_static_phase_error_takes_the_last_part():
    steps = np.concatenate((np.zeros(40), np.full(20, 20 * PS)))
    assert static_phase_error(steps) == pytest.approx(20 * PS, abs=1e-15)
    assert static_phase_error(steps[::-1]) == pytest.approx(0, abs=1e-15)
    assert static_phase_error(steps, last=40) == pytest.approx(10 * PS, abs=1e-15)
    assert static_phase_error(-steps) == pytest.approx(-20 * PS, abs=1e-15)   # signed
    with pytest.raises(MeasureError):
        static_phase_error(steps[:19])


# ---- edges -----------------------------------------------------------------------------------

def test_rising_edges_of_a_sine_are_the_upward_crossings():
    f = 1e9
    t = uneven_times(5.2e-9, 2 * PS, 8 * PS, seed=3)
    v = np.sin(2 * math.pi * f * t)
    # level 0.5: upward at (1/12 + k)/f, downward at (5/12 + k)/f
    np.testing.assert_allclose(rising_edges(t, v, 0.5), (1 / 12 + np.arange(6)) / f, atol=0.2 * PS)
    np.testing.assert_allclose(rising_edges(t, -v, 0.5), (7 / 12 + np.arange(5)) / f, atol=0.2 * PS)


def test_rising_edges_on_a_sample_exactly_at_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(rising_edges(t, v, 0.5), [1.0])


# ---- lock ------------------------------------------------------------------------------------

def settled(n=40, seed=4):
    rng = np.random.default_rng(seed)
    errors = 5 * PS + rng.uniform(-2, 2, n) * PS
    vc = 0.9 + rng.uniform(-0.1e-3, 0.1e-3, n)
    return errors, vc


def test_locked_settled_train_gives_1():
    errors, vc = settled()
    assert locked(errors, vc, KV) == 1


def test_locked_outlier_of_15ps_in_last_20_gives_0():
    errors, vc = settled()
    errors[-7] += 15 * PS
    assert locked(errors, vc, KV) == 0
    early, _ = settled()
    early[-25] += 15 * PS                   # before the last 20: doesn't count
    assert locked(early, vc, KV) == 1


def test_locked_ramping_control_voltage_gives_0():
    errors, vc = settled()
    ramp = vc + 1e-3 * np.arange(len(vc))   # 19 mV over the last 20 cycles: 2.85 MHz at 150 MHz/V
    assert locked(errors, ramp, KV) == 0
    assert locked(errors, ramp, KV, drift_hz=3e6) == 1


def test_locked_too_few_values_fails():
    errors, vc = settled(n=19)
    with pytest.raises(MeasureError):
        locked(errors, vc, KV)


def test_cycle_means_known_answers():
    t = uneven_times(10e-9, 5 * PS, 30 * PS, seed=5)
    edges = np.array([1.003e-9, 2.9e-9, 4.21e-9, 8.0e-9])
    ramp = 0.2 + 3e7 * t                     # linear: the mean is the value at the midpoint
    np.testing.assert_allclose(cycle_means(t, ramp, edges),
                               0.2 + 3e7 * (edges[1:] + edges[:-1]) / 2, rtol=1e-12)
    square = np.where((t % 2e-9) < 0.6e-9, 1.0, 0.0)   # 30% duty, 2 ns period
    np.testing.assert_allclose(cycle_means(t, square, [1e-9, 3e-9, 5e-9]), 0.3, atol=0.02)
    with pytest.raises(MeasureError):
        cycle_means(t, ramp, [1e-9, 11e-9])   # an edge beyond the run


# ---- gear change -----------------------------------------------------------------------------

def kick_train(after):
    """30 errors of 100 ps (acquisition), then 10 of 5 ps, then 5 ps + `after`; switch at index 40."""
    e = np.concatenate((np.full(30, 100 * PS), np.full(10, 5 * PS), 5 * PS + np.asarray(after)))
    return TREF * np.arange(len(e)), e, 40 * TREF - TREF / 2


def test_gear_kick_of_a_12ps_bump_is_12ps():
    bump = np.array([0, 4, 8, 12, 8, 4, 0, 0, 0, 0]) * PS
    assert gear_kick(*kick_train(bump)) == pytest.approx(12 * PS, abs=1e-15)
    assert gear_kick(*kick_train(-bump)) == pytest.approx(12 * PS, abs=1e-15)


def test_gear_kick_picks_the_worst_in_either_order():
    for after in ([5, -12], [-12, 5], [12, -5], [-5, 12]):
        bump = np.array(after + [0] * 8) * PS
        assert gear_kick(*kick_train(bump)) == pytest.approx(12 * PS, abs=1e-15), after


def test_gear_kick_too_few_errors_on_a_side_fails():
    t, e, ts = kick_train(np.zeros(10))
    with pytest.raises(MeasureError):
        gear_kick(t, e, t[5])                # 5 before
    with pytest.raises(MeasureError):
        gear_kick(t, e, t[-5])               # 5 after


# ---- reference spur --------------------------------------------------------------------------

def ripple(amps, periods=20, seed=6):
    """0.9 V plus A_k cos(2 pi k fref t + phase) for k = 1, 2, 3, sampled unevenly."""
    t = uneven_times(periods * TREF, 10 * PS, 80 * PS, seed)
    v = 0.9 + sum(a * np.cos(2 * math.pi * k * FREF * t + 0.3 * k) for k, a in enumerate(amps, 1))
    return t, v


def test_ref_spur_of_1mV_at_150MHz_per_V_is_minus_66_4_dBc():
    expected = 20 * math.log10(KV * 1e-3 / (2 * FREF))       # -66.38 dBc
    spur = ref_spur_dbc(*ripple([1e-3]), FREF, KV)
    assert spur.dbc == pytest.approx(expected, abs=0.02)
    assert spur.amplitudes_v[0] == pytest.approx(1e-3, rel=1e-3)


def test_ref_spur_doubling_the_ripple_adds_6_02_dB():
    one = ref_spur_dbc(*ripple([1e-3]), FREF, KV).dbc
    two = ref_spur_dbc(*ripple([2e-3]), FREF, KV).dbc
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.01)


def test_ref_spur_ripple_at_2fref_alone_is_not_an_fref_spur():
    spur = ref_spur_dbc(*ripple([0, 1e-3]), FREF, KV)
    assert spur.dbc < -140
    assert spur.harmonics_dbc[1] == pytest.approx(20 * math.log10(KV * 1e-3 / (4 * FREF)), abs=0.02)


def test_ref_spur_is_taken_over_the_last_periods():
    t = uneven_times(40 * TREF, 10 * PS, 80 * PS, seed=8)
    a = np.where(t < 24 * TREF, 5e-3, 1e-3)          # 5 mV while settling, 1 mV in the last 16
    v = 0.9 + a * np.sin(2 * math.pi * FREF * t)      # continuous where the amplitude changes
    spur = ref_spur_dbc(t, v, FREF, KV, periods=16)
    assert spur.dbc == pytest.approx(20 * math.log10(KV * 1e-3 / (2 * FREF)), abs=0.05)


def test_ref_spur_window_longer_than_run_fails():
    with pytest.raises(MeasureError):
        ref_spur_dbc(*ripple([1e-3], periods=10), FREF, KV, periods=16)


# ---- power -----------------------------------------------------------------------------------

def test_mean_power_known_answers():
    t = np.union1d(uneven_times(10e-9, 5 * PS, 40 * PS, seed=7), [5e-9 - 1e-15, 5e-9])
    i_vdd = np.where(t < 5e-9, -5e-3, -15e-3)        # ngspice i(Vdd): negative while delivering
    i_vdd = i_vdd + 1e-3 * np.sin(2 * math.pi * 1e9 * t)   # whole periods in each window below
    assert mean_power(t, i_vdd, 1.8, 3e-9, 7e-9) == pytest.approx(18e-3, rel=1e-4)
    assert mean_power(t, i_vdd, 1.8, 0, 4e-9) == pytest.approx(9e-3, rel=1e-4)
    assert mean_power(t, -i_vdd, 1.8, 0, 4e-9) == pytest.approx(-9e-3, rel=1e-4)   # signed
    assert mean_power(t, i_vdd, np.full_like(t, 1.71), 0, 4e-9) == pytest.approx(8.55e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        mean_power(t, i_vdd, 1.8, 5e-9, 12e-9)


# ---- reading wrdata --------------------------------------------------------------------------

# The layout of ngspice's wrdata with wr_singlescale and wr_vecnames: a padded header of
# lower-case vector names, then rows of numbers with a leading space.
GOOD = (" time            v(ref)          v(fb)           i(vdd)          \n"
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 -1.80000000e-03 \n"
        " 1.00000000e-13  1.80000000e-02  1.70000000e+00 -1.90000000e-03 \n"
        " 3.00000000e-13  3.60000000e-02  1.60000000e+00 -2.00000000e-03 \n")


def test_read_wrdata_reads_named_columns(tmp_path):
    p = tmp_path / "good.txt"
    p.write_text(GOOD)
    t, (fb, i) = read_wrdata(p, ["v(fb)", "I(Vdd)"])
    np.testing.assert_array_equal(t, [0, 1e-13, 3e-13])
    np.testing.assert_array_equal(fb, [1.8, 1.7, 1.6])
    np.testing.assert_array_equal(i, [-1.8e-3, -1.9e-3, -2e-3])


BAD = {
    "garbled_row": GOOD.replace("1.70000000e+00", "1.7000x000e+00"),
    "short_row": GOOD.replace(" -1.90000000e-03", ""),
    "long_row": GOOD.replace("-1.90000000e-03", "-1.90000000e-03 7"),
    "nan": GOOD.replace("1.70000000e+00", "nan"),
    "header_only": GOOD.splitlines(keepends=True)[0],
    "one_row": "".join(GOOD.splitlines(keepends=True)[:2]),
    "time_not_increasing": GOOD.replace("3.00000000e-13", "1.00000000e-13"),
    "no_time_column": GOOD.replace(" time ", " freq "),
    "empty": "",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_read_wrdata_bad_file_fails(tmp_path, case):
    p = tmp_path / f"{case}.txt"
    p.write_text(BAD[case])
    with pytest.raises(MeasureError):
        read_wrdata(p, ["v(fb)"])


def test_read_wrdata_missing_file_or_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(fb)"])
    p = tmp_path / "good.txt"
    p.write_text(GOOD)
    with pytest.raises(MeasureError):
        read_wrdata(p, ["v(vc)"])
