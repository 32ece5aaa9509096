"""The warm standby's block-run parsers (dilaro.blocks: parse_hold, wake_deck, parse_wake) on known answers.

Inputs are built here: printed figure lines as the decks print them, and a wrdata file of a reference,
an fb train of a stated fb - ref and a retimer's reset falling at a stated time.
"""

import re

import numpy as np
import pytest

from dilaro import blocks

HOLD_TEXT = """hold_start_v = 0.8919
hold_dvdt_mv_per_ms = 0.506111
hold_leak_pa = 35.3772
hold_drift_10us_uv = 5.06111
hold_supply_ua = 97.4598
"""

WAKE_TEXT = """wake_release_ns = 71.43
wake_dv_c1_mv = 0.14
wake_dv_vctrl_mv = -2.5
wake_dv_vc3_mv = -64.0
entry_dv_c1_mv = -0.21
entry_dv_vctrl_mv = 1.5
entry_dv_vc3_mv = 3.0
wake_swing_v = 1.1
wake_f_ghz = 3.898437500
"""


def test_parse_hold_known_answer_and_units():
    got = blocks.parse_hold(HOLD_TEXT)
    assert got["hold_leak_a"] == pytest.approx(35.3772e-12, rel=1e-9)
    assert got["hold_supply_a"] == pytest.approx(97.4598e-6, rel=1e-9)
    # the sign is the deck's: a net leak to vss reads negative
    assert blocks.parse_hold(HOLD_TEXT.replace("= 35.3772", "= -35.3772"))["hold_leak_a"] < 0


def test_parse_hold_missing_or_garbled_fails():
    with pytest.raises(blocks.BlockError, match="hold_leak_pa"):
        blocks.parse_hold(HOLD_TEXT.replace("hold_leak_pa", "hold_leak"))
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.parse_hold(HOLD_TEXT.replace("35.3772", "35.3x"))
    with pytest.raises(blocks.BlockError):
        blocks.parse_hold(HOLD_TEXT.replace("97.4598", "nan"))


@pytest.mark.parametrize("start", ["0.0219", "0.8250", "0.9350"])
def test_parse_hold_refuses_a_run_that_lost_its_initial_conditions(start):
    # a failed operating point's fallback measured a filter node near 20 mV: the held node must start
    # within 50 mV of the deck's 0.88 V (0.825 and 0.935 lie just outside, on either side)
    with pytest.raises(blocks.BlockError, match="initial conditions"):
        blocks.parse_hold(HOLD_TEXT.replace("hold_start_v = 0.8919", f"hold_start_v = {start}"))
    with pytest.raises(blocks.BlockError, match="hold_start_v"):
        blocks.parse_hold(HOLD_TEXT.replace("hold_start_v = 0.8919\n", ""))


def test_wake_deck_bits_and_voltage():
    text = blocks.wake_deck(10, 0.85)
    assert ".param v0=0.85000 bit3=1 bit2=0 bit1=1 bit0=0 sel=0" in text
    assert ".param v0=0.90000 bit3=0 bit2=1 bit1=0 bit0=1 sel=1" in blocks.wake_deck(5, 0.9, n=26)
    with pytest.raises(blocks.BlockError):
        blocks.wake_deck(5, 0.9, n=24)
    with pytest.raises(blocks.BlockError):
        blocks.wake_deck(16, 0.9)
    with pytest.raises(blocks.BlockError):
        blocks.wake_deck(3, 2.0)
    with pytest.raises(blocks.BlockError, match="once"):
        blocks.wake_deck(3, 0.9, text="* no param line\n")


def edges_file(path, e_s, t_rel=71.43e-9, vdd=1.8, tref=6.4e-9):
    """ref rising at 1 ns + k Tref (30 ps edges), fb rising e_s after each reference edge from the one
    after t_rel, drst falling at t_rel; sampled every 5 ps."""
    t = np.arange(0, 120e-9, 5e-12)

    def square(rises, width):
        v = np.zeros_like(t)
        for r in rises:
            v += np.clip((t - r) / 30e-12, 0, 1) - np.clip((t - r - width) / 30e-12, 0, 1)
        return vdd * np.clip(v, 0, 1)

    ref_rises = 1e-9 + tref * np.arange(20)
    first = ref_rises[ref_rises > t_rel][0]
    fb_rises = [r + e_s for r in ref_rises if r >= first]
    ref = square(ref_rises, tref / 2)
    fb = square(fb_rises, tref / 2)
    drst = vdd * np.clip(1 - (t - t_rel) / 100e-12 - 0.5, 0, 1)
    with open(path, "w") as f:
        f.write("time v(ref) v(xpll.fb) v(xpll.drst)\n")
        for row in zip(t, ref, fb, drst):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


@pytest.mark.parametrize("e_ps", [-65.0, 40.0, 120.0])
def test_parse_wake_known_error_and_sign(tmp_path, e_ps):
    path = tmp_path / "wake_edges.txt"
    edges_file(path, e_ps * 1e-12)
    got = blocks.parse_wake(WAKE_TEXT, path, 1.8)
    assert got["wake_error_s"] == pytest.approx(e_ps * 1e-12, rel=1e-3)
    assert got["wake_dv_c1_v"] == pytest.approx(0.14e-3, rel=1e-9)
    assert got["wake_dv_vctrl_v"] == pytest.approx(-2.5e-3, rel=1e-9)
    assert got["wake_dv_vc3_v"] == pytest.approx(-64.0e-3, rel=1e-9)
    # (54 x -0.21 + 1.1 x 1.5 + 0.8 x 3.0) / 55.9 mV
    assert got["entry_dv_v"] == pytest.approx((54 * -0.21 + 1.1 * 1.5 + 0.8 * 3.0) / 55.9 * 1e-3, rel=1e-9)


def test_parse_wake_missing_inputs_fail(tmp_path):
    path = tmp_path / "wake_edges.txt"
    edges_file(path, 10e-12)
    with pytest.raises(blocks.BlockError, match="entry_dv_c1_mv"):
        blocks.parse_wake(WAKE_TEXT.replace("entry_dv_c1_mv", "entry"), path, 1.8)
    with pytest.raises(blocks.BlockError, match="release"):
        blocks.parse_wake(WAKE_TEXT, tmp_path / "none.txt", 1.8)
    # a release after the last reference edge: no first error
    with pytest.raises(blocks.BlockError, match="release"):
        blocks.parse_wake(WAKE_TEXT.replace("71.43", "500"), path, 1.8)


def test_parse_wake_takes_out_the_held_frequency_error(tmp_path):
    path = tmp_path / "wake_edges.txt"
    edges_file(path, 40e-12)
    f_target = 25 * 156.25e6                      # 3.90625 GHz; the deck's tank ran 0.2 % slow
    got = blocks.parse_wake(WAKE_TEXT, path, 1.8, f_target=f_target)
    f = 3.8984375e9
    t_fb = 1e-9 + 6.4e-9 * 12 + 40e-12            # the first reference edge after 71.43 ns is 77.8 ns
    want = 40e-12 - (t_fb - blocks.WAKE_EN_S) * (f_target - f) / f
    assert got["wake_error_s"] == pytest.approx(want, rel=1e-6)
    # a slow tank made the edge late: the correction is earlier, about 0.2 % of the 47.5 ns
    assert got["wake_error_s"] < 40e-12 - 90e-12
    assert got["wake_f_error_ppm"] == pytest.approx(-2000.0, rel=1e-6)
    # a tank far from the target is refused
    with pytest.raises(blocks.BlockError, match="GHz"):
        blocks.parse_wake(WAKE_TEXT.replace("3.898437500", "3.2"), path, 1.8, f_target=f_target)
    with pytest.raises(blocks.BlockError, match="wake_f_ghz"):
        blocks.parse_wake(WAKE_TEXT.replace("wake_f_ghz", "f"), path, 1.8, f_target=f_target)


# ---- the wake from two block runs: standby_start.sp (the oscillator's start) and wake_release.sp ----

START_TEXT = """wake_dv_c1_mv = 0.14
wake_dv_vctrl_mv = -2.5
wake_dv_vc3_mv = -64.0
entry_dv_c1_mv = -0.21
entry_dv_vctrl_mv = 1.5
entry_dv_vc3_mv = 3.0
wake_swing_v = 1.1
wake_f_ghz = 3.90625
start_lead_ps = 100
release_edge_ns = 71.415
"""
F25 = 25 * 156.25e6


def test_start_deck_bits_and_voltage():
    text = blocks.start_deck(10, 0.85)
    assert ".param v0=0.85000 bit3=1 bit2=0 bit1=1 bit0=0" in text
    assert ".param v0=0.90000 bit3=0 bit2=1 bit1=0 bit0=1" in blocks.start_deck(5, 0.9)
    for bad in ((16, 0.9), (3, 2.0)):
        with pytest.raises(blocks.BlockError):
            blocks.start_deck(*bad)
    with pytest.raises(blocks.BlockError, match="once"):
        blocks.start_deck(3, 0.9, text="* no param line\n")


def test_parse_start_known_answer_and_units():
    got = blocks.parse_start(START_TEXT, F25)
    assert got["wake_dv_c1_v"] == pytest.approx(0.14e-3, rel=1e-9)
    assert got["wake_dv_vctrl_v"] == pytest.approx(-2.5e-3, rel=1e-9)
    assert got["wake_dv_vc3_v"] == pytest.approx(-64.0e-3, rel=1e-9)
    assert got["entry_dv_v"] == pytest.approx((54 * -0.21 + 1.1 * 1.5 + 0.8 * 3.0) / 55.9 * 1e-3, rel=1e-9)
    # the tank at the target: the crossing as measured
    assert got["lead_s"] == pytest.approx(100e-12, rel=1e-9)
    assert got["swing_v"] == pytest.approx(1.1, rel=1e-9)
    assert got["wake_f_error_ppm"] == pytest.approx(0.0, abs=1e-6)


def test_parse_start_takes_out_the_held_frequency_error():
    # a tank 0.1 % fast: at the target its crossing (41.015 ns after the start at 30.3 ns) comes 41.015 ps
    # later, 58.985 ps before the edge instead of 100
    text = START_TEXT.replace("wake_f_ghz = 3.90625", f"wake_f_ghz = {F25 * 1.001 / 1e9:.9f}")
    got = blocks.parse_start(text, F25)
    assert got["lead_s"] == pytest.approx(58.985e-12, rel=1e-4)
    assert got["wake_f_error_ppm"] == pytest.approx(1000.0, rel=1e-6)
    # a slow one: earlier, so a longer lead
    text = START_TEXT.replace("wake_f_ghz = 3.90625", f"wake_f_ghz = {F25 * 0.999 / 1e9:.9f}")
    assert blocks.parse_start(text, F25)["lead_s"] == pytest.approx(141.015e-12, rel=1e-4)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("start_lead_ps", "lead"), "start_lead_ps"),
    (lambda t: t.replace("start_lead_ps = 100", "start_lead_ps = 300"), "period"),      # beyond a period
    (lambda t: t.replace("start_lead_ps = 100", "start_lead_ps = -5"), "period"),
    (lambda t: t.replace("wake_f_ghz = 3.90625", "wake_f_ghz = 3.2"), "GHz"),
    (lambda t: t.replace("wake_swing_v = 1.1", "wake_swing_v = 0.05"), "swing"),         # not running
    (lambda t: t.replace("release_edge_ns = 71.415", "release_edge_ns = 77.815"), "edge"),
    (lambda t: t.replace("entry_dv_vc3_mv = 3.0", "entry_dv_vc3_mv = x"), "number"),
    (lambda t: "", "wake_dv_c1_mv"),
])
def test_parse_start_missing_or_garbled_fails(edit, match):
    with pytest.raises(blocks.BlockError, match=match):
        blocks.parse_start(edit(START_TEXT), F25)


@pytest.mark.parametrize("lead_ps, f", [(50.0, 4e9), (0.0, 3.90625e9), (240.0, 4.0625e9), (-30.0, 4e9)])
def test_release_phase_puts_the_crossing_where_the_start_had_it(lead_ps, f):
    ph = blocks.release_phase_deg(lead_ps * 1e-12, f)
    assert 0 <= ph < 360
    t_edge = blocks.RELEASE_EDGE_S
    # the sine's rising zero crossing of 2 amp sin(2 pi f t + ph) at t_edge - lead (mod a period)
    t_c = t_edge - lead_ps * 1e-12
    phase = 2 * np.pi * f * t_c + np.radians(ph)
    assert np.sin(phase) == pytest.approx(0.0, abs=1e-6) and np.cos(phase) > 0.99
    # a quarter period later it is at its peak (a swapped sign or a half-period error would not be)
    assert np.sin(phase + np.pi / 2) == pytest.approx(1.0, rel=1e-6)


def test_release_phase_known_value():
    # 4 GHz, the edge at 20.215 ns = 80.86 periods; a 50 ps (0.2 period) lead: 360 x (0.2 - 0.86) = -237.6
    assert blocks.release_phase_deg(50e-12, 4e9) == pytest.approx(122.4, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.release_phase_deg(float("nan"), 4e9)


def test_release_deck_filling():
    text = blocks.release_deck(26, 123.4, 0.55)
    assert ".param fin=4.0625e+09 amp=0.55000 sel=1 ph=123.4000" in text
    assert ".param fin=3.90625e+09 amp=0.50000 sel=0 ph=0.0000" in blocks.release_deck(25, 0.0, 0.5)
    for bad in ((24, 10, 0.5), (25, 360, 0.5), (25, -1, 0.5), (25, 10, 2.0)):
        with pytest.raises(blocks.BlockError):
            blocks.release_deck(*bad)
    with pytest.raises(blocks.BlockError, match="once"):
        blocks.release_deck(25, 10, 0.5, text="* none\n")


def release_text(err_ps, n=25, period_dev_ps=0.0, drst_ps=260.0):
    rel = 20.215
    nxt = rel + 6.4
    fb1 = nxt + err_ps * 1e-3
    fb2 = fb1 + n / (n * 156.25e6) * 1e9 + period_dev_ps * 1e-3
    return (f"rel_ref_ns = {rel:.6g}\ndrst_fall_ns = {rel + drst_ps * 1e-3:.6g}\nnext_ref_ns = {nxt:.6g}\n"
            f"fb1_ns = {fb1:.7g}\nfb2_ns = {fb2:.7g}\nfb1_vs_next_ref_ps = {err_ps:.6g}\n")


@pytest.mark.parametrize("err_ps", [-183.0, 46.0, 215.5])
def test_parse_release_known_answer_and_sign(err_ps):
    got = blocks.parse_release(release_text(err_ps), 25)
    assert got["wake_error_s"] == pytest.approx(err_ps * 1e-12, rel=1e-9)
    assert got["release_delay_s"] == pytest.approx(260e-12, rel=1e-3)


@pytest.mark.parametrize("text", [
    release_text(46.0, period_dev_ps=80.0),                        # not N input periods (a quarter is 64 ps)
    release_text(46.0).replace("fb1_vs_next_ref_ps = 46", "fb1_vs_next_ref_ps = -46"),   # disagrees with its edges
    release_text(46.0, drst_ps=-20.0),                             # drst before the releasing edge
    release_text(46.0).replace("rel_ref_ns = 20.215", "rel_ref_ns = 26.615"),
    release_text(3300.0),                                          # fb1 farther than half a period
    release_text(46.0).replace("fb2_ns", "fb2"),
    release_text(46.0).replace("= 46", "= nan"),
])
def test_parse_release_garbled_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_release(text, 25)


def test_measure_wake_chains_the_two_runs(monkeypatch, tmp_path):
    calls = []

    def fake_run(deck_text, folder, name, corner, op_cosh=False):
        calls.append((name, deck_text))
        # only the start run (its operating point's gmin stepping) may pass the varactor's cosh overflows
        assert op_cosh == (name == "standby_start")
        if name == "standby_start":
            assert ".param v0=0.84000 bit3=1 bit2=0 bit1=1 bit0=0" in deck_text
            return START_TEXT
        assert name == "wake_release"
        return release_text(-75.0)

    monkeypatch.setattr(blocks, "_run", fake_run)
    hold = {"hold_leak_a": 3e-11, "hold_supply_a": 1e-4}
    got = blocks.measure_wake(tmp_path, "tt", 10, 0.84, n=25, hold=hold)
    assert [c[0] for c in calls] == ["standby_start", "wake_release"]
    # the release deck got the start's phase (100 ps lead at 3.90625 GHz) and half its 1.1 V swing
    ph = blocks.release_phase_deg(100e-12, F25)
    filled = re.search(r"(?m)^\.param fin=(\S+) amp=(\S+) sel=(\S+) ph=(\S+)$", calls[1][1]).groups()
    assert float(filled[3]) == pytest.approx(ph, rel=1e-6) and filled[1:3] == ("0.55000", "0")
    assert got["wake_error_s"] == pytest.approx(-75e-12, rel=1e-9)
    assert got["wake_dv_vc3_v"] == pytest.approx(-64e-3, rel=1e-9)
    assert got["hold_leak_a"] == 3e-11 and got["wake_phase_deg"] == pytest.approx(ph, rel=1e-9)
    assert set(blocks.STANDBY_KEYS) <= set(got)
