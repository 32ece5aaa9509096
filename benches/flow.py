"""Flow bench `flow`: the logic dilaro_ctrl through the kit's stock OpenROAD flow, read at two corners.

A command bench of signoff with no_corners (the flow reads its own slow and fast Liberty corners).
Run by hand: `python3 benches/flow.py` (or `make flow`).

What it does, in order:
1. the stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform sky130hd) on rtl/*.sv (top
   dilaro_ctrl) with the project's configuration flow/config.mk and SDC flow/constraint.sdc, from
   synthesis to the routed, filled layout. Every output goes to this run's folder ($SIGNOFF_DIR, else
   build/flow): the flow's WORK_HOME is <folder>/orfs and make runs there, so $FLOW_HOME is only read.
   The folder's orfs/ is emptied first (no result of an earlier run is used).
2. route_violations: the detailed router's final violation count, the last "Number of violations"
   of the route log (5_2_route.log) after its "Complete detail routing", checked against the count
   of violations in its DRC report (5_route_drc.rpt, empty when there are none).
3. for each corner, slow then fast, a fresh openroad process (flow/report_corner.tcl) loads the
   routed database (6_final.odb) with that corner's Liberty, extracts parasitics with OpenRCX (the
   platform's rules), reads the SDC with the tree built, clocks propagated, and reports the worst
   setup and hold slack (every path group, with the SDC's 5 % derate), the design's area and
   utilisation and its cells.
4. the logic bench's cocotb cases on the routed netlist (6_final.v, the flow's final Verilog) with
   the kit's functional cell models: benches/logic.py --netlist, with its own block runs at tt for
   the model it closes the logic around (the header and cells built as by hand, from
   signoff/dilaro.toml's [[cell]] entries), in <folder>/gl. gl_cases and gl_failures are figures (how
   many pass is not a gate of this bench).

5. the logic's power in the warm standby (HOLD) on the routed netlist: benches/logic/tb_hold.sv on
   6_final.v for HOLD's activity, OpenSTA with the fast corner's Liberty and the SPEF of step 3
   (dilaro.logicpower): hold_power_fast_mw, a figure judged by no row, beside the loop bench's
   standby_power_logic_mw (the synthesised netlist's, before placement, which the standby row counts).

Prints (figures): route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
hold_slack_fast_ns, cell_count (every cell but fill, tap and decap), area_um2 and utilization_pct
(OpenROAD's design area: the cells' area, and its share of the core), hold_power_fast_mw, gl_cases,
gl_failures.
A missing or unreadable report, a flow that stops, a corner run that fails or a figure that can't be
read ends the bench with a non-zero exit, and that figure is not printed.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dilaro import logicpower  # noqa: E402
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
REPORT_TCL = FLOW_DIR / "report_corner.tcl"
PLATFORM, DESIGN, VARIANT = "sky130hd", "dilaro_ctrl", "base"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
# The kit's nearest views to the specification's corners (flow/config.mk says why these).
CORNER_LIBS = {"slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
               # the loop bench's tt reading of the routed netlist's standby power (this bench reads
               # slow and fast only)
               "tt": LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"}
CORES = 1            # the flow's threads (NUM_CORES) and openroad's: signoff gives the bench one core


class BenchError(RuntimeError):
    """The bench could not run or read a figure: that figure is not printed."""


# ---- readers of the flow's and openroad's reports (tests/test_flow.py) ----

_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_COMPLETE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.?\s*$")
_START = re.compile(r"^\[INFO DRT-0194\] Start detail routing\.?\s*$")


def route_violations(log_text):
    """The detailed router's final violation count: the last "Number of violations = N" line ahead of
    "Complete detail routing" in the route log's last detailed-routing pass. The flow routes again when
    its antenna repair has inserted diodes after the first pass ("Start detail routing" again, its own
    counts and "Complete detail routing"): the last pass's count is the layout's. A log without a count
    and a completed pass, a count after "Complete detail routing" with no new pass started, a last pass
    that did not complete, or a count line that does not parse raises BenchError."""
    last = None
    complete = False
    for line in log_text.splitlines():
        line = line.rstrip()
        if "Number of violations" in line:
            match = _VIOLATIONS.match(line)
            if not match:
                raise BenchError(f"route log: unparsed violation count line {line!r}")
            if complete:
                raise BenchError("route log: a violation count after 'Complete detail routing'")
            last = int(match.group(1))
        elif _COMPLETE.match(line):
            complete = True
        elif _START.match(line) and complete:
            # a further pass (after the antenna repair): its counts replace the last pass's
            complete = False
            last = None
    if last is None:
        raise BenchError("route log: no 'Number of violations' line (the detailed router did not run)")
    if not complete:
        raise BenchError("route log: no 'Complete detail routing' (the detailed router did not finish)")
    return last


def drc_report_count(text):
    """Violations listed in the detailed router's DRC report (5_route_drc.rpt): one "violation type:"
    line each; an empty report lists none. Text that is neither raises BenchError."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.lstrip().startswith("violation type:"):
            count += 1
        elif count == 0:
            raise BenchError(f"DRC report: unparsed line ahead of any violation {line.strip()!r}")
    return count


_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.\s*$")
_VALUE = re.compile(r"^dilaro_flow (\w+) = (\S+)\s*$")


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    # OpenSTA prints about 1e30 (INF) where no path is constrained: that is no slack
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise BenchError(f"{what}: {text} (no constrained path)")
    return value


def corner_figures(text, corner):
    """Figures of one corner run of flow/report_corner.tcl from its output: setup and hold slack (ns),
    area (um2), utilisation (%), cells. Each must appear exactly once; the run must name this corner
    and have reached its end ("dilaro_flow done = 1")."""
    worst = {"max": [], "min": []}
    area = []
    values = {}
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("worst slack"):
            match = _WORST.match(line)
            if not match:
                raise BenchError(f"{corner}: unparsed line {line!r}")
            worst[match.group(1)].append(_finite(match.group(2), f"{corner} worst slack {match.group(1)}"))
        elif line.startswith("Design area"):
            match = _AREA.match(line)
            if not match:
                raise BenchError(f"{corner}: unparsed line {line!r}")
            area.append((float(match.group(1)), float(match.group(2))))
        elif line.startswith("dilaro_flow "):
            match = _VALUE.match(line)
            if not match:
                raise BenchError(f"{corner}: unparsed line {line!r}")
            if match.group(1) in values:
                raise BenchError(f"{corner}: {match.group(1)} printed twice")
            values[match.group(1)] = match.group(2)
    if values.get("corner") != corner:
        raise BenchError(f"{corner}: the run names corner {values.get('corner')!r}")
    if values.get("done") != "1":
        raise BenchError(f"{corner}: the corner run did not reach its end")
    for side, name in (("max", "setup"), ("min", "hold")):
        if len(worst[side]) != 1:
            raise BenchError(f"{corner}: {len(worst[side])} 'worst slack {side}' lines (one expected)")
    if len(area) != 1:
        raise BenchError(f"{corner}: {len(area)} 'Design area' lines (one expected)")
    try:
        cells = int(values["cell_count"])
    except (KeyError, ValueError):
        raise BenchError(f"{corner}: no cell count") from None
    return {"setup_ns": worst["max"][0], "hold_ns": worst["min"][0], "area_um2": area[0][0],
            "utilization_pct": area[0][1], "cell_count": cells}


_GL = re.compile(r"^(cases|failures) = (\d+)\s*$")


def gl_counts(text):
    """(cases, failures) from the logic bench's output (benches/logic.py --netlist): its lines
    "cases = N" and "failures = M", each exactly once."""
    found = {}
    for line in text.splitlines():
        match = _GL.match(line.rstrip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"logic bench output: {match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    if set(found) != {"cases", "failures"}:
        raise BenchError("logic bench output: no 'cases = N' and 'failures = M' lines")
    if found["failures"] > found["cases"]:
        raise BenchError("logic bench output: more failures than cases")
    return found["cases"], found["failures"]


# ---- running ----

def _tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found on PATH")
    return path


def _follow_stages(log_dir, stop, start):
    """Print each stage of the flow as its log appears (progress)."""
    seen = set()
    while not stop.is_set():
        time.sleep(2.0)
        if not log_dir.is_dir():
            continue
        for log in sorted(log_dir.glob("*.log")):
            stage = log.name.split(".")[0]
            if stage not in seen:
                seen.add(stage)
                print(f"  flow: {stage} ({time.monotonic() - start:.0f} s)", flush=True)


def run_flow(work):
    """The stock flow in work/ (WORK_HOME); returns the results, logs and reports folders."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({flow_home!r}) holds no OpenROAD-flow-scripts Makefile")
    for tool in ("make", "openroad", "yosys"):
        _tool(tool)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    sub = Path(PLATFORM) / DESIGN / VARIANT
    results, logs, reports = work / "results" / sub, work / "logs" / sub, work / "reports" / sub
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={CORES}", "OPENROAD_EXE=" + _tool("openroad"), "YOSYS_EXE=" + _tool("yosys")]
    start = time.monotonic()
    stop = threading.Event()
    follower = threading.Thread(target=_follow_stages, args=(logs, stop, start), daemon=True)
    follower.start()
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
        finally:
            stop.set()
            follower.join(timeout=5)
    print(f"  flow: make ended with exit code {done.returncode} after {time.monotonic() - start:.0f} s "
          f"(log {work / 'flow.log'})", flush=True)
    return done.returncode, results, logs, reports


def read_route(logs, reports):
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise BenchError(f"route log {log} not found (the flow did not reach detailed routing)")
    count = route_violations(log.read_text(errors="replace"))
    rpt = reports / "5_route_drc.rpt"
    if not rpt.is_file():
        raise BenchError(f"DRC report {rpt} not found")
    listed = drc_report_count(rpt.read_text(errors="replace"))
    if listed != count:
        raise BenchError(f"the route log's final count ({count}) and its DRC report ({listed}) differ")
    return count


def run_corner(corner, odb, out):
    lib = CORNER_LIBS[corner]
    rules = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / PLATFORM / "rcx_patterns.rules"
    for path in (lib, rules, odb, SDC, REPORT_TCL):
        if not path.is_file():
            raise BenchError(f"{corner}: {path} not found")
    folder = out / f"sta_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, DILARO_ODB=str(odb), DILARO_CORNER=corner, DILARO_LIB=str(lib),
               DILARO_SDC=str(SDC), DILARO_RCX_RULES=str(rules), DILARO_OUT=str(folder))
    command = [_tool("openroad"), "-no_init", "-threads", str(CORES), "-exit", str(REPORT_TCL)]
    with open(folder / "report.log", "w") as log:
        done = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "report.log").read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{corner}: openroad exited {done.returncode} (log {folder / 'report.log'}):\n{tail}")
    return corner_figures(text, corner)


def run_gl(netlist, out):
    folder = out / "gl"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "logic.py"), "--netlist", str(netlist), "--out", str(folder)]
    # The logic bench runs as by hand: this bench holds no cell, so signoff's $SIGNOFF_HEADER and
    # $SIGNOFF_NETLIST hold none of the blocks that its block runs simulate. Without any SIGNOFF_*
    # variable dilaro.spice builds the tt header and the cells from signoff/dilaro.toml's [[cell]]
    # entries itself (a drawn block's extraction, as signoff would give it), in <folder>/gl.
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    lines = []
    with subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as proc:
        for line in proc.stdout:
            lines.append(line)
            # echoed for progress, with its "name = value" lines turned to "name: value" so that
            # only this bench's own figures read as figures
            print("  gl: " + line.rstrip().replace(" = ", ": "), flush=True)
        proc.wait()
    text = "".join(lines)
    (folder / "bench.log").write_text(text)
    if proc.returncode != 0:
        raise BenchError(f"the logic bench on the routed netlist exited {proc.returncode} (log {folder / 'bench.log'})")
    return gl_counts(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and corner != "tt":
        raise BenchError(f"SIGNOFF_CORNER is {corner!r}: this bench reads its own corners (no_corners)")
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    print(f"flow bench: the stock flow ($FLOW_HOME, {PLATFORM}) on {DESIGN} in {out / 'orfs'}", flush=True)
    code, results, logs, reports = run_flow(out / "orfs")
    errors = []
    # the router's count stands on its own reports, printed even when a later stage stopped
    try:
        violations = read_route(logs, reports)
        print(f"route_violations = {violations}", flush=True)
    except BenchError as error:
        errors.append(str(error))
    if code != 0:
        raise BenchError("; ".join(errors + [f"the flow stopped (make exit {code}); see {out / 'orfs' / 'flow.log'}"]))
    odb = results / "6_final.odb"
    figures = {}
    for name in ("slow", "fast"):
        try:
            figures[name] = run_corner(name, odb, out)
        except BenchError as error:
            errors.append(str(error))
            continue
        print(f"  {name}: read from the routed layout's OpenRCX extraction ({out / f'sta_{name}'})", flush=True)
        print(f"setup_slack_{name}_ns = {figures[name]['setup_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {figures[name]['hold_ns']:.4f}", flush=True)
    if figures:
        first = figures.get("slow") or figures.get("fast")
        same = all(f["cell_count"] == first["cell_count"] and f["area_um2"] == first["area_um2"]
                   for f in figures.values())
        if not same:
            errors.append("the corner runs read different cell counts or areas from one database")
        else:
            print(f"cell_count = {first['cell_count']}")
            print(f"area_um2 = {first['area_um2']:.0f}")
            print(f"utilization_pct = {first['utilization_pct']:.0f}", flush=True)
    # the logic's power in the warm standby (HOLD) on the routed netlist: its activity from the HOLD
    # bench on 6_final.v, its wires from the fast corner's OpenRCX extraction, the fast corner's Liberty
    # (dilaro.logicpower); a figure beside the loop bench's standby_power_logic_mw (the synthesised
    # netlist's, before placement), judged by no row
    if "fast" in figures:
        try:
            vcd = logicpower.hold_vcd(results / "6_final.v", out / "hold_power")
            groups = logicpower.sta_power(results / "6_final.v", vcd, CORNER_LIBS["fast"], out / "hold_power",
                                          spef=out / "sta_fast" / "6_final_fast.spef")
            print(f"hold_power_fast_mw = {groups['Total']['total'] * 1e3:.4f}", flush=True)
        except logicpower.PowerError as error:
            errors.append(f"the routed netlist's HOLD power: {error}")
    print("flow bench: the logic bench's cases on the routed netlist (6_final.v)", flush=True)
    try:
        cases, failures = run_gl(results / "6_final.v", out)
        print(f"gl_cases = {cases}")
        print(f"gl_failures = {failures}", flush=True)
    except BenchError as error:
        errors.append(str(error))
    print(f"flow bench took {time.monotonic() - start:.0f} s")
    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
