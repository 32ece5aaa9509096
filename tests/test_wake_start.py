"""The wake start sweep's own arithmetic (benches/wake_start.py): the noise current's size from its density,
the figures of a run, the spread, the code check (monotonic, one for one, in any order), the deck's
parameters, a missing or garbled figure."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wake_start  # noqa: E402
from dilaro import blocks  # noqa: E402

RUN = """refw_ps = 633.79
hold_ps = 882.77
start_ps = 6123.06
first_ps = 209.3
period_ps = 255.1
lead_ps = 138.2
swing_v = 1.13281
nbias_rel_v = 0.696481
nbias_end_v = 0.697265
"""


def test_sigma_known_answer():
    # S = 2 sigma^2 TS: 2.0e-11 A/rtHz held 5 ps a sample is 6.325 uA; a factor of 2 in TS is sqrt(2) off
    assert wake_start.sigma_from_density(2.0e-11, 5e-12) == pytest.approx(2.0e-11 / math.sqrt(1e-11), rel=1e-9)
    assert wake_start.sigma_from_density(2.0e-11, 5e-12) == pytest.approx(6.3246e-6, rel=1e-4)
    with pytest.raises(blocks.BlockError):
        wake_start.sigma_from_density(0.0, 5e-12)
    with pytest.raises(blocks.BlockError):
        wake_start.sigma_from_density(-1e-11, 5e-12)


def test_parse_start_reads_every_figure():
    got = wake_start.parse_start(RUN)
    assert got["start_ps"] == pytest.approx(6123.06, rel=1e-9)
    assert got["refw_ps"] == pytest.approx(633.79, rel=1e-9)
    assert got["lead_ps"] == pytest.approx(138.2, rel=1e-9)


@pytest.mark.parametrize("drop", ["start_ps", "lead_ps", "swing_v"])
def test_parse_start_refuses_a_missing_figure(drop):
    text = "\n".join(line for line in RUN.splitlines() if not line.startswith(drop))
    with pytest.raises(blocks.BlockError, match=drop):
        wake_start.parse_start(text)


def test_parse_start_refuses_a_garbled_figure_and_no_start():
    with pytest.raises(blocks.BlockError):
        wake_start.parse_start(RUN.replace("start_ps = 6123.06", "start_ps = nan?"))
    with pytest.raises(blocks.BlockError, match="no start"):
        wake_start.parse_start(RUN.replace("swing_v = 1.13281", "swing_v = 0.004"))


def test_parse_noise():
    held = "op_vd_v = 0.0055\nop_pre_v = 1.8\nin_a_rthz = 2.0e-11\n"
    free = "op_vd_v = 0\nop_pre_v = 0.0\nin_a_rthz = 1.67654e-11\n"
    assert wake_start.parse_noise(free, 0, 1.8) == pytest.approx(1.67654e-11, rel=1e-9)
    assert wake_start.parse_noise(held, 1, 1.8) == pytest.approx(2.0e-11, rel=1e-9)
    # the hold in the other state than asked, either way, fails
    with pytest.raises(blocks.BlockError, match="pre"):
        wake_start.parse_noise(free, 1, 1.8)
    with pytest.raises(blocks.BlockError, match="pre"):
        wake_start.parse_noise(held, 0, 1.8)
    with pytest.raises(blocks.BlockError):
        wake_start.parse_noise("op_vd_v = 0\nop_pre_v = 0\n", 0, 1.8)
    with pytest.raises(blocks.BlockError):
        wake_start.parse_noise("op_pre_v = 0\nin_a_rthz = -1e-11\n", 0, 1.8)
    with pytest.raises(blocks.BlockError, match="op_pre_v"):
        wake_start.parse_noise("in_a_rthz = 1e-11\n", 0, 1.8)


def test_spread_known_answer():
    assert wake_start.spread_ps([10.0, 12.0]) == pytest.approx(1.0, rel=1e-9)
    assert wake_start.spread_ps([5.0, 5.0, 8.0, 2.0]) == pytest.approx(math.sqrt(4.5), rel=1e-9)
    with pytest.raises(blocks.BlockError):
        wake_start.spread_ps([3.0])


def rows(step=6.5, lag=5700.0, codes=(0, 9, 18, 27)):
    return [(c, 400.0 + step * c, 400.0 + step * c + lag) for c in codes]


@pytest.mark.parametrize("order", [1, -1])
def test_code_check_one_for_one_in_either_order(order):
    mono, dev, slope = wake_start.code_check(rows()[::order])
    assert mono
    assert dev == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(1.0, rel=1e-9)


def test_code_check_finds_a_slope_of_two_and_a_step_back():
    half = [(c, d, 400.0 + 2 * (d - 400.0) + 5700.0) for c, d, _ in rows()]
    mono, dev, slope = wake_start.code_check(half)
    assert mono and slope == pytest.approx(2.0, rel=1e-9) and dev > 50
    back = rows()
    back[2] = (back[2][0], back[2][1], back[1][2] - 1.0)
    assert not wake_start.code_check(back)[0]
    with pytest.raises(blocks.BlockError):
        wake_start.code_check(rows()[:2])


def test_code_params_and_deck_text():
    assert wake_start.code_params(37) == {"c0": 1, "c1": 0, "c2": 1, "c3": 0, "c4": 0, "c5": 1}
    with pytest.raises(ValueError):
        wake_start.code_params(64)
    text = wake_start.deck_text(wake_start.DECK, dict(wake_start.code_params(37), sig=6.3e-6))
    line = [ln for ln in text.splitlines() if ln.startswith(".param ")][0]
    assert " c5=1 " in line and " c4=0 " in line and " c0=1 " in line and "sig=6.3e-06" in line
    with pytest.raises(blocks.BlockError, match="no parameter"):
        wake_start.deck_text(wake_start.DECK, {"nosuch": 1})


def test_summary_misses_a_corner_with_a_wide_spread():
    base = dict(refw_ps=600.0, hold_ps=850.0, first_ps=209.0, period_ps=255.0, swing_v=1.1, nbias_rel_v=0.7, nbias_end_v=0.7)
    data = [dict(base, kind="noise", seed=s, code=32, start_ps=6100.0 + d, lead_ps=138.0 + d)
            for s, d in enumerate((0.0, 3.0, -3.0, 1.0), 1)]
    data += [dict(base, kind="code", seed=1, code=c, refw_ps=r, hold_ps=r + 250, start_ps=s_, lead_ps=138.0)
             for c, r, s_ in rows(codes=(0, 9, 18))]
    data += [dict(base, kind="mm", seed=101, code=32, start_ps=6100.0, lead_ps=150.0, first_ps=210.0)]
    lines, ok = wake_start.summarise("tt", data, 2e-11, 6.3e-6)
    assert not ok and lines[-1] == "tt: MISSED"
    calm = [dict(r, start_ps=6100.0 + 0.1 * (r["seed"] % 2)) if r["kind"] == "noise" else r for r in data]
    lines, ok = wake_start.summarise("tt", calm, 2e-11, 6.3e-6)
    assert ok and lines[-1] == "tt: met"
    # a mismatch sample whose start moves 6 ps misses, whichever way
    for moved in (215.0, 203.0):
        far = [dict(r, first_ps=moved) if r["kind"] == "mm" else r for r in calm]
        assert not wake_start.summarise("tt", far, 2e-11, 6.3e-6)[1]


def test_fb_time_corrects_the_frequency_and_residual_wraps():
    # a tank 1 % slow over 38 ns from its start to fb: the edge at N fref comes 380 ps earlier
    f = 0.99 * 25 * wake_start.FREF / 1e9
    assert wake_start.fb_time(7000.0, -31000.0, f, 25) == pytest.approx(7000.0 - 380.0, rel=1e-6)
    # exact frequency: no correction; N = 26 against N = 25 at the same frequency differs in sign of the error
    assert wake_start.fb_time(7000.0, -31000.0, 25 * wake_start.FREF / 1e9, 25) == pytest.approx(7000.0, rel=1e-12)
    assert wake_start.fb_time(7000.0, -31000.0, 25 * wake_start.FREF / 1e9, 26) < 7000.0 - 1000.0
    assert wake_start.residual_ps(6964.9) == pytest.approx(564.9, rel=1e-9)
    assert wake_start.residual_ps(6100.0) == pytest.approx(-300.0, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        wake_start.fb_time(7000.0, -31000.0, 3.9, 24)


def test_parse_fb_and_the_fb_summary():
    text = "refw_ps = 630.2\nhold_ps = -31107.7\nfb1_ps = 7213.76\nf_ghz = 3.88088\n"
    got = wake_start.parse_fb(text)
    assert got["fb1_ps"] == pytest.approx(7213.76, rel=1e-9) and got["f_ghz"] == pytest.approx(3.88088, rel=1e-9)
    with pytest.raises(blocks.BlockError, match="fb1_ps"):
        wake_start.parse_fb(text.replace("fb1_ps", "fb_ps"))
    with pytest.raises(blocks.BlockError, match="GHz"):
        wake_start.parse_fb(text.replace("3.88088", "0.001"))
    rows = [dict(kind=f"fb{n}", code=c, refw_ps=400.0 + 6.5 * c, at_ps=6800.0 + 6.5 * c + n)
            for n in (25, 26) for c in (63, 0, 21, 42)]
    lines, ok = wake_start.summarise_fb("tt", rows)
    assert ok and "code 0: +425.0" in lines[0] and "code 0: +426.0" in lines[1]
    bent = [dict(r, at_ps=r["at_ps"] + (40.0 if r["code"] == 21 else 0.0)) for r in rows]
    assert not wake_start.summarise_fb("tt", bent)[1]
