"""The all-transistor reading of the loop deck: a clean netlist passes, each kind of ideal part fails."""

import pytest

from dilaro.netcheck import NetlistError, check

CLEAN = """* two blocks and the coil
.subckt dilaro_inv vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw_y y vss 2f
.ends
.subckt dilaro_top vdd vss a y
X1 vdd vss a m dilaro_inv
X2 vdd vss m y dilaro_inv
XR1 m q vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends dilaro_top
.subckt dilaro_coil a b ct vss
L1 a ct 0.5n
R1 ct b 1.25
C1 a vss 20f
.ends
"""


def test_clean_netlist_passes():
    assert check(CLEAN, top="dilaro_top") == ["dilaro_coil", "dilaro_inv", "dilaro_top"]


@pytest.mark.parametrize("line", [
    "B1 y vss v={v(a)}",          # behavioural source
    "E1 y vss a vss 10",          # ideal amplifier
    "S1 y vss a vss sw1",         # ideal switch
    "V1 y vss 0.9",               # ideal source inside a block
    "R9 y vss 1k",                # a bare resistor, not the kit's
    "C9 y vss 1p",                # a bare capacitor that is not a wire load
    "A1 a y buf",                 # XSPICE element
    "X9 y vss ideal_delay",       # instance of something outside the kit
])
def test_each_ideal_part_fails(line):
    bad = CLEAN.replace("Cw_y y vss 2f", "Cw_y y vss 2f\n" + line)
    with pytest.raises(NetlistError):
        check(bad)


def test_model_card_in_block_fails():
    with pytest.raises(NetlistError):
        check(CLEAN.replace("Cw_y y vss 2f", ".model sw1 sw(ron=1)"))


def test_undefined_block_and_missing_top_fail():
    with pytest.raises(NetlistError):
        check(CLEAN.replace("X2 vdd vss m y dilaro_inv", "X2 vdd vss m y dilaro_nand"))
    with pytest.raises(NetlistError):
        check(CLEAN, top="dilaro_pll")


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        check(".subckt dilaro_inv a y\nXM1 y a 0 0 sky130_fd_pr__nfet_01v8\n")   # no .ends
    with pytest.raises(NetlistError):
        check("")
