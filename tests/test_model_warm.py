"""The warm standby's relock in dilaro.model (warm_wake_times, warm_hold, wake_loop, warm_relock_run)
and in benches/model.py (standby_and_fallback), on known cases.

Parameters: tests/cases/model_params_example.json (an example set written for these tests, not a
measured one; its tracking gear settles at fb - ref = +19 ps), band 9, N = 25. Times from the standby
pin's fall at fref = 156.25 MHz: WAKE at 38.4 ns, the divider's release at 80.0 ns, en_cp at 89.6 ns.
"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dilaro import model
from dilaro.model import ModelError, load_params

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "model_params_example.json"
PS, NS_ = 1e-12, 1e-9
T_CLK = 12.8e-9


# raw and p: tests/conftest.py (the example parameter set)


@pytest.fixture(scope="module")
def start(p):
    """The locked tracking gear that standby is entered from (lock_run, +1 %)."""
    run = model.lock_run(p, 9, 25, 0.01)
    assert math.isfinite(run["lock_time_s"]) and run["locked"][-1] and not run["acq"][-1]
    return run


def with_keys(raw, **keys):
    d = copy.deepcopy(raw)
    d.update(keys)
    return load_params(d)


# ---------------------------------------------------------------------------------------------------
# parameters

def test_the_warm_keys_are_optional_and_default_to_zero_by_name(raw, p):
    assert p.warm == {k: 0.0 for k in model.WARM_KEYS}
    assert set(p.warm_defaulted) == set(model.WARM_KEYS)
    q = with_keys(raw, hold_leak_a=21e-12, wake_error_s=-30 * PS, entry_dv_v=None)
    assert q.warm["hold_leak_a"] == pytest.approx(21e-12, rel=1e-12)
    assert q.warm["wake_error_s"] == pytest.approx(-30 * PS, rel=1e-12)
    assert "hold_leak_a" not in q.warm_defaulted and "entry_dv_v" in q.warm_defaulted   # None is absent
    # the dictionary written back holds the keys given, not the defaults
    d = q.to_dict()
    assert d["hold_leak_a"] == 21e-12 and "entry_dv_v" not in d
    assert load_params(d).warm == q.warm


@pytest.mark.parametrize("key, value, word", [
    ("hold_leak_a", "abc", "hold_leak_a is not a number"), ("wake_dv_vc3_v", float("nan"), "wake_dv_vc3_v"),
    ("entry_dv_v", [1e-3], "entry_dv_v"), ("wake_error_s", 3.2e-9, "half a reference period"),
    ("wake_error_s", -4e-9, "half a reference period")])
def test_a_garbled_warm_key_fails(raw, key, value, word):
    with pytest.raises(ModelError, match=word):
        with_keys(raw, **{key: value})


# ---------------------------------------------------------------------------------------------------
# the wake's timing and the hold

def test_the_wake_times_are_the_longest_case_in_clk_logic_cycles():
    t_wake, t_release, t_en_cp = model.warm_wake_times(156.25e6)
    # 3 whole cycles to WAKE; WAKE_WAIT - 1 cycles and half a reference period to the release; 4 to en_cp
    assert t_wake == pytest.approx(38.4 * NS_, rel=1e-12)
    assert t_release == pytest.approx(80.0 * NS_, rel=1e-12)
    assert t_en_cp == pytest.approx(89.6 * NS_, rel=1e-12)
    assert model.hold_max_s(156.25e6) == pytest.approx(16 * 256 * T_CLK, rel=1e-12)   # 52.4 us


def test_the_hold_floats_the_filter_and_adds_the_leak_and_the_steps_by_sign(raw, p, start):
    t_float = 10e-6
    base = model.warm_hold(p, copy.deepcopy(start["loop"]), t_float)
    # floating 10 us evens the nodes out (R C1 and R3 C3 are short against it)
    assert max(base) - min(base) < 1e-9
    # +1 nA spread by capacitance: every node up by I t / (C1 + C2 + C3 + c_var); the entry's step on all
    c_tot = p.c1 + p.c2 + p.c3 + p.c_var
    up = model.warm_hold(with_keys(raw, hold_leak_a=1e-9), copy.deepcopy(start["loop"]), t_float)
    assert np.subtract(up, base) == pytest.approx([1e-9 * t_float / c_tot] * 3, rel=1e-6)
    down = model.warm_hold(with_keys(raw, hold_leak_a=-1e-9, entry_dv_v=2e-3), copy.deepcopy(start["loop"]), t_float)
    assert np.subtract(down, base) == pytest.approx([2e-3 - 1e-9 * t_float / c_tot] * 3, rel=1e-6)
    # the oscillator's restart moves each node by its own figure
    kick = with_keys(raw, wake_dv_c1_v=1e-3, wake_dv_vctrl_v=-2e-3, wake_dv_vc3_v=-5e-3)
    moved = model.warm_hold(kick, copy.deepcopy(start["loop"]), t_float)
    assert np.subtract(moved, base) == pytest.approx([1e-3, -2e-3, -5e-3], rel=1e-6)


# ---------------------------------------------------------------------------------------------------
# the relock

def test_zero_residual_and_no_kicks_relock_at_the_warm_rules_lock(p, start):
    run = model.warm_relock_run(p, 9, 25, 0.0, start=start)
    # the first error is the residual; the phase settles within 10 ps before locked rises
    assert run["errors"][0] == pytest.approx(0.0, abs=1e-15)
    assert run["t_settled_s"] < run["t_locked_s"]
    # locked: the twin's first step at E (9.6 ns after the release); in a warm loop settle counts
    # only inside judged windows (from step 9: d and pd_ok are 1 there), reaches 8 after step 16, and
    # the first judged window ends good at step 16: locked at step 17, E + 16 cycles (294.4 ns from
    # the pin's fall)
    assert run["t_locked_s"] == pytest.approx(9.6 * NS_ + 16 * T_CLK, rel=1e-9)
    # the relock is the phase's alone (within 10 ps of the settled +19 ps, staying): the example set
    # gets there 115.2 ns after the release, 195.2 ns from the pin's fall, before locked rises
    assert run["relock_time_s"] == pytest.approx(80.0 * NS_ + run["lock_time_s"], rel=1e-12)
    assert run["relock_time_s"] == pytest.approx(195.2 * NS_, rel=1e-6)
    assert run["release_to_relock_s"] == pytest.approx(115.2 * NS_, rel=1e-6)
    assert run["locked_after_settled_s"] > 0
    # straight in the tracking gear throughout, and no pump before E
    assert not run["acq"].any() and run["t_gear_s"] == pytest.approx(9.6 * NS_, rel=1e-9)
    assert run["errors"][1] == pytest.approx(run["errors"][0], abs=0.01 * PS)


@pytest.mark.parametrize("residual_ps", [50.0, -50.0])
def test_a_residual_starts_the_divider_there_and_relocks_later(p, start, residual_ps):
    zero = model.warm_relock_run(p, 9, 25, 0.0, start=start)["relock_time_s"]
    run = model.warm_relock_run(p, 9, 25, residual_ps * PS, start=start)
    assert run["errors"][0] == pytest.approx(residual_ps * PS, rel=1e-6)
    assert run["residual_s"] == residual_ps * PS
    assert run["relock_time_s"] > zero
    # the example set settles at +19 ps: -50 ps starts 69 ps from it, +50 ps 31 ps: -50 relocks later
    assert run["settled_s"] == pytest.approx(19 * PS, rel=0.05)


def test_the_residual_defaults_to_wake_error_s(raw, start):
    q = with_keys(raw, wake_error_s=-50 * PS)
    run = model.warm_relock_run(q, 9, 25, start=start)
    assert run["errors"][0] == pytest.approx(-50 * PS, rel=1e-6)


@pytest.mark.parametrize("dv, sign", [(10e-3, -1), (-10e-3, +1)])
def test_the_sign_of_the_oscillators_kick(raw, start, dv, sign):
    # every node moved alike by dv: the oscillator runs at f(v + dv) until the pump acts (from E, after
    # the 2nd reference edge's fb edge), so the 2nd error differs from the 1st by N (1/f(v+dv) - 1/f(v)):
    # a kick up makes fb early (the error falls), a kick down late
    q = with_keys(raw, wake_dv_c1_v=dv, wake_dv_vctrl_v=dv, wake_dv_vc3_v=dv)
    run = model.warm_relock_run(q, 9, 25, 0.0, start=start)
    v = run["x_release"][2]
    expected = 25 / model.f_at(q, 9, v) - 25 / model.f_at(q, 9, v - dv)
    assert np.sign(expected) == sign
    assert run["errors"][1] - run["errors"][0] == pytest.approx(expected, rel=0.01)
    assert run["relock_time_s"] > model.warm_relock_run(load_params(raw), 9, 25, 0.0, start=start)["relock_time_s"]


def test_a_dwell_holds_acquisition_for_its_cycles_and_locked_after_it(p, start):
    run = model.warm_relock_run(p, 9, 25, 0.0, dwell=8, start=start)
    # acq through the intervals after steps 1..8, 0 from step 9 (E + 8 cycles) on; locked not before
    assert run["acq"][:8].all() and not run["acq"][8:].any()
    assert run["t_gear_s"] == pytest.approx(9.6 * NS_ + 8 * T_CLK, rel=1e-9)
    assert run["t_locked_s"] >= run["t_gear_s"]


def test_a_standby_beyond_the_hold_is_refused_and_the_lock_window_is_needed(raw, p, start):
    with pytest.raises(ModelError, match="cold"):
        model.warm_relock_run(p, 9, 25, 0.0, standby_s=60e-6, start=start)
    with pytest.raises(ModelError, match="half a reference period"):
        model.warm_relock_run(p, 9, 25, 3.3e-9, start=start)
    d = copy.deepcopy(raw)
    del d["lockdet_lo_s"]
    with pytest.raises(ModelError, match="lockdet_lo_s"):
        model.warm_relock_run(load_params(d), 9, 25, 0.0)


def test_without_a_locked_tracking_gear_to_start_from_there_is_no_relock(p, start):
    unlocked = dict(start, lock_time_s=math.inf)
    assert model.warm_relock_run(p, 9, 25, 0.0, start=unlocked)["relock_time_s"] == math.inf
    in_acq = dict(start, acq=np.array([True]))
    assert model.warm_relock_run(p, 9, 25, 0.0, start=in_acq)["relock_time_s"] == math.inf


def test_the_lock_before_standby_is_left_unchanged(p, start):
    t, x = start["loop"].t, list(start["loop"].x)
    model.warm_relock_run(p, 9, 25, 0.0, start=start)
    assert start["loop"].t == t and start["loop"].x == x


# ---------------------------------------------------------------------------------------------------
# the model bench

@pytest.fixture(scope="module")
def bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import model as bench_module
    return bench_module


def test_the_bench_notes_each_defaulted_key_and_prints_warm_and_cold(capsys, raw, bench):
    q = with_keys(raw, hold_leak_a=21e-12)
    bench.standby_and_fallback(q, {25: 9, 26: model.pick_band(q, 26)})
    out = capsys.readouterr().out
    notes = [line for line in out.splitlines() if line.startswith("note: warm standby: parameter")]
    assert len(notes) == len(model.WARM_KEYS) - 1 and not any("hold_leak_a" in line for line in notes)
    assert any("wake_error_s" in line and "0 used" in line for line in notes)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("note"))
    # the phase's relock (the example set with 21 pA of hold leak), not locked's rise (0.2944 us)
    assert float(figures["relock_time_us"]) == pytest.approx(0.1952, rel=1e-3)
    assert float(figures["relock_warm_wake_to_release_us"]) == pytest.approx(0.08, rel=1e-9)
    assert float(figures["relock_warm_residual_n25_ps"]) == 0.0
    assert float(figures["relock_warm_residual_n26_ps"]) == 0.0
    for key in ("cold_relock_time_us", "relock_warm_residual_worst_us", "relock_warm_residual10_worst_us",
                "fallback_lock_time_us"):
        assert key in figures
    assert float(figures["relock_warm_residual_worst_us"]) > float(figures["relock_time_us"])
    # +-10 ps is a larger residual than the example's 0 and a smaller one than the sweep's 110 ps
    assert (float(figures["relock_time_us"]) <= float(figures["relock_warm_residual10_worst_us"])
            < float(figures["relock_warm_residual_worst_us"]))


def test_the_warm_command_prints_its_table_and_refuses_a_bad_file(tmp_path, capsys):
    assert model.main(["warm", str(CASE), "--n", "25", "--residuals-ps", "0", "--dwells", "0,8"]) == 0
    out = capsys.readouterr().out
    assert "N 25 band" in out and "dwell 0: 0.1888 / 0.2944" in out and "dwell 8:" in out
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(dict(json.loads(CASE.read_text()), wake_error_s="soon")))
    assert model.main(["warm", str(bad)]) == 2
