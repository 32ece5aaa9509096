"""benches/loop.py's standby_figures (windows C and D of the loop bench's standby deck) on a synthetic run.

The run is built here, sample by sample, with every edge a breakpoint of the grid (so that a linear
crossing is exact): an ideal reference; fb at a stated error before the standby (SETTLED_PS), none while
the divider is held, and after the wake's release an error that starts at E0_PS and decays with TAU_S to
SETTLED_PS; the supply drawing I_RUN, then I_ENTRY for the entry's first 100 ns, then I_HOLD; the tank's
swing stopping and restarting at stated times. Known answers: the relock from the pin's fall (not its
rise), the power over [rise + POWER_SETTLE_S, fall] (not from the rise), the relock timed to the signed
settled error (its magnitude gives no relock), the first gear change as the default time before which
the pin may not rise, and a pin that rises before a given time, a missing log line and a cold standby
give no figure.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dilaro import spice, standby

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

NS, PS = 1e-9, 1e-12
TREF = 1 / loop.FREF
VDD = 1.8
RISE, FALL, END = 400 * NS, 600 * NS, 1300 * NS     # the pin (Icarus log), the run's end
T_OFF, T_ON = RISE + 45 * NS, FALL + 45 * NS         # en_core
DIV_FALL = T_ON + 40 * NS                            # div_rst falls; the release is the next ref edge
SETTLED_PS, E0_PS, TAU_S = -8.0, 60.0, 40 * NS
I_RUN, I_ENTRY, I_HOLD = 10e-3, 5e-3, 0.4e-3


def _pulse_points(edges, width, e=30 * PS):
    pts = []
    for r in edges:
        pts += [(r, 0.0), (r + e, VDD), (r + width, VDD), (r + width + e, 0.0)]
    return pts


def _synthetic(folder, settled_ps=SETTLED_PS, rise=RISE, en_bias_low=False):
    ref = 0.8 * NS + TREF * np.arange(int((END - 1 * NS) / TREF))
    rel = float(ref[ref > DIV_FALL][0])
    errors = {}
    for r in ref:
        if r < T_OFF - TREF:
            errors[r] = settled_ps * PS
        elif r > rel + 0.5 * TREF:     # the first fb edge a period after the release, as the divider's
            errors[r] = (settled_ps + (E0_PS - settled_ps) * math.exp(-(r - rel - TREF) / TAU_S)) * PS
    fb = np.array([r + errors[r] for r in ref if r in errors])
    ref_pts = _pulse_points(ref, TREF / 2)
    fb_pts = _pulse_points(fb, TREF / 2)
    marks = {float(p[0]) for p in ref_pts + fb_pts}
    grid = np.union1d(np.arange(0, END, 50 * PS), np.array(sorted(marks)))
    grid = np.union1d(grid, [T_OFF, T_ON, DIV_FALL, rise, FALL, rise + 100 * NS])
    grid = np.unique(np.round(grid[grid <= END] / 1e-15)) * 1e-15     # whole femtoseconds, each once

    def wave(points):
        p = sorted(points)
        return np.interp(grid, [a for a, _ in [(0.0, 0.0)] + p], [b for _, b in [(0.0, 0.0)] + p])

    w = {"v(ref)": wave(ref_pts), "v(xpll.fb)": wave(fb_pts)}
    step = lambda t0, t1: ((grid >= t0) & (grid < t1)).astype(float)   # noqa: E731
    w["v(en_core)"] = VDD * (1 - step(T_OFF, T_ON))
    w["v(en_bias)"] = VDD * (1 - (step(T_OFF, T_ON) if en_bias_low else 0 * grid))
    w["v(div_rst)"] = VDD * step(T_OFF, DIV_FALL)
    w["v(preset)"] = VDD * step(0, 50 * NS)
    w["v(locked)"] = VDD * (step(100 * NS, T_OFF) + step(T_ON + 300 * NS, END + 1))
    w["v(acq)"] = VDD * step(50 * NS, 100 * NS)
    w["v(en_cp)"] = w["v(en_core)"]
    running = 1 - step(T_OFF + 2.6 * NS, T_ON + 11 * NS)
    swing = 0.4 * np.sin(2 * np.pi * 3.9e9 * grid) * running
    w["v(xpll.ta)"], w["v(xpll.tb)"] = 1.2 + swing / 2, 1.2 - swing / 2
    for key in ("v(xpll.vc3)", "v(xpll.vctrl)", "v(xpll.xlpf.c1t)"):
        w[key] = np.full_like(grid, 0.9)
    w["v(outp)"] = np.zeros_like(grid)
    w["v(outn)"] = np.zeros_like(grid)
    hold = step(rise, T_ON)     # the supply follows the logic: the standby's current until en_core rises
    entry = step(rise, rise + 100 * NS)
    w["i(vdd)"] = -(I_RUN * (1 - hold) + I_ENTRY * entry + I_HOLD * (hold - entry))
    names = list(w)
    np.savetxt(folder / "loop_waves.txt", np.column_stack([grid] + [w[n] for n in names]),
               header=" ".join(["time"] + names), comments="", fmt="%.15e")
    (folder / "loop.log").write_text(
        "dilaro_ctrl_cosim: first gear change at 100000 ps\n"
        f"dilaro_ctrl_cosim: standby pin 1 at {round(rise / PS)} ps\n"
        f"dilaro_ctrl_cosim: standby pin 0 at {round(FALL / PS)} ps\n")
    return ref, rel, errors


LOGIC_W = 0.25e-3       # a stand-in for the logic's HOLD power (dilaro.logicpower's figure)


def _figures(capsys, folder, settled_ps=SETTLED_PS, t_after=RISE - 20 * NS, logic_w=LOGIC_W):
    corner = dict(spice.corners()["tt"], vdd=VDD)
    loop.standby_figures(folder, corner, settled_ps * PS, t_after=t_after, logic_w=logic_w,
                         logic_error=None if logic_w is not None else "the run failed")
    out = capsys.readouterr().out
    found = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("note"):
            key, value = line.split(" = ")
            found[key] = float(value)
    return found, out


def test_relock_is_timed_from_the_fall_to_the_signed_settled_error(tmp_path, capsys):
    ref, rel, errors = _synthetic(tmp_path)
    found, out = _figures(capsys, tmp_path)
    # the first edge from which |e - settled| <= 10 ps to the end
    inside = [r for r in ref if r in errors and r > rel and abs(errors[r] / PS - SETTLED_PS) <= 10.0]
    expected = (inside[0] + 15 * PS - FALL) * 1e6
    assert found["relock_time_us"] == pytest.approx(expected, rel=1e-4)     # printed to 5 digits
    # from the rise it would read 0.2 us more
    assert found["relock_time_us"] < (inside[0] - RISE) * 1e6 - 0.15
    assert found["stby_release_error_ps"] == pytest.approx(E0_PS, rel=1e-6)
    assert found["stby_pin_rise_ns"] == pytest.approx(RISE / NS, rel=1e-9)
    assert found["stby_en_core_fall_ns"] == pytest.approx(T_OFF / NS, rel=1e-4)   # within a 50 ps sample
    # an edge crosses vdd/2 half way up its 30 ps ramp
    assert found["stby_div_release_ns"] == pytest.approx((rel + 15 * PS) / NS, rel=1e-9)


def test_standby_power_is_the_settled_standby_mean(tmp_path, capsys):
    _synthetic(tmp_path)
    found, _ = _figures(capsys, tmp_path)
    assert standby.POWER_SETTLE_S > 100 * NS     # the window starts after the synthetic entry
    assert found["standby_power_analog_mw"] == pytest.approx(I_HOLD * VDD * 1e3, rel=1e-6)
    assert found["standby_power_logic_mw"] == pytest.approx(LOGIC_W * 1e3, rel=1e-9)
    assert found["standby_power_mw"] == pytest.approx(I_HOLD * VDD * 1e3 + LOGIC_W * 1e3, rel=1e-6)


def test_without_the_logics_power_there_is_no_standby_power(tmp_path, capsys):
    _synthetic(tmp_path)
    found, out = _figures(capsys, tmp_path, logic_w=None)
    assert "standby_power_mw" not in found and "the run failed" in out
    assert found["standby_power_analog_mw"] == pytest.approx(I_HOLD * VDD * 1e3, rel=1e-6)


def test_the_magnitude_of_the_settled_error_gives_no_relock(tmp_path, capsys):
    _synthetic(tmp_path)
    found, out = _figures(capsys, tmp_path, settled_ps=abs(SETTLED_PS))
    assert "relock_time_us" not in found and "not relocked" in out


def test_a_pin_before_the_given_time_gives_no_standby_figure(tmp_path, capsys):
    _synthetic(tmp_path)
    found, out = _figures(capsys, tmp_path, t_after=RISE + 1 * NS)
    assert not found and "not after" in out


def test_by_default_the_pin_must_rise_after_the_first_gear_change(tmp_path, capsys):
    _synthetic(tmp_path)
    found, _ = _figures(capsys, tmp_path, t_after=None)
    assert found["stby_gear_change_ns"] == pytest.approx(100.0, rel=1e-9)
    assert found["standby_power_mw"] == pytest.approx(I_HOLD * VDD * 1e3 + LOGIC_W * 1e3, rel=1e-6)


def test_a_cold_standby_and_a_missing_log_line_give_no_figures(tmp_path, capsys):
    _synthetic(tmp_path, en_bias_low=True)
    found, out = _figures(capsys, tmp_path)
    assert "relock_time_us" not in found and "standby_power_mw" not in found and "cold standby" in out
    _synthetic(tmp_path)
    log = tmp_path / "loop.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "pin 0" not in line))
    found, out = _figures(capsys, tmp_path)
    assert not found and "never fell" in out
