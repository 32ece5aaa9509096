"""The logic's power in the warm standby (HOLD), from its gate netlist and its simulated activity.

What the loop bench adds to the transistor deck's standby supply power (loop.standby_power_mw): the logic
(dilaro_ctrl) is a co-simulation there and draws no current of its own. The figure is made in three
steps, in a run folder of its own:
1. benches/logic/tb_hold.sv on a gate netlist of dilaro_ctrl (rtl/rtl.mk's rtl-synth output,
   build/rtl/dilaro_ctrl_synth.v, unless another is given) with the kit's functional cell models
   (Icarus, as rtl-gl compiles them): the loop locked with band_force, then the standby pin, and a VCD of
   every net over HOLD_CYCLES cycles of HOLD (the bench fails unless HOLD's pins hold at both ends);
2. OpenSTA (sta) with the kit's Liberty nearest the corner (LIBERTY below): the netlist, clk_logic's
   clock, the output loads of flow/constraint.sdc, the Liberty's default wire-load model, and the VCD's
   activity (read_vcd), then report_power;
3. parse_report(): the report's groups (Sequential, Combinational, Clock, Total: internal, switching,
   leakage, total, W).
It is an estimate from the synthesised netlist, before placement: wires by the wire-load model, no clock
tree (the flow's routed netlist has one; its figure is the flow bench's, not this). The Liberty views
are the kit's nearest to the corners, not the corners themselves: tt 1.80 V 25 C for tt (1.80 V 27 C);
ss 1.60 V 100 C for slow (1.71 V 105 C: a lower supply, so an underestimate there); ff 1.95 V -40 C for
fast (1.89 V -40 C: a higher supply, so an overestimate, about (1.95 / 1.89)^2 = 1.06 of the dynamic
part). Anything that can't run or can't be read raises PowerError: never a zero.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "benches" / "logic" / "tb_hold.sv"
NETLIST = ROOT / "build" / "rtl" / "dilaro_ctrl_synth.v"
LIBERTY = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
           "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
GROUPS = ("Sequential", "Combinational", "Clock", "Total")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(RuntimeError):
    """The logic's standby power could not be made or read: never a figure."""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def parse_report(text):
    """report_power's groups as {group: {"internal", "switching", "leakage", "total"}} in W, and the
    count of pin activities that read_vcd annotated ("annotated"). Raises PowerError when a group's
    line is missing or not four numbers, when no activity was annotated (the VCD was not read: the
    figure would be the tool's default activities, not HOLD's), or when the Total line is not the
    sum of the groups within 1 % (a line of another report)."""
    m = re.search(r"Annotated\s+(\d+)\s+pin activities", text)
    if not m or int(m.group(1)) == 0:
        raise PowerError("report_power: no pin activity annotated from the VCD (read_vcd's count missing or 0)")
    out = {"annotated": int(m.group(1))}
    for group in GROUPS:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{group}\s", line)]
        if len(lines) != 1:
            raise PowerError(f"report_power: {len(lines)} lines for the group {group}, not one")
        fields = lines[0].split()[1:]
        if len(fields) < 4 or not all(re.fullmatch(NUMBER, f) for f in fields[:4]):
            raise PowerError(f"report_power: the {group} line is not four numbers: {lines[0].strip()!r}")
        out[group] = dict(zip(("internal", "switching", "leakage", "total"), map(float, fields[:4])))
    parts = sum(out[g]["total"] for g in GROUPS[:-1])
    total = out["Total"]["total"]
    if total <= 0 or abs(parts - total) > 0.01 * total:
        # the report also holds Macro and Pad groups, 0 for this block; a total off the sum means a
        # group this reader does not know, or a garbled line
        raise PowerError(f"report_power: Total {total:g} W is not the sum of its groups ({parts:g} W)")
    return out


def _run(cmd, folder, log_name):
    try:
        done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=None)
    except FileNotFoundError as error:
        raise PowerError(f"{cmd[0]}: not found ({error})") from None
    (Path(folder) / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"{cmd[0]} failed (exit {done.returncode}); see {Path(folder) / log_name}")
    return done.stdout + done.stderr


def _check_files(items):
    for path, what in items:
        if not Path(path).is_file():
            raise PowerError(f"missing {what}: {path}")


def hold_vcd(netlist, folder):
    """benches/logic/tb_hold.sv on the gate netlist (Icarus, the kit's functional cell models): the VCD
    of HOLD_CYCLES cycles of HOLD, in folder; its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit() / "verilog"
    _check_files(((netlist, "the gate netlist (make rtl-synth, or the flow's 6_final.v)"), (TB, "the HOLD bench"),
                  (models / "primitives.v", "the kit's primitives"), (models / "sky130_fd_sc_hd.v", "the kit's cell models")))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PowerError(f"{tool}: not on PATH")
    _run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-s", "tb_hold",
          "-o", "tb_hold.vvp", str(TB), str(Path(netlist).resolve()), str(models / "primitives.v"),
          str(models / "sky130_fd_sc_hd.v")], folder, "iverilog.log")
    out = _run(["vvp", "-n", "tb_hold.vvp", "+vcd=hold.vcd"], folder, "tb_hold.log")
    if not re.search(r"tb_hold: \d+ cycles of HOLD dumped", out) or "FATAL" in out:
        raise PowerError(f"tb_hold did not dump HOLD's activity; see {folder / 'tb_hold.log'}")
    return folder / "hold.vcd"


def sta_power(netlist, vcd, liberty, folder, spef=None):
    """OpenSTA's report_power for the netlist with the VCD's activity (scope tb_hold/dut) through the
    Liberty view; the wires from the SPEF when given (the flow's extraction), else the Liberty's
    wire-load model Small. Returns parse_report()'s groups."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _check_files(((netlist, "the gate netlist"), (vcd, "the HOLD VCD"), (liberty, "the Liberty view"))
                 + (((spef, "the SPEF"),) if spef is not None else ()))
    if shutil.which("sta") is None:
        raise PowerError("sta: not on PATH")
    wires = f"read_spef {Path(spef).resolve()}\n" if spef is not None else "set_wire_load_model -name Small\n"
    script = (f"read_liberty {Path(liberty).resolve()}\n"
              f"read_verilog {Path(netlist).resolve()}\n"
              "link_design dilaro_ctrl\n"
              + wires +
              "create_clock -name clk_logic -period 12.8 [get_ports clk_logic]\n"
              "create_clock -name fb_cnt -period 9.5 [get_ports fb_cnt]\n"
              "set_load 0.010 [get_ports {reg_rdata[*]}]\n"
              "set_load 0.020 [get_ports {band[*] acq preset sel26 en_core en_cp en_bias locked ref_oob div_rst wcode[*]}]\n"
              f"read_vcd -scope tb_hold/dut {Path(vcd).resolve()}\n"
              "report_power -digits 4\n"
              "exit\n")
    (folder / "power.tcl").write_text(script)
    return parse_report(_run(["sta", "-no_splash", "-exit", "power.tcl"], folder, "sta.log"))


def hold_power(corner, folder, netlist=NETLIST):
    """The logic's power in HOLD at a corner (W, and the parsed groups), made in folder from the
    synthesised netlist (see the module's text). corner: tt, slow or fast."""
    if corner not in LIBERTY:
        raise PowerError(f"no Liberty view chosen for corner {corner!r} (have {', '.join(LIBERTY)})")
    folder = Path(folder)
    vcd = hold_vcd(netlist, folder)
    groups = sta_power(netlist, vcd, kit() / "lib" / LIBERTY[corner], folder)
    return groups["Total"]["total"], groups
