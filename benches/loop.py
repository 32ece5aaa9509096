"""Loop bench: the whole Dilaro PLL as transistors, closed in ngspice at one corner.

A command bench of signoff (cell = every leaf block): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through dilaro.spice, or builds the same files when run by hand (`python3 benches/loop.py --corner tt`).

What it does, in order:
1. reads the netlist it is about to simulate (the leaf blocks and the top) and fails unless every
   block is transistor level (dilaro.netcheck);
2. picks the preset band as the band search would: the oscillator alone is run at the preset control
   voltage in every band (dilaro.vco), and the band nearest the target frequency is taken; the same runs
   give the oscillator gain of that band at this corner (for the spur figure);
3. runs the whole loop from the preset band and preset control voltage (preset held for PRESET_NS,
   then released), with the reference's first edge TPH_NS late, in the acquisition gear, until the gear
   timer of the logic drops it to the tracking gear, and on until the phase error has settled;
4. measures, from that one run, at the PFD's inputs and the varactors' control node:
   locked                 1 when the last 20 phase errors lie within 10 ps of their mean and the
                          per-cycle mean control voltage moves by less than 2 MHz worth of oscillator
                          gain across them (dilaro.measure.locked)
   static_phase_error_ps  magnitude of the mean of the last 20 phase errors (fb edge minus ref edge)
   gear_kick_ps           peak phase disturbance after the gear change, against the 10 errors before it
   ref_spur_dbc           the reference spur from the control ripple at fref and the measured gain
   power_mw               mean supply power over the last 100 ns (the IP's analog blocks and the kit
                          buffers on the logic's pins; the co-simulated logic's own gates draw nothing here)
and prints them as "name = value". A simulation that fails, or a figure that can't be measured, exits
non-zero: no figure is printed in its place.
"""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import loopwave, measure, netcheck, spice, vco  # noqa: E402

FREF = 156.25e6
N_DIV = 25                 # sel26 = 0: 3.90625 GHz
PRESET_NS = 20.0           # preset = 1 ties the control node to vpreset for the first 20 ns
TPH_NS = 0.8               # the reference's first edge, late by this much against an edge at t = 0
TSTOP_US = 1.2
TMAX_PS = 8.0              # 31 steps of a 4 GHz cycle (trap): the loop runs the oscillator some 0.3 % slow
                           # against the 4 ps tuning runs, which the loop takes up in its control voltage
LOAD_FF = 50.0             # the lane serializer's clock input, each side of outp/outn

DECK = """* Dilaro loop bench: the whole transistor PLL at {corner}
.include header.spice
.include cells.spice
.include $ROOT/circuits/dilaro_pll.sp
.include $ROOT/benches/cosim/loopctl.inc
* the logic's build, linked into the run folder (ngspice lowers the case of a path in sim_args)
.param dilaro_loopctl_vvp="./dilaro_loopctl.vvp"
.options method=trap bypass=1 noopiter
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* the reference: an ideal 156.25 MHz clock of the bench, first rising edge at {tph} ns
Vref ref 0 pulse(0 {{vdd}} {tph}n 30p 30p {thigh}p {tref}p)
* register pins, driven by the bench at CMOS levels: band code {band:04b}, sel26 = 0, enables on
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}
Vsel sel26 0 0
Ven en_core 0 {{vdd}}
* the pump stays off while the preset holds the filter (as in the band search), then turns on
Vencp en_cp 0 pwl(0 0 {tpre}n 0 {tpre2}n {{vdd}})
Vpre preset 0 pwl(0 {{vdd}} {tpre}n {{vdd}} {tpre2}n 0)
Vrst rst_n 0 pwl(0 0 {tpre}n 0 {tpre2}n {{vdd}})
Vhold hold_narrow 0 0
Xpll vdd vss ref outp outn b3 b2 b1 b0 acq preset sel26 en_core en_cp clk_logic fb_cnt dilaro_pll
* the logic (lock detect and gear timer, SystemVerilog under Icarus) closes the gear loop through kit cells
xlogic vdd vss clk_logic fb_cnt rst_n hold_narrow acq locked dilaro_loopctl
* the output buffer's stated load
Cloadp outp 0 {load}f
Cloadn outn 0 {load}f
* start-up kick of the tank about its common mode (0.6 vdd), and the filter at the preset voltage: a
* direct Newton start from zero overflows the varactor model (docs/notes/loop-op-cosh-overflow.md)
.ic v(xpll.ta)={ta:.3f} v(xpll.tb)={tb:.3f}
.nodeset v(xpll.vc3)={vpre} v(xpll.vctrl)={vpre}
.save v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) v(locked) i(Vdd)
.tran {tmax}p {tstop}u 0 {tmax}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_waves.txt v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) i(vdd)
.endc
.end
"""


def deck(corner_name, corner, band):
    bits = {f"b{k}": f"{{vdd}}" if band >> k & 1 else "0" for k in range(4)}
    tref = 1e12 / FREF
    vdd = corner["vdd"]
    return DECK.format(corner=corner_name, tph=TPH_NS, thigh=round(tref / 2 - 30), tref=round(tref),
                       band=band, tpre=PRESET_NS, tpre2=PRESET_NS + 0.2, load=LOAD_FF,
                       ta=0.6 * vdd + 0.1, tb=0.6 * vdd - 0.1, vpre=vdd / 2, tmax=TMAX_PS, tstop=TSTOP_US, **bits)


def pick_band(folder, corner, vpreset):
    """The band nearest the target at the preset voltage, as the band search finds it, and its gain."""
    target = N_DIV * FREF
    table = vco.tune(folder, corner, bands=range(16), vctrls=(vpreset - 0.05, vpreset + 0.05), parallel=4)
    mid = {b: sum(f.values()) / 2 for b, f in table.items()}
    band = min(mid, key=lambda b: abs(mid[b] - target))
    lo, hi = sorted(table[band])
    kv = (table[band][hi] - table[band][lo]) / (hi - lo)
    return band, kv, mid[band]


def measure_loop(folder, corner, kv):
    """The figures of the run in folder (dilaro.loopwave.loop_figures); prints the "note:" lines."""
    t, waves = loopwave.read_loop_waves(folder / "loop_waves.txt")
    figures, extras = loopwave.loop_figures(t, waves, FREF, kv, PRESET_NS * 1e-9, corner["vdd"])
    for line in loopwave.note_lines(extras):
        print(line)
    t_switch = extras["t_switch"]
    return figures, {"t_switch_ns": float("nan") if t_switch is None else t_switch * 1e9,
                     "times": extras["times"], "errors": extras["errors"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/loop-CORNER)")
    args = parser.parse_args(argv)
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"loop-{name}")
    spice.prepare(folder, corner)
    cells = (folder / "cells.spice").read_text()
    netcheck.check(cells + (ROOT / "circuits" / "dilaro_pll.sp").read_text(), top="dilaro_pll")
    vpreset = corner["vdd"] / 2   # the bias block sets vpreset to half the supply
    band, kv, f_band = pick_band(folder / "band", corner, vpreset)
    print(f"preset_band = {band}")
    print(f"kvco_mhz_per_v = {kv / 1e6:.4g}")
    print(f"f_preset_ghz = {f_band / 1e9:.5g}")
    vvp = ROOT / "build" / "cosim" / "dilaro_loopctl.vvp"
    if not vvp.exists():
        raise spice.SimError(f"{vvp} is not built: run make build first")
    link = folder / "dilaro_loopctl.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(vvp)
    spice.run(deck(name, corner, band), folder, "loop", minutes=110)
    figures, extra = measure_loop(folder, corner, kv)
    print(f"gear_change_ns = {extra['t_switch_ns']:.4g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, netcheck.NetlistError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
