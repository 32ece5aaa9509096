"""The logic bench's reading of cocotb's results file (benches/logic/junit.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import junit  # noqa: E402


def test_two_passes_one_failure():
    cases, failures, rows = junit.read(CASES / "logic_two_pass_one_fail.xml")
    assert (cases, failures) == (3, 1)
    assert dict((name, verdict) for name, verdict, _ in rows) == {
        "registers": "pass", "band_search_n25": "fail", "startup_sequence": "pass"}


def test_error_counts_as_failure():
    cases, failures, rows = junit.read(CASES / "logic_error.xml")
    assert (cases, failures) == (2, 1)
    assert [verdict for name, verdict, _ in rows if name == "lock_and_gear"] == ["fail"]


def test_skipped_counts_as_failure():
    assert junit.read(CASES / "logic_skipped.xml")[:2] == (2, 1)


def test_missing_file_raises(tmp_path):
    with pytest.raises(junit.ResultsError, match="not found"):
        junit.read(tmp_path / "results.xml")


def test_garbled_file_raises():
    with pytest.raises(junit.ResultsError, match="not readable"):
        junit.read(CASES / "logic_garbled.xml")


def test_file_without_cases_raises():
    with pytest.raises(junit.ResultsError, match="no <testcase>"):
        junit.read(CASES / "logic_no_cases.xml")


def test_wrong_root_raises(tmp_path):
    path = tmp_path / "other.xml"
    path.write_text("<html><body/></html>\n")
    with pytest.raises(junit.ResultsError, match="root element"):
        junit.read(path)


# ---- the bench's own checks on the results (benches/logic.py) ----
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_defined_cases_reads_decorated_functions_only():
    assert logic.defined_cases(CASES / "logic_cases_module.txt") == ["first_case", "second_case", "third_case"]


def test_defined_cases_of_the_bench():
    names = logic.defined_cases()
    assert len(names) >= 7 and len(set(names)) == len(names)


def test_judge_counts_when_every_case_ran():
    names = ["registers", "band_search_n25", "startup_sequence"]
    assert logic.judge(CASES / "logic_two_pass_one_fail.xml", names)[:2] == (3, 1)


def test_judge_raises_on_fewer_cases_than_defined():
    names = ["registers", "band_search_n25", "startup_sequence", "lock_and_gear"]
    with pytest.raises(logic.BenchError, match="defines 4"):
        logic.judge(CASES / "logic_two_pass_one_fail.xml", names)


def test_judge_raises_on_a_missing_file(tmp_path):
    with pytest.raises(logic.BenchError, match="not found"):
        logic.judge(tmp_path / "results.xml", ["registers"])
