"""Arithmetic of dilaro.vco on synthetic tuning tables with known answers (no simulation)."""

import math

import pytest

from dilaro import vco

VS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)


def linear_table(centres, gain, curve=0.0):
    """Bands f = c_k + gain*(v - 0.9) + curve*(v - 0.9)^2 (Hz, Hz/V, Hz/V^2)."""
    return {k: {v: c + gain * (v - 0.9) + curve * (v - 0.9) ** 2 for v in VS} for k, c in enumerate(centres)}


def test_kvco_is_the_slope_at_0p9_even_with_curvature():
    table = linear_table([4.2e9, 4.1e9], 180e6, curve=-90e6)
    gains = vco.kvco(table)
    # the central difference over 0.7..1.1 V removes the even (curvature) term exactly
    assert gains[0] == pytest.approx(180e6, rel=1e-9)
    assert gains[1] == pytest.approx(180e6, rel=1e-9)


def test_kvco_sign_follows_the_table():
    table = linear_table([4.0e9], -150e6)
    assert vco.kvco(table)[0] == pytest.approx(-150e6, rel=1e-9)


def test_overlap_known_answer():
    # each band spans gain*1.2 V = 240 MHz; steps 100 MHz: overlap 140 MHz = 140 % of the step
    table = linear_table([4.3e9, 4.2e9, 4.1e9], 200e6)
    assert vco.band_overlap_min_pct(table) == pytest.approx(140.0, rel=1e-9)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_overlap_picks_the_worst_pair_in_either_order(order):
    # steps 50 MHz and 150 MHz: overlaps 190/50 = 380 % and 90/150 = 60 %; the worst is 60 %
    centres = [4.3e9, 4.25e9, 4.1e9] if order == "worst_last" else [4.3e9, 4.15e9, 4.1e9]
    table = linear_table(centres, 200e6)
    assert vco.band_overlap_min_pct(table) == pytest.approx(60.0, rel=1e-9)


def test_a_gap_gives_a_negative_overlap():
    # 240 MHz bands 300 MHz apart: a 60 MHz gap, -20 % of the step
    table = linear_table([4.3e9, 4.0e9], 200e6)
    assert vco.band_overlap_min_pct(table) == pytest.approx(-20.0, rel=1e-9)


@pytest.mark.parametrize("order", ["up", "down"])
def test_fmin_fmax(order):
    centres = [4.3e9, 4.0e9] if order == "down" else [4.0e9, 4.3e9]
    table = linear_table(centres, 200e6)
    assert vco.fmin(table) == pytest.approx(4.0e9 - 120e6)
    assert vco.fmax(table) == pytest.approx(4.3e9 + 120e6)


def test_band_holding_target_interpolates():
    table = linear_table([4.0e9], 200e6)
    hits = vco.bands_holding(table, 4.02e9)
    assert hits[0][0] == 0 and hits[0][1] == pytest.approx(1.0, rel=1e-9)
    assert vco.bands_holding(table, 4.5e9) == []


def test_band_bits():
    assert vco.band_bits(9) == (1, 0, 0, 1)
    assert vco.band_bits(0) == (0, 0, 0, 0)
    with pytest.raises(ValueError):
        vco.band_bits(16)


@pytest.mark.parametrize("garble", ["missing_point", "nan", "negative", "empty", "gap_in_codes", "no_point_above"])
def test_garbled_tables_fail(garble):
    table = linear_table([4.2e9, 4.1e9, 4.0e9], 200e6)
    if garble == "missing_point":
        del table[1][0.7]
    elif garble == "nan":
        table[2][0.9] = math.nan
    elif garble == "negative":
        table[0][0.3] = -1.0
    elif garble == "empty":
        table = {}
    elif garble == "gap_in_codes":
        table[3] = table.pop(2)
    elif garble == "no_point_above":
        table = {k: {v: f for v, f in row.items() if v <= 0.9} for k, row in table.items()}
    with pytest.raises(ValueError):
        if garble == "gap_in_codes":
            vco.band_overlap_min_pct(table)
        else:
            vco.kvco(table)
            vco.band_overlap_min_pct(table)


def test_tuning_deck_fills_the_code_and_the_points():
    deck = vco.tuning_deck(6, (0.4, 1.2))
    assert ".param bit3=0 bit2=1 bit1=1 bit0=0" in deck
    assert "foreach vc 0.4 1.2" in deck
