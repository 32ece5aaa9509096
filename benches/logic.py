"""Logic bench `logic`: the calibration logic (rtl/*.sv, top dilaro_ctrl) closed around the loop model.

A command bench of signoff with no_corners (the logic is judged at no analog corner; the model it
closes around is fed from the typical corner's block runs). Run by hand: `python3 benches/logic.py`.

What it does, in order:
1. block runs at tt through dilaro.blocks.measure() in this run's own folder ($SIGNOFF_DIR, else
   build/runs/logic): the model's parameter dictionary (every key the loop needs: the divider's
   latency, informational, is not run) from this run's ngspice runs, written to model_params.json in
   that folder; the cocotb cases read it from there ($DILARO_LOGIC_PARAMS). No parameter file that
   another bench or an earlier run wrote is used (the file is removed before the block runs). The
   oscillator's tables as the model bench runs them (search = N = 25 and 26): the whole table in the
   bands that the band search tries or picks for those N at tt's vpreset (where the cases' searches
   go and their loops lock), every other band at the control window's two ends (0.35 and 1.35 V),
   which the cases that move the reference or scale the tables read only at vpreset, straight between
   the ends. One ngspice run at a time (--parallel for a run by hand).
2. the cocotb cases of benches/logic/test_ctrl.py on Icarus (cocotb_tools.runner, timescale
   1ps/1ps, sources rtl/*.sv, top dilaro_ctrl, fixed seed), in that folder (sim_build/, sim.log).
3. reads the results file that cocotb wrote (results.xml; benches/logic/junit.py) and prints each
   case's name with PASS or FAIL, then
       cases    = the cases run (every <testcase> of the results file)
       failures = the cases that failed (an assertion, an error in the case, or a skip)
   A failing case is a figure (failures > 0). The bench exits non-zero, with no figures, when the
   block runs or the simulation can't run (a missing tool, a build error, a crashed simulator), when
   the results file is missing or unreadable, or when it holds fewer cases than the module defines.

Option --netlist FILE: the same cases on a gate netlist of dilaro_ctrl in place of rtl/*.sv (the flow's
routed netlist, 6_final.v, for the flow bench), with the kit's functional cell models
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog: primitives.v and sky130_fd_sc_hd.v, FUNCTIONAL,
flops delayed 50 ps by UNIT_DELAY, as rtl/rtl.mk's rtl-gl target compiles them). Without it the bench
runs the RTL, as it always has.
"""

import argparse
import ast
import json
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(LOGIC))

import junit  # noqa: E402

TEST_MODULE = "test_ctrl"
TOP = "dilaro_ctrl"
SEED = 20250101        # cocotb's random seed: fixed (the cases draw nothing at random)
CORES = 1              # ngspice runs at once in the block runs (signoff runs the benches side by side)
FREF = 156.25e6        # the reference (Hz): the band search's targets are N * FREF, N = 25 and 26


class BenchError(RuntimeError):
    """The bench could not run: no figures."""


def defined_cases(path=LOGIC / f"{TEST_MODULE}.py"):
    """Names of the functions of the cocotb module decorated with @cocotb.test()."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)):
            for dec in node.decorator_list:
                target = dec.func if isinstance(dec, ast.Call) else dec
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    return names


def _follow(log, stop):
    """Echo cocotb's per-case lines from the simulation log while it runs (progress)."""
    pos = 0
    while not stop.is_set():
        time.sleep(1.0)
        if not log.exists():
            continue
        with open(log, errors="replace") as handle:
            handle.seek(pos)
            text = handle.read()
            pos = handle.tell()
        for line in text.splitlines():
            if "cocotb.regression" in line and any(w in line for w in (" running ", " passed", " failed")):
                print("  " + line.split("cocotb.regression", 1)[1].strip(), flush=True)


def gate_sources(netlist):
    """(sources, defines) of a gate netlist of dilaro_ctrl with the kit's functional cell models."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"gate netlist {netlist} not found")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in cells:
        if not path.is_file():
            raise BenchError(f"the kit's cell model {path} not found")
    return [netlist.resolve()] + cells, {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.05"}


def run_cases(params_file, folder, netlist=None):
    """Build the logic (rtl/*.sv, or the gate netlist with the kit's cell models) and run the cocotb
    cases with the parameters in params_file; returns (cases, failures, rows) from the results file."""
    from cocotb_tools.runner import get_runner
    if netlist is None:
        sources, defines = sorted(ROOT.glob("rtl/*.sv")), {}
    else:
        sources, defines = gate_sources(netlist)
    if not sources:
        raise BenchError("no rtl/*.sv sources")
    folder = Path(folder)
    build = folder / "sim_build"
    results = folder / "results.xml"
    log = folder / "sim.log"
    for old in (results, log):
        if old.exists():
            old.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log", defines=defines)
    except (RuntimeError, OSError) as error:
        raise BenchError(f"the logic did not build with Icarus ({error}); see {folder / 'build.log'}") from None
    stop = threading.Event()
    follower = threading.Thread(target=_follow, args=(log, stop), daemon=True)
    follower.start()
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=SEED, timescale=("1ps", "1ps"), log_file=log,
                    extra_env={"DILARO_LOGIC_PARAMS": str(Path(params_file).resolve())})
    except SystemExit as error:
        raise BenchError(f"the simulation failed (exit {error.code}); see {log}") from None
    except (RuntimeError, OSError) as error:
        raise BenchError(f"the simulation could not run ({error}); see {log}") from None
    finally:
        stop.set()
        follower.join(timeout=5)
    return judge(results, defined_cases())


def judge(results, names):
    """(cases, failures, rows) of the results file, which must hold every case of names."""
    try:
        cases, failures, rows = junit.read(results)
    except junit.ResultsError as error:
        raise BenchError(str(error)) from None
    missing = sorted(set(names) - {name for name, _, _ in rows})
    if cases < len(names) or missing:
        raise BenchError(f"the results file holds {cases} cases; {TEST_MODULE} defines {len(names)}"
                         + (f" (missing: {', '.join(missing)})" if missing else ""))
    return cases, failures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/logic)")
    parser.add_argument("--parallel", type=int, default=CORES,
                        help="ngspice runs at once in the block runs (default 1)")
    parser.add_argument("--netlist", default=None,
                        help="run the cases on this gate netlist of dilaro_ctrl with the kit's functional cell "
                             "models (default: the RTL, rtl/*.sv)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and corner != "tt":
        raise BenchError(f"SIGNOFF_CORNER is {corner!r}: this bench's block runs are at tt (no_corners)")
    from dilaro import blocks, model
    print(f"logic bench: block runs at tt in {folder / 'blocks'} ({args.parallel} in parallel)", flush=True)
    params_file = folder / "model_params.json"
    if params_file.exists():
        params_file.unlink()
    try:
        raw = blocks.measure(folder / "blocks", "tt", args.parallel, only=blocks.MODEL_KEYS,
                             search=[n * FREF for n in (25, 26)])
        params_file.write_text(json.dumps(raw, indent=1, default=float) + "\n")
        model.load_params(params_file)
    except Exception as error:  # any failure of the block runs leaves the bench without parameters
        raise BenchError(f"the block runs at tt failed: {type(error).__name__}: {error}") from None
    t_blocks = time.monotonic() - start
    print(f"logic bench: block runs took {t_blocks:.0f} s; parameters in {params_file}", flush=True)
    print(f"logic bench: cocotb cases of benches/logic/{TEST_MODULE}.py on Icarus, log {folder / 'sim.log'}",
          flush=True)
    if args.netlist is not None:
        print(f"logic bench: on the gate netlist {Path(args.netlist).resolve()} with the kit's functional "
              f"cell models", flush=True)
    cases, failures, rows = run_cases(params_file, folder, netlist=args.netlist)
    for name, verdict, why in rows:
        print(f"  {verdict.upper():4s} {name}" + (f"  ({why.splitlines()[0][:160]})" if why else ""))
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"logic bench took {time.monotonic() - start:.0f} s (block runs {t_blocks:.0f} s)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
