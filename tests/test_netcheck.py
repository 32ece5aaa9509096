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
    report = check_deck(bench.deck("slow", corner, 7), tmp_path)
    read = "\n".join(report.files)
    for part in ("header.spice", "cells.spice", "dilaro_pll.sp", "ctrl.inc", "ctrl_paths.spice",
                 "sky130_fd_sc_hd.spice", "parameters_fet_ss.spice"):
        assert part in read, part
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
.tran 8p 10n 0 8p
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
        check_deck(edit(old, new, DECK), folder, top="dilaro_top")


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
