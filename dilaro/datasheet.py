"""The datasheet generator: docs/datasheet.md from signoff's spec/values.csv and the benches' run folders.

    python3 -m dilaro.datasheet --values build/signoff/dilaro/spec/values.csv \\
        --runs build/signoff/dilaro/spec --out docs/datasheet.md [--run-name NAME]

The static text (features, pins, register map) is the template docs/datasheet.in.md; its markers
@@HEADER@@, @@ROWS@@, @@STRETCH@@, @@POWER@@, @@AREA@@ and @@PLOTS@@ (each on a line of its own, each
once) are filled here from:

- the configuration (signoff/dilaro.toml and the files it includes, the locked limits among them):
  the corners, every [[spec]] row with its figure, limits, unit, corners, samples and stretch, and
  the cells (whether dilaro_cp carries an `extracted` key);
- signoff's values.csv (`signoff run` or `signoff sim` writes it under build/signoff/NAME/spec/), of
  which the columns row, where, value and unit are read: one line for each value that a row was judged
  on, `where` being the corner's name, then optionally its conditions (`vdd=1.0`), its sample
  (`sample 3`), or, after a comma, a statistic (`mean of 5 samples`);
- the run folders BENCH/CORNER/ under --runs: the logs that the benches printed at the fast corner
  (BENCH/fast/command.log, and a post script's BENCH/fast/run.log), searched for figures named
  power_<block>_mw;
- the pump's sign-off report (build/signoff/dilaro_cp/report.json, its figure dilaro_cp.area_um2),
  or else a figure given on the command line with where it came from;
- the PNG plots in docs/, each with its caption;
- signoff/pending, whose rows NAME:spec:ROW give the reason of an open row.

Each row's figure at a corner is the worst of its values there (the least margin to its limits, as
signoff takes it; its samples' spread is given beside it); a corner that values.csv has no value for
reads "not measured", never 0 or blank. The row's state (pass, fail, not measured) is this datasheet's
reading of those figures against the row's min and max; the sign-off verdict is signoff's own.

Sources: model.* figures are "model"; loop.* and match.* "extracted" when the configuration's cell
dilaro_cp has an `extracted` key, else "schematic"; logic.* "model" (the logic closed around the model);
flow.* "routed netlist (OpenROAD)". A row of any other bench is an error.

The static pin tables are checked against the top's .subckt line and the logic's port list, and the
register map against the project's page of blocks and ports: a stale template fails. Every input
that is missing, garbled or out of step with the configuration raises DatasheetError, and the
command exits non-zero with the reason; no output is written then.
"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

DRAWN_CELL = "dilaro_cp"
MARKERS = ("HEADER", "ROWS", "STRETCH", "POWER", "AREA", "PLOTS")
VALUE_COLUMNS = ("row", "where", "value", "unit")
LOGS = ("command.log", "run.log")
POWER_LINE = re.compile(r"^\s*power_(\w+?)_mw\s*=\s*(\S+)\s*$", re.M)
POWER_FIGURE = re.compile(r"power_(\w+?)_mw")

# Plots in docs/: a file-name pattern, the caption (with {corner} from the name), and which of the
# kinds the datasheet asks for it is. Each caption says where the plot's figures come from.
PLOTS = (
    (r"vco_tuning_(?P<corner>\w+)\.png", "tuning curves",
     "The oscillator's tuning curves at {corner}: output frequency against the control voltage in the 16 "
     "bands (the oscillator's block runs, schematic; `make tuning CORNER={corner}`, dilaro.vco; the "
     "README's section Layout names the run)."),
    (r"lock_transient_(?P<corner>\w+)\.png", "lock transients",
     "Lock transient at {corner}: the phase error at the PFD's inputs and the control voltage against time "
     "from the preset's release, with the gear change and the 100 ps reference phase step marked (the "
     "whole transistor loop with the drawn pump extracted; `python3 -m dilaro.plots lock` from a loop bench "
     "run at {corner}, which docs/design.md's section Layout names)."),
    (r"model_overlay_(?P<corner>\w+)\.png", "model against transistors",
     "Phase-step response at {corner}: the transistor loop (drawn pump extracted) against the model, the "
     "worst difference giving loop.model_error_pct (`python3 -m dilaro.plots overlay` from a loop bench run "
     "at {corner}, which docs/design.md's section Layout names)."),
    (r"bode_(?P<corner>\w+)\.png", "loop response",
     "The model's closed-loop |T| and open-loop phase in both gears, continuous and sampled, at {corner} "
     "(model, fed with the parameters that the loop bench measured at that corner; "
     "`python3 -m dilaro.plots bode` from a loop bench run, which docs/design.md's section Layout names)."),
    (r"phase_noise(?:_(?P<corner>\w+))?\.png", "phase noise by source",
     "Phase noise by source at {corner}: an estimate from the blocks' device noise (.noise) and the "
     "oscillator's impulse sensitivity function (model), not a simulated spectrum."),
    (r"standby_wake_(?P<corner>\w+)\.png", "standby and wake",
     "Warm standby and wake at {corner}: the phase error per reference cycle, the filter's vc3 and C1 "
     "nodes and the logic's pins through a lock, the warm standby by the standby pin and the wake, with the "
     "relock marked when the run shows one (the whole transistor loop with the drawn pump extracted, the "
     "loop bench's standby deck; `python3 -m dilaro.plots standby` from a loop bench run at {corner}, which "
     "docs/design.md's section Layout names)."),
    (r"layout_cp\.png", "the pump's layout",
     "The charge pump's layout (dilaro_cp), rendered by KLayout from the GDS that layout/dilaro_cp.tcl "
     "builds (`make layout-cp-png`)."),
)
CORNER_ORDER = ("tt", "slow", "fast")
WANTED_PLOTS = ("tuning curves", "lock transients", "phase noise by source", "standby and wake", "the pump's layout")


class DatasheetError(ValueError):
    """An input the datasheet can't be made from: never a blank or a zero in its place."""


class Row(NamedTuple):
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str
    stretch: bool
    corners: tuple
    samples: int
    statistic: str

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        """The least distance inside the limits (negative outside), as signoff takes the worst."""
        return min([value - bar for bar in (self.min,) if bar is not None]
                   + [bar - value for bar in (self.max,) if bar is not None], default=0.0)

    def within(self, value):
        return self.margin(value) >= 0


class Config(NamedTuple):
    name: str
    corners: tuple
    rows: tuple
    cells: dict


class Value(NamedTuple):
    corner: str
    detail: str
    value: float


# ---------------------------------------------------------------------------------------------
# Inputs


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML: {error}") from None


def load_config(path, root="."):
    """The corners, spec rows and cells of a signoff configuration and of every file it includes
    (paths relative to root, as signoff takes them)."""
    path = Path(path)
    root = Path(root)
    corners, rows, cells, seen = [], [], {}, set()

    def visit(file):
        if file.resolve() in seen:
            raise DatasheetError(f"{file}: included twice")
        seen.add(file.resolve())
        data = _read_toml(file)
        includes = data.get("include", [])
        for one in [includes] if isinstance(includes, str) else includes:
            visit(root / one)
        for entry in data.get("corner", []):
            if "name" not in entry:
                raise DatasheetError(f"{file}: a [[corner]] without a name")
            corners.append(entry["name"])
        for entry in data.get("spec", []):
            rows.append(_row(file, entry))
        for entry in data.get("cell", []):
            cells[entry.get("name", "")] = entry

    visit(path)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    if len(set(corners)) != len(corners):
        raise DatasheetError(f"{path}: a corner is named twice: {corners}")
    names = [row.name for row in rows]
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row in the configuration or its includes")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row is named twice")
    for row in rows:
        if unknown := [corner for corner in row.corners if corner not in corners]:
            raise DatasheetError(f"row {row.name}: no corner {unknown} in {path}")
    return Config(path.stem, tuple(corners), tuple(rows), cells)


def _row(file, entry):
    for key in ("name", "figure"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise DatasheetError(f"{file}: a [[spec]] row without its {key}")
    bars = {}
    for key in ("min", "max"):
        bar = entry.get(key)
        if bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float))):
            raise DatasheetError(f"{file}: row {entry['name']}'s {key} is not a number")
        bars[key] = None if bar is None else float(bar)
    return Row(entry["name"], entry["figure"], bars["min"], bars["max"], entry.get("unit", ""),
               entry.get("about", ""), bool(entry.get("stretch", False)), tuple(entry.get("corners", ())),
               int(entry.get("samples", 0)), entry.get("statistic", "worst"))


def bound_corners(config, row):
    """The corners that a row is judged at: its own, else the typical corner for a sampled row,
    else every corner."""
    if row.corners:
        return list(row.corners)
    if row.samples:
        return ["tt"] if "tt" in config.corners else [config.corners[0]]
    return list(config.corners)


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def _split_where(where, corners, what):
    parts = re.fullmatch(r"([^\s,]+)(?:,?\s+(\S.*))?", where.strip())
    if not parts or parts[1] not in corners:
        raise DatasheetError(f"{what}: where {where!r} does not start with a corner of {list(corners)}")
    return parts[1], (parts[2] or "").strip()


def read_values(path, config):
    """values.csv as {row name: [Value]}, checked against the configuration: the header holds the
    columns row, where, value and unit; every line names a known row, starts its where with a known
    corner, gives a finite number and the row's own unit, and no row and where comes twice."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such values file") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines:
        raise DatasheetError(f"{path}: empty; it has no header")
    header = [name.strip() for name in lines[0]]
    if missing := [name for name in VALUE_COLUMNS if name not in header]:
        raise DatasheetError(f"{path}: the header {header} lacks {missing}")
    column = {name: header.index(name) for name in VALUE_COLUMNS}
    rows = {row.name: row for row in config.rows}
    found, seen = {}, set()
    for number, line in enumerate(lines[1:], start=2):
        what = f"{path}, line {number}"
        if len(line) != len(header):
            raise DatasheetError(f"{what}: {len(line)} fields where the header has {len(header)}")
        name = line[column["row"]].strip()
        if name not in rows:
            raise DatasheetError(f"{what}: row {name!r} is in no [[spec]] of the configuration")
        row = rows[name]
        corner, detail = _split_where(line[column["where"]], config.corners, what)
        value = _number(line[column["value"]].strip(), what)
        unit = line[column["unit"]].strip()
        if unit != row.unit:
            raise DatasheetError(f"{what}: unit {unit!r} where row {name} has {row.unit!r}")
        key = (name, line[column["where"]].strip())
        if key in seen:
            raise DatasheetError(f"{what}: row {name} at {key[1]!r} a second time")
        seen.add(key)
        found.setdefault(name, []).append(Value(corner, detail, value))
    return found


def read_pending(path, name):
    """{spec row name: reason} from the pending list's rows NAME:spec:ROW (ROW may hold *)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such pending list") from None
    found = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            found.append((parts[2], reason.strip()))
    return found


def pending_reason(pending, row):
    return "; ".join(reason for pattern, reason in pending if fnmatch.fnmatchcase(row, pattern))


# ---------------------------------------------------------------------------------------------
# Reading the figures


# Rows of the model bench whose figure is read off the oscillator's transistor block runs (its tuning
# tables), not off the loop model; and the jitter, an estimate from .noise and the oscillator's ISF.
SCHEMATIC_MODEL_FIGURES = ("model.fmin_ghz", "model.fmax_ghz", "model.band_overlap_min_pct")
ESTIMATE_FIGURES = ("model.jitter_rms_ps",)
# The static phase error rows' reference: the benches' ideal edges (the PFD takes the ref pin directly, so a
# user's slower edge moves the static phase error; the pin table names the drive)
EDGES = {"loop.static_phase_error_ps": " (with the loop bench's ideal 30 ps reference edges)",
         "match.static_phase_error_ps": " (with the match bench's ideal 50 ps reference and fb edges)"}
# Rows whose figure adds the logic's power (dilaro.logicpower: its gate netlist's simulated activity
# through OpenSTA) to a transistor deck's supply power: the co-simulated logic draws nothing in the deck.
LOGIC_ADDED_FIGURES = ("loop.standby_power_mw",)


def source_of(row, config):
    bench = row.bench
    if row.figure in SCHEMATIC_MODEL_FIGURES:
        return "schematic"
    if row.figure in ESTIMATE_FIGURES:
        return "model (estimate: .noise and ISF)"
    if bench in ("model", "logic"):
        return "model"
    if row.figure in LOGIC_ADDED_FIGURES:
        drawn = "extracted" if "extracted" in config.cells.get(DRAWN_CELL, {}) else "schematic"
        return f"{drawn} + the logic's HOLD power (routed netlist with its extracted wires, OpenSTA)"
    if bench in ("loop", "match", "pump"):
        drawn = "extracted" if "extracted" in config.cells.get(DRAWN_CELL, {}) else "schematic"
        return drawn + EDGES.get(row.figure, "")
    if bench == "bandtemp":
        return "schematic"
    if bench == "refmon":
        return "schematic"
    if bench == "flow":
        return "routed netlist (OpenROAD)"
    raise DatasheetError(f"row {row.name}: no source rule for the bench {bench!r} of its figure {row.figure}")


def fmt(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def corner_figure(row, values):
    """(text, worst) for one corner's values: the worst by margin, with the spread of several."""
    if not values:
        return "not measured", None
    worst = min(values, key=lambda one: row.margin(one.value))
    text = fmt(worst.value)
    if len(values) > 1:
        kind = "samples" if all(one.detail.startswith("sample") for one in values) else "values"
        low, high = min(one.value for one in values), max(one.value for one in values)
        text += f" (worst of {len(values)} {kind}, {fmt(low)} to {fmt(high)})"
    elif worst.detail:
        text += f" ({worst.detail})"
    return text, worst


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"≥ {fmt(row.min)} and ≤ {fmt(row.max)}" if row.min != row.max else f"= {fmt(row.min)}"
    if row.min is not None:
        return f"≥ {fmt(row.min)}"
    if row.max is not None:
        return f"≤ {fmt(row.max)}"
    return "no limit"


class RowReading(NamedTuple):
    cells: dict      # corner -> text
    state: str


def read_row(config, row, values):
    """Each corner's text and the row's state: fail when any bound corner's worst is outside the
    limits, not measured when no bound corner has a value, else pass (naming the corners that have
    none, if any). A value at a corner that the row does not bind is shown and marked so."""
    bound = bound_corners(config, row)
    cells, failed, missing, passed = {}, [], [], []
    for corner in config.corners:
        here = [one for one in values if one.corner == corner]
        text, worst = corner_figure(row, here)
        if corner not in bound:
            cells[corner] = f"{text} (not bound here)" if here else "–"
            continue
        cells[corner] = text
        if worst is None:
            missing.append(corner)
        elif row.min is None and row.max is None:
            passed.append(corner)
        elif row.within(worst.value):
            passed.append(corner)
        else:
            failed.append(corner)
    if failed:
        state = f"fail at {', '.join(failed)}" + (f"; not measured at {', '.join(missing)}" if missing else "")
    elif not passed:
        state = "not measured"
    elif missing:
        state = f"not measured at {', '.join(missing)}; pass at {', '.join(passed)}"
    else:
        state = "pass" if (row.min is not None or row.max is not None) else "measured"
    return RowReading(cells, state)


def _escape(text):
    return str(text).replace("|", r"\|")


def rows_table(config, rows, values, pending, runs):
    corners = list(config.corners)
    lines = ["| row | limit | unit | " + " | ".join(corners) + " | state | source | bench run folder |",
             "|---" * (6 + len(corners)) + "|"]
    notes = []
    for row in rows:
        reading = read_row(config, row, values.get(row.name, []))
        about = f"**{row.name}**: {_escape(row.about)}" if row.about else f"**{row.name}**"
        if row.samples:
            about += f" ({row.samples} fixed-seed mismatch samples" + (
                f", {row.statistic})" if row.statistic != "worst" else ", every sample held)")
        folders = ", ".join(f"{row.bench}/{corner}" + (f"_sample_1 to _{row.samples}" if row.samples else "")
                            for corner in bound_corners(config, row))
        lines.append("| " + " | ".join([about, limit_text(row), row.unit or "–",
                                        *(_escape(reading.cells[corner]) for corner in corners),
                                        reading.state, source_of(row, config), folders]) + " |")
        if reason := pending_reason(pending, row.name):
            notes.append(f"- {row.name} is on the pending list: {reason}")
    text = "\n".join(lines)
    if notes:
        text += "\n\n" + "\n".join(notes)
    return text


def rows_section(config, values, pending, runs):
    rows = [row for row in config.rows if not row.stretch]
    drawn = "extracted" in config.cells.get(DRAWN_CELL, {})
    legend = [
        "",
        "Each corner's figure is the worst of the values that signoff's values.csv holds for the row "
        "there (the least margin to its limits); \"not measured\" means values.csv holds none; \"–\" is a "
        "corner that the row does not bind. The state is read here from those figures against the row's "
        "limits; what is signed off is signoff's verdict alone (its last line: only SIGNOFF PASS).",
        "",
        "Sources: **model**: the sampled loop model fed with block runs that the same bench made at that "
        "corner; **schematic** on the range rows: the oscillator's transistor block runs (its tuning "
        "tables) that the model bench made; **model (estimate: .noise and ISF)**: the jitter, from the "
        "blocks' .noise at their operating points and the oscillator's impulse sensitivity function, "
        "shaped by the model's loop (ngspice has no periodic noise analysis); the logic rows: the "
        "logic's cocotb bench closed around the model; "
        + ("**extracted**: transistor runs that simulate the drawn charge pump's extraction (capacitance "
           "only, parallel fingers joined) with the other blocks' schematics (junction areas and estimated "
           "wire loads); " if drawn else
           "**schematic**: transistor runs of the blocks' schematics (junction areas and estimated wire "
           "loads); ")
        + "**routed netlist (OpenROAD)**: the logic through the kit's stock OpenROAD flow. The bench run "
        f"folders are under {shown(runs)}.",
    ]
    states = [read_row(config, row, values.get(row.name, [])).state for row in rows]
    count = {word: sum(state.startswith(word) for state in states) for word in ("pass", "fail", "not measured")}
    summary = (f"Binding rows: {len(rows)}; passing at every corner they bind: {count['pass']}; failing at one "
               f"corner or more: {count['fail']}; not measured at one corner or more: {count['not measured']}.")
    return summary + "\n\n" + rows_table(config, rows, values, pending, runs) + "\n" + "\n".join(legend)


def stretch_section(config, values, pending, runs):
    rows = [row for row in config.rows if row.stretch]
    if not rows:
        return "The configuration has no stretch row."
    return rows_table(config, rows, values, pending, runs)


def find_power(config, values, runs):
    """[(block, value, where it came from)] of figures power_<block>_mw at the fast corner: from
    rows of values.csv whose figure is so named, and from the lines 'power_<block>_mw = number'
    that the benches printed in BENCH/fast/command.log or BENCH/fast/run.log under runs (a block
    sub-run's own folder below is not the bench's output)."""
    runs = Path(runs)
    found = []
    for row in config.rows:
        quantity = row.figure.partition(".")[2]
        if match := POWER_FIGURE.fullmatch(quantity):
            for one in values.get(row.name, []):
                if one.corner == "fast":
                    found.append((match[1], one.value, f"values.csv, row {row.name}"))
    for log in sorted(path for name in LOGS for path in runs.glob(f"*/fast/{name}")):
        last = {}
        for match in POWER_LINE.finditer(log.read_text(errors="replace")):
            last[match[1]] = _number(match[2], f"{log}: power_{match[1]}_mw")
        for block, value in last.items():
            found.append((block, value, str(log.relative_to(runs).parent)))
    return found


def power_section(config, values, runs):
    found = find_power(config, values, runs)
    total = [row for row in config.rows if row.figure == "loop.power_mw"]
    pointer = f" The whole IP's power is the row {total[0].name} above (loop.power_mw)." if total else ""
    if not found:
        return (f"No bench of this run printed a figure named power_<block>_mw at the fast corner (searched: "
                f"{', '.join(LOGS)} under {shown(runs)}/BENCH/fast/, and values.csv): the power by block is not "
                f"measured.{pointer}")
    lines = ["| block | power at fast (mW) | from |", "|---|---|---|"]
    lines += [f"| {block} | {fmt(value)} | {_escape(where)} |" for block, value, where in found]
    return "\n".join(lines) + "\n\nFigures of transistor runs as the benches printed them." + pointer


def shown(path):
    """A path as the datasheet names it: relative to the project it lies in (from its build/ folder on),
    never the machine's absolute path (a clean clone's temporary folder means nothing elsewhere)."""
    parts = Path(path).parts
    if Path(path).is_absolute() and "build" in parts:
        return str(Path(*parts[parts.index("build"):]))
    return str(path)


def area_section(report, area=None, area_source=None):
    """The pump's area from its sign-off report (figure dilaro_cp.area_um2), else from the command
    line's figure and its stated source; else said plainly."""
    report = Path(report)
    said = []
    if report.exists():
        try:
            figures = json.loads(report.read_text()).get("figures", {})
        except (json.JSONDecodeError, AttributeError) as error:
            raise DatasheetError(f"{report}: not a signoff report: {error}") from None
        if f"{DRAWN_CELL}.area_um2" in figures:
            value = _number(figures[f"{DRAWN_CELL}.area_um2"], f"{report}: {DRAWN_CELL}.area_um2")
            text = (f"{DRAWN_CELL}: {fmt(value)} µm² (the drawn layout's outline: figure "
                    f"{DRAWN_CELL}.area_um2 of signoff's report, {shown(report)})")
            if f"{DRAWN_CELL}.wiring_fF" in figures:
                wiring = _number(figures[f"{DRAWN_CELL}.wiring_fF"], f"{report}: {DRAWN_CELL}.wiring_fF")
                text += f"; its capacitance-only extraction holds {fmt(wiring)} fF of wiring ({DRAWN_CELL}.wiring_fF)"
            return text + "."
        said.append(f"{report} holds no figure {DRAWN_CELL}.area_um2")
    else:
        said.append(f"there is no {report}")
    if area is not None:
        if not area_source:
            raise DatasheetError("--cp-area-um2 needs --cp-area-source: where the figure comes from")
        return f"{DRAWN_CELL}: {fmt(area)} µm² (given on the command line, from {area_source}; {said[0]})."
    return f"{DRAWN_CELL}: the area is not measured: {said[0]}, and no figure was given on the command line."


def plots_section(docs, out):
    docs, out = Path(docs), Path(out)
    if not docs.is_dir():
        raise DatasheetError(f"{docs}: no such folder of plots")
    chosen = []
    for png in docs.glob("*.png"):
        for rank, (pattern, kind, caption) in enumerate(PLOTS):
            if match := re.fullmatch(pattern, png.name):
                corner = match.groupdict().get("corner") or "tt"
                order = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
                chosen.append(((rank, order, png.name), png, kind, caption.format(corner=corner)))
                break
        else:
            raise DatasheetError(f"{png}: a plot with no caption in dilaro/datasheet.py (PLOTS)")
    lines, kinds = [], set()
    for _, png, kind, caption in sorted(chosen):
        link = os.path.relpath(png, out.parent).replace(os.sep, "/")
        lines.append(f"![{kind}]({link})\n\n*{caption}*\n")
        kinds.add(kind)
    for kind in WANTED_PLOTS:
        if kind not in kinds:
            lines.append(f"No plot of the {kind} in {docs}/ yet.\n")
    return "\n".join(lines).rstrip()


# ---------------------------------------------------------------------------------------------
# The template's static tables, against the sources they describe


def _table_after(text, heading):
    """The data rows of the first Markdown table after the line that holds heading."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if heading in line), None)
    if start is None:
        raise DatasheetError(f"no line with {heading!r}")
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line.strip())
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"no table after {heading!r}")
    return table[2:]


def _pins(table):
    return sorted(name.strip().replace(" ", "") for line in table
                  for name in line.strip("|").split("|")[0].split(","))


def check_pins(template, netlist, rtl):
    """The template's pin tables name the top subcircuit's ports and the logic's ports, widths too."""
    text = Path(netlist).read_text()
    subckt = re.search(r"^\.subckt\s+dilaro_pll\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not subckt:
        raise DatasheetError(f"{netlist}: no .subckt dilaro_pll")
    ports = sorted(subckt[1].replace("\n+", " ").split())
    listed = _pins(_table_after(template, "(dilaro_pll"))
    if listed != ports:
        raise DatasheetError(f"the template's top pins {listed} are not {netlist}'s ports {ports}")
    text = Path(rtl).read_text()
    module = re.search(r"\bmodule\s+dilaro_ctrl\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not module:
        raise DatasheetError(f"{rtl}: no module dilaro_ctrl")
    body = re.sub(r"//.*", "", module[1])
    ports = sorted(name + re.sub(r"\s", "", width or "")
                   for width, name in re.findall(r"\b(?:input|output|inout)\s+(?:logic|wire|reg)?\s*(\[[^\]]*\])?\s*(\w+)", body))
    listed = _pins(_table_after(template, "(dilaro_ctrl"))
    if listed != ports:
        raise DatasheetError(f"the template's logic pins {listed} are not {rtl}'s ports {ports}")


def check_registers(template, blocks):
    mine = _table_after(template, "## Register map")
    theirs = _table_after(Path(blocks).read_text(), "Registers (")
    if mine != theirs:
        raise DatasheetError(f"the template's register map differs from {blocks}'s: "
                             f"{sorted(set(mine) ^ set(theirs))[:2]}")


def fill(template, parts):
    for marker in MARKERS:
        if template.count(f"@@{marker}@@") != 1:
            raise DatasheetError(f"the template holds @@{marker}@@ {template.count(f'@@{marker}@@')} times, not once")
    if stray := set(re.findall(r"@@(\w+)@@", template)) - set(MARKERS):
        raise DatasheetError(f"the template holds unknown markers {sorted(stray)}")
    for marker in MARKERS:
        template = template.replace(f"@@{marker}@@", parts[marker])
    return template


# ---------------------------------------------------------------------------------------------


def build(values_path, runs, out, run_name=None, config_path="signoff/dilaro.toml",
          template_path="docs/datasheet.in.md", docs="docs", pending_path="signoff/pending",
          cp_report="build/signoff/dilaro_cp/report.json", cp_area=None, cp_area_source=None,
          netlist="circuits/dilaro_pll.sp", rtl="rtl/dilaro_ctrl.sv", blocks="docs/blocks.md", root=".",
          command=None):
    """The datasheet's text; command is the command line that made it, for its first lines."""
    runs = Path(runs)
    if not runs.is_dir():
        raise DatasheetError(f"{runs}: no such folder of bench runs")
    config = load_config(config_path, root)
    values = read_values(values_path, config)
    pending = read_pending(pending_path, config.name)
    try:
        template = Path(template_path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{template_path}: no such template") from None
    check_pins(template, netlist, rtl)
    check_registers(template, blocks)
    if run_name is None:
        date = datetime.date.fromtimestamp(Path(values_path).stat().st_mtime).isoformat()
        run_name = f"{shown(runs)} of {date}"
    header = (f"> Generated by dilaro/datasheet.py (template docs/datasheet.in.md) from the run {run_name}: "
              f"signoff's {shown(values_path)} and the bench run folders under {shown(runs)}. Do not edit this file "
              f"by hand: regenerate it with `{command or f'python3 -m dilaro.datasheet --values {shown(values_path)} --runs {shown(runs)} --out {out}'}`.")
    parts = {
        "HEADER": header,
        "ROWS": rows_section(config, values, pending, runs),
        "STRETCH": stretch_section(config, values, pending, runs),
        "POWER": power_section(config, values, runs),
        "AREA": area_section(cp_report, cp_area, cp_area_source),
        "PLOTS": plots_section(docs, out),
    }
    return fill(template, parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilaro.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("--values", required=True, help="signoff's spec/values.csv")
    parser.add_argument("--runs", required=True, help="signoff's spec/ folder of BENCH/CORNER run folders")
    parser.add_argument("--out", required=True, help="the datasheet to write (docs/datasheet.md)")
    parser.add_argument("--run-name", help="the run's name, folder and date, for the datasheet's first lines")
    parser.add_argument("--config", default="signoff/dilaro.toml")
    parser.add_argument("--template", default="docs/datasheet.in.md")
    parser.add_argument("--docs", default="docs", help="the folder of PNG plots")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--cp-report", default="build/signoff/dilaro_cp/report.json",
                        help="the pump's signoff report, for its area")
    parser.add_argument("--cp-area-um2", type=float, help="the pump's area, when its report lacks it")
    parser.add_argument("--cp-area-source", help="where --cp-area-um2 comes from (a run, a document)")
    args = parser.parse_args(argv)
    try:
        text = build(args.values, args.runs, args.out, args.run_name, args.config, args.template, args.docs,
                     args.pending, args.cp_report, args.cp_area_um2, args.cp_area_source,
                     command=shlex.join(["python3", "-m", "dilaro.datasheet",
                                         *(shown(a) for a in (sys.argv[1:] if argv is None else argv))]))
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
