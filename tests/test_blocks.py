"""dilaro.blocks without ngspice: each deck's printed lines (known answers, missing or garbled lines),
the zero-charge offset, the filter solution, the reset pulse and the assembly of the dictionary."""

import math
import re
from pathlib import Path

import pytest

from dilaro import blocks

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def drop_lines(text, needle):
    return "\n".join(line for line in text.splitlines() if needle not in line) + "\n"


# ---- printed lines in general ------------------------------------------------------------------

def test_records_reads_numbers_and_names():
    rows = blocks.records("x\nTAG a=1.5e-3 b=2 name=up\nTAG a=2\n", "TAG", numeric=("a", "b"))
    assert rows == [{"a": 1.5e-3, "b": 2.0, "name": "up"}, {"a": 2.0}]


@pytest.mark.parametrize("line", ["TAG a=", "TAG a=abc", "TAG a 1", "TAG a=nan"])
def test_records_garbled_raise(line):
    with pytest.raises(blocks.BlockError):
        blocks.records(line + "\n", "TAG")


# ---- pump ----------------------------------------------------------------------------------------

def test_cp_known_answer():
    cp = blocks.parse_cp(case("blocks_cp.log"))
    assert cp["vpreset"] == pytest.approx(0.884679)
    assert cp["ib_cp"] == pytest.approx(19.4054e-6)
    track, acq = cp["icp"]["track"], cp["icp"]["acq"]
    assert track["v"] == [0.3, 0.9, 1.5]
    assert track["up"] == pytest.approx([100.3e-6, 100.9e-6, 101.5e-6])      # up and dn not swapped
    assert track["dn"] == pytest.approx([98e-6] * 3)
    assert acq["up"] == pytest.approx([1.6e-3] * 3) and acq["dn"] == pytest.approx([1.5e-3] * 3)
    assert cp["leak"] == {"track": pytest.approx(3e-12), "acq": pytest.approx(-4e-12)}   # at 0.9 V, signed


@pytest.mark.parametrize("needle", ["gear=acq mode=dn", "mode=leak v=0.9", "MDL_BIAS"])
def test_cp_missing_lines_raise(needle):
    with pytest.raises(blocks.BlockError):
        blocks.parse_cp(drop_lines(case("blocks_cp.log"), needle))


def test_cp_garbled_and_duplicated_lines_raise():
    text = case("blocks_cp.log")
    with pytest.raises(blocks.BlockError):
        blocks.parse_cp(text.replace("v=0.9 i=9.8E-05", "v=0.9 i=", 1))
    with pytest.raises(blocks.BlockError):
        blocks.parse_cp(text + "MDL_CP gear=track mode=up v=0.9 i=1E-04\n")
    with pytest.raises(blocks.BlockError):
        blocks.parse_cp(text.replace("gear=acq mode=up v=0.3", "gear=fast mode=up v=0.3"))


def test_cp_bias_in_its_zero_state_raises():
    with pytest.raises(blocks.BlockError):
        blocks.parse_cp(case("blocks_cp.log").replace("ib_cp=1.94054E-05", "ib_cp=3E-12"))


# ---- PFD + pump + filter -------------------------------------------------------------------------

@pytest.mark.parametrize("true_zero_ps, gain", [(20.0, 0.12e-3), (-7.0, 1.6e-3), (0.0, 0.5e-3)])
@pytest.mark.parametrize("order", ["rising", "shuffled"])
def test_zero_offset_known_answer(true_zero_ps, gain, order):
    dts = [-31.7e-12, -16.9e-12, 0.0, 17.3e-12, 32.9e-12]
    if order == "shuffled":
        dts = [dts[k] for k in (3, 0, 4, 2, 1)]
    points = [(dt, gain * (dt - true_zero_ps * 1e-12)) for dt in dts]      # C, with gain in C/s
    dt0, slope = blocks.zero_offset(points)
    assert dt0 == pytest.approx(true_zero_ps * 1e-12, abs=1e-16)
    assert slope == pytest.approx(gain, rel=1e-9)


def test_zero_offset_least_squares_not_two_points():
    # symmetric +-e errors on the outer points leave the least-squares zero where the true line has it
    g, e = 0.1e-3, 0.2e-15
    dts = [-30e-12, -15e-12, 0.0, 15e-12, 30e-12]
    q = [g * (dt - 10e-12) for dt in dts]
    q[0] += e
    q[-1] += e
    q[1] -= e
    q[3] -= e
    dt0, _ = blocks.zero_offset(list(zip(dts, q)))
    assert dt0 == pytest.approx(10e-12, abs=1e-16)   # two outer points would give 8 ps


@pytest.mark.parametrize("points", [
    [(-10e-12, 1e-15), (0.0, 0.0), (10e-12, -1e-15)],          # falling: the gain's sign is wrong
    [(-10e-12, 1e-15), (10e-12, 3e-15)],                       # two offsets only
    [(-10e-12, 1e-15), (-10e-12, 2e-15), (10e-12, 3e-15)],     # two distinct offsets
    [(0.0, 1e-15), (10e-12, 1.001e-15), (20e-12, 1.002e-15)],  # zero far outside the offsets run
])
def test_zero_offset_refuses(points):
    with pytest.raises(blocks.BlockError):
        blocks.zero_offset(points)


@pytest.mark.parametrize("up_first", [True, False])
def test_reset_pulse_is_the_overlap_in_either_order(up_first):
    early, late = (7.650e-9, 7.890e-9), (7.655e-9, 7.880e-9)
    up, dn = (early, late) if up_first else (late, early)
    assert blocks.reset_pulse(up[0], up[1], dn[0], dn[1]) == pytest.approx(225e-12, abs=1e-18)


@pytest.mark.parametrize("times", [(1e-9, 1.2e-9, 1.3e-9, 1.5e-9), (1.2e-9, 1e-9, 1e-9, 1.2e-9)])
def test_reset_pulse_refuses_no_overlap_or_reversed(times):
    with pytest.raises(blocks.BlockError):
        blocks.reset_pulse(*times)


def test_pfd_known_answer_both_gears():
    text = case("blocks_pfd.log")
    width, dt0, gain, points = blocks.parse_pfd(text, 0)
    assert width == pytest.approx(234e-12, abs=1e-18)
    assert dt0 == pytest.approx(20e-12, abs=1e-16) and gain == pytest.approx(0.12e-3, rel=1e-6)
    assert len(points) == 5
    width, dt0, gain, _ = blocks.parse_pfd(text, 1)
    assert width == pytest.approx(230e-12, abs=1e-18)
    assert dt0 == pytest.approx(-5e-12, abs=1e-16) and gain == pytest.approx(1.6e-3, rel=1e-6)


@pytest.mark.parametrize("edit", ["drop_q", "drop_pulse", "garble_q", "empty_time"])
def test_pfd_missing_or_garbled_raise(edit):
    text = case("blocks_pfd.log")
    if edit == "drop_q":
        text = drop_lines(text, "gear=0 cycle=7")
    elif edit == "drop_pulse":
        text = drop_lines(text, "MDL_PULSE gear=0")
    elif edit == "garble_q":
        text = text.replace("gear=0 cycle=9 dt=1.73E-11 q=-3.24E-16", "gear=0 cycle=9 dt=1.73E-11 q=-3.2x4E-16")
    else:
        text = text.replace("up_rise=7.650E-09 up_fall=7.890E-09", "up_rise= up_fall=7.890E-09")
    with pytest.raises(blocks.BlockError):
        blocks.parse_pfd(text, 0)


def test_pfd_deck_fills_gear_and_offsets():
    text = blocks.pfd_deck(1, (-30.0, -15.0, 0.0, 15.0, 30.0))
    assert ".param d1=-30p d2=-15p d3=0p d4=15p d5=30p" in text
    assert "foreach g 1\n" in text and "foreach g 0 1" not in text


# ---- filter ----------------------------------------------------------------------------------------

def admittances(r, c1, c2, r3, c3, f_lo=1e3, f_hi=5e6, f3=1e6):
    def y11(f):
        w = 2 * math.pi * f
        return 1 / r3 + 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))
    return y11(f_lo), y11(f_hi), f_lo, f_hi, 1 / r3 + 1j * 2 * math.pi * f3 * c3, f3


@pytest.mark.parametrize("r", [11.8e3, 2.95e3, 24e3])
def test_filter_elements_known_answer(r):
    el = blocks.filter_elements(*admittances(r, 40e-12, 2.5e-12, 3.9e3, 0.5e-12))
    assert el["r"] == pytest.approx(r, rel=1e-6)
    assert el["c1"] == pytest.approx(40e-12, rel=1e-6)
    assert el["c2"] == pytest.approx(2.5e-12, rel=1e-6)
    assert el["r3"] == pytest.approx(3.9e3, rel=1e-9)
    assert el["c3"] == pytest.approx(0.5e-12, rel=1e-9)


def test_filter_elements_swapped_caps_are_told_apart():
    el = blocks.filter_elements(*admittances(11.8e3, 20e-12, 5e-12, 3.9e3, 1e-12))
    assert el["c1"] == pytest.approx(20e-12, rel=1e-6) and el["c2"] == pytest.approx(5e-12, rel=1e-6)


def test_filter_elements_refuses_a_non_physical_port():
    y_lo, y_hi, f_lo, f_hi, y3, f3 = admittances(11.8e3, 40e-12, 2.5e-12, 3.9e3, 0.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.filter_elements(y_lo, y_hi, f_lo, f_hi, complex(-1e-4, 1e-6), f3)
    with pytest.raises(blocks.BlockError):
        blocks.filter_elements(complex(y_lo.real, -y_lo.imag), y_hi, f_lo, f_hi, y3, f3)


def lpf_text(r_track, r_acq, c1=40e-12, c2=2.5e-12, r3=3.9e3, c3=0.5e-12):
    lines = []
    for acq, r in ((0, r_track), (1, r_acq)):
        y_lo, y_hi, f_lo, f_hi, y3, f3 = admittances(r, c1, c2, r3, c3)
        lines += [f"MDL_Y port=vctrl acq={acq} f={f_lo:g} yr={y_lo.real:.10g} yi={y_lo.imag:.10g}",
                  f"MDL_Y port=vctrl acq={acq} f={f_hi:g} yr={y_hi.real:.10g} yi={y_hi.imag:.10g}"]
    lines.append(f"MDL_Y port=vc3 acq=0 f={f3:g} yr={y3.real:.10g} yi={y3.imag:.10g}")
    return "\n".join(lines) + "\n"


def test_lpf_lines_known_answer_gears_not_swapped():
    lpf = blocks.parse_lpf(lpf_text(12.4e3, 3.1e3))
    assert lpf["r_track"] == pytest.approx(12.4e3, rel=1e-6)
    assert lpf["r_acq"] == pytest.approx(3.1e3, rel=1e-6)
    assert lpf["c1"] == pytest.approx(40e-12, rel=1e-6) and lpf["c2"] == pytest.approx(2.5e-12, rel=1e-6)
    assert lpf["r3"] == pytest.approx(3.9e3, rel=1e-6) and lpf["c3"] == pytest.approx(0.5e-12, rel=1e-6)


@pytest.mark.parametrize("needle", ["acq=1 f=5e+06", "port=vc3", "acq=0 f=1000"])
def test_lpf_missing_lines_raise(needle):
    with pytest.raises(blocks.BlockError):
        blocks.parse_lpf(drop_lines(lpf_text(12.4e3, 3.1e3), needle))


# ---- varactor load, gear charge, divider ------------------------------------------------------------

def test_cvar_known_answer():
    assert blocks.parse_cvar(case("blocks_cvar.log")) == pytest.approx(0.738e-12, rel=1e-9)


@pytest.mark.parametrize("edit", ["drop_ref", "drop_dv", "garble", "windows_swapped"])
def test_cvar_missing_or_garbled_raise(edit):
    text = case("blocks_cvar.log")
    if edit == "drop_ref":
        text = drop_lines(text, "run=2")
    elif edit == "drop_dv":
        text = drop_lines(text, "MDL_CVAR_DV")
    elif edit == "garble":
        text = text.replace("q_post=-5.13E-14", "q_post=-5.13E-14x")
    else:                                    # post window before the pre window
        text = text.replace("post_from=1.66E-08 post_to=1.96E-08", "post_from=1.0E-09 post_to=2.0E-09")
    with pytest.raises(blocks.BlockError):
        blocks.parse_cvar(text)


def test_cvar_refuses_a_negative_capacitance():
    with pytest.raises(blocks.BlockError):
        blocks.c_var_from(-3e-14, 0.0, 0.05)


def test_gear_known_answer():
    q = blocks.parse_gear(case("blocks_gear.log"), 1.8)
    assert q["vctrl"] == pytest.approx(-1.54e-15, rel=1e-9)
    assert q["c1"] == pytest.approx(-8.36e-15, rel=1e-9)


@pytest.mark.parametrize("edit", ["no_step", "drop_ref", "garble"])
def test_gear_missing_or_wrong_raise(edit):
    text = case("blocks_gear.log")
    if edit == "no_step":
        text = text.replace("acq_after=-3.08E-05", "acq_after=1.8")
    elif edit == "drop_ref":
        text = drop_lines(text, "run=2")
    else:
        text = text.replace("q_total=-9.8E-15", "q_total=")
    with pytest.raises(blocks.BlockError):
        blocks.parse_gear(text, 1.8)


def test_div_known_answer():
    delay, ratio = blocks.parse_div(case("blocks_div.log"))
    assert delay == pytest.approx(450e-12, abs=1e-18)
    assert ratio == 25


@pytest.mark.parametrize("edit", ["swap", "drop", "garble"])
def test_div_wrong_or_missing_raise(edit):
    text = case("blocks_div.log")
    if edit == "swap":                       # the tank crossing after the fb edge: the edges are swapped
        text = text.replace("t_fb=3.125E-08", "t_fb=3.0E-08")
    elif edit == "drop":
        text = drop_lines(text, "MDL_DIV")
    else:
        text = text.replace("t_tank=3.08E-08", "t_tank=3.08E-0.8")
    with pytest.raises(blocks.BlockError):
        blocks.parse_div(text)


def test_band_deck_sets_the_code():
    text = blocks.band_deck(blocks.DECKS["cvar"], 11)
    assert ".param bit3=1 bit2=0 bit1=1 bit0=1" in text


# ---- the dictionary ----------------------------------------------------------------------------------

def full_parts():
    icp = {g: {"v": [0.3, 0.9], "up": [1e-4, 1e-4], "dn": [1e-4, 1e-4]} for g in blocks.GEARS}
    return {"vpreset": 0.9, "icp": icp, "leak": {"track": 0.0, "acq": 0.0}, "pfd_reset_s": 2.4e-10,
            "offset_s": {"track": 2e-11, "acq": 2e-12}, "kpd": {"track": 1.15e-4, "acq": 1.58e-3}, "r_track": 1.2e4, "r_acq": 3e3, "c1": 4e-11,
            "c2": 2.5e-12, "r3": 3.9e3, "c3": 5e-13, "c_var": 6e-13, "q_gear": {"vctrl": 0.0, "c1": 0.0},
            "div_delay_s": 4.6e-10, "tables": {"7": {"v": [0.35, 1.35], "f": [3.9e9, 4.1e9]}},
            "lockdet_lo_s": -4.4e-11, "lockdet_hi_s": 4.4e-11, "lockdet_cycles": 2}


def test_the_loop_bench_keys_leave_out_the_lock_detector_and_the_model_keys_hold_it():
    assert blocks.LOCKDET_KEYS <= blocks.MODEL_KEYS and not blocks.LOCKDET_KEYS & blocks.LOOP_KEYS
    assert "div_delay_s" not in blocks.MODEL_KEYS and blocks.LOOP_KEYS < blocks.MODEL_KEYS


def test_assemble_holds_every_key_of_the_contract():
    d = blocks.assemble("tt", 1.8, full_parts())
    assert d["corner"] == "tt" and d["vdd"] == 1.8 and d["fref"] == 156.25e6
    assert set(d) == {"corner", "vdd", "fref", *blocks.KEYS}


@pytest.mark.parametrize("key", blocks.KEYS)
def test_assemble_missing_key_raises(key):
    parts = full_parts()
    del parts[key]
    with pytest.raises(blocks.BlockError, match=key):
        blocks.assemble("tt", 1.8, parts)


def test_assemble_subset_and_unknown_key():
    d = blocks.assemble("slow", 1.71, full_parts(), keys={"icp", "tables"})
    assert set(d) == {"corner", "vdd", "fref", "icp", "tables"}
    with pytest.raises(blocks.BlockError):
        blocks.assemble("tt", 1.8, full_parts(), keys={"icp", "kvco"})


def test_assembled_dictionary_loads_in_the_model():
    from dilaro import model
    params = model.load_params(blocks.assemble("tt", 1.8, full_parts()))
    assert params.r_acq == 3e3 and 7 in params.tables


def test_measure_refuses_unknown_keys_and_corners(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.measure(tmp_path, "tt", only={"kvco"}, progress=False)
    with pytest.raises(blocks.BlockError):
        blocks.measure(tmp_path, "nokit_corner", progress=False)


def test_pfd_retry_moves_the_offsets_once(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, corner):
        decks.append(deck)
        if len(decks) == 1:
            raise blocks.spice.SimError("ngspice failed: run simulation(s) aborted; Timestep too small")
        return case("blocks_pfd.log")

    monkeypatch.setattr(blocks, "_run", fake_run)
    out, offsets = blocks.run_pfd(tmp_path, None, 0)
    assert len(decks) == 2 and offsets[2] == 0.0
    assert offsets == pytest.approx([d + blocks.OFFSET_NUDGE_PS if d else 0.0 for d in blocks.OFFSETS_PS])
    assert f"d1={offsets[0]:g}p" in decks[1] and "MDL_Q" in out


def test_pfd_other_failures_and_a_second_stall_raise(tmp_path, monkeypatch):
    def other(deck, folder, name, corner):
        raise blocks.spice.SimError("ngspice failed: no such model")

    monkeypatch.setattr(blocks, "_run", other)
    with pytest.raises(blocks.spice.SimError):
        blocks.run_pfd(tmp_path, None, 0)

    def stall(deck, folder, name, corner):
        raise blocks.spice.SimError("Timestep too small")

    monkeypatch.setattr(blocks, "_run", stall)
    with pytest.raises(blocks.spice.SimError):
        blocks.run_pfd(tmp_path, None, 1)


@pytest.mark.parametrize("line", [
    "qc                  =  0.00000e+00 from=  nan to=  1.00000e-08",
    "doAnalyses: TRAN:  Timestep too small; time = 2.6585e-08, timestep = 2.5e-24",
    "Warning from checkvalid: vector leak is not available or has zero length.",
])
def test_run_refuses_output_that_voids_a_run(tmp_path, monkeypatch, line):
    monkeypatch.setattr(blocks.spice, "prepare", lambda folder, corner: tmp_path)
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name: f"MDL_X a=1\n{line}\n")
    with pytest.raises(blocks.spice.SimError):
        blocks._run("deck", tmp_path, "deck", None)
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name: "MDL_X a=1\nqc = 1e-15 from= 1e-09 to= 2e-09\n")
    assert "MDL_X" in blocks._run("deck", tmp_path, "deck", None)


# ---- the band search over tables still being run (measure's search=) -----------------------------

FREF = 156.25e6
VPRESET = 0.884679                     # blocks_cp.log's


def band_f(band, v, bump=None):
    """Synthetic tuning: band codes 40 MHz apart, falling with the code, 200 MHz/V; bump = (band, v, f)
    puts one point elsewhere."""
    if bump and bump[0] == band and abs(v - bump[1]) < 1e-9:
        return bump[2]
    return 4.3e9 - 40e6 * band + 200e6 * (v - 0.9)


def fake_lab(monkeypatch, bump=None):
    """blocks' runs without ngspice: the pump's deck prints blocks_cp.log; each band run returns the
    synthetic points. Returns the list of (band, vctrls) in the order run."""
    calls = []

    def run(deck, folder, name, corner):
        if name != "mdl_cp":
            raise AssertionError(f"unexpected deck {name}")
        return case("blocks_cp.log")

    def run_band(folder, corner, band, vctrls):
        calls.append((band, tuple(vctrls)))
        return {v: {"f_hz": band_f(band, v, bump), "idd_a": 3e-3} for v in vctrls}

    monkeypatch.setattr(blocks, "_run", run)
    monkeypatch.setattr(blocks.vco, "run_band", run_band)
    return calls


def whole(bands, vs=blocks.VCTRLS, bump=None):
    return {b: {v: band_f(b, v, bump) for v in vs} for b in bands}


@pytest.mark.parametrize("n, path", [(25, [8, 12, 10, 9]), (26, [8, 4, 6, 5])])
def test_search_next_asks_for_each_trial_in_the_rules_order(n, path):
    # f at vpreset: 4.29694 GHz - 40 MHz * band; N = 25 keeps the highest code still above 3.90625 GHz, 9
    full, asked = {}, []
    while True:
        codes, done = blocks.search_next(full, VPRESET, n * FREF)
        if done:
            break
        assert len(codes) == 1 and codes[0] not in full
        asked += codes
        full.update(whole(codes))
    assert asked == path and codes == path


def test_search_next_with_every_table_known_needs_nothing_more():
    codes, done = blocks.search_next(whole(range(16)), VPRESET, 26 * FREF)
    assert done and codes == [8, 4, 6, 5]


@pytest.mark.parametrize("targets", [(25 * FREF, 26 * FREF), (26 * FREF, 25 * FREF)])
def test_measure_search_runs_whole_tables_on_the_paths_and_ends_elsewhere(tmp_path, monkeypatch, targets):
    calls = fake_lab(monkeypatch)
    info = {}
    d = blocks.measure(tmp_path, "tt", only={"vpreset", "icp", "leak", "tables"}, progress=False, info=info,
                       search=targets)
    whole_bands = {4, 5, 6, 8, 9, 10, 12}
    ends = (min(blocks.VCTRLS), max(blocks.VCTRLS))
    assert info["table_whole_bands"] == sorted(whole_bands)
    assert info["table_ends_bands"] == sorted(set(range(16)) - whole_bands) and info["table_ends_v"] == ends
    assert set(d["tables"]) == {str(b) for b in range(16)}
    for b in range(16):
        want = blocks.VCTRLS if b in whole_bands else ends
        assert d["tables"][str(b)]["v"] == list(want)
        assert d["tables"][str(b)]["f"] == pytest.approx([band_f(b, v) for v in want], rel=1e-12)
    # each band run once; the whole ones first (the search's order), then the ends
    assert sorted(c[0] for c in calls) == list(range(16))
    assert [c[0] for c in calls[:1]] == [8] and all(c[1] == blocks.VCTRLS for c in calls[:7])
    assert all(c[1] == ends for c in calls[7:])
    assert d["vpreset"] == pytest.approx(VPRESET, rel=1e-9)
    assert "band(s) 4, 5, 6, 8, 9, 10, 12" in d["runs"]["tables"]


def test_measure_search_runs_every_band_whole_when_a_band_peaks_inside_the_window(tmp_path, monkeypatch):
    # band 12's f at 0.9 V above its 1.35 V end: the ends no longer bound a band's range
    calls = fake_lab(monkeypatch, bump=(12, 0.9, 4.5e9))
    info = {}
    d = blocks.measure(tmp_path, "tt", only={"vpreset", "icp", "leak", "tables"}, progress=False, info=info,
                       search=(25 * FREF,))
    assert info["table_ends_bands"] == [] and info["table_whole_bands"] == list(range(16))
    assert all(d["tables"][str(b)]["v"] == list(blocks.VCTRLS) for b in range(16))
    assert len(calls) == 16 + 12          # 4 on the path, 12 at their ends, those 12 again whole


@pytest.mark.parametrize("only", [{"icp", "tables"}, {"vpreset", "icp", "leak"}])
def test_measure_search_needs_tables_and_vpreset(tmp_path, only):
    with pytest.raises(blocks.BlockError):
        blocks.measure(tmp_path, "tt", only=only, progress=False, search=(25 * FREF,))


@pytest.mark.parametrize("targets", [(), (0.0,), (float("nan"),)])
def test_measure_search_refuses_targets_that_are_no_frequency(tmp_path, targets):
    with pytest.raises(blocks.BlockError):
        blocks.measure(tmp_path, "tt", only={"vpreset", "icp", "leak", "tables"}, progress=False, search=targets)


def test_measure_search_refuses_a_trial_outside_the_bands_asked(tmp_path, monkeypatch):
    fake_lab(monkeypatch)
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.measure(tmp_path, "tt", bands=range(8), only={"vpreset", "icp", "leak", "tables"}, progress=False,
                       search=(25 * FREF,))


# ---- lock detector window (lockdet_window.sp) ------------------------------------------------------
# A synthetic run: judgement inside (lo, hi) exclusive, pd_ok of each cycle the AND of its own and the
# previous cycle's judgement, levels at the rails of vdd = 1.8 V.

LKD_VDD = 1.8
LKD_SWEEP = (0.0, 10.0, -10.0, 20.0, -20.0, 30.0, -30.0, 40.0, -40.0, 60.0, -60.0)
LKD_PATTERN = (0.0, 60.0, 0.0, 0.0, -60.0, 0.0, 60.0, -60.0, 0.0, 0.0)


def lockdet_text(lo, hi, sweep=LKD_SWEEP, pattern=LKD_PATTERN, judge=None, printed=None):
    judge = judge or (lambda d: lo < d < hi)
    cycles = blocks.lockdet_cycles(sweep, pattern)
    level = [0.0] * len(cycles)
    for k, d in enumerate(cycles):
        level[k] = LKD_VDD if judge(d) and (k == 0 or judge(cycles[k - 1])) else 0.0
    lines = [f"LDC n={k} off_ps={d:g} v={level[k]:g}" for k, d in enumerate(cycles)]
    for j, d in enumerate(sweep):
        v = level[blocks.LOCKDET_START + 2 * j + 1]
        lines.append(f"LDW n={j} off_ps={d:g} ok={int(v > 0)} v={v:g} v_early={v:g} v_late={v:g}")
    inside = [d for d in sweep if judge(d)] or [0.0]
    hi_ok, lo_ok = max(inside), min(inside)
    hi_bad = min([d for d in sweep if d > hi_ok] or [hi_ok])
    lo_bad = max([d for d in sweep if d < lo_ok] or [lo_ok])
    late, early = printed or ((hi_ok + hi_bad) / 2, (lo_ok + lo_bad) / 2)
    lines += [f"lockdet_late_ps = {late:g}", f"lockdet_early_ps = {early:g}"]
    return "\n".join(lines) + "\n"


def lockdet_parse(text, sweep=LKD_SWEEP, pattern=LKD_PATTERN):
    return blocks.parse_lockdet(text, LKD_VDD, sweep, pattern)


def test_lockdet_known_answer():
    # window (-25, +35): the edges are the midpoints -25 and +35 ps, unequal so that a swap shows
    found = lockdet_parse(lockdet_text(-25, 35))
    assert found["lockdet_lo_s"] == pytest.approx(-25e-12, rel=1e-9, abs=0)
    assert found["lockdet_hi_s"] == pytest.approx(35e-12, rel=1e-9, abs=0)
    assert found["step_lo_s"] == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert found["cycles_checked"] > len(LKD_PATTERN)
    # the mirror window: the edges swap sides and signs
    found = lockdet_parse(lockdet_text(-35, 25))
    assert found["lockdet_lo_s"] == pytest.approx(-35e-12, rel=1e-9, abs=0)
    assert found["lockdet_hi_s"] == pytest.approx(25e-12, rel=1e-9, abs=0)
    # a wider window: the steps there are 20 ps
    found = lockdet_parse(lockdet_text(-50, 50))
    assert found["lockdet_lo_s"] == pytest.approx(-50e-12, rel=1e-9, abs=0)
    assert found["lockdet_hi_s"] == pytest.approx(50e-12, rel=1e-9, abs=0)


def test_lockdet_line_order_does_not_matter():
    text = lockdet_text(-25, 35)
    found = lockdet_parse("\n".join(reversed(text.splitlines())) + "\n")
    assert found["lockdet_lo_s"] == pytest.approx(-25e-12, rel=1e-9, abs=0)
    assert found["lockdet_hi_s"] == pytest.approx(35e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("edit", [
    lambda t: drop_lines(t, "LDW n=3 "),                              # a sweep point missing
    lambda t: drop_lines(t, "LDC n=7 "),                              # a cycle missing
    lambda t: t + "LDW n=3 off_ps=20 ok=1 v=1.8 v_early=1.8 v_late=1.8\n",   # a point repeated
    lambda t: t.replace("LDW n=4 off_ps=-20 ok=1", "LDW n=4 off_ps=-20 ok=x"),   # garbled
    lambda t: t.replace("LDW n=4 off_ps=-20 ok=1", "LDW n=4 off_ps=-20 ok=0.5"),  # not 0 or 1
    lambda t: t.replace("LDW n=1 off_ps=10 ok=1 v=1.8 v_early=1.8", "LDW n=1 off_ps=10 ok=1 v=1.8 v_early=0.9"),  # unsettled
    lambda t: t.replace("LDW n=1 off_ps=10 ok=1 v=1.8", "LDW n=1 off_ps=10 ok=1 v=1.2"),   # not a CMOS level
    lambda t: drop_lines(t, "lockdet_late_ps"),                       # the deck's edge missing
    lambda t: t.replace("lockdet_early_ps = -25", "lockdet_early_ps = -15"),   # the deck disagrees
    lambda t: t.replace("LDC n=26 off_ps=0 v=0", "LDC n=26 off_ps=0 v=1.8"),   # history: 1 after a late cycle
    lambda t: t.replace("LDC n=25 off_ps=60 v=0", "LDC n=25 off_ps=60 v=1.8"),  # a late cycle read inside
    lambda t: t.replace("LDW n=2 off_ps=-10", "LDW n=2 off_ps=-12"),  # LDW and LDC offsets disagree
    lambda t: "",
])
def test_lockdet_missing_or_garbled_raise(edit):
    text = lockdet_text(-25, 35)
    assert "LDC n=26 off_ps=0 v=0" in text and "LDC n=25 off_ps=60 v=0" in text and "lockdet_early_ps = -25" in text
    with pytest.raises(blocks.BlockError):
        lockdet_parse(edit(text))


def test_lockdet_not_one_window_raises():
    # an offset outside the window judged inside: two windows
    with pytest.raises(blocks.BlockError):
        lockdet_parse(lockdet_text(-25, 35, judge=lambda d: -25 < d < 35 or d == 60))
    # the window runs past the sweep's last point
    with pytest.raises(blocks.BlockError):
        lockdet_parse(lockdet_text(-25, 100, judge=lambda d: -25 < d))
    # offset 0 outside
    with pytest.raises(blocks.BlockError):
        lockdet_parse(lockdet_text(-25, 35, judge=lambda d: -25 < d < 35 and d != 0))


def test_lockdet_deck_and_stall():
    text = blocks.lockdet_deck(LKD_SWEEP, LKD_PATTERN)
    n = len(blocks.lockdet_cycles(LKD_SWEEP, LKD_PATTERN))
    assert n == 2 + 2 * len(LKD_SWEEP) + len(LKD_PATTERN)
    assert f".csparam ncyc = {n}" in text and f".csparam npts = {len(LKD_SWEEP)}" in text
    # cycle 5 holds sweep point 1 (10 ps) a second time: 1 ns + 5 x 6.4 ns + 10 ps
    assert "{33n+10p}" in text
    assert "compose offs values 1000 1000 1000 1000 1010 1010 990 990" in text
    # ngspice's stall at an fb edge of cycle 4, rising or falling
    assert blocks._lockdet_stalled_cycle("Timestep too small; time = 2.65625e-08, timestep = 6e-24") == 4
    assert blocks._lockdet_stalled_cycle("Timestep too small; time = 2.981e-08, timestep = 6e-24") == 4
    assert blocks._lockdet_stalled_cycle("some other error") is None


def test_lockdet_run_retries_a_stall_once_per_count(monkeypatch, tmp_path):
    calls = []

    def fake_run(deck_text, folder, name, corner):
        calls.append(deck_text)
        if len(calls) == 1:
            # cycle 4 = the first of sweep point 1's two cycles
            raise blocks.spice.SimError("ngspice failed: Timestep too small; time = 2.661e-08")
        return "ok"

    monkeypatch.setattr(blocks, "_run", fake_run)
    out, sweep, pattern = blocks.run_lockdet(tmp_path, {}, sweep_ps=LKD_SWEEP, pattern_ps=LKD_PATTERN)
    assert out == "ok" and len(calls) == 2
    assert sweep[1] == pytest.approx(10.41, rel=1e-12, abs=0) and sweep[2] == -10.0 and pattern == LKD_PATTERN

    def always(deck_text, folder, name, corner):
        raise blocks.spice.SimError("ngspice failed: Timestep too small; time = 2.661e-08")

    monkeypatch.setattr(blocks, "_run", always)
    with pytest.raises(blocks.spice.SimError):
        blocks.run_lockdet(tmp_path, {}, sweep_ps=LKD_SWEEP, pattern_ps=LKD_PATTERN)

    def zero(deck_text, folder, name, corner):
        raise blocks.spice.SimError("ngspice failed: Timestep too small; time = 1.0e-09")   # cycle 0, offset 0

    monkeypatch.setattr(blocks, "_run", zero)
    with pytest.raises(blocks.spice.SimError):
        blocks.run_lockdet(tmp_path, {}, sweep_ps=LKD_SWEEP, pattern_ps=LKD_PATTERN)


def deck_cycles(deck_text):
    """(sweep, pattern) of a lockdet_window deck from its compose and npts lines."""
    line = next(x for x in deck_text.splitlines() if x.startswith("compose offs values"))
    cycles = [round(float(v) - 1000, 6) for v in line.split()[3:]]
    npts = int(re.search(r"\.csparam npts = (\d+)", deck_text).group(1))
    start = blocks.LOCKDET_START
    return tuple(cycles[start:start + 2 * npts:2]), tuple(cycles[start + 2 * npts:])


def fake_lockdet(lo, hi, vdd, log=None, judge=None, edit=None):
    """A _run that answers each lockdet_window deck as a detector of window (lo, hi) would (edit: a
    change to the k-th run's text, log: the sweeps asked for)."""
    def run(deck_text, folder, name, corner):
        sweep, pattern = deck_cycles(deck_text)
        if log is not None:
            log.append(sweep)
        text = lockdet_text(lo, hi, sweep=sweep, pattern=pattern, judge=judge).replace(f"v={LKD_VDD:g}", f"v={vdd:g}")
        return edit(len(log) - 1, text) if edit else text
    return run


@pytest.mark.parametrize("lo, hi", [(-50.0, 44.0), (-44.0, 50.0), (-21.0, 67.0)])
def test_lockdet_bisection_known_answer(monkeypatch, tmp_path, lo, hi):
    vdd = blocks.spice.corners()["tt"]["vdd"]
    log = []
    monkeypatch.setattr(blocks, "_run", fake_lockdet(lo, hi, vdd, log))
    parts, where, info = blocks.lockdet_parts(tmp_path, "tt")
    # each edge within half a step of the true one, on its own side (a swap or a sign would miss by far)
    assert parts["lockdet_lo_s"] == pytest.approx(lo * 1e-12, rel=1.25 / abs(lo))
    assert parts["lockdet_hi_s"] == pytest.approx(hi * 1e-12, rel=1.25 / abs(hi))
    assert 0 < info["lockdet_step_lo_s"] <= 2.5e-12 and 0 < info["lockdet_step_hi_s"] <= 2.5e-12
    assert parts["lockdet_cycles"] == 2
    # run 0: the 20 ps grid and the pattern; then one or two midpoints a run, three from a 20 ps bracket
    assert log[0] == blocks.LOCKDET_BRACKET_PS
    assert len(log) == 4 and info["lockdet_runs"] == 4 and all(1 <= len(x) <= 2 for x in log[1:])
    assert info["lockdet_cycles_checked"] > len(blocks.LOCKDET_PATTERN_PS)
    assert "bisection, 4 runs" in where and "lockdet_window.sp" in where


def test_lockdet_bisection_garbled_or_inconsistent_fails(monkeypatch, tmp_path):
    vdd = blocks.spice.corners()["tt"]["vdd"]
    # a bisection run with its LDW line missing
    monkeypatch.setattr(blocks, "_run", fake_lockdet(-50, 44, vdd, [], edit=lambda k, t: drop_lines(t, "LDW n=0 ") if k == 2 else t))
    with pytest.raises(blocks.BlockError):
        blocks.lockdet_parts(tmp_path, "tt")
    # a second window: an offset beyond one judged outside reads inside again
    monkeypatch.setattr(blocks, "_run", fake_lockdet(-50, 44, vdd, [], judge=lambda d: -50 < d < 44 or 75 < d < 85))
    with pytest.raises(blocks.BlockError):
        blocks.lockdet_parts(tmp_path, "tt")
    # the window past the first run's farthest point: no edge to bisect on that side
    monkeypatch.setattr(blocks, "_run", fake_lockdet(-50, 200, vdd, []))
    with pytest.raises(blocks.BlockError, match="end of the sweep"):
        blocks.lockdet_parts(tmp_path, "tt")
    # a bisection run whose history is broken: its second cycle at 0 (after one at 0) read outside
    def history(k, t):
        assert k != 2 or "LDC n=1 off_ps=0 v=1.8" in t
        return t.replace("LDC n=1 off_ps=0 v=1.8", "LDC n=1 off_ps=0 v=0") if k == 2 else t
    monkeypatch.setattr(blocks, "_run", fake_lockdet(-50, 44, vdd, [], edit=history))
    with pytest.raises(blocks.BlockError, match="LDC n=1"):
        blocks.lockdet_parts(tmp_path, "tt")
    # a bisection that cannot close in the runs it has
    monkeypatch.setattr(blocks, "_run", fake_lockdet(-50, 44, vdd, []))
    with pytest.raises(blocks.BlockError, match="not closed"):
        blocks.lockdet_bisect(tmp_path, blocks.spice.corners()["tt"], max_runs=3)
