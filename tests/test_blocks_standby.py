"""The warm standby's block-run parsers (dilaro.blocks: parse_hold, wake_deck, parse_wake) on known answers.

Inputs are built here: printed figure lines as the decks print them, and a wrdata file of a reference,
an fb train of a stated fb - ref and a retimer's reset falling at a stated time.
"""

import numpy as np
import pytest

from dilaro import blocks

HOLD_TEXT = """hold_dvdt_mv_per_ms = 0.506111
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
    # (68 x -0.21 + 1.1 x 1.5 + 0.8 x 3.0) / 69.9 mV
    assert got["entry_dv_v"] == pytest.approx((68 * -0.21 + 1.1 * 1.5 + 0.8 * 3.0) / 69.9 * 1e-3, rel=1e-9)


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
