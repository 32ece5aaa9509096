"""The decks are all transistors: a reading of everything that a bench simulates, before it runs.

signoff's kind "models" does not check that the blocks are transistors, so every deck that
dilaro.spice.run starts (every bench's: the loop bench's operating point, transient and standby
decks, the model, match, logic and pump benches' block decks, the oscillator's, ISF and noise decks,
a deck run by hand with `python3 -m dilaro.spice`) is first read with everything it includes
(check_deck): the run folder's .spiceinit, header.spice and cells.spice (the leaf blocks), the top
(circuits/dilaro_pll.sp), the logic's ngspice wrapper, any other .include and a file the bench wrote
into the run folder (the loop's start.ic, read as the deck's own lines), and ngspice is not started
unless every line obeys the rule below. Decks that signoff runs itself (a [[bench]] with a deck,
such as benches/blocks/pump_bias.sp) do not pass through dilaro.spice.run and are not read here; the
tests read that deck under the block rule as signoff feeds it (the corner's models and the cells before
its lines), with an ideal pump and the device bypass planted in it refused.
check(text) applies the subcircuit rule to one text (the leaf blocks and the top, with no includes).
`python3 -m dilaro.netcheck DIR...` reads every deck NAME.sp found under DIR in its own run folder.

How a deck is read: as ngspice 45 reads it (each rule tried against ngspice on the small cases of
tests/cases/ngspice_reading). The deck's first line is its title. A line whose first non-blank
character is *, # or $ is a comment; a comment starts at ';' or '//' anywhere, and at a '$' after a
blank, a tab or a comma (in a .control block only at a '$' between blanks, and never inside a quoted
string there); a '+' line continues the line before it. A netlist line whose comment would start
inside a quoted string, and a line that ends in a backslash, are refused (garbled). .end stops
nothing: ngspice reads on, and so does this reader. A relative .include is looked for in the run
folder first, then in the including file's folder; an include path with ~ or $ (which ngspice
expands) is refused. The run folder's .spiceinit must be dilaro.spice.SPICEINIT, line for line.

The deck's rule: "loop" (the deck instantiates the top, dilaro_pll, and the logic's boundary: the loop
bench) or "block" (any other deck: a block, the analog top with its pins scripted, the logic alone),
given by the caller or chosen so by the deck's content. Both read every subcircuit under the same
rule (below); they differ outside every subcircuit, in what the bench itself may hold.

The rule. A line is refused unless it is one of these:

In a subcircuit (a block, the coil or the logic's boundary):
- A kit device instance, X... sky130_fd_pr__<device>, of a device in DEVICES, with the device's pin
  count, only the parameters listed for it, each evaluating to a number (a .param or a subcircuit
  parameter is evaluated; an expression that can't be evaluated is refused), and sizes within the
  bounds below (units: um, as the kit's scale=1u makes them). The l and per-finger w ranges of the
  MOSFETs are the kit's own model bins (models_fet.spice: lmin..lmax, wmin, of every bin of the
  device's model; a test compares them with the kit's file); w per finger is w/nf, capped at
  100 um; m, mult and nf are whole numbers >= 1, with m*mult <= 1000 and nf <= 1000 (a MOSFET's mult,
  which the kit's subcircuit reads only as the mismatch area factor, equals its m where given, and
  m <= 1000). Every MOSFET
  gives its junction areas and perimeters (ad, as, pd, ps), as the project's schematics must: in a
  schematic (a block that is not drawn) each area at least MIN_DIFF (0.1 um) times the finger's
  width w/nf and each perimeter at least w/nf, never 0; in a drawn block's extraction, which gives a
  diffusion shared by two devices to one of them, a device's may be 0, but every drain or source net
  carries a junction area and a perimeter > 0 over its devices.
      nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt   l 0.15..20, w/nf 0.42..100
      pfet_01v8_lvt                                        l 0.35..20, w/nf 0.42..100
      cap_mim_m3_1, cap_mim_m3_2   w, l 1..30 (the kit's minimum capm width is 1 um; 30 um the
                                   project's bound), m*mult <= 100
      res_high_po                  w one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73;
                                   l 0.5..1000 (the project's bound), m*mult <= 100
      res_high_po_0p35 .. _5p73    the kit's fixed-width forms of the same resistor (what Magic's
                                   extraction names it): l only, the same bounds
      cap_var_lvt, cap_var_hvt     w 1..10, l 0.18..10, m*mult <= 1000 (the kit's model file states
                                   no range; these are the project's bounds about its sizes)
- A kit standard cell, X... sky130_fd_sc_hd__<cell>, of a cell that the kit's standard-cell library
  defines (transistors of the kit), with the cell's pin count and no parameter: in the logic's
  boundary or in any block (a leaf block such as a retimer may be built of them).
- An instance of a dilaro_* block defined exactly once in what was read, with its port count, no
  parameter that the block does not declare (so no multiplier m on a block), and its vss port on
  the parent's vss port (a block reaches ground only through its vss). The logic's boundary (a
  subcircuit named in LOGIC) is no block: no subcircuit may instantiate it, only the deck.
- A wire load: C named Cw_..., exactly "Cw_name net vss value", between one net and the block's own
  vss port (never between two signal nets, never on the global 0), with 0 < value <= 50 fF (WIRE_MAX),
  in a block that is not drawn yet. The estimates on one net, summed over every block that the net
  passes through (a port's estimates inside a block count on the parent's net), total at most
  NET_WIRE_MAX (50 fF; the most on a net of today's top is 25 fF, on ib_cml).
- Inside a drawn block (DRAWN: its netlist is signoff's extraction of its layout) only: the extracted
  wiring, capacitors named Cw<number> as signoff's extraction names them, exactly "Cw<n> net net
  value", between two different nets of that block (never the global 0), 0 < value <= 2 pF
  (EXTRACTED_MAX: the largest lump of the drawn pump, its vdd-vss supply pair, is 0.95 pF). A drawn
  block carries no Cw_ estimates: its wiring is the extraction's.
- Inside dilaro_coil only (ports exactly a b ct vss): its pi model's ideal L, R, C (each "name n1 n2
  value", 0 < L <= 10 nH, 0 < R <= 10 kohm, 0 < C <= 1 pF) and K (coupling of two of its own L,
  0 < k < 1); nothing else. Its quality at 4 GHz (COIL_F), Im Z / Re Z of its impedance between a
  and b (ct open; the series R against the L and the shunt branches' R and C to vss, all in), lies
  within 5 % (COIL_Q_TOL) of the coil's Q 10 (the schematic's coil: 9.80, L 1.52 nH). The coil may
  be instantiated only across an oscillator's tank: its a and
  b on the ta and tb nets of a dilaro_vco instance in the same subcircuit, its vss on the parent's
  vss, its ct on nothing else (or on vdd), and one coil per tank.
- Inside the logic's boundary only: XSPICE elements (A...) whose model is a .model card of that
  subcircuit of type adc_bridge, dac_bridge or d_cosim, every bridge's analog nets connected to a
  kit standard cell there and to no port (the analog side sees kit cells' drive and load, never a
  bridge), every event net (a bridge's digital side, d_cosim's connections) on XSPICE elements
  only, never on a port or an analog element (where ngspice would bridge it itself), and those
  .model cards.
- .param lines; their names (and those of subcircuit parameters) may not shadow the kit's or the
  corner's parameters: not vdd or temp, not one the header sets, not sw_* or *sky130* or the kit's
  Monte-Carlo switches.
No element may use the global node 0 or gnd inside a subcircuit, nor a hierarchical node name
(x1.n, which ngspice's flattening would join to the inside of another instance), there or in the
deck. Refused in a subcircuit: every other element
(B, E, F, G, H, V, I, S, W, T, bare R, C, L, K, D, Q, M, J, Z, A outside the logic), any other dot
card (.model outside the logic, .option, .temp, .func, .global, .ic, .nodeset, .include, .lib, a
.subckt inside a .subckt), an instance of anything else (an undefined block, a foreign name, a kit
device with no size rule here), a subcircuit defined twice or one named sky130_* (a project
subcircuit that would stand in for a kit part).

Outside every subcircuit:
- In the project's files: only .param lines named dilaro_* (so that no global parameter of the kit
  or the corner is redefined), .include of further project files, and .end.
- In the header: the run folder's own header.spice (the path <run folder>/header.spice, which
  dilaro.spice.prepare writes or links to signoff's $SIGNOFF_HEADER), included by the deck exactly
  once; a file of that name anywhere else is a project file. It holds what those two write: .param of
  vdd (within 1.71..1.89 V, the specification's 1.8 V +-5 %) and of the kit's corner switches (the
  names that the kit's sky130.lib.spice sets with .param, at a value it gives them there), once
  .temp (within -40..105 C), .option seed=<whole number> and solver options under the deck's rule,
  and .include/.lib of the kit's model files under $PDK_ROOT/sky130A/libs.tech/combined.
  The kit's files are not read further; its model files may be included only from the header, and
  the one kit file that a project file may include is the standard-cell library
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's cells).
- In a loop deck, the bench's own stand-ins: independent voltage sources V with one terminal on ground,
  on the IP's supplies (a net on the top's vdd or vss port) or its inputs only (a net on which every
  pin of the top and the logic reaches only MOS gates, capacitor plates and bridge inputs inside,
  such as the reference and rst_n), never on a net that a pin drives (the logic's outputs into the
  top, such as acq, and the top's outputs, such as clk_logic); loads C from a net to ground of at
  most 1 pF (LOAD_MAX) a net in all; instances of the top and of the logic's boundary only (the
  logic once; the top's vss on ground or on a 0 V source's net); .param lines under the rule for a
  subcircuit's names; .options of the solver (OPTIONS; not scale, temp, tnom, rshunt, cshunt, gmin or
  the default sizes, which would change every device) that only tighten it (reltol, abstol, vntol,
  chgtol and trtol at most ngspice's defaults, bypass=0 only, maxord >= 2, method trap or gear);
  .ic, .nodeset, .save, .tran, .op, .meas, .print, .title, .end; and a .control block of the
  commands in CONTROL only (no alter, altermod, alterparam, source, reset or shell), its option
  commands and any `set` of a simulator option's name under the same rule as .options.
  The deck's first line is its title, as ngspice reads it.
  What the loop deck may do to the IP (the project's issue 19, R2): its V sources only on the top's
  vdd, vss and ref and the logic's rst_n (LOOP_TOP_SOURCES, LOOP_LOGIC_SOURCES), its loads only on
  the top's outp and outn (LOOP_LOADS); the logic's pins on the top's pins of the same name; the
  .control block of the loop bench's own commands only (LOOP_CONTROL: set, run, wrdata, op, print;
  `set` of wrdata's wr_singlescale and wr_vecnames, or of an option under the option rule);
  every transient's maximum step (its tmax, else ngspice's own, the smaller of tstep and a fiftieth
  of the span) at most the bench's own (the caller's tmax, else LOOP_TMAX, the loop bench's 5 ps).
- In a block deck, the bench's own stand-ins, an explicit list: V and I sources on any nets of the
  deck (DC, AC, pulse, PWL: the ideal supplies, levels, clocks, bias currents and kicks of a block
  bench), C loads (at most LOAD_MAX a net), sense and hold elements R ('Rname n1 n2 value
  [noisy=0]') and L ('Lname n1 n2 value') of positive value, current meters H ('Hname out+ out-
  Vsource gain') whose outputs touch nothing else of the deck, kit devices (under the device rule
  above; their junctions may be left to the kit's 0), instances of the project's dilaro_* blocks
  and of the logic's boundary, .param, .csparam, the cards of the loop deck and .ac, .dc, .noise.
  Its .control block holds those of the block benches' commands (BLOCK_CONTROL) that its own bench
  file's .control blocks use (all of them when no bench file is named): alter only of the deck's own
  sources and sense elements (never a supply, a block or a device of the IP), alterparam only of a
  .param of the deck; never source, shell, altermod, load or setcirc. Every transient's maximum step
  is at most the bench's own: the caller's tmax, else the largest of the bench file's own .tran
  lines (benches/blocks/NAME.sp for a deck run as NAME, or the deck file run by hand); a transient
  whose values this reader can't evaluate (a .control variable) passes only as the bench file's own
  line, word for word; with no bench file and no tmax, a transient is refused.
- In every deck: every V source on a supply (a net on a vdd or vss port of a deck instance, or the
  net vdd or vss) is exactly 'Vname net 0 [dc] value', DC, at the header's vdd on vdd and 0 on vss;
  .options, `option` and `set` of a name in ngspice's option table (NGSPICE_OPTIONS: cktsopt.c's
  OPTtbl and the front end's options) only for those of OPTIONS, within the bounds OPTION_MAX,
  OPTION_MIN, OPTION_EQUAL (gshunt, rshunt, cshunt, minbreak, oldlimit, numdgt, interp, temp, tnom,
  scale, the default sizes ... are refused); every d_cosim of the logic with simulation="ivlng"
  and its sim_args' first item a .param naming, from the run folder, the project's
  build/cosim/dilaro_ctrl.vvp, built from the Icarus top and every rtl/*.sv and from nothing else
  (its :file_names) and newer than each; a MOSFET's nrd, nrs (0..5 squares) and sa, sb, sd
  (0..10 um) when given, a schematic's junction area at most MAX_DIFF x w, and the deck's kit
  devices at most TOTAL_GATE_MAX of gate area (w l m of every MOSFET and varactor instance) and
  TOTAL_JUNCTION_MAX of junction area (ad + as); a drawn block's extracted wiring on one net at
  most EXTRACTED_NET_MAX (2 pF) in all.
A file that can't be read, a .subckt with no .ends and a garbled line are refused too.
"""

import ast
import math
import os
import re
from pathlib import Path
from typing import NamedTuple

COIL = "dilaro_coil"
COIL_PORTS = ("a", "b", "ct", "vss")
OSCILLATOR = "dilaro_vco"
TANK_PORTS = ("ta", "tb")
LOGIC = ("dilaro_loopctl", "dilaro_ctrl")       # the logic's boundary (its ngspice wrapper)
BRIDGE_MODELS = ("adc_bridge", "dac_bridge", "d_cosim")
WIRE_MAX = 50e-15
DRAWN = ("dilaro_cp",)                          # blocks whose extraction the benches simulate
EXTRACTED_MAX = 2e-12
LOAD_MAX = 1e-12
COIL_MAX = {"l": 10e-9, "r": 10e3, "c": 1e-12}
GROUND = ("0", "gnd")
RESERVED = ("vdd", "temp", "mc_mm_switch", "mc_pr_switch", "corner_factor", "process_mc_factor",
            "mismatch_factor")
# ngspice 45's option table (cktsopt.c's OPTtbl, with the XSPICE options) and the options that its
# front end reads (inp.c, com_option: klu, interp, cshunt, ...): every one of them is a simulator option,
# in .options, `option` and `set` alike. A bench may use only those of OPTIONS, under the bounds below;
# every other (gshunt, rshunt, cshunt, minbreak, oldlimit, numdgt, interp, temp, tnom, scale, the
# default sizes, ramptime, xmu, the convergence aids ...) is refused
NGSPICE_OPTIONS = (
    "maxopalter", "maxevtiter", "noopalter", "ramptime", "convlimit", "convstep", "convabsstep", "autopartial",
    "rshunt", "noopiter", "gmin", "gshunt", "reltol", "abstol", "vntol", "trtol", "chgtol", "pivtol", "pivrel",
    "tnom", "temp", "itl1", "itl2", "itl3", "itl4", "itl5", "itl6", "srcsteps", "gminsteps", "gminfactor", "acct",
    "list", "nomod", "nopage", "node", "opts", "oldlimit", "numdgt", "cptime", "limtim", "limpts", "lvlcod",
    "lvltim", "method", "maxord", "indverbosity", "xmu", "defm", "defl", "defw", "minbreak", "defad", "defas",
    "bypass", "trytocompact", "badmos3", "keepopinfo", "copynodesets", "nodedamping", "absdv", "reldv", "noopac",
    "epsmin", "sparse", "klu", "interp", "cshunt", "scale", "seed", "norefvalue", "noinit", "warn", "maxwarns",
    "savecurrents", "autostop", "nosubckt", "noacct", "maxstep")
OPTIONS = ("method", "bypass", "noopiter", "reltol", "abstol", "vntol", "chgtol", "trtol", "gmin", "itl1",
           "itl2", "itl4", "itl6", "srcsteps", "gminsteps", "maxord", "klu", "sparse", "acct", "norefvalue",
           "warn", "maxwarns", "savecurrents", "keepopinfo", "noinit")
# The solver's tolerances may only be tightened: each at most ngspice's default (reltol 1e-3, abstol
# 1 pA, vntol 1 uV, chgtol 1e-14 C, trtol 7, gmin 1e-12 S); bypass only off (a bypassed device keeps its
# old charge: the loop's C1 node lost charge so); maxord at least its default 2 (1 is backward Euler,
# which damps) and at most gear's 6; method trap or gear; the iteration and step counts whole numbers
OPTION_MAX = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14, "trtol": 7.0, "gmin": 1e-12,
              "maxord": 6.0}
OPTION_MIN = {"maxord": 2.0, "itl1": 1.0, "itl2": 1.0, "itl4": 1.0, "itl6": 0.0, "srcsteps": 0.0,
              "gminsteps": 0.0, "maxwarns": 0.0, "reltol": 1e-12, "abstol": 1e-24, "vntol": 1e-15,
              "chgtol": 1e-24, "trtol": 1.0, "gmin": 0.0}
OPTION_EQUAL = {"bypass": 0.0}
OPTION_WHOLE = ("maxord", "itl1", "itl2", "itl4", "itl6", "srcsteps", "gminsteps", "maxwarns")
METHODS = ("trap", "trapezoidal", "gear")
SIMULATOR_OPTIONS = NGSPICE_OPTIONS
# the header (the run folder's header.spice, written by dilaro.spice.prepare or signoff): the corner's
# vdd and temperature inside the specification's range, the kit's own corner switches (the names and
# values that the kit's sky130.lib.spice sets in its sections), and .option seed (signoff's)
HEADER = "header.spice"
VDD_RANGE = (1.71, 1.89)          # 1.8 V +-5 %
TEMP_RANGE = (-40.0, 105.0)
KIT_LIBRARY = "sky130.lib.spice"
# the coil's quality at the oscillator's frequency: the pi model's impedance between a and b (ct
# open, the shunt branches to vss included), Q = Im Z / Re Z at 4 GHz, within 5 % of the coil's
# stated Q 10 (the oxide capacitance takes the schematic's coil to 9.80)
COIL_Q = 10.0
COIL_Q_TOL = 0.05
COIL_F = 4e9
# the wire-load estimates on one net, summed over every block that the net passes through: at most
# NET_WIRE_MAX, what one estimate may be (the most on a net of today's top: 25 fF, ib_cml); the bench's
# loads on one net at most LOAD_MAX in all
NET_WIRE_MAX = WIRE_MAX
# a schematic's junctions (ad, as in um^2; pd, ps in um; per finger of width w/nf): an area at least
# MIN_DIFF um long (about half the kit's least poly-to-poly spacing over diffusion, 0.21 um: the least
# a device can take of a diffusion shared with its neighbour) and a perimeter at least the finger's
# width. A drawn block's extraction gives a shared diffusion to one of its devices (area 0 on the
# other), so there each drain or source net carries a junction area > 0 over its devices
MIN_DIFF = 0.1
SUPPLY_PORTS = ("vdd", "vss")     # the top's ports that the bench's supplies drive
# the .control commands: the loop bench's own (its transient: set, run, wrdata; its operating point: op,
# print), and those of the block benches (benches/blocks/*.sp: analyses, measures, vectors, loops,
# alter of a bench source, alterparam of a deck parameter and the reset that applies it, output files);
# a block deck uses only those of them that its own bench file uses. Never source, shell, altermod,
# alter of the IP, load, codemodel, pre_*, setcirc, or any other.
LOOP_CONTROL = ("set", "run", "wrdata", "op", "print")
LOOP_SET = ("wr_singlescale", "wr_vecnames")      # the loop bench's own `set` (wrdata's format)
BLOCK_CONTROL = ("set", "unset", "run", "tran", "op", "dc", "ac", "noise", "meas", "measure", "let", "unlet",
                 "print", "echo", "wrdata", "write", "setplot", "destroy", "compose", "if", "else", "end",
                 "while", "repeat", "dowhile", "foreach", "break", "continue", "alter", "alterparam", "reset",
                 "option", "options", "quit", "exit", "rusage", "linearize", "fft", "display")
CONTROL = BLOCK_CONTROL
# a block deck's own cards beyond the loop deck's (.csparam hands a value to .control; the small-signal
# and sweep analyses)
BLOCK_CARDS = (".csparam", ".ac", ".dc", ".noise")
# the loop bench's transient: its maximum step (benches/loop.py's TMAX_PS; a test compares them), its
# sources (the top's supplies and reference, the logic's reset and supplies) and loads (the output buffer)
LOOP_TMAX = 5e-12
LOOP_TOP_SOURCES = ("vdd", "vss", "ref")
LOOP_LOGIC_SOURCES = ("rst_n", "vdd", "vss")
LOOP_LOADS = ("outp", "outn")
# the d_cosim's build: benches/cosim/cosim.mk builds build/cosim/dilaro_ctrl.vvp from this Icarus top and
# every rtl/*.sv
COSIM_TOP = "benches/cosim/dilaro_ctrl_cosim.sv"
# a kit MOSFET's layout parameters, when given: nrd, nrs (squares of drain/source diffusion resistance)
# 0..5; sa, sb, sd (the diffusion's extent and spacing for the stress model, um) 0..10: the project's
# bounds, no schematic or extraction of today uses them
LAYOUT_PARAMS = {"nrd": (0.0, 5.0), "nrs": (0.0, 5.0), "sa": (0.0, 10.0), "sb": (0.0, 10.0), "sd": (0.0, 10.0)}
# a junction area at most MAX_DIFF um times the device's width (a 10 um long diffusion: a drawn one is
# under 1 um, 0.29 um x w in the schematics); the whole deck's kit devices at most TOTAL_GATE_MAX of gate
# area (w l m of every MOSFET and varactor, each instance counted) and TOTAL_JUNCTION_MAX of junction
# area (ad + as): about twice today's loop deck (TOTAL_* below, measured by a test)
MAX_DIFF = 10.0
TOTAL_GATE_MAX = 6000.0
TOTAL_JUNCTION_MAX = 8000.0
BENCH_DEVICES = "the deck"       # the pseudo-subcircuit of a block deck's own kit devices
GATE_KEY, JUNCTION_KEY = "\0gate", "\0junction"
# a drawn block's extracted wiring summed on one net (both plates of each Cw<n> count): at most 2 pF
EXTRACTED_NET_MAX = 2e-12


class Device(NamedTuple):
    kind: str              # mos, mim, res, var
    pins: int
    keys: frozenset        # parameters the rule allows
    w: tuple               # (min, max) um: per finger for a MOSFET; None for res_high_po
    l: tuple               # (min, max) um
    m_max: int
    widths: tuple = ()     # res_high_po: the kit's widths
    fixed_w: float = 0.0   # res_high_po_<w>: the width its name gives (w is then not a parameter)


_MOS = frozenset("w l nf m mult ad as pd ps nrd nrs sa sb sd".split())
_PASSIVE = frozenset("w l m mult".split())
DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device("mos", 4, _MOS, (0.42, 100), (0.15, 20), 1000),
    "sky130_fd_pr__nfet_01v8_lvt": Device("mos", 4, _MOS, (0.42, 100), (0.15, 20), 1000),
    "sky130_fd_pr__pfet_01v8": Device("mos", 4, _MOS, (0.42, 100), (0.15, 20), 1000),
    "sky130_fd_pr__pfet_01v8_hvt": Device("mos", 4, _MOS, (0.42, 100), (0.15, 20), 1000),
    "sky130_fd_pr__pfet_01v8_lvt": Device("mos", 4, _MOS, (0.42, 100), (0.35, 20), 1000),
    "sky130_fd_pr__cap_mim_m3_1": Device("mim", 2, _PASSIVE, (1, 30), (1, 30), 100),
    "sky130_fd_pr__cap_mim_m3_2": Device("mim", 2, _PASSIVE, (1, 30), (1, 30), 100),
    "sky130_fd_pr__res_high_po": Device("res", 3, _PASSIVE, None, (0.5, 1000), 100,
                                        (0.35, 0.69, 1.41, 2.85, 5.73)),
    **{f"sky130_fd_pr__res_high_po_{w:.2f}".replace(".", "p"):
       Device("res", 3, frozenset("l m mult".split()), None, (0.5, 1000), 100,
              (0.35, 0.69, 1.41, 2.85, 5.73), w) for w in (0.35, 0.69, 1.41, 2.85, 5.73)},
    "sky130_fd_pr__cap_var_lvt": Device("var", 3, _PASSIVE, (1, 10), (0.18, 10), 1000),
    "sky130_fd_pr__cap_var_hvt": Device("var", 3, _PASSIVE, (1, 10), (0.18, 10), 1000),
}
NF_MAX = 1000


# the kit's standard-cell library as read, by (path, mtime, size): read once a process (the kit's file,
# not a result of a bench)
_STDCELL_CACHE = {}


class NetlistError(ValueError):
    """The netlist holds something that is not a transistor-level block."""


class Report(NamedTuple):
    """What check_deck read: the files (project files, the header, kit files named) and the subcircuits."""
    files: tuple
    subcircuits: tuple
    rule: str = ""
    areas: dict = {}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_models_dir(root=None):
    return Path(root or pdk_root()) / "sky130A" / "libs.tech" / "combined"


def stdcell_library(root=None):
    return Path(root or pdk_root()) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


# ---------------------------------------------------------------------------------------------
# Reading lines, tokens and numbers


def _strip_comment(line, control):
    """One physical line less its comment, as ngspice 45 cuts it (checked against ngspice on the cases
    of tests/test_netcheck.py): the whole line when its first non-blank character is *, # or $; from
    a ';' or a '//' anywhere; from a '$' after a blank, a tab or a comma (in the netlist), or from a
    '$' between a blank and a blank or the line's end (in a .control block, where $name and $&name
    are substitutions, and a quoted string keeps its ';' and '$'). Returns (text, garbled): garbled
    when a netlist line's cut falls inside a quoted string (ngspice stops on such a .param)."""
    stripped = line.lstrip()
    if stripped[:1] in ("*", "#", "$"):
        return "", False
    quote = None
    for i, ch in enumerate(line):
        nxt = line[i + 1:i + 2]
        prev = line[i - 1:i] if i else ""
        cut = ch == ";" or (ch == "/" and nxt == "/") or (
            ch == "$" and prev in (" ", "\t", ",") and (not control or nxt in ("", " ", "\t")))
        if cut and not (control and quote):
            return line[:i], quote is not None
        if quote:
            if ch == quote:
                quote = None
        elif ch in "'\"":
            quote = ch
    return line, False


def _logical_lines(text, skip_title=False, problems=None, label="text"):
    """Join continuation lines, drop comments and blank lines; keep (line number, text).

    As ngspice 45 reads a deck: the first line of a deck is its title (skip_title); comments are cut
    by _strip_comment (in a .control block by its own rule); a '+' line continues the last line that
    is not a comment; a line that ends in a backslash, or whose comment cut falls inside a quoted
    string, is garbled (a problem appended to problems, the line dropped)."""
    out = []
    control = False
    for number, raw in enumerate(text.splitlines(), 1):
        if skip_title and number == 1:
            continue
        line, garbled = _strip_comment(raw, control)
        line = line.rstrip()
        stripped = line.strip()
        if garbled or stripped.endswith("\\"):
            if problems is not None:
                problems.append(f"{label}:{number}: a line this reader can't read as ngspice does "
                                f"(a comment inside quotes, or a backslash continuation): {raw.strip()}")
            continue
        if not stripped:
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        if stripped.startswith("+"):
            if out:
                out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
            continue
        out.append((number, stripped))
    return out


def _tokens(line):
    """Split a line on blanks, keeping {...}, (...), [...] and quoted strings whole; "k = v" -> "k=v"."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, None
    for ch in line:
        if quote:
            current += ch
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
        elif ch in "{([":
            depth += 1
        elif ch in "})]":
            depth -= 1
        if ch.isspace() and depth <= 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += ch
    if current:
        tokens.append(current)
    if quote or depth:
        raise NetlistError(f"unbalanced brackets or quotes in: {line}")
    return tokens


_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER_IN_EXPR = re.compile(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:[a-zA-Z]\w*)?")
_FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "floor": math.floor, "ceil": math.ceil,
              "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10, "pow": pow, "int": int}


def spice_number(text):
    """A SPICE number with its scale suffix (meg, mil, t g k m u n p f a; trailing unit letters are
    ignored, so 2fF and 2f are 2e-15 and 1F is 1e-15), or None when text is not one."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value, suffix = float(match[1]), match[2].lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * _SCALE.get(suffix[:1], 1.0)


class _Unknown(Exception):
    pass


def _evaluate(text, scope):
    """A number from a SPICE value or {expression} / 'expression' in scope (names -> values); _Unknown
    when it can't be evaluated (an unknown name or function, a string, other syntax)."""
    s = text.strip()
    if len(s) >= 2 and (s[0], s[-1]) in (("{", "}"), ("'", "'")):
        s = s[1:-1].strip()
    value = spice_number(s)
    if value is not None:
        return value
    expr = _NUMBER_IN_EXPR.sub(lambda m: repr(spice_number(m[0])), s).replace("^", "**")
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError as error:
        raise _Unknown(f"can't parse {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in scope:
                raise _Unknown(f"{node.id} is not a parameter here")
            value = scope[key]
            if isinstance(value, str):
                value = _evaluate(value, scope) if value[:1] in "{'" or spice_number(value) is not None else None
            if not isinstance(value, float):
                raise _Unknown(f"{node.id} is not a number")
            return value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = walk(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        if isinstance(node, ast.BinOp):
            a, b = walk(node.left), walk(node.right)
            ops = {ast.Add: lambda: a + b, ast.Sub: lambda: a - b, ast.Mult: lambda: a * b,
                   ast.Div: lambda: a / b, ast.Pow: lambda: a ** b}
            if type(node.op) not in ops:
                raise _Unknown(f"operator {type(node.op).__name__} in {text!r}")
            try:
                return float(ops[type(node.op)]())
            except (ZeroDivisionError, OverflowError, TypeError) as error:
                raise _Unknown(f"{text!r}: {error}") from error
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name = node.func.id.lower()
            if name not in _FUNCTIONS:
                raise _Unknown(f"function {node.func.id} in {text!r}")
            try:
                return float(_FUNCTIONS[name](*[walk(a) for a in node.args]))
            except (ValueError, TypeError, OverflowError) as error:
                raise _Unknown(f"{text!r}: {error}") from error
        raise _Unknown(f"can't evaluate {text!r}")

    value = walk(tree)
    if not math.isfinite(value):
        raise _Unknown(f"{text!r} is not finite")
    return value


def _keyvals(tokens):
    """Split tokens into (positional, {key: value}); the 'params:' keyword is dropped."""
    positional, keys = [], {}
    for tok in tokens:
        if tok.lower() == "params:":
            continue
        if "=" in tok and not tok.startswith(("{", "'", '"', "[", "(")):
            k, v = tok.split("=", 1)
            keys[k.lower()] = v
        elif keys:
            raise NetlistError(f"a positional {tok!r} after parameters")
        else:
            positional.append(tok)
    return positional, keys


def _nets(token):
    """The nets of an XSPICE connection: [a b c] or a single net (with any %-prefix dropped)."""
    token = token.strip()
    if token.startswith("[") and token.endswith("]"):
        return [n.lower() for n in token[1:-1].split() if not n.startswith("%")]
    return [token.lower()] if not token.startswith("%") else []


def _normalise(line):
    """A line with its blanks made single and its case lowered (a bench file's own line, word for word)."""
    return " ".join(re.sub(r"\s*=\s*", "=", line).split()).lower()


def _max_step(args, scope):
    """A transient's maximum step (s) from its arguments (tstep tstop [tstart [tmax]] [uic]): tmax when
    given and > 0, else ngspice's own choice (traninit.c: the smaller of tstep and (tstop - tstart)/50).
    None when a value can't be evaluated or the line is not a transient's."""
    words = [a for a in args if a.lower() != "uic"]
    if not 2 <= len(words) <= 4:
        return None
    try:
        values = [_evaluate(a, scope) for a in words]
    except _Unknown:
        return None
    tstep, tstop = values[0], values[1]
    tstart = values[2] if len(values) > 2 else 0.0
    if len(values) == 4 and values[3] > 0:
        return values[3]
    if len(values) == 4 and values[3] < 0:
        return None
    return min(tstep, (tstop - tstart) / 50.0)


# ---------------------------------------------------------------------------------------------
# The netlist as read


def coil_impedance(elements, f, a="a", b="b", reference="vss"):
    """The impedance (ohm, complex) between a and b of a coil model at frequency f: elements are
    (kind, name, n1, n2, value) with kind l, r, c (value in H, ohm, F) or k (n1, n2 the coupled
    inductors' names, value the coupling). Modified nodal analysis: the node voltages against the
    reference and each inductor's current (flowing n1 -> n2, into its first, dotted node), one
    ampere into a and out of b; every node has 1e-12 S to the reference so that a node that only
    capacitors hold stays defined. NetlistError when a or b is not on the model or it can't be solved."""
    w = 2 * math.pi * f
    nodes = sorted({n for kind, _, n1, n2, _ in elements if kind != "k" for n in (n1, n2)} - {reference})
    if a not in nodes or b not in nodes:
        raise NetlistError(f"the coil's {a} or {b} meets none of its elements")
    inductors = [(name, n1, n2, value) for kind, name, n1, n2, value in elements if kind == "l"]
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes) + len(inductors)
    m = [[0j] * size for _ in range(size)]
    rhs = [0j] * size

    def stamp(n1, n2, y):
        for p, q, sign in ((n1, n1, 1), (n2, n2, 1), (n1, n2, -1), (n2, n1, -1)):
            if p != reference and q != reference:
                m[index[p]][index[q]] += sign * y

    for i in range(len(nodes)):
        m[i][i] += 1e-12
    for kind, _, n1, n2, value in elements:
        if kind == "r":
            stamp(n1, n2, 1 / value)
        elif kind == "c":
            stamp(n1, n2, 1j * w * value)
    lrow = {name: len(nodes) + i for i, (name, _, _, _) in enumerate(inductors)}
    lval = {name: value for name, _, _, value in inductors}
    for name, n1, n2, value in inductors:
        row = lrow[name]
        for node, sign in ((n1, 1), (n2, -1)):
            if node != reference:
                m[index[node]][row] += sign          # the current leaves n1's KCL row, enters n2's
                m[row][index[node]] += sign          # v(n1) - v(n2) - jw (L i + M i') = 0
        m[row][row] -= 1j * w * value
    for kind, _, l1, l2, k in elements:
        if kind == "k" and l1 in lrow and l2 in lrow:
            mutual = k * math.sqrt(lval[l1] * lval[l2])
            m[lrow[l1]][lrow[l2]] -= 1j * w * mutual
            m[lrow[l2]][lrow[l1]] -= 1j * w * mutual
    rhs[index[a]] += 1
    rhs[index[b]] -= 1
    # Gaussian elimination with partial pivoting
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-30:
            raise NetlistError("the coil's model can't be solved (a part of it is connected to nothing)")
        m[col], m[pivot] = m[pivot], m[col]
        rhs[col], rhs[pivot] = rhs[pivot], rhs[col]
        for r in range(col + 1, size):
            factor = m[r][col] / m[col][col]
            if factor:
                for c in range(col, size):
                    m[r][c] -= factor * m[col][c]
                rhs[r] -= factor * rhs[col]
    x = [0j] * size
    for r in range(size - 1, -1, -1):
        x[r] = (rhs[r] - sum(m[r][c] * x[c] for c in range(r + 1, size))) / m[r][r]
    return x[index[a]] - x[index[b]]


class _Body:
    """What one body's check gathers: wire-load totals by net, the junctions on each drain or source
    net (area, perimeter, where first seen), and the coil's evaluated elements (None once one is bad)."""
    def __init__(self):
        self.wires, self.junctions, self.coil = {}, {}, []
        self.extracted = {}                 # a drawn block's extracted capacitance on each net
        self.gate = self.junction = 0.0     # the kit devices' gate and junction areas (um^2), blocks below in


class _Sub:
    def __init__(self, name, ports, defaults, where, role):
        self.name, self.ports, self.defaults, self.where, self.role = name, ports, defaults, where, role
        self.body = []


class _Reader:
    def __init__(self, top, logic, root):
        self.top = top.lower() if top else None
        self.logic = {n.lower() for n in logic}
        self.root = Path(root) if root else pdk_root()
        self.subs = {}
        self.top_lines = []         # (where, line, kind) outside every subcircuit
        self.control = []
        self.files = []
        self.header_params = set()
        self.stdcells = None
        self.problems = []
        self.scope = {}
        self.done = {}              # (subcircuit, parameters) -> its ports' wire-load totals
        self.reached = set()
        self._stack = []
        self._subs_stack = []
        self.roots = []
        self.folder = None          # the run folder (check_deck): its header.spice is the header
        self.headers = []           # where the header was included
        self.stdcell_subs = {}      # the kit's standard cells: name -> (ports, body lines)
        self._bodies = []           # the subcircuit bodies being checked, innermost last
        self._drives = {}           # subcircuit -> {port: True when a conducting terminal is on it}
        self.kit_params = None      # the kit library's corner switches: name -> values it sets
        self.param_values = {}      # .param name -> [(where, value as written)], every definition
        self.rule = "loop"          # the deck's rule: "loop" (the top and the logic) or "block"
        self.tmax = None            # the bench's own largest .tran maximum step (s), given by the caller
        self.bench = None           # the bench file (benches/blocks/NAME.sp) whose own lines bound a block deck
        self.deck_params = set()    # the deck's own .param names (alterparam may change only these)
        self.cosims = []            # (subcircuit, where, .model line) of every d_cosim model
        self._deck_devices = []     # a block deck's own kit devices (where, toks, nodes, device, keys)
        self.meters = []            # a block deck's current meters (where, head, output nets)
        self._own_tran = None
        self.all_sources, self.load_nets, self.supply_sources = [], [], set()
        self.bench_sources, self.bench_instances, self.bench_loads = [], [], {}
        self.areas = {"gate": 0.0, "junction": 0.0}
        self.project_root = Path(__file__).resolve().parent.parent
        self.is_deck = False        # check_deck: a deck (its bench lines are checked), not project text

    def problem(self, where, message):
        self.problems.append(f"{where}: {message}")

    # ---- reading files ----------------------------------------------------------------------

    def read_text(self, text, label, kind, base=None, skip_title=None):
        current, in_control = None, False
        skip = kind == "deck" if skip_title is None else skip_title
        for number, line in _logical_lines(text, skip_title=skip, problems=self.problems, label=label):
            where = f"{label}:{number}"
            word = line.split()[0].lower()
            if in_control:
                if word == ".endc":
                    in_control = False
                else:
                    self.control.append((where, line))
                continue
            if word == ".control":
                if kind != "deck":
                    self.problem(where, "a .control block outside the deck")
                in_control = True
                continue
            if word == ".subckt":
                if kind not in ("deck", "project"):
                    self.problem(where, "a .subckt in the header")
                if current is not None:
                    self.problem(where, f"a .subckt inside the subcircuit {current.name}")
                current = self._define(line, where)
                continue
            if word == ".ends":
                if current is None:
                    self.problem(where, ".ends with no .subckt")
                current = None
                continue
            if word in (".include", ".inc", ".lib"):
                if current is not None:
                    self.problem(where, f"{word} inside the subcircuit {current.name}")
                else:
                    self._include(line, where, kind, base)
                continue
            if word == ".end" and current is None:
                continue            # ngspice reads on after .end: what follows is read and checked
            if current is not None:
                current.body.append((where, line))
            else:
                if kind == "header" and word == ".param":
                    try:
                        self.header_params.update(_keyvals(_tokens(line)[1:])[1])
                    except NetlistError:
                        pass            # refused when the line is checked
                self.top_lines.append((where, line, kind))
        if current is not None:
            self.problem(label, f"subcircuit {current.name} has no .ends")
        if in_control:
            self.problem(label, ".control with no .endc")

    def read_file(self, path, kind, skip_title=None):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            self.problem(str(path), f"can't read: {error}")
            return
        if path.resolve() in self._stack:
            self.problem(str(path), "includes itself")
            return
        self.files.append(str(path))
        self._stack.append(path.resolve())
        self.read_text(text, str(path), kind, path.parent, skip_title=skip_title)
        self._stack.pop()

    def _define(self, line, where):
        try:
            words, keys = _keyvals(_tokens(line)[1:])
        except NetlistError as error:
            self.problem(where, str(error))
            words, keys = line.split()[1:2], {}
        if not words:
            self.problem(where, ".subckt with no name")
            words = ["?"]
        name = words[0]
        lname = name.lower()
        role = "coil" if lname == COIL else "logic" if lname in self.logic else "block"
        sub = _Sub(name, [p.lower() for p in words[1:]], keys, where, role)
        if lname.startswith("sky130"):
            self.problem(where, f"the project defines {name}, a name of the kit's: a stand-in for a kit part")
        if lname in self.subs:
            self.problem(where, f"subcircuit {name} is defined twice (first at {self.subs[lname].where})")
        else:
            self.subs[lname] = sub
        return sub

    def _include(self, line, where, kind, base):
        words = line.split(None, 2)
        if len(words) < 2:
            self.problem(where, f"{words[0]} with no file")
            return
        if base is None:
            self.problem(where, f"{words[0]}: check() follows no include; read a deck with check_deck")
            return
        word, target = words[0].lower(), words[1].strip("\"'")
        if target.startswith("~") or "$" in target:
            # ngspice expands ~ and environment variables in a path; the project's files name theirs
            # in full ($ROOT is replaced before the run)
            self.problem(where, f"{words[0]} {target}: a path with ~ or $ (expanded by ngspice, not read here)")
            return
        path = Path(target)
        if not path.is_absolute():
            # ngspice 45 looks for a relative include in the folder it runs in (the run folder) first,
            # then in the including file's folder
            first = self.folder / path if self.folder is not None else None
            path = first if first is not None and first.is_file() else Path(base or ".") / path
        real = path.resolve()
        kit = kit_models_dir(self.root).resolve()
        if kind == "header":
            if not real.is_relative_to(kit):
                self.problem(where, f"the header includes {target}, not a model file of the kit under {kit}")
            elif not real.is_file():
                self.problem(where, f"the header's kit file {target} is not there")
            else:
                self.files.append(str(real))
            return
        if word == ".lib":
            self.problem(where, "a .lib outside the header: the kit's models come only through the header, "
                         "and the project's files are .included")
            return
        if real == stdcell_library(self.root).resolve():
            self._read_stdcells(real, where)
            return
        if real.is_relative_to(self.root.resolve()):
            self.problem(where, f"{target} is a kit file: only the header may include the kit's model files, "
                         "and a project file only the standard-cell library")
            return
        if kind == "deck" and self.folder is not None and \
                Path(os.path.normpath(path.absolute())) == Path(os.path.normpath((self.folder / HEADER).absolute())):
            # the header is the run folder's own header.spice, by that path (it may be a link to
            # signoff's file), never another file that bears its name
            self.headers.append(where)
            if len(self.headers) > 1:
                self.problem(where, f"the deck includes the header again (first at {self.headers[0]})")
                return
            self.read_file(path, "header")
        elif kind == "deck" and self.folder is not None and path.name != "cells.spice" and \
                Path(os.path.normpath(path.absolute())).parent == Path(os.path.normpath(self.folder.absolute())):
            # a file that the bench wrote into the run folder (the loop's start.ic): the deck's own
            # lines, under the deck's rule
            self.read_file(path, "deck", skip_title=False)
        else:
            self.read_file(path, "project")

    def _read_stdcells(self, path, where):
        try:
            stamp = (str(path), path.stat().st_mtime_ns, path.stat().st_size)
            cells = _STDCELL_CACHE.get(stamp)
            text = path.read_text() if cells is None else ""
        except OSError as error:
            self.problem(where, f"can't read the kit's standard-cell library {path}: {error}")
            return
        self.files.append(str(path))
        if cells is not None:
            self.stdcell_subs.update(cells)
            self.stdcells = (self.stdcells or set()) | set(cells)
            return
        cells, current = {}, None
        _STDCELL_CACHE[stamp] = cells
        for _, line in _logical_lines(text):
            words = line.split()
            word = words[0].lower()
            if word == ".subckt" and len(words) > 1:
                current = cells[words[1].lower()] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif word == ".ends":
                current = None
            elif current is not None:
                current[1].append(line)
        self.stdcell_subs.update(cells)
        self.stdcells = (self.stdcells or set()) | set(cells)

    def _stdcell_names(self, where):
        if self.stdcells is None:
            self._read_stdcells(stdcell_library(self.root), where)
        return self.stdcells or set()

    # ---- parameters -------------------------------------------------------------------------

    def _param_name(self, key, where, rule):
        k = key.lower()
        if not re.fullmatch(r"[a-z_]\w*", k):
            self.problem(where, f"parameter name {key!r}")
        elif rule == "header":
            return
        elif rule == "global" and not k.startswith("dilaro_"):
            self.problem(where, f"a global parameter {key} not named dilaro_*: it could redefine one of the "
                         "kit's or the corner's")
        elif rule in ("local", "deck") and (k in RESERVED or k.startswith("sw_") or "sky130" in k or k in self.header_params):
            self.problem(where, f"the parameter {key} would shadow one of the kit's or the corner's")

    def _params_line(self, line, where, scope, rule):
        try:
            positional, keys = _keyvals(_tokens(line)[1:])
        except NetlistError as error:
            self.problem(where, str(error))
            return
        if positional:
            self.problem(where, f".param without a value: {' '.join(positional)}")
        for key, value in keys.items():
            self._param_name(key, where, rule)
            self.param_values.setdefault(key, []).append((where, value))
            if value[:1] == '"':
                scope[key] = value
                continue
            try:
                scope[key] = _evaluate(value, scope)
            except _Unknown as error:
                if rule == "local":
                    self.problem(where, f".param {key}={value}: {error}")
                scope[key] = value

    # ---- the checks -------------------------------------------------------------------------

    def _instantiated(self, where, master, lm, nodes):
        """The subcircuit a bench line instantiates, or None with the problem noted (not defined, or
        another count of nets than its ports)."""
        sub = self.subs.get(lm)
        if sub is None:
            self.problem(where, f"{master} is not defined")
            return None
        if len(nodes) != len(sub.ports):
            self.problem(where, f"{master} has {len(sub.ports)} ports, given {len(nodes)} nets")
            return None
        return sub

    def check_top_lines(self):
        grounded = set(GROUND)
        for where, line, kind in self.top_lines:
            toks = line.split()
            if kind == "deck" and toks[0][0].lower() == "v" and len(toks) >= 4 and toks[3] in ("0", "dc") \
                    and (len(toks) == 4 or toks[4:] == ["0"]) and toks[2].lower() in GROUND:
                grounded.add(toks[1].lower())
        self.bench_sources, self.bench_instances, self.bench_loads = [], [], {}
        self.all_sources, self.load_nets, self.supply_sources = [], [], set()
        header = {"temp": [], "vdd": []}
        for where, line, kind in self.top_lines:
            head = line.split()[0]
            word = head.lower()
            if kind == "header":
                self._header_line(where, line, header)
            elif kind == "project":
                if word == ".param":
                    self._params_line(line, where, self.scope, "global")
                elif word != ".end":
                    self.problem(where, f"{head} outside every subcircuit of a project file")
            else:
                self._bench_line(where, line, grounded)
        if self.headers:
            for name, found in header.items():
                if len(found) != 1:
                    self.problem(self.headers[0], f"the header sets {'.temp' if name == 'temp' else '.param vdd'} "
                                 f"{len(found)} times, not once")
        self._check_supplies()      # (before the control block: alter may not move a supply)
        allowed = LOOP_CONTROL if self.rule == "loop" else self._block_commands()
        for where, line in self.control:
            command = line.split()[0].lower()
            if command not in allowed:
                self.problem(where, f"the control command {command} is not among those a "
                             f"{'loop' if self.rule == 'loop' else 'block'} bench may use (it could change "
                             "the circuit or what is read)")
            elif command in ("option", "options"):
                self._options(line, where)
            elif command == "set":
                self._set_command(line, where)
                if self.rule == "loop":
                    names = {t.partition("=")[0].lower() for t in line.split()[1:]}
                    for name in sorted(names - set(LOOP_SET) - set(SIMULATOR_OPTIONS)):
                        self.problem(where, f"set {name}: the loop bench sets only {', '.join(LOOP_SET)}")
            elif command == "tran":
                self._tran(line.split()[1:], line, where)
            elif command == "alter":
                self._alter(line, where)
            elif command == "alterparam":
                self._alterparam(line, where)
        if self.rule == "loop":
            self._check_bench_drives()
        self._check_meters()
        if self.rule == "loop" and self.is_deck:
            self._check_logic_pins()

    def _kit_params(self, where):
        """The kit library's corner switches: {name: {values}} from the .param lines of sky130.lib.spice."""
        if self.kit_params is None:
            path = kit_models_dir(self.root) / KIT_LIBRARY
            try:
                text = path.read_text()
            except OSError as error:
                self.problem(where, f"can't read the kit's library {path} (the header's switches are checked "
                             f"against it): {error}")
                self.kit_params = {}
                return self.kit_params
            found = {}
            for _, line in _logical_lines(text):
                if line.split()[0].lower() == ".param":
                    for key, value in _keyvals(_tokens(line)[1:])[1].items():
                        number = spice_number(value)
                        if number is not None:
                            found.setdefault(key, set()).add(number)
            self.kit_params = found
        return self.kit_params

    def _header_line(self, where, line, header):
        """The header: the kit's corner switches at values the kit gives them, vdd and .temp inside the
        specification's range, once each, .option seed and the solver rule; nothing else."""
        try:
            toks = _tokens(line)
        except NetlistError as error:
            self.problem(where, str(error))
            return
        head = toks[0]
        word = head.lower()
        if word == ".param":
            self._params_line(line, where, self.scope, "header")
            try:
                keys = _keyvals(toks[1:])[1]
            except NetlistError:
                return                  # refused by _params_line
            kit = self._kit_params(where)
            for key, value in keys.items():
                number = self.scope.get(key)
                if key == "vdd":
                    header["vdd"].append(where)
                    if not isinstance(number, float) or not VDD_RANGE[0] <= number <= VDD_RANGE[1]:
                        self.problem(where, f"the header's vdd = {value} is outside {VDD_RANGE[0]:g}..{VDD_RANGE[1]:g} V")
                elif key not in kit:
                    self.problem(where, f"the header sets {key}, which is neither vdd nor one of the kit's corner "
                                 f"switches ({', '.join(sorted(kit))})")
                elif not isinstance(number, float) or not any(abs(number - v) <= 1e-9 * max(1.0, abs(v)) for v in kit[key]):
                    self.problem(where, f"the header sets {key} = {value}, a value the kit's library never gives it "
                                 f"({', '.join(f'{v:g}' for v in sorted(kit[key]))})")
        elif word in (".option", ".options"):
            self._options(line, where, header=True)
        elif word == ".temp":
            header["temp"].append(where)
            try:
                temp = _evaluate(toks[1], self.scope) if len(toks) == 2 else None
            except _Unknown:
                temp = None
            if temp is None or not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
                self.problem(where, f"the header's {line} is not one temperature in {TEMP_RANGE[0]:g}..{TEMP_RANGE[1]:g} C")
        else:
            self.problem(where, f"the header holds {head}: only .param, .option, .temp and the kit's "
                         "model files belong there")

    def _options(self, line, where, header=False):
        try:
            toks = _tokens(line)[1:]
        except NetlistError as error:
            self.problem(where, str(error))
            return
        for tok in toks:
            key, _, value = tok.partition("=")
            key = key.lower()
            if header and key == "seed":
                seed = spice_number(value)
                if seed is None or seed != int(seed) or seed < 0:
                    self.problem(where, f"the header's seed {value!r} is not a whole number")
            elif key not in OPTIONS:
                self.problem(where, f"the option {key} is not a solver option that leaves the circuit as it is")
            else:
                self._option_value(key, value, where)

    def _option_value(self, key, value, where):
        """A solver option may only tighten the solver (OPTION_MAX, OPTION_MIN, OPTION_EQUAL, METHODS)."""
        if key == "method":
            if value.lower() not in METHODS:
                self.problem(where, f"method={value}: the transient's method is one of {', '.join(METHODS)}")
            return
        if key not in OPTION_MAX and key not in OPTION_MIN and key not in OPTION_EQUAL:
            if value:
                self.problem(where, f"the option {key} is a flag, given {key}={value}")
            return
        try:
            number = _evaluate(value, self.scope) if value else None
        except _Unknown:
            number = None
        if number is None:
            self.problem(where, f"the option {key} gives no number ({key}={value})")
        elif key in OPTION_WHOLE and number != int(number):
            self.problem(where, f"{key}={value} is not a whole number")
        elif key in OPTION_MAX and number > OPTION_MAX[key]:
            self.problem(where, f"{key}={value} loosens the solver: at most {OPTION_MAX[key]:g}, ngspice's default")
        elif key in OPTION_MIN and number < OPTION_MIN[key]:
            self.problem(where, f"{key}={value} loosens the solver: at least {OPTION_MIN[key]:g}")
        elif key in OPTION_EQUAL and number != OPTION_EQUAL[key]:
            self.problem(where, f"{key}={value} loosens the solver: only {key}={OPTION_EQUAL[key]:g}")

    def _set_command(self, line, where):
        """`set` in the .control block: a variable that ngspice would take as a simulator option is read
        as one."""
        try:
            toks = _tokens(line)[1:]
        except NetlistError as error:
            self.problem(where, str(error))
            return
        for tok in toks:
            key, _, value = tok.partition("=")
            key = key.lower()
            if key in SIMULATOR_OPTIONS:
                if key not in OPTIONS:
                    self.problem(where, f"set {key}: the option {key} is not a solver option that leaves the "
                                 "circuit as it is")
                else:
                    self._option_value(key, value, where)

    def _bench_line(self, where, line, grounded):
        try:
            toks = _tokens(line)
        except NetlistError as error:
            self.problem(where, str(error))
            return
        head = toks[0]
        word, kind = head.lower(), head[0].lower()
        block = self.rule == "block"
        if word.startswith("."):
            if word == ".param":
                self._params_line(line, where, self.scope, "deck")
                try:
                    self.deck_params.update(_keyvals(toks[1:])[1])
                except NetlistError:
                    pass
            elif word in (".option", ".options"):
                self._options(line, where)
            elif word == ".tran":
                self._tran(toks[1:], line, where)
            elif word == ".csparam" and block:
                pass                    # a value handed to the .control block
            elif word not in (".ic", ".nodeset", ".save", ".op", ".meas", ".measure", ".print", ".end", ".title") \
                    and not (block and word in BLOCK_CARDS):
                self.problem(where, f"the deck holds {head}, which a bench may not use")
        elif kind in "vcixrlh" and any("." in n for n in toks[1:3 if kind != "x" else -1] if "=" not in n):
            self.problem(where, f"{head} names a hierarchical node, which reaches inside an instance of the IP")
        elif kind == "v" or (block and kind == "i"):
            if len(toks) < 3:
                self.problem(where, f"{head}: a source with no nets")
            elif block:
                self.bench_sources += [(where, head, n.lower()) for n in toks[1:3] if n.lower() not in GROUND]
                self.all_sources.append((where, head, toks))
            elif not (toks[1].lower() in GROUND or toks[2].lower() in GROUND):
                self.problem(where, f"{head}: a bench source must have one terminal on ground")
            else:
                self.bench_sources += [(where, head, n.lower()) for n in toks[1:3] if n.lower() not in GROUND]
                self.all_sources.append((where, head, toks))
        elif kind == "c":
            if len(toks) != 4 or (not block and not (toks[1].lower() in GROUND) ^ (toks[2].lower() in GROUND)):
                self.problem(where, f"{head}: a bench load is 'Cname net 0 value', from one net to ground")
            else:
                c = self._bounded(toks[3], self.scope, where, head, LOAD_MAX)
                nets = [n.lower() for n in toks[1:3] if n.lower() not in GROUND] or ["0"]
                for net in nets:
                    if c is not None:
                        total = self.bench_loads[net] = self.bench_loads.get(net, 0.0) + c
                        if total > LOAD_MAX * (1 + 1e-9):
                            self.problem(where, f"{head}: the bench's loads on {net} total {total:g} F, over "
                                         f"{LOAD_MAX:g} F")
                    self.load_nets.append((where, head, net))
        elif kind == "x":
            try:
                nodes, master, keys = self._split_instance(toks)
            except NetlistError as error:
                self.problem(where, str(error))
                return
            lm = master.lower()
            if block and lm in DEVICES:
                # a bench's own kit device (a diode-connected load standing for a block not in the deck)
                self._deck_devices.append((where, toks, nodes, lm, keys))
                return
            if block and lm.startswith("dilaro_") and lm not in self.logic:
                sub = self._instantiated(where, master, lm, nodes)
                if sub is None:
                    return
                self.bench_instances.append((head, sub, [n.lower() for n in nodes], where))
                self.roots.append((sub, keys, where))
                return
            if lm != self.top and lm not in self.logic:
                self.problem(where, f"the deck instantiates {master}: only the top {self.top} and the logic's "
                             "boundary may be instantiated by the bench" if not block else
                             f"the deck instantiates {master}: a block deck instantiates the project's dilaro_* "
                             "blocks and kit devices only")
                return
            sub = self._instantiated(where, master, lm, nodes)
            if sub is None:
                return
            if "vss" in sub.ports and nodes[sub.ports.index("vss")].lower() not in grounded:
                self.problem(where, f"{master}'s vss is on {nodes[sub.ports.index('vss')]}, not on ground")
            if sub.role == "logic":
                others = [w for h, s, n, w in self.bench_instances if s.role == "logic"]
                if others:
                    self.problem(where, f"the deck instantiates the logic again (first at {others[0]}): one "
                                 "logic drives the IP's pins")
            self.bench_instances.append((head, sub, [n.lower() for n in nodes], where))
            self.roots.append((sub, keys, where))
        elif block and kind in "rl":
            # a block bench's sense or hold element ('Rname n1 n2 value [noisy=0]', 'Lname n1 n2 value'),
            # between two nets of the deck, never inside an instance
            if len(toks) < 4 or any(not re.fullmatch(r"noisy=0", t, re.I) for t in toks[4:]) or kind == "l" and len(toks) != 4:
                self.problem(where, f"{head}: a bench {'resistor' if kind == 'r' else 'inductor'} is "
                             f"'{head} n1 n2 value'{' [noisy=0]' if kind == 'r' else ''}")
            else:
                try:
                    value = _evaluate(toks[3], self.scope)
                except _Unknown as error:
                    self.problem(where, f"{head}: {error}")
                    return
                if not value > 0:
                    self.problem(where, f"{head} = {value:g}: not positive")
                self.all_sources.append((where, head, toks))
        elif block and kind == "h":
            # a current meter: 'Hname out+ out- Vsource gain', its output on meter nets only (checked
            # in _check_meters: no instance, device, source or load of the deck touches them)
            if len(toks) != 5 or toks[3].lower() not in {h.lower() for _, h, _ in self.all_sources if h[0].lower() == "v"}:
                self.problem(where, f"{head}: a bench current meter is 'Hname out+ out- Vsource gain' on a V source "
                             "given before it")
            else:
                self.meters.append((where, head, [n.lower() for n in toks[1:3]]))
        else:
            self.problem(where, f"the deck holds the element {head}: a bench may use "
                         + ("ground-referred V sources and C loads to ground only" if not block else
                            "V and I sources, C loads, sense R and L, current meters H and kit devices only"))

    # ---- R2: what the deck may do to the IP --------------------------------------------------

    def _tran(self, args, line, where):
        """A transient's maximum step: the given one, else ngspice's own (the smaller of tstep and a
        fiftieth of the span, traninit.c), at most the bench's own (the caller's tmax; the loop rule's
        LOOP_TMAX; a block deck's own file's largest). A line with a value this reader can't evaluate
        (a .control variable) passes only as the bench file's own line, word for word."""
        bound = self._tran_bound(where)
        if bound is None:
            return
        if _normalise(line) in self._bench_tran_lines():
            return
        step = _max_step(args, self.scope)
        if step is None:
            self.problem(where, f"{line.strip()}: a transient whose maximum step can't be read here (and not the "
                         "bench file's own line)")
        elif step > bound * (1 + 1e-9):
            self.problem(where, f"{line.strip()}: the maximum step {step:g} s is larger than the bench's own "
                         f"{bound:g} s")

    def _tran_bound(self, where):
        if self.tmax is not None:
            return self.tmax
        if self.rule == "loop":
            return LOOP_TMAX
        own = self._bench_tran_lines()
        steps = [x for x in (_max_step(l.split()[1:], {}) for l in own) if x is not None]
        if not steps and not own:
            self.problem(where, "a transient in a deck with no bench's own maximum step (no bench file "
                         f"{self.bench} and no tmax given)")
            return None
        return max(steps) if steps else 0.0

    def _bench_tran_lines(self):
        if self._own_tran is None:
            self._own_tran = set()
            if self.bench is not None and Path(self.bench).is_file():
                for _, l in _logical_lines(Path(self.bench).read_text(), skip_title=True):
                    if l.split()[0].lower() in (".tran", "tran"):
                        self._own_tran.add(_normalise(l))
        return self._own_tran

    def _block_commands(self):
        """A block deck's .control commands: those of BLOCK_CONTROL that its bench file's own .control
        blocks use (all of BLOCK_CONTROL when no bench file is named)."""
        if self.bench is None or not Path(self.bench).is_file():
            return BLOCK_CONTROL
        own, control = set(), False
        for _, line in _logical_lines(Path(self.bench).read_text(), skip_title=True):
            word = line.split()[0].lower()
            if word == ".control":
                control = True
            elif word == ".endc":
                control = False
            elif control:
                own.add(word)
        return tuple(c for c in BLOCK_CONTROL if c in own)

    def _alter(self, line, where):
        """alter: only a bench source's value (not a supply's), never a device or block of the IP."""
        toks = line.split()
        target = toks[1] if len(toks) > 1 else ""
        name = re.sub(r"^@([^\[]+)\[.*$", r"\1", target).lower()
        sources = {h.lower(): t for _, h, t in self.all_sources}
        if name not in sources:
            self.problem(where, f"alter {target}: only a bench source or sense element of the deck may be altered")
        elif name in self.supply_sources:
            self.problem(where, f"alter {target}: a supply stays at the corner's vdd")

    def _alterparam(self, line, where):
        """alterparam: only a .param of the deck itself that no instance or kit device of the deck reads
        (the check read the instances with its first value; the sources' values are the bench's)."""
        m = re.match(r"\s*alterparam\s+([A-Za-z_]\w*)\s*=", line, re.I)
        if not m or m[1].lower() not in self.deck_params:
            self.problem(where, f"{line.strip()}: alterparam changes only a .param of the deck itself")
            return
        name = m[1].lower()
        for iwhere, iline, kind in self.top_lines:
            if kind == "deck" and iline[:1].lower() == "x" and re.search(rf"(?i)(?<![\w.]){name}(?!\w)",
                                                                       iline.split(None, 1)[1]):
                self.problem(where, f"{line.strip()}: {name} is read by the instance at {iwhere}, which the "
                             "check read with its first value")
                return

    def _check_supplies(self):
        """Every source on a supply (a net on a vdd or vss port of a deck instance, or named vdd/vss) is
        exactly DC: the corner's vdd (the header's) on vdd, 0 on vss."""
        vdd = self.scope.get("vdd")
        on = {}
        for head, sub, nodes, _ in self.bench_instances:
            for net, port in zip(nodes, sub.ports):
                if port in SUPPLY_PORTS:
                    on.setdefault(net, set()).add(port)
        for net in SUPPLY_PORTS:
            on.setdefault(net, set()).add(net)
        self.supply_sources = set()
        for where, head, toks in self.all_sources:
            if head[0].lower() != "v":
                continue            # a block deck's current source (a bias or a kick) is its stimulus
            nets = [n.lower() for n in toks[1:3]]
            ports = set().union(*(on.get(n, set()) for n in nets if n not in GROUND))
            if not ports:
                continue
            self.supply_sources.add(head.lower())
            want = vdd if "vdd" in ports else 0.0
            if not isinstance(want, float):
                self.problem(where, f"{head}: a supply source, and the header gives no corner vdd to hold it to")
                continue
            value = toks[4] if len(toks) == 5 and toks[3].lower() == "dc" else toks[3] if len(toks) == 4 else None
            try:
                number = _evaluate(value, self.scope) if value is not None else None
            except _Unknown:
                number = None
            grounded = [n for n in nets if n in GROUND]
            if head[0].lower() != "v" or not grounded or not isinstance(want, float) or number is None \
                    or abs(number - want) > 1e-9 * max(1.0, abs(want)) or nets[1] not in GROUND:
                self.problem(where, f"{head}: a supply source is exactly 'V{head[1:]} net 0 [dc] value' at "
                             f"{'the corner vdd ' + format(want, 'g') + ' V' if 'vdd' in ports else '0 V'}, DC "
                             f"(given: {' '.join(toks[3:])})")

    def _check_meters(self):
        """A block deck's current meters drive nothing but themselves: their output nets touch no instance,
        device, source, resistor, inductor or load of the deck (ground aside)."""
        used = {}
        for head, sub, nodes, _ in self.bench_instances:
            for n in nodes:
                used.setdefault(n, head)
        for where, toks, nodes, lm, keys in self._deck_devices:
            for n in nodes:
                used.setdefault(n.lower(), toks[0])
        for where, head, toks in self.all_sources:
            for n in toks[1:3]:
                used.setdefault(n.lower(), head)
        for where, head, net in self.load_nets:
            used.setdefault(net, head)
        for where, head, nets in self.meters:
            for net in nets:
                if net not in GROUND and net in used:
                    self.problem(where, f"{head}'s output {net} is on {used[net]}: a current meter's output "
                                 "drives nothing of the deck")

    def _check_logic_pins(self):
        """The loop deck: the logic's pins on the top's pins of the same name, and the bench's sources on
        the reference, the logic's reset and the supplies only; the bench's loads on the top's outputs."""
        tops = [(h, s, n) for h, s, n, _ in self.bench_instances if s.name.lower() == self.top]
        logics = [(h, s, n) for h, s, n, _ in self.bench_instances if s.role == "logic"]
        if len(tops) != 1 or len(logics) != 1:
            self.problem("deck", f"the loop deck instantiates the top {len(tops)} times and the logic "
                         f"{len(logics)} times, not once each")
            return
        (th, ts, tn), (lh, ls, ln) = tops[0], logics[0]
        top_net = dict(zip(ts.ports, tn))
        logic_net = dict(zip(ls.ports, ln))
        for port, net in logic_net.items():
            if port in top_net and top_net[port] != net:
                self.problem("deck", f"{lh}'s pin {port} is on {net}, not on {th}'s pin {port} ({top_net[port]})")
        allowed = {top_net.get(p) for p in LOOP_TOP_SOURCES} | {logic_net.get(p) for p in LOOP_LOGIC_SOURCES}
        for where, head, net in self.bench_sources:
            if net not in allowed:
                self.problem(where, f"{head} drives {net}: the loop bench's sources are on the top's "
                             f"{', '.join(LOOP_TOP_SOURCES)} and the logic's {', '.join(LOOP_LOGIC_SOURCES)} only")
        outputs = {top_net.get(p) for p in LOOP_LOADS}
        for where, head, net in self.load_nets:
            if net not in outputs:
                self.problem(where, f"{head} loads {net}: the loop bench's loads are on the top's "
                             f"{', '.join(LOOP_LOADS)} only")

    def _check_cosims(self):
        """Every d_cosim: simulation="ivlng" and its first sim_args item a .param naming, from the run
        folder, the project's build of the logic (build/cosim/dilaro_ctrl.vvp) built from rtl/ (its
        :file_names are the Icarus top and every rtl/*.sv, no other, and it is newer than each)."""
        for sub, where, line in self.cosims:
            m = re.search(r"\bsimulation\s*=\s*(\S+)", line, re.I)
            if not m or m[1].strip("\"'").lower() != "ivlng":
                self.problem(where, f"{sub.name}: the d_cosim's simulation is {m[1] if m else 'not given'}, not "
                             "\"ivlng\" (Icarus, from the project's build)")
            m = re.search(r"\bsim_args\s*=\s*\[\s*\{?\s*([A-Za-z_]\w*)", line, re.I)
            if not m:
                self.problem(where, f"{sub.name}: the d_cosim's sim_args do not start with a .param naming the .vvp")
                continue
            defs = self.param_values.get(m[1].lower(), [])
            if not defs:
                self.problem(where, f"{sub.name}: the d_cosim's .vvp parameter {m[1]} is not defined")
            for pwhere, value in defs:
                self._vvp(pwhere, value.strip("\"'"))

    def _vvp(self, where, value):
        ROOT = self.project_root
        path = Path(value)
        if not path.is_absolute():
            path = (self.folder or Path(".")) / path
        want = ROOT / "build" / "cosim" / "dilaro_ctrl.vvp"
        if not path.exists() or path.resolve() != want.resolve():
            self.problem(where, f"the d_cosim's .vvp {value} is not the project's build {want}")
            return
        try:
            text = want.read_bytes().decode("latin-1")
        except OSError as error:
            self.problem(where, f"can't read {want}: {error}")
            return
        m = re.search(r"(?m)^:file_names (\d+);\n((?:\s+\".*\";\n)*)", text)
        names = set(re.findall(r'"(.*)"', m[2])) - {"N/A", "<interactive>", "-"} if m else set()
        sources = {f"rtl/{p.name}" for p in (ROOT / "rtl").glob("*.sv")} | {COSIM_TOP}
        if names != sources:
            self.problem(where, f"{want} is not built from rtl/ alone: its sources "
                         f"{', '.join(sorted(names)) or 'are not listed'}, not {', '.join(sorted(sources))}")
            return
        stale = [s for s in sorted(sources) if (ROOT / s).stat().st_mtime > want.stat().st_mtime]
        if stale:
            self.problem(where, f"{want} is older than {', '.join(stale)}: make build")

    def _check_bench_drives(self):
        """A bench source drives only the IP's supplies and its inputs: a net that the top's vdd or vss
        port is on, or one on which every pin of the deck's instances (the top, the logic) reaches only
        MOS gates, capacitor plates and bridge inputs inside. A net that a pin drives (an output of the
        top or of the logic, such as the logic's pins into the top) is the IP's own."""
        on = {}
        for head, sub, nodes, _ in self.bench_instances:
            for net, port in zip(nodes, sub.ports):
                on.setdefault(net, []).append((head, sub, port))
        for where, head, net in self.bench_sources:
            pins = on.get(net, [])
            if any(sub.name.lower() == self.top and port in SUPPLY_PORTS for _, sub, port in pins):
                continue
            for inst, sub, port in pins:
                if self._port_drives(sub).get(port, True):
                    self.problem(where, f"{head} forces {net}, which {inst}'s pin {port} ({sub.name}) drives: "
                                 "a bench drives only the IP's supplies and its inputs")
                    break

    def _port_drives(self, sub):
        """{port: True when a conducting terminal (a MOS drain, source or bulk, a resistor, an inductor, a
        source, a bridge's output) lies on the port inside, through every level below}. Memoised; a
        subcircuit on the stack (a loop) counts as driving."""
        lname = sub.name.lower()
        if lname in self._drives:
            return self._drives[lname]
        self._drives[lname] = {}
        result = {port: False for port in sub.ports}
        driven = self._driven_nets([line for _, line in sub.body], set(sub.ports))
        for port in sub.ports:
            result[port] = port in driven
        self._drives[lname] = result
        return result

    def _driven_nets(self, lines, wanted):
        """The nets among `wanted` on which a conducting terminal of these body lines lies."""
        driven = set()
        for line in lines:
            head = line.split()[0]
            if head.startswith("."):
                continue
            try:
                toks = _tokens(line)
            except NetlistError:
                continue
            kind = head[0].lower()
            if kind == "x":
                try:
                    nodes, master, _ = self._split_instance(toks)
                except NetlistError:
                    continue
                nodes = [n.lower() for n in nodes]
                for net, drives in zip(nodes, self._pin_drives(master.lower(), len(nodes))):
                    if drives and net in wanted:
                        driven.add(net)
            elif kind == "c":
                continue                                    # a capacitor plate
            elif kind == "k":
                continue
            elif kind == "a":
                # an XSPICE element reads its first connection (an adc_bridge's analog input) and
                # drives the others up to its model (a dac_bridge's analog output among them)
                driven.update(n for tok in toks[2:-1] for n in _nets(tok) if n in wanted)
            else:
                driven.update(n.lower() for n in toks[1:3] if n.lower() in wanted)
        return driven

    def _pin_drives(self, master, count):
        """Per pin of an instance of master: True when the pin conducts inside it."""
        if master in DEVICES:
            dev = DEVICES[master]
            pins = {"mos": [True, False, True, True], "mim": [False, False], "var": [False, False, True]}.get(
                dev.kind, [True] * dev.pins)
            return (pins + [True] * count)[:count]
        if master.startswith("sky130_fd_pr__"):
            # inside a standard cell: its MOSFETs (d g s b; the gate alone conducts nothing) and its
            # other kit parts (a diode, a poly resistor), which conduct on every pin
            pins = [True, False, True, True] if "fet" in master else []
            return (pins + [True] * count)[:count]
        if master.startswith("sky130_fd_sc_hd__"):
            self._stdcell_names("standard cells")
            cell = self.stdcell_subs.get(master)
            if cell is None:
                return [True] * count
            key = "cell " + master
            if key not in self._drives:
                ports, body = cell
                driven = self._driven_nets(body, set(ports))
                self._drives[key] = [p in driven for p in ports]
            return (self._drives[key] + [True] * count)[:count]
        sub = self.subs.get(master)
        if sub is None:
            return [True] * count
        drives = self._port_drives(sub)
        return ([drives.get(p, True) for p in sub.ports] + [True] * count)[:count]

    def _bounded(self, value, scope, where, head, limit):
        try:
            c = _evaluate(value, scope)
        except _Unknown as error:
            self.problem(where, f"{head}: {error}")
            return None
        if not 0 < c <= limit:
            self.problem(where, f"{head} = {c:g}: outside (0, {limit:g}]")
        return c

    @staticmethod
    def _split_instance(toks):
        positional, keys = _keyvals(toks[1:])
        if not positional:
            raise NetlistError(f"{toks[0]} names no subcircuit")
        return positional[:-1], positional[-1], keys

    def elaborate(self, sub, keys, parent_scope, where):
        params = {}
        child_scope = dict(self.scope)
        for key in keys:
            if key not in sub.defaults:
                self.problem(where, f"{sub.name} declares no parameter {key}" +
                             (" (no multiplier on a block: instantiate it again)" if key in ("m", "mult") else ""))
        for key, default in sub.defaults.items():
            source, scope = (keys[key], parent_scope) if key in keys else (default, child_scope)
            try:
                params[key] = _evaluate(source, scope)
            except _Unknown as error:
                self.problem(where, f"{sub.name} parameter {key}={source}: {error}")
                return {}
            child_scope[key] = params[key]
        if sub.name.lower() in [s.name.lower() for s in self._subs_stack]:
            self.problem(where, f"{sub.name} instantiates itself")
            return {}
        key = (sub.name.lower(), tuple(sorted(params.items())))
        if key in self.done:
            return self.done[key]
        self.done[key] = {}
        self.reached.add(sub.name.lower())
        self._subs_stack.append(sub)
        totals = self._check_body(sub, child_scope)
        self._subs_stack.pop()
        self.done[key] = totals
        return totals

    def _check_body(self, sub, scope):
        """Check one body in one context; return its ports' wire-load totals (F), those of the blocks
        below included."""
        body = _Body()
        self._bodies.append(body)
        try:
            self._check_elements(sub, scope)
        finally:
            self._bodies.pop()
        for net, total in body.wires.items():
            if total > NET_WIRE_MAX * (1 + 1e-9):
                self.problem(sub.where, f"{sub.name}: the wire loads on {net} total {total * 1e15:.4g} fF with the "
                             f"blocks below, over {NET_WIRE_MAX * 1e15:g} fF a net")
        for net, (area, perimeter, where) in body.junctions.items():
            if area <= 0 or perimeter <= 0:
                self.problem(where, f"{sub.name}: the drains and sources on {net} carry no junction "
                             f"{'area' if area <= 0 else 'perimeter'} over all their devices")
        for net, total in body.extracted.items():
            if total > EXTRACTED_NET_MAX * (1 + 1e-9):
                self.problem(sub.where, f"{sub.name}: the extracted wiring on {net} totals {total * 1e12:.4g} pF, "
                             f"over {EXTRACTED_NET_MAX * 1e12:g} pF a net")
        if sub.role == "coil" and body.coil is not None:
            self._coil_quality(sub, body.coil)
        out = {port: body.wires.get(port, 0.0) for port in sub.ports}
        out[GATE_KEY], out[JUNCTION_KEY] = body.gate, body.junction
        return out

    def _check_elements(self, sub, scope):
        models, elements = {}, []
        for where, line in sub.body:
            word = line.split()[0].lower()
            if word == ".param":
                self._params_line(line, where, scope, "local")
            elif word == ".model":
                toks = line.split()
                if sub.role != "logic":
                    self.problem(where, f"{sub.name} holds a .model card (only the logic's boundary may, "
                                 "for its bridges)")
                elif len(toks) < 3 or toks[2].split("(")[0].lower() not in BRIDGE_MODELS:
                    self.problem(where, f"{sub.name}: a .model that is not an adc_bridge, dac_bridge or d_cosim")
                else:
                    models[toks[1].lower()] = toks[2].split("(")[0].lower()
                    if models[toks[1].lower()] == "d_cosim":
                        self.cosims.append((sub, where, line))
            elif word.startswith("."):
                self.problem(where, f"{sub.name} holds a {line.split()[0]} card")
            else:
                try:
                    elements.append((where, _tokens(line)))
                except NetlistError as error:
                    self.problem(where, str(error))
        usage = []
        for where, toks in elements:
            usage.append(self._element_nets(toks))
        for index, (where, toks) in enumerate(elements):
            nets = usage[index]
            if any(n in GROUND for n in nets):
                self.problem(where, f"{sub.name}: {toks[0]} uses the global ground node; a block reaches "
                             "ground through its vss port")
            if any("." in n for n in nets):
                self.problem(where, f"{sub.name}: {toks[0]} names a hierarchical node "
                             f"({', '.join(n for n in nets if '.' in n)}), which reaches inside another instance")
            self._element(sub, scope, where, toks, elements, usage, models)

    def _element_nets(self, toks):
        kind = toks[0][0].lower()
        if kind == "x":
            try:
                return [n.lower() for n in self._split_instance(toks)[0]]
            except NetlistError:
                return []
        if kind == "a":
            return [n for tok in toks[1:-1] for n in _nets(tok)]
        if kind == "k":
            return []
        return [n.lower() for n in toks[1:3]]

    def _element(self, sub, scope, where, toks, elements, usage, models):
        head = toks[0]
        kind = head[0].lower()
        if kind == "x" and sub.role == "coil":
            self.problem(where, f"{sub.name} holds the instance {head}: the coil is its pi model only")
        elif kind == "x":
            self._instance(sub, scope, where, toks, elements, usage)
        elif head.lower().startswith("cw_") and sub.name.lower() in DRAWN:
            self.problem(where, f"{sub.name}: {head} is a wire-load estimate in a drawn block, whose "
                         "wiring comes from its extraction")
        elif head.lower().startswith("cw_"):
            self._wire(sub, scope, where, toks)
        elif re.fullmatch(r"cw\d+", head.lower()) and sub.name.lower() in DRAWN:
            self._extracted(sub, scope, where, toks)
        elif sub.role == "coil" and kind in "lrck":
            self._coil_element(sub, scope, where, toks, elements)
        elif sub.role == "logic" and kind == "a":
            self._bridge(sub, where, toks, elements, usage, models)
        else:
            self.problem(where, f"{sub.name} holds the element {head}, which is not a transistor-level part "
                         "(a kit device, a kit standard cell in the logic, a block, or a Cw_ wire load)")

    def _wire(self, sub, scope, where, toks):
        head = toks[0]
        if len(toks) != 4:
            self.problem(where, f"{sub.name}: {head} is not 'Cw_name net vss value' (parameters such as m "
                         "are refused)")
            return
        a, b = toks[1].lower(), toks[2].lower()
        if (a == "vss") == (b == "vss"):
            self.problem(where, f"{sub.name}: {head} lies between {toks[1]} and {toks[2]}: a wire load goes "
                         "from one net to the block's vss")
            return
        if "vss" not in sub.ports:
            self.problem(where, f"{sub.name}: {head} goes to vss, which is not a port of {sub.name}")
        c = self._bounded(toks[3], scope, where, f"{sub.name}: wire load {head}", WIRE_MAX)
        if c is not None:
            net = b if a == "vss" else a
            self._bodies[-1].wires[net] = self._bodies[-1].wires.get(net, 0.0) + c

    def _extracted(self, sub, scope, where, toks):
        head = toks[0]
        if len(toks) != 4:
            self.problem(where, f"{sub.name}: {head} is not 'Cw<n> net net value'")
            return
        if toks[1].lower() == toks[2].lower():
            self.problem(where, f"{sub.name}: extracted {head} has both ends on {toks[1]}")
            return
        c = self._bounded(toks[3], scope, where, f"{sub.name}: extracted wiring {head}", EXTRACTED_MAX)
        if c is not None:
            for net in (toks[1].lower(), toks[2].lower()):
                self._bodies[-1].extracted[net] = self._bodies[-1].extracted.get(net, 0.0) + c

    def _coil_element(self, sub, scope, where, toks, elements):
        head = toks[0]
        kind = head[0].lower()
        if len(toks) != 4:
            self.problem(where, f"{sub.name}: {head} is not 'name n1 n2 value'")
            self._bodies[-1].coil = None
            return
        if kind == "k":
            inductors = {t[0].lower() for _, t in elements if t[0][0].lower() == "l"}
            if toks[1].lower() not in inductors or toks[2].lower() not in inductors or toks[1].lower() == toks[2].lower():
                self.problem(where, f"{sub.name}: {head} couples {toks[1]} and {toks[2]}, not two of its own inductors")
            try:
                k = _evaluate(toks[3], scope)
            except _Unknown as error:
                self.problem(where, f"{sub.name}: {head}: {error}")
                self._bodies[-1].coil = None
                return
            if not 0 < k < 1:
                self.problem(where, f"{sub.name}: {head} coupling {k:g} outside (0, 1)")
                self._bodies[-1].coil = None
            elif self._bodies[-1].coil is not None:
                self._bodies[-1].coil.append((kind, head.lower(), toks[1].lower(), toks[2].lower(), k))
            return
        value = self._bounded(toks[3], scope, where, f"{sub.name}: {head}", COIL_MAX[kind])
        if value is None or not 0 < value <= COIL_MAX[kind]:
            self._bodies[-1].coil = None
        elif self._bodies[-1].coil is not None:
            self._bodies[-1].coil.append((kind, head.lower(), toks[1].lower(), toks[2].lower(), value))

    def _coil_quality(self, sub, elements):
        """The coil's Q at COIL_F: its impedance between a and b (ct open, vss the reference), within
        COIL_Q_TOL of COIL_Q."""
        try:
            z = coil_impedance(elements, COIL_F)
        except NetlistError as error:
            self.problem(sub.where, f"{sub.name}: {error}")
            return
        q = z.imag / z.real if z.real > 0 else math.inf
        low, high = COIL_Q * (1 - COIL_Q_TOL), COIL_Q * (1 + COIL_Q_TOL)
        if not low <= q <= high:
            self.problem(sub.where, f"{sub.name}: the pi model's Q at {COIL_F / 1e9:g} GHz is {q:.4g} (L "
                         f"{z.imag / (2 * math.pi * COIL_F) * 1e9:.4g} nH, R {z.real:.4g} ohm), not within "
                         f"{low:g}..{high:g} (the coil's Q {COIL_Q:g}, {COIL_Q_TOL:.0%})")

    def _bridge(self, sub, where, toks, elements, usage, models):
        head = toks[0]
        if len(toks) < 3:
            self.problem(where, f"{sub.name}: {head} has no connections or model")
            return
        model = models.get(toks[-1].lower())
        if model is None:
            self.problem(where, f"{sub.name}: {head}'s model {toks[-1]} is not a bridge .model of {sub.name}")
            return
        # the event side (an adc_bridge's output, a dac_bridge's input, every connection of d_cosim)
        # meets only other XSPICE elements: on a port or an analog element, ngspice would put in a bridge
        # of its own (1 ns, ideal) or join the logic straight to the analog side
        digital = [n for tok in (toks[2:-1] if model == "adc_bridge" else toks[1:-2] if model == "dac_bridge"
                                 else toks[1:-1]) for n in _nets(tok)]
        analog_users = {n for (w, t), nets in zip(elements, usage) if t[0][0].lower() != "a" for n in nets}
        for net in digital:
            if net in sub.ports or net in analog_users:
                self.problem(where, f"{sub.name}: {head}'s event net {net} is "
                             f"{'a port' if net in sub.ports else 'on an analog element'}: the logic's events "
                             "reach the analog side only through an adc_bridge or dac_bridge and a kit cell")
        if model == "d_cosim":
            return
        analog = _nets(toks[1]) if model == "adc_bridge" else _nets(toks[-2])
        cells = set()
        for (w, t), nets in zip(elements, usage):
            if t[0][0].lower() == "x" and len(t) > 1:
                try:
                    master = self._split_instance(t)[1].lower()
                except NetlistError:
                    continue
                if master.startswith("sky130_fd_sc_hd__"):
                    cells.update(nets)
        for net in analog:
            if net in sub.ports:
                self.problem(where, f"{sub.name}: {head}'s analog net {net} is a port: the analog side must see "
                             "a kit standard cell, not the bridge")
            elif net not in cells:
                self.problem(where, f"{sub.name}: {head}'s analog net {net} meets no kit standard cell")

    def _instance(self, sub, scope, where, toks, elements, usage):
        try:
            nodes, master, keys = self._split_instance(toks)
        except NetlistError as error:
            self.problem(where, f"{sub.name}: {error}")
            return
        lm = master.lower()
        if lm in DEVICES:
            self._device(sub, scope, where, toks[0], nodes, lm, keys)
        elif lm.startswith("sky130_fd_sc_hd__"):
            if lm not in self._stdcell_names(where):
                self.problem(where, f"{sub.name}: {master} is not a cell of the kit's standard-cell library")
            elif len(nodes) != len(self.stdcell_subs[lm][0]):
                self.problem(where, f"{sub.name}: {toks[0]} gives {master} {len(nodes)} nets, not its "
                             f"{len(self.stdcell_subs[lm][0])} pins")
            elif keys:
                self.problem(where, f"{sub.name}: {toks[0]} sets {', '.join(sorted(keys))} on the kit's cell "
                             f"{master}, which takes none")
        elif lm in self.logic:
            self.problem(where, f"{sub.name}: {toks[0]} instantiates the logic's boundary {master}: only the deck may "
                         "(the logic stands outside the IP's analog blocks, on the top's pins)")
        elif lm.startswith("sky130"):
            self.problem(where, f"{sub.name} instantiates {master}, a kit part without a size rule here")
        elif lm.startswith("dilaro_") and lm in self.subs:
            child = self.subs[lm]
            if len(nodes) != len(child.ports):
                self.problem(where, f"{sub.name}: {master} has {len(child.ports)} ports, given {len(nodes)} nets")
                return
            if "vss" in child.ports and (nodes[child.ports.index("vss")].lower() != "vss" or "vss" not in sub.ports):
                self.problem(where, f"{sub.name}: {toks[0]} puts {master}'s vss on "
                             f"{nodes[child.ports.index('vss')]}, not on {sub.name}'s vss port")
            if lm == COIL:
                self._coil_placement(sub, where, toks[0], [n.lower() for n in nodes], elements, usage)
            totals = self.elaborate(child, keys, scope, where) or {}
            body = self._bodies[-1]
            body.gate += totals.get(GATE_KEY, 0.0)
            body.junction += totals.get(JUNCTION_KEY, 0.0)
            for port, total in totals.items():
                if port in (GATE_KEY, JUNCTION_KEY):
                    continue
                net = nodes[child.ports.index(port)].lower()
                body.wires[net] = body.wires.get(net, 0.0) + total
        elif lm.startswith("dilaro_"):
            self.problem(where, f"{sub.name} instantiates {master}, which is not defined")
        else:
            self.problem(where, f"{sub.name} instantiates {master}, not a kit device or a dilaro block")

    def _device(self, sub, scope, where, head, nodes, lm, keys):
        dev = DEVICES[lm]
        name = f"{sub.name}: {head} ({lm})"
        if len(nodes) != dev.pins:
            self.problem(where, f"{name} has {len(nodes)} pins, not {dev.pins}")
        unknown = sorted(set(keys) - dev.keys)
        if unknown:
            self.problem(where, f"{name} sets {', '.join(unknown)}, which the rule does not allow on it")
        values = {"w": dev.fixed_w} if dev.fixed_w else {}
        for key, text in keys.items():
            try:
                values[key] = _evaluate(text, scope)
            except _Unknown as error:
                self.problem(where, f"{name}: {key}={text}: {error}")
                return
        for key in ("m", "mult", "nf"):
            v = values.get(key, 1.0)
            if v != int(v) or v < 1:
                self.problem(where, f"{name}: {key} = {v:g} is not a whole number >= 1")
                return
        if dev.kind == "mos" and "mult" in values:
            # in the kit's MOSFET subcircuits mult only scales the mismatch (1/sqrt(l w mult)); the
            # instance's m is its multiplier, so an m-fold device states mult = m or leaves it out
            if values["mult"] != values.get("m", 1.0):
                self.problem(where, f"{name}: mult = {values['mult']:g} is not its m = {values.get('m', 1.0):g} "
                             "(the kit's MOSFET reads mult as the mismatch area factor of an m-fold device)")
            mult = values.get("m", 1.0)
        else:
            mult = values.get("m", 1.0) * values.get("mult", 1.0)
        if mult > dev.m_max:
            self.problem(where, f"{name}: multiplier {mult:g} > {dev.m_max}")
        missing = [k for k in ("w", "l") if k not in values]
        bench = sub.name == BENCH_DEVICES
        if dev.kind == "mos" and bench:
            # a block deck's own kit device (a stand-in driver or load, not the IP) may leave its
            # junctions to the kit's default 0
            for key in ("ad", "as", "pd", "ps"):
                values.setdefault(key, 0.0)
        if dev.kind == "mos":
            missing += [k for k in ("ad", "as", "pd", "ps") if k not in values]
        if missing:
            self.problem(where, f"{name} gives no {', '.join(missing)}")
            return
        w, l = values["w"], values["l"]
        for key, (low, high) in LAYOUT_PARAMS.items():
            if key in values and not low <= values[key] <= high:
                self.problem(where, f"{name}: {key} = {values[key]:g} outside {low:g}..{high:g}")
        if dev.kind in ("mos", "var"):
            self._bodies[-1].gate += w * l * mult
        if dev.kind == "mos":
            self._bodies[-1].junction += (values["ad"] + values["as"]) * mult
            # (a drawn block's extraction gives a dummy's merged well diffusion to one device: its
            # whole junction area counts in the deck's total)
            for key in ("ad", "as") if sub.name.lower() not in DRAWN else ():
                if values[key] > MAX_DIFF * w:
                    self.problem(where, f"{name}: {key} = {values[key]:g} um^2, over {MAX_DIFF:g} um x w "
                                 f"({MAX_DIFF * w:g}): a junction larger than any drawn diffusion")
        if not dev.l[0] <= l <= dev.l[1]:
            self.problem(where, f"{name}: l = {l:g} um outside {dev.l[0]:g}..{dev.l[1]:g}")
        if dev.kind == "mos":
            nf = values.get("nf", 1.0)
            if nf > NF_MAX:
                self.problem(where, f"{name}: nf = {nf:g} > {NF_MAX}")
            if not dev.w[0] <= w / nf <= dev.w[1]:
                self.problem(where, f"{name}: w/nf = {w / nf:g} um outside {dev.w[0]:g}..{dev.w[1]:g}")
            for key in ("ad", "as", "pd", "ps"):
                if values[key] < 0:
                    self.problem(where, f"{name}: {key} = {values[key]:g} is negative")
            finger = w / nf
            if sub.name.lower() not in DRAWN and not bench:
                # a schematic states each device's own junctions
                for key in ("ad", "as"):
                    if values[key] < MIN_DIFF * finger:
                        self.problem(where, f"{name}: {key} = {values[key]:g} um^2, under {MIN_DIFF:g} um x w/nf "
                                     f"({MIN_DIFF * finger:g}): a schematic carries its junction areas")
                for key in ("pd", "ps"):
                    if values[key] < finger:
                        self.problem(where, f"{name}: {key} = {values[key]:g} um, under w/nf ({finger:g}): a "
                                     "schematic carries its junction perimeters")
            if len(nodes) == dev.pins:
                junctions = self._bodies[-1].junctions
                for net, area, perimeter in ((nodes[0], values["ad"], values["pd"]),
                                             (nodes[2], values["as"], values["ps"])):
                    old = junctions.get(net.lower(), (0.0, 0.0, where))
                    junctions[net.lower()] = (old[0] + area, old[1] + perimeter, old[2])
        elif dev.kind == "res":
            if not any(abs(w - x) < 1e-9 for x in dev.widths):
                self.problem(where, f"{name}: w = {w:g} um is not one of the kit's widths "
                             f"{', '.join(f'{x:g}' for x in dev.widths)}")
        elif not dev.w[0] <= w <= dev.w[1]:
            self.problem(where, f"{name}: w = {w:g} um outside {dev.w[0]:g}..{dev.w[1]:g}")

    def _coil_placement(self, sub, where, head, nodes, elements, usage):
        a, b, ct, vss = (nodes + ["?"] * 4)[:4]
        tanks = []
        for (w, t), nets in zip(elements, usage):
            if t[0][0].lower() != "x":
                continue
            try:
                inst_nodes, master, _ = self._split_instance(t)
            except NetlistError:
                continue
            osc = self.subs.get(master.lower())
            if master.lower() == OSCILLATOR and osc is not None and all(p in osc.ports for p in TANK_PORTS) \
                    and len(inst_nodes) == len(osc.ports):
                tanks.append({inst_nodes[osc.ports.index(p)].lower() for p in TANK_PORTS})
        if a == b or {a, b} not in tanks:
            self.problem(where, f"{sub.name}: the coil {head} lies on {a}, {b}, not across the ta/tb tank of a "
                         f"{OSCILLATOR} instance in {sub.name}")
            return
        coils = 0
        ct_uses = 0
        for (w, t), nets in zip(elements, usage):
            if t[0][0].lower() == "x":
                try:
                    inst_nodes, master, _ = self._split_instance(t)
                except NetlistError:
                    continue
                if master.lower() == COIL:
                    if {n.lower() for n in inst_nodes[:2]} == {a, b}:
                        coils += 1
                    if t[0] == head:
                        continue
            ct_uses += nets.count(ct)
        if coils > 1:
            self.problem(where, f"{sub.name}: {coils} coils across the tank {a}/{b}; one is the model")
        if ct != "vdd" and (ct_uses or ct in sub.ports):
            self.problem(where, f"{sub.name}: the coil's centre tap {ct} is connected elsewhere (only open or vdd)")

    def finish(self, roots_from_top=True):
        for sub in self.subs.values():
            for key in sub.defaults:
                self._param_name(key, sub.where, "local")
        coil = self.subs.get(COIL)
        if coil is not None and tuple(coil.ports) != COIL_PORTS:
            self.problem(coil.where, f"{coil.name} has ports {' '.join(coil.ports)}, not {' '.join(COIL_PORTS)}")
        self.check_top_lines()
        if roots_from_top and self.top is not None:
            if self.top in self.subs:
                self.roots.append((self.subs[self.top], {}, f"top {self.top}"))
            else:
                self.problems.append(f"the top {self.top} is not defined")
        for sub, keys, where in self.roots:
            totals = self.elaborate(sub, keys, self.scope, where) or {}
            self.areas["gate"] += totals.get(GATE_KEY, 0.0)
            self.areas["junction"] += totals.get(JUNCTION_KEY, 0.0)
        if self._deck_devices:
            deck = _Sub(BENCH_DEVICES, [], {}, "deck", "block")
            body = _Body()
            self._bodies.append(body)
            for where, toks, nodes, lm, keys in self._deck_devices:
                self._device(deck, self.scope, where, toks[0], nodes, lm, keys)
            self._bodies.pop()
            self.areas["gate"] += body.gate
            self.areas["junction"] += body.junction
        if self.is_deck:
            self._check_cosims()    # (the logic's .model cards are read as its body is checked)
        for key, limit in (("gate", TOTAL_GATE_MAX), ("junction", TOTAL_JUNCTION_MAX)):
            if self.areas[key] > limit:
                self.problems.append(f"the deck's kit devices total {self.areas[key]:.6g} um^2 of {key} area, "
                                     f"over {limit:g} um^2")
        for lname, sub in self.subs.items():
            if lname not in self.reached:
                self.elaborate(sub, {}, self.scope, f"{sub.where} (not instantiated: checked with its defaults)")

    def raise_problems(self):
        if self.problems:
            shown = self.problems[:8]
            more = len(self.problems) - len(shown)
            raise NetlistError("; ".join(shown) + (f" (and {more} more)" if more > 0 else ""))


# ---------------------------------------------------------------------------------------------
# Entry points


def check(text, top=None, logic=LOGIC, root=None):
    """Raise NetlistError unless the text obeys the rule; return the names of its subcircuits, sorted.

    The text is project netlist (the leaf blocks and the top): no .include is followed (one is
    refused: use check_deck). With top, that subcircuit must be defined; every subcircuit is checked,
    those that others instantiate in each context they are instantiated in.
    """
    reader = _Reader(top, logic, root)
    reader.read_text(text, "text", "project")
    if not reader.subs:
        reader.problem("text", "no subcircuit found")
    reader.finish()
    reader.raise_problems()
    return sorted(s.name for s in reader.subs.values())


def check_deck(deck, folder, top="dilaro_pll", logic=LOGIC, root=None, project_root=None, rule=None, tmax=None,
               bench=None):
    """Raise NetlistError unless the deck and everything it includes obey the rule; return a Report.

    deck: the deck's text as the bench writes it ($ROOT stands for the project's root, as
    dilaro.spice.run replaces it); folder: the prepared run folder that it will run in (a relative
    include is looked for in the run folder first, then in the including file's folder, as ngspice 45
    does; the folder's .spiceinit, which ngspice reads before the deck, must be dilaro.spice's own).
    rule: "loop" (the deck instantiates `top` and the logic's boundary, with the loop bench's own
    sources, loads, commands and maximum step) or "block" (a block deck: the IP's blocks under the
    same subcircuit rule, with the ideal stimulus of the block benches at deck level); None chooses by
    the deck's content: the loop rule when the deck instantiates both the top and the logic's
    boundary, else the block rule (a block, the analog top with its pins scripted, or the logic alone). tmax: the bench's own largest maximum step (s), else LOOP_TMAX (loop) or the bench file's own
    (block). bench: the block deck's bench file (benches/blocks/NAME.sp), whose .tran lines bound the
    deck's.
    """
    if project_root is None:
        from dilaro.spice import ROOT as project_root
    from dilaro.spice import SPICEINIT
    text = deck.replace("$ROOT", str(project_root))
    reader = _Reader(top, logic, root)
    reader.folder = Path(folder)
    reader.is_deck = True
    reader.project_root = Path(project_root)
    reader.tmax = tmax
    reader.bench = bench
    reader.read_text(text, "deck", "deck", Path(folder))
    if rule is None:
        masters = {_deck_master(line) for _, line, kind in reader.top_lines if kind == "deck"}
        rule = "loop" if top is not None and top.lower() in masters and masters & reader.logic else "block"
    if rule not in ("loop", "block"):
        raise ValueError(f"rule {rule!r}: loop or block")
    reader.rule = rule
    if rule == "block":
        reader.top = None
    init = Path(folder) / ".spiceinit"
    try:
        lines = [l.strip() for l in init.read_text().splitlines() if l.strip()]
    except OSError as error:
        reader.problems.append(f"the run folder's .spiceinit, which ngspice reads first, can't be read: {error}")
    else:
        if lines != [l for l in SPICEINIT.splitlines() if l]:
            reader.problems.append(f"{init} is not dilaro.spice's own ({'; '.join(lines)})")
    if not reader.headers:
        reader.problems.append(f"the deck does not include the run folder's {HEADER} ({Path(folder) / HEADER})")
    reader.finish(roots_from_top=False)
    if rule == "loop" and top is not None and not any(sub.name.lower() == top.lower() for sub, _, _ in reader.roots):
        reader.problems.append(f"the deck does not instantiate the top {top}")
    reader.raise_problems()
    return Report(files=tuple(reader.files), subcircuits=tuple(sorted(s.name for s in reader.subs.values())),
                  rule=rule, areas=dict(reader.areas))


def _deck_master(line):
    """The master of a deck-level X line (lower case), else ''."""
    if not line[:1].lower() == "x":
        return ""
    try:
        positional = _keyvals(_tokens(line)[1:])[0]
    except NetlistError:
        return ""
    return positional[-1].lower() if positional else ""


def main(argv=None):
    """python3 -m dilaro.netcheck [--root TREE] DIR...: check every deck NAME.sp under each DIR in its own run
    folder, as dilaro.spice.run checks it before ngspice starts (TREE: the project tree that wrote
    them, for $ROOT, the logic's build and benches/blocks/NAME.sp; default this one). Prints one line a
    deck and the time it took; exits 1 when any deck is refused."""
    import argparse
    import time
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("dirs", nargs="+")
    parser.add_argument("--root", default=None)
    args = parser.parse_args(argv)
    tree = Path(args.root).resolve() if args.root else Path(__file__).resolve().parent.parent
    decks = sorted(p for d in args.dirs for p in Path(d).rglob("*.sp") if (p.parent / HEADER).exists())
    if not decks:
        print("no decks found (NAME.sp beside a header.spice)")
        return 1
    bad = 0
    for path in decks:
        t0 = time.process_time()
        try:
            report = check_deck(path.read_text(), path.parent, project_root=tree,
                                bench=tree / "benches" / "blocks" / f"{path.stem}.sp")
            print(f"pass {report.rule:5s} {time.process_time() - t0:6.3f} s  {path}")
        except NetlistError as error:
            bad += 1
            print(f"REFUSED {time.process_time() - t0:6.3f} s  {path}: {error}")
    print(f"{len(decks) - bad} of {len(decks)} decks pass")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
