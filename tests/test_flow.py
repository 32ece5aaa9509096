"""The flow bench's readers of the router's and openroad's reports (benches/flow.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# ---- route_violations: the router's final count ----

def test_route_final_count_after_falling_counts():
    # counts 524, 215, 253, 56, 0: the final one, not the first, the largest or the sum
    assert flow.route_violations(text("flow_route_clean.log")) == 0


def test_route_final_count_after_a_rise():
    # counts 524, 0, 3: the last count stands even where an earlier one was lower
    assert flow.route_violations(text("flow_route_three_left.log")) == 3


def test_route_unfinished_raises():
    with pytest.raises(flow.BenchError, match="did not finish"):
        flow.route_violations(text("flow_route_unfinished.log"))


def test_route_garbled_count_raises():
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.route_violations(text("flow_route_garbled.log"))


def test_route_log_without_router_raises():
    with pytest.raises(flow.BenchError, match="did not run"):
        flow.route_violations("[INFO GRT-0018] Total wirelength: 26000 um\n")


def test_route_a_second_pass_after_the_antenna_repair_gives_its_own_final_count():
    # pass 1 ends at 0, the antenna repair inserts a diode, pass 2 counts 4 then 0: its 0
    assert flow.route_violations(text("flow_route_antenna_pass.log")) == 0
    # a second pass that ends with violations left is what counts, though the first ended clean
    log = text("flow_route_antenna_pass.log").replace("Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
                                                       "Total wire length = 50382", "Number of violations = 3.\n"
                                                       "[INFO DRT-0198] Complete detail routing.\nTotal wire length = 50382")
    assert flow.route_violations(log) == 3


def test_route_a_second_pass_unfinished_raises():
    log = text("flow_route_antenna_pass.log")
    log = log[:log.rindex("[INFO DRT-0198]")]
    with pytest.raises(flow.BenchError, match="did not finish"):
        flow.route_violations(log)


def test_route_count_after_completion_raises():
    log = text("flow_route_clean.log") + "[INFO DRT-0199]   Number of violations = 2.\n"
    with pytest.raises(flow.BenchError, match="after"):
        flow.route_violations(log)


# ---- the DRC report ----

def test_drc_report_two_violations():
    assert flow.drc_report_count(text("flow_drc_two.rpt")) == 2


def test_drc_report_empty_is_zero():
    assert flow.drc_report_count("") == 0


def test_drc_report_garbled_raises():
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.drc_report_count(text("flow_drc_garbled.rpt"))


def _route_folders(tmp_path, log, rpt):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    if log is not None:
        (logs / "5_2_route.log").write_text(text(log))
    if rpt is not None:
        (reports / "5_route_drc.rpt").write_text(text(rpt) if rpt else "")
    return logs, reports


def test_read_route_clean(tmp_path):
    assert flow.read_route(*_route_folders(tmp_path, "flow_route_clean.log", "")) == 0


def test_read_route_log_and_report_differ_raises(tmp_path):
    # the log ends on 0, the report lists 2
    with pytest.raises(flow.BenchError, match="differ"):
        flow.read_route(*_route_folders(tmp_path, "flow_route_clean.log", "flow_drc_two.rpt"))


def test_read_route_missing_log_raises(tmp_path):
    with pytest.raises(flow.BenchError, match="not found"):
        flow.read_route(*_route_folders(tmp_path, None, ""))


def test_read_route_missing_report_raises(tmp_path):
    with pytest.raises(flow.BenchError, match="not found"):
        flow.read_route(*_route_folders(tmp_path, "flow_route_clean.log", None))


# ---- one corner's figures ----

def test_corner_figures_known_answer():
    figures = flow.corner_figures(text("flow_corner_slow.log"), "slow")
    assert figures == {"setup_ns": 0.5098, "hold_ns": 0.3656, "area_um2": 12806.0,
                       "utilization_pct": 49.0, "cell_count": 1246}


def test_corner_figures_keep_the_sign_and_the_sides():
    # setup (max) misses, hold (min) is met: neither swapped nor made positive
    figures = flow.corner_figures(text("flow_corner_fast_negative.log"), "fast")
    assert figures["setup_ns"] == -0.2130
    assert figures["hold_ns"] == 0.1446


def test_corner_figures_wrong_corner_raises():
    with pytest.raises(flow.BenchError, match="names corner"):
        flow.corner_figures(text("flow_corner_slow.log"), "fast")


def test_corner_figures_truncated_raises():
    with pytest.raises(flow.BenchError, match="did not reach its end"):
        flow.corner_figures(text("flow_corner_truncated.log"), "slow")


def test_corner_figures_unconstrained_raises():
    with pytest.raises(flow.BenchError, match="no constrained path"):
        flow.corner_figures(text("flow_corner_unconstrained.log"), "slow")


def test_corner_figures_garbled_raises():
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.corner_figures(text("flow_corner_garbled.log"), "slow")


def test_corner_figures_missing_hold_raises():
    log = "\n".join(line for line in text("flow_corner_slow.log").splitlines()
                    if not line.startswith("worst slack min"))
    with pytest.raises(flow.BenchError, match="worst slack min"):
        flow.corner_figures(log, "slow")


def test_corner_figures_empty_raises():
    with pytest.raises(flow.BenchError):
        flow.corner_figures("", "slow")


# ---- the gate-level cases' counts ----

def test_gl_counts_known_answer():
    assert flow.gl_counts(text("flow_gl_bench.txt")) == (3, 1)


def test_gl_counts_missing_raises():
    log = "\n".join(line for line in text("flow_gl_bench.txt").splitlines() if not line.startswith("failures"))
    with pytest.raises(flow.BenchError, match="no 'cases"):
        flow.gl_counts(log)


def test_gl_counts_twice_raises():
    with pytest.raises(flow.BenchError, match="twice"):
        flow.gl_counts(text("flow_gl_bench.txt") + "cases = 3\n")


# ---- missing inputs of the runs ----

def test_run_corner_missing_database_raises(tmp_path):
    with pytest.raises(flow.BenchError, match="not found"):
        flow.run_corner("slow", tmp_path / "6_final.odb", tmp_path)


def test_gate_sources_missing_netlist_raises(tmp_path):
    import logic
    with pytest.raises(logic.BenchError, match="not found"):
        logic.gate_sources(tmp_path / "6_final.v")


def test_gate_sources_netlist_first_then_the_kit_models(tmp_path, monkeypatch):
    import logic
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module dilaro_ctrl(); endmodule\n")
    models = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (models / name).write_text("\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sources, defines = logic.gate_sources(netlist)
    assert [p.name for p in sources] == ["6_final.v", "primitives.v", "sky130_fd_sc_hd.v"]
    assert defines == {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.05"}
    (models / "sky130_fd_sc_hd.v").unlink()
    with pytest.raises(logic.BenchError, match="cell model"):
        logic.gate_sources(netlist)
