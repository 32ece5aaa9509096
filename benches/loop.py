"""Loop bench: the whole Dilaro PLL as transistors, closed in ngspice at one corner, and the model beside it.

A command bench of signoff (cell = every leaf block): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through dilaro.spice, or builds the same files when run by hand (`python3 benches/loop.py --corner tt`).

What it does, in order:
1. every deck it runs (the operating point's, the transient's, and the block runs') is read before
   ngspice starts by dilaro.spice.run (dilaro.netcheck.check_deck: the loop rule for its own two decks,
   the block rule for the block runs), with everything it includes, as ngspice 45 reads it;
2. measures the bias block's preset voltage at this corner (dilaro.blocks, the pump bench's DC run) and
   picks the band as the logic's band search would (dilaro_band_search: a binary search from code 8,
   a trial keeping its bit when the oscillator is too fast, then the nearer of the result and the next
   code), here over the oscillator's own runs at the preset voltage (dilaro.vco.run_band, one control
   point a run, the trials of each search step run side by side);
3. runs, beside the loop's transients (they need nothing of each other), the block runs that feed
   the model at this corner (dilaro.blocks:
   pump currents in both gears, from step 2's own pump run, which gives the preset voltage as well; PFD
   pulse and zero-charge offsets, filter, varactor load, gear-switch charge, the picked band's tuning);
4. runs the whole loop: the logic (rtl/dilaro_ctrl.sv under Icarus in ngspice's d_cosim, through kit
   cells on every pin; benches/cosim/ctrl.inc) starts everything itself: bias, the pump under preset,
   the divider's release on a reference edge (div_rst, retimed by dilaro_divsync), the preset's release
   into the acquisition gear, lock detect (the phase window of dilaro_lockdet, pd_ok) and the gear
   change; the bench's register driver in the Icarus top (bench code standing for the host) writes CTRL
   with enable and band_force and BAND_SET with the band of step 2, after rst_n; every other register
   keeps its reset value (SETTLE 38, MIN_DWELL 65: the gear changes at 1.061 us). The start is the design's: the
   divider is held in reset until the cycle before the preset's release and released on a reference
   rising edge, so the phase at the release is the circuit's own and the same in every run (printed as
   release_error_ps); the reference is an ideal clock. Two transient decks a corner from the same
   operating point, side by side where --decks-at-once is 2 (.ci/run sets it through DILARO_LOOP_DECKS
   where the machine has the cores), else one after the other:
   the lock deck (TSTOP_NS, 1.865 us), the logic at its register reset values, windows A and B:
     A  to T_STEP_NS: the preset's release, acquisition, the gear change, the tracking gear's settling
        and loopwave's LOCK_HOLD_S of lock;
     B  the reference steps its phase STEP_PS later at T_STEP_NS; COMPARE_PERIODS reference periods, to
        the run's end;
   the standby deck (STBY_TSTOP_NS, 1.86 us), no phase step, the register driver writing SETTLE =
   STBY_SETTLE and MIN_DWELL = 0 so that its first lock (a quick one: the gear at about 0.5-0.65 us)
   leaves time for windows C and D:
     C  the standby pin (driven by the Icarus top) rises STBY_ON_NS after the deck's first gear change,
        from the locked tracking gear, and falls STBY_OFF_NS after it: the logic takes the warm standby
        (HOLD: the pump, preset and gear switches open, the filter floating, the oscillator parked and
        the divider held, the bias core and the pump's keep-alive on);
     D  the warm wake (WAKE: the oscillator first, the divider released on a reference edge, the loop
        straight into the tracking gear) and the relock, to the run's end, at least 0.6 us after the
        fall.
   Why two decks (docs/notes/loop-two-decks-cost.md): the one deck of all four windows (3.065 us)
   made CI's run take 129 minutes (7759 s) on the machine of 2026-12-21, against the 120 that a
   submission has; side by side the longer of the two sets the time. The lock is simulated twice,
   and the standby deck's is a quick one;
5. measures, at the PFD's inputs and the varactors' node (dilaro.loopwave.loop_figures, on window A):
   locked, gear_kick_ps and gear_step_ps, and, from a locked run in the tracking gear only,
   static_phase_error_ps, ref_spur_dbc (the spur at fref from the control line's ripple and the
   oscillator's gain at the lock point), ref_spur_half_dbc (at fref/2, the divided logic clocks) and
   power_mw (all of the supply's power over the last 16 whole reference periods before the step: the
   IP's analog blocks and the kit cells on the logic's pins; the co-simulated logic's own gates draw
   nothing here);
6. model_error_pct (window B): the model (dilaro.model.step_response), fed with this corner's block
   figures of step 3, runs the same step from its settled tracking gear; both responses are taken
   relative to their own mean of the 10 errors before the step; the figure is the largest difference
   between the two over the COMPARE_PERIODS reference periods after the step, as a percentage of the
   step. Beside it, judged by no row: deck_lock_offset_pct (the model's oscillator table at the deck's
   lock voltage against N fref: the deck's 5 ps step slows its oscillator by 0.13 %, the tables' 4 ps by
   0.08 %, and the tank's loads differ: docs/notes/vco-step-frequency.md), model_error_deck_point_pct (the
   same comparison with the model's oscillator scaled to lock where the deck's locks), and window A's
   acquisition against that model (acq_*: from the deck's filter voltages and first error at the preset's
   release to the gear change, edge for edge: the largest difference and its time, each one's peak, its
   time to within 10 ps of its own settled error, and that error).
7. windows C and D (dilaro.standby; the standby deck's own waves and log, in the run folder's standby/): the pin's rise and fall (the Icarus
   log), en_core's fall and rise, the tank's stop and restart, the filter nodes' moves across the entry
   and at the wake's release, the first error after the release (stby_release_error_ps),
   standby_power_mw (the supply's mean power from POWER_SETTLE_S after the pin's rise to its fall,
   standby_power_analog_mw, plus the logic's in HOLD, standby_power_logic_mw: the routed netlist's,
   from the stock flow run by this bench beside its decks (LogicFlow: the routed layout's OpenRCX
   wires and clock tree, HOLD's activity from benches/logic/tb_hold.sv on 6_final.v, OpenSTA with the
   kit's Liberty nearest the corner, dilaro.logicpower), at the fast corner only (LOGIC_POWER_CORNERS:
   the row's corner; elsewhere standby_power_mw is left out with a note and the deck's part printed);
   the co-simulated logic draws nothing in the deck),
   locked's rise after the wake, and relock_time_us: from the pin's fall to the first reference edge
   from which fb - ref stays within 10 ps of window A's static phase error (signed, fb - ref: this run's
   settled tracking lock) to the run's end, held at least 0.3 us.
Every figure is printed as "name = value"; one that can't be measured is left out with a "note:" line
saying why (its row then fails). A simulation that fails exits non-zero.

One ngspice run at a time before the transients (the pump run, the band search, the operating point);
then the two transient decks (--decks-at-once) and, beside them, the block runs, one at a time; signoff
runs the benches of every corner side by side, one core each.

What the bench itself drives (not the IP): the supplies, the reference (an ideal PWL clock), rst_n,
the register writes (in the Icarus top), the output buffer's load (LOAD_FF a side) and the start state
(step 4's operating point, every node pinned, see below).

Start state and solver: an operating point with ngspice's default solver (Sparse 1.3) is run first
and every node voltage it gives is pinned by .ic for the transient (only the varactor model's internal
nodes, which the KLU solver cannot pin, and the bench's own source nodes are left out), so the
transient starts from one stated state whichever solver it uses. That state leaves the floating filter
near the supply (the logic in reset), and the forced band's 154 ns of preset does not bring C1 to the
preset voltage at slow before the release; a start with the filter pinned at the preset voltage was
tried and is not taken: at fast the lock deck's tail then drifted 1.09 ps over the lock window at the
step (docs/notes/loop-preset-start.md). The transients use ngspice's KLU solver (SOLVER): on the
machine of 2026-12-25 it cost 26 % less CPU a simulated ns than the default Sparse 1.3 (the same
150 ns lock deck at tt, two runs of each side by side: 405-421 against 556-566 CPU-s) and ran all six
decks of the tree's three corners through, with the lock rule, the kick, the static error, the spur,
the power and the model's agreement within a few hundredths of a picosecond or percent of Sparse's at
slow (docs/notes/loop-decks-ci-time.md). The same decks run the same way every time (ngspice and the
co-simulated logic are deterministic: runs of one deck give byte-equal waves), so a deck that ran
through here runs through in CI. KLU had aborted before, at tt, on the circuit of 2026-12-20 with the
shortest acquisition dwell (MIN_DWELL): "timestep too small" after Newton iterates that put -530 V and
-815 V across a varactor (the kit model's cosh overflowed), where Sparse ran through
(docs/notes/loop-klu-cosh-abort.md); a change of the top can bring that back, and --solver sparse
runs the same decks with the default solver to tell.
"""

import argparse
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import bandsearch, blocks, logicpower, loopwave, measure, model, netcheck, spice, standby, vco  # noqa: E402
from dilaro.measure import MeasureError  # noqa: E402

FREF = 156.25e6
N_DIV = 25                 # sel26 = 0: 3.90625 GHz
REF_FIRST_NS = 0.8         # the reference's first rising edge
# The lock deck's windows in order (times from the run's start; what each gives is in the module's text):
# the start and acquisition from the preset, the gear change (1.061 us at every corner: MIN_DWELL's 65
# cycles from the release), the tracking gear's settling and LOCK_HOLD_S of lock before the step (window
# A: locked, gear kick and step, static error, spurs, power); the step and COMPARE_PERIODS after it (window
# B: the model comparison). The logic runs its register reset values (SETTLE 38, MIN_DWELL 65): with
# SETTLE 16 and MIN_DWELL 0 written (the gear at 0.47-0.64 us) the slow corner's tail does not settle under
# the lock rule's bounds in time (docs/notes/loop-one-deck.md). Windows C and D are the standby deck's.
T_STEP_NS = 1600.0         # the reference's phase step: the gear changes at 1.061 us, then the tracking gear's
                           # settling and loopwave's LOCK_HOLD_S of lock before it (the lock rule is judged at
                           # least LOCK_AFTER_GEAR_S, 480 ns, after the gear change: 1.541 us). Slow's tail is
                           # the longest (the filter's zero R C1: 0.68 us there with C1 = 54 pF); with the
                           # oscillator's PMOS pair at 60 um the slow deck's line moved +0.234 ps over the 38
                           # cycles ending at 1.7 us (CI's clean-clone run c28b), with the former core +0.65 /
                           # +0.43 / +0.20 ps over those ending at 1.6 / 1.7 / 1.8 us (docs/notes/loop-c1-settling.md);
                           # with the step at 1.6 us in place of 1.7 (100 ns off the deck that set CI's time)
                           # it moved +0.258 ps (CI's clean-clone run c29a; docs/notes/loop-decks-ci-time.md)
STEP_PS = 100.0
COMPARE_PERIODS = 40       # 256 ns after the step
TSTOP_NS = T_STEP_NS + (COMPARE_PERIODS + 1) * 1e9 / FREF + 2.6   # the lock deck ends after window B's
                           # last edge and its pairing half period (1865 ns)
# The standby deck: a quick first lock (SETTLE = STBY_SETTLE and MIN_DWELL = 0 written: the gear at 676 /
# 664 / 625 ns at slow / tt / fast in CI's clean-clone run c29a), the standby pin STBY_ON_NS after
# the first gear change (the tracking gear's first settling) for STBY_OFF_NS - STBY_ON_NS, then the wake and
# the relock's window to STBY_TSTOP_NS
STBY_SETTLE = 16
STBY_ON_NS = 300.0         # after the deck's first gear change: 0.44 R C1 of the tracking gear at slow (0.68 us);
                           # what is left of the gears' static-point gap then (a few ps at most) lies inside the
                           # relock's 10 ps band. It was 600 ns (0.88 R C1); the 300 ns less keep the standby
                           # deck no longer than the lock deck, so that neither sets CI's time alone
                           # (docs/notes/loop-decks-ci-time.md)
STBY_OFF_NS = 500.0        # 200 ns high: the entry (under 100 ns: the logic's edges, the tank's stop, the pump's
                           # lines to their keep-alive), then the settled standby whose power is read from
                           # POWER_SETTLE_S (150 ns) after the rise
STBY_TSTOP_NS = 1860.0     # with the gear change by 0.76 us, at least 0.6 us after the pin's fall: the wake (the
                           # divider released about 60 ns after the fall) and a relock of 0.3 us (the row's
                           # limit) held the 0.3 us the measurement needs before the run's end
STBY_FOLDER = "standby"    # the standby deck's run folder, inside the bench's
TMAX_PS = 5.0              # 51 steps of the 3.9 GHz tank's period (trap), the 50 a cycle that frequency needs: at
                           # 8 ps (31 steps) the trapezoidal rule's phase lag, (w h)^2 / 12 = 0.33 % of the tank's
                           # frequency, moved with the step pattern by parts per million and the tank's phase
                           # wandered by about a picosecond over a microsecond, which the lock rule saw
                           # (docs/notes/loop-deck-tank-numerics.md); 0.13 % at 5 ps
LOAD_FF = 50.0             # the lane serializer's clock input, each side of outp/outn
RST_NS = 1.0               # rst_n released here
SOLVER = "klu"             # KLU: a quarter less CPU a simulated ns than Sparse 1.3 (docstring)
PUMP_KEYS = frozenset(blocks.DECK_KEYS["cp"])   # the pump deck's figures (vpreset, icp, leak): one run

DECK = """* Dilaro loop bench: the whole transistor PLL at {corner}, band {band}, solver {solver}
.include header.spice
.include cells.spice
.include $ROOT/circuits/dilaro_pll.sp
.include $ROOT/benches/cosim/ctrl.inc
* the logic's build, linked into the run folder (ngspice lowers the case of a path in sim_args)
.param dilaro_ctrl_vvp="./dilaro_ctrl.vvp"
.param dilaro_ctrl_band="+band={band}"
.param dilaro_ctrl_sel26="+sel26={sel26}"
{dev_params}
.options method=trap bypass=0 gminsteps=0 {solver}
* bypass=0: ngspice's device bypass skips a device whose terminal voltages moved less than the
* tolerances, and the charges of the devices on the slow C1 node were then lost (the note on the
* loop's C1 charge): a leak that exists only in the simulator
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* the reference: an ideal 156.25 MHz clock of the bench (30 ps edges); its phase steps {step} ps later at
* {tstep} ns
Vref ref 0 pwl({ref_pwl})
Vrst rst_n 0 pwl(0 0 {rst}n 0 {rst2}n {{vdd}})
Xpll vdd vss ref outp outn b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias clk_logic fb_cnt div_rst pd_ok ref_lost dilaro_pll
* the logic, dilaro_ctrl, with the bench's register driver: it drives the band code, the gear, the
* preset, sel26, the enables (en_core, en_cp, en_bias) and the divider's reset, and reads the lock
* detector's pd_ok
xlogic vdd vss clk_logic fb_cnt rst_n pd_ok ref_lost b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias locked ref_oob div_rst dilaro_ctrl
* the output buffer's stated load
Cloadp outp 0 {load}f
Cloadn outn 0 {load}f
{start}
{save}
{analysis}
.end
"""

SAVE = (".save v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) v(locked) v(en_core) v(en_cp) v(preset) v(pd_ok) "
        "v(div_rst) v(outp) v(outn) i(Vdd) v(en_bias) v(xpll.ta) v(xpll.tb) v(xpll.xlpf.c1t)")
WAVES = ("v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) i(vdd) v(locked) v(en_cp) v(preset) v(pd_ok) v(div_rst) "
         "v(outp) v(outn) v(en_core) v(en_bias) v(xpll.ta) v(xpll.tb) v(xpll.xlpf.c1t)")
TRAN = """.tran {tmax}p {tstop}n 0 {tmax}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves_file} {waves}
.endc"""

# the columns of the standby and wake's figures (window C and D), read from the same waves file
STBY_COLUMNS = dict(loopwave.FIGURE_COLUMNS, preset="v(preset)", div_rst="v(div_rst)", en_core="v(en_core)",
                    en_bias="v(en_bias)", ta="v(xpll.ta)", tb="v(xpll.tb)", c1="v(xpll.xlpf.c1t)",
                    locked="v(locked)", en_cp="v(en_cp)")

OP = """.control
op
print all > op_nodes.txt
.endc"""

# the bench's own source nodes (not pinned: their sources hold them) and the varactor model's internal
# node, which KLU cannot pin (it has no element of its own on the matrix's diagonal)
UNPINNED = re.compile(r"^(vdd|vss|ref|rst_n|0)$|cg_int")


def reference_rises(t_first_ns, t_end_ns, jumps=()):
    """[(unshifted, shifted)] rising edges of the reference (ns): t_first + k Tref, each moved later by
    the jumps (t_ns, shift_ps) whose time its unshifted time has reached."""
    tref = 1e9 / FREF
    out, k = [], 0
    while True:
        t0 = t_first_ns + k * tref
        t = t0 + sum(shift for at, shift in jumps if t0 >= at) * 1e-3
        if t > t_end_ns:
            return out
        out.append((t0, t))
        k += 1


def reference_pwl(vdd, t_first_ns, t_end_ns, jumps=(), edge_ps=30.0):
    """The ideal reference as PWL points: rising edges at t_first + k Tref, each moved later by the sum
    of the jumps (t_ns, shift_ps) whose time it has reached; 50 % duty, except that a pulse ends 0.1 ns
    before the next one rises when a backward jump would make them overlap; linear edges of edge_ps.
    Times in ns, written to 1e-6 ns."""
    tref = 1e9 / FREF
    e = edge_ps * 1e-3
    rises = [shifted for _, shifted in reference_rises(t_first_ns, t_end_ns, jumps)]
    pts = [(0.0, 0.0)]
    for i, t in enumerate(rises):
        fall = t + tref / 2
        if i + 1 < len(rises):
            fall = min(fall, rises[i + 1] - 0.1 - e)
        pts += [(t, 0.0), (t + e, vdd), (fall, vdd), (fall + e, 0.0)]
    pts.append((pts[-1][0] + 1.0, 0.0))
    times = [round(t, 6) for t, _ in pts]
    if any(b <= a for a, b in zip(times, times[1:])):
        k = next(i for i, (a, b) in enumerate(zip(times, times[1:])) if b <= a)
        raise ValueError(f"reference_pwl: the points at {times[k]:.6f} and {times[k + 1]:.6f} ns don't move forward "
                         "(a first edge at 0, or a backward jump of nearly a period)")
    return " ".join(f"{t:.6f}n {v:g}" for t, v in pts)


def deck(corner_name, corner, band, start="", analysis=None, solver=SOLVER, tstop_ns=TSTOP_NS, full=True,
         min_dwell=None, standby=False):
    """A loop deck. The lock deck (standby = False): the logic's register reset values (min_dwell,
    development: MIN_DWELL written) and, when full, the reference's phase step of STEP_PS at T_STEP_NS
    (full = False, development: a shorter run without it). The standby deck (standby = True): no step,
    SETTLE = STBY_SETTLE and MIN_DWELL = 0 written, the standby pin from STBY_ON_NS to STBY_OFF_NS after
    the first gear change, to tstop_ns (STBY_TSTOP_NS)."""
    vdd = corner["vdd"]
    jumps = [(T_STEP_NS, STEP_PS)] if full and not standby else []
    if standby:
        if min_dwell not in (None, 0):
            raise ValueError(f"deck: the standby deck writes MIN_DWELL = 0, not the {min_dwell} asked for")
        min_dwell = 0
    params = [] if min_dwell is None else [f'.param dilaro_ctrl_min_dwell="+min_dwell={int(min_dwell)}"']
    if standby:
        params += ['* the standby deck: a quick first lock, then the warm standby by the pin (the Icarus top',
                   '* drives it), times from the first gear change',
                   f'.param dilaro_ctrl_settle="+settle={STBY_SETTLE}"',
                   f'.param dilaro_ctrl_standby_on="+standby_on_ns={STBY_ON_NS:.0f}"',
                   f'.param dilaro_ctrl_standby_off="+standby_off_ns={STBY_OFF_NS:.0f}"',
                   '.param dilaro_ctrl_standby_ref="+standby_after_gear=1"']
    return DECK.format(corner=corner_name, band=band, sel26=0 if N_DIV == 25 else 1, solver=solver,
                       step=STEP_PS if jumps else 0, tstep=T_STEP_NS,
                       ref_pwl=reference_pwl(vdd, REF_FIRST_NS, tstop_ns + 10, jumps),
                       rst=RST_NS, rst2=RST_NS + 0.1, load=LOAD_FF, start=start,
                       dev_params="\n".join(params), save=SAVE,
                       analysis=analysis if analysis is not None
                       else TRAN.format(tmax=TMAX_PS, tstop=f"{tstop_ns:.3f}", waves_file="loop_waves.txt",
                                        waves=WAVES))


def release_phase(t, ref, fb, t_release, vdd):
    """fb - ref (s) at the first reference rising edge after t_release (the preset's release), paired with
    the nearest fb rising edge; MeasureError when either is missing."""
    ref_e = measure.rising_edges(t, ref, vdd / 2)
    fb_e = measure.rising_edges(t, fb, vdd / 2)
    after = ref_e[ref_e > t_release]
    if len(after) == 0 or len(fb_e) == 0:
        raise MeasureError("no reference or fb edge after the preset's release")
    r0 = after[0]
    return float(fb_e[np.argmin(np.abs(fb_e - r0))] - r0)


def pinned_start(op_output):
    """.ic lines for every node voltage of an operating point printed by `print all` ("name = value" lines;
    other lines are skipped). Branch currents (#branch, i(...)) and device values (@) are not nodes; the
    bench's own source nodes and the varactors' internal nodes (UNPINNED) are left free. A node whose
    value is not a finite number raises (it would otherwise be left unpinned), as do fewer than 50 nodes."""
    lines = []
    for raw in op_output.splitlines():
        m = re.match(r"\s*([^\s=]+)\s*=\s*(\S+)\s*$", raw)
        if not m:
            continue
        name = m.group(1)
        if "#" in name or name.startswith("i(") or "@" in name:
            continue
        name = name[2:-1] if name.startswith("v(") else name
        if UNPINNED.search(name):
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise spice.SimError(f"the operating point gives {name} = {m.group(2)}: not a number")
        lines.append(f".ic v({name})={m.group(2)}")
    if len(lines) < 50:
        raise spice.SimError(f"the operating point gave {len(lines)} node voltages; a whole loop has hundreds")
    return "\n".join(lines)


def link_logic(folder):
    vvp = ROOT / "build" / "cosim" / "dilaro_ctrl.vvp"
    if not vvp.exists():
        raise spice.SimError(f"{vvp} is not built: run make build first")
    link = Path(folder) / "dilaro_ctrl.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(vvp)


def search_band(folder, corner_name, vpreset, target, parallel=3):
    """The logic's band search (dilaro.bandsearch.sar, the rule of rtl/dilaro_band_search.sv) over the
    oscillator's own runs at vpreset (dilaro.vco.run_band, one control point a run; the codes of a
    search step run side by side). Returns (band, {code: f_hz})."""
    def freq(codes):
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
            runs = list(pool.map(lambda c: vco.run_band(folder, corner_name, c, (vpreset,)), codes))
        return {c: pts[vpreset]["f_hz"] for c, pts in zip(codes, runs)}

    band, seen, trials = bandsearch.sar(freq, target)
    for code, f, fast in trials:
        print(f"note: band search: code {code} at {f / 1e9:.5f} GHz: {'too fast, kept' if fast else 'cleared'}")
    return band, seen


def model_error(times, errors, t_step, m_t, m_e, step_s, periods=COMPARE_PERIODS):
    """Largest difference between the transistor and model step responses, % of the step.

    Transistors: the phase errors at the reference edges after t_step, less the mean of the 10 before
    it. Model: (m_t, m_e) from dilaro.model.step_response, m_t from the first stepped edge, m_e already
    relative to its own pre-step mean. The k-th edge after the step is compared with the model's k-th,
    for k < periods: the model's m_t[k] must equal the transistors' k-th edge time after the step less
    the first's within 1 % of a period (the same edges, none missing). Returns (pct, the transistors'
    response). MeasureError when either response is short of edges, the edges disagree, the step is not
    positive, or an input has nan or inf or unequal lengths.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    m_t = np.asarray(m_t, dtype=float)
    m_e = np.asarray(m_e, dtype=float)
    if times.shape != errors.shape or m_t.shape != m_e.shape or times.ndim != 1 or m_t.ndim != 1:
        raise MeasureError(f"model comparison: {times.shape} times for {errors.shape} errors, "
                           f"{m_t.shape} model times for {m_e.shape} model errors")
    if not all(np.isfinite(x).all() for x in (times, errors, m_t, m_e)) or not step_s > 0:
        raise MeasureError(f"model comparison: nan or inf in the responses, or a step of {step_s} s")
    before = errors[times < t_step]
    after = errors[times >= t_step]
    if len(before) < 10 or len(after) < periods or len(m_e) < periods:
        raise MeasureError(f"model comparison: {len(before)} errors before the step, {len(after)} after, "
                           f"{len(m_e)} from the model; 10, {periods} and {periods} are needed")
    t_after = times[times >= t_step][:periods]
    period = 1 / FREF
    if np.abs((t_after - t_after[0]) - m_t[:periods]).max() > 0.01 * period:
        raise MeasureError("model comparison: the model's edges (from the first stepped one) are not the "
                           "transistors' edges after the step")
    tr = after[:periods] - before[-10:].mean()
    diff = np.abs(tr - m_e[:periods])
    return float(diff.max() / step_s * 100), tr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/loop-CORNER)")
    parser.add_argument("--solver", default=SOLVER, choices=("klu", "sparse"))
    parser.add_argument("--tstop-ns", type=float, default=None,
                        help="development: a shorter run (no step, no standby)")
    parser.add_argument("--band", type=int, default=None, help="development: skip the search, use this band")
    parser.add_argument("--min-dwell", type=int, default=None,
                        help="development: MIN_DWELL written by the register driver (default: its reset value)")
    parser.add_argument("--no-model", action="store_true", help="development: no block runs, no model comparison")
    parser.add_argument("--remeasure", action="store_true",
                        help="development: no simulation; the figures again from the run folder's waves, log, "
                             "model_params.json and loop_info.json (a full run's)")
    parser.add_argument("--decks-at-once", type=int, default=int(os.environ.get("DILARO_LOOP_DECKS", "1")),
                        help="transient decks run side by side (default $DILARO_LOOP_DECKS, else 1: .ci/run "
                             "sets 2 where the machine has the cores)")
    parser.add_argument("--parallel", type=int, default=1,
                        help="ngspice runs at once in the band search and the block runs (default 1: signoff "
                             "runs every corner's bench side by side, a core each)")
    args = parser.parse_args(argv)
    if args.tstop_ns is None:
        args.tstop_ns = TSTOP_NS
    started = time.time()
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    # absolute: the logic's flow (LogicFlow) runs make from a folder of its own, where a relative --out
    # named another place (a by-hand run with --out build/runs/X lost the logic's HOLD power)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"loop-{name}").resolve()
    spice.prepare(folder, corner)
    full = args.tstop_ns >= TSTOP_NS
    if not full:
        print("note: development run: shorter than the deck, so no phase step and no standby")
    if args.remeasure:
        import json
        band = json.loads((folder / "loop_info.json").read_text())["band"]
        params_raw = json.loads((folder / "model_params.json").read_text())
        print(f"note: development run: remeasured from {folder}'s waves and block figures, nothing simulated")
    else:
        # the logic's routed netlist and its HOLD power, beside the decks (one more process for about
        # 9 minutes of the bench's first quarter hour), at the corner the standby row binds only
        logic_job = LogicFlow(folder / "logic_flow", name) if full and name in LOGIC_POWER_CORNERS else None
        band, params_raw = simulate(args, name, corner, folder, full)
    figures_of_run(args, name, corner, folder, full, band, params_raw, started,
                   logic_job=None if args.remeasure else logic_job)


def simulate(args, name, corner, folder, full):
    """Steps 1-4 of the module's text: the band, the operating point, the block runs, the transient.
    Returns (band, the block runs' figures)."""
    # the pump's deck gives the preset voltage (for the band search and the start) and, in the same run,
    # the pump's currents and leak that the model takes: it runs once, here
    pre = blocks.measure(folder / "blocks-pre", name, parallel=1, only=PUMP_KEYS, progress=False)
    vpreset = pre["vpreset"]
    print(f"vpreset_v = {vpreset:.5g}")
    target = N_DIV * FREF
    if args.band is None:
        band, seen = search_band(folder / "band", name, vpreset, target, parallel=args.parallel)
    else:
        band, seen = args.band, {}
    print(f"preset_band = {band}")
    if band in seen:
        print(f"f_preset_ghz = {seen[band] / 1e9:.6g}")

    spice.prepare(folder / "op", corner)
    link_logic(folder / "op")
    link_logic(folder)
    # the varactors' nodes near where they settle (the filter at vpreset, the stopped tank at vdd): a
    # Newton step from zero overflows the varactor model's cosh (docs/notes/loop-op-cosh-overflow.md)
    nodeset = (f".nodeset v(xpll.vc3)={vpreset:.4f} v(xpll.vctrl)={vpreset:.4f} v(xpll.xlpf.c1t)={vpreset:.4f}"
               f" v(xpll.ta)={corner['vdd']:.3f} v(xpll.tb)={corner['vdd']:.3f}")
    op_deck = deck(name, corner, band, start=nodeset, analysis=OP, solver="", tstop_ns=args.tstop_ns, full=full,
                   min_dwell=args.min_dwell)
    op_deck = re.sub(r"(?m)^\.save .*$", "* (every vector kept for the operating point)", op_deck)
    # Operating point: gmin stepping (noopiter) from the nodesets. Its failed intermediate Newton steps
    # may overflow the varactor model's cosh ("Error: ... out of range for cosh"); those lines are
    # tolerated here only, and only when ngspice then says that a stepping completed and printed the
    # node voltages: the solution is then a converged operating point. The transient itself tolerates
    # nothing.
    op_deck = op_deck.replace(" gminsteps=0 ", " noopiter ")
    op_out = spice.run(op_deck, folder / "op", "loop_op", tolerate=re.compile(r"out of range for cosh"),
                       rule="loop", tmax=TMAX_PS * 1e-12)
    overflows = op_out.count("out of range for cosh")
    if overflows:
        tail = op_out[op_out.rindex("out of range for cosh"):]
        if not re.search(r"(?i)stepping completed", tail) or not (folder / "op" / "op_nodes.txt").exists():
            raise spice.SimError(f"the operating point did not converge after {overflows} cosh overflows "
                                 f"(see {folder / 'op' / 'loop_op.log'})")
        print(f"note: operating point: {overflows} cosh overflows of the varactor model in gmin stepping's "
              "intermediate steps, then converged (docs/notes/loop-op-cosh-overflow.md)")
    # the pinned start goes into the deck itself (its own .ic lines, which the netlist check reads as the
    # bench's), not through an include
    start = ("* the start: the operating point of op/loop_op.sp, every node pinned\n"
             + pinned_start((folder / "op" / "op_nodes.txt").read_text()))
    text = deck(name, corner, band, start=start, solver=args.solver, tstop_ns=args.tstop_ns,
                full=full, min_dwell=args.min_dwell)
    if args.min_dwell is not None:
        print(f"note: development run: MIN_DWELL = {args.min_dwell} written, not its reset value")
    decks = [("lock", text, folder, args.tstop_ns)]
    if full:
        # the standby deck from the same pinned start, in its own folder (its loop.log and loop_waves.txt)
        sfolder = folder / STBY_FOLDER
        spice.prepare(sfolder, corner)
        link_logic(sfolder)
        decks.append(("standby", deck(name, corner, band, start=start, solver=args.solver,
                                      tstop_ns=STBY_TSTOP_NS, standby=True), sfolder, STBY_TSTOP_NS))
    at_once = max(1, min(len(decks), args.decks_at_once))
    print(f"note: {len(decks)} transient deck(s) ({', '.join(d[0] for d in decks)}), {at_once} at a time",
          flush=True)

    def run_deck(item):
        label, deck_text, where, tstop = item
        t0 = time.time()
        print(f"note: the {label} deck's transient ({tstop:.0f} ns) starts", flush=True)
        spice.run(deck_text, where, "loop", rule="loop", tmax=TMAX_PS * 1e-12)
        print(f"note: the {label} deck's transient done in {time.time() - t0:.0f} s", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=at_once) as pool:
        runs = [pool.submit(run_deck, item) for item in decks]
        # the block runs that feed the model (one ngspice run at a time), beside the transients: the decks
        # take nothing from them (the band and the preset voltage come from the pump run and the search
        # above), and they take nothing from the decks, so they no longer hold the decks' start back by
        # their minutes (docs/notes/loop-decks-ci-time.md)
        if args.no_model:
            params_raw = pre
        else:
            t0 = time.time()
            params_raw = blocks.measure(folder / "blocks", name, args.parallel, [band], blocks.LOOP_KEYS - PUMP_KEYS)
            params_raw = dict(params_raw, runs=dict(params_raw.get("runs", {}), **pre.get("runs", {})),
                              **{k: pre[k] for k in PUMP_KEYS})
            print(f"note: block runs done in {time.time() - t0:.0f} s, beside the transients", flush=True)
        for run in runs:
            run.result()
    params_raw = dict(params_raw, vpreset=vpreset)
    return band, params_raw


def figures_of_run(args, name, corner, folder, full, band, params_raw, started, logic_job=None):
    """Steps 5-7 of the module's text: every figure from the run folder's waves and log."""
    columns = dict(STBY_COLUMNS) if full else dict(loopwave.FIGURE_COLUMNS, preset="v(preset)",
                                                   div_rst="v(div_rst)", c1="v(xpll.xlpf.c1t)")
    t, waves = loopwave.read_loop_waves(folder / "loop_waves.txt", columns)
    # window A ends just before the first stepped reference edge: the first whose unshifted time is at or
    # after T_STEP_NS
    t_step = next(sh for un, sh in reference_rises(REF_FIRST_NS, args.tstop_ns + 10, [(T_STEP_NS, STEP_PS)])
                  if un >= T_STEP_NS) * 1e-9 if full else None
    t_stop = t_step - 0.1e-9 if full else None
    # the oscillator gain at the lock point: the band's table, at the mean control voltage of the end
    vc3_end = float(waves["vc3"][(t > (t_stop or t[-1]) - 100e-9) & (t <= (t_stop or t[-1]))].mean())
    if args.no_model:
        kv = 200e6
        print("note: --no-model: the spur uses a stand-in gain of 200 MHz/V")
    else:
        params = model.load_params(params_raw)
        kv = model.kv_at(params, band, vc3_end)
    print(f"vc3_lock_v = {vc3_end:.5g}")
    print(f"kvco_mhz_per_v = {kv / 1e6:.5g}")
    releases = measure.rising_edges(t, -waves["preset"], -corner["vdd"] / 2)
    if len(releases) == 0:
        raise MeasureError("the logic never released the preset")
    t_preset_end = float(releases[0])
    print(f"preset_release_ns = {t_preset_end * 1e9:.6g}")
    # the start the design sets: the divider released on a reference edge one clk_logic cycle earlier
    div_rel = measure.rising_edges(t, -waves["div_rst"], -corner["vdd"] / 2)
    div_rel = div_rel[div_rel < t_preset_end]
    if len(div_rel):
        print(f"div_release_ns = {float(div_rel[-1]) * 1e9:.6g}")
    print(f"release_error_ps = {release_phase(t, waves['ref'], waves['fb'], t_preset_end, corner['vdd']) * 1e12:.5g}")
    figures, extras = loopwave.loop_figures(t, waves, FREF, kv, t_preset_end, corner["vdd"], N_DIV,
                                              t_stop=t_stop)
    for line in loopwave.note_lines(extras):
        print(line)
    t_switch = extras["t_switch"]
    print(f"gear_change_ns = {float('nan') if t_switch is None else t_switch * 1e9:.6g}")
    # how clean the acquisition was: the time the control line spent past the pump's matched window,
    # and the spread of the 10 phase errors before the gear change (the kick is measured only when it
    # is 3 ps or less)
    # the reference's and fb's rising edges over the whole run, found once (windows A's acquisition, the
    # control line's rail time, window B's comparison)
    ref_all = measure.rising_edges(t, waves["ref"], corner["vdd"] / 2)
    fb_all = measure.rising_edges(t, waves["fb"], corner["vdd"] / 2)
    cyc = ref_all[(ref_all >= t_preset_end) & (ref_all <= (t_stop or t[-1]))]
    rail_total, rail_longest = loopwave.rail_time(t, waves["vctrl"], corner["vdd"], cyc)
    print(f"control_rail_ns = {rail_total * 1e9:.4g}")
    print(f"control_rail_longest_ns = {rail_longest * 1e9:.4g}")
    if t_switch is not None:
        e_before = extras["errors"][extras["times"] < t_switch][-10:]
        if len(e_before) == 10:
            print(f"pre_switch_span_ps = {(e_before.max() - e_before.min()) * 1e12:.4g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    # window A's acquisition against the model (figures beside the rows, none judged): the model about
    # the deck's own lock point (deck_point_params), started from the deck's filter voltages and first
    # error at the preset's release, in the acquisition gear to the deck's gear change
    deck_point = None
    if not args.no_model:
        try:
            deck_point = deck_point_params(params_raw, band, vc3_end, N_DIV * FREF)
            print(f"deck_lock_offset_pct = {(1 / deck_point[0] - 1) * 100:.4g}")
            if t_switch is None:
                raise MeasureError("the gear never changed")
            ref_a = cyc[cyc < t_switch]
            if len(ref_a) < 20:
                raise MeasureError(f"{len(ref_a)} reference edges between the preset's release and the gear change")
            tr_t, tr_e = measure.phase_errors(ref_a, fb_all, tref=1 / FREF)
            state = [float(np.interp(t_preset_end, t, waves[k])) for k in ("c1", "vctrl", "vc3")]
            m_t, m_e = model_acquisition(deck_point[1], band, state, float(ref_a[0]) - t_preset_end, float(tr_e[0]),
                                         t_switch - t_preset_end)
            acq = acquisition_compare(tr_t - t_preset_end, tr_e, m_t, m_e)
            for key in ("edges", "peak_ps", "model_peak_ps", "diff_ps", "diff_at_us", "settle_us", "model_settle_us",
                        "settled_ps", "model_settled_ps"):
                if acq[key] is not None:
                    print(f"acq_{key} = {acq[key]:.5g}")
            for side, reason in acq["not_settled"].items():
                print(f"note: acq_{side}settle_us: not settled by the gear change: {reason}")
        except (MeasureError, model.ModelError, ValueError) as error:
            print(f"note: the acquisition's comparison with the model: not measured: {error}")

    info = {"corner": name, "band": band, "n": N_DIV, "step_ps": STEP_PS, "periods": COMPARE_PERIODS}
    if extras.get("static_error_s") is not None:
        # signed as the phase errors (fb - ref), which the relock (window D) is timed to; the row's
        # figure static_phase_error_ps is its magnitude
        info["static_error_ps"] = extras["static_error_s"] * 1e12
    if full:
        info["t_step_s"] = t_step
        # window B ends with its last edge's pairing half period; the standby (window C) starts after it
        t_b_end = compare_end(t_step)
        info["t_compare_end_s"] = t_b_end
    if full and not args.no_model:
        import json
        (folder / "model_params.json").write_text(json.dumps(params_raw, indent=1))
        try:
            chosen = compared_edges(ref_all, t_step)
            times, errors = measure.phase_errors(chosen, fb_all, tref=1 / FREF)
            m_t, m_e = model.step_response(params, band, N_DIV, step_s=STEP_PS * 1e-12)
            np.savetxt(folder / "model_step.txt", np.column_stack([m_t, m_e]),
                       header="generated by benches/loop.py: the model's phase-step response, t (s) from the "
                              "first stepped edge, e (s) less its mean before the step")
            pct, _ = model_error(times, errors, t_step, m_t, m_e, STEP_PS * 1e-12)
            info["model_error_pct"] = pct
            print(f"model_error_pct = {pct:.4g}")
            # beside the row's figure (not judged): the same comparison with the model about the deck's
            # own lock point (its oscillator scaled to lock where the deck's does)
            try:
                if deck_point is None:
                    raise MeasureError("no model about the deck's lock point (see deck_lock_offset_pct's note)")
                m_t2, m_e2 = model.step_response(deck_point[1], band, N_DIV, step_s=STEP_PS * 1e-12)
                pct2, _ = model_error(times, errors, t_step, m_t2, m_e2, STEP_PS * 1e-12)
                print(f"model_error_deck_point_pct = {pct2:.4g}")
            except (MeasureError, model.ModelError) as error:
                print(f"note: model_error_deck_point_pct: not measured: {error}")
        except (MeasureError, model.ModelError) as error:
            print(f"note: model_error_pct: not measured: {error}")
    import json
    (folder / "loop_info.json").write_text(json.dumps(info, indent=1))
    if full:
        # the logic's power in HOLD (the co-simulated logic draws no current in the deck): its routed
        # netlist's, made beside the decks (LogicFlow)
        if logic_job is not None:
            logic_w, logic_error = logic_job.result()
        elif name not in LOGIC_POWER_CORNERS:
            logic_w, logic_error = None, (f"the logic's routed HOLD power is read at {', '.join(LOGIC_POWER_CORNERS)} only, "
                                          "the corner the standby row binds (its flow costs about 9 CPU-minutes)")
        else:
            logic_w, logic_error = None, "no flow run (remeasured)"
        standby_figures(folder / STBY_FOLDER, corner, extras.get("static_error_s"), logic_w=logic_w,
                        logic_error=logic_error)
    print(f"note: loop bench took {time.time() - started:.0f} s")


def scaled_tables(params_raw, factor):
    """A copy of the model's parameter dictionary with every band's oscillator table read `factor` times
    as fast (f -> factor f at every control voltage; nothing else changed). ValueError unless factor is
    a finite positive number within 2 % of 1 (a scale, not a different oscillator)."""
    import copy
    if not (np.isfinite(factor) and abs(factor - 1) < 0.02):
        raise ValueError(f"scaled_tables: a factor of {factor}")
    out = copy.deepcopy(dict(params_raw))
    out["tables"] = {b: dict(t, f=[float(f) * factor for f in t["f"]]) for b, t in params_raw["tables"].items()}
    return out


def deck_point_params(params_raw, band, vc3_lock, f_target):
    """(factor, the model's parameters with its oscillator scaled so that the band's table gives f_target
    at vc3_lock, the deck's own lock voltage): the model about the deck's operating point. The factor is
    f_target over the table's frequency there; its offset from 1 is how far the model's oscillator (the
    tuning bench's) lies from the deck's at the deck's lock (the kit's trapezoidal rule at the deck's
    8 ps step, the tank's loads: docs/notes/vco-step-frequency.md)."""
    factor = f_target / model.f_at(model.load_params(params_raw), band, vc3_lock)
    return factor, model.load_params(scaled_tables(params_raw, factor))


def acquisition_compare(tr_times, tr_errors, m_times, m_errors, tol_s=10e-12):
    """The acquisition's transistor and model phase errors side by side, edge for edge, both timed from
    the preset's release: {"edges", "peak_ps", "model_peak_ps", "diff_ps" (the largest |e_tr - e_m|),
    "diff_at_us", "settle_us", "model_settle_us" (dilaro.standby.settle_time's rule, the one of the
    model's lock_run, each to its own settled value), "settled_ps", "model_settled_ps"}; a side that is
    not settled by its last edge (settle_time's MeasureError: still drifting, too short a stretch) has
    None for its two settle figures and its reason under "not_settled". The k-th transistor edge is compared with the model's k-th: their
    times must agree within 1 % of a reference period. MeasureError when either has fewer than 20
    edges, the edges disagree, or an input is garbled."""
    tr_times, tr_errors, m_times, m_errors = (np.asarray(x, dtype=float) for x in
                                              (tr_times, tr_errors, m_times, m_errors))
    if tr_times.shape != tr_errors.shape or m_times.shape != m_errors.shape or tr_times.ndim != 1 \
            or m_times.ndim != 1:
        raise MeasureError("acquisition: times and errors of unequal shapes")
    k = min(len(tr_times), len(m_times))
    if k < 20 or not all(np.isfinite(x[:k]).all() for x in (tr_times, tr_errors, m_times, m_errors)):
        raise MeasureError(f"acquisition: {len(tr_times)} transistor and {len(m_times)} model edges "
                           "(at least 20 each, finite)")
    if np.abs(tr_times[:k] - m_times[:k]).max() > 0.01 / FREF:
        raise MeasureError("acquisition: the model's edges are not the transistors' edges")
    d = tr_errors[:k] - m_errors[:k]
    worst = int(np.argmax(np.abs(d)))
    out = {"edges": k, "peak_ps": float(np.abs(tr_errors[:k]).max() * 1e12),
           "model_peak_ps": float(np.abs(m_errors[:k]).max() * 1e12), "diff_ps": float(abs(d[worst]) * 1e12),
           "diff_at_us": float(tr_times[worst] * 1e6), "not_settled": {}}
    for side, (tt, ee) in (("", (tr_times, tr_errors)), ("model_", (m_times, m_errors))):
        try:
            t_s, e_s = standby.settle_time(tt[:k], ee[:k], tt[0], tol_s)
            out[f"{side}settle_us"], out[f"{side}settled_ps"] = t_s * 1e6, e_s * 1e12
        except MeasureError as error:
            out[f"{side}settle_us"] = out[f"{side}settled_ps"] = None
            out["not_settled"][side or "transistors_"] = str(error)
    return out


def model_acquisition(params, band, state, t_first_ref, e_first, t_end, n=N_DIV):
    """The model's acquisition from the deck's own state at the preset's release (time 0): the filter's
    nodes state = (v_C1, v_ctrl, v_c3), the first reference edge t_first_ref after it, and the
    oscillator's phase set (a fixed-point correction on a one-period run, at most 8 passes: each moves the
    phase by the first error's miss over the fb period) so that the first error is e_first;
    the acquisition gear, pump on, to t_end. Returns (times, errors) of its reference edges."""
    def run(phase, t_stop):
        loop = model.Loop(params, band, n, params.vpreset, ref_delay=t_first_ref - 1 / params.fref, acq=True)
        loop.x = [float(v) for v in state]
        loop.phi = phase * loop.n
        loop.advance(t_stop, acq=True, en_cp=True, preset=False)
        return loop.phase_errors()

    t_fb = n / model.f_at(params, band, float(state[2]))
    phase = 0.5
    for _ in range(8):
        _, e = run(phase, t_first_ref + 1 / params.fref)
        if len(e) == 0:
            raise MeasureError("acquisition: the model gave no reference edge after the release")
        if abs(e[0] - e_first) < 1e-15:
            break
        phase = (phase + (e[0] - e_first) / t_fb) % 1.0
    else:
        raise MeasureError(f"acquisition: the model's first error {e[0] * 1e12:.4g} ps does not reach the "
                           f"deck's {e_first * 1e12:.4g} ps")
    return run(phase, t_end)


def compared_edges(ref_edges, t_step, before=20, periods=COMPARE_PERIODS):
    """The reference edges that window B's comparison pairs with fb: the `before` edges before t_step
    (the step's time as the reference's PWL has it) and the `periods` from it on. The measured edges
    cross vdd/2 half way up their 30 ps ramp, after the PWL's times, so the selection counts edges, not
    times: a bound at compare_end() plus the pairing half period cut the last compared edge
    (CI's run of commit ff1a5d2: 39 errors after the step for 40). MeasureError when fewer than
    `periods` edges follow t_step."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    idx = np.nonzero(ref_edges >= t_step)[0]
    if len(idx) < periods:
        raise MeasureError(f"window B: {len(idx)} reference edges from the step on; {periods} are needed")
    first = int(idx[0])
    return ref_edges[max(0, first - before):first + periods]


def compare_end(t_step):
    """The end of window B (s): the last compared reference edge (the COMPARE_PERIODS-th from the first
    stepped one, t_step) and its pairing half period."""
    return t_step + (COMPARE_PERIODS - 1 + 0.5) / FREF


# The corners at which the bench runs the flow for the logic's HOLD power (LogicFlow): the standby row's
LOGIC_POWER_CORNERS = ("fast",)


class LogicFlow:
    """The logic's routed netlist and its power in HOLD at this bench's corner, made beside the decks:
    in a thread, the stock flow on rtl/*.sv with flow/config.mk (benches/flow.py's run_flow, in
    <folder>/orfs), the routed layout's OpenRCX extraction at the corner's Liberty (run_corner, which
    writes the SPEF), then benches/logic/tb_hold.sv on 6_final.v for HOLD's activity and OpenSTA with
    that SPEF (dilaro.logicpower). result() waits for it: (W, None), or (None, the reason)."""

    def __init__(self, folder, corner_name):
        import threading
        self.folder, self.corner = Path(folder), corner_name
        self._out = (None, "not run")
        self._thread = threading.Thread(target=self._run, daemon=True)
        self._thread.start()

    def _run(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import flow as flowbench
        try:
            code, results, _, _ = flowbench.run_flow(self.folder / "orfs")
            if code != 0:
                raise logicpower.PowerError(f"the flow stopped (make exit {code}); see {self.folder / 'orfs' / 'flow.log'}")
            flowbench.run_corner(self.corner, results / "6_final.odb", self.folder)
            netlist = results / "6_final.v"
            vcd = logicpower.hold_vcd(netlist, self.folder / "hold")
            groups = logicpower.sta_power(netlist, vcd, flowbench.CORNER_LIBS[self.corner], self.folder / "hold",
                                          spef=self.folder / f"sta_{self.corner}" / f"6_final_{self.corner}.spef")
            self._out = (groups["Total"]["total"], None)
        except (logicpower.PowerError, flowbench.BenchError, OSError, KeyError) as error:
            self._out = (None, f"{type(error).__name__}: {error}")

    def result(self):
        self._thread.join()
        return self._out


def standby_figures(folder, corner, settled_s, t_after=None, logic_w=None, logic_error=None):
    """Windows C and D's figures (dilaro.standby), from the standby deck's own waves and log in folder:
    printed as "name = value"; one that can't be measured is left out with a "note:" line (its row then
    fails). settled_s: the settled error that the relock is timed to (the lock deck's static phase error,
    signed as the phase errors, fb - ref: this circuit's settled tracking lock at this corner and band);
    None leaves relock_time_us out. t_after: the time before which the standby pin must not rise; None:
    the deck's first gear change (the standby is entered from the locked tracking gear). logic_w: the
    logic's power in HOLD (W, dilaro.logicpower at this corner; the co-simulated logic draws nothing in
    the deck): standby_power_mw is the deck's supply power (standby_power_analog_mw) plus it
    (standby_power_logic_mw); None leaves standby_power_mw out with a note (logic_error: why)."""
    vdd = corner["vdd"]
    level = vdd / 2

    def fig(key, value, fmt=".6g"):
        print(f"{key} = {value:{fmt}}")

    try:
        t, w = loopwave.read_loop_waves(folder / "loop_waves.txt", STBY_COLUMNS)
        ev = standby.log_events((folder / "loop.log").read_text())
    except (MeasureError, OSError, ValueError) as error:
        print(f"note: standby: not measured: {error}")
        return
    if t_after is None:
        t_after = ev["gear"]
    if ev["rise"] <= t_after:
        print(f"note: standby: not measured: the pin rose at {ev['rise'] * 1e9:.6g} ns, not after "
              f"{t_after * 1e9:.6g} ns (the first gear change, or the given time)")
        return
    fig("stby_gear_change_ns", ev["gear"] * 1e9)
    fig("stby_pin_rise_ns", ev["rise"] * 1e9)
    fig("stby_pin_fall_ns", ev["fall"] * 1e9)
    try:
        t_off = standby.first_crossing(t, w["en_core"], level, ev["rise"], rising=False, what="en_core")
        t_on = standby.first_crossing(t, w["en_core"], level, ev["fall"], what="en_core")
        fig("stby_en_core_fall_ns", t_off * 1e9)
        fig("stby_en_core_rise_ns", t_on * 1e9)
        # the warm standby, or no figure of it: a cold one (the bias off, the filter preset) is not what
        # the rows time
        if float(w["en_bias"][(t > t_off) & (t < t_on)].min()) < level:
            raise MeasureError("en_bias fell in the standby: the logic took the cold standby, not the warm one")
        if float(w["preset"][(t > t_off) & (t < t_on)].max()) > level:
            raise MeasureError("the preset rose in the standby: the logic took the cold standby, not the warm one")
        stop, restart = standby.osc_stop_restart(t, w["ta"] - w["tb"], standby.OSC_SWING_V, t_off, t_on)
        fig("stby_osc_stop_ns", stop * 1e9)
        fig("stby_osc_restart_ns", restart * 1e9)
        # the filter's nodes: before the entry, through the settled standby, at the divider's release
        pre = (t > ev["rise"] - 12.8e-9) & (t <= ev["rise"])
        held = (t > ev["fall"] - 12.8e-9) & (t <= ev["fall"])
        for key, col in (("c1", "c1"), ("vctrl", "vctrl"), ("vc3", "vc3")):
            fig(f"stby_{key}_entry_mv", (float(w[col][held].mean()) - float(w[col][pre].mean())) * 1e3, ".4g")
        # the divider's release on a reference edge; the first fb edge comes about a period after it
        ref_all = measure.rising_edges(t, w["ref"], level)
        fb_all = measure.rising_edges(t, w["fb"], level)
        rel = standby.wake_release(t, w["div_rst"], ref_all, t_on, level)
        fig("stby_div_release_ns", rel * 1e9)
        at_rel = (t > rel - 2e-9) & (t <= rel)
        for key, col in (("c1", "c1"), ("vctrl", "vctrl"), ("vc3", "vc3")):
            fig(f"stby_{key}_wake_mv", (float(w[col][at_rel].mean()) - float(w[col][held].mean())) * 1e3, ".4g")
        e0, r0 = standby.release_error(ref_all, fb_all, rel)
        fig("stby_release_error_ps", e0 * 1e12, ".5g")
        p_analog = standby.standby_power(t, w["ivdd"], vdd, ev["rise"] + standby.POWER_SETTLE_S, ev["fall"])
        fig("standby_power_analog_mw", p_analog * 1e3, ".5g")
        if logic_w is None:
            print(f"note: standby_power_mw: not measured: the logic's HOLD power is missing "
                  f"({logic_error or 'not given'}); the transistor deck's alone is standby_power_analog_mw")
        else:
            fig("standby_power_logic_mw", logic_w * 1e3, ".5g")
            fig("standby_power_mw", (p_analog + logic_w) * 1e3, ".5g")
        chosen = ref_all[(ref_all >= r0 - 0.5 / FREF) & (ref_all + 0.5 / FREF <= t[-1])]
        times, errors = measure.phase_errors(chosen, fb_all, tref=1 / FREF)
        try:
            t_lock = standby.first_crossing(t, w["locked"], level, ev["fall"], what="locked (after the wake)")
            fig("stby_wake_locked_ns", t_lock * 1e9)
        except MeasureError as error:
            t_lock = None
            print(f"note: standby: {error}")
        fig("stby_end_error_ps", float(errors[-standby.SETTLE_LAST:].mean()) * 1e12, ".4g")
        fig("stby_end_drift_ps_per_100ns", standby.tail_drift(times, errors) * 1e12 * 1e-7, ".3g")
        if settled_s is None:
            raise MeasureError("window A's static phase error, which the relock is timed to, is missing")
        t_relock, settled, t_settle = standby.relock(times, errors, ev["fall"], t[-1], settled_s=settled_s)
        fig("relock_time_us", t_relock * 1e6, ".5g")
        if t_lock is not None:
            fig("stby_locked_minus_relock_ns", (t_lock - t_settle) * 1e9, ".4g")
    except MeasureError as error:
        print(f"note: standby: not measured further: {error}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, netcheck.NetlistError, blocks.BlockError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
