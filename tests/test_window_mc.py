"""The window margin sweep's own arithmetic (benches/window_mc.py): the zero-charge offset and the
margins to the window's edges, the mismatch header, a garbled or missing charge line."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import window_mc  # noqa: E402
from dilaro import blocks, spice  # noqa: E402


def wmq_text(z_ps, gain=4e-15 / 1e-12, offsets=(0.0, 20.13, -20.13, 40.13, -40.13, 150.13)):
    """WMQ lines of a loop whose charge per cycle is gain x (offset - z): zero at z_ps."""
    return "\n".join(f"WMQ n={k} off_ps={d:g} q={gain * (d - z_ps) * 1e-12:.6e} from=0 to=1"
                     for k, d in enumerate(offsets)) + "\n"


@pytest.mark.parametrize("z_ps", [+5.0, -7.5])
def test_margins_known_answer(z_ps):
    points = window_mc.charge_points(wmq_text(z_ps))
    z, m_hi, m_lo = window_mc.margins(-31.0e-12, 44.0e-12, points)
    assert z == pytest.approx(z_ps * 1e-12, rel=1e-6)
    # each margin to its own edge: a swapped edge or sign would be off by tens of ps
    assert m_hi == pytest.approx((44.0 - z_ps) * 1e-12, rel=1e-6)
    assert m_lo == pytest.approx((z_ps + 31.0) * 1e-12, rel=1e-6)


def test_margins_use_only_the_points_near_zero():
    # a far point that breaks the line (the pump saturated there) is left out of the zero's fit
    text = wmq_text(3.0) + "WMQ n=9 off_ps=150.13 q=1e-12 from=0 to=1\n"
    z, _, _ = window_mc.margins(-40e-12, 40e-12, window_mc.charge_points(text))
    assert z == pytest.approx(3.0e-12, rel=1e-6)


def test_margins_fail_without_a_window_about_zero_or_enough_points():
    points = window_mc.charge_points(wmq_text(2.0))
    with pytest.raises(blocks.BlockError):
        window_mc.margins(5e-12, 40e-12, points)           # the window does not hold 0
    with pytest.raises(blocks.BlockError):
        window_mc.margins(-40e-12, 40e-12, points[:2])     # two offsets: no line


def test_charge_points_missing_or_garbled_fail():
    with pytest.raises(blocks.BlockError):
        window_mc.charge_points("LDW n=0 off_ps=0 ok=1 v=1.8 v_early=1.8 v_late=1.8\n")
    with pytest.raises(blocks.BlockError):
        window_mc.charge_points("WMQ n=0 off_ps=0 q=oops from=0 to=1\n")
    with pytest.raises(blocks.BlockError):
        window_mc.charge_points("WMQ n=0 q=1e-15 from=0 to=1\n")


def test_mismatch_header_switches_mismatch_on_with_the_seed():
    text = window_mc.mismatch_header(spice.corners()["fast"], 7)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert text.rstrip().endswith(".option seed=7")


def test_summary_names_the_smallest_margin_in_either_order():
    rows = [dict(corner="fast", seed=1.0, lo_ps=-31.0, hi_ps=32.0, z_ps=-4.0, m_hi_ps=36.0, m_lo_ps=27.0, runs=4.0),
            dict(corner="fast", seed=2.0, lo_ps=-30.0, hi_ps=31.0, z_ps=9.0, m_hi_ps=22.0, m_lo_ps=39.0, runs=4.0)]
    for order in (rows, rows[::-1]):
        line = window_mc.summary(order)[0]
        assert "smallest margin 22.00 ps (late edge, seed 2)" in line
