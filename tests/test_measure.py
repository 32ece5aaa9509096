"""Known-answer tests of the loop bench's measurements (dilaro.measure).

Every waveform here is made in the test, sampled at uneven, seeded-random times as ngspice's
variable step samples, with a known answer; tolerances are far tighter than a factor of 2.
"""

import math

import numpy as np
import pytest

from dilaro.measure import (MeasureError, cycle_means, divide_counts, gear_kick, line_fit, locked,
                            mean_power, phase_errors, read_wrdata, ref_spur_dbc, rising_edges,
                            rising_edges_hysteresis, static_phase_error)

FOUND_BY_REVIEW = "a synthetic signal of the review that the first cut's tests did not cover"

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


def test_phase_error_fb_at_twice_the_rate_fails():
    # The first cut paired each reference edge with its nearest fb edge and this test asserted the
    # 2x train as valid; two fb edges in a reference interval are not a phase error.
    ref = 1e-9 + TREF * np.arange(10)
    fb = np.sort(np.concatenate((ref + 37 * PS, ref + 37 * PS + TREF / 2)))   # a train at twice the rate
    with pytest.raises(MeasureError, match="2 feedback edges"):
        phase_errors(ref, fb)


def test_phase_error_fb_at_1_25_times_the_rate_fails():
    ref = 1e-9 + TREF * np.arange(20)
    fb = 1e-9 + 37 * PS + TREF / 1.25 * np.arange(25)     # 5 fb edges for every 4 reference edges
    with pytest.raises(MeasureError, match="cycle slip"):
        phase_errors(ref, fb)


def test_phase_error_cycle_slip_raises_instead_of_wrapping():
    # fb 0.5 % slow: the error grows by 32 ps a cycle and passes half a period after 100 cycles; the
    # nearest-edge pairing read that as a jump to about -3.2 ns and went on.
    ref = 1e-9 + TREF * np.arange(150)
    fb = 1e-9 + 10 * PS + TREF * 1.005 * np.arange(150)
    with pytest.raises(MeasureError, match="no feedback edge") as error:
        phase_errors(ref, fb[fb < ref[-1] + TREF / 2])
    assert "6.41e-07 s" in str(error.value)                # the slip's time is named: reference edge 100
    _, err = phase_errors(ref[:90], fb)                  # before the slip: every error is defined
    np.testing.assert_allclose(err, 10 * PS + 0.005 * TREF * np.arange(90), atol=1e-15)


def test_phase_error_pairs_within_half_a_period_either_way():
    ref = 1e-9 + TREF * np.arange(6)
    for offset in (+3.1e-9, -3.1e-9):                   # just inside half a period (3.2 ns)
        _, err = phase_errors(ref, ref + offset, tref=TREF)
        np.testing.assert_allclose(err, offset, atol=1e-15)


def test_phase_error_extra_fb_edge_names_the_reference_edge():
    ref = 1e-9 + TREF * np.arange(10)
    fb = np.sort(np.append(ref + 37 * PS, ref[4] + 1e-9))   # one extra edge near the 5th reference edge
    with pytest.raises(MeasureError, match=r"2 feedback edges.*2\.66e-08|2\.66e-08.*2 feedback"):
        phase_errors(ref, fb)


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
    assert static_phase_error(steps, last=20) == pytest.approx(20 * PS, abs=1e-15)
    ramp = np.arange(20) * PS
    assert static_phase_error(ramp) == pytest.approx(14.5 * PS, abs=1e-15)   # the settled value: last 10
    with pytest.raises(MeasureError):
        static_phase_error(steps[:9])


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

LAST = 38                # dilaro.loopwave.lock_cycles(156.25 MHz): 243.2 ns, three 80 ns time constants


def settled(n=50, seed=4, level=5 * PS):
    """A settled train: times of the reference edges, errors level +- 0.3 ps (seeded), all flags true."""
    rng = np.random.default_rng(seed)
    times = 1e-9 + TREF * np.arange(n)
    errors = level + rng.uniform(-0.3, 0.3, n) * PS
    return times, errors, np.ones(n, dtype=bool), np.ones(n, dtype=bool)


def test_line_fit_known_answers():
    t = np.linspace(0, 1e-6, 41)
    a, b, res = line_fit(t, 3e-12 + 2e-6 * t)                # 3 ps + 2 ppm
    assert a == pytest.approx(3e-12 + 2e-6 * 0.5e-6, rel=1e-12, abs=0)
    assert b == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert np.abs(res).max() <= 1e-9 * 3e-12
    with pytest.raises(MeasureError):
        line_fit(t[:2], t[:2])
    with pytest.raises(MeasureError):
        line_fit(t[::-1], t)


def test_locked_settled_train_gives_1():
    times, errors, gear, pin = settled()
    lock = locked(times, errors, gear, pin, LAST)
    assert (lock.locked, lock.reason, lock.cycles) == (1, "", LAST)
    assert abs(lock.drift) < 0.3 * PS and lock.spread <= 0.3 * PS


def test_locked_judges_exactly_the_last_38_cycles():
    """An error 1.5 ps off, or acq high, or the pin low, in the 38th cycle from the end counts; in the
    39th it doesn't (a window of 19 or 76 cycles fails one of the two)."""
    for place, expect in ((-LAST, 0), (-LAST - 1, 1)):
        times, errors, gear, pin = settled()
        errors[place] += 1.5 * PS
        assert locked(times, errors, gear, pin, LAST).locked == expect, place
        times, errors, gear, pin = settled()
        gear[place] = False
        assert locked(times, errors, gear, pin, LAST).locked == expect, place
        times, errors, gear, pin = settled()
        pin[place] = False
        assert locked(times, errors, gear, pin, LAST).locked == expect, place


def test_locked_drift_of_14_ppm_gives_0_either_sign():
    # FOUND_BY_REVIEW (R4): the first cut's 1 ps between two 10-cycle means read 14 ppm as locked
    for sign in (+1, -1):
        times, errors, gear, pin = settled()
        errors += sign * 14e-6 * (times - times[0])
        lock = locked(times, errors, gear, pin, LAST)
        assert lock.locked == 0 and "drift" in lock.reason
        assert lock.drift == pytest.approx(sign * 14e-6 * 37 * TREF, rel=0.05, abs=0)   # 3.3 ps


def test_locked_drift_bound_is_1ps_over_the_window():
    """A pure drift: 3 ppm moves the line 0.71 ps over 37 periods (locked), 6 ppm 1.42 ps (not), in
    either sign; a bound of 0.5 or 2 ps fails one of them."""
    times = 1e-9 + TREF * np.arange(50)
    ones = np.ones(50, dtype=bool)
    for ppm, expect in ((3, 1), (6, 0)):
        for sign in (+1, -1):
            errors = 5 * PS + sign * ppm * 1e-6 * (times - times[0])
            lock = locked(times, errors, ones, ones, LAST)
            assert lock.locked == expect, (ppm, sign)
            assert lock.drift == pytest.approx(sign * ppm * 1e-6 * 37 * TREF, rel=1e-9, abs=0)
            assert lock.spread <= 1e-9 * PS


def test_locked_320ns_tail_with_6ps_left_gives_0():
    # FOUND_BY_REVIEW (R4): the tracking gear's slow tail (320 ns) with 6 ps left 20 cycles before the end
    # (4.1 ps at the end) read locked: the first cut's two 10-cycle means differed by 0.99 ps
    times, errors, gear, pin = settled()
    base = errors.copy()
    for left, at, expect in ((6 * PS, times[-20], 0), (6 * PS, times[-1], 0), (6 * PS, times[-LAST], 0),
                             (0.5 * PS, times[-1], 1)):
        errors = base + left * np.exp(-(times - at) / 320e-9)
        lock = locked(times, errors, gear, pin, LAST)
        assert lock.locked == expect, (left, at)
        if expect == 0:
            assert "drift" in lock.reason
    lock = locked(times, 5 * PS + 6 * PS * np.exp(-(times - times[-1]) / 320e-9), gear, pin, LAST)
    assert lock.drift == pytest.approx(-6.521 * PS, rel=1e-3, abs=0)      # 1.087 times what is left


def test_locked_alternating_9ps_gives_0():
    # FOUND_BY_REVIEW (R4): +-9 ps from cycle to cycle lay within the first cut's 10 ps of the settled mean
    times, _, gear, pin = settled()
    alternate = (-1.0) ** np.arange(len(times))
    lock = locked(times, 5 * PS + 9 * PS * alternate, gear, pin, LAST)
    assert lock.locked == 0 and "from the fitted line" in lock.reason
    assert lock.spread == pytest.approx(9.655 * PS, rel=1e-3, abs=0)       # 9 ps and the even window's slope
    # the bound, 0.8 ps (a -40 dBc sideband at fref/2 at 3.9 GHz): +-0.5 ps passes, +-1.0 ps doesn't
    assert locked(times, 5 * PS + 0.5 * PS * alternate, gear, pin, LAST).locked == 1
    assert locked(times, 5 * PS + 1.0 * PS * alternate, gear, pin, LAST).locked == 0


def test_locked_outlier_of_1_2ps_gives_0_either_sign_and_place():
    for sign in (+1, -1):
        for place in (-LAST, -20, -1):
            times, errors, gear, pin = settled()
            errors[place] += sign * 1.2 * PS
            assert locked(times, errors, gear, pin, LAST).locked == 0, (sign, place)


def test_locked_needs_the_tracking_gear_and_the_pin_through_the_last_cycle():
    times, errors, gear, pin = settled()
    gear[-1] = False                        # acq high in the last cycle only
    lock = locked(times, errors, gear, pin, LAST)
    assert lock.locked == 0 and "tracking gear" in lock.reason
    times, errors, gear, pin = settled()
    pin[-1] = False                         # the IP's locked pin low in the last cycle only
    lock = locked(times, errors, gear, pin, LAST)
    assert lock.locked == 0 and "locked pin" in lock.reason
    times, errors, gear, pin = settled()
    gear[:12] = False                       # acquisition before the window: fine
    pin[:12] = False
    assert locked(times, errors, gear, pin, LAST).locked == 1


def test_locked_too_few_values_or_bad_inputs_fail():
    times, errors, gear, pin = settled(n=LAST - 1)
    with pytest.raises(MeasureError):
        locked(times, errors, gear, pin, LAST)
    times, errors, gear, pin = settled()
    for bad in ((times, errors, gear[:-1], pin), (times, errors, gear, pin[1:]), (times[:-1], errors, gear, pin),
                (times, errors, gear.astype(int), pin)):
        with pytest.raises(MeasureError):
            locked(*bad, LAST)
    errors[-3] = np.nan
    with pytest.raises(MeasureError):
        locked(times, errors, gear, pin, LAST)
    with pytest.raises(MeasureError):
        locked(*settled(), 2)


# ---- the output against fb -------------------------------------------------------------------

TOUT = TREF / 25


def test_rising_edges_hysteresis_of_a_sine_are_its_upward_zero_crossings():
    t = uneven_times(40 * TOUT, 2 * PS, 8 * PS, seed=11)
    v = 0.3 * np.sin(2 * math.pi * (t - 0.3 * TOUT) / TOUT)
    edges = rising_edges_hysteresis(t, v, 0.0, 0.05)
    expected = 0.3 * TOUT + TOUT * np.arange(40)
    expected = expected[expected <= t[-1]]
    assert len(edges) == len(expected)
    assert np.abs(edges - expected).max() <= 1e-3 * TOUT
    with pytest.raises(MeasureError):
        rising_edges_hysteresis(t, v, 0.0, 0.0)


def test_rising_edges_hysteresis_ignores_wiggles_inside_the_band():
    t = np.array([0.0, 1, 2, 3, 4, 5, 6, 7, 8, 9])
    v = np.array([-0.2, 0.01, -0.01, 0.02, -0.2, 0.01, -0.01, 0.2, 0.01, -0.2])
    # a wiggle about 0 that stays within +-0.05 (1..3) makes no edge; the rise that reaches +0.2 at 7 is
    # one edge, at its last upward crossing of 0 (between 6 and 7)
    edges = rising_edges_hysteresis(t, v, 0.0, 0.05)
    np.testing.assert_allclose(edges, [6 + 0.01 / 0.21], rtol=1e-12)
    assert len(rising_edges_hysteresis(t, np.full_like(t, 1e-3), 0.0, 0.05)) == 0     # a dead output


def fb_and_out(ratio, n_fb=40, phase=0.37, jitter=0.0, seed=5):
    rng = np.random.default_rng(seed)
    fb = 1e-9 + TREF * np.arange(n_fb) + rng.uniform(-jitter, jitter, n_fb)
    period = np.diff(fb)
    out = [fb[k] + (phase + np.arange(ratio)) * period[k] / ratio for k in range(n_fb - 1)]
    return fb[1:-1], np.concatenate(out)


def test_divide_counts_25_and_26_per_fb_cycle():
    for ratio in (25, 26, 50):
        fb, out = fb_and_out(ratio)
        div = divide_counts(out, fb)
        assert len(div.counts) == len(fb) - 1
        assert (div.counts == ratio).all(), ratio
        assert div.out_period == pytest.approx(TREF / ratio, rel=1e-9, abs=0)


def test_divide_counts_when_output_edges_sit_on_the_fb_edges():
    """Output edges 0.01 ps from the fb edges, which jitter by +-0.05 ps: counting in [f_k, f_k+1) gives
    24s and 26s; the counts' bounds half an output period away give 25 every cycle."""
    fb, out = fb_and_out(25, phase=1e-14 / TOUT, jitter=0.05 * PS, seed=8)
    fb_seen = fb + np.random.default_rng(9).uniform(-0.05, 0.05, len(fb)) * PS
    naive = np.diff(np.searchsorted(out, fb_seen))
    assert set(naive) != {25}
    assert (divide_counts(out, fb_seen).counts == 25).all()


def test_divide_counts_short_or_bad_inputs_fail():
    fb, out = fb_and_out(25)
    with pytest.raises(MeasureError):
        divide_counts(out[out > fb[3]], fb)          # the output starts after the fb edges
    with pytest.raises(MeasureError):
        divide_counts(out, fb[:1])
    with pytest.raises(MeasureError):
        divide_counts(out[::-1], fb)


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

def kick_train(after, before=None):
    """Errors at reference edges: 30 of acquisition (100 ps), 10 settled at 0 (or `before`), then
    0 + `after` (padded to 45 with its last value); the switch lies before index 40."""
    pre = np.zeros(10) if before is None else np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    after = np.concatenate((after, np.full(max(0, 45 - len(after)), after[-1])))
    e = np.concatenate((np.full(30, 100 * PS), pre, after))
    return TREF * np.arange(len(e)), e, 40 * TREF - TREF / 2


STEP_17 = np.array([0, 8, 15, 20, 22, 21, 19.5, 18.5, 17.8, 17.4, 17.2, 17.1] + [17] * 40) * PS


def test_gear_kick_settled_0_plus_17ps_step_with_5ps_overshoot_is_22ps_kick_17ps_step():
    kick = gear_kick(*kick_train(STEP_17))
    assert kick.kick == pytest.approx(22 * PS, abs=1e-15)
    assert kick.step == pytest.approx(17 * PS, abs=1e-15)
    neg = gear_kick(*kick_train(-STEP_17))
    assert neg.kick == pytest.approx(22 * PS, abs=1e-15) and neg.step == pytest.approx(-17 * PS, abs=1e-15)
    # the kick with the gap taken out: the 5 ps past the tracking gear's static point; the gap 17 ps
    assert kick.less_gap == pytest.approx(5 * PS, rel=1e-9, abs=0) and kick.gap == pytest.approx(17 * PS, rel=1e-9, abs=0)
    assert neg.less_gap == pytest.approx(5 * PS, rel=1e-9, abs=0) and neg.gap == pytest.approx(17 * PS, rel=1e-9, abs=0)


def test_gear_kick_less_gap_of_a_plain_step_an_undershoot_and_no_gap():
    # a step that moves from 0 to 17 ps without passing it: the whole kick is the gap
    plain = np.array([0, 8, 15, 16.5] + [17] * 50) * PS
    k = gear_kick(*kick_train(plain))
    assert k.kick == pytest.approx(17 * PS, rel=1e-9, abs=0) and k.less_gap == 0.0
    assert k.gap == pytest.approx(17 * PS, rel=1e-9, abs=0)
    # a dip of 3 ps below the acquisition gear's point before the 17 ps step: 3 ps less the gap
    dip = np.array([0, -3, -1, 6, 14, 17] + [17] * 50) * PS
    k = gear_kick(*kick_train(dip))
    assert k.kick == pytest.approx(17 * PS, rel=1e-9, abs=0) and k.less_gap == pytest.approx(3 * PS, rel=1e-9, abs=0)
    # no gap: the kick and the kick less the gap agree (6 ps up, back to 0)
    bump = np.array([0, 4, 6, 3, 1] + [0] * 50) * PS
    k = gear_kick(*kick_train(bump))
    assert k.kick == pytest.approx(6 * PS, rel=1e-9, abs=0) and k.less_gap == pytest.approx(6 * PS, rel=1e-9, abs=0)
    assert k.gap == 0.0


def test_gear_kick_with_an_unsettled_acquisition_residue_fails():
    # FOUND_BY_REVIEW: -49 ps of residue still falling plus a 17 ps step read as a 75 ps kick
    residue = -49 * PS * np.exp(-np.arange(10) / 6.0)       # spans 38 ps over the 10 before the switch
    t, e, ts = kick_train(STEP_17 + residue[-1], before=residue)
    with pytest.raises(MeasureError, match="not settled"):
        gear_kick(t, e, ts)
    drift = np.linspace(0, 3.5, 10) * PS                    # a span of 3.5 ps: still refused
    with pytest.raises(MeasureError, match="not settled"):
        gear_kick(*kick_train(STEP_17, before=drift))
    ok = np.linspace(0, 2.5, 10) * PS                       # 2.5 ps: accepted
    assert gear_kick(*kick_train(STEP_17 + 1.25 * PS, before=ok)).step == pytest.approx(17 * PS, abs=1e-15)


def test_gear_kick_of_a_12ps_bump_is_12ps():
    bump = np.array([0, 4, 8, 12, 8, 4, 0, 0, 0, 0]) * PS
    assert gear_kick(*kick_train(bump)).kick == pytest.approx(12 * PS, abs=1e-15)
    assert gear_kick(*kick_train(-bump)).kick == pytest.approx(12 * PS, abs=1e-15)


def test_gear_kick_picks_the_worst_in_either_order():
    for after in ([5, -12], [-12, 5], [12, -5], [-5, 12]):
        bump = np.array(after + [0] * 8) * PS
        assert gear_kick(*kick_train(bump)).kick == pytest.approx(12 * PS, abs=1e-15), after


def test_gear_kick_window_is_the_40_cycles_after_the_switch():
    late = np.zeros(45) * PS
    late[41] = 30 * PS                      # the 42nd error after the switch: outside the window
    kick = gear_kick(*kick_train(late))
    assert kick.kick == pytest.approx(0, abs=1e-15)
    late[39] = 9 * PS                       # the 40th: inside
    assert gear_kick(*kick_train(late)).kick == pytest.approx(9 * PS, abs=1e-15)


def test_gear_kick_too_few_errors_on_a_side_fails():
    t, e, ts = kick_train(np.zeros(45))
    with pytest.raises(MeasureError):
        gear_kick(t, e, t[5])                # 5 before
    with pytest.raises(MeasureError):
        gear_kick(t[:70], e[:70], ts)        # 30 after: the window needs 40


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


def fine_ripple(amp_fref, f_2f0, drift_v=0.0, periods=18, seed=9):
    """0.9 V + amp_fref at fref + 35 mV peak to peak at f_2f0 (the varactor wells' 2 f0) + a drift of
    drift_v over the last 16 periods, sampled unevenly every 1 to 3 ps."""
    t = uneven_times(periods * TREF, 1 * PS, 3 * PS, seed)
    v = (0.9 + amp_fref * np.cos(2 * math.pi * FREF * t + 0.3) + 17.5e-3 * np.cos(2 * math.pi * f_2f0 * t + 1.1)
         + drift_v * (t - t[-1]) / (16 * TREF))
    return t, v


KV_TT = 200e6
A_TT = 2 * FREF * 10 ** (-87.5 / 20) / KV_TT        # the ripple of a -87.5 dBc spur (the tt run's figure)


def test_ref_spur_ignores_a_2f0_ripple_0_3_percent_off_grid():
    # FOUND_BY_REVIEW: 35 mV at 2 f0 = 50 fref read 1.5 dB low once 0.3 % off a whole number of periods
    on = ref_spur_dbc(*fine_ripple(A_TT, 50 * FREF), FREF, KV_TT).dbc
    off = ref_spur_dbc(*fine_ripple(A_TT, 50 * FREF * 1.003), FREF, KV_TT).dbc
    assert on == pytest.approx(-87.5, abs=0.05)
    assert abs(off - on) <= 0.1


def test_ref_spur_ignores_a_1mV_drift_across_the_window():
    # FOUND_BY_REVIEW: a 1 mV drift across the window moved the fref spur by about 1 dB
    flat = ref_spur_dbc(*fine_ripple(A_TT, 50 * FREF), FREF, KV_TT).dbc
    ramp = ref_spur_dbc(*fine_ripple(A_TT, 50 * FREF, drift_v=1e-3), FREF, KV_TT).dbc
    down = ref_spur_dbc(*fine_ripple(A_TT, 50 * FREF, drift_v=-1e-3), FREF, KV_TT).dbc
    assert abs(ramp - flat) <= 0.1 and abs(down - flat) <= 0.1
    t = uneven_times(18 * TREF, 10 * PS, 80 * PS, seed=10)
    tail = 0.9 + 1e-3 * np.exp(-(t - t[0]) / 0.47e-6) + 1e-3 * np.sin(2 * math.pi * FREF * t)   # an R C1 tail
    assert ref_spur_dbc(t, tail, FREF, KV).dbc == pytest.approx(20 * math.log10(KV * 1e-3 / (2 * FREF)), abs=0.1)


def test_ref_spur_half_is_the_fref_over_2_spur():
    t = uneven_times(20 * TREF, 10 * PS, 80 * PS, seed=11)
    v = 0.9 + 0.5e-3 * np.cos(math.pi * FREF * t + 0.2) + 1e-3 * np.cos(2 * math.pi * FREF * t)
    spur = ref_spur_dbc(t, v, FREF, KV)
    assert spur.half_dbc == pytest.approx(20 * math.log10(KV * 0.5e-3 / FREF), abs=0.02)   # k = 1/2
    assert spur.half_amplitude_v == pytest.approx(0.5e-3, rel=2e-3)
    assert spur.dbc == pytest.approx(20 * math.log10(KV * 1e-3 / (2 * FREF)), abs=0.02)
    alone = ref_spur_dbc(t, 0.9 + 1e-3 * np.cos(2 * math.pi * FREF * t), FREF, KV)
    assert alone.half_dbc < -140                                # no fref/2 in it
    with pytest.raises(MeasureError):
        ref_spur_dbc(t, v, FREF, KV, periods=15)                # fref/2 needs an even count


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
