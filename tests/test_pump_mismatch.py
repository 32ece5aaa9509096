"""Known-answer tests of dilaro.measure.pump_mismatch and of read_wrdata's scale (the bench cp)."""
import numpy as np
import pytest

from dilaro import measure
from dilaro.measure import MeasureError, pump_mismatch

V = np.round(np.arange(0.40, 1.3001, 0.01), 4)


def test_constant_two_percent_known_answer():
    up = np.full(len(V), 100e-6)
    dn = np.full(len(V), 98e-6)
    mm = pump_mismatch(V, up, dn)
    assert mm.pct == pytest.approx(100 * 2 / 99, rel=1e-9)      # 2.0202 %, not 2 % of either side
    assert mm.signed_pct > 0


def test_factor_two_is_not_a_few_percent():
    up = np.full(len(V), 100e-6)
    mm = pump_mismatch(V, up, up / 2)
    assert mm.pct == pytest.approx(100 * 50 / 75)                  # 66.7 %


def test_sign_follows_the_stronger_side():
    up = np.full(len(V), 98e-6)
    dn = np.full(len(V), 100e-6)
    mm = pump_mismatch(V, up, dn)
    assert mm.signed_pct == pytest.approx(-100 * 2 / 99)
    assert mm.pct == pytest.approx(100 * 2 / 99)


def _two_bumps(first, second):
    """dn = 100 uA; up is 1.5 % high at 0.5 V and 2.5 % low at 1.2 V, or the other way round."""
    up = np.full(len(V), 100e-6)
    a, b = np.argmin(abs(V - 0.5)), np.argmin(abs(V - 1.2))
    up[a] *= 1 + first
    up[b] *= 1 + second
    return up, np.full(len(V), 100e-6)


@pytest.mark.parametrize("first, second, where", [(0.015, -0.025, 1.2), (-0.025, 0.015, 0.5)])
def test_worst_is_picked_in_both_orders(first, second, where):
    up, dn = _two_bumps(first, second)
    mm = pump_mismatch(V, up, dn)
    assert mm.at_v == pytest.approx(where)
    assert mm.pct == pytest.approx(100 * 0.025 / (1 - 0.0125), rel=1e-9)
    assert mm.signed_pct < 0


def test_points_outside_the_window_do_not_count():
    v = np.round(np.arange(0.30, 1.4001, 0.01), 4)
    up = np.full(len(v), 100e-6)
    up[0] = up[-1] = 150e-6                                         # 0.30 and 1.40 V: outside
    mm = pump_mismatch(v, up, np.full(len(v), 100e-6))
    assert mm.pct == pytest.approx(0.0, abs=1e-12)


def test_sweep_short_of_the_window_raises():
    v = V[V <= 1.2]
    with pytest.raises(MeasureError, match="does not cover"):
        pump_mismatch(v, np.full(len(v), 1e-4), np.full(len(v), 1e-4))


@pytest.mark.parametrize("bad", ["nan", "negative", "length", "order"])
def test_garbled_sweeps_raise(bad):
    v, up, dn = V.copy(), np.full(len(V), 1e-4), np.full(len(V), 1e-4)
    if bad == "nan":
        up[10] = np.nan
    elif bad == "negative":
        dn = -dn                                                    # a sign slip: dn as i(vm) of the up run
    elif bad == "length":
        dn = dn[:-1]
    elif bad == "order":
        v = v[::-1]
    with pytest.raises(MeasureError):
        pump_mismatch(v, up, dn)


def test_read_wrdata_takes_a_dc_sweep_by_its_scale(tmp_path):
    f = tmp_path / "cp_window.txt"
    f.write_text(" v-sweep vv iup idn\n 0.4 0.4 1e-4 1e-4\n 0.41 0.41 1.01e-4 1e-4\n")
    v, (up, dn) = measure.read_wrdata(f, ["iup", "idn"], scale="v-sweep")
    assert list(v) == [0.4, 0.41] and up[1] == 1.01e-4
    with pytest.raises(MeasureError, match="not time"):
        measure.read_wrdata(f, ["iup"])
