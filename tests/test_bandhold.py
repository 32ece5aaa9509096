"""Known-answer tests of dilaro.bandhold (the band held across temperature) and of the header's move."""
import math

import pytest

from dilaro import bandhold, spice


# ---- matched_range ------------------------------------------------------------------------------

V = [0.05 + 0.025 * k for k in range(66)]        # 0.05 .. 1.675 V


def sagging(v, lo_knee, hi_knee, slope):
    """A current flat at 100 uA between the knees, falling linearly by `slope` per volt outside them."""
    if v < lo_knee:
        return 100e-6 * (1 - slope * (lo_knee - v))
    if v > hi_knee:
        return 100e-6 * (1 - slope * (v - hi_knee))
    return 100e-6


def test_matched_range_known_edges():
    # up falls 50 %/V under 0.3 V: 10 % at 0.1 V; dn falls 100 %/V over 1.4 V: 10 % at 1.5 V
    up = [sagging(v, 0.3, 10, 0.5) for v in V]
    dn = [-sagging(v, -10, 1.4, 1.0) for v in V]           # a sinking current's sign must not matter
    r = bandhold.matched_range(V, [up, dn], 0.9, 0.10)
    assert r.lo == pytest.approx(0.1, rel=1e-6)
    assert r.hi == pytest.approx(1.5, rel=1e-6)
    assert not r.lo_clipped and not r.hi_clipped


def test_matched_range_takes_the_worse_current_at_each_edge_in_both_orders():
    a = [sagging(v, 0.3, 1.2, 0.5) for v in V]       # 10 % at 0.1 and at 1.4 V
    b = [sagging(v, 0.5, 1.3, 1.0) for v in V]       # 10 % at 0.4 and at 1.4 V
    c = [sagging(v, 0.2, 1.0, 1.0) for v in V]       # 10 % at 0.1 and at 1.1 V
    for order in ([a, b, c], [c, b, a], [b, c, a]):
        r = bandhold.matched_range(V, order, 0.9, 0.10)
        assert r.lo == pytest.approx(0.4, rel=1e-6)
        assert r.hi == pytest.approx(1.1, rel=1e-6)


def test_matched_range_a_factor_of_two_in_the_slope_moves_the_edge():
    r1 = bandhold.matched_range(V, [[sagging(v, 0.5, 10, 0.5) for v in V]], 0.9)
    r2 = bandhold.matched_range(V, [[sagging(v, 0.5, 10, 1.0) for v in V]], 0.9)
    assert r1.lo == pytest.approx(0.3, rel=1e-6)
    assert r2.lo == pytest.approx(0.4, rel=1e-6)


def test_matched_range_clipped_by_the_sweep():
    r = bandhold.matched_range(V, [[100e-6] * len(V)], 0.9)
    assert (r.lo, r.hi, r.lo_clipped, r.hi_clipped) == (V[0], V[-1], True, True)


@pytest.mark.parametrize("v, cur, mid", [
    ([0.1, 0.2], [[1, 1]], 0.15),                              # too few points
    ([0.1, 0.3, 0.2], [[1, 1, 1]], 0.25),                      # not increasing
    ([0.1, 0.2, 0.3], [[1, 1, 1]], 0.5),                       # v_mid outside
    ([0.1, 0.2, 0.3], [[1, float("nan"), 1]], 0.25),           # not finite
    ([0.1, 0.2, 0.3], [[1, 1]], 0.25),                         # short current
    ([0.1, 0.2, 0.3], [[0, 0, 0]], 0.25),                      # zero at v_mid
    ([0.1, 0.2, 0.3, 0.4], [[1, 2, 1, 1]], 0.25),              # outside right beside v_mid
    ([0.1, 0.2, 0.3], [], 0.25),                               # no current
    ([0.1, 0.2, "x"], [[1, 1, 1]], 0.25),                      # garbled
])
def test_matched_range_refuses(v, cur, mid):
    with pytest.raises(bandhold.BandHoldError):
        bandhold.matched_range(v, cur, mid)


# ---- search_candidates ----------------------------------------------------------------------------

def table(f15, step):
    """16 codes, code 0 the fastest, falling by `step` (a fraction) a code."""
    return {c: f15 * (1 + step) ** (15 - c) for c in range(16)}


def asker(tab, log):
    def freq(codes):
        log.extend(codes)
        return {c: tab[c] for c in codes}
    return freq


def test_search_candidates_clear_result_alone():
    tab = table(3.8e9, 0.01)
    target = (tab[6] + tab[7]) / 2                 # 6 fast, 7 slow, far from both
    log = []
    assert bandhold.search_candidates(asker(tab, log), target) == [6]
    assert len(log) == len(set(log)) <= 5           # one code at a time, none twice


def test_search_candidates_within_two_counts_adds_the_faster_code():
    tab = table(3.8e9, 0.01)
    target = tab[6] / (1 + 1.5 / 512)              # code 6 fast by 1.5 counts: it may be counted slow
    assert bandhold.search_candidates(asker(tab, []), target) == [5, 6]
    target = tab[6] / (1 + 2.5 / 512)              # by 2.5 counts: always fast
    assert bandhold.search_candidates(asker(tab, []), target) == [6]


def test_search_candidates_refuses_missing_frequencies():
    with pytest.raises(bandhold.BandHoldError):
        bandhold.search_candidates(lambda codes: {}, 4e9)
    with pytest.raises(bandhold.BandHoldError):
        bandhold.search_candidates(lambda codes: {c: float("nan") for c in codes}, 4e9)


# ---- reach and lock_point ------------------------------------------------------------------------

def test_reach_margins_and_sign():
    r = bandhold.reach(3.9e9, 4.1e9, 4.0e9)
    assert r.up == pytest.approx(0.025, rel=1e-9)
    assert r.down == pytest.approx(0.025, rel=1e-9)
    assert r.ok
    r = bandhold.reach(3.9e9, 4.03e9, 4.0625e9)     # the case: under the target at the top
    assert r.up == pytest.approx(4.03 / 4.0625 - 1, rel=1e-9) and r.up < 0 and not r.ok
    r = bandhold.reach(3.95e9, 4.1e9, 3.90625e9)    # over the target at the bottom
    assert r.down < 0 and not r.ok


def test_reach_refuses_a_falling_band_and_garbage():
    for args in ((4.1e9, 3.9e9, 4e9), (0, 4e9, 4e9), (3.9e9, float("inf"), 4e9), ("x", 4e9, 4e9)):
        with pytest.raises(bandhold.BandHoldError):
            bandhold.reach(*args)


def test_lock_point_interpolates_in_either_order():
    pts = {0.9: 4.0e9, 0.3: 3.9e9, 1.5: 4.06e9}
    assert bandhold.lock_point(pts, 3.95e9) == pytest.approx(0.6, rel=1e-9)
    assert bandhold.lock_point(pts, 4.03e9) == pytest.approx(1.2, rel=1e-9)
    with pytest.raises(bandhold.BandHoldError):
        bandhold.lock_point(pts, 4.1e9)
    with pytest.raises(bandhold.BandHoldError):
        bandhold.lock_point({0.9: 4e9}, 4e9)


# ---- the header at another temperature and supply ------------------------------------------------

HEADER = "* h\n.param MC_MM_SWITCH=0\n.include /kit/models.spice\n.temp 105\n.param vdd=1.71\n"


def test_header_at_moves_temp_and_vdd_only():
    out = spice.header_at(HEADER, temp=-40, vdd=1.89)
    assert ".temp -40\n" in out and ".param vdd=1.89\n" in out
    assert ".temp 105" not in out and "vdd=1.71" not in out
    assert out.replace(".temp -40", ".temp 105").replace("vdd=1.89", "vdd=1.71") == HEADER
    assert spice.header_at(HEADER, temp=27) == HEADER.replace(".temp 105", ".temp 27")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 105\n", ""), HEADER + ".temp 27\n"])
def test_header_at_refuses_a_header_without_exactly_one_temp(text):
    with pytest.raises(spice.SimError):
        spice.header_at(text, temp=-40)


def test_header_at_refuses_a_header_without_vdd():
    with pytest.raises(spice.SimError):
        spice.header_at(HEADER.replace(".param vdd=1.71\n", ""), vdd=1.89)
