"""The loop bench's own helpers (benches/loop.py, imported by path), on inputs with known answers:
the reference's edges and PWL (reference_rises, reference_pwl), the pinned start (pinned_start) and
the model comparison (model_error). Nothing here runs ngspice.
"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dilaro import spice
from dilaro.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TREF_NS = 6.4
TREF = 6.4e-9
PS = 1e-12


# ---- the reference -----------------------------------------------------------------------------

def test_reference_rises_without_jumps_are_every_period():
    rises = bench.reference_rises(0.8, 30.0)
    un = [u for u, _ in rises]
    sh = [s for _, s in rises]
    np.testing.assert_allclose(un, 0.8 + TREF_NS * np.arange(5), rtol=1e-12)    # 0.8 .. 26.4 ns
    assert un == sh


def test_reference_rises_move_later_by_the_jumps_they_have_reached():
    """+100 ps from 10 ns, then -30 ps from 19 ns: the edges at 13.6 ns on are 0.1 ns later, those at
    20.0 ns on 0.07 ns; the ones before keep their place (a sign, a ps/ns factor or a swapped
    comparison each fails)."""
    rises = bench.reference_rises(0.8, 40.0, [(10.0, 100.0), (19.0, -30.0)])
    un = np.array([u for u, _ in rises])
    sh = np.array([s for _, s in rises])
    np.testing.assert_allclose(un, 0.8 + TREF_NS * np.arange(7), rtol=1e-12)
    shift = np.array([0, 0, 0.1, 0.07, 0.07, 0.07, 0.07])
    np.testing.assert_allclose(sh - un + 1.0, shift + 1.0, rtol=1e-12)
    # an edge whose unshifted time is at or after the jump moves; just before it, it doesn't
    at = 0.8 + 2 * TREF_NS
    assert bench.reference_rises(0.8, 20.0, [(at - 1e-6, 50.0)])[2][1] == pytest.approx(at + 0.05, rel=1e-12)
    assert bench.reference_rises(0.8, 20.0, [(at + 1e-6, 50.0)])[2][1] == pytest.approx(at, rel=1e-12)
    exact = 0.8 + 2 * (1e9 / bench.FREF)                     # the edge's own time, as the bench computes it
    assert bench.reference_rises(0.8, 20.0, [(exact, 50.0)])[2][1] == pytest.approx(exact + 0.05, rel=1e-12)
    # the end: a shifted edge past t_end is not an edge of the run
    assert len(bench.reference_rises(0.8, 26.45, [(20.0, 100.0)])) == 4


def parse_pwl(text):
    fields = text.split()
    assert len(fields) % 2 == 0
    t = np.array([float(f.rstrip("n")) for f in fields[0::2]])
    v = np.array([float(f) for f in fields[1::2]])
    assert all(f.endswith("n") for f in fields[0::2])
    return t, v


def crossings(t, v, level, rising):
    s = v - level if rising else level - v
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] + (0 - s[i]) / (s[i + 1] - s[i]) * (t[i + 1] - t[i])


def test_reference_pwl_is_a_50_percent_clock_with_30ps_edges():
    t, v = parse_pwl(bench.reference_pwl(1.71, 0.8, 30.0))
    assert (np.diff(t) > 0).all()
    assert t[0] == 0 and v[0] == 0 and v.max() == pytest.approx(1.71, rel=1e-12)   # the given vdd, not 1.8
    up = crossings(t, v, 1.71 / 2, True)
    down = crossings(t, v, 1.71 / 2, False)
    np.testing.assert_allclose(up, 0.8 + 0.015 + TREF_NS * np.arange(5), rtol=1e-9)   # rises first
    np.testing.assert_allclose(down - up, TREF_NS / 2, rtol=1e-9)                    # high for half a period
    rise = t[2] - t[1]
    assert rise == pytest.approx(0.03, rel=1e-6)
    assert v[-1] == 0


def test_reference_pwl_jumps_forward_and_back():
    t, v = parse_pwl(bench.reference_pwl(1.8, 0.8, 30.0, [(10.0, 100.0)]))
    up = crossings(t, v, 0.9, True)
    np.testing.assert_allclose(up - 0.015, [0.8, 7.2, 13.7, 20.1, 26.5], rtol=1e-9)
    # a backward jump of half a period: the pulse before it ends 0.1 ns before the next rise
    t, v = parse_pwl(bench.reference_pwl(1.8, 0.8, 30.0, [(10.0, -3200.0)]))
    assert (np.diff(t) > 0).all()
    up = crossings(t, v, 0.9, True)
    down = crossings(t, v, 0.9, False)
    np.testing.assert_allclose(up - 0.015, [0.8, 7.2, 10.4, 16.8, 23.2, 29.6], rtol=1e-9)
    k = int(np.searchsorted(t, 10.4)) - 1           # the point before the jumped rise
    assert t[k] == pytest.approx(10.4 - 0.1, rel=1e-9) and v[k] == 0
    assert down[1] < up[2]


def test_reference_pwl_refuses_points_that_go_back():
    with pytest.raises(ValueError):
        bench.reference_pwl(1.8, 0.0, 30.0)                         # a point at 0 twice
    with pytest.raises(ValueError):
        bench.reference_pwl(1.8, 0.8, 30.0, [(10.0, -6350.0)])      # a jump back of nearly a period


# ---- the pinned start --------------------------------------------------------------------------

def op_text(nodes=60, extra=()):
    lines = ["", "Operating point"]
    lines += [f"xpll.n{k} = {0.01 * k:.10e}" for k in range(nodes)]
    lines += ["a.xlogic.adac#branch_1_0 = 0.0000000000e+00", "vdd#branch = -1.0100000000e-02",
              "vdd = 1.8000000000e+00", "vss = 0.0000000000e+00", "ref = 0.0000000000e+00",
              "rst_n = 0.0000000000e+00", "xpll.xvco.xva.cg_int1 = 0.0000000000e+00",
              "xpll.refbuf = 9.0000000000e-01", "v(xpll.fb) = 1.2000000000e+00", "i(vref) = 1.0e-03",
              "@m.xpll.x1.msky130_fd_pr__nfet_01v8[id] = 1.0e-03"]
    return "\n".join(lines + list(extra)) + "\n"


def test_pinned_start_pins_every_node_but_the_bench_sources():
    lines = bench.pinned_start(op_text()).splitlines()
    assert len(lines) == 62                                   # 60 + xpll.refbuf + xpll.fb
    assert lines[0] == ".ic v(xpll.n0)=0.0000000000e+00"
    assert ".ic v(xpll.n59)=5.9000000000e-01" in lines
    assert ".ic v(xpll.fb)=1.2000000000e+00" in lines         # v(name) = value, unwrapped once
    assert ".ic v(xpll.refbuf)=9.0000000000e-01" in lines     # only the node named ref itself is free
    text = "\n".join(lines)
    for free in ("v(vdd)", "v(vss)", "v(ref)", "v(rst_n)", "cg_int", "#", "i(", "@"):
        assert free not in text, free


def test_pinned_start_fails_on_a_value_that_is_not_a_number_or_too_few_nodes():
    with pytest.raises(spice.SimError, match="xpll.bad"):
        bench.pinned_start(op_text(extra=["xpll.bad = nan"]))
    with pytest.raises(spice.SimError, match="xpll.bad"):
        bench.pinned_start(op_text(extra=["xpll.bad = 1.2.3"]))
    with pytest.raises(spice.SimError):
        bench.pinned_start(op_text(nodes=47))                 # 47 + 2 = 49 nodes: not a whole loop


# ---- the model comparison ----------------------------------------------------------------------

def step_case(deviation=0.0, at=12, n_after=50):
    """Transistors: 25 edges before the step (the first 15 at 50 ps, the last 10 at 7 ps), then
    7 ps + the model's response, with `deviation` added at edge `at` after the step. Model: 100 ps
    step, m_e = -100 ps exp(-k/8), m_t = k Tref. t_step lies 10 ps before the first stepped edge."""
    k = np.arange(25 + n_after)
    times = 2e-9 + k * TREF
    t_step = times[25] - 10 * PS
    m_t = np.arange(60) * TREF
    m_e = -100 * PS * np.exp(-np.arange(60) / 8)
    errors = np.where(k < 15, 50 * PS, 7 * PS)
    after = k >= 25
    errors = np.where(after, 7 * PS + np.interp(k - 25, np.arange(60), m_e), errors)
    errors[25 + at] += deviation
    return times, errors, t_step, m_t, m_e


def test_model_error_is_the_largest_difference_in_percent_of_the_step():
    for dev in (+3.5 * PS, -3.5 * PS):
        times, errors, t_step, m_t, m_e = step_case(dev)
        pct, tr = bench.model_error(times, errors, t_step, m_t, m_e, 100 * PS)
        assert pct == pytest.approx(3.5, rel=1e-9)
        assert len(tr) == 40
        np.testing.assert_allclose(tr, errors[25:65] - 7 * PS, rtol=1e-12)   # less the last 10 before, not the first
    times, errors, t_step, m_t, m_e = step_case(3.5 * PS)
    assert bench.model_error(times, errors, t_step, m_t, m_e, 50 * PS)[0] == pytest.approx(7.0, rel=1e-9)


def test_model_error_window_is_the_first_40_edges_from_the_stepped_one():
    for at, expect in ((0, 2.0), (39, 2.0), (40, 0.0)):
        times, errors, t_step, m_t, m_e = step_case(2 * PS, at=at)
        pct, _ = bench.model_error(times, errors, t_step, m_t, m_e, 100 * PS)
        if expect:
            assert pct == pytest.approx(expect, rel=1e-9), at
        else:
            assert pct <= 1e-9, at
    # the edge before the stepped one is not in the response: a deviation there counts in the baseline
    times, errors, t_step, m_t, m_e = step_case()
    errors[24] += 10 * PS                                     # the baseline moves by 1 ps
    assert bench.model_error(times, errors, t_step, m_t, m_e, 100 * PS)[0] == pytest.approx(1.0, rel=1e-9)


def test_model_error_refuses_short_misaligned_or_bad_inputs():
    times, errors, t_step, m_t, m_e = step_case()
    with pytest.raises(MeasureError):
        bench.model_error(times[16:], errors[16:], t_step, m_t, m_e, 100 * PS)     # 9 errors before the step
    with pytest.raises(MeasureError):
        bench.model_error(times[:64], errors[:64], t_step, m_t, m_e, 100 * PS)     # 39 after it
    with pytest.raises(MeasureError):
        bench.model_error(times, errors, t_step, m_t[:39], m_e[:39], 100 * PS)     # a short model
    with pytest.raises(MeasureError, match="edges"):
        bench.model_error(times, errors, t_step, m_t + TREF, m_e, 100 * PS)        # the model one edge late
    bad = errors.copy()
    bad[30] = np.nan
    with pytest.raises(MeasureError):
        bench.model_error(times, bad, t_step, m_t, m_e, 100 * PS)
    with pytest.raises(MeasureError):
        bench.model_error(times, errors, t_step, m_t, m_e, 0.0)
    with pytest.raises(MeasureError):
        bench.model_error(times, errors[:-1], t_step, m_t, m_e, 100 * PS)


# ---- release_phase: fb - ref at the first reference edge after the preset's release

def _square(t, rises, width):
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + width)] = 1.8
    return v


def _release_waves(fb_offset_s):
    t = np.arange(0.0, 40e-9, 1e-12)
    ref_rises = 0.8e-9 + 6.4e-9 * np.arange(6)
    ref = _square(t, ref_rises, 3.2e-9)
    fb = _square(t, ref_rises + fb_offset_s, 3.0e-9)
    return t, ref, fb


@pytest.mark.parametrize("offset", [+143.6e-12, -65.4e-12])
def test_release_phase_is_fb_minus_ref_at_the_first_edge_after_the_release(offset):
    t, ref, fb = _release_waves(offset)
    # released between the 2nd and 3rd reference edges: the 3rd edge (13.6 ns) and its fb edge are read
    got = bench.release_phase(t, ref, fb, 10.0e-9, 1.8)
    assert got == pytest.approx(offset, rel=0.02, abs=0)


def test_release_phase_swapped_waves_give_the_opposite_sign():
    t, ref, fb = _release_waves(+143.6e-12)
    assert bench.release_phase(t, fb, ref, 10.0e-9, 1.8) == pytest.approx(-143.6e-12, rel=0.02, abs=0)


def test_release_phase_without_an_edge_after_the_release_fails():
    t, ref, fb = _release_waves(+143.6e-12)
    with pytest.raises(MeasureError):
        bench.release_phase(t, ref, fb, 39.0e-9, 1.8)
    with pytest.raises(MeasureError):
        bench.release_phase(t, ref, np.zeros_like(t), 10.0e-9, 1.8)


# ---- the two decks: their windows and settings -------------------------------------------------

def _deck(**kw):
    from dilaro import spice
    name, corner = spice.corner_from_env("tt")
    return bench.deck(name, corner, 9, start=".include start.ic", **kw)


def test_deck_windows_follow_one_another():
    from dilaro import standby
    # the lock deck: A (lock) ends at the step; B (the comparison) ends before the deck does
    t_b_end = bench.compare_end(bench.T_STEP_NS * 1e-9)
    assert t_b_end + 0.5 / bench.FREF < bench.TSTOP_NS * 1e-9
    assert bench.TSTOP_NS <= 1900.0
    # the standby deck: C is long enough for its power window; D holds a relock of the row's 0.3 us for
    # the 0.3 us it must hold, with the first gear change as late as 0.7 us
    assert bench.STBY_OFF_NS - bench.STBY_ON_NS > standby.POWER_SETTLE_S * 1e9 + 20
    assert (bench.STBY_TSTOP_NS - 700.0 - bench.STBY_OFF_NS) * 1e-9 >= 0.3e-6 + standby.HOLD_S
    assert bench.STBY_TSTOP_NS <= 1900.0


def test_compare_end_is_the_last_compared_edge_and_half_a_period():
    t0 = 1.15e-6
    assert bench.compare_end(t0) == pytest.approx(t0 + 39.5 / bench.FREF, rel=1e-12)
    assert bench.compare_end(t0) - t0 == pytest.approx(252.8e-9, rel=1e-9)


def test_lock_deck_settings_step_and_waves():
    text = _deck()
    # the logic's register reset values: neither SETTLE nor MIN_DWELL written; no standby pin
    assert "dilaro_ctrl_settle" not in text and "dilaro_ctrl_min_dwell" not in text
    assert "dilaro_ctrl_standby_on" not in text
    assert f"phase steps {bench.STEP_PS} ps later at\n* {bench.T_STEP_NS} ns" in text
    written = text.split("wrdata loop_waves.txt")[1].splitlines()[0]
    for column in bench.STBY_COLUMNS.values():
        assert column in written
    assert f".tran {bench.TMAX_PS}p {bench.TSTOP_NS:.3f}n" in text
    # both decks' transients with KLU, the bench's solver (the deck's own .options line)
    assert ".options method=trap bypass=0 gminsteps=0 klu\n" in text
    assert ".options method=trap bypass=0 gminsteps=0 klu\n" in _deck(tstop_ns=bench.STBY_TSTOP_NS, standby=True)


def test_standby_deck_settings_quick_lock_and_pin_after_the_gear():
    text = _deck(tstop_ns=bench.STBY_TSTOP_NS, standby=True)
    assert "phase steps 0 ps later" in text
    assert f'.param dilaro_ctrl_settle="+settle={bench.STBY_SETTLE}"' in text
    assert '.param dilaro_ctrl_min_dwell="+min_dwell=0"' in text
    assert f'.param dilaro_ctrl_standby_on="+standby_on_ns={bench.STBY_ON_NS:.0f}"' in text
    assert f'.param dilaro_ctrl_standby_off="+standby_off_ns={bench.STBY_OFF_NS:.0f}"' in text
    assert '.param dilaro_ctrl_standby_ref="+standby_after_gear=1"' in text
    # the settings come after ctrl.inc, whose defaults they replace
    assert text.index("dilaro_ctrl_standby_on=") > text.index(".include $ROOT/benches/cosim/ctrl.inc")
    assert text.index("dilaro_ctrl_settle=") > text.index(".include $ROOT/benches/cosim/ctrl.inc")
    written = text.split("wrdata loop_waves.txt")[1].splitlines()[0]
    for column in bench.STBY_COLUMNS.values():
        assert column in written
    assert f".tran {bench.TMAX_PS}p {bench.STBY_TSTOP_NS:.3f}n" in text
    # a MIN_DWELL asked of the standby deck is refused, not silently replaced by its 0
    with pytest.raises(ValueError, match="MIN_DWELL"):
        _deck(tstop_ns=bench.STBY_TSTOP_NS, standby=True, min_dwell=7)
    assert '"+min_dwell=0"' in _deck(tstop_ns=bench.STBY_TSTOP_NS, standby=True, min_dwell=0)


def test_development_deck_has_neither_step_nor_standby():
    text = _deck(tstop_ns=300.0, full=False)
    assert "phase steps 0 ps later" in text and "standby_on" not in text
    assert "dilaro_ctrl_min_dwell" not in text
    assert '"+min_dwell=7"' in _deck(tstop_ns=300.0, full=False, min_dwell=7)


def test_compared_edges_count_the_edges_that_the_ramp_delays():
    tref = 1 / bench.FREF
    t_step = 2000.8e-9
    # measured edges cross vdd/2 15 ps after the PWL's times (half of the 30 ps ramp)
    edges = t_step + np.arange(-25, 46) * tref + 15e-12
    chosen = bench.compared_edges(edges, t_step)
    assert len(chosen) == 20 + bench.COMPARE_PERIODS
    assert chosen[20] == pytest.approx(t_step + 15e-12, rel=1e-12)
    assert chosen[-1] == pytest.approx(t_step + (bench.COMPARE_PERIODS - 1) * tref + 15e-12, rel=1e-12)
    # a time bound at compare_end() and the pairing half period would have lost the last of them
    assert chosen[-1] + 0.5 * tref > bench.compare_end(t_step)
    # fewer than 20 before: all of them; fewer than COMPARE_PERIODS after: refused
    assert len(bench.compared_edges(edges[20:], t_step)) == 5 + bench.COMPARE_PERIODS
    with pytest.raises(MeasureError):
        bench.compared_edges(edges[:25 + bench.COMPARE_PERIODS - 1], t_step)


# ---- the model about the deck's lock point, and window A's acquisition against the model ----------------

def test_scaled_tables_scale_only_the_frequencies(raw):
    out = bench.scaled_tables(raw, 1.004)
    band = next(iter(raw["tables"]))
    assert out["tables"][band]["f"][0] == pytest.approx(raw["tables"][band]["f"][0] * 1.004, rel=1e-12)
    assert out["tables"][band]["v"] == raw["tables"][band]["v"]
    assert raw["tables"][band]["f"][0] != out["tables"][band]["f"][0]          # the input is not changed
    assert out["c1"] == raw["c1"] and out["icp"] == raw["icp"]
    for bad in (1.05, 0.97, float("nan"), -1.0):
        with pytest.raises(ValueError):
            bench.scaled_tables(raw, bad)


@pytest.mark.parametrize("dv", [+0.03, -0.03])
def test_deck_point_params_lock_where_the_deck_locks(raw, p, dv):
    # the table's own lock point moved by dv (either side): the scaled model locks there, and the
    # factor is the target over the table's frequency at that voltage
    from dilaro import model
    band = model.pick_band(p, 25)
    target = 25 * p.fref
    v_deck = model.vlock(p, band, target) + dv
    factor, q = bench.deck_point_params(raw, band, v_deck, target)
    assert model.vlock(q, band, target) == pytest.approx(v_deck, rel=1e-6)
    assert factor == pytest.approx(target / model.f_at(p, band, v_deck), rel=1e-12)
    assert (factor < 1) == (dv > 0)       # locked higher on a rising f(v): the deck's oscillator slower


def test_acquisition_compare_known_answer():
    t = np.arange(120) * 6.4e-9 + 2.6e-9
    e_m = 100e-12 * np.exp(-t / 60e-9)
    e_tr = e_m.copy()
    e_tr[7] += 22e-12                                    # one edge 22 ps apart, the largest difference
    got = bench.acquisition_compare(t, e_tr, t, e_m)
    assert got["diff_ps"] == pytest.approx(22.0, rel=1e-9)
    assert got["diff_at_us"] == pytest.approx(t[7] * 1e6, rel=1e-12)
    assert got["edges"] == 120 and got["peak_ps"] == pytest.approx(100 * np.exp(-t[0] / 60e-9), rel=1e-9)
    # the model's settling earlier than the transistors': each is timed on its own errors
    slow = 100e-12 * np.exp(-t / 90e-9)
    got = bench.acquisition_compare(t, slow, t, e_m)
    assert got["settle_us"] > got["model_settle_us"]
    got_swapped = bench.acquisition_compare(t, e_m, t, slow)
    assert got_swapped["settle_us"] == pytest.approx(got["model_settle_us"], rel=1e-12)


@pytest.mark.parametrize("case", ["short", "edges", "nan", "shape"])
def test_acquisition_compare_garbled_fails(case):
    t = np.arange(60) * 6.4e-9
    e = np.zeros(60)
    args = {"short": (t[:10], e[:10], t[:10], e[:10]), "edges": (t, e, t + 1e-9, e),
            "nan": (t, np.where(t > 1e-7, np.nan, e), t, e), "shape": (t, e[:-1], t, e)}[case]
    with pytest.raises(bench.MeasureError):
        bench.acquisition_compare(*args)


def test_model_acquisition_meets_the_first_error_and_reproduces_itself(p):
    # a "deck" made by the model itself from a stated state: the model's acquisition from that state
    # and its first error gives the same errors edge for edge
    from dilaro import model
    band = model.pick_band(p, 25)
    state = (p.vpreset + 0.01, p.vpreset + 0.05, p.vpreset + 0.06)
    t_first = 2.6e-9
    loop = model.Loop(p, band, 25, p.vpreset, ref_delay=t_first - 1 / p.fref, acq=True)
    loop.x = list(state)
    loop.phi = 0.3 * loop.n
    loop.advance(1.2e-6, acq=True, en_cp=True, preset=False)
    t_ref, e_ref = loop.phase_errors()
    m_t, m_e = bench.model_acquisition(p, band, state, t_first, float(e_ref[0]), 1.2e-6)
    assert m_e[0] == pytest.approx(e_ref[0], rel=1e-6)
    got = bench.acquisition_compare(t_ref, e_ref, m_t, m_e)
    assert got["diff_ps"] < 0.01



@pytest.mark.parametrize("drifting", ["transistors", "model"])
def test_acquisition_compare_a_drifting_side_has_no_settle_figure(drifting):
    # a tail still moving 3 ps per 100 ns at the end is not settled (settle_time's drift rule): its
    # settle figures are None with the reason, the other side's and the comparison's stay
    t = np.arange(60) * 6.4e-9
    flat, ramp = np.zeros(60), 3e-12 * t / 100e-9
    tr, m = (ramp, flat) if drifting == "transistors" else (flat, ramp)
    got = bench.acquisition_compare(t, tr, t, m)
    side = "" if drifting == "transistors" else "model_"
    other = "model_" if drifting == "transistors" else ""
    assert got[f"{side}settle_us"] is None and got[f"{side}settled_ps"] is None
    assert "drift" in got["not_settled"][side or "transistors_"]
    assert got[f"{other}settle_us"] == pytest.approx(0.0, abs=1e-15) and len(got["not_settled"]) == 1
    assert got["diff_ps"] == pytest.approx(3e-12 * t[-1] / 100e-9 * 1e12, rel=1e-9)
