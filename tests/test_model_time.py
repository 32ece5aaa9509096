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


# raw and p: tests/conftest.py (the example parameter set)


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
    # the phase settles in the window well before GEAR_TIME runs out (coherence after 3 windows of 8
    # clk_logic cycles): the gear changes at the edge after locked (12.8 ns a cycle)
    assert run["t_locked_s"] is not None and run["t_gear_s"] < (24 + model.GEAR_TIME_RESET) * 12.8e-9
    assert run["t_gear_s"] == pytest.approx(run["t_locked_s"] + 12.8e-9, rel=1e-9)
    assert run["t_locked_s"] > model.SETTLE_RESET * 12.8e-9
    assert run["lock_time_s"] < 2e-6
    assert run["lock_time_s"] >= run["t_gear_s"]
    assert run["t_ref"][-1] > run["lock_time_s"] + 1e-6
    # settles at the tracking gear's zero-charge offset
    assert run["settled_s"] == pytest.approx(p.offset_s["track"], abs=0.5 * PS)
    assert model.lock_time(p, 9, 25, offset) == run["lock_time_s"]


@pytest.mark.parametrize("phi0", [0.25, 0.875])
def test_lock_start_phase_moves_the_first_fb_edge_earlier_by_its_tank_cycles(p, phi0):
    # the start's phase over one tank period: phi0 of a cycle already run at t = 0, so the first fb
    # edge comes phi0 oscillator periods before the aligned start's (about 64 / 224 ps, against a
    # first error of 1 % of a reference period, 64 ps)
    aligned = model.lock_run(p, 9, 25, 0.01)
    moved = model.lock_run(p, 9, 25, 0.01, phi0=phi0)
    f0 = 1.01 * 25 * p.fref
    assert moved["errors"][0] - aligned["errors"][0] == pytest.approx(-phi0 / f0, rel=0.02)
    assert math.isfinite(moved["lock_time_s"])


def test_lock_run_refuses_a_start_phase_outside_one_cycle(p):
    with pytest.raises(ModelError):
        model.lock_run(p, 9, 25, 0.01, phi0=1.0)
    with pytest.raises(ModelError):
        model.lock_run(p, 9, 25, 0.01, phi0=-0.05)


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
    # the gear changes at the edge after locked (the phase settled), or GEAR_TIME after coherence
    if run["t_locked_s"] is not None and run["t_locked_s"] < run["t_gear_s"]:
        assert run["t_gear_s"] == pytest.approx(run["t_locked_s"] + 12.8e-9, rel=1e-9)
    else:
        assert run["t_gear_s"] > model.GEAR_TIME_RESET * 12.8e-9
    assert run["t_gear_s"] > model.SETTLE_RESET * 12.8e-9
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
# the lock and gear rule on synthetic d and pd_ok sequences (the values the rule sees at each edge;
# index i is the twin's step i, edge i + 1 after the release)

def first(mask):
    return int(np.argmax(mask)) if mask.any() else None


ONES = [1] * 200
OKS = [True] * 200


def test_locked_needs_coherence_and_k_in_a_row_and_the_gear_falls_at_the_next_edge():
    # coherent after step 23 (windows 8..15 and 16..23 good, 0..7 not judged); settle reaches K
    # after step K - 1; locked at the step after both
    g = GearLogic(0x03, 64, settle=10, min_dwell=0)
    acq, locked = g.run(ONES, OKS)
    assert first(locked) == 24 and g.coherent
    assert first(~acq) == 25 and acq[:25].all() and not acq[25:].any()
    acq, locked = GearLogic(0x03, 64, settle=40, min_dwell=0).run(ONES, OKS)
    assert first(locked) == 40 and first(~acq) == 41
    # SETTLE = 0 acts as 1: coherence sets the edge
    _, locked = GearLogic(0x03, 64, settle=0, min_dwell=0).run(ONES, OKS)
    assert first(locked) == 24


def test_k_minus_one_in_a_row_never_locks_and_exactly_k_does():
    k = 12
    short = ([True] * (k - 1) + [False]) * 16
    acq, locked = GearLogic(0x03, 255, settle=k, min_dwell=0).run(ONES[:len(short)], short)
    assert not locked.any() and acq.all()
    exact = [False] * 40 + [True] * k + [False] * 20
    _, locked = GearLogic(0x03, 255, settle=k, min_dwell=0).run(ONES[:len(exact)], exact)
    assert first(locked) == 40 + k                  # the step after the k-th
    # a d other than 1 inside the run breaks it as a pd_ok = 0 does
    ds = ONES[:len(exact)]
    ds[40 + k // 2] = 2
    _, locked = GearLogic(0x03, 255, settle=k, min_dwell=0).run(ds, exact)
    assert not locked.any()


def test_gear_time_is_the_longest_dwell_from_coherence():
    never = [False] * 200
    g = GearLogic(0x03, 40, settle=10, min_dwell=0)
    acq, locked = g.run(ONES, never)
    assert not locked.any() and g.coherent
    assert first(~acq) == 23 + 40                   # coherent rose at step 23
    acq, _ = GearLogic(0x03, 5, settle=10, min_dwell=0).run(ONES, never)
    assert first(~acq) == 28
    acq, _ = GearLogic(0x03, 0, settle=10, min_dwell=0).run(ONES, never)   # 0 acts as 1
    assert first(~acq) == 24
    # the phase settling after the dwell: locked rises, acq stays 0
    late = [False] * 100 + [True] * 100
    acq, locked = GearLogic(0x03, 40, settle=10, min_dwell=0).run(ONES, late)
    assert first(locked) == 110 and not acq[63:].any()


def test_pd_ok_missing_32_edges_in_a_row_while_locked_drops_lock_but_not_the_gear():
    # locked at step 24; pd_ok 0 from step 60: the 32nd edge in a row without it (step 91) clears
    # locked, with no lol and the tracking gear kept; pd_ok back from step 160: SETTLE = 10 in a row
    # again (the dwell long past) locks at step 170
    oks = [True] * 60 + [False] * 100 + [True] * 40
    g = GearLogic(0x03, 64, settle=10, min_dwell=0)
    acq, locked = g.run(ONES, oks)
    assert first(locked) == 24 and locked[24:91].all() and not locked[91:170].any() and locked[170:].all()
    assert not acq[25:].any() and not g.lol_sticky
    assert model.GearLogic.PD_LOSS == 32
    # 31 edges in a row without pd_ok drop nothing
    oks = ([True] * 60 + [False] * 31) * 2 + [True] * 18
    acq, locked = GearLogic(0x03, 64, settle=10, min_dwell=0).run(ONES, oks)
    assert locked[24:].all() and not acq[25:].any()
    # in a warm loop too, once its lock (at 16) is 31 edges old (no lol: the loop stays warm and
    # relocks by WARM_SETTLE): pd_ok 0 from step 60, locked falls at 91, back from 92, locked at 100
    oks = [True] * 60 + [False] * 32 + [True] * 108
    g = GearLogic(warm=True)
    acq, locked = g.run(ONES, oks)
    assert first(locked) == 16 and locked[16:91].all() and not locked[91:100].any() and locked[100:].all()
    assert g.warm and not acq.any() and not g.lol_sticky
    # a younger warm lock falls at the first edge without pd_ok (step 40, 24 edges after the lock)
    oks = [True] * 40 + [False] * 32 + [True] * 128
    acq, locked = GearLogic(warm=True).run(ONES, oks)
    assert first(locked) == 16 and locked[16:40].all() and not locked[40:80].any() and locked[80:].all()


def test_a_bad_window_while_coherent_drops_lock_returns_to_acquisition_and_counts_k_again():
    ds = list(ONES)
    ds[50] = 0                                      # window 7 (48..55), after lock at 24
    g = GearLogic(0x03, 64, settle=30, min_dwell=0)
    acq, locked = g.run(ds, OKS)
    assert first(locked) == 30
    assert locked[54] and not locked[55] and g.lol_sticky
    assert not acq[55] and acq[56]                  # acq back the step after lol
    # acquisition again: window 56..63 not judged, coherent after 79; settle from 56 reaches 30
    # after step 85: locked again at 86, the gear at 87
    assert first(locked[56:]) + 56 == 86
    assert first(~acq[56:]) + 56 == 87
    # without a locked phase the loss comes all the same (coherent, not locked)
    ds = list(ONES)
    ds[50] = 2
    g = GearLogic(0x03, 255, settle=30, min_dwell=0)
    acq, locked = g.run(ds, [False] * 200)
    assert not locked.any() and g.lol_sticky and acq.all()


def test_min_dwell_holds_lock_and_the_gear_to_its_count_from_entering_acquisition():
    # coherent after step 23, settle 10 after step 9: without the dwell locked at 24; a dwell of 50
    # holds it to step 50 (to_cnt, the steps since the release, has reached 50) and the gear to 51
    acq, locked = GearLogic(0x03, 255, settle=10, min_dwell=50).run(ONES, OKS)
    assert first(locked) == 50 and first(~acq) == 51
    # a dwell shorter than the coherence changes nothing
    acq, locked = GearLogic(0x03, 255, settle=10, min_dwell=20).run(ONES, OKS)
    assert first(locked) == 24 and first(~acq) == 25
    # a loss of lock (window 48..55 bad, judged at step 55) restarts the count: SETTLE 30 alone
    # relocks at 86 (test above), the dwell of 40 from the loss at 96, the gear at 97
    ds = list(ONES)
    ds[50] = 0
    acq, locked = GearLogic(0x03, 64, settle=30, min_dwell=40).run(ds, OKS)
    assert first(locked) == 40
    assert first(locked[56:]) + 56 == 96 and first(~acq[56:]) + 56 == 97
    # GEAR_TIME stays the longest dwell: the gear at 23 + 40 even with the dwell at 150, and locked
    # then rises at 150 in the tracking gear once the phase is inside (from step 100)
    late = [False] * 100 + [True] * 100
    acq, locked = GearLogic(0x03, 40, settle=10, min_dwell=150).run(ONES, late)
    assert first(~acq) == 63 and first(locked) == 150
    assert model.MIN_DWELL_RESET == 65
    with pytest.raises(ModelError):
        GearLogic(0x03, 16, settle=10, min_dwell=256)


def test_hold_narrow_keeps_acq_at_zero():
    acq, locked = GearLogic(0x03, 16, hold_narrow=True, settle=10, min_dwell=0).run(ONES[:60], OKS[:60])
    assert not acq.any() and locked.any()


# the warm loop (the logic's warm wake): the tracking gear from the first edge, WARM_SETTLE in a row
# inside judged windows and the first judged window good, no MIN_DWELL; a young warm lock withdrawn at
# its first miss; a loss of lock hands over to the cold rule

def test_a_warm_loop_tracks_from_the_first_edge_and_locks_after_warm_settle_in_a_row():
    g = GearLogic(warm=True)                        # reset values: WARM_SETTLE 8, SETTLE 38, MIN_DWELL 65
    acq, locked = g.run(ONES, OKS)
    # settle counts from step 8 (the first judged window, edges 9..16), good_once after step 15:
    # locked at step 16 (edge 17 = max(2^k + WK, 2^(k + 1)) + 1)
    assert first(locked) == 16 and not acq.any()
    assert g.coherent and not g.lol_sticky and g.warm
    # the wake's first three d = 0 (the divider still held, three edges late through the crossing)
    # fall in the unjudged first window: the same lock
    ds = [0, 0, 0] + ONES[3:]
    acq, locked = GearLogic(warm=True).run(ds, OKS)
    assert first(locked) == 16 and not acq.any()
    # WARM_SETTLE written: 20 in a row from step 8 reach 20 after step 27: locked at 28; 0 acts as 1,
    # and the first judged window's end then decides (16)
    _, locked = GearLogic(warm=True, warm_settle=20).run(ONES, OKS)
    assert first(locked) == 28
    _, locked = GearLogic(warm=True, warm_settle=0).run(ONES, OKS)
    assert first(locked) == 16
    # the same pins in a cold loop: acquisition first, the lock held to MIN_DWELL (65)
    acq, locked = GearLogic().run(ONES, OKS)
    assert acq[0] and first(locked) == 65
    assert model.WARM_SETTLE_RESET == 8 and model.HOLD_MAX_RESET == 16 and model.WAKE_WAIT == 4
    assert model.WAKE_WAIT_RESET == 8
    with pytest.raises(ModelError):
        GearLogic(warm=True, warm_settle=256)


def test_a_warm_loop_counts_no_pd_ok_of_its_unjudged_first_window():
    # ok only in the first window (steps 0..7, the divider's held cycles and the detector's state
    # from before standby), then never: no lock
    oks = [True] * 8 + [False] * 192
    _, locked = GearLogic(warm=True).run(ONES, oks)
    assert not locked.any()
    # ok from step 4 on: the count starts at step 8 all the same (16); with WARM_SETTLE 12 at 20 (a
    # count from step 4 would give 16)
    oks = [False] * 4 + [True] * 196
    _, locked = GearLogic(warm=True, warm_settle=12).run(ONES, oks)
    assert first(locked) == 20


def test_a_warm_loop_waits_for_the_phase_but_not_for_min_dwell():
    oks = [False] * 30 + [True] * 170
    acq, locked = GearLogic(warm=True, min_dwell=255).run(ONES, oks)
    assert first(locked) == 38 and not acq.any()
    # a run of WARM_SETTLE - 1 never locks
    short = ([True] * 7 + [False]) * 25
    acq, locked = GearLogic(warm=True).run(ONES, short)
    assert not locked.any() and not acq.any()


def test_a_young_warm_lock_falls_at_its_first_miss_an_older_one_keeps():
    # locked at 16; one ok = 0 at step 21 (the lock's 5th edge): locked falls there, no lol, the gear
    # kept; settle counts again from 22: 8 after step 29, locked again at 30
    oks = list(OKS)
    oks[21] = False
    g = GearLogic(warm=True)
    acq, locked = g.run(ONES, oks)
    assert locked[20] and not locked[21] and first(locked[22:]) + 22 == 30
    assert not acq.any() and not g.lol_sticky and g.warm
    # the same miss 40 steps after the lock: nothing falls
    oks = list(OKS)
    oks[56] = False
    acq, locked = GearLogic(warm=True).run(ONES, oks)
    assert first(locked) == 16 and locked[16:].all()
    # in a cold loop a single miss never drops a lock (the 32 edges in a row)
    oks = list(OKS)
    oks[70] = False
    _, locked = GearLogic().run(ONES, oks)
    assert first(locked) == 65 and locked[65:].all()


def test_a_loss_of_lock_in_a_warm_loop_hands_over_to_the_cold_rule():
    # a bad d in the first window (not judged) is no loss
    ds = list(ONES)
    ds[2] = 2
    g = GearLogic(warm=True)
    acq, locked = g.run(ds, OKS)
    assert not g.lol_sticky and locked[-1] and not acq.any()
    # a bad first judged window (8..15, judged at step 15): a loss before any lock, acq the step after
    ds = list(ONES)
    ds[10] = 0
    g = GearLogic(0x03, 64, settle=30, min_dwell=0, warm=True)
    acq, locked = g.run(ds, OKS)
    assert g.lol_sticky and not g.warm and not acq[:16].any() and acq[16]
    # then the cold rule: window 16..23 not judged, coherent after 39; settle from 16 reaches 30
    # after step 45: locked at 46, the gear at 47
    assert first(locked) == 46 and first(~acq[16:]) + 16 == 47
    # a bad second judged window (16..23, judged at step 23) after the warm lock at 16: lol there,
    # acq the step after; the cold rule's window 24..31 not judged, coherent after 47, settle from 24
    # reaches 30 after 53: locked again at 54, the gear at 55; MIN_DWELL 40 from the loss: 24 + 40 = 64
    ds = list(ONES)
    ds[20] = 0
    g = GearLogic(0x03, 64, settle=30, min_dwell=0, warm=True)
    acq, locked = g.run(ds, OKS)
    assert first(locked) == 16 and locked[22] and not locked[23] and g.lol_sticky and not g.warm
    assert not acq[:24].any() and acq[24]
    assert first(locked[24:]) + 24 == 54 and first(~acq[24:]) + 24 == 55
    acq, locked = GearLogic(0x03, 64, settle=30, min_dwell=40, warm=True).run(ds, OKS)
    assert first(locked[24:]) + 24 == 64


def _timeouts(logic, ds, oks):
    """The twin's steps at which a time-out fired, each as (step, kind): "restart" (timeout, the loop
    not coherent) or "coherent" (timeout_coherent, STATUS2[4] alone)."""
    out = []
    for i, (d, ok) in enumerate(zip(ds, oks)):
        logic.step(d, ok)
        assert not (logic.timeout and logic.timeout_coherent)
        if logic.timeout:
            out.append((i, "restart"))
        if logic.timeout_coherent:
            out.append((i, "coherent"))
    return out


def test_the_acquisition_time_out_fires_2_to_the_t_plus_5_edges_after_the_release_without_lock():
    never = [False] * 3000
    twos = [2] * 3000                              # never coherent
    # t = 1: 64 edges; the twin's step i is edge i + 1 after the release: the time-out at edge 64
    g = GearLogic(0x13, 255, settle=10, min_dwell=0)
    assert _timeouts(g, twos[:100], never[:100]) == [(63, "restart")]
    assert g.timeout_sticky and not g.timeout_coherent_sticky and not g.locked
    # t = 2: 128 edges (a factor of 2 per step of t)
    assert _timeouts(GearLogic(0x23, 255, settle=10, min_dwell=0), twos[:200], never[:200]) == [(127, "restart")]
    # the reset value: t = 5, 1024 edges (13.1 us)
    assert model.LOCK_CFG_RESET >> 4 == 5 and model.LOCK_CFG_RESET & 0xF == 3
    assert _timeouts(GearLogic(settle=10, min_dwell=0), twos[:1100], never[:1100]) == [(1023, "restart")]
    # t = 0: none
    g = GearLogic(0x03, 255, settle=10, min_dwell=0)
    assert _timeouts(g, twos, never) == [] and not g.timeout_sticky


def test_a_coherent_loop_that_never_locks_sets_the_status_bit_and_is_not_restarted():
    never = [False] * 300
    ones = [1] * 300
    g = GearLogic(0x13, 255, settle=10, min_dwell=0)
    # coherent from step 23, the phase never inside: the time-out at 63 and again every 64 edges
    assert _timeouts(g, ones, never) == [(63, "coherent"), (127, "coherent"), (191, "coherent"), (255, "coherent")]
    assert g.timeout_coherent_sticky and not g.timeout_sticky and g.coherent and not g.locked
    # the phase entering later: locked then, and no time-out after it
    late = [False] * 100 + [True] * 200
    g = GearLogic(0x13, 255, settle=10, min_dwell=0)
    assert _timeouts(g, ones, late) == [(63, "coherent")] and g.locked


def test_a_loop_that_keeps_slipping_times_out_and_is_restarted():
    # one extra fb_cnt edge every 50 cycles (2 % fast): coherent between the slips, a loss of lock at
    # each; the time-out at edge 1024 all the same (a loss no longer clears its count), of the restart kind
    ds = [2 if i % 50 == 49 else 1 for i in range(1100)]
    never = [False] * 1100
    g = GearLogic(settle=10, min_dwell=0)
    assert _timeouts(g, ds, never) == [(1023, "restart")] and g.lol_sticky and g.timeout_sticky
    # at 0.2 % (one extra edge every 500 cycles): still a slip in the time-out's second half
    ds = [2 if i % 500 == 499 else 1 for i in range(1100)]
    g = GearLogic(settle=10, min_dwell=0)
    assert _timeouts(g, ds, never) == [(1023, "restart")]
    # and at 6 % (one every 17): rarely coherent, the restart kind too
    ds = [2 if i % 17 == 16 else 1 for i in range(1100)]
    assert _timeouts(GearLogic(settle=10, min_dwell=0), ds, never) == [(1023, "restart")]
    # a single slip before the interval's midpoint (edge 512) is the acquisition's pull-in, not a
    # slipping loop: coherent again at the time-out, the coherent kind; one after it restarts
    ds = [1] * 1100
    ds[100] = 2
    assert _timeouts(GearLogic(settle=10, min_dwell=0), ds, never) == [(1023, "coherent")]
    ds[100], ds[700] = 1, 2
    assert _timeouts(GearLogic(settle=10, min_dwell=0), ds, never) == [(1023, "restart")]


def test_a_lock_stops_the_time_out_and_a_loss_does_not_restart_its_count():
    # locked at step 24 (coherence), inside the 64 edges: no time-out
    g = GearLogic(0x13, 255, settle=10, min_dwell=0)
    assert _timeouts(g, ONES, OKS) == [] and g.locked
    # no lock, a loss of lock (a bad window while coherent at steps 48..55) leaves the count: the
    # time-out at 63, not coherent there (the window after the loss is not judged): a restart
    ds = [1] * 300
    ds[50] = 0
    never = [False] * 300
    g = GearLogic(0x13, 255, settle=10, min_dwell=0)
    assert _timeouts(g, ds[:100], never[:100]) == [(63, "restart")] and g.lol_sticky
    # a loss of lock while locked: the count starts from the loss (locked cleared it), the time-out
    # at 55 + 64 = 119; the frequency coherent again from 79 and the loss before the midpoint (87):
    # the coherent kind
    oks = [True] * 56 + [False] * 244
    g = GearLogic(0x13, 255, settle=10, min_dwell=0)
    assert _timeouts(g, ds[:150], oks[:150]) == [(119, "coherent")] and g.lol_sticky


def test_lock_run_without_lock_when_the_time_out_fires(raw):
    # the window misses both static points (acquisition +2 ps, tracking +19 ps above +1 ps): no
    # lock; the loop is coherent, so with t = 1 (64 edges) the time-out only sets STATUS2[4]: the run
    # goes on past it (the logic does not restart), lock_time inf
    d = copy.deepcopy(raw)
    d["lockdet_hi_s"] = 1 * PS
    run = model.lock_run(load_params(d), 9, 25, 0.01, lock_cfg=0x13)
    assert run["timed_out_coherent"] and not run["timed_out"]
    assert run["lock_time_s"] == math.inf and not run["locked"].any()
    # the run lasts t_min (3 us), past the time-out's edge 64 (0.82 us) and its next ones
    assert run["t_clk"][-1] > 3e-6 - 2 / 156.25e6 > 3 * (2 * 63 + 0.5) / 156.25e6
    # with the reset value (1024 edges, 13.1 us) the 10 us run never reaches it
    run = model.lock_run(load_params(d), 9, 25, 0.01)
    assert not run["timed_out"] and not run["timed_out_coherent"]


def test_cycle_takes_d_three_and_pd_ok_two_edges_late():
    def settles(pin):
        g = GearLogic(0x03, 16, settle=1, min_dwell=0)
        out = []
        for m in range(8):
            # two fb edges a cycle: one fb_cnt rising edge in every cycle
            g.cycle([m * 1e-9, m * 1e-9 + 0.5e-9], pd_ok=pin(m))
            out.append(g.settle)
        return out
    # pin 1 throughout: ok reaches the rule at index 2, d = 1 at index 3 (the crossing's three flops)
    assert settles(lambda m: True) == [0, 0, 0, 1, 2, 3, 4, 5]
    # pin 1 from index 2 on: it reaches the rule at index 4 (two synchroniser flops)
    assert settles(lambda m: m >= 2) == [0, 0, 0, 0, 1, 2, 3, 4]
    assert np.allclose(GearLogic.clock_edges(156.25e6, 3), [3.2e-9, 16e-9, 28.8e-9], rtol=1e-12, atol=0)
    with pytest.raises(ModelError):
        GearLogic(0x03, 16, settle=256, min_dwell=0)


# ---------------------------------------------------------------------------------------------------
# the lock detector's output (lockdet_ok) and the window in the closed loop

def test_lockdet_ok_known_answers_at_both_window_edges():
    lo, hi = -30 * PS, 50 * PS
    ref = [6.4e-9, 12.8e-9]
    for e, want in ((-29.9 * PS, True), (-30.1 * PS, False), (49.9 * PS, True), (50.1 * PS, False), (0.0, True)):
        fb = [6.4e-9, 12.8e-9 + e]
        assert model.lockdet_ok(ref, fb, 16e-9, lo, hi) is want
    # the fb edge not yet there at the clk_logic edge: not ok; no reference edge yet: not ok
    assert model.lockdet_ok(ref, [6.4e-9], 16e-9, lo, hi) is False
    assert model.lockdet_ok([], [], 3.2e-9, lo, hi) is False
    # one cycle judged: the older reference cycle does not count; two cycles: it does
    fb = [6.4e-9 + 200 * PS, 12.8e-9]
    assert model.lockdet_ok(ref, fb, 16e-9, lo, hi, cycles=1) is True
    assert model.lockdet_ok(ref, fb, 16e-9, lo, hi, cycles=2) is False


@pytest.mark.parametrize("key, value, word", [
    ("lockdet_lo_s", 1e-12, "lo < 0 < hi"), ("lockdet_lo_s", 0.0, "lo < 0 < hi"),
    ("lockdet_hi_s", -1e-12, "lo < 0 < hi"), ("lockdet_hi_s", 0.0, "lo < 0 < hi"),
    ("lockdet_hi_s", float("nan"), "lockdet_hi_s"), ("lockdet_lo_s", "abc", "lockdet_lo_s"),
    ("lockdet_cycles", 3, "lockdet_cycles")])
def test_the_lock_detectors_window_when_given_is_checked(raw, key, value, word):
    d = copy.deepcopy(raw)
    d[key] = value
    with pytest.raises(ModelError, match=word):
        load_params(d)
    # an edge given alone is checked too: lo >= 0 with no hi fails
    if key == "lockdet_lo_s" and isinstance(value, float):
        del d["lockdet_hi_s"]
        with pytest.raises(ModelError, match="lo < 0 < hi"):
            load_params(d)


def _without(raw, *keys):
    d = copy.deepcopy(raw)
    for key in keys:
        if key == "lockdet_cycles":
            d.pop(key, None)       # optional: the example set may not carry it
        else:
            del d[key]
    return d


def test_without_the_window_the_params_load_and_the_phase_step_runs(raw, p):
    q = load_params(_without(raw, "lockdet_lo_s", "lockdet_hi_s", "lockdet_cycles"))
    assert q.lockdet_lo_s is None and q.lockdet_hi_s is None and q.lockdet_cycles == 1
    # the loop bench's comparison: the tracking gear's phase step needs no lock detector, and gives
    # the same response as with the window
    t, e = model.step_response(q, 9, 25, step_s=10 * PS, t_settle=0.3e-6, t_after=0.5e-6)
    t1, e1 = model.step_response(p, 9, 25, step_s=10 * PS, t_settle=0.3e-6, t_after=0.5e-6)
    assert e[0] == pytest.approx(-10 * PS, rel=0.05)
    assert len(t) == len(t1) > 50 and np.array_equal(e, e1)
    # a round trip through to_dict keeps the window absent
    assert load_params(q.to_dict()).lockdet_lo_s is None


@pytest.mark.parametrize("absent, named, not_named", [
    (("lockdet_lo_s", "lockdet_hi_s"), ("lockdet_lo_s", "lockdet_hi_s"), ()),
    (("lockdet_lo_s",), ("lockdet_lo_s",), ("lockdet_hi_s",)),
    (("lockdet_hi_s",), ("lockdet_hi_s",), ("lockdet_lo_s",))])
def test_the_lock_rules_runs_refuse_without_the_window_naming_the_keys(raw, absent, named, not_named):
    q = load_params(_without(raw, *absent))
    for run in (lambda: model.lock_run(q, 9, 25, 0.01), lambda: model.relock_run(q, 9, 25, 0.0),
                lambda: model.lock_time(q, 9, 25, 0.01), lambda: model.lockdet_window(q)):
        with pytest.raises(ModelError) as err:
            run()
        for key in named:
            assert key in str(err.value)
        for key in not_named:
            assert key not in str(err.value)
    # the detector's own function refuses a missing edge too
    with pytest.raises(ModelError, match="window"):
        model.lockdet_ok([6.4e-9], [6.4e-9], 16e-9, q.lockdet_lo_s, q.lockdet_hi_s)


def test_the_window_given_reaches_the_lock_rule(raw, p):
    assert model.lockdet_window(p) == (p.lockdet_lo_s, p.lockdet_hi_s, p.lockdet_cycles)
    assert p.lockdet_lo_s < 0 < p.lockdet_hi_s
    d = copy.deepcopy(raw)
    d["lockdet_cycles"] = 2
    assert model.lockdet_window(load_params(d))[2] == 2


def test_the_closed_loops_pd_ok_is_the_window_on_its_errors(p):
    run = model.lock_run(p, 9, 25, 0.01, min_dwell=0)
    t_ref, err = run["t_ref"], run["errors"]
    # the pin at each clk_logic edge judges the reference edge half a period before it
    for t_clk, ok in zip(run["t_clk"][2:200], run["pd_ok"][2:200]):
        j = int(np.argmin(np.abs(t_ref - (t_clk - 0.5 / p.fref))))
        assert ok == bool(p.lockdet_lo_s < err[j] < p.lockdet_hi_s)
    # locked rises SETTLE + 2 edges after the pin's run of ones began (two synchroniser flops, then
    # the step after the SETTLE-th), and the gear at the edge after
    ok = run["pd_ok"]
    i_lock = first(run["locked"])
    start = i_lock - model.SETTLE_RESET - 2
    assert ok[start:i_lock - 2].all() and not ok[start - 1]
    assert first(~run["acq"]) == i_lock + 1
    # with a dwell past that edge, locked waits for it (the twin's step M: M edges since the
    # release) and the gear follows at the next edge; the phase errors up to the first lock agree
    m = i_lock + 7
    held = model.lock_run(p, 9, 25, 0.01, min_dwell=m)
    assert first(held["locked"]) == m and first(~held["acq"]) == m + 1
    assert np.array_equal(held["errors"][:i_lock], run["errors"][:i_lock])


def test_a_window_that_misses_the_static_point_leaves_the_gear_to_gear_time(raw):
    # the acquisition gear's static point is +2 ps: a window ending at +1 ps never holds it
    d = copy.deepcopy(raw)
    d["lockdet_hi_s"] = 1 * PS
    run = model.lock_run(load_params(d), 9, 25, 0.01)
    assert not run["locked"].any()
    # coherent at the twin's step 23 (three windows of 8 from its first step, at clk_logic's edge
    # (2 i + 1/2) / fref), acq falls GEAR_TIME steps later
    coherent_step = 23
    assert run["t_gear_s"] == pytest.approx((2 * (coherent_step + model.GEAR_TIME_RESET) + 0.5) / 156.25e6,
                                            rel=1e-9)
    # and one ending at +3 ps does: the lock comes where the phase settles, before GEAR_TIME
    d["lockdet_hi_s"] = 3 * PS
    run = model.lock_run(load_params(d), 9, 25, 0.01)
    assert run["locked"].any() and run["t_gear_s"] < (2 * (24 + model.GEAR_TIME_RESET) + 0.5) / 156.25e6
    # the lower edge likewise, with the acquisition gear's static point moved to -2 ps: a window from
    # -1 ps misses it (the gear by GEAR_TIME; locked then rises in the tracking gear, whose static
    # point, +19 ps, lies inside), one from -3 ps holds it (the gear at the edge after locked)
    gear_time_edge = (2 * (coherent_step + model.GEAR_TIME_RESET) + 0.5) / 156.25e6
    d["lockdet_hi_s"] = 40 * PS
    d["offset_s"]["acq"] = -2 * PS
    d["lockdet_lo_s"] = -1 * PS
    run = model.lock_run(load_params(d), 9, 25, 0.01)
    assert run["t_gear_s"] == pytest.approx(gear_time_edge, rel=1e-9) and run["t_locked_s"] > run["t_gear_s"]
    d["lockdet_lo_s"] = -3 * PS
    run = model.lock_run(load_params(d), 9, 25, 0.01)
    assert run["t_gear_s"] == pytest.approx(run["t_locked_s"] + 12.8e-9, rel=1e-9) and run["t_gear_s"] < gear_time_edge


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
