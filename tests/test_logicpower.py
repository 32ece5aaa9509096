"""dilaro.logicpower: the reader of OpenSTA's report_power, and the refusals of the HOLD power run."""

from pathlib import Path

import pytest

from dilaro import logicpower
from dilaro.logicpower import PowerError

CASE = Path(__file__).parent / "cases" / "sta_power_hold.txt"


def test_the_report_of_a_hold_run_reads_group_by_group():
    # tests/cases/sta_power_hold.txt: report_power of a HOLD run at fast (ff 1.95 V -40 C), 2026-12-22
    g = logicpower.parse_report(CASE.read_text())
    assert g["annotated"] == 5456
    assert g["Total"]["total"] == pytest.approx(3.0219e-04, rel=1e-6)
    assert g["Sequential"]["total"] == pytest.approx(2.9559e-04, rel=1e-6)
    assert g["Sequential"]["internal"] == pytest.approx(2.9195e-04, rel=1e-6)
    assert g["Clock"]["switching"] == pytest.approx(1.3460e-06, rel=1e-6)
    assert g["Combinational"]["leakage"] == pytest.approx(4.7013e-09, rel=1e-6)


def test_a_report_without_the_vcds_activity_is_refused():
    text = CASE.read_text().replace("Annotated 5456 pin activities.", "")
    with pytest.raises(PowerError, match="annotated"):
        logicpower.parse_report(text)
    with pytest.raises(PowerError, match="annotated"):
        logicpower.parse_report(CASE.read_text().replace("Annotated 5456", "Annotated 0"))


@pytest.mark.parametrize("old, new", [
    ("Sequential           2.9195e-04", "Sequential           n/a"),          # a garbled number
    ("Clock                1.3760e-06 1.3460e-06 2.0553e-11 2.7220e-06", "Clock"),   # a short line
])
def test_a_garbled_group_line_is_refused(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(PowerError):
        logicpower.parse_report(text.replace(old, new))


def test_a_missing_group_or_a_total_off_its_groups_is_refused():
    text = CASE.read_text()
    with pytest.raises(PowerError, match="Combinational"):
        logicpower.parse_report("\n".join(l for l in text.splitlines() if not l.startswith("Combinational")))
    # the total twice its groups' sum: refused, not taken
    with pytest.raises(PowerError, match="sum"):
        logicpower.parse_report(text.replace("Total                2.9545e-04 6.7274e-06 9.2657e-09 3.0219e-04",
                                             "Total                5.9090e-04 6.7274e-06 9.2657e-09 6.0438e-04"))
    with pytest.raises(PowerError):
        logicpower.parse_report("")


def test_the_run_refuses_an_unknown_corner_and_a_missing_netlist(tmp_path):
    with pytest.raises(PowerError, match="corner"):
        logicpower.hold_power("nokit", tmp_path)
    with pytest.raises(PowerError, match="netlist"):
        logicpower.hold_power("tt", tmp_path, netlist=tmp_path / "none.v")
