"""The datasheet generator (dilaro.datasheet): known answers from a values.csv made by hand in signoff's
format (tests/cases/datasheet_values.csv: static_phase_error has no slow value, range_high misses at
slow, gear_kick at fast), the worst of several values in both orders, the sources, the power by block
from hand-made bench logs, the pump's area, the plots' captions, and inputs that must fail: a garbled
values file, a missing one, a wrong header, row, corner or unit, a stale template."""
import json
from pathlib import Path

import pytest

from dilaro import datasheet
from dilaro.datasheet import DatasheetError, Value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "dilaro.toml"
VALUES = CASES / "datasheet_values.csv"
RUNS = CASES / "datasheet_runs"
PENDING = CASES / "datasheet_pending.txt"
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG, ROOT)


def row_of(config, name):
    return next(row for row in config.rows if row.name == name)


def table_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| **{name}**")]
    assert len(lines) == 1, name
    return [cell.strip() for cell in lines[0].strip("|").split(" | ")]


def build(tmp_path, **changes):
    arguments = dict(values_path=VALUES, runs=RUNS, out=tmp_path / "datasheet.md", run_name="case run of 2026-12-19",
                     config_path=CONFIG, template_path=ROOT / "docs" / "datasheet.in.md", docs=ROOT / "docs",
                     pending_path=PENDING, cp_report=CASES / "datasheet_cp_report.json",
                     netlist=ROOT / "circuits" / "dilaro_pll.sp", rtl=ROOT / "rtl" / "dilaro_ctrl.sv",
                     blocks=ROOT / "docs" / "blocks.md", root=ROOT)
    arguments.update(changes)
    return datasheet.build(**arguments)


# ---- the configuration and values.csv


def test_the_configuration_holds_every_locked_row_and_the_corners(config):
    assert config.corners == ("tt", "slow", "fast")
    names = [row.name for row in config.rows]
    assert len(names) == 42 and "static_phase_error_mismatch" in names and "route_violations" in names
    assert "refmon_detect_high" in names
    assert row_of(config, "power").corners == ("fast",)
    assert row_of(config, "jitter_stretch").stretch and not row_of(config, "jitter").stretch


def test_a_figure_lands_in_its_row_and_corner(config):
    values = datasheet.read_values(VALUES, config)
    assert values["range_low"] == [Value("tt", "", 3.622), Value("slow", "", 3.52), Value("fast", "", 3.687)]
    assert values["static_phase_error_mismatch"][2] == Value("tt", "sample 3", 17.06)
    reading = datasheet.read_row(config, row_of(config, "range_low"), values["range_low"])
    assert reading.cells == {"tt": "3.622", "slow": "3.52", "fast": "3.687"}
    assert reading.state == "pass"


def test_a_missing_corner_reads_not_measured(config):
    values = datasheet.read_values(VALUES, config)
    reading = datasheet.read_row(config, row_of(config, "static_phase_error"), values["static_phase_error"])
    assert reading.cells == {"tt": "4.99", "slow": "not measured", "fast": "3.46"}
    assert reading.state == "not measured at slow; pass at tt, fast"
    nothing = datasheet.read_row(config, row_of(config, "jitter"), values.get("jitter", []))
    assert nothing.cells == {"tt": "not measured", "slow": "not measured", "fast": "not measured"}
    assert nothing.state == "not measured"


def test_pass_and_fail_follow_min_and_max(config):
    low, high = row_of(config, "range_low"), row_of(config, "range_high")   # max 3.89, min 4.08
    band = row_of(config, "track_bandwidth")                                 # 1.4 to 2.6
    at = lambda row, value: datasheet.read_row(config, row, [Value("tt", "", value), Value("slow", "", value),
                                                            Value("fast", "", value)]).state
    assert at(low, 3.89) == "pass" and at(low, 3.90) == "fail at tt, slow, fast"
    assert at(high, 4.08) == "pass" and at(high, 4.07) == "fail at tt, slow, fast"
    assert at(band, 1.39) .startswith("fail") and at(band, 2.0) == "pass" and at(band, 2.61).startswith("fail")
    values = datasheet.read_values(VALUES, config)
    assert datasheet.read_row(config, high, values["range_high"]).state == "fail at slow"
    assert datasheet.read_row(config, row_of(config, "gear_kick"), values["gear_kick"]).state == "fail at fast"
    spur = datasheet.read_row(config, row_of(config, "ref_spur"), values["ref_spur"])   # -200 to -40 dBc
    assert spur.state == "pass" and spur.cells["slow"] == "-85.3"
    # a sign slip: +83.2 dBc is outside the limits
    assert at(row_of(config, "ref_spur"), 83.2).startswith("fail")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_several_in_both_orders(config, order):
    mismatch = row_of(config, "static_phase_error_mismatch")   # max 25: the worst is the greatest
    samples = [Value("tt", f"sample {i}", v) for i, v in enumerate([10.06, 1.811, 17.06, 2.86, 11.0], 1)][::order]
    text, worst = datasheet.corner_figure(mismatch, samples)
    assert worst.value == 17.06 and text == "17.06 (worst of 5 samples, 1.811 to 17.06)"
    high = row_of(config, "range_high")                           # min 4.08: the worst is the least
    _, worst = datasheet.corner_figure(high, [Value("tt", "vdd=1.71", 4.2), Value("tt", "vdd=1.89", 4.1)][::order])
    assert worst.value == 4.1
    band = row_of(config, "track_bandwidth")                      # 1.4 to 2.6: nearest to either edge
    _, worst = datasheet.corner_figure(band, [Value("tt", "a=1", 1.5), Value("tt", "a=2", 2.55)][::order])
    assert worst.value == 2.55
    _, worst = datasheet.corner_figure(band, [Value("tt", "a=1", 1.45), Value("tt", "a=2", 2.55)][::order])
    assert worst.value == 1.45


def test_a_sampled_row_is_read_at_its_one_corner(config):
    values = datasheet.read_values(VALUES, config)
    reading = datasheet.read_row(config, row_of(config, "static_phase_error_mismatch"),
                                 values["static_phase_error_mismatch"])
    assert reading.cells == {"tt": "17.06 (worst of 5 samples, 1.811 to 17.06)", "slow": "–", "fast": "–"}
    assert reading.state == "pass"
    worse = [Value("tt", "sample 1", 3.0), Value("tt", "sample 2", 25.5)]
    assert datasheet.read_row(config, row_of(config, "static_phase_error_mismatch"), worse).state == "fail at tt"


def test_a_value_at_a_corner_the_row_does_not_bind_is_marked(config):
    reading = datasheet.read_row(config, row_of(config, "power"), [Value("tt", "", 17.3)])
    assert reading.cells == {"tt": "17.3 (not bound here)", "slow": "–", "fast": "not measured"}
    assert reading.state == "not measured"


def test_sources(config, tmp_path):
    source = lambda name: datasheet.source_of(row_of(config, name), config)
    assert [source(name) for name in ("range_low", "jitter", "lock_tt", "static_phase_error_mismatch",
                                      "logic_failures", "route_violations")] == \
        ["schematic", "model (estimate: .noise and ISF)", "extracted",
         "extracted (with the match bench's ideal 50 ps reference and fb edges)", "model",
         "routed netlist (OpenROAD)"]
    assert source("static_phase_error") == "extracted (with the loop bench's ideal 30 ps reference edges)"
    assert source("band_hold_temp") == "schematic"    # the oscillator's transistor runs (benches/bandtemp.py)
    assert source("lock_time") == "model"
    assert source("pump_current") == "extracted"   # the pump bench's DC deck on the drawn pump's extraction
    plain = tmp_path / "plain.toml"   # the same rows with a pump that has no extracted key
    plain.write_text('include = "signoff/dilaro.limits.toml"\n[[cell]]\nname = "dilaro_cp"\n'
                     'schematic = "circuits/dilaro_cp.sp"\n')
    other = datasheet.load_config(plain, ROOT)
    assert datasheet.source_of(row_of(other, "gear_kick"), other) == "schematic"
    assert datasheet.source_of(row_of(other, "lock_time"), other) == "model"
    stranger = row_of(config, "jitter")._replace(figure="noise.jitter_rms_ps")
    with pytest.raises(DatasheetError, match="no source rule"):
        datasheet.source_of(stranger, config)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("row,value,unit,netlist\nrange_low,3.6,GHz,schematic\n", "lacks"),
    (HEADER + "range_low,tt,3.6,GHz\n", "fields"),
    (HEADER + "range_lowest,tt,3.6,GHz,schematic\n", "no \\[\\[spec\\]\\]"),
    (HEADER + "range_low,typical,3.6,GHz,schematic\n", "corner"),
    (HEADER + "range_low,,3.6,GHz,schematic\n", "corner"),
    (HEADER + "range_low,tt,,GHz,schematic\n", "not a number"),
    (HEADER + "range_low,tt,nan,GHz,schematic\n", "finite"),
    (HEADER + "range_low,tt,3.6,MHz,schematic\n", "unit"),
    (HEADER + "range_low,tt,3.6,GHz,schematic\nrange_low,tt,3.7,GHz,schematic\n", "second time"),
])
def test_a_garbled_values_file_fails(config, tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(path, config)


def test_the_garbled_case_and_a_missing_file_fail(config, tmp_path):
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_garbled.csv", config)
    with pytest.raises(DatasheetError, match="no such values file"):
        datasheet.read_values(tmp_path / "values.csv", config)


def test_a_statistic_after_a_comma_is_read(config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "static_phase_error_mismatch,\"tt, mean of 5 samples\",8.5,ps,schematic\n")
    assert datasheet.read_values(path, config)["static_phase_error_mismatch"] == [Value("tt", "mean of 5 samples", 8.5)]


def test_the_header_alone_reads_every_row_not_measured(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER)
    text = build(tmp_path, values_path=path)
    assert table_line(text, "range_low")[3:7] == ["not measured"] * 4
    assert "Binding rows: 37; passing at every corner they bind: 0;" in text


# ---- the pending list, power, area and plots


def test_the_pending_list(config):
    pending = datasheet.read_pending(PENDING, config.name)
    assert datasheet.pending_reason(pending, "jitter") == "the noise estimate is not built yet"
    assert datasheet.pending_reason(pending, "hold_slack_fast") == "the flow script is not built yet"
    assert datasheet.pending_reason(pending, "gear_kick") == ""
    with pytest.raises(DatasheetError):
        datasheet.read_pending(CASES / "no_such_pending", config.name)


def test_power_by_block_at_the_fast_corner_only(config):
    found = datasheet.find_power(config, {}, RUNS)
    # loop/fast: power_cp_mw printed twice keeps its last value; power_mw is the total, not a block;
    # loop/tt and the model bench's block sub-run folder are not read
    assert sorted(found) == [("bias", 0.42, "model/fast"), ("cp", 3.9, "loop/fast"), ("vco", 9.5, "loop/fast")]


def test_power_by_block_from_a_row_of_values_csv(tmp_path):
    own = tmp_path / "own.toml"   # a row of the project's own whose figure is a block's power
    own.write_text('include = "signoff/dilaro.limits.toml"\n[[spec]]\nname = "pump_power"\n'
                   'figure = "loop.power_cp_mw"\nmax = 10\nunit = "mW"\nstretch = true\ncorners = ["tt", "fast"]\n'
                   'reason = "a test case"\n')
    config = datasheet.load_config(own, ROOT)
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "pump_power,tt,7.5,mW,schematic\npump_power,fast,3.5,mW,schematic\n")
    found = datasheet.find_power(config, datasheet.read_values(values, config), tmp_path)
    assert found == [("cp", 3.5, "values.csv, row pump_power")]


def test_no_power_by_block_is_said_plainly(config, tmp_path):
    (tmp_path / "loop" / "fast").mkdir(parents=True)
    (tmp_path / "loop" / "fast" / "command.log").write_text("power_mw = 20.0\n")
    text = datasheet.power_section(config, {}, tmp_path)
    assert "No bench of this run printed a figure named power_<block>_mw at the fast corner" in text
    assert "not measured" in text


def test_a_garbled_power_figure_fails(config, tmp_path):
    (tmp_path / "loop" / "fast").mkdir(parents=True)
    (tmp_path / "loop" / "fast" / "command.log").write_text("power_cp_mw = 3.x\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.find_power(config, {}, tmp_path)


def test_the_pumps_area(tmp_path):
    text = datasheet.area_section(CASES / "datasheet_cp_report.json")
    assert "28983 µm²" in text and "datasheet_cp_report.json" in text and "3022 fF" in text
    missing = tmp_path / "report.json"
    given = datasheet.area_section(missing, 28900.0, "the README's section Layout")
    assert "28900 µm² (given on the command line, from the README's section Layout" in given
    assert "not measured" in datasheet.area_section(missing)
    with pytest.raises(DatasheetError, match="cp-area-source"):
        datasheet.area_section(missing, 28900.0)
    missing.write_text("{not json")
    with pytest.raises(DatasheetError, match="not a signoff report"):
        datasheet.area_section(missing)
    missing.write_text(json.dumps({"figures": {"dilaro_cp.wiring_fF": 3.0}}))
    assert "holds no figure dilaro_cp.area_um2" in datasheet.area_section(missing, 1.5e4, "a run")


def test_plots_have_captions_and_relative_links(tmp_path):
    docs = tmp_path / "docs"
    docs.mkdir()
    for name in ("lock_transient_slow.png", "lock_transient_tt.png", "layout_cp.png"):
        (docs / name).write_bytes(b"png")
    text = datasheet.plots_section(docs, docs / "datasheet.md")
    assert text.index("lock_transient_tt.png") < text.index("lock_transient_slow.png") < text.index("layout_cp.png")
    assert "](lock_transient_slow.png)" in text and "Lock transient at slow" in text
    assert "No plot of the tuning curves" in text and "No plot of the phase noise by source" in text
    (docs / "mystery.png").write_bytes(b"png")
    with pytest.raises(DatasheetError, match="no caption"):
        datasheet.plots_section(docs, docs / "datasheet.md")


# ---- the whole datasheet


def test_the_whole_datasheet(tmp_path):
    text = build(tmp_path)
    first = text.splitlines()[0]
    assert "Generated by dilaro/datasheet.py" in first and "case run of 2026-12-19" in first
    assert "Do not edit this file by hand" in first
    assert table_line(text, "static_phase_error")[3:] == [
        "4.99", "not measured", "3.46", "not measured at slow; pass at tt, fast",
        "extracted (with the loop bench's ideal 30 ps reference edges)", "loop/tt, loop/slow, loop/fast"]
    assert table_line(text, "range_high")[6:8] == ["fail at slow", "schematic"]
    assert table_line(text, "power")[3:7] == ["–", "–", "20", "pass"]
    assert table_line(text, "logic_cases")[3] == "14"
    assert table_line(text, "static_phase_error_mismatch")[3:] == [
        "17.06 (worst of 5 samples, 1.811 to 17.06)", "–", "–", "pass",
        "extracted (with the match bench's ideal 50 ps reference and fb edges)", "match/tt_sample_1 to _5"]
    assert table_line(text, "route_violations")[6:8] == ["not measured", "routed netlist (OpenROAD)"]
    stretch = text[text.index("## Stretch rows"):]
    assert "**acq_bandwidth**" in stretch and "**acq_bandwidth**" not in text[:text.index("## Stretch rows")]
    assert "- jitter is on the pending list: the noise estimate is not built yet" in text
    assert "| cp | 3.9 | loop/fast |" in text and "28983 µm²" in text
    # the five rows added beyond the specification, the pump_current row, the five reference monitor
    # rows and band_hold_temp have no figure in the case's values: not measured
    assert ("Binding rows: 37; passing at every corner they bind: 8; failing at one corner or more: 2; "
            "not measured at one corner or more: 27.") in text
    assert "@@" not in text


def test_the_command_writes_nothing_on_a_garbled_file(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["--values", str(CASES / "datasheet_garbled.csv"), "--runs", str(RUNS), "--out", str(out),
                           "--config", str(CONFIG), "--pending", str(PENDING)])
    assert code == 1 and not out.exists() and "not a number" in capsys.readouterr().err
    code = datasheet.main(["--values", str(VALUES), "--runs", str(tmp_path / "none"), "--out", str(out),
                           "--config", str(CONFIG), "--pending", str(PENDING)])
    assert code == 1 and not out.exists()


def test_a_stale_template_fails(tmp_path):
    template = (ROOT / "docs" / "datasheet.in.md").read_text()
    for old, new in (("| fb_cnt | output (to the logic)", "| fb_count | output (to the logic)"),
                     ("| reg_addr[3:0] | input", "| reg_addr[2:0] | input"),
                     ("| 1 | BAND_SET (reset 8)", "| 1 | BAND_SET (reset 9)"),
                     ("@@PLOTS@@", ""), ("@@AREA@@", "@@AREA@@ @@AREA@@"), ("@@POWER@@", "@@POWER@@ @@WATTS@@")):
        assert old in template
        path = tmp_path / "template.md"
        path.write_text(template.replace(old, new, 1))
        with pytest.raises(DatasheetError):
            build(tmp_path, template_path=path)


def test_a_run_is_named_by_its_folder_in_the_project_not_the_machines_path():
    assert datasheet.shown("/tmp/ci/build/signoff/dilaro/spec") == "build/signoff/dilaro/spec"
    assert datasheet.shown("/tmp/ci/build/signoff/dilaro/spec/values.csv") == "build/signoff/dilaro/spec/values.csv"
    assert datasheet.shown("build/signoff/dilaro/spec") == "build/signoff/dilaro/spec"
    assert datasheet.shown("--out") == "--out"


def test_the_header_names_no_absolute_path(tmp_path):
    runs = tmp_path / "build" / "signoff" / "dilaro" / "spec"
    runs.mkdir(parents=True)
    text = build(tmp_path, runs=runs)
    header = text.splitlines()[0]
    assert str(runs) not in header
    assert "build/signoff/dilaro/spec" in header
