"""dilaro.loopcalc: the wrapped phase margin, the acquisition resistance as an argument, its CLI."""

import subprocess
import sys

import pytest

from dilaro import loopcalc, model


def test_margin_wraps_into_plus_minus_180():
    assert loopcalc.wrap_deg(356.4) == pytest.approx(-3.6)
    assert loopcalc.wrap_deg(-183.6) == pytest.approx(176.4)
    # a loop whose arg G is below -180 at the crossover (zero far above it, R3-C3 pole below it)
    fig = loopcalc.closed_loop_figures(100e-6, 200e6, 25, 50.0, 40e-12, 1e-12, 10e3, 20e-12)
    assert -180 < fig["pm_deg"] < 0
    want = model.analyse(100e-6, 200e6, 25, 1e13, 50.0, 40e-12, 1e-12, 10e3, 20e-12)["phase_margin_deg"]
    assert fig["pm_deg"] == pytest.approx(want, abs=0.5)       # loopcalc reads the nearest grid point


def test_acquisition_resistance_is_an_argument_and_r_over_4_only_by_default():
    v = loopcalc.design(185e6)
    default = loopcalc.report(185e6, v)[1]
    quarter = loopcalc.report(185e6, v, r_acq=v["r"] / 4)[1]
    measured = loopcalc.report(185e6, v, r_acq=v["r"] / 3.66)[1]
    assert default == quarter
    assert abs(measured["peaking_db"] - quarter["peaking_db"]) > 0.1
    assert abs(measured["bw_hz"] / quarter["bw_hz"] - 1) > 0.03
    assert loopcalc.design(185e6, acq_ratio=3.66)["c3"] > v["c3"]   # R3 C3 follows the (lower) acquisition pole


def test_cli_says_when_r_over_4_is_assumed_and_refuses_bad_input():
    run = lambda *a: subprocess.run([sys.executable, "-m", "dilaro.loopcalc", *a], capture_output=True, text=True)
    out = run("--kv", "185")
    assert out.returncode == 0 and "R/4, assumed" in out.stdout
    out = run("--kv", "185", "--r-acq", "3.1")
    assert out.returncode == 0 and "3.10 kohm, as given" in out.stdout
    assert run("--kv", "0").returncode == 2
    assert run("--kv", "185", "--r-acq", "-3").returncode == 2
