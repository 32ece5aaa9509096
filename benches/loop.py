"""Loop bench: the whole Dilaro PLL as transistors, closed in ngspice at one corner, and the model beside it.

A command bench of signoff (cell = every leaf block): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through dilaro.spice, or builds the same files when run by hand (`python3 benches/loop.py --corner tt`).

What it does, in order:
1. reads the deck it is about to simulate, with everything that deck includes, and fails unless every
   block is transistor level and the logic is dilaro_ctrl (dilaro.netcheck.check_deck);
2. measures the bias block's preset voltage at this corner (dilaro.blocks, the pump bench's DC run) and
   picks the band as the logic's band search would (dilaro_band_search: a binary search from code 8,
   a trial keeping its bit when the oscillator is too fast, then the nearer of the result and the next
   code), here over the oscillator's own runs at the preset voltage (dilaro.vco.run_band, one control
   point a run, the trials of each search step run side by side);
3. runs, beside the loop's transient, the block runs that feed the model at this corner (dilaro.blocks:
   pump currents in both gears, PFD pulse and zero-charge offsets, filter, varactor load, gear-switch
   charge, the picked band's tuning);
4. runs the whole loop: the logic (rtl/dilaro_ctrl.sv under Icarus in ngspice's d_cosim, through kit
   cells on every pin; benches/cosim/ctrl.inc) starts everything itself: bias, the pump under preset,
   the preset's release into the acquisition gear, lock detect and the gear change; the bench's
   register driver in the Icarus top (bench code standing for the host) writes CTRL with enable and
   band_force and BAND_SET with the band of step 2, after rst_n. The stated start: at the preset's
   release the fb edge lies TPH_NS (0.8 ns) after the reference edge. The oscillator and the divider
   start free (no reset), so the phase there is the circuit's: a probe run of the same deck to just past
   the release (PROBE_NS) measures it, and in the main run the reference's phase jumps at the release
   by the difference (a stimulus of the bench, printed), so the loop acquires from the stated error.
   Once the tracking gear has settled, at T_STEP_NS, the reference steps its phase STEP_PS later;
5. measures, at the PFD's inputs and the varactors' node (dilaro.loopwave.loop_figures, on the run up to
   the step): locked, gear_kick_ps and gear_step_ps, and, from a locked run in the tracking gear only,
   static_phase_error_ps, ref_spur_dbc (the spur at fref from the control line's ripple and the
   oscillator's gain at the lock point), ref_spur_half_dbc (at fref/2, the divided logic clocks) and
   power_mw (all of the supply's power over the last 16 whole reference periods before the step: the
   IP's analog blocks and the kit cells on the logic's pins; the co-simulated logic's own gates draw
   nothing here);
6. model_error_pct: the model (dilaro.model.step_response), fed with this corner's block figures of
   step 3, runs the same step from its settled tracking gear; both responses are taken relative to
   their own mean of the 10 errors before the step; the figure is the largest difference between the
   two over the COMPARE_PERIODS reference periods after the step, as a percentage of the step.
Every figure is printed as "name = value"; one that can't be measured is left out with a "note:" line
saying why (its row then fails). A simulation that fails exits non-zero.

What the bench itself drives (not the IP): the supplies, the reference (an ideal PWL clock), rst_n,
the register writes (in the Icarus top), the output buffer's load (LOAD_FF a side) and the start state
(step 4's operating point, every node pinned, see below).

Start state and solver: an operating point with ngspice's default solver (Sparse 1.3) is run first
and every node voltage it gives is pinned by .ic for the transient (only the varactor model's internal
nodes, which the KLU solver cannot pin, and the bench's own source nodes are left out), so the
transient starts from one stated state whichever solver it uses. The transient uses ngspice's default
solver (SOLVER, "sparse"): KLU, tried from the same pinned start, gave fb edges a whole oscillator
cycle (245 ps) apart from the default solver's by the second edge, and no gain in speed on this
machine (docs/notes/loop-klu-solver.md); --solver klu is kept for that comparison.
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

from dilaro import bandsearch, blocks, loopwave, measure, model, netcheck, spice, vco  # noqa: E402
from dilaro.measure import MeasureError  # noqa: E402

FREF = 156.25e6
N_DIV = 25                 # sel26 = 0: 3.90625 GHz
TPH_NS = 0.8               # the stated start: at the preset's release the fb edge lies this much after
                           # the reference edge (fb - ref = +0.8 ns: the loop must speed up)
REF_FIRST_NS = 0.8         # the reference's first rising edge (before any jump)
PROBE_NS = 260.0           # the probe run's length: past the preset's release at every corner
T_STEP_NS = 1700.0         # the reference's phase step, once the tracking gear has settled
STEP_PS = 100.0
COMPARE_PERIODS = 40       # 256 ns after the step
TSTOP_NS = T_STEP_NS + (COMPARE_PERIODS + 4) * 1e9 / FREF
TMAX_PS = 8.0              # 31 steps of a 4 GHz cycle (trap)
LOAD_FF = 50.0             # the lane serializer's clock input, each side of outp/outn
RST_NS = 1.0               # rst_n released here
SOLVER = "sparse"

DECK = """* Dilaro loop bench: the whole transistor PLL at {corner}, band {band}, solver {solver}
.include header.spice
.include cells.spice
.include $ROOT/circuits/dilaro_pll.sp
.include $ROOT/benches/cosim/ctrl.inc
* the logic's build, linked into the run folder (ngspice lowers the case of a path in sim_args)
.param dilaro_ctrl_vvp="./dilaro_ctrl.vvp"
.param dilaro_ctrl_band="+band={band}"
.param dilaro_ctrl_sel26="+sel26={sel26}"
.options method=trap bypass=0 gminsteps=0 {solver}
* bypass=0: ngspice's device bypass skips a device whose terminal voltages moved less than the
* tolerances, and the charges of the devices on the slow C1 node were then lost (the note on the
* loop's C1 charge): a leak that exists only in the simulator
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* the reference: an ideal 156.25 MHz clock of the bench (30 ps edges); its phase jumps {jump} (at the
* preset's release, so that the loop starts from the stated phase error) and steps {step} ps later at
* {tstep} ns
Vref ref 0 pwl({ref_pwl})
Vrst rst_n 0 pwl(0 0 {rst}n 0 {rst2}n {{vdd}})
Xpll vdd vss ref outp outn b3 b2 b1 b0 acq preset sel26 en_core en_cp clk_logic fb_cnt dilaro_pll
* the logic, dilaro_ctrl, with the bench's register driver: it drives the band code, the gear, the
* preset, sel26 and the enables
xlogic vdd vss clk_logic fb_cnt rst_n b3 b2 b1 b0 acq preset sel26 en_core en_cp locked ref_oob dilaro_ctrl
* the output buffer's stated load
Cloadp outp 0 {load}f
Cloadn outn 0 {load}f
{start}
.save v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) v(locked) v(en_core) v(en_cp) v(preset) i(Vdd)
{analysis}
.end
"""

TRAN = """.tran {tmax}p {tstop}n 0 {tmax}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_waves.txt v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) i(vdd) v(locked) v(en_cp) v(preset)
.endc"""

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
    return " ".join(f"{t:.6f}n {v:g}" for t, v in pts)


def deck(corner_name, corner, band, start="", analysis=None, solver=SOLVER, tstop_ns=TSTOP_NS, step=True,
         jump=None):
    """The loop deck. jump: (t_ns, shift_ps), the reference's phase jump at the preset's release (None in
    the probe run); step: the phase step of STEP_PS at T_STEP_NS."""
    vdd = corner["vdd"]
    jumps = ([jump] if jump else []) + ([(T_STEP_NS, STEP_PS)] if step else [])
    return DECK.format(corner=corner_name, band=band, sel26=0 if N_DIV == 25 else 1, solver=solver,
                       tph=TPH_NS, step=STEP_PS if step else 0, tstep=T_STEP_NS,
                       jump=f"{jump[1]:.1f} ps at {jump[0]:.3f} ns" if jump else "none",
                       ref_pwl=reference_pwl(vdd, REF_FIRST_NS, tstop_ns + 10, jumps),
                       rst=RST_NS, rst2=RST_NS + 0.1, load=LOAD_FF, start=start,
                       analysis=analysis if analysis is not None
                       else TRAN.format(tmax=TMAX_PS, tstop=f"{tstop_ns:.3f}"))


def release_error(folder, vdd):
    """(t_release, e0): the preset's release in a probe run, and fb - ref at the first reference edge
    after it (s), paired with the nearest fb edge."""
    t, waves = loopwave.read_loop_waves(Path(folder) / "loop_waves.txt",
                                        dict(loopwave.LOOP_COLUMNS, preset="v(preset)"))
    rel = measure.rising_edges(t, -waves["preset"], -vdd / 2)
    if len(rel) == 0:
        raise MeasureError("probe run: the logic never released the preset")
    ref = measure.rising_edges(t, waves["ref"], vdd / 2)
    fb = measure.rising_edges(t, waves["fb"], vdd / 2)
    after = ref[ref > rel[0]]
    if len(after) == 0 or len(fb) == 0:
        raise MeasureError("probe run: no reference or fb edge after the preset's release")
    r0 = after[0]
    f0 = fb[np.argmin(np.abs(fb - r0))]
    return float(rel[0]), float(f0 - r0), float(r0)


def pinned_start(op_output):
    """.ic lines for every node voltage of an operating point printed by `print all`."""
    lines = []
    for raw in op_output.splitlines():
        m = re.match(r"\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$", raw)
        if not m:
            continue
        name = m.group(1)
        if "#" in name or name.startswith("i(") or "@" in name:
            continue
        name = name[2:-1] if name.startswith("v(") else name
        if UNPINNED.search(name):
            continue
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
    for k < periods. MeasureError when either response is short of edges.
    """
    import numpy as np
    times = np.asarray(times)
    errors = np.asarray(errors)
    before = errors[times < t_step]
    after = errors[times >= t_step]
    if len(before) < 10 or len(after) < periods or len(m_e) < periods:
        raise MeasureError(f"model comparison: {len(before)} errors before the step, {len(after)} after, "
                           f"{len(m_e)} from the model; 10, {periods} and {periods} are needed")
    tr = after[:periods] - before[-10:].mean()
    diff = np.abs(tr - np.asarray(m_e[:periods]))
    return float(diff.max() / step_s * 100), tr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/loop-CORNER)")
    parser.add_argument("--solver", default=SOLVER, choices=("klu", "sparse"))
    parser.add_argument("--tstop-ns", type=float, default=TSTOP_NS, help="development: a shorter run (no step)")
    parser.add_argument("--band", type=int, default=None, help="development: skip the search, use this band")
    parser.add_argument("--no-model", action="store_true", help="development: no block runs, no model comparison")
    parser.add_argument("--parallel", type=int, default=max(1, min(4, (os.cpu_count() or 2) // 2)))
    args = parser.parse_args(argv)
    started = time.time()
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"loop-{name}")
    spice.prepare(folder, corner)
    full = args.tstop_ns >= TSTOP_NS
    report = netcheck.check_deck(deck(name, corner, 8, tstop_ns=args.tstop_ns, step=full), folder)
    print(f"note: netlist read: {len(report.subcircuits)} subcircuits in {len(report.files)} files, all transistor level")

    pre = blocks.measure(folder / "blocks-pre", name, parallel=1, only={"vpreset"}, progress=False)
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
    op_deck = deck(name, corner, band, start=nodeset, analysis=OP, solver="", tstop_ns=args.tstop_ns, step=full)
    op_deck = re.sub(r"(?m)^\.save .*$", "* (every vector kept for the operating point)", op_deck)
    # Operating point: gmin stepping (noopiter) from the nodesets. Its failed intermediate Newton steps
    # may overflow the varactor model's cosh ("Error: ... out of range for cosh"); those lines are
    # tolerated here only, and only when ngspice then says that a stepping completed and printed the
    # node voltages: the solution is then a converged operating point. The transient itself tolerates
    # nothing.
    op_deck = op_deck.replace(" gminsteps=0 ", " noopiter ")
    op_out = spice.run(op_deck, folder / "op", "loop_op", minutes=10, tolerate=re.compile(r"out of range for cosh"))
    overflows = op_out.count("out of range for cosh")
    if overflows:
        tail = op_out[op_out.rindex("out of range for cosh"):]
        if not re.search(r"(?i)stepping completed", tail) or not (folder / "op" / "op_nodes.txt").exists():
            raise spice.SimError(f"the operating point did not converge after {overflows} cosh overflows "
                                 f"(see {folder / 'op' / 'loop_op.log'})")
        print(f"note: operating point: {overflows} cosh overflows of the varactor model in gmin stepping's "
              "intermediate steps, then converged (docs/notes/loop-op-cosh-overflow.md)")
    start = pinned_start((folder / "op" / "op_nodes.txt").read_text())
    (folder / "start.ic").write_text("* generated by benches/loop.py: the operating point of op/loop_op.sp, "
                                     "every node pinned\n" + start + "\n")
    # the probe: the same deck to just past the preset's release, for the fb edge's phase there (the
    # oscillator and the divider start free, so that phase is the circuit's, not the bench's)
    probe = folder / "probe"
    spice.prepare(probe, corner)
    link_logic(probe)
    (probe / "start.ic").write_text((folder / "start.ic").read_text())
    spice.run(deck(name, corner, band, start=".include start.ic", solver=args.solver, tstop_ns=PROBE_NS, step=False),
              probe, "loop_probe", 30)
    t_rel, e0, r0 = release_error(probe, corner["vdd"])
    shift_ps = (e0 - TPH_NS * 1e-9) * 1e12
    jump = (r0 * 1e9 - 0.01, shift_ps)
    print(f"note: probe: the preset released at {t_rel * 1e9:.2f} ns with fb - ref = {e0 * 1e12:.1f} ps; the "
          f"reference jumps {shift_ps:.1f} ps there, for fb - ref = {TPH_NS * 1e3:.0f} ps at the release")
    print(f"release_error_free_ps = {e0 * 1e12:.5g}")
    text = deck(name, corner, band, start=".include start.ic", solver=args.solver, tstop_ns=args.tstop_ns,
                step=full, jump=jump)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        loop_job = pool.submit(spice.run, text, folder, "loop", 110)
        blk_job = None if args.no_model else pool.submit(blocks.measure, folder / "blocks", name,
                                                          max(1, args.parallel - 1), [band], blocks.LOOP_KEYS)
        loop_job.result()
        params_raw = pre if blk_job is None else blk_job.result()
    print(f"note: loop transient and block runs done in {time.time() - started:.0f} s")
    params_raw = dict(params_raw, vpreset=vpreset)

    t, waves = loopwave.read_loop_waves(folder / "loop_waves.txt",
                                        dict(loopwave.LOOP_COLUMNS, preset="v(preset)"))
    # the first stepped reference edge: the first whose unshifted time is at or after T_STEP_NS
    t_step = next(sh for un, sh in reference_rises(REF_FIRST_NS, args.tstop_ns + 10, [jump, (T_STEP_NS, STEP_PS)])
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
    figures, extras = loopwave.loop_figures(t, waves, FREF, kv, t_preset_end, corner["vdd"], t_stop=t_stop)
    for line in loopwave.note_lines(extras):
        print(line)
    t_switch = extras["t_switch"]
    print(f"gear_change_ns = {float('nan') if t_switch is None else t_switch * 1e9:.6g}")
    # how clean the acquisition was: the time the control line spent past the pump's matched window,
    # and the spread of the 10 phase errors before the gear change (the kick is measured only when it
    # is 3 ps or less)
    cyc = measure.rising_edges(t, waves["ref"], corner["vdd"] / 2)
    cyc = cyc[(cyc >= t_preset_end) & (cyc <= (t_stop or t[-1]))]
    rail_total, rail_longest = loopwave.rail_time(t, waves["vctrl"], corner["vdd"], cyc)
    print(f"control_rail_ns = {rail_total * 1e9:.4g}")
    print(f"control_rail_longest_ns = {rail_longest * 1e9:.4g}")
    if t_switch is not None:
        e_before = extras["errors"][extras["times"] < t_switch][-10:]
        if len(e_before) == 10:
            print(f"pre_switch_span_ps = {(e_before.max() - e_before.min()) * 1e12:.4g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    info = {"corner": name, "band": band, "n": N_DIV, "step_ps": STEP_PS, "periods": COMPARE_PERIODS}
    if full:
        info["t_step_s"] = t_step
    if full and not args.no_model:
        import json
        (folder / "model_params.json").write_text(json.dumps(params_raw, indent=1))
        try:
            level = corner["vdd"] / 2
            ref_all = measure.rising_edges(t, waves["ref"], level)
            fb_all = measure.rising_edges(t, waves["fb"], level)
            chosen = ref_all[(ref_all >= t_step - 20 / FREF) & (ref_all + 0.5 / FREF <= t[-1])]
            times, errors = measure.phase_errors(chosen, fb_all, tref=1 / FREF)
            m_t, m_e = model.step_response(params, band, N_DIV, step_s=STEP_PS * 1e-12)
            import numpy as np
            np.savetxt(folder / "model_step.txt", np.column_stack([m_t, m_e]),
                       header="generated by benches/loop.py: the model's phase-step response, t (s) from the "
                              "first stepped edge, e (s) less its mean before the step")
            pct, _ = model_error(times, errors, t_step, m_t, m_e, STEP_PS * 1e-12)
            info["model_error_pct"] = pct
            print(f"model_error_pct = {pct:.4g}")
        except (MeasureError, model.ModelError) as error:
            print(f"note: model_error_pct: not measured: {error}")
    import json
    (folder / "loop_info.json").write_text(json.dumps(info, indent=1))
    print(f"note: loop bench took {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, netcheck.NetlistError, blocks.BlockError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
