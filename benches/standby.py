"""Standby bench: the whole transistor loop at one corner through lock, standby, wake and relock, and the model's twin.

Run by hand: `python3 benches/standby.py --corner tt` (run folder build/runs/standby-CORNER).

The deck is the loop bench's (benches/loop.py's deck(), by import; that bench is unchanged), with
these differences, all of them stimulus of the bench, outside the IP:
- the standby pin of dilaro_ctrl is driven by the Icarus top (benches/cosim/dilaro_ctrl_cosim.sv,
  through ctrl.inc's standby parameters): it rises STANDBY_ON_NS after the logic's first gear change
  and falls STANDBY_OFF_NS after it (on clk_logic's falling edges, so up to 12.8 ns after those
  times; the log gives the times the logic saw, and the bench reads them there);
- the register driver writes GEAR_TIME = 64, its reset value (819.2 ns), for both locks, the first
  and the one after the wake, so that the relock is the product's default for a cold standby (the
  model bench's cold_relock_time_us; its relock_time_us is now the warm standby's); the run then needs about 3.4 us of transient (a run with GEAR_TIME = 16 and 2.6 us,
  build/runs/standby-tt-g16 of 2026-12-19, went through the wake but had not settled at its end);
- no reference phase jump and no probe run: the first lock starts from the phase that the free-running
  oscillator and divider give at the preset's release, and the wake from the phase they give after
  their restart (which is what a wake meets); no phase step;
- the run lasts TSTOP_NS, and the tank nodes and en_core are written besides the loop bench's waves.
Start state as in the loop bench: an operating point with the default solver, every node pinned
(benches/loop.py's pinned_start), the transient with the default solver, trap, 8 ps steps at most.

The sequence in the logic (rtl/dilaro_standby.sv, rtl/dilaro_seq.sv): standby -> en_core = en_cp = 0,
preset = 1, acq = 0, band kept on the pins (the 4th clk_logic edge after the pin rises); wake -> en_core
at the 4th clk_logic edge after the pin falls, BIAS_WAIT (8 cycles) to en_cp, PUMP_WAIT (4) to the
preset's release, then acquisition in the kept band (band_force: BAND_SET again), lock detect, the
gear change GEAR_TIME cycles after locked.

Figures (transistor loop; the pump is simulated as the cells file gives it, its extraction when
`make layout-cp extract-cp` has been built; "name = value", times in ns from the run's start):
  standby_rise_ns, standby_fall_ns   the pin's changes as the logic saw them (the Icarus log)
  en_core_fall_ns, en_core_rise_ns   en_core's pin through vdd/2 after the standby rise
  osc_stop_ns                        the tank's last swing above OSC_SWING_V (|v(ta) - v(tb)|) after
                                     en_core falls, before it rises again
  osc_restart_ns                     its first swing above OSC_SWING_V after en_core rises
  en_cp_rise_ns, preset_release_ns   the wake's en_cp rise and preset fall, through vdd/2
  wake_locked_ns, wake_gear_change_ns  locked's rise and acq's fall after the wake's release
  vc3_wake_v, vctrl_wake_v           the filter's control nodes at the wake's release (what the
                                     preset held them at; the mean over the last clk_logic cycle),
                                     beside vpreset_v (the bias block's DC run) and the same nodes over
                                     the last cycle before en_cp (vctrl_bias_end_v, vc3_bias_end_v)
  release_error_ps                   fb - ref at the first reference edge after the wake's release
                                     (the nearest fb edge)
  relock_time_us                     from the standby pin's fall to the first reference edge from
                                     which fb - ref stays within RELOCK_TOL_PS of its settled value
                                     (the mean of the last 20 errors) to the end of the run, and not
                                     before the wake's gear change (the model's rule, lock_run), and
                                     only when the errors no longer drift at the end (settle_time);
                                     else end_error_ps and end_drift_ps_per_100ns say where it stood
  settled_error_ps                   that settled value
and for the first lock: first_release_ns, first_locked_ns, first_gear_change_ns.
The model's twin (dilaro.model.relock_run, fed with this corner's block runs, dilaro.blocks): the same
band, the same GEAR_TIME, the filter at the block runs' vpreset, the oscillator's phase at the release
taken from release_error_ps; it prints model_release_to_lock_us against release_to_lock_us (the
transistors' time from the wake's release to the settle above), and model_relock_time_us (the model's
own figure: its wake counted as 16 clk_logic periods, 204.8 ns, the longest case) beside the
transistors' relock_time_us. A figure that can't be measured is left out with a "note:" line saying
why; a simulation that fails exits non-zero, and so does a run in which a figure is missing.
"""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402  (benches/loop.py: the loop bench's deck and start)
from dilaro import blocks, loopwave, measure, model, netcheck, spice  # noqa: E402
from dilaro.measure import MeasureError  # noqa: E402

FREF = loop.FREF
N_DIV = loop.N_DIV
GEAR_TIME = 64             # written to GEAR_TIME for both locks: its reset value, 819.2 ns
STANDBY_ON_NS = 40         # the standby pin rises this long after the first gear change ...
STANDBY_OFF_NS = 140       # ... and falls this long after it: 100 ns high
TSTOP_NS = 3400.0
OSC_SWING_V = 0.1          # the tank runs when |v(ta) - v(tb)| exceeds this
QUIET_S = 2e-9             # stopped: no swing above OSC_SWING_V for this long (8 cycles at 4 GHz)
RELOCK_TOL_PS = 10.0
SETTLE_LAST = 20           # the settled value: the mean of the last 20 errors
MIN_STRETCH = 20           # at least this many reference edges in the final in-tolerance stretch
DRIFT_HORIZON_S = 0.5e-6   # settled only if the end's drift moves the error less than the tolerance over
                           # this long (the model's rule asks for 0.75 us in tolerance at the end)

WAVE_COLUMNS = dict(loopwave.LOOP_COLUMNS, preset="v(preset)", locked="v(locked)", en_cp="v(en_cp)",
                    en_core="v(en_core)", ta="v(xpll.ta)", tb="v(xpll.tb)")
SAVE = ("v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) v(locked) v(en_core) v(en_cp) v(preset) i(Vdd) "
        "v(xpll.ta) v(xpll.tb)")
VECTORS = ("v(ref) v(xpll.fb) v(xpll.vc3) v(xpll.vctrl) v(acq) i(vdd) v(locked) v(en_cp) v(preset) v(en_core) "
           "v(xpll.ta) v(xpll.tb)")

LOG_PIN = re.compile(r"dilaro_ctrl_cosim: standby pin ([01]) at (\d+) ps")
LOG_GEAR = re.compile(r"dilaro_ctrl_cosim: first gear change at (\d+) ps")


def standby_deck(loop_text, gear_time=GEAR_TIME, on_ns=STANDBY_ON_NS, off_ns=STANDBY_OFF_NS, tran=True):
    """The standby bench's deck from a loop bench deck (benches/loop.py's deck()): the title, the
    register and standby settings after the band parameter, and the saved and written vectors (tran:
    the deck's analysis is the transient, whose wrdata line is replaced; False for the operating point).
    Raises ValueError when the loop deck lacks a line this edits (its layout changed)."""
    edits = [
        (r"(?m)^\* Dilaro loop bench: ", "* Dilaro standby bench (from the loop bench's deck): "),
        (r'(?m)^(\.param dilaro_ctrl_sel26="[^"]*")$',
         r'\1' + f'\n.param dilaro_ctrl_gear_time="+gear_time={gear_time}"'
         f'\n.param dilaro_ctrl_standby_on="+standby_on_ns={on_ns}"'
         f'\n.param dilaro_ctrl_standby_off="+standby_off_ns={off_ns}"'
         '\n.param dilaro_ctrl_standby_ref="+standby_after_gear=1"'),
        (r"(?m)^\.save .*$", ".save " + SAVE),
    ] + ([(r"(?m)^wrdata loop_waves\.txt .*$", "wrdata standby_waves.txt " + VECTORS)] if tran else [])
    text = loop_text
    for pattern, repl in edits:
        text, count = re.subn(pattern, lambda m, r=repl: m.expand(r), text)
        if count != 1:
            raise ValueError(f"standby deck: the loop deck has {count} lines matching {pattern!r}, not one")
    return text


def log_events(text):
    """{"rise": s, "fall": s, "gear": s} from the Icarus top's lines in an ngspice log: the standby
    pin's first rise, the first fall after it, and the first gear change. MeasureError when a line is
    missing, the pin changes more than once each way, or the order is not gear < rise < fall."""
    pins = [(int(v), int(ps) * 1e-12) for v, ps in LOG_PIN.findall(text)]
    gears = [int(ps) * 1e-12 for ps in LOG_GEAR.findall(text)]
    if not gears:
        raise MeasureError("log: no 'first gear change' line from the Icarus top (the first lock never changed gear)")
    rises = [t for v, t in pins if v == 1]
    falls = [t for v, t in pins if v == 0]
    if len(rises) != 1 or len(falls) > 1:
        raise MeasureError(f"log: the standby pin rose {len(rises)} and fell {len(falls)} times; once each is expected")
    if not falls:
        raise MeasureError("log: the standby pin never fell (the run ended in standby)")
    if not gears[0] < rises[0] < falls[0]:
        raise MeasureError(f"log: the order gear change {gears[0]:.6g} s, pin rise {rises[0]:.6g} s, "
                           f"pin fall {falls[0]:.6g} s is not increasing")
    return {"gear": gears[0], "rise": rises[0], "fall": falls[0]}


def first_crossing(t, v, level, after, rising=True, what="wave"):
    """The first crossing of `level` after time `after` (rising, else falling); MeasureError if none."""
    v = np.asarray(v, dtype=float)
    edges = measure.rising_edges(t, v, level) if rising else measure.rising_edges(t, -v, -level)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{what} never {'rose' if rising else 'fell'} through {level:.4g} after {after:.9g} s")
    return float(edges[0])


def osc_stop_restart(t, swing, threshold, t_off, t_on, quiet_s=QUIET_S):
    """(stop, restart) of the oscillator from its swing (e.g. |v(ta) - v(tb)|): stop is the last sample
    in [t_off, t_on) whose |swing| exceeds threshold, restart the first sample at or after t_on that
    does. MeasureError when it was not running at t_off, never went quiet before t_on (no stretch of
    quiet_s without a sample above threshold before t_on: a running swing crosses zero every half
    cycle, so one quiet sample is not a stop), or never restarted."""
    t = np.asarray(t, dtype=float)
    s = np.abs(np.asarray(swing, dtype=float))
    if t.shape != s.shape or len(t) < 2:
        raise MeasureError("osc_stop_restart: time and swing differ in length or are too short")
    if not t_off < t_on:
        raise MeasureError(f"osc_stop_restart: the off time {t_off:.9g} s is not before the on time {t_on:.9g} s")
    before = (t <= t_off) & (t > t_off - 1e-9)
    if not before.any() or s[before].max() <= threshold:
        raise MeasureError("osc_stop_restart: the oscillator was not swinging in the ns before it was turned off")
    off = np.nonzero((t >= t_off) & (t < t_on))[0]
    loud = off[s[off] > threshold]
    stop = float(t[loud[-1]]) if len(loud) else float(t_off)
    if len(off) == 0 or t_on - stop < quiet_s:
        raise MeasureError("osc_stop_restart: the swing never stayed below the threshold for "
                           f"{quiet_s * 1e9:.3g} ns while the oscillator was off")
    on = np.nonzero((t >= t_on) & (s > threshold))[0]
    if len(on) == 0:
        raise MeasureError("osc_stop_restart: the oscillator never swung above the threshold after it was turned on")
    return stop, float(t[on[0]])


def release_error(ref_edges, fb_edges, t_release):
    """(e, r0): fb - ref at the first reference edge r0 after t_release, with the fb edge nearest r0."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    after = ref[ref > t_release]
    if len(after) == 0 or len(fb) == 0:
        raise MeasureError("release_error: no reference edge after the release, or no fb edge")
    r0 = float(after[0])
    return float(fb[np.argmin(np.abs(fb - r0))] - r0), r0


def settle_time(times, errors, t_gear, tol_s, last=SETTLE_LAST, min_stretch=MIN_STRETCH, horizon_s=DRIFT_HORIZON_S):
    """(t_settle, settled): settled is the mean of the last `last` errors; t_settle is the first
    reference edge from which every error stays within tol_s of it to the end, and not before the gear
    change t_gear (max of the two), the rule of dilaro.model.lock_run. MeasureError when the errors are
    fewer than `last`, when the last `last` lie before the gear change, when the final in-tolerance
    stretch has fewer than min_stretch edges, or when the errors still drift at the end (tail_drift
    times horizon_s beyond tol_s: the last errors are not the settled value yet, however flat the short
    stretch before them looks); each of these is "not settled within the run"."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(errors) < last:
        raise MeasureError(f"settle_time: {len(errors)} errors; at least {last} are needed")
    if times[-last] < t_gear:
        raise MeasureError("settle_time: the run ends too soon after the gear change for a settled value")
    settled = float(errors[-last:].mean())
    bad = np.nonzero(np.abs(errors - settled) > tol_s)[0]
    first_good = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(errors) - first_good < min_stretch:
        raise MeasureError(f"settle_time: only the last {len(errors) - first_good} errors lie within "
                           f"{tol_s * 1e12:.3g} ps of the settled value; {min_stretch} are needed")
    drift = tail_drift(times, errors, min(len(errors), 2 * last))
    if abs(drift) * horizon_s > tol_s:
        raise MeasureError(f"settle_time: the errors still drift {drift * 1e12 * 1e-7:.3g} ps per 100 ns at the "
                           f"end ({abs(drift) * horizon_s * 1e12:.3g} ps over {horizon_s * 1e9:.0f} ns, more than "
                           f"{tol_s * 1e12:.3g} ps): not settled within the run")
    return max(float(times[first_good]), float(t_gear)), settled


def tail_drift(times, errors, last=2 * SETTLE_LAST):
    """The slope of a straight-line fit to the last `last` errors, in s per s: a settle judged on a
    short tail is only as good as this is small (a slope of 1e-5 is 1 ps per 100 ns)."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(errors) < last or last < 2:
        raise MeasureError(f"tail_drift: {len(errors)} errors; at least {max(last, 2)} are needed")
    return float(np.polyfit(times[-last:] - times[-1], errors[-last:], 1)[0])


def model_phase0(e_s, tref_s, tfb_s):
    """The model's start phase (relock_run's phase0, the fraction of an fb period run at the release)
    for a measured fb - ref = e_s at the first reference edge after the release: the model releases on
    a clk_logic edge, half a reference period before that reference edge, and its first fb edge comes
    (1 - phase0) fb periods after the release, so phase0 = 1 - (e + Tref/2) / Tfb, taken modulo 1."""
    if not (tref_s > 0 and tfb_s > 0):
        raise MeasureError("model_phase0: periods must be positive")
    return float((1.0 - (e_s + tref_s / 2) / tfb_s) % 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: build/runs/standby-CORNER)")
    parser.add_argument("--tstop-ns", type=float, default=TSTOP_NS)
    parser.add_argument("--band", type=int, default=None, help="development: skip the search, use this band")
    parser.add_argument("--parallel", type=int, default=2, help="ngspice runs at once before the long run")
    parser.add_argument("--remeasure", action="store_true",
                        help="development: measure an existing run folder's waves and log again, no simulation")
    args = parser.parse_args(argv)
    started = time.time()
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or ROOT / "build" / "runs" / f"standby-{name}")
    print(f"note: GEAR_TIME = {GEAR_TIME} written for both locks ({GEAR_TIME * 2e3 / FREF * 1e6:.1f} ns; "
          f"the reset value is 64, 819.2 ns)")
    if args.remeasure:
        info = json.loads((folder / "standby_info.json").read_text())
        band, params_raw = info["band"], json.loads((folder / "model_params.json").read_text())
        print(f"note: --remeasure: the waves and log of {folder}, band {band}")
    else:
        band, params_raw = simulate(args, name, corner, folder, started)
    return measure_run(folder, name, corner, band, params_raw, started)


def simulate(args, name, corner, folder, started):
    """The block runs, the operating point and the transient; returns (band, the model's raw params)."""
    spice.prepare(folder, corner)
    report = netcheck.check_deck(standby_deck(loop.deck(name, corner, 8, tstop_ns=args.tstop_ns, step=False)), folder)
    print(f"note: netlist read: {len(report.subcircuits)} subcircuits in {len(report.files)} files, all transistor level")
    pre = blocks.measure(folder / "blocks-pre", name, parallel=1, only={"vpreset"}, progress=False)
    vpreset = pre["vpreset"]
    if args.band is None:
        band, seen = loop.search_band(folder / "band", name, vpreset, N_DIV * FREF, parallel=args.parallel)
    else:
        band, seen = args.band, {}
        print(f"note: --band {band}: no band search")
    print(f"preset_band = {band}")
    if band in seen:
        print(f"f_preset_ghz = {seen[band] / 1e9:.6g}")

    spice.prepare(folder / "op", corner)
    loop.link_logic(folder / "op")
    loop.link_logic(folder)
    nodeset = (f".nodeset v(xpll.vc3)={vpreset:.4f} v(xpll.vctrl)={vpreset:.4f} v(xpll.xlpf.c1t)={vpreset:.4f}"
               f" v(xpll.ta)={corner['vdd']:.3f} v(xpll.tb)={corner['vdd']:.3f}")
    op_deck = standby_deck(loop.deck(name, corner, band, start=nodeset, analysis=loop.OP, solver="",
                                     tstop_ns=args.tstop_ns, step=False), tran=False)
    op_deck = re.sub(r"(?m)^\.save .*$", "* (every vector kept for the operating point)", op_deck)
    op_deck = op_deck.replace(" gminsteps=0 ", " noopiter ")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # the block runs for the model (one ngspice at a time) beside the operating point: two at once,
        # both before the long run
        blk_job = pool.submit(blocks.measure, folder / "blocks", name, parallel=1, bands=[band],
                              only=blocks.LOOP_KEYS, progress=False)
        op_out = spice.run(op_deck, folder / "op", "standby_op",
                           tolerate=re.compile(r"out of range for cosh"))
        params_raw = dict(blk_job.result(), vpreset=vpreset)
    overflows = op_out.count("out of range for cosh")
    if overflows:
        tail = op_out[op_out.rindex("out of range for cosh"):]
        if not re.search(r"(?i)stepping completed", tail) or not (folder / "op" / "op_nodes.txt").exists():
            raise spice.SimError(f"the operating point did not converge after {overflows} cosh overflows")
        print(f"note: operating point: {overflows} cosh overflows in gmin stepping's intermediate steps, then converged")
    start = loop.pinned_start((folder / "op" / "op_nodes.txt").read_text())
    (folder / "start.ic").write_text("* generated by benches/standby.py: the operating point of op/standby_op.sp, "
                                     "every node pinned\n" + start + "\n")
    (folder / "model_params.json").write_text(json.dumps(params_raw, indent=1))
    (folder / "standby_info.json").write_text(json.dumps({"corner": name, "band": band, "gear_time": GEAR_TIME,
                                                          "tstop_ns": args.tstop_ns}, indent=1))
    text = standby_deck(loop.deck(name, corner, band, start=".include start.ic", tstop_ns=args.tstop_ns, step=False))
    print(f"note: the long run starts at {time.strftime('%H:%M:%S', time.gmtime())} UTC, "
          f"{time.time() - started:.0f} s into the bench ({args.tstop_ns:.0f} ns of transient, one thread)", flush=True)
    spice.run(text, folder, "standby")
    print(f"note: transient done in {time.time() - started:.0f} s")
    return band, params_raw


def measure_run(folder, name, corner, band, params_raw, started, waves="standby_waves.txt"):
    vdd = corner["vdd"]
    level = vdd / 2
    missing = []

    def fig(key, value, fmt=".6g"):
        print(f"{key} = {value:{fmt}}")

    t, w = loopwave.read_loop_waves(folder / waves, WAVE_COLUMNS)
    print(f"note: waves to {t[-1] * 1e9:.1f} ns ({folder / waves})")
    ev = log_events((folder / "standby.log").read_text())
    params = model.load_params(params_raw)
    fig("vpreset_v", params.vpreset, ".5g")
    # the first lock
    t_rel1 = first_crossing(t, w["preset"], level, 0.0, rising=False, what="preset")
    fig("first_release_ns", t_rel1 * 1e9)
    fig("first_locked_ns", first_crossing(t, w["locked"], level, t_rel1, what="locked") * 1e9)
    fig("first_gear_change_ns", first_crossing(t, w["acq"], level, t_rel1, rising=False, what="acq") * 1e9)
    print(f"note: the Icarus top saw the first gear change at {ev['gear'] * 1e9:.6g} ns")
    # standby
    fig("standby_rise_ns", ev["rise"] * 1e9)
    fig("standby_fall_ns", ev["fall"] * 1e9)
    t_core_off = first_crossing(t, w["en_core"], level, ev["rise"], rising=False, what="en_core")
    t_core_on = first_crossing(t, w["en_core"], level, ev["fall"], what="en_core")
    fig("en_core_fall_ns", t_core_off * 1e9)
    fig("en_core_rise_ns", t_core_on * 1e9)
    fig("en_cp_fall_ns", first_crossing(t, w["en_cp"], level, ev["rise"], rising=False, what="en_cp") * 1e9)
    swing = w["ta"] - w["tb"]
    pre = (t > t_core_off - 20e-9) & (t <= t_core_off)
    fig("tank_swing_before_v", float(np.abs(swing[pre]).max()), ".4g")
    osc_stop, osc_start = osc_stop_restart(t, swing, OSC_SWING_V, t_core_off, t_core_on)
    fig("osc_stop_ns", osc_stop * 1e9)
    fig("osc_restart_ns", osc_start * 1e9)
    # wake
    t_cp = first_crossing(t, w["en_cp"], level, t_core_on, what="en_cp")
    t_rel = first_crossing(t, w["preset"], level, t_core_on, rising=False, what="preset")
    fig("en_cp_rise_ns", t_cp * 1e9)
    fig("preset_release_ns", t_rel * 1e9)
    fig("acq_rise_ns", first_crossing(t, w["acq"], level, t_core_on, what="acq") * 1e9)
    bias_end = (t > t_cp - 12.8e-9) & (t <= t_cp)
    fig("vctrl_bias_end_v", float(w["vctrl"][bias_end].mean()), ".5g")
    fig("vc3_bias_end_v", float(w["vc3"][bias_end].mean()), ".5g")
    hold = (t > t_rel - 12.8e-9) & (t <= t_rel)
    vc3_wake = float(w["vc3"][hold].mean())
    fig("vc3_wake_v", vc3_wake, ".5g")
    fig("vctrl_wake_v", float(w["vctrl"][hold].mean()), ".5g")
    fig("vc3_wake_minus_vpreset_mv", (vc3_wake - params.vpreset) * 1e3, ".4g")
    ref_all = measure.rising_edges(t, w["ref"], level)
    fb_all = measure.rising_edges(t, w["fb"], level)
    e0, r0 = release_error(ref_all, fb_all, t_rel)
    fig("release_error_ps", e0 * 1e12, ".5g")
    pre_fb = fb_all[(fb_all > t_rel - 50e-9) & (fb_all < t_rel)]
    if len(pre_fb) >= 3:
        fig("f_release_ghz", N_DIV / float(np.mean(np.diff(pre_fb))) / 1e9, ".6g")
    t_lock = t_gear = None
    try:
        t_lock = first_crossing(t, w["locked"], level, t_rel, what="locked (after the wake)")
        fig("wake_locked_ns", t_lock * 1e9)
        t_gear = first_crossing(t, w["acq"], level, t_lock, rising=False, what="acq (after the wake)")
        fig("wake_gear_change_ns", t_gear * 1e9)
    except MeasureError as error:
        print(f"note: relock: {error}")
        missing.append("wake_locked_ns / wake_gear_change_ns")
    t_settle = None
    if t_gear is not None:
        try:
            times, errors, _, _ = loopwave.phase_error_train(t, w, FREF, level, t_lock)
            t_settle, settled = settle_time(times, errors, t_gear, RELOCK_TOL_PS * 1e-12)
            fig("settled_error_ps", settled * 1e12, ".4g")
            fig("tail_drift_ps_per_100ns", tail_drift(times, errors) * 1e12 * 1e-7, ".3g")
            fig("release_to_lock_us", (t_settle - t_rel) * 1e6, ".5g")
            fig("relock_time_us", (t_settle - ev["fall"]) * 1e6, ".5g")
        except MeasureError as error:
            print(f"note: relock_time_us: not measured: {error}")
            missing.append("relock_time_us")
            fig("end_error_ps", float(errors[-SETTLE_LAST:].mean()) * 1e12, ".4g")
            fig("end_drift_ps_per_100ns", tail_drift(times, errors) * 1e12 * 1e-7, ".3g")
            fig("release_to_end_us", (t[-1] - t_rel) * 1e6, ".5g")
    # the model's twin
    try:
        tref = 1 / FREF
        f0 = model.f_at(params, band, params.vpreset)
        phase0 = model_phase0(e0, tref, N_DIV / f0)
        run = model.relock_run(params, band, N_DIV, phase0=phase0, gear_time=GEAR_TIME, tol_s=RELOCK_TOL_PS * 1e-12)
        print(f"note: model: phase0 = {phase0:.4f} of an fb period at the release, f(vpreset) = {f0 / 1e9:.6g} GHz "
              f"in band {band}, the first error {run['errors'][0] * 1e12:.1f} ps")
        fig("model_f_release_ghz", f0 / 1e9)
        if run["t_gear_s"] is not None:
            fig("model_release_to_gear_change_us", run["t_gear_s"] * 1e6, ".5g")
        if t_gear is not None:
            fig("release_to_gear_change_us", (t_gear - t_rel) * 1e6, ".5g")
        if np.isfinite(run["lock_time_s"]):
            fig("model_release_to_lock_us", run["lock_time_s"] * 1e6, ".5g")
            fig("model_relock_time_us", run["relock_time_s"] * 1e6, ".5g")
            fig("model_settled_error_ps", run["settled_s"] * 1e12, ".4g")
        else:
            print("note: model: no relock within its run")
            missing.append("model_release_to_lock_us")
        # the model judged on the same window as the transistors: its errors up to as long after its
        # release as the transistor run lasted after the wake's release
        window = run["t_ref"] <= t[-1] - t_rel
        try:
            m_settle, m_settled = settle_time(run["t_ref"][window], run["errors"][window],
                                              run["t_gear_s"] if run["t_gear_s"] is not None else np.inf,
                                              RELOCK_TOL_PS * 1e-12)
            fig("model_release_to_lock_same_window_us", m_settle * 1e6, ".5g")
        except MeasureError as error:
            print(f"note: model on the transistor run's window ({(t[-1] - t_rel) * 1e6:.3g} us after the release): "
                  f"not settled: {error}")
        np.savetxt(folder / "model_relock.txt", np.column_stack([run["t_ref"], run["errors"]]),
                   header="generated by benches/standby.py: the model's relock (dilaro.model.relock_run), "
                          "t (s) from the release, fb - ref (s)")
    except (MeasureError, model.ModelError) as error:
        print(f"note: model: not run: {error}")
        missing.append("model")
    print(f"note: standby bench took {time.time() - started:.0f} s")
    if missing:
        print(f"standby bench: not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, netcheck.NetlistError, blocks.BlockError, model.ModelError,
            ValueError, OSError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
