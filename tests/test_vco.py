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


# ---- the divider against the tank ----

def tank_point(r25=25.0, r26=26.0, e25=4, e26=4, ta=0.6, tb=0.62):
    return {"tank_f_hz": 4e9, "tank_ta_pk_v": ta, "tank_tb_pk_v": tb, "tank_cm_v": 1.0, "i_vco_ma": 3.0,
            "i_div_ma": 3.5, "n25_edges": e25, "n25_ratio_min": r25, "n25_ratio_max": r25,
            "n25_pass": int(abs(r25 - 25) <= 0.05 and e25 == 4), "n26_edges": e26, "n26_ratio_min": r26,
            "n26_ratio_max": r26, "n26_pass": int(abs(r26 - 26) <= 0.05 and e26 == 4)}


def test_tank_counts_exact_and_miscounts():
    assert vco.tank_counts(tank_point())
    assert not vco.tank_counts(tank_point(r25=19.0))      # the fast corner's first-cut failure
    assert not vco.tank_counts(tank_point(r26=25.0))      # a lost divide-by-5 cycle
    assert not vco.tank_counts(tank_point(e26=3))         # a divider that stopped in window B
    # the pass flag alone is not trusted: a ratio off by one tank period fails even with pass = 1
    p = tank_point()
    p["n25_ratio_max"] = 26.0
    assert not vco.tank_counts(p)


def test_tank_counts_missing_figure_raises():
    p = tank_point()
    del p["n26_ratio_min"]
    with pytest.raises(ValueError):
        vco.tank_counts(p)


@pytest.mark.parametrize("order", ["small_first", "small_last"])
def test_swing_span_takes_both_nodes_in_either_order(order):
    pts = [tank_point(ta=0.36, tb=0.40), tank_point(ta=0.74, tb=0.71)]
    if order == "small_last":
        pts.reverse()
    assert vco.swing_span(pts) == (0.36, 0.74)


@pytest.mark.parametrize("bad", [0.0, -0.3, math.nan, None])
def test_swing_span_garbled_raises(bad):
    with pytest.raises(ValueError):
        vco.swing_span([tank_point(), tank_point(ta=bad)])
    with pytest.raises(ValueError):
        vco.swing_span([])


@pytest.mark.parametrize("order", ["a_first", "b_first"])
def test_window_margins_known_answer_worst_case_in_either_order(order):
    a = {"amp_lo_v": 0.20, "amp_lo_fail_v": 0.19, "amp_hi_v": 1.5, "amp_hi_fail_v": 0}
    b = {"amp_lo_v": 0.16, "amp_lo_fail_v": 0.14, "amp_hi_v": 1.3, "amp_hi_fail_v": 1.5}
    windows = {"a": a, "b": b} if order == "a_first" else {"b": b, "a": a}
    lo, hi = vco.window_margins(windows, 0.36, 0.58)
    assert lo == pytest.approx(0.36 / 0.20)     # the worse low end is case a's 0.20 V
    assert hi == pytest.approx(1.3 / 0.58)      # the worse top is case b's 1.3 V


@pytest.mark.parametrize("garble", ["empty_window", "inverted", "nan", "missing", "no_cases", "bad_span"])
def test_window_margins_garbled_raises(garble):
    w = {"amp_lo_v": 0.2, "amp_lo_fail_v": 0.19, "amp_hi_v": 1.1, "amp_hi_fail_v": 1.3}
    windows = {"x": dict(w)}
    span = (0.36, 0.58)
    if garble == "empty_window":
        windows["x"]["amp_lo_v"] = 0
    elif garble == "inverted":
        windows["x"]["amp_hi_v"] = 0.1
    elif garble == "nan":
        windows["x"]["amp_hi_v"] = math.nan
    elif garble == "missing":
        del windows["x"]["amp_lo_v"]
    elif garble == "no_cases":
        windows = {}
    elif garble == "bad_span":
        span = (0.58, 0.36)
    with pytest.raises(ValueError):
        vco.window_margins(windows, *span)


def test_divider_decks_fill_their_lines_and_refuse_bad_input():
    deck = vco.window_deck("n26_f4062")
    assert "foreach ftag 4062\n" in deck and " foreach nn 26\n" in deck
    assert ".param bit3=1 bit2=1 bit1=1 bit0=1 vc=1.35" in vco.tank_deck(15, 1.35)
    with pytest.raises(ValueError):
        vco.window_deck("n26_f4000")
    with pytest.raises(ValueError):
        vco.tank_deck(16, 0.9)
    with pytest.raises(ValueError):
        vco.tank_deck(3, math.nan)


# ---- each band's ends, the shape check and the model's interpolation ----

def test_ends_view_keeps_the_two_ends_of_every_band():
    table = linear_table([4.2e9, 4.1e9], 200e6)
    table[1] = {0.3: table[1][0.3], 1.5: table[1][1.5]}        # a band run at its ends alone
    view = vco.ends_view(table, 0.3, 1.5)
    assert view == {0: {0.3: 4.2e9 - 120e6, 1.5: 4.2e9 + 120e6}, 1: {0.3: 4.1e9 - 120e6, 1.5: 4.1e9 + 120e6}}
    # range and overlap from the ends equal the whole table's when f rises with vctrl
    whole = linear_table([4.2e9, 4.1e9], 200e6)
    assert vco.band_overlap_min_pct(view) == pytest.approx(vco.band_overlap_min_pct(whole), rel=1e-12)
    assert vco.fmin(view) == vco.fmin(whole) and vco.fmax(view) == vco.fmax(whole)


@pytest.mark.parametrize("ends", [(0.3, 1.4), (0.4, 1.5), (1.5, 0.3)])
def test_ends_view_refuses_a_missing_end_or_a_reversed_window(ends):
    with pytest.raises(ValueError):
        vco.ends_view(linear_table([4.2e9], 200e6), *ends)


@pytest.mark.parametrize("gain", [200e6, -200e6])
def test_bounded_by_ends_either_sense(gain):
    row = linear_table([4.2e9], gain, curve=-90e6)[0]          # curved but monotone over 0.3..1.5 V
    assert vco.bounded_by_ends(row)


@pytest.mark.parametrize("where", [0.7, 1.3])
def test_bounded_by_ends_finds_an_interior_extreme(where):
    row = linear_table([4.2e9], 200e6)[0]
    row[where] = 4.2e9 + 200e6 if where == 1.3 else 4.2e9 - 200e6   # above the top end / below the bottom
    assert not vco.bounded_by_ends(row)


@pytest.mark.parametrize("row", [{0.9: 4e9}, {0.3: 4e9, 0.9: math.nan}, {}])
def test_bounded_by_ends_refuses_garbled_rows(row):
    with pytest.raises(ValueError):
        vco.bounded_by_ends(row)


@pytest.mark.parametrize("v", [0.2, 0.3, 0.84, 0.9, 1.45, 1.6])
def test_f_pchip_is_the_models_interpolation(v):
    from dilaro import model
    row = linear_table([4.0e9], 200e6, curve=-150e6)[0]
    params = model.load_params(dict(json_params(), tables={"9": {"v": sorted(row), "f": [row[x] for x in sorted(row)]}}))
    assert vco.f_pchip(row, v) == pytest.approx(model.f_at(params, 9, v), rel=1e-13)


def test_f_pchip_reads_the_curvature():
    # the parabola's value between points differs from the straight line between them: not linear
    row = linear_table([4.0e9], 200e6, curve=-150e6)[0]
    straight = (row[0.7] + row[0.9]) / 2
    assert vco.f_pchip(row, 0.8) != pytest.approx(straight, rel=1e-6)
    assert vco.f_pchip(row, 0.8) == pytest.approx(4.0e9 + 200e6 * -0.1 - 150e6 * 0.01, rel=1e-5)


def json_params():
    import json
    from pathlib import Path
    return json.loads((Path(__file__).resolve().parent / "cases" / "model_params_example.json").read_text())
