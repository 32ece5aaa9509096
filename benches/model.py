"""Model bench: block runs at one corner, then the sampled loop model fed with them.

A command bench of signoff (cell = every leaf block), reading $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through dilaro.spice, or building the same files when run by hand (`python3 benches/model.py --corner tt`).
One ngspice run at a time by default (signoff runs one process per bench and corner, up to the machine's
cores side by side); --parallel N for a run by hand.

The runs, and what each is for (dilaro.blocks.measure with search = N * fref for N = 25 and 26, then
power_figures and noise_figures):
   mdl_cp.sp       DC: vpreset (the band search's control voltage, the relock's start), the pump's up and
                   down currents against vctrl in both gears and its leakage (the loop model's pump)
   mdl_pfd.sp      transient, one run per gear: the PFD's minimum pulse and the zero-charge offset and
                   charge gain of PFD + pump + filter (each gear's static point and pump gain: bandwidth,
                   lock time, gear residue; the reset pulse is the noise's pump duty)
   mdl_lpf.sp      AC: the filter's elements in both gears
   mdl_cvar.sp     transient: the varactor's load on vc3 (C3 of the loop)
   mdl_gear.sp     transient: the charge of the gear switch (the model's gear change)
   lockdet_window.sp  transient runs, by bisection (dilaro.blocks.lockdet_bisect): the lock detector's
                   window (the lock rule's phase test): a first run on a 20 ps grid out to +-80 ps and
                   +-150 ps with the two-cycle history's pattern, then three short runs of one midpoint a
                   side, down to the 2.5 ps grid (each edge +-1.25 ps)
   vco_tune.sp     transient, one run per band: f(vctrl) and the core's current. The whole table (vctrl
                   0.35, 0.6, 0.9, 1.2, 1.35 V) only in the bands that the logic's band search tries or picks
                   for N = 25 and 26 at this corner's vpreset (it reads f there; the picked band's table is
                   the loop's oscillator); every other band at 0.35 and 1.35 V alone, the window's ends,
                   which are all that fmin, fmax and the overlap need (f rises with vctrl in every band;
                   a band run whole that breaks this makes the others run whole too)
   cp_power.sp     transient: power of bias, PFD, pump and filter (power by block), at POWER_CORNER (fast)
                   alone, where the specification binds power and the datasheet reads it; at the other
                   corners a note says it was not run
   noise_loop.sp   .noise at each N's lock point: pump, bias and filter noise (jitter)
   noise_ref.sp    transient + .noise: the reference path's edge noise (jitter); it holds no lock point,
                   so one run serves both N
   vco_isf.sp, vco_noise.sp (dilaro.isf)  the oscillator's ISF (one transient of four kick trains, each
                   on its own copy beside the unkicked one; the 2q copy that checks the kicks' linearity on
                   the first train, at the first N only: kick_linearity_nN) and device noise at one
                   N's lock point: the N whose tracking gear has the lower bandwidth (the loop suppresses
                   the oscillator's noise least there, and the oscillator is the largest source); the
                   other N is estimated with that oscillator spectrum referred to its own carrier (x (N /
                   N_first)^2), and gets its own ISF runs only if that estimate is not below the first N's
                   total
   standby_hold.sp (dilaro.blocks.measure_hold) transient, 1 ms: the held filter's leak in the warm
                   standby (the warm relock's drift), once
   standby_start.sp, wake_release.sp (dilaro.blocks.measure_wake) at each N in its picked band with the
                   filter held at the band's lock voltage, the warm relock's start: standby_start.sp
                   (transient, 300 ns) the oscillator's own start and stop on the warm wake's timing with
                   the filter floating (the filter's moves at the divider's release, the entry's step, the
                   tank's phase and swing at the releasing edge); wake_release.sp (transient, 60 ns) the
                   divider's chain released at that phase, N and swing (the residual phase at the release,
                   fb - ref at the next reference edge). The analog top through a scripted wake
                   (standby_wake.sp, dilaro.blocks.measure_wake_top) is not run here
The divider's latency (mdl_div.sp, informational and not in the model) is not run here. Costs (tt, a
loaded machine, build/runs/mdl-after-tt: 2424 s of CPU, against 4481 s with the whole top's wake runs,
the window's 2.5 ps sweep and copy 3 in every ISF deck, build/runs/mdl-before-tt): the ISF 994 s (at
both N there), mdl_pfd 267 s, the window 258 s, the wake 318 s, the tables 172 s, cp_power 135 s; since
the other N's estimate is referred to its carrier (at tt 0.365 ps, below N = 26's 0.3685, so N = 25's own
ISF runs are not made) and the release runs hold for two reference periods, not six: 730 s of CPU at tt
(build/runs/mdl-cut2-tt, on a machine at load 8-10; docs/notes/model-bench-cpu-cut.md).

1. Block runs (dilaro.blocks.measure, at this corner, in this bench's own run folder), as listed above.
2. From the oscillator's table (schematic):
       fmin_ghz, fmax_ghz        lowest and highest frequency over every band and control voltage
       band_overlap_min_pct      worst overlap of adjacent bands as a share of their step (dilaro.vco)
   (each band's two ends, dilaro.vco.ends_view)
3. The model (dilaro.model), for N = 25 and 26, each in the band that the logic's search rule picks
   from the tables at the measured preset voltage (dilaro.bandsearch.sar):
       track_bw_mhz              the -3 dB bandwidth in the tracking gear, the one of the two N farther
                                 (in ratio) from the nominal 2 MHz
       track_peaking_db          the larger peaking of the two N, tracking gear
       acq_bw_mhz                as track_bw_mhz in the acquisition gear, against its nominal 8 MHz
       acq_peaking_db            the larger of the two N, acquisition gear
       lock_time_us              the worst of N = 25 and 26, of +1 % and -1 % of frequency offset and of
                                 START_PHASES start phases over a tank period (the oscillator k / 8 of a
                                 cycle ahead at the divider's release, k = 0..7): from
                                 the picked band with the oscillator started that far off, pump on in
                                 the acquisition gear, through the gear change by the logic's rule
                                 (dilaro.model.GearLogic, the twin of rtl/dilaro_lock.sv and
                                 dilaro_gear.sv at their reset values, with the lock detector's window
                                 of the block runs, printed as lockdet_early_ps and lockdet_late_ps), to
                                 within 10 ps and staying there
       gear_residue_ps           the worst, over those 32 starts, of |e - the acquisition gear's static
                                 point| over the 10 reference periods before the gear change (how far
                                 acquisition still was from settled when the gear changed)
   Beside them each start's worst over the phases (lock_time_nN_p1pct_us and so on, with the phase that
   gives it, _worst_phase) and the aligned start's (k = 0, _aligned_us, judged by no row).
   The figures are the sampled loop's (the pump acts once a reference period), the continuous ones
   are printed beside them (prefix ct_), and each N's own figures too.
4. Standby and the fallback (model, standby_and_fallback()):
       relock_time_us            relock from a warm standby (dilaro.model.warm_relock_run): locked in the
                                 tracking gear (the lock_time start, +1 %), a 10 us standby in which the
                                 filter floats (its leak and the entry's step), the wake (the divider
                                 released 80.0 ns after the pin's fall, the pin falling just after a
                                 clk_logic edge, its first fb edge wake_error_s from the reference, the
                                 filter moved by the oscillator's restart; the pump on at 89.6 ns) straight
                                 into the tracking gear by the warm lock rule, timed from the pin's fall
                                 to within 10 ps and staying, not before locked rises; the worst of N = 25
                                 and 26. The transistors' figures (hold_leak_a, entry_dv_v, wake_dv_*_v,
                                 wake_error_s) are 0 where the parameters lack them, with a note.
                                 Beside it: its parts per N, and relock_warm_residual_worst_us, the same
                                 over residuals of 0, +-50 and +-110 ps in place of wake_error_s, and
                                 relock_warm_residual10_worst_us over +-10 ps (CAL_RESIDUALS_PS: the
                                 wake calibration's aim, not built in the top: what the rest of the wake,
                                 the filter's moves and the leak, leaves the relock once the first fb edge
                                 is within 10 ps)
       cold_relock_time_us       relock after a cold standby (the hold expired: dilaro.model.relock_run):
                                 the wake's 16 clk_logic edges to the preset's release (204.8 ns, the pin
                                 falling just after an edge), then from every filter node at vpreset
                                 (what the preset holds through standby and the wake's waits) in the
                                 kept band, through the gear change, to within 10 ps; the worst of
                                 N = 25 and 26 and of four fb phases at the release; registers at reset
                                 (cold_relock_time_gear16_us: the same with GEAR_TIME = 16)
       fallback_lock_time_us     the lock_time start with hold_narrow set (the tracking gear only)
   With --params FILE the bench runs steps 3 and 4 alone on a saved parameter dictionary (no block runs;
   the figures of steps 2, power and jitter are not printed).
5. Jitter (an estimate from simulated sensitivities and device noise, dilaro.jitter and dilaro.isf;
   noise_figures()): .noise of the pump, its bias block and the filter at each N's lock point
   (benches/blocks/noise_loop.sp), the reference path's edge noise (noise_ref.sp), the oscillator's
   phase noise from its impulse sensitivity function and device noise at its cycle's bias points
   (dilaro.isf), each shaped through the tracking gear's loop and integrated 100 kHz to 20 MHz:
       jitter_rms_ps             the worse N's total; jitter_<source>_ps each source's part
       l_vco_1mhz_dbc_hz         the free-running oscillator's phase noise at 1 MHz (the worse N)
       inband_floor_dbc_hz       the locked loop's phase noise at 200 kHz (a tenth of the bandwidth)
   The oscillator's ISF and device noise are run at one N (the lower tracking bandwidth's, above);
   jitter_nN_ps and l_vco_1mhz_nN_dbc_hz are printed for each N that had its own, and
   jitter_nN_osc_of_nM_ps for the other N with N = M's oscillator spectrum referred to N's carrier (S_phi x
   (N / M)^2, as an LC oscillator's phase noise at one offset goes as its carrier squared; an estimate:
   the band's own oscillator differed by 1.4 dB at 1 MHz at tt in CI's run of commit cfb79dc, -107.4
   dBc/Hz at N = 25 against -106.0 at N = 26, 0.34 dB of it the carriers'). The worse N's spectra by source go to noise/noise.json (dilaro.plots phase-noise).
Every figure is from the model fed with this corner's block runs, or (step 2) from the schematic; the
noise figures are estimates from the schematics' and the pump's extraction's .noise and sensitivities.
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dilaro import bandsearch, blocks, model, spice, vco  # noqa: E402

FREF = 156.25e6
NS = (25, 26)
START_PHASES = 8           # lock_time's start phases over a tank period: the divider counts from the first tank
                           # edge after its release, which falls anywhere in a cycle (issue 19's worst over at
                           # least 8; docs/notes/gear-settle-study.md)
RELOCK_PHASES = (0.0, 0.25, 0.5, 0.75)   # the fb phase at the preset's release, in fb periods (cold)
WARM_RESIDUALS_PS = (0.0, 50.0, -50.0, 110.0, -110.0)   # fb - ref at the first edge after the warm wake's release
CAL_RESIDUALS_PS = (10.0, -10.0)   # the wake calibration's aim (issue 20, item 2): the first fb edge within
                                   # +-10 ps of the reference; what a calibrated wake would leave the relock
POWER_CORNER = "fast"     # power by block is run here only: the specification binds power at the fast corner


def farthest(values, nominal):
    """The value farthest from nominal in ratio (|log(v / nominal)|): the worst of a two-sided limit."""
    return max(values, key=lambda v: abs(math.log(v / nominal)))


def worst_time(label, times):
    """Print LABEL = the largest of times (us), or a note when one of them never locked (inf or nan:
    every time is tested, since max() with a nan depends on the order). An empty list fails."""
    times = [float(t) for t in times]
    if not times:
        raise ValueError(f"{label}: no times to take the worst of")
    if all(math.isfinite(t) for t in times):
        print(f"{label} = {max(times) * 1e6:.4g}")
    else:
        print(f"note: {label}: not printed: at least one start did not lock within the model's run")


def worst_start(times):
    """The index of the worst of times: the first that is not finite (a start that never locked, inf or
    nan), else the largest (the first of equal ones). An empty list fails."""
    times = [float(t) for t in times]
    if not times:
        raise ValueError("no times to take the worst of")
    for k, t in enumerate(times):
        if not math.isfinite(t):
            return k
    return max(range(len(times)), key=lambda k: times[k])


def standby_runs(raw, params, picked, folder, corner_name):
    """The warm standby's block runs (dilaro.blocks.measure_hold, once, and measure_wake in each N's
    band with the filter held at that band's lock voltage: the oscillator's start run, then the
    divider's release run at the tank's phase there): {N: the parameters with those figures}."""
    hold = blocks.measure_hold(folder, corner_name)
    print(f"hold_leak_pa = {hold['hold_leak_a'] * 1e12:.4g}")
    print(f"hold_supply_ua = {hold['hold_supply_a'] * 1e6:.4g}")
    out = {}
    for n in NS:
        band = picked[n]
        v0 = model.vlock(params, band, n * FREF)
        got = blocks.measure_wake(folder / f"n{n}", corner_name, band, v0, n=n, hold=hold)
        print(f"wake_error_n{n}_ps = {got['wake_error_s'] * 1e12:.4g}")
        print(f"wake_f_error_n{n}_ppm = {got['wake_f_error_ppm']:.4g}")
        print(f"wake_phase_n{n}_deg = {got['wake_phase_deg']:.4g}")
        print(f"wake_swing_n{n}_v = {got['wake_swing_v']:.4g}")
        for key in ("wake_dv_c1_v", "wake_dv_vctrl_v", "wake_dv_vc3_v", "entry_dv_v"):
            print(f"{key[:-2]}_n{n}_mv = {got[key] * 1e3:.4g}")
        out[n] = model.load_params(dict(raw, **{k: got[k] for k in model.WARM_KEYS}))
    return out


def standby_and_fallback(params, picked, warm_params=None):
    """Relock from a warm standby (model.warm_relock_run from the locked tracking gear of the lock_time
    start at +1 %, a standby of model.STANDBY_S, the residual phase wake_error_s; the worst of N = 25 and
    26; again over WARM_RESIDUALS_PS in its place, and over CAL_RESIDUALS_PS); the cold relock (model.relock_run, at the release
    every filter node at vpreset, the fb phase at RELOCK_PHASES of a period; the worst of those and of
    N = 25 and 26) at the registers' reset values, and again with GEAR_TIME = 16 (a register value,
    205 ns); the fallback's lock time (model.lock_run with hold_narrow: the tracking gear only, the
    lock_time start, +1 % and -1 %, N = 25 and 26)."""
    warm_params = warm_params or {n: params for n in NS}
    for key in sorted({k for p in warm_params.values() for k in p.warm_defaulted}):
        print(f"note: warm standby: parameter {key} is not in the parameters (no block run of it here): 0 used")
    warm, sweep, cal, cold, cold16, fallback = [], [], [], [], [], []
    for n in NS:
        band = picked[n]
        start = model.lock_run(params, band, n, 0.01)
        run = model.warm_relock_run(warm_params[n], band, n, start=start)
        warm.append(run["relock_time_s"])
        if math.isfinite(run["relock_time_s"]):
            print(f"relock_warm_n{n}_us = {run['relock_time_s'] * 1e6:.4g}")
            print(f"relock_warm_release_to_relock_n{n}_us = {run['release_to_relock_s'] * 1e6:.4g}")
            print(f"relock_warm_locked_minus_settled_n{n}_us = {run['locked_after_settled_s'] * 1e6:.4g}")
            if run["t_locked_s"] is not None:
                print(f"relock_warm_locked_n{n}_us = {(run['t_locked_s'] + run['t_release_s']) * 1e6:.4g}")
        else:
            print(f"note: relock_warm n{n}: no relock within the model's run")
        sweep += [model.warm_relock_run(warm_params[n], band, n, r * 1e-12, start=start)["relock_time_s"]
                  for r in WARM_RESIDUALS_PS]
        cal += [model.warm_relock_run(warm_params[n], band, n, r * 1e-12, start=start)["relock_time_s"]
                for r in CAL_RESIDUALS_PS]
        for phase in RELOCK_PHASES:
            cold_run = model.relock_run(params, band, n, phase)
            cold.append(cold_run["relock_time_s"])
            cold16.append(model.relock_run(params, band, n, phase, gear_time=16)["relock_time_s"])
        print(f"cold_relock_f_release_n{n}_pct = {(cold_run['f_release_hz'] / (n * FREF) - 1) * 100:.4g}")
        for offset in (+0.01, -0.01):
            fallback.append(model.lock_run(params, band, n, offset, hold_narrow=True)["lock_time_s"])
    t_wake, t_release, t_en_cp = model.warm_wake_times(params.fref)
    print(f"note: warm wake (model): the pin's fall to WAKE {t_wake * 1e9:.4g} ns (the pin falling just after a "
          f"clk_logic edge), to the divider's release {t_release * 1e9:.4g} ns, to en_cp {t_en_cp * 1e9:.4g} ns")
    print(f"relock_warm_wake_to_release_us = {t_release * 1e6:.4g}")
    for n in NS:
        print(f"relock_warm_residual_n{n}_ps = {warm_params[n].warm['wake_error_s'] * 1e12:.4g}")
    worst_time("relock_time_us", warm)
    worst_time("relock_warm_residual_worst_us", sweep)
    worst_time("relock_warm_residual10_worst_us", cal)
    print(f"cold_relock_wake_to_release_us = {model.WAKE_EDGES * 2 / FREF * 1e6:.4g}")
    worst_time("cold_relock_time_us", cold)
    worst_time("cold_relock_time_gear16_us", cold16)
    worst_time("fallback_lock_time_us", fallback)


def noise_figures(params, picked, folder, corner_name, parallel, track_bw):
    """The jitter estimate (dilaro.jitter) at each N's lock point in its band: the pump's, bias
    block's, filter's and reference path's .noise, the oscillator's from its ISF and device noise
    (dilaro.isf); figures of the worse N; its spectra by source go to noise.json in the run folder
    (the phase-noise plot's input). track_bw: {N: the tracking gear's bandwidth}: the oscillator's runs
    are made at the N of the lower one, and at the other N only when that N, estimated with the first
    one's oscillator spectrum referred to its own carrier, comes out at least as bad."""
    import json
    from dilaro import isf, jitter

    ref_runs = {}

    def runner(deck, sub, tag):
        # the reference path's deck holds no lock point: its one run serves both N
        if tag == "noise_ref" and deck in ref_runs:
            return ref_runs[deck]
        out = blocks._run(deck, sub, tag, spice.corners()[corner_name])
        if tag == "noise_ref":
            ref_runs[deck] = out
        return out

    loop = {}
    for n in NS:
        v = model.lock_point(params, picked[n], n)
        loop[n] = (v,) + tuple(jitter.run_decks(folder / f"n{n}", corner_name, v, runner))
    oscs = {}

    def own(n, linearity):
        # the kicks' linearity (the 2q copy) is checked once, in the first N's ISF runs: the same
        # oscillator and kick fraction in the other band
        oscs[n] = isf.oscillator_noise(folder / f"n{n}" / "isf", corner_name, picked[n], loop[n][0],
                                       f_target=n * FREF, parallel=parallel, linearity=linearity)

    def estimate(n, osc, n_osc):
        # osc ran at n_osc fref; read at this N's carrier n fref. An LC oscillator's phase noise at a
        # given offset goes as its carrier squared (L ~ (f0 / df)^2, the tank's noise and ISF alike), so
        # another N's spectrum is scaled by (n / n_osc)^2: unscaled, N = 26's oscillator overstated
        # N = 25's jitter by about 4 % and N = 25's understated N = 26's by as much
        _, pump_on, vc3, sigma_t = loop[n]
        s_vco = osc_s_phi(osc, jitter.GRID_HZ) * (n / n_osc) ** 2
        return jitter.estimate(params, picked[n], n, pump_on, vc3, sigma_t, s_vco, params.pfd_reset_s)

    order = sorted(NS, key=lambda k: track_bw[k])
    first = order[0]
    own(first, True)
    print(f"kick_linearity_n{first} = {oscs[first]['linearity']:.4g}")
    results = {first: (estimate(first, oscs[first], first), oscs[first])}
    print(f"note: the oscillator's ISF and noise run at the lock point of N {first} (the lower tracking bandwidth, "
          f"{track_bw[first] / 1e6:.4g} MHz)")
    for n in order[1:]:
        other = estimate(n, oscs[first], first)
        print(f"jitter_n{n}_osc_of_n{first}_ps = {other['jitter_rms_s'] * 1e12:.4g}")
        if other["jitter_rms_s"] >= results[first][0]["jitter_rms_s"]:
            print(f"note: N {n} with the oscillator of N {first} is not below N {first}: its own ISF and noise run too")
            own(n, False)
            results[n] = (estimate(n, oscs[n], n), oscs[n])
    for n in NS:
        if n in results:
            print(f"jitter_n{n}_ps = {results[n][0]['jitter_rms_s'] * 1e12:.4g}")
            print(f"l_vco_1mhz_n{n}_dbc_hz = {results[n][1]['l_1mhz_dbc_hz']:.4g}")
    n = max(results, key=lambda k: results[k][0]["jitter_rms_s"])
    est, osc = results[n]
    print(f"jitter_rms_ps = {est['jitter_rms_s'] * 1e12:.4g}")
    for source, value in est["jitter_s"].items():
        print(f"jitter_{source}_ps = {value * 1e12:.4g}")
    print(f"l_vco_1mhz_dbc_hz = {max(r[1]['l_1mhz_dbc_hz'] for r in results.values()):.4g}")
    print(f"inband_floor_dbc_hz = {est['inband_floor_dbc_hz']:.4g}")
    f = jitter.GRID_HZ
    print(f"l_pll_1mhz_dbc_hz = {float(jitter.l_dbc(jitter.interp_loglog([1e6], f, est['total']))[0]):.4g}")
    print(f"gamma_rms_n{n} = {osc['gamma_rms']:.4g}")
    print(f"gamma_dc_n{n} = {osc['gamma_dc']:.4g}")
    print(f"ref_sigma_t_fs = {est['loop']['sigma_t_ref'] * 1e15:.4g}")
    print(f"pump_duty = {est['loop']['duty']:.4g}")
    (folder / "noise.json").write_text(json.dumps({
        "n": n, "band": picked[n], "corner": corner_name, "f_hz": list(f),
        "sources": {k: list(v) for k, v in est["sources"].items()}, "total": list(est["total"]),
        "jitter_ps": {k: v * 1e12 for k, v in est["jitter_s"].items()},
        "jitter_rms_ps": est["jitter_rms_s"] * 1e12, "l_vco_free": list(jitter.l_dbc(osc_s_phi(osc, f)))}, indent=0))


def power_figures(params, picked, info, folder, corner_name):
    """Power by block (schematic; the pump extracted): the bias block, PFD, pump and filter each on its
    own supply in locked-like operation (benches/blocks/cp_power.sp, tracking gear, ref and fb at zero
    offset), and the oscillator's core from its tuning run at N = 25's lock point in its band (the
    current of vco_tune.sp's core supply, interpolated in vctrl). The divider, the CML buffer and the
    logic's pin cells have no block run of their own: the loop bench's power_mw holds everything."""
    out = blocks._run((ROOT / "benches" / "blocks" / "cp_power.sp").read_text(), folder, "cp_power",
                      spice.corners()[corner_name])
    got = spice.values(out)
    for key in ("power_bias_mw", "power_pfd_mw", "power_cp_mw", "power_lpf_mw"):
        if key not in got:
            raise ValueError(f"cp_power.sp printed no {key}")
        print(f"{key} = {got[key]:.4g}")
    n = NS[0]
    band = picked[n]
    tab = info["vco_idd_a"][str(band)]
    idd = float(np.interp(model.lock_point(params, band, n), tab["v"], tab["idd"]))
    print(f"power_vco_mw = {idd * params.vdd * 1e3:.4g}")


def osc_s_phi(osc, f):
    """The free-running oscillator's S_phi (rad^2/Hz) on f from dilaro.isf's result (its L(f) in dBc/Hz)."""
    return 2 * 10 ** (np.asarray(osc["l_dbc_hz"](f)) / 10)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/model-CORNER)")
    parser.add_argument("--parallel", type=int, default=1,
                        help="ngspice runs at once (default 1: signoff runs the benches side by side)")
    parser.add_argument("--json", default=None, help="also write the parameter dictionary here")
    parser.add_argument("--params", default=None,
                        help="a saved parameter dictionary (JSON): steps 3 and 4 alone on it, no block runs")
    args = parser.parse_args(argv)
    started = time.time()
    if args.params:
        params = model.load_params(args.params)
        print(f"note: model steps 3 and 4 alone on the saved parameters {args.params} (corner {params.corner}): "
              f"no block runs; range, power and jitter not printed")
        whole = sorted(b for b, t in params.tables.items() if len(t["v"]) > 2)
        picked, ct = model_figures(params, whole)
        standby_and_fallback(params, picked)
        print(f"note: model bench took {time.time() - started:.0f} s")
        return
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"model-{name}")
    spice.prepare(folder, corner)
    info = {}
    raw = blocks.measure(folder / "blocks", name, parallel=args.parallel, only=blocks.MODEL_KEYS, info=info,
                         search=[n * FREF for n in NS])
    print(f"note: block runs done in {time.time() - started:.0f} s")
    if args.json:
        import json
        Path(args.json).write_text(json.dumps(raw, indent=1))
    params = model.load_params(raw)

    table = vco.ends_view({int(b): dict(zip(t["v"], t["f"])) for b, t in raw["tables"].items()}, *info["table_ends_v"])
    print(f"note: whole oscillator tables in band(s) {', '.join(map(str, info['table_whole_bands']))}; "
          f"range and overlap from every band's ends, {info['table_ends_v'][0]:g} and {info['table_ends_v'][1]:g} V")
    print(f"fmin_ghz = {vco.fmin(table) / 1e9:.5g}")
    print(f"fmax_ghz = {vco.fmax(table) / 1e9:.5g}")
    print(f"band_overlap_min_pct = {vco.band_overlap_min_pct(table):.4g}")
    print(f"vpreset_v = {params.vpreset:.5g}")
    print(f"lockdet_early_ps = {raw['lockdet_lo_s'] * 1e12:.4g}")
    print(f"lockdet_late_ps = {raw['lockdet_hi_s'] * 1e12:.4g}")
    picked, ct = model_figures(params, info["table_whole_bands"])
    standby_and_fallback(params, picked, standby_runs(raw, params, picked, folder / "standby", name))
    if name == POWER_CORNER:
        power_figures(params, picked, info, folder / "power", name)
    else:
        print(f"note: power by block (cp_power.sp) is run at the {POWER_CORNER} corner only, where the "
              "specification binds power; not run here")
    noise_figures(params, picked, folder / "noise", name, args.parallel,
                  {n: bw for n, (bw, _) in zip(NS, ct["track"])})
    print(f"note: model bench took {time.time() - started:.0f} s")


def model_figures(params, whole_bands):
    """Step 3: the bands that the search picks at each N (whose trials must be among whole_bands, the
    bands with a whole oscillator table), the linear figures and the lock time; returns (picked,
    {gear: [(continuous bandwidth, peaking) per N]})."""
    track, acq, track_pk, acq_pk, ct = [], [], [], [], {}
    picked = {}
    for n in NS:
        f_at = {b: model.f_at(params, b, params.vpreset) for b in params.tables}
        band, _, trials = bandsearch.sar(lambda codes: {c: f_at[c] for c in codes}, n * FREF)
        lacking = sorted(({t[0] for t in trials} | {band}) - set(whole_bands))
        if lacking:
            raise ValueError(f"the band search at N = {n} read band(s) {lacking}, which were run at their ends only")
        picked[n] = band
        print(f"band_n{n} = {band}")
        for gear, bws, pks, nominal in (("track", track, track_pk, 2e6), ("acq", acq, acq_pk, 8e6)):
            fig = model.linear_figures(params, band, n, gear)
            bws.append(fig["sampled_bw_3db_hz"])
            pks.append(fig["sampled_peaking_db"])
            ct.setdefault(gear, []).append((fig["bw_3db_hz"], fig["peaking_db"]))
            print(f"{gear}_bw_n{n}_mhz = {fig['sampled_bw_3db_hz'] / 1e6:.4g}")
            print(f"{gear}_peaking_n{n}_db = {fig['sampled_peaking_db']:.4g}")
            print(f"{gear}_phase_margin_n{n}_deg = {fig['sampled_phase_margin_deg']:.4g}")
            print(f"{gear}_vlock_n{n}_v = {fig['vlock']:.4g}")
            print(f"{gear}_kv_n{n}_mhz_per_v = {fig['kv'] / 1e6:.4g}")
            print(f"{gear}_icp_n{n}_ua = {fig['icp'] * 1e6:.4g}")
    print(f"track_bw_mhz = {farthest(track, 2e6) / 1e6:.4g}")
    print(f"track_peaking_db = {max(track_pk):.4g}")
    print(f"acq_bw_mhz = {farthest(acq, 8e6) / 1e6:.4g}")
    print(f"acq_peaking_db = {max(acq_pk):.4g}")
    print(f"ct_track_bw_mhz = {farthest([b for b, _ in ct['track']], 2e6) / 1e6:.4g}")
    print(f"ct_track_peaking_db = {max(p for _, p in ct['track']):.4g}")
    print(f"ct_acq_peaking_db = {max(p for _, p in ct['acq']):.4g}")

    times, residue = [], 0.0
    for n in NS:
        for offset in (+0.01, -0.01):
            tag = f"n{n}_{'p' if offset > 0 else 'm'}1pct"
            runs = [model.lock_run(params, picked[n], n, offset, phi0=k / START_PHASES)
                    for k in range(START_PHASES)]
            res_tag = 0.0
            for run in runs:
                gear = run["t_gear_s"]
                if gear is not None:
                    # the acquisition's residue at the gear change: the 10 errors before it against the
                    # acquisition gear's static point (the measured zero-charge offset, fb - ref)
                    before = run["errors"][run["t_ref"] < gear][-10:]
                    res_tag = max(res_tag, float(np.max(np.abs(before - params.offset_s["acq"]))))
            residue = max(residue, res_tag)
            print(f"gear_residue_{tag}_ps = {res_tag * 1e12:.4g}")
            t_aligned = runs[0]["lock_time_s"]
            print(f"lock_time_{tag}_aligned_us = {t_aligned * 1e6:.4g}" if math.isfinite(t_aligned)
                  else f"note: lock_time {tag}, aligned start: no lock within the run")
            k_worst = worst_start([run["lock_time_s"] for run in runs])
            worst = runs[k_worst]
            t_lock = worst["lock_time_s"]
            print(f"lock_time_{tag}_us = {t_lock * 1e6:.4g}" if math.isfinite(t_lock)
                  else f"note: lock_time {tag}: no lock within the run from start phase {k_worst} of {START_PHASES}")
            print(f"lock_time_{tag}_worst_phase = {k_worst}")
            if worst["t_gear_s"] is not None:
                print(f"gear_change_{tag}_us = {worst['t_gear_s'] * 1e6:.4g}")
            times.append(t_lock)
    print(f"gear_residue_ps = {residue * 1e12:.4g}")
    worst_time("lock_time_us", times)
    return picked, ct


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:           # ModelError is a ValueError
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
