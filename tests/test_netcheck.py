"""The all-transistor reading of the loop deck (dilaro.netcheck): clean netlists pass, each way of
passing an ideal part is refused, one test each.

tests/cases/net_clean.sp obeys the rule; each refusal changes one line of it (or of a small deck
around it). The review of the first cut found nine ways through (a 1 uF wire load, a MIM with
m = 1e6, a wire load between two signal nets, ideal elements outside the coil, a .model card, a size
hidden in a parameter, an undefined block, a subcircuit defined twice, the coil model away from the
tank); the others below were found while writing the rule. The second review (its repair R3)
found seven more, each with its test at the end of this file: a subcircuit named like the logic
inside a block, a second file named header.spice, the coil's Q, bench sources on the IP's own nets,
many small wire loads on one net, zero junction areas and options that loosen the solver.
The project's issue 19 (R1, R2) closes with the last section: ngspice's own reading rules, each
tried against ngspice on the small cases of tests/cases/ngspice_reading; every block bench file, the
logic's own deck and the loop bench's three decks (operating point, transient, standby) passing at
each corner; and each planted deck (an ideal hold capacitor in the standby deck, a behavioural pump
in mdl_cp.sp, bypass=1 in standby_wake.sp, the options ngspice's table holds beyond the rule, a
supply off the corner's vdd, text after .end, a '$' comment trick, a transient step too large, a
foreign .control command, a d_cosim that is not ivlng on the rtl/ build) refused, one test each.
"""

import importlib.util
import math
import re
from pathlib import Path

import pytest

from dilaro import netcheck, spice
from dilaro.netcheck import NetlistError, check, check_deck

ROOT = Path(__file__).resolve().parent.parent
CLEAN = (Path(__file__).resolve().parent / "cases" / "net_clean.sp").read_text()
ALL = ["dilaro_coil", "dilaro_inv", "dilaro_loopctl", "dilaro_top", "dilaro_vco", "dilaro_vco_bit"]


def edit(old, new, text=CLEAN):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def after(marker, line, text=CLEAN):
    return edit(marker, marker + "\n" + line, text)


def refused(text, match=None, **kw):
    with pytest.raises(NetlistError, match=match):
        check(text, **kw)


# ---- what passes ------------------------------------------------------------------------------

def test_clean_netlist_passes():
    assert check(CLEAN, top="dilaro_top") == ALL


def test_the_real_blocks_and_top_pass():
    text = spice.netlist_text() + (ROOT / "circuits" / "dilaro_pll.sp").read_text()
    names = check(text, top="dilaro_pll")
    assert "dilaro_pll" in names and "dilaro_vco_bit" in names and "dilaro_coil" in names


def test_the_loop_benchs_own_deck_passes(tmp_path, monkeypatch):
    """The deck that benches/loop.py simulates, with everything it includes (needs `make build`
    for build/cosim/ctrl_paths.spice, as the bench does)."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    corner = spice.corners()["slow"]
    spice.prepare(tmp_path, corner)
    bench.link_logic(tmp_path)
    report = check_deck(bench.deck("slow", corner, 7), tmp_path)
    read = "\n".join(report.files)
    for part in ("header.spice", "cells.spice", "dilaro_pll.sp", "ctrl.inc", "ctrl_paths.spice",
                 "sky130_fd_sc_hd.spice", "parameters_fet_ss.spice"):
        assert part in read, part
    assert "dilaro_pll" in report.subcircuits and "dilaro_ctrl" in report.subcircuits
    # the standby deck (a quick lock, the pin after the gear change) passes the same rule
    sdeck = bench.deck("slow", corner, 7, tstop_ns=bench.STBY_TSTOP_NS, standby=True)
    assert "standby_after_gear=1" in sdeck
    report = check_deck(sdeck, tmp_path, rule="loop", tmax=bench.TMAX_PS * 1e-12)
    assert "dilaro_pll" in report.subcircuits and "dilaro_ctrl" in report.subcircuits


def test_sizes_from_parameters_are_evaluated():
    # .param in the block and the instance's n = 4 give MIM m = 4 and a switch m = 24: within bounds
    assert check(edit(".param wunit=5.1", ".param wunit={2*2.55}"), top="dilaro_top") == ALL


def test_mos_length_and_width_ranges_lie_in_the_kits_bins():
    """The rule's MOSFET ranges against the kit's own model bins (models_fet.spice)."""
    text = (netcheck.kit_models_dir() / "continuous" / "models_fet.spice").read_text()
    for name, dev in netcheck.DEVICES.items():
        if dev.kind != "mos":
            continue
        body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)[0]
        model = re.search(rf"(?im)^M{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body)[1]
        bins = re.findall(rf"(?ims)^\.model\s+{model}\.\d+\s+[np]mos(.*?)(?=^\.model|\Z)", text)
        assert bins, name
        get = [{k: float(v) * 1e6 for k, v in re.findall(r"\b(lmin|lmax|wmin)\s*=\s*([-+0-9.eE]+)", b)}
               for b in bins]
        assert min(g["lmin"] for g in get) <= dev.l[0] + 1e-9, name
        assert max(g["lmax"] for g in get) >= dev.l[1] - 1e-9, name
        assert min(g["wmin"] for g in get) <= dev.w[0] + 1e-9, name


# ---- refusals: wire loads ---------------------------------------------------------------------

def test_wire_load_of_1uF_is_refused():
    refused(edit("Cw_y y vss 2f", "Cw_y y vss 1u"), "wire load")
    refused(edit("Cw_y y vss 2f", "Cw_y y vss 51f"), "wire load")
    assert check(edit("Cw_y y vss 2f", "Cw_y y vss 50f")) == ALL


def test_wire_load_between_two_signal_nets_is_refused():
    refused(edit("Cw_y y vss 2f", "Cw_y y a 2f"), "between")


def test_wire_load_with_a_multiplier_is_refused():
    refused(edit("Cw_y y vss 2f", "Cw_y y vss 2f m=1000"), "Cw_name net vss value")


def test_wire_load_on_the_global_ground_is_refused():
    refused(edit("Cw_y y vss 2f", "Cw_y y 0 2f"), "global ground")


# ---- refusals: kit devices' sizes --------------------------------------------------------------

@pytest.mark.parametrize("old, new, match", [
    ("w=22.2 l=22.2 m=40", "w=22.2 l=22.2 m=1e6", "multiplier"),              # the review's MIM
    ("w=22.2 l=22.2 m=40", "w=100 l=22.2 m=40", "w = 100"),
    ("XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.1", "l = 0.1"),
    ("XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15", "w/nf"),
    ("XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1u l=0.15u", "outside"),
    ("XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1000 nf=2000 l=0.15", "nf"),
    ("Xna ta tb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10",
     "Xna ta tb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5000", "multiplier"),
    ("Xna ta tb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10",
     "Xna ta tb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2.5", "whole number"),
    ("XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
     "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "gives no ad"),
    ("ad=0.29 as=0.29 pd=2.58 ps=2.58", "ad=0.29 as=0.29 pd=2.58 ps=2.58 delvto=-0.5", "delvto"),
    ("Xpa ta tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35", "Xpa ta tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.15", "l = 0.15"),
    ("XR1 m q vss sky130_fd_pr__res_high_po w=1.41 l=3.06", "XR1 m q vss sky130_fd_pr__res_high_po w=0.5 l=3.06", "kit's widths"),
    ("XR1 m q vss sky130_fd_pr__res_high_po w=1.41 l=3.06", "XR1 m q vss sky130_fd_pr__res_high_po w=1.41 l=5000", "l = 5000"),
    ("Xva ta vc vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=200", "Xva ta vc vss sky130_fd_pr__cap_var_lvt w=100 l=0.18 m=200", "w = 100"),
    ("Xva ta vc vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=200", "Xva ta vc vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=1e5", "multiplier"),
    ("XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1", "XM1 y a vss sky130_fd_pr__nfet_01v8 w=1", "pins"),
])
def test_kit_device_out_of_bounds_is_refused(old, new, match):
    refused(edit(old, new), match)


@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_20v0", "sky130_fd_pr__diode_pw2nd_05v5", "sky130_fd_pr__nokit"])
def test_kit_part_without_a_size_rule_is_refused(device):
    refused(after("Cw_y y vss 2f", f"XD1 y vss {device} area=1e6"), "without a size rule")


# ---- refusals: sizes hidden in parameters -----------------------------------------------------

def test_size_hidden_in_an_expression_that_cant_be_evaluated_is_refused():
    refused(edit("w={wunit} l={wunit}", "w={wbig} l={wunit}"), "wbig")
    refused(edit("w={wunit} l={wunit}", "w={foo(2)} l={wunit}"), "foo")
    refused(edit("w={wunit} l={wunit}", "w={wunit > 1} l={wunit}"), "evaluate|parse|operator")


def test_size_in_an_evaluated_parameter_out_of_range_is_refused():
    refused(edit(".param wunit=5.1", ".param wunit=1000"), "w = 1000")
    refused(edit("Xk2 vss ta tb dilaro_vco_bit n=4", "Xk2 vss ta tb dilaro_vco_bit n=1e6"), "multiplier")


def test_parameters_that_shadow_the_kits_are_refused():
    refused(".param wbig=3\n" + CLEAN, "global parameter")
    refused(".param sw_vth0_sky130_fd_pr__nfet_01v8=-0.3\n" + CLEAN, "global parameter")
    refused(edit(".param wunit=5.1", ".param wunit=5.1 mismatch_factor=0"), "shadow")
    refused(edit(".subckt dilaro_vco_bit vss ta tb n=1", ".subckt dilaro_vco_bit vss ta tb n=1 vdd=2"), "shadow")
    assert check(".param dilaro_unit=5.1\n" + edit(".param wunit=5.1", ".param wunit={dilaro_unit}")) == ALL


def test_multiplier_or_undeclared_parameter_on_a_block_is_refused():
    refused(edit("X1 vdd vss ref m dilaro_inv", "X1 vdd vss ref m dilaro_inv m=4"), "multiplier")
    refused(edit("X1 vdd vss ref m dilaro_inv", "X1 vdd vss ref m dilaro_inv w=3"), "declares no parameter w")


# ---- refusals: ideal elements outside the coil --------------------------------------------------

@pytest.mark.parametrize("line", [
    "B1 y vss v={v(a)}",            # behavioural source
    "E1 y vss a vss 10",            # ideal amplifiers and controlled sources
    "F1 y vss V1 2",
    "G1 y vss a vss 1m",
    "H1 y vss V1 1k",
    "V1 y vss 0.9",                 # ideal sources inside a block
    "I1 y vss 1m",
    "S1 y vss a vss sw1",           # ideal switches
    "W1 y vss V1 sw1",
    "A1 a y buf",                   # XSPICE element outside the logic
    "R9 y vss 1k",                  # bare passives, not the kit's
    "C9 y vss 1p",
    "L9 y vss 1n",
    "K9 L9 L8 0.5",
    "D1 y vss dmod",                # model-card devices
    "Q1 y a vss npn",
    "M1 y a vss vss nmos w=1u l=1u",
    "T1 y vss a vss z0=50 td=1n",   # an ideal delay line
    "X9 y vss ideal_delay",         # instance of something outside the kit
])
@pytest.mark.parametrize("block", ["Cw_y y vss 2f", "Cw_ta ta vss 10f\n.ends dilaro_top"])
def test_each_ideal_part_is_refused(line, block):
    refused(edit(block, block.split("\n")[0] + "\n" + line + block[len(block.split("\n")[0]):]))


def test_model_card_in_a_block_is_refused():
    refused(after("Cw_y y vss 2f", ".model sw1 sw(ron=1)"), ".model")


@pytest.mark.parametrize("card", [".option scale=1e-3", ".temp 150", ".func big(x) {1000*x}", ".global vss",
                                  ".ic v(y)=1", ".include other.sp"])
def test_other_cards_in_a_block_are_refused(card):
    refused(after("Cw_y y vss 2f", card))


def test_lines_outside_every_subcircuit_are_refused():
    refused(CLEAN + "\nR1 a 0 1k\n", "outside every subcircuit")
    refused(CLEAN + "\n.option rshunt=1k\n", "outside every subcircuit")
    refused(CLEAN + "\n.temp 150\n", "outside every subcircuit")


# ---- refusals: structure ---------------------------------------------------------------------

def test_instance_of_an_undefined_block_is_refused():
    refused(edit("X2 vdd vss m outp dilaro_inv", "X2 vdd vss m outp dilaro_nand"), "not defined")
    refused(CLEAN, "top dilaro_pll is not defined", top="dilaro_pll")


def test_subcircuit_defined_twice_is_refused():
    twice = CLEAN + "\n.subckt dilaro_inv vdd vss a y\nXM1 y a vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 " \
                    "ad=1 as=1 pd=1 ps=1\n.ends\n"
    refused(twice, "defined twice")


def test_a_project_subcircuit_with_a_kit_name_is_refused():
    refused(CLEAN + "\n.subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n", "name of the kit")


def test_a_block_that_instantiates_itself_is_refused():
    refused(after("Cw_y y vss 2f", "X3 vdd vss a y dilaro_inv"), "itself")


def test_a_blocks_vss_on_a_signal_net_is_refused():
    refused(edit("X1 vdd vss ref m dilaro_inv", "X1 vdd ref ref m dilaro_inv"), "vss")


def test_a_hierarchical_node_name_is_refused():
    # found while writing the rule: a node named x1.m inside dilaro_top flattens onto the inside of X1
    refused(after("X2 vdd vss m outp dilaro_inv", "Cw_tap x1.y vss 2f"), "hierarchical node")


def test_the_global_ground_inside_a_block_is_refused():
    refused(edit("XM1 y a vss vss sky130_fd_pr__nfet_01v8", "XM1 y a 0 0 sky130_fd_pr__nfet_01v8"), "global ground")


# ---- refusals: the coil ------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, match", [
    ("Xcoil ta tb ct vss dilaro_coil", "Xcoil m y ct vss dilaro_coil", "not across"),           # two signal nets
    ("Xcoil ta tb ct vss dilaro_coil", "Xcoil ta ta ct vss dilaro_coil", "not across"),
    ("Xcoil ta tb ct vss dilaro_coil", "Xcoil ta tb ct a dilaro_coil", "vss"),
    ("Xcoil ta tb ct vss dilaro_coil", "Xcoil ta tb ct vss dilaro_coil\nXR2 ct q vss sky130_fd_pr__res_high_po w=1.41 l=3.06",
     "centre tap"),
    ("Xcoil ta tb ct vss dilaro_coil", "Xcoil ta tb ct vss dilaro_coil\nXcoil2 tb ta ct2 vss dilaro_coil", "2 coils"),
    ("Ra  na ct  1.885", "Ra  na ct  -1.885", "outside"),                                        # a negative resistor is gain
    ("Coxa a   sa  30f", "Coxa a   sa  1u", "outside"),
    ("Kab La Lb 0.6", "Kab La Lb 1.5", "coupling"),
    ("Kab La Lb 0.6", "Kab La Lx 0.6", "own inductors"),
    ("Rsa  sa  vss 50", "Rsa  sa  vss 50\nE1 a b ct vss 2", "not a transistor-level part"),
    ("Rsa  sa  vss 50", "Rsa  sa  vss 50\nXq a b ct vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1", "pi model only"),
    ("Rsa  sa  vss 50", "Rsa  sa  vss 50 tc1=1", "name n1 n2 value"),
    (".subckt dilaro_coil a b ct vss", ".subckt dilaro_coil a b vss ct", "ports"),
])
def test_coil_model_away_from_the_tank_or_not_a_pi_model_is_refused(old, new, match):
    refused(edit(old, new), match)


def test_coil_inside_a_block_without_an_oscillator_is_refused():
    refused(after("Cw_y y vss 2f", "Xc2 a y ct2 vss dilaro_coil"), "not across")


# ---- refusals: the logic's boundary ------------------------------------------------------------

def test_a_kit_standard_cell_in_a_block_passes_with_its_pins_and_no_parameter():
    # a leaf block (a retimer, a lock detector) may be built of the kit's cells, which are the kit's
    # transistors: the cell's pins and no multiplier
    assert check(after("Cw_y y vss 2f", "xb a vss vss vdd vdd y sky130_fd_sc_hd__buf_1")) == ALL
    refused(after("Cw_y y vss 2f", "xb a vss vdd vdd y sky130_fd_sc_hd__buf_1"), "not its 6 pins")
    refused(after("Cw_y y vss 2f", "xb a vss vss vdd vdd y sky130_fd_sc_hd__buf_1 m=8"), "takes none")


def test_undefined_standard_cell_is_refused():
    refused(edit("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nokit_1"), "not a cell")


def test_bridge_straight_on_a_port_is_refused():
    refused(edit("aadc [clk_b] [d_clk] tb_adc", "aadc [clk] [d_clk] tb_adc"), "port")
    refused(edit("adac [d_q] [q_a] tb_dac", "adac [d_q] [q] tb_dac"), "port")


def test_other_xspice_model_in_the_logic_is_refused():
    refused(edit(".model tb_adc adc_bridge", ".model tb_adc d_buffer"), "adc_bridge")
    refused(after("aadc [clk_b] [d_clk] tb_adc", "adel [d_clk] [d_x] tb_delay"), "not a bridge")


# ---- refusals: garbled input -------------------------------------------------------------------

def test_garbled_input_is_refused():
    refused(".subckt dilaro_inv vdd vss a y\nXM1 y a vss vss sky130_fd_pr__nfet_01v8\n", "no .ends")
    refused("", "no subcircuit")
    refused(edit("w={wunit} l={wunit}", "w={wunit l={wunit}"), "unbalanced")
    refused(CLEAN + "\n.ends\n", ".ends with no .subckt")


# ---- the deck and what it includes -------------------------------------------------------------

DECK = """* test deck
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
Xtop vdd vss a y vc dilaro_top
xlogic vdd vss a q dilaro_loopctl
Cloady y 0 50f
.param dilaro_logic_vvp="./logic.vvp" tclk=6.4n
.options method=trap bypass=0 noopiter
.ic v(xtop.ta)=1
.tran 5p 10n 0 5p
.control
set wr_singlescale
run
wrdata waves.txt v(y)
.endc
.end
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "header.spice").write_text(spice.header_text(spice.corners()["tt"]))
    (tmp_path / "cells.spice").write_text(CLEAN)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "logic.vvp").symlink_to(ROOT / "build" / "cosim" / "dilaro_ctrl.vvp")   # make build's
    return tmp_path


def test_clean_deck_passes(folder):
    report = check_deck(DECK, folder, top="dilaro_top")
    assert report.subcircuits == tuple(ALL)
    assert any(f.endswith("cells.spice") for f in report.files)


@pytest.mark.parametrize("old, new, match", [
    ("Cloady y 0 50f", "Cloady y 0 50f\nVx y a 0", "one terminal on ground"),
    ("Cloady y 0 50f", "Cloady y 0 50f\nE1 y 0 a 0 2", "element E1"),
    ("Cloady y 0 50f", "Cloady y 0 50f\nVhack xtop.vc 0 0.9", "hierarchical node"),
    ("Cloady y 0 50f", "Cloady y 0 50f\nCloadx xtop.ta 0 1p", "hierarchical node"),
    ("Cloady y 0 50f", "Cloady y 0 50f\nRload y 0 1", "element Rload"),
    ("Cloady y 0 50f", "Cloady y 0 1u", "Cloady"),
    ("Cloady y 0 50f", "Cloady y a 50f", "bench load"),
    ("Cloady y 0 50f", "Cloady y 0 50f\nCx y 0 2p", "Cx"),
    ("Cloady y 0 50f", "Cloady y 0 50f\nX3 vdd vss a y dilaro_inv", "only the top"),
    ("Xtop vdd vss a y vc dilaro_top", "Xtop vdd a a y vc dilaro_top", "not on ground"),
    (".options method=trap bypass=0 noopiter", ".options method=trap rshunt=1e3", "rshunt"),
    (".options method=trap bypass=0 noopiter", ".options method=trap scale=2", "scale"),
    (".options method=trap bypass=0 noopiter", ".options method=trap\n.temp 27", ".temp"),
    (".options method=trap bypass=0 noopiter", ".options method=trap\n.model sw1 sw(ron=1)", ".model"),
    (".options method=trap bypass=0 noopiter", ".options method=trap\n.param vdd=2.5", "shadow"),
    (".options method=trap bypass=0 noopiter", ".options method=trap\n.param MC_MM_SWITCH=1", "shadow"),
    ("run\n", "alter @xtop.x1.xm1[w]=100\nrun\n", "alter"),
    ("run\n", "source other.sp\nrun\n", "source"),
    ("run\n", "option cshunt=1p\nrun\n", "control command option"),
    ("run\n", "set cshunt=1p\nrun\n", "set cshunt"),
    (".include cells.spice", ".include cells.spice\n.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt", ".lib"),
    (".include cells.spice", ".include cells.spice\n.include nothing_here.sp", "can't read"),
    ("Xtop vdd vss a y vc dilaro_top\n", "", "does not instantiate the top"),
])
def test_deck_refusals(folder, old, new, match):
    with pytest.raises(NetlistError, match=match):
        check_deck(edit(old, new, DECK), folder, top="dilaro_top", rule="loop")


def test_a_kit_model_file_included_by_a_project_file_is_refused(folder):
    model = netcheck.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__cap_var_lvt.model.spice"
    (folder / "cells.spice").write_text(f".include {model}\n" + CLEAN)
    with pytest.raises(NetlistError, match="kit file"):
        check_deck(DECK, folder, top="dilaro_top")


def test_a_header_with_more_than_kit_models_is_refused(folder):
    header = (folder / "header.spice").read_text()
    (folder / "header.spice").write_text(header + "R1 vdd 0 1k\n")
    with pytest.raises(NetlistError, match="header holds"):
        check_deck(DECK, folder, top="dilaro_top")
    (folder / "extra.sp").write_text(".subckt dilaro_x a\n.ends\n")
    (folder / "header.spice").write_text(header + f".include {folder / 'extra.sp'}\n")
    with pytest.raises(NetlistError, match="not a model file of the kit"):
        check_deck(DECK, folder, top="dilaro_top")


def test_an_included_file_that_defines_a_block_again_is_refused(folder):
    (folder / "more.sp").write_text(CLEAN.split(".subckt dilaro_vco ")[0])    # dilaro_inv once more
    with pytest.raises(NetlistError, match="defined twice"):
        check_deck(edit(".include cells.spice", ".include cells.spice\n.include more.sp", DECK), folder,
                   top="dilaro_top")


# ---- a drawn block: its extraction ----------------------------------------------------------------

DRAWN = (Path(__file__).resolve().parent / "cases" / "net_drawn.sp").read_text()


def test_a_drawn_blocks_extraction_passes():
    assert check(DRAWN) == ["dilaro_cp"]


def test_the_extracted_wiring_is_bounded():
    refused(edit("Cw2 vdd vss 9.5015e-13", "Cw2 vdd vss 2.1e-12", DRAWN), "extracted wiring")
    refused(edit("Cw1 vctrl vss 9.4e-14", "Cw1 vctrl vss -1f", DRAWN), "extracted wiring")
    refused(edit("Cw1 vctrl vss 9.4e-14", "Cw1 vctrl vctrl 9.4e-14", DRAWN), "both ends")
    refused(edit("Cw1 vctrl vss 9.4e-14", "Cw1 vctrl 0 9.4e-14", DRAWN), "global ground")
    refused(edit("Cw1 vctrl vss 9.4e-14", "Cw1 vctrl vss 9.4e-14 m=10", DRAWN), "Cw<n> net net value")


def test_a_drawn_block_holds_no_estimates():
    refused(after("Cw2 vdd vss 9.5015e-13", "Cw_vctrl vctrl vss 10f", DRAWN), "estimate in a drawn block")


def test_extracted_wiring_only_in_a_drawn_block():
    # the same capacitor in a block that is not drawn is a bare C
    refused(after("Cw_y y vss 2f", "Cw7 y a 2f"), "not a transistor-level part")


def test_the_fixed_width_resistor_takes_its_width_from_its_name():
    refused(edit("sky130_fd_pr__res_high_po_1p41 l=3.06", "sky130_fd_pr__res_high_po_1p41 w=1.41 l=3.06",
                 DRAWN), "does not allow")
    refused(edit("sky130_fd_pr__res_high_po_1p41 l=3.06", "sky130_fd_pr__res_high_po_1p41 l=0.1", DRAWN),
            "outside")
    refused(edit("sky130_fd_pr__res_high_po_1p41 l=3.06", "sky130_fd_pr__res_high_po_1p40 l=3.06", DRAWN),
            "without a size rule")


def test_a_joined_finger_states_mult_equal_to_m():
    x0 = "X0 vdd vbp ps1 vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5"
    assert check(edit(x0, x0 + " m=150 mult=150", DRAWN)) == ["dilaro_cp"]
    refused(edit(x0, x0 + " m=2 mult=3", DRAWN), "mult = 3 is not its m = 2")
    refused(edit(x0, x0 + " mult=4", DRAWN), "mult = 4 is not its m = 1")
    refused(edit(x0, x0 + " m=1001 mult=1001", DRAWN), "multiplier 1001")


# ---- the second review's R3: the holes that passed, one test each ----------------------------------
# Each of these passed the rule before R3's repair (a subcircuit named like the logic inside a block,
# a second header.spice, the coil's Q, bench sources on the IP's own nets, many small wire loads on
# one net, zero junction areas, options that loosen the solver).

CASES = Path(__file__).resolve().parent / "cases"


def loop_deck(tmp_path, monkeypatch, corner_name="slow", band=7):
    """The loop bench's own deck (benches/loop.py's deck()) and a prepared run folder for it."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    corner = spice.corners()[corner_name]
    spice.prepare(tmp_path, corner)
    return bench.deck(corner_name, corner, band), tmp_path


# the logic's boundary at deck level only

def test_a_subcircuit_named_like_the_logic_inside_a_block_is_refused():
    text = (CASES / "net_logic_inside.sp").read_text()
    refused(text, "Xideal.*only the deck may", top="dilaro_top")
    # the same ideal path in the small netlist's top
    refused(after("Xcoil ta tb ct vss dilaro_coil", "Xl vdd vss m m2 dilaro_loopctl"), "only the deck may")


def test_the_logic_twice_in_the_deck_is_refused(folder):
    with pytest.raises(NetlistError, match="logic again"):
        check_deck(edit("xlogic vdd vss a q dilaro_loopctl", "xlogic vdd vss a q dilaro_loopctl\n"
                        "xlogic2 vdd vss y q2 dilaro_loopctl", DECK), folder, top="dilaro_top")


def test_a_d_cosim_on_analog_nets_is_refused():
    # d_cosim's events straight on the kit cells' analog nets (ngspice would bridge them itself)
    refused(edit("alogic [d_clk] [d_q] tb_logic", "alogic [clk_b] [q_a] tb_logic"), "event net clk_b")
    refused(edit("alogic [d_clk] [d_q] tb_logic", "alogic [d_clk] [q] tb_logic"), "event net q is a port")
    refused(edit("aadc [clk_b] [d_clk] tb_adc", "aadc [clk_b] [q_a] tb_adc"), "event net q_a")


# the header is the run folder's own header.spice

@pytest.mark.parametrize("line, match", [
    (".temp 150", "outside every subcircuit"),
    (".option reltol=0.1", "outside every subcircuit"),
    (".param sky130_fd_pr__nfet_01v8__toxe_mult=0.5", "global parameter"),
])
def test_a_second_file_named_header_spice_is_not_the_header(folder, line, match):
    (folder / "sub").mkdir()
    (folder / "sub" / "header.spice").write_text(f"* not the header\n{line}\n")
    deck = edit(".include cells.spice", ".include cells.spice\n.include sub/header.spice", DECK)
    with pytest.raises(NetlistError, match=match):
        check_deck(deck, folder, top="dilaro_top")
    # by an absolute path too
    deck = edit(".include cells.spice", f".include {folder / 'sub' / 'header.spice'}\n.include cells.spice", DECK)
    with pytest.raises(NetlistError, match=match):
        check_deck(deck, folder, top="dilaro_top")


def test_the_header_included_twice_or_not_at_all_is_refused(folder):
    with pytest.raises(NetlistError, match="header again"):
        check_deck(edit(".include header.spice", ".include header.spice\n.include ./header.spice", DECK),
                   folder, top="dilaro_top")
    with pytest.raises(NetlistError, match="does not include the run folder's header.spice"):
        check_deck(edit(".include header.spice\n", "", DECK), folder, top="dilaro_top")


@pytest.mark.parametrize("line, match", [
    (".temp 150", "2 times"),                                         # a second .temp
    (".option reltol=1e-2", "reltol=1e-2 loosens"),
    (".option seed=1.5", "seed"),
    (".param sky130_fd_pr__nfet_01v8__toxe_mult=0.5", "neither vdd nor one of the kit's corner switches"),
    (".param mismatch_factor=0", "never gives it"),
    (".param vdd=2.5", "2 times|outside 1.71..1.89"),
])
def test_the_header_holds_only_what_prepare_or_signoff_write(folder, line, match):
    header = (folder / "header.spice").read_text()
    (folder / "header.spice").write_text(header + line + "\n")
    with pytest.raises(NetlistError, match=match):
        check_deck(DECK, folder, top="dilaro_top")


@pytest.mark.parametrize("old, new, match", [
    (".temp 27", ".temp 150", "not one temperature in -40..105"),
    (".param vdd=1.8", ".param vdd=2.5", "outside 1.71..1.89"),
])
def test_the_headers_corner_lies_in_the_specifications_range(folder, old, new, match):
    header = (folder / "header.spice").read_text()
    (folder / "header.spice").write_text(edit(old, new, header))
    with pytest.raises(NetlistError, match=match):
        check_deck(DECK, folder, top="dilaro_top")


def test_a_header_as_signoff_writes_it_passes(folder):
    # signoff's header: the kit's section (the mismatch section's switch at 1), .option seed, .temp, vdd
    header = (folder / "header.spice").read_text()
    header = edit(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", header)
    (folder / "header.spice").write_text(edit(".temp 27", ".option seed=3 \n.temp 27", header))
    assert check_deck(DECK, folder, top="dilaro_top").subcircuits == tuple(ALL)


# the coil's Q

def test_the_coil_impedance_known_answers():
    w = 2 * math.pi * 4e9
    # a series R-L: Z = R + jwL
    z = netcheck.coil_impedance([("l", "l1", "a", "n", 1.5e-9), ("r", "r1", "n", "b", 3.77)], 4e9)
    assert z.real == pytest.approx(3.77, rel=1e-6, abs=0) and z.imag == pytest.approx(w * 1.5e-9, rel=1e-6, abs=0)
    # two coupled halves with ct between them: L = 2 Lh (1 + k); the shunts' path a - vss - b in parallel
    lh, k, r, cox, rsub = 0.46875e-9, 0.6, 1.885, 30e-15, 1326.0
    halves = [("l", "la", "a", "na", lh), ("r", "ra", "na", "ct", r), ("r", "rb", "ct", "nb", r),
              ("l", "lb", "nb", "b", lh), ("k", "kab", "la", "lb", k)]
    z = netcheck.coil_impedance(halves, 4e9)
    assert z.imag == pytest.approx(w * 2 * lh * (1 + k), rel=1e-6, abs=0)
    assert z.imag / z.real == pytest.approx(10.0, rel=1e-3, abs=0)
    shunts = [("c", "coxa", "a", "sa", cox), ("r", "rsa", "sa", "vss", rsub),
              ("c", "coxb", "b", "sb", cox), ("r", "rsb", "sb", "vss", rsub)]
    series = complex(2 * r, w * 2 * lh * (1 + k))
    shunt = 2 * complex(rsub, -1 / (w * cox))
    expect = series * shunt / (series + shunt)
    z = netcheck.coil_impedance(halves + shunts, 4e9)
    assert z.real == pytest.approx(expect.real, rel=1e-6, abs=0)
    assert z.imag == pytest.approx(expect.imag, rel=1e-6, abs=0)
    with pytest.raises(NetlistError, match="meets none"):
        netcheck.coil_impedance(halves[:2], 4e9)


COIL = (ROOT / "circuits" / "dilaro_coil.sp").read_text()


def test_the_schematics_coil_has_q_9_80():
    """The coil's own file: Q 9.80 and L 1.52 nH at 4 GHz, as its header states (bench vco_coil_ac)."""
    assert check(COIL) == ["dilaro_coil"]
    body = [(t[0][0].lower(), t[0].lower(), t[1].lower(), t[2].lower(),
             netcheck.spice_number(t[3]) if t[0][0].lower() != "k" else float(t[3]))
            for t in (line.split() for _, line in netcheck._logical_lines(COIL)) if not t[0].startswith(".")]
    z = netcheck.coil_impedance(body, 4e9)
    assert z.imag / z.real == pytest.approx(9.80, rel=0.002, abs=0)
    assert z.imag / (2 * math.pi * 4e9) == pytest.approx(1.52e-9, rel=0.002, abs=0)


@pytest.mark.parametrize("edits, match", [
    ([("Ra  na ct  1.885", "Ra  na ct  1.885m"), ("Rb  ct nb  1.885", "Rb  ct nb  1.885m")],
     "Q at 4 GHz is 1552 "),                                                   # the review's R at a thousandth
    ([("Ra  na ct  1.885", "Ra  na ct  1.5")], "not within 9.5..10.5"),        # Q 10.9
    ([("Ra  na ct  1.885", "Ra  na ct  2.3")], "not within 9.5..10.5"),        # Q 8.9
    ([("Rsa  sa  vss 50", "Rsa  sa  vss 1326"), ("Rsb  sb  vss 50", "Rsb  sb  vss 1326")],
     "is 9.26"),                                                               # the shunt branches' loss
])
def test_a_coil_with_another_q_is_refused(edits, match):
    text = COIL
    for old, new in edits:
        text = edit(old, new, text)
    refused(text, match)


def test_a_coil_whose_q_comes_from_its_parameter_is_checked_where_it_is_placed():
    text = edit(".subckt dilaro_coil a b ct vss", ".subckt dilaro_coil a b ct vss rs=1.885",
                edit("Ra  na ct  1.885", "Ra  na ct  {rs}", edit("Rb  ct nb  1.885", "Rb  ct nb  {rs}")))
    assert check(text, top="dilaro_top") == ALL
    refused(edit("Xcoil ta tb ct vss dilaro_coil", "Xcoil ta tb ct vss dilaro_coil rs=1.885m", text), "Q at 4 GHz")


# bench sources only on the IP's supplies and inputs

@pytest.mark.parametrize("line, match", [
    ("Vq q 0 0.9", "Vq forces q, which xlogic's pin q"),           # the logic's output
    ("Vy y 0 0.9", "Vy forces y, which Xtop's pin outp"),             # the top's output
])
def test_a_bench_source_on_a_net_that_the_ip_drives_is_refused(folder, line, match):
    with pytest.raises(NetlistError, match=match):
        check_deck(edit("Cloady y 0 50f", "Cloady y 0 50f\n" + line, DECK), folder, top="dilaro_top")


def test_bench_sources_on_the_reference_and_supplies_pass_and_on_another_input_are_refused(folder):
    # a (the top's ref, the logic's clk) and the supplies pass; vc (the varactors' control, an input
    # too) is refused: the loop bench drives only the reference, the reset and the supplies
    assert check_deck(DECK, folder, top="dilaro_top").subcircuits == tuple(ALL)
    with pytest.raises(NetlistError, match="Vvc drives vc: the loop bench's sources are on the top's vdd, vss, ref"):
        check_deck(edit("Cloady y 0 50f", "Cloady y 0 50f\nVvc vc 0 0.9", DECK), folder, top="dilaro_top")


@pytest.mark.parametrize("source, match", [
    ("Vacq acq 0 0", "Vacq forces acq, which xlogic's pin acq"),
    ("Vclk clk_logic 0 pulse(0 1.71 0 30p 30p 6.37n 12.8n)", "Vclk forces clk_logic, which Xpll's pin clk_logic"),
    ("Vfb fb_cnt 0 0", "Vfb forces fb_cnt"),
    ("Vlock locked 0 1.71", "Vlock forces locked"),
])
def test_the_loop_decks_sources_on_the_ips_own_nets_are_refused(tmp_path, monkeypatch, source, match):
    deck, folder = loop_deck(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match=match):
        check_deck(edit("Vss vss 0 0\n", "Vss vss 0 0\n" + source + "\n", deck), folder)


# wire loads: the total on a net

def test_forty_small_wire_loads_on_one_net_are_refused():
    forty = "\n".join(f"Cw_y{i} y vss 2f" for i in range(40))
    refused(after("Cw_y y vss 2f", forty), "wire loads on y total 82 fF")
    assert check(after("Cw_y y vss 2f", "Cw_y1 y vss 48f")) == ALL            # 50 fF in all


def test_the_wire_loads_on_a_net_count_through_the_blocks():
    # tb: 5 fF inside the oscillator (Cw_ta is on ta; add one on tb) and 46 fF in the top: 51 fF
    text = edit("Cw_ta ta vss 5f", "Cw_ta ta vss 5f\nCw_tb tb vss 5f")
    assert check(after("Cw_ta ta vss 10f", "Cw_tb tb vss 45f", text), top="dilaro_top") == ALL
    refused(after("Cw_ta ta vss 10f", "Cw_tb tb vss 46f", text), "wire loads on tb total 51 fF", top="dilaro_top")


def test_the_benchs_loads_on_one_net_are_bounded_in_all(folder):
    with pytest.raises(NetlistError, match="loads on y total"):
        check_deck(edit("Cloady y 0 50f", "Cloady y 0 600f\nCloady2 y 0 600f", DECK), folder, top="dilaro_top")


# junction areas

@pytest.mark.parametrize("new, match", [
    ("ad=0 as=0 pd=0 ps=0", "ad = 0 um"),
    ("ad=0.29 as=1e-6 pd=2.58 ps=2.58", "as = 1e-06 um"),
    ("ad=0.29 as=0.29 pd=2.58 ps=0.5", "ps = 0.5 um, under w/nf"),
])
def test_zero_or_tiny_junctions_in_a_schematic_are_refused(new, match):
    refused(edit("ad=0.29 as=0.29 pd=2.58 ps=2.58", new), match)


def test_a_schematics_junction_bounds_lie_at_a_tenth_of_a_micron_and_the_fingers_width():
    # XM1: w = 1, nf = 1: as >= 0.1 um^2, ps >= 1 um; with nf = 2 the finger is 0.5 um
    assert check(edit("ad=0.29 as=0.29 pd=2.58 ps=2.58", "ad=0.29 as=0.1 pd=2.58 ps=1")) == ALL
    refused(edit("ad=0.29 as=0.29 pd=2.58 ps=2.58", "ad=0.29 as=0.099 pd=2.58 ps=1"), "as = 0.099")
    refused(edit("ad=0.29 as=0.29 pd=2.58 ps=2.58", "ad=0.29 as=0.1 pd=2.58 ps=0.99"), "ps = 0.99")
    halves = edit("w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58", "w=1 nf=2 l=0.15 ad=0.29 as=0.05 pd=2.58 ps=0.5")
    assert check(halves) == ALL


def test_a_drawn_blocks_shared_diffusion_needs_an_area_on_its_net():
    x0 = "X0 vdd vbp ps1 vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5"
    x1 = "X1 ps1 up vctrl vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15"
    # ps1's diffusion given to X0 alone, as the extraction does for a shared one: passes
    shared = edit(x1, x1.replace("ad=1.16 pd=8.58", "ad=0 pd=0"), DRAWN)
    assert check(shared) == ["dilaro_cp"]
    refused(edit(x0, x0.replace("as=1.8 ps=10.36", "as=0 ps=0"), shared), "on ps1 carry no junction area")


# options that loosen the solver

@pytest.mark.parametrize("options, match", [
    ("bypass=1", "bypass=1 loosens"),
    ("reltol=1e-2", "reltol=1e-2 loosens"),
    ("abstol=1e-9", "abstol=1e-9 loosens"),
    ("vntol=1e-3", "vntol=1e-3 loosens"),
    ("chgtol=1e-12", "chgtol=1e-12 loosens"),
    ("trtol=20", "trtol=20 loosens"),
    ("maxord=1", "maxord=1 loosens"),
    ("method=euler", "method=euler"),
    ("reltol", "gives no number"),
    ("gmin=1e-9", "gmin"),
])
def test_options_that_loosen_the_solver_are_refused(folder, options, match):
    with pytest.raises(NetlistError, match=match):
        check_deck(edit(".options method=trap bypass=0 noopiter", f".options method=trap {options}", DECK),
                   folder, top="dilaro_top")


@pytest.mark.parametrize("command, match", [
    ("option reltol=1e-4", "control command option is not among those a loop bench may use"),
    ("set reltol=1e-2", "reltol=1e-2 loosens"),
    ("set bypass=1", "bypass=1 loosens"),
    ("set gmin=1e-9", "gmin=1e-9 loosens"),
    ("set gshunt=1e-9", "set gshunt"),
    ("set minbreak=1e-9", "set minbreak"),
    ("set oldlimit", "set oldlimit"),
    ("set interp", "set interp"),
    ("set numdgt=3", "set numdgt"),
])
def test_options_that_loosen_the_solver_in_the_control_block_are_refused(folder, command, match):
    with pytest.raises(NetlistError, match=match):
        check_deck(edit("run\n", f"{command}\nrun\n", DECK), folder, top="dilaro_top")


def test_options_that_tighten_the_solver_pass(folder):
    deck = edit(".options method=trap bypass=0 noopiter",
                ".options method=gear maxord=2 bypass=0 reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 trtol=1 "
                "gminsteps=0 sparse", DECK)
    assert check_deck(deck, folder, top="dilaro_top").subcircuits == tuple(ALL)
    # ngspice's defaults themselves pass; just above them is refused
    deck = edit(".options method=trap bypass=0 noopiter",
                ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7", DECK)
    assert check_deck(deck, folder, top="dilaro_top").subcircuits == tuple(ALL)
    with pytest.raises(NetlistError, match="reltol=1.1e-3 loosens"):
        check_deck(edit("reltol=1e-3", "reltol=1.1e-3", deck), folder, top="dilaro_top")
    assert check_deck(edit("run\n", "set reltol=1e-4\nrun\n", DECK), folder, top="dilaro_top")


# ---- the project's issue 19: every deck that runs is checked, read as ngspice 45 reads it (R1) ----------
# ngspice's reading rules, each against ngspice itself on a small case of tests/cases/ngspice_reading
# (no kit: each run takes a fraction of a second)

import shutil
import subprocess

READING = CASES / "ngspice_reading"


def ngspice_current(deck, cwd):
    """-i(v1) (A) as ngspice prints it for a small case run in cwd; a missing ngspice or a failed run fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True).stdout
    found = re.findall(r"i\(v1\)\s*=\s*(\S+)", out)
    assert found, out[-2000:]
    return -float(found[-1])


def read_resistors(path, folder=None):
    """The resistors (ohm) as dilaro.netcheck's reader sees the case: its R lines, includes followed
    (run folder first), after .end too; a line with more than a value is returned as None."""
    reader = netcheck._Reader(None, netcheck.LOGIC, None)
    reader.folder = Path(folder) if folder else None
    reader.read_text(Path(path).read_text(), "deck", "deck", Path(path).parent)
    values = []
    for _, line, _ in reader.top_lines:
        toks = line.split()
        if toks[0][0].lower() == "r":
            values.append(netcheck.spice_number(toks[3].rstrip(",")) if len(toks) == 4 else None)
    return values, reader


@pytest.mark.parametrize("case, resistors", [("after_end.sp", 3), ("comments.sp", 7)])
def test_the_reader_sees_what_ngspice_reads(tmp_path, case, resistors):
    shutil.copy(READING / case, tmp_path / case)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    values, _ = read_resistors(tmp_path / case)
    assert values == [1e3] * resistors
    assert ngspice_current(case, tmp_path) == pytest.approx(resistors * 1e-3, rel=1e-6)


def test_a_dollar_right_after_a_value_is_read_on_as_ngspice_does(tmp_path):
    shutil.copy(READING / "dollar_value.sp", tmp_path / "d.sp")
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    values, _ = read_resistors(tmp_path / "d.sp")
    assert values == [1e3, None]                   # R2's line keeps "2k$ 5": not one value, refused below
    assert ngspice_current("d.sp", tmp_path) == pytest.approx(1e-3 + 1 / 5, rel=1e-6)   # ngspice: 5 ohm


def test_an_include_is_looked_for_in_the_run_folder_first(tmp_path):
    shutil.copytree(READING / "include_order", tmp_path / "run")
    (tmp_path / "run" / ".spiceinit").write_text(spice.SPICEINIT)
    values, _ = read_resistors(tmp_path / "run" / "deck.sp", folder=tmp_path / "run")
    assert values == [500.0]
    assert ngspice_current("deck.sp", tmp_path / "run") == pytest.approx(2e-3, rel=1e-6)
    (tmp_path / "run" / "x.inc").unlink()          # then the including file's folder
    values, _ = read_resistors(tmp_path / "run" / "deck.sp", folder=tmp_path / "run")
    assert values == [1e3]
    assert ngspice_current("deck.sp", tmp_path / "run") == pytest.approx(1e-3, rel=1e-6)


def test_a_dollar_trick_on_a_value_is_refused(folder):
    # the reader before issue 19 cut "2f$ 1u" at "$ " and read 2 fF; ngspice takes the value after it
    refused(edit("Cw_y y vss 2f", "Cw_y y vss 2f$ 1u"), "Cw_name net vss value")
    with pytest.raises(NetlistError, match="Cloady"):
        check_deck(edit("Cloady y 0 50f", "Cloady y 0 50f$ 1u", DECK), folder, top="dilaro_top")


def test_text_after_end_is_checked(folder):
    with pytest.raises(NetlistError, match="element Bleak"):
        check_deck(DECK + "Bleak y 0 i=1u\n", folder, top="dilaro_top")
    with pytest.raises(NetlistError, match="element R9"):
        check_deck(DECK + ".END\nR9 y 0 1\n", folder, top="dilaro_top")


def test_a_comment_cut_inside_quotes_or_a_backslash_line_is_refused(folder):
    with pytest.raises(NetlistError, match="can't read as ngspice does"):
        check_deck(edit(".param dilaro_logic_vvp=\"./logic.vvp\"", ".param dilaro_logic_vvp=\"./lo;gic.vvp\"", DECK),
                   folder, top="dilaro_top")
    refused(edit("Cw_y y vss 2f", "Cw_y y vss 2f \\"), "can't read as ngspice does")


def test_an_include_from_the_run_folder_first_is_the_one_checked(folder):
    # a project file in a sub-folder includes part.sp; the run folder's part.sp is the one ngspice reads
    (folder / "lib").mkdir()
    (folder / "lib" / "part.sp").write_text("* fine\n.param dilaro_x=1\n")
    (folder / "lib" / "top.sp").write_text("* includes part.sp\n.include part.sp\n")
    (folder / "part.sp").write_text("* ideal\n.subckt dilaro_x a vss\nR1 a vss 1\n.ends\n")
    with pytest.raises(NetlistError, match="dilaro_x holds the element R1"):
        check_deck(edit(".include cells.spice", ".include cells.spice\n.include lib/top.sp", DECK), folder,
                   top="dilaro_top")


@pytest.mark.parametrize("path, match", [("~/x.sp", "a path with ~ or \\$"), ('"$HOME/x.sp"', "a path with ~ or \\$"),
                                         ("'${PDK_ROOT}/x.sp'", "a path with ~ or \\$"),
                                         ("$HOME/x.sp", "with no file")])     # unquoted, a '$' comment
def test_an_include_with_tilde_or_a_variable_is_refused(folder, path, match):
    with pytest.raises(NetlistError, match=match):
        check_deck(edit(".include cells.spice", f".include cells.spice\n.include {path}", DECK), folder, top="dilaro_top")


def test_the_run_folders_spiceinit_is_read(folder):
    (folder / ".spiceinit").write_text(spice.SPICEINIT + "set gshunt=1e-6\n")
    with pytest.raises(NetlistError, match=".spiceinit is not dilaro.spice's own"):
        check_deck(DECK, folder, top="dilaro_top")
    (folder / ".spiceinit").unlink()
    with pytest.raises(NetlistError, match=".spiceinit, which ngspice reads first, can't be read"):
        check_deck(DECK, folder, top="dilaro_top")


# every deck where it is run: dilaro.spice.run checks before ngspice starts

def test_spice_run_refuses_a_deck_before_ngspice_starts(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spice.prepare(tmp_path, spice.corners()["tt"])
    text = edit("X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp", "B1 vctrl 0 i={10u*v(up)}",
                (ROOT / "benches" / "blocks" / "mdl_cp.sp").read_text())
    with pytest.raises(NetlistError, match="element B1"):
        spice.run(text, tmp_path, "mdl_cp")
    assert not (tmp_path / "mdl_cp.log").exists() and not (tmp_path / "mdl_cp.sp").exists()


def block_folder(tmp_path, monkeypatch, corner="tt"):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return spice.prepare(tmp_path, spice.corners()[corner])


def check_block(text, folder, name):
    return check_deck(text, folder, bench=ROOT / "benches" / "blocks" / f"{name}.sp")


# the block benches as written: each passes the block rule, but those listed, which R2 refuses (run by
# hand only, none in CI) and the one that signoff runs itself
NOT_PASSING = {
    "bias_dc": "Vdd: a supply source is exactly",                 # the supply's power-up ramp
    "cp_gear": "V9a names a hierarchical node",                   # a source on the filter's inner c1t
    "cp_trim": "Iinj names a hierarchical node",                  # a current into the pump's inner vrep
    "pump_bias": "does not include the run folder's header.spice",  # signoff's deck bench: signoff runs it
    "refmon": "does not include the run folder's header.spice",     # likewise (bench refmon)
}


@pytest.mark.parametrize("path", sorted((ROOT / "benches" / "blocks").glob("*.sp")), ids=lambda p: p.stem)
def test_every_block_bench_as_written_passes_the_block_rule(tmp_path, monkeypatch, path):
    folder = block_folder(tmp_path, monkeypatch)
    if path.stem in NOT_PASSING:
        with pytest.raises(NetlistError, match=NOT_PASSING[path.stem]):
            check_block(path.read_text(), folder, path.stem)
    else:
        assert check_block(path.read_text(), folder, path.stem).rule == "block"


def signoff_deck(text):
    """A deck bench as signoff runs it: the corner's models and the cells (here the run folder's
    header.spice and cells.spice) before its lines, its title kept first."""
    first, rest = text.split("\n", 1)
    return first + "\n.include header.spice\n.include cells.spice\n" + rest


def test_signoffs_own_deck_bench_passes_the_block_rule_as_signoff_feeds_it(tmp_path, monkeypatch):
    """benches/blocks/pump_bias.sp is run by signoff itself (bench pump), not through dilaro.spice.run,
    so it is read here as signoff supplies it; an ideal pump planted in it, or the simulator's device
    bypass, is refused."""
    folder = block_folder(tmp_path, monkeypatch)
    path = ROOT / "benches" / "blocks" / "pump_bias.sp"
    text = path.read_text()
    assert check_deck(signoff_deck(text), folder, bench=path).rule == "block"
    pump = "X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp"
    assert text.count(pump) == 1
    with pytest.raises(NetlistError):
        check_deck(signoff_deck(text.replace(pump, "Gpump 0 vctrl up 0 100u")), folder, bench=path)
    with pytest.raises(NetlistError):
        check_deck(signoff_deck(text.replace(".control", ".options bypass=1\n.control", 1)), folder, bench=path)


def test_the_reference_monitors_deck_passes_the_block_rule_as_signoff_feeds_it(tmp_path, monkeypatch):
    """benches/blocks/refmon.sp is signoff's deck bench too (bench refmon): read as signoff supplies it."""
    folder = block_folder(tmp_path, monkeypatch)
    path = ROOT / "benches" / "blocks" / "refmon.sp"
    text = path.read_text()
    assert ".include" not in text
    assert check_deck(signoff_deck(text), folder, bench=path).rule == "block"


def test_the_logic_alone_deck_passes_the_block_rule(tmp_path, monkeypatch):
    folder = block_folder(tmp_path, monkeypatch)
    deck = ROOT / "benches" / "cosim" / "ctrl_test.sp"
    assert check_deck(deck.read_text(), folder, bench=deck).rule == "block"


def loop_decks(tmp_path, monkeypatch, corner_name="tt"):
    """The loop bench's decks as it runs them: the operating point, and the two transient decks (the lock
    and the step; the quick lock, the warm standby and the wake), each with its pinned start in its own
    .ic lines (benches/loop.py's deck())."""
    deck, folder = loop_deck(tmp_path, monkeypatch, corner_name, 9)
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    bench.link_logic(folder)
    start = "* a start\n.ic v(xpll.vctrl)=0.9 v(xpll.vc3)=0.9 v(xpll.xlpf.c1t)=0.9"
    corner = spice.corners()[corner_name]
    op = bench.deck(corner_name, corner, 9, start=".nodeset v(xpll.vc3)=0.9", analysis=bench.OP, solver="")
    op = re.sub(r"(?m)^\.save .*$", "* (every vector kept)", op).replace(" gminsteps=0 ", " noopiter ")
    return bench, folder, {"op": op, "loop": bench.deck(corner_name, corner, 9, start=start),
                           "standby": bench.deck(corner_name, corner, 9, start=start,
                                                 tstop_ns=bench.STBY_TSTOP_NS, standby=True)}


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_the_loop_benchs_decks_pass_the_loop_rule(tmp_path, monkeypatch, corner):
    bench, folder, decks = loop_decks(tmp_path, monkeypatch, corner)
    for label, text in decks.items():
        report = check_deck(text, folder, rule="loop", tmax=bench.TMAX_PS * 1e-12)
        assert report.rule == "loop" and "dilaro_ctrl" in report.subcircuits, label
        assert check_deck(text, folder).rule == "loop", label          # chosen by the content alike
    assert ".ic v(xpll.vctrl)=0.9" in decks["loop"] and "standby_on_ns" not in decks["loop"]
    assert ".ic v(xpll.vctrl)=0.9" in decks["standby"] and "standby_on_ns" in decks["standby"]


def test_the_loop_rules_step_is_the_loop_benchs():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert netcheck.LOOP_TMAX == pytest.approx(bench.TMAX_PS * 1e-12, rel=1e-12)


# ---- the planted decks: each refused ------------------------------------------------------------------

@pytest.mark.parametrize("line, match", [
    ("Chold xpll.xlpf.c1t 0 100p", "hierarchical node"),         # an ideal hold capacitor on the filter
    ("Chold acq 0 100f", "Chold loads acq: the loop bench's loads are on the top's outp, outn only"),
    ("Rhold xpll.vctrl 0 1g", "Rhold names a hierarchical node"),
    ("Rhold vc3 0 1g", "element Rhold"),
    ("Ehold vc 0 acq 0 1", "element Ehold"),
])
def test_an_ideal_hold_capacitor_in_the_standby_deck_is_refused(tmp_path, monkeypatch, line, match):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match=match):
        check_deck(edit("Cloadn outn 0 50.0f\n", "Cloadn outn 0 50.0f\n" + line + "\n", decks["loop"]), folder)


MDL_CP = (ROOT / "benches" / "blocks" / "mdl_cp.sp").read_text()
PUMP = "X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp"


@pytest.mark.parametrize("new, match", [
    ("B1 vctrl 0 i={100u*(v(dn)-v(up))/1.8}", "element B1"),      # a behavioural pump
    ("G1 vctrl 0 dn up 55u", "element G1"),
    ("X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cpx\n.subckt dilaro_cpx vdd vss ibias en acq up upb dn dnb out\n"
     "G1 out vss dn up 55u\n.ends", "dilaro_cpx holds the element G1"),
    (".subckt dilaro_cp vdd vss ibias en acq up upb dn dnb out\nG1 out vss dn up 55u\n.ends\n" + PUMP, "defined twice"),
])
def test_a_behavioural_pump_in_mdl_cp_is_refused(tmp_path, monkeypatch, new, match):
    folder = block_folder(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match=match):
        check_block(edit(PUMP, new, MDL_CP), folder, "mdl_cp")


WAKE = (ROOT / "benches" / "blocks" / "standby_wake.sp").read_text()


@pytest.mark.parametrize("new, match", [
    (".options method=trap bypass=1", "bypass=1 loosens"),
    (".options method=trap bypass=0\n.control\nset bypass=1\n.endc", "bypass=1 loosens"),
])
def test_bypass_in_standby_wake_is_refused(tmp_path, monkeypatch, new, match):
    folder = block_folder(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match=match):
        check_block(edit(".options method=trap bypass=0", new, WAKE), folder, "standby_wake")


@pytest.mark.parametrize("option", ["gshunt=1e-9", "minbreak=1e-12", "oldlimit", "numdgt=3", "interp", "rshunt=1e9",
                                    "cshunt=1f", "ramptime=1n", "xmu=0.4", "itl4=2.5", "trtol=0.5"])
@pytest.mark.parametrize("where", ["loop", "block"])
def test_options_outside_the_table_or_its_bounds_are_refused(tmp_path, monkeypatch, option, where):
    if where == "loop":
        _, folder, decks = loop_decks(tmp_path, monkeypatch)
        text = edit(".options method=trap bypass=0 gminsteps=0 klu",
                    f".options method=trap bypass=0 gminsteps=0 klu {option}", decks["loop"])
        with pytest.raises(NetlistError, match=option.split("=")[0]):
            check_deck(text, folder)
    else:
        folder = block_folder(tmp_path, monkeypatch)
        with pytest.raises(NetlistError, match=option.split("=")[0]):
            check_block(edit(".options method=trap bypass=0", f".options method=trap bypass=0 {option}", WAKE),
                        folder, "standby_wake")
        with pytest.raises(NetlistError, match=option.split("=")[0]):
            check_block(edit("run\n", f"set {option}\nrun\n", WAKE), folder, "standby_wake")


@pytest.mark.parametrize("old, new, match", [
    ("Vdd vdd 0 {{vdd}}", "Vdd vdd 0 1.9", "Vdd: a supply source is exactly"),
    ("Vdd vdd 0 {{vdd}}", "Vdd vdd 0 {{vdd*1.05}}", "Vdd: a supply source is exactly"),
    ("Vdd vdd 0 {{vdd}}", "Vdd vdd 0 pwl(0 0 1n {{vdd}})", "Vdd: a supply source is exactly"),
    ("Vdd vdd 0 {{vdd}}", "Vdd vdd 0 {{vdd}} ac 1", "Vdd: a supply source is exactly"),
    ("Vss vss 0 0", "Vss vss 0 -0.1", "Vss: a supply source is exactly"),
])
def test_a_supply_not_at_the_corners_vdd_is_refused_in_the_loop_deck(tmp_path, monkeypatch, old, new, match):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match=match):
        check_deck(edit(old.replace("{{", "{").replace("}}", "}"), new.replace("{{", "{").replace("}}", "}"),
                        decks["loop"]), folder)


@pytest.mark.parametrize("old, new, match", [
    ("Vdd vdd 0 {vdd}", "Vdd vdd 0 1.85", "Vdd: a supply source is exactly"),
    ("Vdd vdd 0 {vdd}", "Vdd vdd 0 dc {vdd+0.05}", "Vdd: a supply source is exactly"),
    ("foreach g 0 1\n", "alter vdd dc = 1.9\nforeach g 0 1\n", "a supply stays at the corner's vdd"),
])
def test_a_supply_not_at_the_corners_vdd_is_refused_in_a_block_deck(tmp_path, monkeypatch, old, new, match):
    folder = block_folder(tmp_path, monkeypatch, "slow")
    with pytest.raises(NetlistError, match=match):
        check_block(edit(old, new, MDL_CP), folder, "mdl_cp")
    assert check_block(edit("Vdd vdd 0 {vdd}", "Vdd vdd 0 dc 1.71", MDL_CP), folder, "mdl_cp")  # slow's own


def test_text_after_end_in_a_real_deck_is_refused(tmp_path, monkeypatch):
    folder = block_folder(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match="element Bleak"):
        check_block(MDL_CP + "Bleak vctrl 0 i=1u\n", folder, "mdl_cp")
    _, folder, decks = loop_decks(tmp_path / "loop", monkeypatch)
    with pytest.raises(NetlistError, match="hierarchical node"):
        check_deck(decks["loop"] + "Chold xpll.xlpf.c1t 0 100p\n", folder)


def test_a_dollar_comment_trick_in_a_real_deck_is_refused(tmp_path, monkeypatch):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match="Cloadp"):
        check_deck(edit("Cloadp outp 0 50.0f", "Cloadp outp 0 50.0f$ 50p", decks["loop"]), folder)
    folder = block_folder(tmp_path / "b", monkeypatch)
    with pytest.raises(NetlistError, match="Vdd: a supply source is exactly"):
        check_block(edit("Vdd vdd 0 {vdd}", "Vdd vdd 0 {vdd}$ 2.5", MDL_CP), folder, "mdl_cp")


@pytest.mark.parametrize("new", [
    ".tran 8p {tstop} 0 20p",
    ".tran 8p {tstop} 0 8p",                                          # the bench's former step
    ".tran 20p {tstop}",                                              # ngspice's own: tstep, 20 ps
])
def test_a_transient_step_larger_than_the_loop_benchs_is_refused(tmp_path, monkeypatch, new):
    bench, folder, decks = loop_decks(tmp_path, monkeypatch)
    step = re.escape(f"{bench.TMAX_PS}p")
    line = re.search(rf"(?m)^\.tran {step} (\S+) 0 {step}$", decks["loop"])
    text = edit(line[0], new.format(tstop=line[1]), decks["loop"])
    with pytest.raises(NetlistError, match=f"larger than the bench's own {netcheck.LOOP_TMAX:g}"):
        check_deck(text, folder)
    with pytest.raises(NetlistError, match="larger than the bench's own 4e-12"):
        check_deck(decks["loop"], folder, tmax=4e-12)               # the caller's own bound


@pytest.mark.parametrize("name, old, new, match", [
    ("standby_wake", ".tran 8p 300n 0 8p", ".tran 8p 300n 0 50p", "larger than the bench's own 8e-12"),
    ("standby_wake", ".tran 8p 300n 0 8p", ".tran 20p 300n", "larger than the bench's own"),  # ngspice's own: tstep
    # cp_enable's own: tran 50p 210n (ngspice's step 50 ps); div_release's own: tran 2p $&tstop 0 3.5p
    ("cp_enable", "  tran 50p 210n\n", "  tran 50p 210n 0 60p\n", "larger than the bench's own 5e-11"),
    ("cp_enable", "  tran 50p 210n\n", "  tran 100p 210n\n", "larger than the bench's own 5e-11"),
    ("div_release", "tran 2p $&tstop 0 3.5p", "tran 2p $&tstop 0 20p", "can't be read here"),
    ("div_release", "tran 2p $&tstop 0 3.5p", "tran 2p $&tstop", "can't be read here"),
])
def test_a_transient_step_larger_than_the_block_benchs_is_refused(tmp_path, monkeypatch, name, old, new, match):
    folder = block_folder(tmp_path, monkeypatch)
    text = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
    assert check_block(text, folder, name).rule == "block"
    with pytest.raises(NetlistError, match=match):
        check_block(text.replace(old, new, 1), folder, name)
    with pytest.raises(NetlistError, match="no bench's own maximum step"):
        check_block(text, folder, "no_such_bench")


@pytest.mark.parametrize("command", ["alter @xpll.x1.xm1[w]=100", "shell rm -rf x", "source other.sp",
                                     "altermod nfet lvth0=0", "let a = 1", "reset", "setcirc 2", "load x.raw",
                                     "set ngbehavior=ps", "set sourcepath = ( /tmp )"])
def test_a_foreign_control_command_in_the_loop_deck_is_refused(tmp_path, monkeypatch, command):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match="control command|only a bench|the loop bench sets only"):
        check_deck(edit("run\n", f"{command}\nrun\n", decks["loop"]), folder)


DIV_RELEASE = (ROOT / "benches" / "blocks" / "div_release.sp").read_text()


@pytest.mark.parametrize("text, command, match", [
    (WAKE, "altermod nfet lvth0=0", "control command altermod"),
    (WAKE, "shell touch x", "control command shell"),
    (WAKE, "source other.sp", "control command source"),
    (WAKE, "alter vref dc = 0", "control command alter is not among"),      # not a command of its own file
    (MDL_CP, "alter @x1[m] = 100", "only a bench source"),
    (MDL_CP, "alter xb dc = 1", "only a bench source"),
    (MDL_CP, "alter @xl2[w] = 100", "only a bench source"),
    (MDL_CP, "alter vdd dc = 2", "a supply stays"),
    (DIV_RELEASE, "alterparam vdd = 2.5", "alterparam changes only a .param of the deck"),
    (DIV_RELEASE, "alterparam sky130_fd_pr__nfet_01v8__toxe_mult = 0.5", "alterparam changes only a .param"),
])
def test_a_foreign_control_command_in_a_block_deck_is_refused(tmp_path, monkeypatch, text, command, match):
    folder = block_folder(tmp_path, monkeypatch)
    name = {id(WAKE): "standby_wake", id(MDL_CP): "mdl_cp", id(DIV_RELEASE): "div_release"}[id(text)]
    with pytest.raises(NetlistError, match=match):
        check_block(text.replace("run\n", f"{command}\nrun\n", 1) if "run\n" in text else
                    text.replace(".endc", f"{command}\n.endc", 1), folder, name)


def cosim_copy(folder, old, new):
    """A copy of the logic's ngspice wrapper with one edit, in the run folder, and a loop deck that
    includes it instead."""
    text = (ROOT / "benches" / "cosim" / "ctrl.inc").read_text()
    text = text.replace("../../build/cosim/ctrl_paths.spice", str(ROOT / "build" / "cosim" / "ctrl_paths.spice"))
    (folder / "lib").mkdir(exist_ok=True)
    (folder / "lib" / "ctrl.inc").write_text(edit(old, new, text))
    return str(folder / "lib" / "ctrl.inc")


@pytest.mark.parametrize("old, new, match", [
    ('simulation="ivlng"', 'simulation="verilator"', 'not "ivlng"'),
    ('simulation="ivlng"', 'simulation="./libother.so"', 'not "ivlng"'),
    ("sim_args=[{dilaro_ctrl_vvp} ", "sim_args=[{dilaro_ctrl_band} ", "is not the project's build"),
])
def test_a_d_cosim_not_ivlng_on_the_rtl_build_is_refused(tmp_path, monkeypatch, old, new, match):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    inc = cosim_copy(folder, old, new)
    with pytest.raises(NetlistError, match=match):
        check_deck(edit("$ROOT/benches/cosim/ctrl.inc", inc, decks["loop"]), folder)


def test_a_vvp_that_is_not_the_rtl_build_is_refused(tmp_path, monkeypatch):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    (folder / "other.vvp").write_text(":file_names 1;\n    \"rtl/dilaro_ctrl.sv\";\n")
    with pytest.raises(NetlistError, match="not the project's build"):
        check_deck(edit('.param dilaro_ctrl_vvp="./dilaro_ctrl.vvp"', '.param dilaro_ctrl_vvp="./other.vvp"',
                        decks["loop"]), folder)


def test_the_logics_pins_are_paired_by_name_with_the_tops(tmp_path, monkeypatch):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    line = re.search(r"(?m)^xlogic .*$", decks["loop"])[0]
    swapped = line.replace(" b3 b2 ", " b2 b3 ")
    with pytest.raises(NetlistError, match="xlogic's pin b3 is on b2, not on Xpll's pin b3"):
        check_deck(edit(line, swapped, decks["loop"]), folder)


@pytest.mark.parametrize("line, match", [
    ("Vacq2 acq 0 0", "Vacq2 (forces|drives) acq"),
    ("Vsel sel26 0 0", "Vsel (forces|drives) sel26"),
    ("Vpd pd_ok 0 0", "Vpd (forces|drives) pd_ok"),
])
def test_loop_bench_sources_only_on_ref_reset_and_supplies(tmp_path, monkeypatch, line, match):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match=match):
        check_deck(edit("Vss vss 0 0\n", f"Vss vss 0 0\n{line}\n", decks["loop"]), folder)


# kit devices: layout parameters, junctions and the deck's total areas; extracted wiring per net

@pytest.mark.parametrize("extra, match", [
    ("nrd=50", "nrd = 50 outside 0..5"),
    ("nrs=-1", "nrs = -1 outside 0..5"),
    ("sa=100", "sa = 100 outside 0..10"),
    ("sb=-0.1", "sb = -0.1 outside"),
    ("sd=1e3", "sd = 1000 outside"),
])
def test_layout_parameters_of_a_kit_mosfet_are_bounded(extra, match):
    line = "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    refused(edit(line, line + " " + extra), match)
    assert check(edit(line, line + " nrd=0.3 nrs=0.3 sa=0.3 sb=0.3 sd=0.5")) == ALL


def test_a_junction_larger_than_any_diffusion_is_refused():
    line = "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    refused(edit(line, line.replace("ad=0.29", "ad=20")), "ad = 20 um\\^2, over 10 um x w")


def test_the_decks_total_gate_and_junction_area_are_bounded(folder):
    report = check_deck(DECK, folder, top="dilaro_top")
    assert report.areas["gate"] == pytest.approx(
        2 * (1 * 0.15 + 2 * 0.15) + 2 * (5 * 0.15 * 10 + 5 * 0.35 * 20 + 1 * 0.18 * 200)
        + 5 * 0.15 * 6 * (4 + 1), rel=1e-9)
    # a MOS capacitor of 100 um x 20 um x 4 in the top: 8000 um^2 of gate
    big = "XM9 vss y vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 m=4 ad=29 as=29 pd=101 ps=101"
    (folder / "cells.spice").write_text(after("Cw_ta ta vss 10f", big))
    with pytest.raises(NetlistError, match="of gate area, over 6000"):
        check_deck(DECK, folder, top="dilaro_top")


def test_the_loop_decks_areas_lie_under_their_bounds(tmp_path, monkeypatch):
    _, folder, decks = loop_decks(tmp_path, monkeypatch)
    areas = check_deck(decks["loop"], folder).areas
    # the sums' magnitude, far under the refusal's bounds (the loop deck: about 4100 um2 of junction with
    # the standby's converter and divider resets, 2026-12-22)
    assert 1000 < areas["gate"] < netcheck.TOTAL_GATE_MAX / 2 + 400
    assert 1000 < areas["junction"] < netcheck.TOTAL_JUNCTION_MAX / 2 + 200


def test_the_extracted_wiring_on_one_net_is_bounded():
    many = "\n".join(f"Cw{900 + i} vctrl up 9.5e-13" for i in range(3))
    refused(edit("Cw1 vctrl vss 9.4e-14", "Cw1 vctrl vss 9.4e-14\n" + many, DRAWN),
            "extracted wiring on vctrl totals 2.944 pF, over 2 pF")


def test_alterparam_of_a_parameter_an_instance_reads_is_refused(tmp_path, monkeypatch):
    folder = block_folder(tmp_path, monkeypatch)
    assert check_block(edit("alterparam ph = $pd", "alterparam ph = $pd\n    alterparam hold = 1", DIV_RELEASE),
                       folder, "div_release").rule == "block"
    text = edit(".param tref=1n tper=6.4n", ".param tref=1n tper=6.4n wl=1\n"
                "XL9 vdd 0 0 0 sky130_fd_pr__nfet_01v8 w={wl} l=0.15", DIV_RELEASE)
    assert check_block(text, folder, "div_release").rule == "block"
    with pytest.raises(NetlistError, match="wl is read by the instance"):
        check_block(edit("alterparam ph = $pd", "alterparam wl = 100", text), folder, "div_release")


@pytest.mark.parametrize("line", ["Rx xpll.vctrl 0 1", "Lx xpll.xlpf.c1t 0 1u", "Ix 0 xpll.vctrl 1u"])
def test_a_block_decks_element_inside_an_instance_is_refused(tmp_path, monkeypatch, line):
    folder = block_folder(tmp_path, monkeypatch)
    with pytest.raises(NetlistError, match="hierarchical node"):
        check_block(edit("Cloadp outp 0 50f", "Cloadp outp 0 50f\n" + line, WAKE), folder, "standby_wake")
