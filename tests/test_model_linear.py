"""Linear analysis of dilaro.model against loops whose figures follow from textbook equations.

Second-order type-II loop (C1 in series with R, C2 negligible, no R3/C3), Kv in Hz/V so that the
2 pi of the phase detector and of the oscillator cancel:
    wn = sqrt(Icp Kv / (N C1)),  zeta = R C1 wn / 2,
    w3db = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)),
    wc = wn sqrt(2 zeta^2 + sqrt(4 zeta^4 + 1)),  PM = atan(2 zeta wc / wn),
    |T(ju wn)|^2 = (1 + 4 zeta^2 u^2) / ((1 - u^2)^2 + 4 zeta^2 u^2), peak at u^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2).
"""

import math
import subprocess
import sys

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from dilaro import model
from dilaro.model import ModelError, analyse, wrap_deg

ICP, KV, N, C1 = 100e-6, 200e6, 25, 40e-12
FAST_REF = 1e13          # a reference so fast that the sampled loop is the continuous one


def textbook(zeta, icp=ICP, kv=KV, n=N, c1=C1):
    wn = math.sqrt(icp * kv / (n * c1))
    r = 2 * zeta / (c1 * wn)
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    pm = math.degrees(math.atan(2 * zeta * wc / wn))
    u2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = 10 * math.log10((1 + 4 * zeta ** 2 * u2) / ((1 - u2) ** 2 + 4 * zeta ** 2 * u2))
    return r, {"bw_3db_hz": w3 / (2 * math.pi), "crossover_hz": wc / (2 * math.pi), "phase_margin_deg": pm,
               "peaking_db": peak}


@pytest.mark.parametrize("zeta", [0.5, 0.8, 1.5])
def test_second_order_type_two_matches_textbook(zeta):
    r, want = textbook(zeta)
    got = analyse(ICP, KV, N, FAST_REF, r, C1, C1 * 1e-6)
    for key in ("bw_3db_hz", "crossover_hz", "phase_margin_deg"):
        assert got[key] == pytest.approx(want[key], rel=1e-3), key
        assert got["sampled_" + key] == pytest.approx(want[key], rel=1e-3), key
    assert got["peaking_db"] == pytest.approx(want["peaking_db"], abs=2e-3)


def test_textbook_the_other_way_a_wanted_bandwidth_gives_the_design():
    # From a wanted -3 dB bandwidth and damping, the textbook gives wn, hence C1 and R; the model
    # must read the same bandwidth back (and not a factor-2 neighbour).
    want_bw, zeta = 2.0e6, 1.0
    wn = 2 * math.pi * want_bw / math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    c1 = ICP * KV / (N * wn ** 2)
    r = 2 * zeta / (c1 * wn)
    got = analyse(ICP, KV, N, FAST_REF, r, c1, c1 * 1e-6)
    assert got["bw_3db_hz"] == pytest.approx(want_bw, rel=1e-3)


def test_factor_two_in_icp_moves_every_figure():
    r, _ = textbook(0.8)
    one = analyse(ICP, KV, N, 156.25e6, r, C1, C1 / 20, 3.9e3, 1e-12)
    two = analyse(2 * ICP, KV, N, 156.25e6, r, C1, C1 / 20, 3.9e3, 1e-12)
    assert two["bw_3db_hz"] / one["bw_3db_hz"] > 1.3
    assert two["crossover_hz"] / one["crossover_hz"] > 1.3
    assert abs(two["phase_margin_deg"] - one["phase_margin_deg"]) > 0.1
    assert abs(two["peaking_db"] - one["peaking_db"]) > 0.05
    assert two["sampled_bw_3db_hz"] / one["sampled_bw_3db_hz"] > 1.3


def test_third_order_margin_at_a_known_crossover():
    # C2 pole, no R3: arg G = -180 + atan(w R C1) - atan(w R Cs), Cs = C1 C2 / (C1 + C2);
    # |G| = Icp Kv / (N w^2 (C1 + C2)) * sqrt(1 + (w R C1)^2) / sqrt(1 + (w R Cs)^2).
    r, c2 = 10e3, 4e-12
    cs = C1 * c2 / (C1 + c2)

    def mag(w):
        return ICP * KV / (N * w ** 2 * (C1 + c2)) * math.hypot(1, w * r * C1) / math.hypot(1, w * r * cs)

    wc = brentq(lambda w: math.log(mag(w)), 1e5, 1e9)
    pm = math.degrees(math.atan(wc * r * C1) - math.atan(wc * r * cs))
    got = analyse(ICP, KV, N, FAST_REF, r, C1, c2)
    assert got["crossover_hz"] == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert got["phase_margin_deg"] == pytest.approx(pm, abs=0.02)


def test_negative_margin_reads_negative():
    # A zero far above the crossover and an R3-C3 pole below it: arg G < -180 at the crossover.
    got = analyse(ICP, KV, N, FAST_REF, 50.0, C1, 1e-12, 10e3, 20e-12)
    assert -180 < got["phase_margin_deg"] < 0
    fc = got["crossover_hz"]
    from dilaro import loopcalc   # an independent writing of the same G(s)
    g = loopcalc.open_loop(fc, ICP, KV, N, 50.0, C1, 1e-12, 10e3, 20e-12)
    assert abs(g) == pytest.approx(1, rel=1e-6)
    assert got["phase_margin_deg"] == pytest.approx(math.degrees(np.angle(g)) + 180 - 360 * (np.angle(g) > 0), abs=1e-6)


def test_wrap_reads_minus_three_point_six_not_356():
    assert wrap_deg(356.4) == pytest.approx(-3.6)
    assert wrap_deg(-3.6) == pytest.approx(-3.6)
    assert wrap_deg(180.0) == pytest.approx(180.0)
    assert wrap_deg(-180.0) == pytest.approx(180.0)
    assert wrap_deg(183.6) == pytest.approx(-176.4)


def test_sampled_open_loop_is_the_impulse_invariant_transform():
    # python-control's c2d(method='impulse') of Icp/(2 pi) * filter * oscillator gives T h(kT) as its
    # impulse response; G(z) of the model is the same transform (h(0) = 0 here).
    r, c2, r3, c3, fref = 11.8e3, 2.5e-12, 3.9e3, 1.2e-12, 156.25e6
    a, b, c = model.loop_state_space(KV, N, r, C1, c2, r3, c3)
    sysc = control.ss(a, (b * ICP / (2 * math.pi)).reshape(-1, 1), c.reshape(1, -1), 0)
    sysd = control.c2d(sysc, 1 / fref, method="impulse")
    f = np.array([1e5, 1e6, 5e6, 3e7, 7e7])
    want = np.array([complex(sysd(np.exp(2j * math.pi * x / fref))) for x in f])
    got = model.sampled_open_loop(f, ICP, KV, N, fref, r, C1, c2, r3, c3)
    assert np.allclose(got, want, rtol=1e-9)


def test_sampled_approaches_continuous_when_the_reference_is_fast_and_differs_when_slow():
    r, _ = textbook(0.8)
    fast = analyse(ICP, KV, N, 1000 * 1.7e6, r, C1, C1 / 20)
    for key in ("bw_3db_hz", "crossover_hz", "phase_margin_deg", "peaking_db"):
        assert fast["sampled_" + key] == pytest.approx(fast[key], rel=5e-3), key
    slow = analyse(ICP, KV, N, 6 * fast["bw_3db_hz"], r, C1, C1 / 20)
    assert slow["sampled_phase_margin_deg"] < slow["phase_margin_deg"] - 5
    assert slow["sampled_bw_3db_hz"] > 1.2 * slow["bw_3db_hz"]
    assert slow["sampled_peaking_db"] > slow["peaking_db"] + 0.1
    # at fref = 5 bw the sampled |T| stays above -3 dB up to fref/2: no bandwidth there (nan)
    assert math.isnan(analyse(ICP, KV, N, 5 * fast["bw_3db_hz"], r, C1, C1 / 20)["sampled_bw_3db_hz"])


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "dilaro.model", "analyse", *args], capture_output=True, text=True)


GOOD = ["--icp", "100e-6", "--kv", "185e6", "--n", "25", "--fref", "156.25e6", "--r", "11.8e3", "--c1", "40e-12",
        "--c2", "2.5e-12"]


def test_cli_prints_the_eight_figures():
    out = run_cli(*GOOD, "--r3", "3.9e3", "--c3", "1.2e-12")
    assert out.returncode == 0, out.stderr
    figs = dict(line.split(" = ") for line in out.stdout.strip().splitlines())
    assert set(figs) == {p + k for p in ("", "sampled_") for k in ("crossover_hz", "phase_margin_deg", "bw_3db_hz",
                                                                    "peaking_db")}
    want = analyse(100e-6, 185e6, 25, 156.25e6, 11.8e3, 40e-12, 2.5e-12, 3.9e3, 1.2e-12)
    assert float(figs["bw_3db_hz"]) == pytest.approx(want["bw_3db_hz"], rel=1e-5)


@pytest.mark.parametrize("bad", [("--icp", "0"), ("--c1", "-40e-12"), ("--kv", "nan"), ("--r", "inf"),
                                 ("--n", "-25")])
def test_cli_zero_negative_or_non_finite_exits_two(bad):
    args = list(GOOD)
    k = args.index(bad[0])
    args[k + 1] = bad[1]
    out = run_cli(*args)
    assert out.returncode == 2
    assert out.stdout == ""
    assert bad[0].lstrip("-") in out.stderr


def test_cli_missing_parameter_or_half_a_pole_exits_two():
    out = run_cli(*GOOD[2:])          # no --icp
    assert out.returncode == 2 and out.stdout == "" and "icp" in out.stderr
    out = run_cli(*GOOD, "--r3", "3.9e3")
    assert out.returncode == 2 and out.stdout == "" and "c3" in out.stderr


def test_analyse_refuses_bad_values_directly():
    with pytest.raises(ModelError, match="c2"):
        analyse(ICP, KV, N, 156.25e6, 10e3, C1, 0.0)
    with pytest.raises(ModelError, match="r3"):
        analyse(ICP, KV, N, 156.25e6, 10e3, C1, 1e-12, r3=3e3)


def test_linear_figures_take_the_gear_at_the_lock_point(tmp_path):
    from pathlib import Path
    p = model.load_params(Path(__file__).parent / "cases" / "model_params_example.json")
    v = model.lock_point(p, 9, 25)
    assert model.f_at(p, 9, v) == pytest.approx(25 * p.fref, rel=1e-12)
    kv = model.kv_at(p, 9, v)
    for gear, r in (("track", p.r_track), ("acq", p.r_acq)):
        icp = sum(model.icp_at(p, gear, v)) / 2
        want = analyse(icp, kv, 25, p.fref, r, p.c1, p.c2, p.r3, p.c3 + p.c_var)
        got = model.linear_figures(p, 9, 25, gear)
        assert got["bw_3db_hz"] == pytest.approx(want["bw_3db_hz"], rel=1e-9)
        assert got["sampled_peaking_db"] == pytest.approx(want["sampled_peaking_db"], rel=1e-9)
    assert model.linear_figures(p, 9, 25, "acq")["icp"] == pytest.approx(16 * model.linear_figures(p, 9, 25, "track")["icp"], rel=0.01)
    with pytest.raises(ModelError, match="gear"):
        model.linear_figures(p, 9, 25, "fast")
    png = tmp_path / "bode.png"
    model.plot_bode(p, 9, 25, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_measured_pump_gain_is_used():
    """kpd (the measured charge gain near zero) replaces the DC currents in the linear figures: twice the
    gain moves the bandwidth up, and the figure reports the gain it used; a non-positive kpd is refused."""
    import json
    from pathlib import Path
    from dilaro import model as m
    raw = json.loads((Path(__file__).parent / "cases" / "model_params_example.json").read_text())
    p0 = m.load_params(raw)
    band = m.pick_band(p0, 25)
    base = m.linear_figures(p0, band, 25, "track")
    dc = base["icp"]
    raw2 = dict(raw, kpd={"track": 2 * dc, "acq": 2 * dc * 16})
    fig = m.linear_figures(m.load_params(raw2), band, 25, "track")
    assert abs(fig["icp"] - 2 * dc) < 1e-12
    assert fig["bw_3db_hz"] > 1.4 * base["bw_3db_hz"]
    assert abs(m.gain_scale(m.load_params(raw2), "track") - 2 * dc / (sum(m.icp_at(p0, "track", p0.vpreset)) / 2)) < 1e-9
    with pytest.raises(m.ModelError):
        m.load_params(dict(raw, kpd={"track": -1e-4, "acq": 1e-3}))
