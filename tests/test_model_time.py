"""The time-domain loop of dilaro.model (Loop, GearLogic, lock_run, step_response) on known cases.

Parameters: tests/cases/model_params_example.json (an example set written for these tests, not a
measured one) and, for the small-signal comparison, a linear variant of it (constant Kv, equal
constant pump currents, no leak, no offset) whose linear model is exact up to the pulse widths.
"""

import copy
import json
import math
import time
from pathlib import Path

import control
import numpy as np
import pytest

from dilaro import model
from dilaro.model import GearLogic, Loop, ModelError, load_params

CASE = Path(__file__).parent / "cases" / "model_params_example.json"
PS = 1e-12


@pytest.fixture(scope="module")
def raw():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def p(raw):
    return load_params(raw)


def linear_set(raw, kv=180e6, icp=100e-6):
    d = copy.deepcopy(raw)
    v = np.linspace(0.0, 1.8, 7)
    for band in d["tables"]:
        fc = 4.22e9 - 35e6 * int(band)
        d["tables"][band] = {"v": list(v), "f": list(fc + kv * (v - 0.9))}
    for gear, i in (("track", icp), ("acq", 16 * icp)):
        d["icp"][gear] = {"v": [0.0, 1.8], "up": [i, i], "dn": [i, i]}
        d["leak"][gear] = 0.0
        d["offset_s"][gear] = 0.0
    return load_params(d)


def linear_step(params, band, n, count, gear="track"):
    """-(1 - step of T(z)): the sampled linear model's error after a unit reference delay."""
    v = model.lock_point(params, band, n)
    icp = sum(model.icp_at(params, gear, v)) / 2
    tz = model.closed_loop_sampled(icp, model.kv_at(params, band, v), n, params.fref, params.r(gear), params.c1,
                                   params.c2, params.r3, params.c3 + params.c_var)
    return -(1 - control.step_response(tz, T=np.arange(count) * tz.dt).outputs)


# ---------------------------------------------------------------------------------------------------
# parameters and tables

def test_example_set_says_it_is_an_example(raw):
    assert "not a measured" in raw["note"]


@pytest.mark.parametrize("path, value, word", [
    (("c1",), None, "c1 is missing"), (("r_acq",), 0.0, "r_acq"), (("c_var",), -1e-13, "c_var"),
    (("fref",), float("nan"), "fref"), (("leak", "acq"), None, "leak.acq"),
    (("pfd_reset_s",), "abc", "pfd_reset_s"), (("q_gear", "c1"), float("inf"), "q_gear.c1")])
def test_bad_parameter_raises_naming_it(raw, path, value, word):
    d = copy.deepcopy(raw)
    node = d
    for key in path[:-1]:
        node = node[key]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    with pytest.raises(ModelError, match=word.replace(".", r"\.")):
        load_params(d)


@pytest.mark.parametrize("table, word", [
    ({"v": [0.9], "f": [4e9]}, "at least 2"), ({"v": [0.9, 0.7], "f": [4e9, 4.1e9]}, "increasing"),
    ({"v": [0.7, 0.9], "f": [4e9, -1.0]}, "positive"), ({"v": [0.7, 0.9, 1.1], "f": [4e9, 4.1e9]}, "length")])
def test_bad_table_raises(raw, table, word):
    d = copy.deepcopy(raw)
    d["tables"]["3"] = table
    with pytest.raises(ModelError, match=word):
        load_params(d)


def test_signed_parameters_may_be_negative_and_bands_become_ints(raw):
    params = load_params(raw)
    assert params.q_gear["c1"] < 0 and sorted(params.tables) == list(range(16))


def test_table_helpers_known_answers(raw):
    params = linear_set(raw, kv=180e6)
    assert model.kv_at(params, 4, 0.77) == pytest.approx(180e6, rel=1e-9)
    assert model.f_at(params, 4, 1.0) == pytest.approx(4.22e9 - 140e6 + 18e6, rel=1e-12)
    assert model.vlock(params, 4, 4.08e9 + 36e6) == pytest.approx(1.1, abs=1e-9)
    with pytest.raises(ModelError, match="band 4"):
        model.vlock(params, 4, 5e9)
    # a curved table: the local slope differs from the chord
    ex = load_params(raw)
    assert model.kv_at(ex, 9, 1.3) < model.kv_at(ex, 9, 0.5)


# ---------------------------------------------------------------------------------------------------
# loop against the linear model

@pytest.mark.parametrize("gear", ["track", "acq"])
def test_small_phase_step_matches_the_sampled_linear_model(raw, gear):
    params = linear_set(raw)
    t, e = model.step_response(params, 9, 25, step_s=5 * PS, t_settle=0.2e-6, t_after=1.5e-6, gear=gear)
    lin = 5 * PS * linear_step(params, 9, 25, len(t), gear)
    assert e[0] == pytest.approx(-5 * PS, rel=0.02)
    assert np.max(np.abs(e - lin)) < 0.03 * 5 * PS
    # the continuous model too in the tracking gear (reference 75x the bandwidth); in acquisition
    # (17x) the sampling shows: up to 8 % of the step here, so only the sampled model is held to 3 %
    if gear == "acq":
        return
    v = model.lock_point(params, 9, 25)
    tc = model.closed_loop_continuous(100e-6, 180e6, 25, params.r(gear), params.c1,
                                      params.c2, params.r3, params.c3 + params.c_var)
    cont = -5 * PS * (1 - control.step_response(tc, T=t).outputs)
    assert np.max(np.abs(e - cont)) < 0.06 * 5 * PS
    assert model.kv_at(params, 9, v) == pytest.approx(180e6)


def test_factor_two_in_pump_current_is_seen_by_the_step(raw):
    params = linear_set(raw)
    t, e = model.step_response(params, 9, 25, step_s=5 * PS, t_settle=0.1e-6, t_after=0.6e-6)
    lin2 = 5 * PS * linear_step(linear_set(raw, icp=200e-6), 9, 25, len(t))
    assert np.max(np.abs(e - lin2)) > 0.1 * 5 * PS


def test_example_set_step_follows_the_linear_model(p):
    t, e = model.step_response(p, 9, 25, step_s=10 * PS, t_settle=0.5e-6, t_after=1.5e-6)
    lin = 10 * PS * linear_step(p, 9, 25, len(t))
    assert np.max(np.abs(e - lin)) < 0.03 * 10 * PS


# ---------------------------------------------------------------------------------------------------
# acquisition and lock

@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_acquisition_from_one_percent_locks_and_drifts_the_right_way(p, offset):
    start = time.time()
    run = model.lock_run(p, 9, 25, offset)
    assert time.time() - start < 20
    e = run["errors"]
    # oscillator fast (+1 %): fb comes early, fb - ref < 0, about 1 % of a period more each period
    assert np.sign(e[0]) == -np.sign(offset)
    assert abs(e[0]) == pytest.approx(0.01 * 6.4e-9, rel=0.1)
    # lock after 3 windows of 8 clk_logic cycles, the gear GEAR_TIME cycles later (12.8 ns a cycle)
    assert run["t_gear_s"] is not None and run["t_gear_s"] < (24 + model.GEAR_TIME_RESET + 8) * 12.8e-9
    assert run["lock_time_s"] < 2e-6
    assert run["lock_time_s"] >= run["t_gear_s"]
    assert run["t_ref"][-1] > run["lock_time_s"] + 1e-6
    # settles at the tracking gear's zero-charge offset
    assert run["settled_s"] == pytest.approx(p.offset_s["track"], abs=0.5 * PS)
    assert model.lock_time(p, 9, 25, offset) == run["lock_time_s"]


def test_hold_narrow_never_leaves_the_tracking_gear(p):
    run = model.lock_run(p, 9, 25, 0.01, hold_narrow=True, t_min=2e-6)
    assert not run["acq"].any()
    # the fallback runs to t_max (it never changes gear) and locks later than the two gears do
    assert run["t_ref"][-1] > 9e-6
    assert run["lock_time_s"] > model.lock_run(p, 9, 25, 0.01)["lock_time_s"]


# ---------------------------------------------------------------------------------------------------
# relock from standby

@pytest.mark.parametrize("phase0", [0.0, 0.75])
def test_relock_starts_at_vpreset_and_counts_the_wake(p, phase0):
    run = model.relock_run(p, 9, 25, phase0)
    # the wake: 16 clk_logic edges (12.8 ns) before the release, then lock through the gear change
    assert run["t_wake_s"] == pytest.approx(16 * 12.8e-9)
    assert run["relock_time_s"] == pytest.approx(run["t_wake_s"] + run["lock_time_s"])
    assert math.isfinite(run["lock_time_s"])
    assert run["t_gear_s"] > model.GEAR_TIME_RESET * 12.8e-9
    # every filter node at vpreset at the release: with the reference first (phase0 = 0) no pulse has
    # yet reached the filter at the first reference edge, where the control voltage is sampled
    if phase0 == 0.0:
        assert run["vctrl"][0] == pytest.approx(p.vpreset, abs=1e-3)   # the leak alone moves it
    assert run["f_release_hz"] == pytest.approx(model.f_at(p, 9, p.vpreset))
    # the fb phase at the release: the first fb edge comes (1 - phase0) fb periods after it, the
    # reference's first rising edge half a reference period after it
    t_fb = 25 / run["f_release_hz"]
    assert run["errors"][0] == pytest.approx((1 - phase0) * t_fb - 0.5 / p.fref, abs=0.02 / p.fref)


def test_relock_refuses_a_phase_outside_one_period(p):
    with pytest.raises(ModelError):
        model.relock_run(p, 9, 25, 1.0)
    with pytest.raises(ModelError):
        model.relock_run(p, 9, 25, -0.1)


# ---------------------------------------------------------------------------------------------------
# controls

def test_preset_holds_vctrl_at_vpreset(p):
    loop = Loop(p, 9, 25, vctrl0=0.6)
    loop.advance(300e-9, acq=True, en_cp=True, preset=True)
    assert np.all(loop.vctrl == p.vpreset)
    assert loop.x[0] == p.vpreset
    assert loop.vc3[-1] == pytest.approx(p.vpreset, abs=1e-6)     # vc3 relaxes through R3 C3
    assert loop.vc3[0] < p.vpreset - 0.05


def test_pump_off_leaves_vctrl_alone(p):
    loop = Loop(p, 9, 25, vctrl0=0.8)
    loop.advance(400e-9, acq=True, en_cp=False)
    assert len(loop.fb_edges) > 10          # the PFD runs, the phase error grows, no charge moves
    assert np.all(loop.vctrl == pytest.approx(0.8, abs=1e-12))
    on = Loop(p, 9, 25, vctrl0=0.8)
    on.advance(400e-9, acq=True, en_cp=True)
    assert abs(on.vctrl[-1] - 0.8) > 0.01


def test_dead_oscillator_gives_no_fb_edges(p):
    loop = Loop(p, 9, 25, vctrl0=p.vpreset)
    fbs = loop.advance(200e-9, osc_on=False)
    assert len(fbs) == 0 and len(loop.fb_edges) == 0
    assert len(loop.ref_edges) == 31
    # UP stays set: the pump drives vctrl towards the top rail, never past it
    assert loop.vctrl[-1] > 1.5 and loop.vctrl.max() <= p.vdd + 1e-3


def test_gear_charge_moves_the_nodes_by_q_over_c(p):
    loop = Loop(p, 9, 25, vctrl0=0.9)
    loop.advance(20e-9, acq=True, en_cp=False)
    before = list(loop.x)
    loop.advance(loop.t, acq=False)
    assert loop.x[1] - before[1] == pytest.approx(p.q_gear["vctrl"] / p.c2, rel=1e-9)
    assert loop.x[0] - before[0] == pytest.approx(p.q_gear["c1"] / p.c1, rel=1e-9)
    assert loop.x[0] < before[0]            # the example's charge is negative: the node falls
    # the charge then shares over C1 + C2 + C3 (pump off)
    loop.advance(loop.t + 5e-6)
    total = p.c1 + p.c2 + p.c3 + p.c_var
    want = 0.9 + (p.q_gear["vctrl"] + p.q_gear["c1"]) / total
    assert loop.x[1] == pytest.approx(want, abs=1e-6)
    # entering acquisition again adds no charge
    x = list(loop.x)
    loop.advance(loop.t, acq=True)
    assert loop.x == x


def test_reference_phase_step_and_fref_control(p):
    loop = Loop(p, 9, 25, vctrl0=model.lock_point(p, 9, 25), acq=False)
    loop.advance(50e-9)
    r0 = loop.ref_edges[-1]
    loop.step_ref_phase(100 * PS)
    loop.advance(70e-9)
    assert loop.ref_edges[-3] == pytest.approx(r0 + 6.4e-9 + 100 * PS, abs=1e-15)
    loop.advance(150e-9, fref=100e6)
    assert np.diff(loop.ref_edges)[-1] == pytest.approx(10e-9, rel=1e-9)


def test_phase_errors_pair_by_count(p):
    loop = Loop(p, 9, 25, vctrl0=model.lock_point(p, 9, 25), ref_delay=30 * PS, acq=False, en_cp=False)
    loop.advance(30e-9)
    t, e = loop.phase_errors()
    assert len(t) == len(e) == 4
    assert np.allclose(e, -30 * PS, atol=0.01 * PS)


# ---------------------------------------------------------------------------------------------------
# the lock and gear rule on synthetic d sequences

def first(mask):
    return int(np.argmax(mask)) if mask.any() else None


def test_two_good_windows_lock_after_the_unjudged_one_and_gear_falls_gear_time_later():
    acq, locked = GearLogic(0x03, 16).run_d([1] * 80)
    assert first(locked) == 23                    # end of window 3 (cycles 16..23)
    assert first(~acq) - first(locked) == 16
    assert acq[:first(~acq)].all() and not acq[first(~acq):].any()
    acq, locked = GearLogic(0x03, 5).run_d([1] * 80)
    assert first(~acq) - first(locked) == 5


def test_a_slip_in_a_window_keeps_it_unlocked():
    ds = [1] * 80
    ds[12] = 2                                      # window 2 (cycles 8..15) slips
    acq, locked = GearLogic(0x03, 16).run_d(ds)
    assert first(locked) == 31                      # windows 3 and 4 then lock it
    ds = [1] * 80
    for k in range(12, 80, 16):                     # a slip in every other window: never locks
        ds[k] = 0
    _, locked = GearLogic(0x03, 16).run_d(ds)
    assert not locked.any()


def test_tolerance_does_not_excuse_a_d_other_than_one():
    ds = [1] * 40
    ds[10], ds[11] = 2, 0                           # the sum is right, the cycles are not
    _, locked = GearLogic(0x13, 16).run_d(ds)       # tol 1
    assert first(locked) == 31


def test_bad_window_while_locked_drops_lock_and_returns_to_acquisition():
    ds = [1] * 120
    ds[50] = 0                                      # window 7 (48..55), after the gear fell at 39
    g = GearLogic(0x03, 16)
    acq, locked = g.run_d(ds)
    assert locked[54] and not locked[55] and acq[55]
    assert g.lol_sticky
    # acquisition again: window 8 not judged, 9 and 10 good -> locked at 79, gear at 95
    assert first(locked[56:]) + 56 == 79
    assert first(~acq[56:]) + 56 == 95


def test_hold_narrow_keeps_acq_at_zero():
    acq, locked = GearLogic(0x03, 16, hold_narrow=True).run_d([1] * 60)
    assert not acq.any() and locked.any()


def test_cycle_counts_fb_cnt_edges_with_two_cycles_of_latency():
    g = GearLogic(0x03, 16)
    seen = []
    for m in range(6):
        g.cycle([m * 1e-9, m * 1e-9 + 0.5e-9])      # two fb edges a cycle: one fb_cnt rising edge
        seen.append(g._sum)
    assert seen == [0, 0, 1, 2, 3, 4]
    assert np.allclose(GearLogic.clock_edges(156.25e6, 3), [3.2e-9, 16e-9, 28.8e-9])


def test_figures_command_prints_both_gears_and_lock_times_and_refuses_a_bad_file(tmp_path):
    import subprocess
    import sys
    out = subprocess.run([sys.executable, "-m", "dilaro.model", "figures", str(CASE), "--n", "25"],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figs = dict(line.split(" = ") for line in out.stdout.strip().splitlines())
    assert figs["band"] == "9"
    assert float(figs["track_sampled_bw_3db_hz"]) == pytest.approx(
        model.linear_figures(load_params(CASE), 9, 25, "track")["sampled_bw_3db_hz"], rel=1e-5)
    assert 0 < float(figs["lock_time_s_plus1pct"]) < 2e-6
    bad = tmp_path / "bad.json"
    raw = json.loads(CASE.read_text())
    del raw["c2"]
    bad.write_text(json.dumps(raw))
    out = subprocess.run([sys.executable, "-m", "dilaro.model", "figures", str(bad), "--n", "25"],
                         capture_output=True, text=True)
    assert out.returncode == 2 and "c2" in out.stderr and out.stdout == ""
