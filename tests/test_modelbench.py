"""benches/model.py's own picks: the worst of a set of times (either order; a start that never locked
makes the figure unprinted), the farthest bandwidth from nominal, and the oscillator's L(f) to S_phi."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402


@pytest.mark.parametrize("times", [[1.2e-6, 2.5e-6], [2.5e-6, 1.2e-6]])
def test_worst_time_is_the_largest_in_either_order(capsys, times):
    bench.worst_time("relock_time_us", times)
    assert capsys.readouterr().out.strip() == "relock_time_us = 2.5"


def test_worst_time_without_lock_prints_no_figure(capsys):
    bench.worst_time("fallback_lock_time_us", [1e-6, math.inf])
    out = capsys.readouterr().out
    assert "fallback_lock_time_us =" not in out and out.startswith("note: fallback_lock_time_us")


@pytest.mark.parametrize("values", [[1.5e6, 2.3e6], [2.3e6, 1.5e6]])
def test_farthest_in_ratio(values):
    # 1.5 MHz is 1.33x below 2 MHz, 2.3 MHz only 1.15x above
    assert bench.farthest(values, 2e6) == 1.5e6


def test_oscillator_l_to_one_sided_s_phi():
    osc = {"l_dbc_hz": lambda f: np.full(np.shape(f), -110.0)}
    assert bench.osc_s_phi(osc, np.array([1e6]))[0] == pytest.approx(2e-11)
