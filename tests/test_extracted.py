"""Joining an extraction's parallel fingers (dilaro.extracted.merge_parallel): a known small netlist,
fingers turned round, fingers that differ, and input that must be refused."""
from pathlib import Path

import pytest

from dilaro.extracted import ExtractionError, main, merge_parallel

CASE = (Path(__file__).resolve().parent / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_three_fingers_one_turned_become_one_device_of_three():
    out = devices(merge_parallel(CASE))
    n = [d for d in out if d[5] == "sky130_fd_pr__nfet_01v8" and "w=1" in d]
    assert len(n) == 1
    assert n[0][:5] == ["X0", "y", "a", "vss", "vss"]
    assert n[0][-2:] == ["m=3", "mult=3"]


def test_a_finger_of_another_width_stays_apart():
    out = devices(merge_parallel(CASE))
    wide = [d for d in out if d[5] == "sky130_fd_pr__nfet_01v8" and "w=2" in d]
    assert len(wide) == 1 and "m=" not in " ".join(wide[0])


def test_two_pmos_fingers_and_the_rest_unchanged():
    text = merge_parallel(CASE)
    out = devices(text)
    p = [d for d in out if d[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(p) == 1 and p[0][-2:] == ["m=2", "mult=2"]
    assert len(out) == 4                      # nfet x3, nfet w=2, pfet x2, the MIM
    for line in ("X6 y vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "Cw0 a y 1.2e-16", "Cw1 y vss 3.4e-15",
                 ".subckt blk vdd vss a y", ".ends blk"):
        assert line in text.splitlines()


def test_unequal_junctions_are_not_joined_in_either_order():
    a = "X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15"
    b = "X1 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15"
    for first, second in ((a, b), (b, a)):
        text = f".subckt t vdd vss a y\n{first}\n{second}\n.ends t\n"
        assert len(devices(merge_parallel(text))) == 2


def test_a_merged_line_is_its_first_fingers():
    text = ".subckt t vss a y\nX7 vss a y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX8 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends t\n"
    assert devices(merge_parallel(text)) == [["X7", "vss", "a", "y", "vss", "sky130_fd_pr__nfet_01v8", "w=1",
                                               "l=0.15", "m=2", "mult=2"]]


@pytest.mark.parametrize("text, match", [
    ("* nothing\n", "no subcircuit"),
    (".subckt t a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "no .ends"),
    (".subckt t a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l\n.ends t\n", "key=value"),
    (".subckt t a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends t\n", "already carries"),
    (".subckt t a\nX0 a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends t\n", "four nets"),
    (".subckt t a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends t\n", "continuation"),
    (".ends t\n", "outside"),
])
def test_garbled_input_is_refused(text, match):
    with pytest.raises(ExtractionError, match=match):
        merge_parallel(text)


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
