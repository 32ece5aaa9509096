"""Logic bench: dilaro_ctrl (rtl/*.sv) closed around the sampled loop model (dilaro.model.Loop), cocotb.

Run by benches/logic.py (cocotb_tools.runner, Icarus, timescale 1ps/1ps), which passes the model's
parameter dictionary in the file named by $DILARO_LOGIC_PARAMS (written by that run from its own block
runs). Every case is a cocotb test of its own, self-checking: it resets the logic, starts the plant,
drives the register pins and asserts what the logic's pins and registers do, with every wait bounded
by a count of cycles.

The plant (class Plant), one model step per reference period:
- Time base: the reference's rising edges r_k at k * Tref from the case's origin (Tref = 1 / fref of
  the parameters, 6400 ps for 156.25 MHz; it must be a whole number of ps). The reference falls at
  r_k + Tref/2.
- clk_logic: the reference divided by two on its FALLING edge, as the top does: it toggles at every
  reference falling edge and starts low, so its rising edges lie at r_2m + Tref/2, m = 0, 1, ...
  (3200 ps, 16000 ps, ... from the origin), the convention of dilaro.model.GearLogic.clock_edges().
- fb_cnt: the model's fb edges divided by two in the bench (as the TSPC divide-by-two does): fb_cnt
  starts low at reset and toggles at each fb edge that the model returns, so it rises at the 1st,
  3rd, 5th ... fb edge (GearLogic's convention). Edge times are rounded to 1 ps.
- At each reference rising edge r_k the plant reads band, acq, preset, en_core, en_cp, en_bias, sel26
  (and locked, ref_oob and reg_rdata, for the checks), then calls loop.advance(r_k+1, band=band,
  acq=acq, en_cp=en_cp and en_core, preset=preset, osc_on=en_core and the case's oscillator being
  alive) and schedules the clk_logic toggle at r_k + Tref/2 and an fb_cnt toggle at each returned fb
  edge. en_core = 0 stops the oscillator and the pump (osc_on False, en_cp False). N is 25, or 26 for
  the cases that set sel26; the plant checks the sel26 pin against the case's N while en_core = 1.
- en_bias (the bias core and the pump's bias lines): the plant fails the case at any reference edge
  where en_cp = 1 or en_core = 1 with en_bias = 0 (neither pump nor oscillator runs without its bias).
  The warm standby (the logic's HOLD: en_bias 1, en_core = en_cp = 0, preset 0) needs nothing more
  of the model: the oscillator is off, the pump off, the preset open, so the model's filter keeps
  its charge (the model has no leak with the pump off) and the band pins hold the band.
- The divider's reset (div_rst) as the analog top retimes it: a flop on the reference's rising edge
  samples div_rst; while it holds 1 the divider gives no fb edge (the model's osc_on False: its
  phase stands still), and at the first reference rising edge where it is 0 the divider starts from
  phase zero (the model's phase set to 0 there), so the loop starts in phase with the reference.
  The warm wake's release is this same retimer: div_rst falls at clk_logic edge E-1, the divider
  starts on the next reference rising edge (Tref/2 later) and its first fb edge comes about a
  reference period after that, before edge E, where en_cp rises: the model's PFD, whose up flag the
  reference edges of standby have left set, is reset by that first fb edge before the pump runs.
- pd_ok (the lock detector dilaro_lockdet): set at r_k + Tref/4, between the reference's rising
  edge and clk_logic's next rising edge, to 1 when the last lockdet_cycles reference edges each had
  their nearest fb edge inside (lockdet_lo_s, lockdet_hi_s) of the parameters (Plant.lockdet), from
  the model's own edges; the pin at every clk_logic rising edge is kept (pd_at_rise) for the twin
  and the cases.
- The warm wake's start hold and fine delay line (dilaro_vcohold, dilaro_fdel; not in the model): with a
  line set (Plant.set_wcal(ideal_code, step_ps), the calibration's cases) a divider release with the
  preset open (a warm wake or a calibration's trial wake) puts the first fb edge
  (code - ideal_code) x step_ps after the reference period, the code read from the wcode pins at the
  release (the residual at code 0, -ideal_code x step_ps, plus the code's steps: more code, fb later);
  without one (every other case) the release is as before. The sign flop (wsign): at every fb edge, 1
  when the reference edge nearest it came first (fb - ref > 0: fb late), else 0; the first fb edge after
  a release gives 1 whatever its phase (the reference edges of the held divider left the PFD's up flag
  set, which that edge's dn samples).
- A reference phase step (case loss_of_lock_relock) is taken after the reference's falling edge of a
  period: the model's later reference edges come dt later (Loop.step_ref_phase) and so do the bench's
  reference and clk_logic edges, so the logic and the model keep seeing the same reference.
Case controls that the model lacks: a reference outside every band is made by scaling every band's
f(v) table (the same as moving the reference against the bands, with the bench's time base kept);
the end codes by scaling the tables so that band 0's, or band 15's, frequency at vpreset is the
target; a dead oscillator by osc_on = False throughout.

Expected band of a search (cases band_search_*): the band search's own rule (successive
approximation from code 8 on the count of fb_cnt edges in W = 512 cycles against W; the result c0 is
the highest code still too fast), worked out here on the model's tables at vpreset (sar_outcomes); with
tables that fall with the band code this is the highest band whose frequency at vpreset lies above the
target, and the case asserts that too unless a count lies within 1.5 edges of a decision (then every
outcome the rule allows is accepted, and the trial codes the band pins showed must be one of the
rule's paths).

Cases (each its own cocotb test; bounds in clk_logic cycles, 12.8 ns each):
  startup_sequence        a. order and edges of the start-up, lock and gear change
  band_search_n25/_n26    b, c. the search's result and trial codes at N = 25 and 26
  band_search_end_code_0/_15   d. tables scaled so that the target needs band 0, or band 15
  ref_above_every_band    e. every band 5 % too slow: ref_oob, osc_too_slow, parked 600 cycles
  ref_below_every_band    f. every band 5 % too fast: ref_oob, osc_too_fast, parked
  dead_oscillator         g. no fb edge: ref_oob, osc_dead after the first window, parked
  lock_and_gear           h. lock, gear change GEAR_TIME after it, the rule's twin agrees, residue
                             at the gear change within 10 ps of the acquisition gear's static point
  hold_narrow_fallback    i. acq never 1, lock in the tracking gear, the phase error settles
  loss_of_lock_relock     j. a reference phase step: lock lost, lol_sticky, acquisition, relock,
                             write-1-to-clear
  standby_keeps_band      k. cold standby (HOLD_MAX = 0) by the pin and by CTRL[1]: analog and bias
                             off, band kept, wake without a search; at N = 26, whose band is not 8
                             (the pins' reset value and the search's first trial)
  registers               l. reset values, read-back (HOLD_MAX, WARM_SETTLE and RETRY too), read-only
                             registers, CAL_CODE and CAL_CTRL, address 15 (no register: read 0), band_force, reset
                             again
  restart_and_enable_off  m. restart searches again; enable = 0 turns everything off and forgets
  lock_waits_for_the_phase_window  n. the detector's window moved so that the acquisition gear's
                             static point lies outside it: no lock in acquisition, the gear by
                             GEAR_TIME, locked SETTLE + 2 edges after the first run of pd_ok = 1
  acquisition_timeout     o. a window that neither gear's static point lies in: no lock; the loop
                             coherent, so the time-out (LOCK_CFG[7:4] at reset: 1024 cycles) only sets
                             STATUS2[4] (at P+1025, and again at P+2048), no restart, the twin agrees,
                             write-1-to-clear
  ref_beyond_band_0_reach p. band 0 1.3 % too slow at vpreset (beyond the slow corner's 0.9 % reach,
                             inside the former 1.56 % tolerance): ref_oob with osc_too_slow, parked
  sel26_while_locked      q. sel26 written while locked at N = 25: the search again, at N = 26, and
                             the lock there; rewriting CTRL with sel26 unchanged restarts nothing
  warm_wake_relock        r. standby by the pin from the locked tracking gear: HOLD (en_bias 1, the
                             rest off, preset 0) for a few us, the warm wake: no preset pulse, acq
                             never 1, div_rst's fall at E-1, the divider's first fb edge before en_cp
                             at E, locked by the warm rule (the twin agrees) within
                             WARM_LOCK_CYCLES_MAX, the phase error within 10 ps of the tracking
                             gear's static point; STATUS2[3] = 0; the next standby is warm again
  standby_past_hold_max_wakes_cold  s. HOLD_MAX = 1 (256 cycles), a standby of 400 cycles: HOLD,
                             then SLEEP (en_bias 0, preset 1) at the timer's end, the wake cold (bias
                             wait, pump wait, acquisition), STATUS2[3] = 1, the lock again
  standby_during_acquisition_wakes_cold  t. standby in acquisition (not yet locked): SLEEP at once,
                             the wake cold, STATUS2[3] = 1, the lock again
  warm_standby_other_band u. the warm standby at N = 26 (its band is not N = 25's nor 8), by CTRL[1]:
                             the band pins kept through HOLD and the wake, the warm relock there
  slipping_loop_times_out_and_parks  v. a forced band 1-5 % short of the target even at the rail: the
                             loop slips (lol_sticky), the time-out restarts it at P+1025 of each release
                             (STATUS2[2], the twin agrees), RETRY = 3 times, then FAIL (STATUS2[5], pump
                             off under preset); a restart leaves FAIL
  restart_at_the_cold_wake w. a CTRL write clearing sel26 whose restart lands on the cold wake's edge
                             (SLEEP -> BIAS): the wake searches at N = 25 (not N = 26's kept band) and
                             locks there
  locked_falls_when_the_phase_leaves_the_window  x. the detector's window narrowed off the tracking
                             gear's static point: locked falls at the 32nd edge without pd_ok, no lol,
                             the gear kept; the window back: locked after SETTLE again; the twin agrees
  warm_wake_with_a_residual_phase  z. the warm wake with its first fb edge 0.8 of the detector's window
                             edge off (+ and -): locked at the twin's edge, not before the first judged
                             window's end, the pin 1 at the WARM_SETTLE edges before; the error logged
  reference_lost_in_hold_wakes_cold  y. the reference stopped in HOLD with ref_lost raised: SLEEP once it
                             is back, STATUS2[6], the wake cold (STATUS2[3]), the lock again
  calibration_learns_the_code  A. calibration enabled, the plant's line 6.8 ps a code, ideal code 77.4: the
                             first lock's pin held low, the calibration from the edge after the gear change
                             (seven trial wakes on the plant's signs, the warm loop at C+83), the code within
                             one step of the ideal, the calibrated wake's first fb error within one step; the
                             next plain warm wake's step at E+4
  calibrated_wake_tracks_a_drift  B. the line's residual moved by 2 steps between standbys: two wakes step
                             the code down, the third's first fb error within one step
  wake_past_hold_max_is_cold_and_keeps_the_code  C. HOLD_MAX = 1, a standby of 400 cycles: SLEEP, the cold
                             wake keeps the code and cal_valid (no calibration), the next warm wake uses it
  code_at_range_end          D. ideal code 140: the calibration ends at 127, the next wake's step saturates
                             and sets range_end, the next standby's wake recalibrates and clears it
  cal_disabled_keeps_the_written_code  E. cal_dis and CAL_CODE written: no calibration, no step, the code
                             kept through two warm wakes; a run request with cal_dis does nothing
CAL_CTRL resets to cal_dis = 1 (the top holds no delay line or sign flop yet); start() writes cal_dis in
every case but A-D, which write 0, and registers, which reads the reset values.

The behaviour the cases check is the one that the headers of dilaro_ctrl's modules (rtl/) state,
with the cycle counts that follow from them (register map, sequencer states and their pins, the
start-up's waits, the band search's rule and flags, the lock and gear rule, standby and wake); edges
are counted as clk_logic rising edges, E being the edge that samples the CTRL write with enable = 1.
"""

import bisect
import math
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dilaro import model  # noqa: E402

# ---- the logic's register map and figures (dilaro_ctrl's interface) ----
A_CTRL, A_BAND_SET, A_GEAR_TIME, A_LOCK_CFG, A_STATUS, A_BAND, A_SETTLE, A_STATUS2, A_MIN_DWELL = 0, 1, 2, 3, 4, 5, 6, 7, 8
A_HOLD_MAX, A_WARM_SETTLE, A_RETRY, A_WAKE_WAIT, A_CAL_CODE, A_CAL_CTRL = 9, 10, 11, 12, 13, 14
CAL_DIS, CAL_RUN, CAL_RANGE_END, CAL_VALID = 1, 2, 4, 128       # CAL_CTRL's bits; CAL_CODE's bit 7
C_ENABLE, C_STANDBY, C_HOLD_NARROW, C_SEL26, C_BAND_FORCE, C_RESTART = 1, 2, 4, 8, 16, 32
S_LOCKED, S_SEARCH_DONE, S_REF_OOB, S_LOL_STICKY, S_ACQ, S_OSC_DEAD, S_TOO_SLOW, S_TOO_FAST = (
    1, 2, 4, 8, 16, 32, 64, 128)
S2_PD_OK, S2_COHERENT, S2_TIMEOUT, S2_WAKE_COLD, S2_TO_COH, S2_LOCK_FAIL, S2_REF_LOST = 1, 2, 4, 8, 16, 32, 64
RESET_VALUES = {A_CTRL: 0x00, A_BAND_SET: 0x08, A_GEAR_TIME: 0x40, A_LOCK_CFG: model.LOCK_CFG_RESET, A_STATUS: 0x00,
                A_BAND: 0x08, A_SETTLE: model.SETTLE_RESET, A_STATUS2: 0x00, A_MIN_DWELL: model.MIN_DWELL_RESET,
                A_HOLD_MAX: model.HOLD_MAX_RESET, A_WARM_SETTLE: model.WARM_SETTLE_RESET, A_RETRY: model.RETRY_RESET,
                A_WAKE_WAIT: model.WAKE_WAIT_RESET, A_CAL_CODE: 0x00, A_CAL_CTRL: CAL_DIS}
BIAS_WAIT, PUMP_WAIT = 8, 4              # cycles: en_core -> search point; en_cp -> preset release
WAKE_WAIT = model.WAKE_WAIT              # cycles: the warm wake's en_core -> the warm loop (en_cp), at
                                         # WAKE_WAIT's reset value (reference cycles, model.WAKE_WAIT_RESET)
PIN_EDGES = 4                            # the standby pin -> the state: two synchroniser flops, sleep, state
SEARCH_W, SETTLE, OOB_TOL = 512, 16, 8   # search window (cycles), settle per trial, end-code tolerance
SEARCH_CYCLES = 5 * (SETTLE + SEARCH_W)  # 2640: five trials
E_SEARCH_DONE = BIAS_WAIT + 1 + SEARCH_CYCLES + 1   # E + 2650: band final, search_done, en_cp
AMBIGUOUS_COUNTS = 1.5                   # a count this close to a decision's threshold may go either way

# ---- bounds of this bench (cycles of clk_logic unless said) ----
LOCK_CYCLES_MAX = 4000          # preset release -> locked, acquisition gear (51 us)
LOCK_NARROW_CYCLES_MAX = 12000  # preset release -> locked with hold_narrow (154 us)
RESIDUE_MAX_PS = 10.0           # |phase error at the gear change - the acquisition gear's static point|
STATIC_CLEAR_S = 2e-12          # acquisition_timeout: the nearer static point at least this far from zero
TRACK_SETTLE_MAX_PS = 10.0      # |settled tracking error - the tracking gear's static point|
HOLD_CYCLES = 600               # how long a state is watched to stay (lock kept, parked, asleep)
WARM_LOCK_CYCLES_MAX = 40       # the warm loop's start (en_cp) -> locked (512 ns; the rule's own
                                # count is max(2^k + WARM_SETTLE, 2^(k + 1)) + 1 = 17 edges with the
                                # phase inside at once: WARM_SETTLE inside judged windows)
REF_STOP_PERIODS = 64           # the reference stopped for 64 of its periods (410 ns, 32 clk_logic cycles)
WARM_STANDBY_CYCLES = 300       # a warm standby of 3.84 us, inside HOLD_MAX's 16 x 256 cycles
OOB_TABLE_SCALE = 0.05          # out-of-band cases: the end band 5 % beyond the target at vpreset


def _params():
    path = os.environ.get("DILARO_LOGIC_PARAMS")
    if not path:
        raise RuntimeError("DILARO_LOGIC_PARAMS is not set: the bench names the model's parameter file")
    params = model.load_params(path)
    model.lockdet_window(params)     # the plant's pd_ok needs the lock detector's window: refuse without it
    return params


def scaled(params, factor):
    """The parameters with every band's f(v) table multiplied by factor."""
    d = params.to_dict()
    for table in d["tables"].values():
        table["f"] = [f * factor for f in table["f"]]
    return model.load_params(d)


def f_preset(params, band):
    return model.f_at(params, band, params.vpreset)


def nearest_band(params, n):
    """The highest band still faster than the target at vpreset (band 0 when none is)."""
    target = n * params.fref
    fast = [b for b in params.tables if f_preset(params, b) > target]
    return max(fast) if fast else 0


def sar_outcomes(params, n):
    """Every (trial codes, final band) that the search's rule can give with the model's tables at
    vpreset: the count of a trial is W f / (N fref) within one edge, so a decision whose count lies
    within AMBIGUOUS_COUNTS of its threshold is followed both ways. Rule (the logic's band search):
    trials 1-4 from code 8, trial = kept | bit, count > W keeps the bit; trial 5 counts c0 again;
    final = c0."""
    target = n * params.fref
    count = {b: SEARCH_W * f_preset(params, b) / target for b in range(16)}
    out = set()

    def near(x):
        return abs(x) <= AMBIGUOUS_COUNTS

    def walk(bit, kept, trials, cnt_fail):
        if bit < 0:
            c0 = kept
            out.add((tuple(trials + [c0]), c0))
            return
        trial = kept | (1 << bit)
        c = count[trial]
        if c > SEARCH_W or near(c - SEARCH_W):
            walk(bit - 1, trial, trials + [trial], cnt_fail)
        if c <= SEARCH_W or near(c - SEARCH_W):
            walk(bit - 1, kept, trials + [trial], c)

    walk(3, 0, [], SEARCH_W)
    return out, count


def compress(seq):
    out = []
    for x in seq:
        if not out or out[-1] != x:
            out.append(x)
    return out


class Snap:
    """The logic's pins at one reference rising edge (after `rises` clk_logic rising edges)."""
    __slots__ = ("k", "rises", "t_ps", "band", "acq", "preset", "en_core", "en_cp", "en_bias", "sel26",
                 "locked", "ref_oob", "div_rst", "wcode", "addr", "rdata")

    def status(self):
        return self.rdata if self.addr == A_STATUS else None


def _int(handle, name, t_ps):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is {value} (not a resolved value) at {t_ps} ps")
    return int(value)


class Plant:
    """The loop model around the logic; see the module's docstring."""

    def __init__(self, dut, params, n=25, osc_alive=True, follow_sel26=False):
        self.dut, self.p, self.n, self.osc_alive = dut, params, n, osc_alive
        self.follow_sel26 = follow_sel26    # N follows the sel26 pin (the counters take it directly)
        tref_ps = 1e12 / params.fref
        if abs(tref_ps - round(tref_ps)) > 1e-6:
            raise AssertionError(f"Tref = {tref_ps} ps is not a whole number of ps")
        self.tref = int(round(tref_ps))
        self.half = self.tref // 2
        self.t0 = int(get_sim_time("ps"))
        band = _int(dut.band, "band", self.t0)
        self.loop = model.Loop(params, band=band, n=n, vctrl0=params.vpreset, acq=False, en_cp=False,
                               preset=True, osc_on=False)
        self.clk = 0
        self.fbc = 0
        self.rises = 0              # clk_logic rising edges so far
        self.t_clk_rise = None      # time (ps from the origin) of the last clk_logic rising edge
        self.t_fbc_rise = None      # time of the last fb_cnt rising edge
        self.clk_rise_t = []        # times of clk_logic's rising edges (ps from the origin), edge 1 first
        self.fbc_rise_t = []        # times of fb_cnt's rising edges
        self.pd = 0                 # the lock detector's pin (pd_ok)
        self.pd_at_rise = []        # the pin at each clk_logic rising edge, edge 1 first
        self.div_held = True        # the divider held by the retimed div_rst
        self.history = []
        self.snap = None
        self.step_ps = None         # a reference phase step to take in the next period
        self.steps = []             # (time of the step, dt) taken
        self.release_residual_ps = 0.0   # the next divider release's first fb edge this much after the
                                    # reference period (a wake's residual phase; one-shot, then 0)
        self.stop_left = 0          # reference periods left with the reference stopped (no clk_logic
                                    # toggle, no pd_ok update; only in HOLD, where the model idles)
        # the warm wake's start hold and fine delay line (not in the model): at a divider release with the
        # preset open (a warm wake or a calibration's trial wake) the first fb edge comes
        # wcal_r0_ps + wcode x wcal_step_ps after the reference period (the line's code moves it one for
        # one, more code later); None: no line (the release as before)
        self.wcal_step_ps = None
        self.wcal_r0_ps = 0.0
        self.releases = []          # (time ps, wcode, preset, residual ps) of every divider release
        self.fresh = False          # no fb edge yet since the last release (the PFD's up left set)
        self.wsign = 0              # the sign flop (1 = fb late at the last comparison)
        self._tick = Event()

    # ---- time ----
    def now(self):
        return int(get_sim_time("ps")) - self.t0

    async def _until(self, t):
        dt = t - self.now()
        if dt > 0:
            await Timer(dt, unit="ps")

    def _toggle_clk(self):
        self.clk ^= 1
        if self.clk:
            self.rises += 1
            self.t_clk_rise = self.now()
            self.clk_rise_t.append(self.t_clk_rise)
            self.pd_at_rise.append(self.pd)
        self.dut.clk_logic.value = self.clk

    def lockdet(self, t_ps):
        """The lock detector's pin at t_ps: 1 when each of the last lockdet_cycles reference edges at
        or before t_ps has its nearest fb edge (at or before t_ps) inside (lockdet_lo_s, lockdet_hi_s),
        fb - ref. Nearest rather than count pairing (dilaro.model.lockdet_ok): the plant's oscillator
        runs through the search, so fb and reference edges are not counted from a common start."""
        ref, fb, t = self.loop._ref, self.loop._fb, t_ps * 1e-12
        i, j_end = bisect.bisect_right(ref, t), bisect.bisect_right(fb, t)
        cycles = self.p.lockdet_cycles
        if i < cycles or j_end == 0:
            return 0
        for r in ref[i - cycles:i]:
            j = bisect.bisect_left(fb, r, 0, j_end)
            near = [fb[x] for x in (j - 1, j) if 0 <= x < j_end]
            e = min((x - r for x in near), key=abs)
            if not self.p.lockdet_lo_s < e < self.p.lockdet_hi_s:
                return 0
        return 1

    def _set_pd(self, t):
        self.pd = self.lockdet(t)
        self.dut.pd_ok.value = self.pd

    def set_wcal(self, ideal_code, step_ps):
        """The warm wake's line: the first fb edge at code c comes (c - ideal_code) x step_ps after the
        reference period (fb early below the ideal code, late above it)."""
        self.wcal_step_ps = float(step_ps)
        self.wcal_r0_ps = -float(ideal_code) * float(step_ps)

    def _set_sign(self, t_ps):
        """The sign flop at an fb edge (the PFD's dn rising edge samples up): 1 when the reference edge
        nearest the fb edge came first (fb - ref > 0: fb late), else 0; the first fb edge after a divider
        release samples the up flag that the reference edges of the held divider left set: 1 whatever the
        phase."""
        if self.fresh:
            self.fresh = False
            self.wsign = 1
        else:
            ref, t = self.loop._ref, t_ps * 1e-12
            i = bisect.bisect_left(ref, t)
            near = [ref[x] for x in (i - 1, i) if 0 <= x < len(ref)]
            if not near:
                raise AssertionError(f"the sign flop at {t_ps} ps: the model has no reference edge")
            e = min((t - r for r in near), key=abs)
            self.wsign = 1 if e > 0 else 0
        self.dut.wsign.value = self.wsign

    def first_error_after(self, t_ps):
        """fb - ref (s) of the first fb edge after t_ps (ps from the origin), against its nearest
        reference edge."""
        fb, ref = self.loop.fb_edges, self.loop.ref_edges
        after = fb[fb > t_ps * 1e-12]
        if len(after) == 0 or len(ref) == 0:
            raise AssertionError(f"no fb edge after {t_ps} ps")
        i = int(np.argmin(np.abs(ref - after[0])))
        return float(after[0] - ref[i])

    def _toggle_fbc(self):
        self.fbc ^= 1
        if self.fbc:
            self.t_fbc_rise = self.now()
            self.fbc_rise_t.append(self.t_fbc_rise)
        self.dut.fb_cnt.value = self.fbc

    def _sample(self, k, t):
        dut, s = self.dut, Snap()
        t_abs = t + self.t0
        s.k, s.rises, s.t_ps = k, self.rises, t
        s.band = _int(dut.band, "band", t_abs)
        for name in ("acq", "preset", "en_core", "en_cp", "en_bias", "sel26", "locked", "ref_oob", "div_rst", "wcode"):
            setattr(s, name, _int(getattr(dut, name), name, t_abs))
        s.addr = _int(dut.reg_addr, "reg_addr", t_abs)
        s.rdata = _int(dut.reg_rdata, "reg_rdata", t_abs)
        if self.follow_sel26 and self.n != (26 if s.sel26 else 25):
            self.n = self.loop.n = 26 if s.sel26 else 25
            self.loop._extra.clear()          # the static-point delay depends on N's lock point
        if s.en_core and s.sel26 != (1 if self.n == 26 else 0):
            raise AssertionError(f"sel26 pin is {s.sel26} at {t_abs} ps while the case runs N = {self.n}")
        if s.en_cp and not s.en_core:
            raise AssertionError(f"en_cp = 1 with en_core = 0 at {t_abs} ps")
        if (s.en_cp or s.en_core) and not s.en_bias:
            raise AssertionError(f"en_cp = {s.en_cp}, en_core = {s.en_core} with en_bias = 0 at {t_abs} ps: "
                                 f"the pump and the oscillator need the bias")
        return s

    async def run(self):
        k, t = 0, 0
        while True:
            s = self._sample(k, t)
            self.history.append(s)
            self.snap = s
            tick, self._tick = self._tick, Event()
            tick.set()
            # the divider: held while the retimer's flop (div_rst sampled at this reference rising
            # edge) is 1, released from phase zero at the first edge where it is 0
            held = bool(s.div_rst)
            if self.div_held and not held:
                # from phase zero: the first fb edge one reference period later; a residual moves it
                # by that much (phi counts the oscillator's cycles, so -f r of them)
                f_osc = model.f_at(self.p, s.band, float(self.loop.x[2]))
                residual = self.release_residual_ps
                if self.wcal_step_ps is not None and not s.preset:
                    residual += self.wcal_r0_ps + s.wcode * self.wcal_step_ps
                self.loop.phi = -f_osc * residual * 1e-12
                self.release_residual_ps = 0.0
                self.releases.append((t, s.wcode, s.preset, residual))
                self.fresh = True
            self.div_held = held
            controls = dict(band=s.band, acq=bool(s.acq), preset=bool(s.preset),
                            en_cp=bool(s.en_cp and s.en_core),
                            osc_on=bool(s.en_core and self.osc_alive and not held))
            fall = t + self.half
            pin = t + self.tref // 4
            step, self.step_ps = self.step_ps, None
            if self.stop_left > 0:
                # the reference stopped: clk_logic stands still (an even count of periods keeps its
                # phase), the lock detector's pin is not updated; the model runs on (the case stops
                # it only in HOLD: oscillator and pump off, the preset open, nothing in it moves)
                self.stop_left -= 1
                t_next = t + self.tref
                edges = list(self.loop.advance(t_next * 1e-12, **controls))
                if edges:
                    raise AssertionError(f"the model gave {len(edges)} fb edges with the reference stopped "
                                         f"at {t} ps: the case must stop it only in HOLD")
            elif step is None:
                t_next = t + self.tref
                edges = list(self.loop.advance(t_next * 1e-12, **controls))
                events = [(round(e * 1e12), 1) for e in edges] + [(fall, 0), (pin, 2)]
                events.sort()
                for t_ev, what in events:
                    await self._until(t_ev)
                    if what == 1:
                        self._toggle_fbc()
                        self._set_sign(t_ev)
                    elif what == 2:
                        self._set_pd(t_ev)
                    else:
                        self._toggle_clk()
            else:
                first = list(self.loop.advance(fall * 1e-12, **controls))
                events = sorted([(round(e * 1e12), 1) for e in first] + [(pin, 2)])
                for t_ev, what in events:
                    await self._until(t_ev)
                    if what == 1:
                        self._toggle_fbc()
                        self._set_sign(t_ev)
                    else:
                        self._set_pd(t_ev)
                await self._until(fall)
                self._toggle_clk()
                self.loop.step_ref_phase(step * 1e-12)
                self.steps.append((fall, step))
                t_next = t + self.tref + step
                for t_ev in sorted(round(e * 1e12) for e in self.loop.advance(t_next * 1e-12)):
                    await self._until(t_ev)
                    self._toggle_fbc()
                    self._set_sign(t_ev)
            await self._until(t_next)
            k, t = k + 1, t_next

    # ---- waiting ----
    async def refs(self, count):
        for _ in range(count):
            await self._tick.wait()

    async def cycles(self, count):
        await self.refs(2 * count)

    async def until(self, pred, max_cycles, what):
        """Wait until pred(snap) holds (checked at every reference edge); fail after max_cycles."""
        for _ in range(2 * max_cycles):
            if self.snap is not None and pred(self.snap):
                return self.snap
            await self._tick.wait()
        if pred(self.snap):
            return self.snap
        raise AssertionError(f"{what}: not within {max_cycles} clk_logic cycles "
                             f"(edge {self.snap.rises}: {describe(self.snap)})")

    async def stop_reference(self, periods, lost_after_ps, clear_after_ps):
        """Stop the reference for `periods` of its periods (even): the plant has already laid out the
        period after the reference edge this waits for, so the stop starts one period later, at t_stop,
        and the reference is back at t_stop + periods Tref; the reference monitor's ref_lost pin rises
        lost_after_ps after t_stop and falls clear_after_ps after the reference is back (as
        dilaro_refmon does). Returns (t_stop, t_back) in ps from the origin, once ref_lost has fallen."""
        if periods % 2 or periods <= 0:
            raise AssertionError(f"stop_reference: {periods} periods (a positive even count keeps clk_logic's phase)")
        await self._tick.wait()
        t_stop = self.now() + self.tref
        self.stop_left = periods
        await self._until(t_stop + lost_after_ps)
        self.dut.ref_lost.value = 1
        t_back = t_stop + periods * self.tref
        await self._until(t_back + clear_after_ps)
        self.dut.ref_lost.value = 0
        return t_stop, t_back

    def since(self, index):
        return self.history[index:]

    # ---- the model's phase error (fb - ref) at reference edges ----
    def phase_error_near(self, t_ps):
        """fb - ref (s) at the model's reference edge nearest t_ps (from the origin), the fb edge
        nearest that reference edge."""
        ref, fb = self.loop.ref_edges, self.loop.fb_edges
        if len(ref) == 0 or len(fb) == 0:
            raise AssertionError("the model has no reference or fb edge yet")
        i = int(np.argmin(np.abs(ref - t_ps * 1e-12)))
        j = int(np.clip(np.searchsorted(fb, ref[i]), 1, len(fb) - 1))
        e = min(fb[j - 1] - ref[i], fb[j] - ref[i], key=abs) if len(fb) > 1 else fb[0] - ref[i]
        return float(e)

    def errors_since(self, t_ps):
        """(t_ref, fb - ref) in s at every model reference edge from t_ps (from the origin) on, each
        paired with the fb edge nearest it."""
        ref, fb = self.loop.ref_edges, self.loop.fb_edges
        ref = ref[ref >= t_ps * 1e-12]
        if len(fb) < 2 or len(ref) == 0:
            raise AssertionError(f"the model has no reference or fb edges after {t_ps} ps")
        j = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
        before, after = fb[j - 1] - ref, fb[j] - ref
        return ref, np.where(np.abs(before) <= np.abs(after), before, after)

    def phase_errors_last(self, count):
        return self.errors_since(0)[1][-count:]

    def twin(self, first_edge, count, lock_cfg, gear_time, settle, min_dwell, hold_narrow=False, warm=False,
             warm_settle=model.WARM_SETTLE_RESET):
        """dilaro.model.GearLogic (the rule's Python twin) stepped from clk_logic edge first_edge (the
        edge after the preset's release) on with the bench's own pins, through the logic's pipelines
        as the twin states them: d at edge m = fb_cnt rises in cycle m - 3, cycle j being
        (edge j - 1, edge j]; ok at edge m = the pd_ok pin at edge m - 2. Returns the edges where the
        twin's locked first rose and where its acq first fell after that (None when not); warm: the
        twin's warm loop (the logic's warm wake), first_edge the edge after the warm loop's start."""
        logic = model.GearLogic(lock_cfg, gear_time, hold_narrow, settle, min_dwell, warm=warm,
                                warm_settle=warm_settle)
        self.twin_acq = []                  # the twin's acq at each edge stepped
        rises = np.array(self.fbc_rise_t)
        edges = np.array(self.clk_rise_t)
        t_lock = t_gear = None
        self.twin_timeout = None            # the edge where the twin's restarting time-out first pulsed
        self.twin_timeout_coherent = []     # the edges where the twin's coherent time-out pulsed
        self.twin_locked = []               # the twin's locked at each edge stepped
        for m in range(first_edge, min(first_edge + count, len(edges) + 1)):
            j = m - 3
            lo, hi = edges[j - 2], edges[j - 1]
            d = int(np.count_nonzero((rises > lo) & (rises <= hi)))
            ok = bool(self.pd_at_rise[m - 3])          # edge m - 2 (the list holds edge 1 first)
            acq, locked = logic.step(d, ok)
            self.twin_acq.append(acq)
            self.twin_locked.append(locked)
            if locked and t_lock is None:
                t_lock = m
            if t_lock is not None and t_gear is None and not acq:
                t_gear = m
            if logic.timeout and self.twin_timeout is None:
                self.twin_timeout = m
            if logic.timeout_coherent:
                self.twin_timeout_coherent.append(m)
        return t_lock, t_gear

    def settle_time(self, t_ps, static, tol_s):
        """Seconds from t_ps until the phase error stays within tol_s of static to the end of the run
        (inf when the last error is outside)."""
        ref, err = self.errors_since(t_ps)
        bad = np.nonzero(np.abs(err - static) > tol_s)[0]
        if len(bad) and bad[-1] == len(err) - 1:
            return math.inf
        first = 0 if len(bad) == 0 else bad[-1] + 1
        return float(ref[first] - t_ps * 1e-12)


def describe(s):
    return (f"band {s.band} acq {s.acq} preset {s.preset} en_core {s.en_core} en_cp {s.en_cp} "
            f"en_bias {s.en_bias} locked {s.locked} ref_oob {s.ref_oob} div_rst {s.div_rst}")


class Host:
    """The register pins, driven as the host launches them: HOST_DELAY_PS after a clk_logic rising
    edge (within the constraint's 20 % of the period, flow/constraint.sdc), so that they are steady
    at the falling edge where the configuration registers' clock gate samples reg_we
    (rtl/dilaro_cgate.sv), and sampled by the next rising edge."""

    HOST_DELAY_PS = 1000

    def __init__(self, dut, plant):
        self.dut, self.plant = dut, plant

    async def write(self, addr, data):
        """Write one register at the first falling clk_logic edge from now, as a write driven there
        would be sampled: launched HOST_DELAY_PS after the rising edge before that falling edge (now,
        if that rising edge has passed by less than that), sampled at the rising edge after it.
        Returns the clk_logic edge that sampled the write."""
        dut = self.dut
        plant = self.plant
        since = plant.now() - (plant.t_clk_rise if plant.t_clk_rise is not None else -10 ** 9)
        if dut.clk_logic.value == 1 and since < self.HOST_DELAY_PS:
            await Timer(self.HOST_DELAY_PS - since, unit="ps")
        elif dut.clk_logic.value == 0:
            await RisingEdge(dut.clk_logic)
            await Timer(self.HOST_DELAY_PS, unit="ps")
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.clk_logic)
        edge = self.plant.rises
        await Timer(self.HOST_DELAY_PS, unit="ps")
        dut.reg_we.value = 0
        dut.reg_addr.value = A_STATUS       # parked on STATUS: every snapshot then holds it
        return edge

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.reg_addr.value = addr
        await Timer(1, unit="ps")
        value = _int(dut.reg_rdata, f"reg_rdata (address {addr})", int(get_sim_time("ps")))
        dut.reg_addr.value = A_STATUS
        return value


async def start(dut, params, n=25, osc_alive=True, follow_sel26=False, cal=False):
    """Reset the logic with its clocks running, then release the reset; returns (plant, host). CAL_CTRL
    is written then: cal_dis (its reset value too: no calibration standby of the warm wake's delay line and
    no per-wake step, so that the cases that judge the rest of the logic see the first lock at once, as
    before the calibration was built; the plant has no delay line for them), or 0 with cal (the
    calibration on; a write either way, so that both start on the same edge); with cal None nothing is
    written (the registers case reads the reset values themselves)."""
    dut.rst_n.value = 0
    dut.standby.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = A_STATUS
    dut.reg_wdata.value = 0
    dut.clk_logic.value = 0
    dut.fb_cnt.value = 0
    dut.pd_ok.value = 0
    dut.ref_lost.value = 0
    dut.wsign.value = 0
    await Timer(1000, unit="ps")
    plant = Plant(dut, params, n=n, osc_alive=osc_alive, follow_sel26=follow_sel26)
    cocotb.start_soon(plant.run())
    await plant.cycles(3)
    await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 1
    await plant.cycles(4)
    host = Host(dut, plant)
    if cal is not None:
        await host.write(A_CAL_CTRL, 0 if cal else CAL_DIS)
    return plant, host


def first_change(history, start_index, field, value):
    """The first snapshot from start_index on where field == value (None when there is none)."""
    for s in history[start_index:]:
        if getattr(s, field) == value:
            return s
    return None


async def enable_and_search(dut, host, plant, ctrl, max_cycles=E_SEARCH_DONE + 20):
    """Write CTRL (with enable) and wait for the search's end; returns (E, snap at search_done)."""
    e = await host.write(A_CTRL, ctrl)
    s = await plant.until(lambda s: s.status() is not None and s.status() & S_SEARCH_DONE, max_cycles,
                          "search_done after enable")
    return e, s


def check_search(plant, params, n, start_index, log):
    """The band search's trial codes and result against the rule on the model's tables."""
    outcomes, count = sar_outcomes(params, n)
    target = n * params.fref
    log.info("N = %d, target %.6f GHz; counts at vpreset %.4f V: %s", n, target / 1e9, params.vpreset,
             ", ".join(f"{b}:{count[b]:.1f}" for b in range(16)))
    seen = [s.band for s in plant.since(start_index) if s.preset and s.en_core and not s.en_cp]
    final = plant.snap.band
    path = tuple(compress(seen))
    allowed = {f for _, f in outcomes}
    paths = {tuple(compress(list(p) + [f])) for p, f in outcomes}
    log.info("search visited %s, result band %d; the rule allows results %s", list(path), final,
             sorted(allowed))
    near = nearest_band(params, n)
    assert final in allowed, (f"N = {n}: the search ended on band {final}; the rule on the model's "
                              f"tables gives {sorted(allowed)} (counts {count[final]:.1f} at band {final})")
    assert path in paths or path + (final,) in paths, (
        f"N = {n}: the search tried bands {list(path)}; the rule gives one of {sorted(paths)}")
    if len(allowed) == 1:
        assert final == near, (f"N = {n}: band {final}, but band {near} is the highest still faster than the target at vpreset "
                               f"({f_preset(params, near) / 1e9:.5f} GHz)")
    return final


def _ensure(cond, message):
    if not cond:
        raise AssertionError(message)


# ===================================================================================================
# Cases
# ===================================================================================================

@cocotb.test()
async def startup_sequence(dut):
    """a. OFF until enable; en_core at E+1; the search from E+9 with preset = 1 and the pump off; band,
    search_done and en_cp at E+2650; preset released and acq = 1 at E+2654; locked; acq falls
    GEAR_TIME edges after locked; tracking kept."""
    params = _params()
    plant, host = await start(dut, params)
    await plant.cycles(20)
    for s in plant.history:
        _ensure((s.en_core, s.en_cp, s.preset, s.acq, s.locked, s.ref_oob) == (0, 0, 1, 0, 0, 0),
                f"before enable the logic must be OFF (en_core 0, en_cp 0, preset 1, acq 0): {describe(s)}")
    i0 = len(plant.history)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE)
    gear_time = await host.read(A_GEAR_TIME)
    s_core = first_change(plant.history, i0, "en_core", 1)
    _ensure(s_core is not None and s_core.rises == e + 1, f"en_core rose at edge {s_core and s_core.rises}, "
            f"expected E+1 = {e + 1}")
    s_cp = first_change(plant.history, i0, "en_cp", 1)
    s_rel = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released after the search")
    s_rel = first_change(plant.history, i0, "preset", 0)
    _ensure(s_cp.rises == e + E_SEARCH_DONE, f"en_cp rose at E+{s_cp.rises - e}, expected E+{E_SEARCH_DONE}")
    _ensure(s_rel.rises == s_cp.rises + PUMP_WAIT,
            f"preset fell at E+{s_rel.rises - e}, expected PUMP_WAIT = {PUMP_WAIT} edges after en_cp")
    _ensure(s_rel.acq == 1, f"acq must rise with the preset's release: {describe(s_rel)}")
    for s in plant.history[i0:]:
        if s.rises < s_cp.rises:
            _ensure(s.en_cp == 0 and s.preset == 1 and s.acq == 0 and s.locked == 0,
                    f"during bias and search the pump is off under preset (edge E+{s.rises - e}): {describe(s)}")
        elif s.rises < s_rel.rises:
            _ensure(s.en_cp == 1 and s.preset == 1 and s.acq == 0,
                    f"pump settling: en_cp 1 under preset, tracking gear (E+{s.rises - e}): {describe(s)}")
    bands = compress([s.band for s in plant.history[i0:] if s.rises < s_cp.rises])
    _ensure(len(bands) >= 3, f"the search must try several codes; the band pins showed {bands}")
    s_lock = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, "locked after the preset's release")
    await plant.until(lambda s: s.acq == 0, gear_time + 4, "acq falls after lock")
    gear_edge = next(s.rises for s in plant.history if s.rises > s_lock.rises and s.acq == 0)
    _ensure(gear_edge == s_lock.rises + 1,
            f"acq fell at edge L+{gear_edge - s_lock.rises}, expected the edge after locked (L+1)")
    i1 = len(plant.history)
    await plant.cycles(HOLD_CYCLES // 2)
    for s in plant.history[i1:]:
        _ensure(s.locked == 1 and s.acq == 0 and s.preset == 0 and s.en_cp == 1,
                f"tracking must hold (edge E+{s.rises - e}): {describe(s)}")
    dut._log.info("start-up: E = %d; en_core E+%d, en_cp E+%d, preset released E+%d, locked E+%d, "
                  "acq fell E+%d; band %d", e, s_core.rises - e, s_cp.rises - e, s_rel.rises - e,
                  s_lock.rises - e, gear_edge - e, plant.snap.band)


async def _search_case(dut, params, n, expect=None, oob=None, osc_alive=True):
    ctrl = C_ENABLE | (C_SEL26 if n == 26 else 0)
    plant, host = await start(dut, params, n=n, osc_alive=osc_alive)
    i0 = len(plant.history)
    e, s_done = await enable_and_search(dut, host, plant, ctrl)
    status = await host.read(A_STATUS)
    band_reg = await host.read(A_BAND)
    _ensure(band_reg == plant.snap.band, f"BAND reads {band_reg}, the band pins show {plant.snap.band}")
    return plant, host, e, i0, status


@cocotb.test()
async def band_search_n25(dut):
    """b. N = 25: the search ends on the band nearest the target at vpreset (the rule's result),
    search_done set, no flag, the pump on after it."""
    params = _params()
    plant, host, e, i0, status = await _search_case(dut, params, 25)
    _ensure(status & S_SEARCH_DONE and not status & S_REF_OOB, f"STATUS = {status:#04x} after the search")
    band = check_search(plant, params, 25, i0, dut._log)
    s = await plant.until(lambda s: s.en_cp == 1, 4, "en_cp after the search")
    dut._log.info("N = 25: band %d after %d edges", band, s.rises - e)


@cocotb.test()
async def band_search_n26(dut):
    """c. The same at N = 26 (sel26 = 1)."""
    params = _params()
    plant, host, e, i0, status = await _search_case(dut, params, 26)
    _ensure(status & S_SEARCH_DONE and not status & S_REF_OOB, f"STATUS = {status:#04x} after the search")
    band = check_search(plant, params, 26, i0, dut._log)
    dut._log.info("N = 26: band %d", band)


async def _end_code(dut, band_needed):
    base = _params()
    # the band 0.4 % (2 counts of W) faster than the target at vpreset: the highest code still too
    # fast is the one the search keeps, and 2 counts lie outside the rule's ambiguity
    factor = 1.004 * 25 * base.fref / f_preset(base, band_needed)
    params = scaled(base, factor)
    dut._log.info("tables scaled by %.5f: band %d is 0.4 %% above the target at vpreset", factor, band_needed)
    plant, host, e, i0, status = await _search_case(dut, params, 25)
    _ensure(status & S_SEARCH_DONE and not status & S_REF_OOB,
            f"STATUS = {status:#04x}: an end band that reaches the target is not out of band")
    band = check_search(plant, params, 25, i0, dut._log)
    _ensure(band == band_needed, f"the search ended on band {band}, the target needs band {band_needed}")


@cocotb.test()
async def band_search_end_code_0(dut):
    """d. Tables scaled so that the target needs band 0 (the highest frequency): the search reaches it."""
    await _end_code(dut, 0)


@cocotb.test()
async def band_search_end_code_15(dut):
    """d. Tables scaled so that the target needs band 15 (the lowest frequency): the search reaches it."""
    await _end_code(dut, 15)


async def _parked(dut, plant, host, e, i0, status, cause, cause_name):
    _ensure(status & S_REF_OOB and status & S_SEARCH_DONE, f"STATUS = {status:#04x}: ref_oob and search_done expected")
    _ensure(status & cause, f"STATUS = {status:#04x}: the cause bit {cause_name} expected")
    _ensure(plant.snap.ref_oob == 1, "the ref_oob pin must be 1")
    i1 = len(plant.history)
    await plant.cycles(HOLD_CYCLES)
    for s in plant.history[i0:]:
        _ensure(s.locked == 0, f"locked rose with the reference out of band (E+{s.rises - e})")
        _ensure(s.en_cp == 0, f"the pump came on with the reference out of band (E+{s.rises - e})")
    for s in plant.history[i1:]:
        _ensure(s.ref_oob == 1 and s.preset == 1 and s.acq == 0,
                f"the sequencer must stay parked (E+{s.rises - e}): {describe(s)}")
    dut._log.info("parked at band %d, STATUS %#04x, %d edges after enable", plant.snap.band, status,
                  plant.snap.rises - e)


@cocotb.test()
async def ref_above_every_band(dut):
    """e. Every band too slow (band 0 5 % below the target at vpreset): ref_oob with osc_too_slow, band
    0, pump off, never locked, parked for HOLD_CYCLES."""
    base = _params()
    params = scaled(base, (1 - OOB_TABLE_SCALE) * 25 * base.fref / f_preset(base, 0))
    plant, host, e, i0, status = await _search_case(dut, params, 25)
    _ensure(plant.snap.band == 0, f"band {plant.snap.band}: the search must end at band 0")
    await _parked(dut, plant, host, e, i0, status, S_TOO_SLOW, "osc_too_slow")


@cocotb.test()
async def ref_below_every_band(dut):
    """f. Every band too fast (band 15 5 % above the target at vpreset): ref_oob with osc_too_fast,
    band 15, pump off, never locked, parked."""
    base = _params()
    params = scaled(base, (1 + OOB_TABLE_SCALE) * 25 * base.fref / f_preset(base, 15))
    plant, host, e, i0, status = await _search_case(dut, params, 25)
    _ensure(plant.snap.band == 15, f"band {plant.snap.band}: the search must end at band 15")
    await _parked(dut, plant, host, e, i0, status, S_TOO_FAST, "osc_too_fast")


@cocotb.test()
async def dead_oscillator(dut):
    """g. The oscillator never runs (osc_on False): ref_oob with osc_dead after the first window, pump
    off, never locked, parked."""
    params = _params()
    plant, host = await start(dut, params, osc_alive=False)
    i0 = len(plant.history)
    e = await host.write(A_CTRL, C_ENABLE)
    await plant.until(lambda s: s.ref_oob == 1, BIAS_WAIT + SETTLE + SEARCH_W + 20,
                      "ref_oob with a dead oscillator")
    status = await host.read(A_STATUS)
    _ensure(not plant.loop.fb_edges.size, "the dead oscillator gave fb edges")
    await _parked(dut, plant, host, e, i0, status, S_OSC_DEAD, "osc_dead")


async def _to_tracking(dut, params, ctrl=C_ENABLE, n=25, follow_sel26=False):
    """Enable, search, release, lock, gear change; returns the plant, host and the edges."""
    plant, host = await start(dut, params, n=n, follow_sel26=follow_sel26)
    i0 = len(plant.history)
    e, _ = await enable_and_search(dut, host, plant, ctrl)
    gear_time = await host.read(A_GEAR_TIME)
    s_rel = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    s_lock = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, "locked after the preset's release")
    s_gear = await plant.until(lambda s: s.acq == 0, gear_time + 4, "acq falls after lock")
    return plant, host, e, i0, gear_time, s_rel, s_lock, s_gear


@cocotb.test()
async def lock_and_gear(dut):
    """h. From the searched band: acquisition, locked, acq falls GEAR_TIME edges after locked; the
    model's phase error at the gear change lies within RESIDUE_MAX_PS of the acquisition gear's static
    point (offset_s.acq); the loop stays locked in the tracking gear and settles within
    TRACK_SETTLE_MAX_PS of the tracking gear's static point (offset_s.track)."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    gear_edge = next(s for s in plant.history[i0:] if s.rises > s_lock.rises and s.acq == 0)
    _ensure(gear_edge.rises == s_lock.rises + 1,
            f"acq fell at L+{gear_edge.rises - s_lock.rises}, expected the edge after locked (L+1)")
    lock_cfg = await host.read(A_LOCK_CFG)
    settle = await host.read(A_SETTLE)
    min_dwell = await host.read(A_MIN_DWELL)
    twin_lock, twin_gear = plant.twin(s_rel.rises + 1, gear_edge.rises - s_rel.rises + 8, lock_cfg, gear_time,
                                      settle, min_dwell)
    p_edge = s_rel.rises
    dut._log.info("the rule's twin (dilaro.model.GearLogic) on the same fb_cnt edges: locked at P+%s, acq "
                  "falls at P+%s; the logic: P+%d and P+%d", None if twin_lock is None else twin_lock - p_edge,
                  None if twin_gear is None else twin_gear - p_edge, s_lock.rises - p_edge, gear_edge.rises - p_edge)
    _ensure(twin_lock == s_lock.rises and twin_gear == gear_edge.rises,
            f"locked rose at edge P+{s_lock.rises - s_rel.rises} and acq fell at P+{gear_edge.rises - s_rel.rises}; "
            f"the rule's twin on the same pins says P+{None if twin_lock is None else twin_lock - s_rel.rises} "
            f"and P+{None if twin_gear is None else twin_gear - s_rel.rises}")
    # the gear switch: the model takes acq = 0 from the first reference edge that reads it
    e_switch = plant.phase_error_near(gear_edge.t_ps)
    residue = e_switch - params.offset_s["acq"]
    i1 = len(plant.history)
    await plant.cycles(HOLD_CYCLES)
    for s in plant.history[i1:]:
        _ensure(s.locked == 1 and s.acq == 0, f"the loop must stay locked in tracking: {describe(s)}")
    settled = float(np.mean(plant.phase_errors_last(20)))
    settle = plant.settle_time(s_rel.t_ps, params.offset_s["track"], TRACK_SETTLE_MAX_PS * 1e-12)
    dut._log.info("band %d; preset released E+%d, locked E+%d (%.2f us after release), gear E+%d; "
                  "phase error at the gear change %.2f ps (acquisition static point %.2f ps: residue "
                  "%.2f ps, bound %.0f ps); settled in tracking %.2f ps (static point %.2f ps), within %.0f ps of "
                  "it from %.2f us after the preset's release",
                  s_gear.band, s_rel.rises - e, s_lock.rises - e,
                  (s_lock.rises - s_rel.rises) * 2 * plant.tref * 1e-6, gear_edge.rises - e, e_switch * 1e12,
                  params.offset_s["acq"] * 1e12, residue * 1e12, RESIDUE_MAX_PS, settled * 1e12,
                  params.offset_s["track"] * 1e12, TRACK_SETTLE_MAX_PS, settle * 1e6)
    _ensure(abs(residue) * 1e12 <= RESIDUE_MAX_PS,
            f"phase residue at the gear change {residue * 1e12:.2f} ps, bound {RESIDUE_MAX_PS} ps "
            f"(error {e_switch * 1e12:.2f} ps against the acquisition gear's static "
            f"{params.offset_s['acq'] * 1e12:.2f} ps)")
    _ensure(abs(settled - params.offset_s["track"]) * 1e12 <= TRACK_SETTLE_MAX_PS,
            f"tracking settled at {settled * 1e12:.2f} ps, static point {params.offset_s['track'] * 1e12:.2f} ps")


@cocotb.test()
async def hold_narrow_fallback(dut):
    """i. hold_narrow: acq is never 1; the loop still locks in the tracking gear (bound
    LOCK_NARROW_CYCLES_MAX) and stays locked."""
    params = _params()
    plant, host = await start(dut, params)
    i0 = len(plant.history)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE | C_HOLD_NARROW)
    s_rel = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    s_lock = await plant.until(lambda s: s.locked == 1, LOCK_NARROW_CYCLES_MAX, "locked with hold_narrow")
    i1 = len(plant.history)
    await plant.cycles(HOLD_CYCLES)
    for s in plant.history[i0:]:
        _ensure(s.acq == 0, f"acq rose with hold_narrow (E+{s.rises - e})")
    for s in plant.history[i1:]:
        _ensure(s.locked == 1, f"lost lock with hold_narrow (E+{s.rises - e})")
    status = await host.read(A_STATUS)
    _ensure(status & S_LOCKED and not status & S_ACQ, f"STATUS = {status:#04x}")
    settle = plant.settle_time(s_rel.t_ps, params.offset_s["track"], TRACK_SETTLE_MAX_PS * 1e-12)
    dut._log.info("hold_narrow: locked %d edges (%.2f us) after the preset's release; the model's phase "
                  "error within %.0f ps of the tracking gear's static point from %.2f us after it",
                  s_lock.rises - s_rel.rises, (s_lock.rises - s_rel.rises) * 2 * plant.tref * 1e-6,
                  TRACK_SETTLE_MAX_PS, settle * 1e6)
    _ensure(math.isfinite(settle), f"with hold_narrow the phase error did not settle within "
            f"{TRACK_SETTLE_MAX_PS} ps of the tracking static point by the end of the run")


@cocotb.test()
async def loss_of_lock_relock(dut):
    """j. A reference phase step that moves clk_logic's edges past fb_cnt's (dt = the time from a
    clk_logic rising edge to the next fb_cnt rising edge, plus Tref/4): locked falls, lol_sticky is
    set, acq returns to 1, the loop relocks and the gear drops again; writing 1 to STATUS[3] clears
    lol_sticky while the lock stays."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    await plant.cycles(HOLD_CYCLES // 2)
    _ensure(plant.snap.locked == 1 and plant.snap.acq == 0, f"not tracking before the step: {describe(plant.snap)}")
    status = await host.read(A_STATUS)
    _ensure(not status & S_LOL_STICKY, f"lol_sticky set before any loss of lock: STATUS = {status:#04x}")
    await plant.refs(1)
    u = (plant.t_fbc_rise - plant.t_clk_rise) % (2 * plant.tref)
    dt = int(u + plant.tref // 4)
    plant.step_ps = dt
    i1 = len(plant.history)
    s_lost = await plant.until(lambda s: s.locked == 0, 4 * 2 ** (RESET_VALUES[A_LOCK_CFG] & 15) + 16,
                               "locked falls after the reference phase step")
    s_acq = await plant.until(lambda s: s.acq == 1, 4, "acq returns to 1 after the loss of lock")
    status = await host.read(A_STATUS)
    _ensure(status & S_LOL_STICKY, f"lol_sticky not set after the loss of lock: STATUS = {status:#04x}")
    s_relock = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, "relock after the step")
    await plant.until(lambda s: s.acq == 0, gear_time + 4, "acq falls again after the relock")
    gear_edge = next(s.rises for s in plant.history[i1:] if s.rises > s_relock.rises and s.acq == 0)
    _ensure(gear_edge == s_relock.rises + 1, f"acq fell at L+{gear_edge - s_relock.rises} after the relock (L+1 expected)")
    status = await host.read(A_STATUS)
    _ensure(status & S_LOL_STICKY, f"lol_sticky must stay set until cleared: STATUS = {status:#04x}")
    await host.write(A_STATUS, S_LOL_STICKY)
    status = await host.read(A_STATUS)
    _ensure(not status & S_LOL_STICKY, f"writing 1 to STATUS[3] did not clear lol_sticky: {status:#04x}")
    _ensure(status & S_LOCKED, f"the clear must leave the lock: STATUS = {status:#04x}")
    await plant.cycles(HOLD_CYCLES // 2)
    _ensure(all(s.locked for s in plant.history[-HOLD_CYCLES:]), "the relocked loop must stay locked")
    t0 = plant.history[i1].rises
    dut._log.info("phase step %d ps (fb_cnt rose %d ps after clk_logic's edge); from the step: lock lost "
                  "at +%d edges, acq back at +%d, relocked at +%d (%.2f us), acq fell at +%d", dt, u,
                  s_lost.rises - t0, s_acq.rises - t0, s_relock.rises - t0,
                  (s_relock.rises - t0) * 2 * plant.tref * 1e-6, gear_edge - t0)


@cocotb.test()
async def standby_keeps_band(dut):
    """k. Cold standby (HOLD_MAX = 0: no warm standby) by the pin, then by CTRL[1], from tracking:
    en_core = en_cp = en_bias = 0, preset 1, acq 0, locked 0 from the 4th edge after the pin rises
    (the 2nd after the write), the band kept; the wake
    (en_core at the 4th edge after the pin falls, the 2nd after the write) skips the search: the band
    never changes, search_done stays set, en_cp rises BIAS_WAIT edges after en_core and the preset
    falls PUMP_WAIT edges later, not a search later; STATUS2[3] (wake_cold) is set; the loop locks
    again. Run at N = 26 (sel26 = 1),
    whose band is not 8: band 8 is the pins' reset value and the search's first trial, so a standby
    or wake that put band 8 on the pins would pass at a band-8 lock (tt's N = 25 band may be 8)."""
    params = _params()
    ctrl = C_ENABLE | C_SEL26
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params, ctrl=ctrl, n=26)
    band = plant.snap.band
    _ensure(band != 8, f"the set-up: the case needs a band other than 8 at N = 26; the search gave {band}")
    await host.write(A_HOLD_MAX, 0)
    for how in ("pin", "CTRL[1]"):
        if how == "pin":
            dut.standby.value = 1
            off_edge = plant.rises + 4     # two synchroniser flops, the sleep flop, the output flops
        else:
            off_edge = await host.write(A_CTRL, ctrl | C_STANDBY) + 2
        i1 = len(plant.history)
        s_sleep = await plant.until(lambda s: s.en_core == 0, 6, f"en_core falls in standby ({how})")
        _ensure(s_sleep.rises == off_edge,
                f"standby ({how}): en_core fell at edge {s_sleep.rises}, expected {off_edge}")
        await plant.cycles(HOLD_CYCLES // 3)
        for s in plant.history[i1:]:
            if s.rises > s_sleep.rises:
                _ensure((s.en_core, s.en_cp, s.en_bias, s.preset, s.acq, s.locked) == (0, 0, 0, 1, 0, 0),
                        f"standby ({how}): analog and bias off under preset, no lock: {describe(s)}")
            _ensure(s.band == band, f"standby ({how}) changed the band from {band} to {s.band}")
        status = await host.read(A_STATUS)
        _ensure(status & S_SEARCH_DONE, f"search_done must be kept in standby ({how}): STATUS = {status:#04x}")
        if how == "pin":
            dut.standby.value = 0
            wake_edge = plant.rises + 4
        else:
            wake_edge = await host.write(A_CTRL, ctrl) + 2
        i2 = len(plant.history)
        s_wake = await plant.until(lambda s: s.en_core == 1, 6, f"en_core rises at the wake ({how})")
        _ensure(s_wake.rises == wake_edge,
                f"wake ({how}): en_core rose at edge {s_wake.rises}, expected {wake_edge}")
        fb = plant.loop.fb_edges
        ran = fb[(fb > s_sleep.t_ps * 1e-12) & (fb <= s_wake.t_ps * 1e-12)]
        _ensure(len(ran) == 0, f"the oscillator gave {len(ran)} fb edges in standby ({how}): en_core was 0")
        s_rel2 = await plant.until(lambda s: s.preset == 0, BIAS_WAIT + PUMP_WAIT + 8,
                                   f"the wake releases the preset without a search ({how})")
        s_lock2 = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, f"relock after the wake ({how})")
        await plant.until(lambda s: s.acq == 0, gear_time + 4, f"acq falls after the wake's relock ({how})")
        for s in plant.history[i2:]:
            _ensure(s.band == band, f"the wake ({how}) changed the band from {band} to {s.band}")
            st = s.status()
            _ensure(st is None or st & S_SEARCH_DONE, f"search_done fell at the wake ({how}): the search ran again")
        s_cp = first_change(plant.history, i2, "en_cp", 1)
        _ensure(s_cp is not None and s_cp.rises == s_wake.rises + BIAS_WAIT,
                f"wake ({how}): en_cp at +{s_cp and s_cp.rises - s_wake.rises} edges, expected BIAS_WAIT = {BIAS_WAIT}")
        _ensure(s_rel2.rises == s_cp.rises + PUMP_WAIT,
                f"wake ({how}): preset released {s_rel2.rises - s_cp.rises} edges after en_cp, expected {PUMP_WAIT}")
        status2 = await host.read(A_STATUS2)
        _ensure(status2 & S2_WAKE_COLD, f"wake ({how}): STATUS2[3] (wake_cold) not set by the cold wake: {status2:#04x}")
        dut._log.info("standby (%s): asleep at +%d edges, wake: en_cp +%d, preset released +%d, relocked +%d "
                      "edges after en_core; band %d kept", how, s_sleep.rises - plant.history[i1].rises,
                      s_cp.rises - s_wake.rises, s_rel2.rises - s_wake.rises, s_lock2.rises - s_wake.rises, band)


@cocotb.test()
async def registers(dut):
    """l. Reset values of every address; write and read back CTRL, BAND_SET, GEAR_TIME, LOCK_CFG,
    SETTLE, MIN_DWELL, HOLD_MAX, WARM_SETTLE, RETRY and WAKE_WAIT (unused bits read 0, restart reads 0,
    sel26 pin = CTRL[3]); STATUS, BAND and STATUS2 read-only (writes change nothing; STATUS's bit 3 and
    STATUS2's bits 2, 4 and 6 clear sticky flags, all 0 here; STATUS2[3] and [5] are read-only);
    CAL_CODE (the code and cal_valid; the wcode pins follow) and CAL_CTRL (cal_dis, the run request that
    only a calibration clears, range_end read-only); address 15 holds no register (read 0); BAND reads
    BAND_SET under band_force; a reset restores the reset values."""
    params = _params()
    plant, host = await start(dut, params, cal=None)

    async def check_reset_values(when):
        for addr, value in RESET_VALUES.items():
            got = await host.read(addr)
            _ensure(got == value, f"{when}: address {addr} reads {got:#04x}, reset value {value:#04x}")

    await check_reset_values("after reset")
    for data, expect in ((0x1E, 0x1E), (0x3E, 0x1E), (0xC2, 0x02), (0x08, 0x08), (0x00, 0x00)):
        await host.write(A_CTRL, data)
        got = await host.read(A_CTRL)
        _ensure(got == expect, f"CTRL: wrote {data:#04x}, read {got:#04x}, expected {expect:#04x}")
        _ensure(plant.snap.sel26 == (expect >> 3) & 1, f"sel26 pin {plant.snap.sel26} after CTRL = {expect:#04x}")
        _ensure(plant.snap.en_core == 0, f"en_core rose with enable = 0 (CTRL = {data:#04x})")
    for addr, mask in ((A_BAND_SET, 0x0F), (A_GEAR_TIME, 0xFF), (A_LOCK_CFG, 0xFF), (A_SETTLE, 0xFF),
                       (A_MIN_DWELL, 0xFF), (A_HOLD_MAX, 0xFF), (A_WARM_SETTLE, 0xFF), (A_RETRY, 0x0F),
                       (A_WAKE_WAIT, 0xFF)):
        for data in (0xA5, 0x5A, 0xFF, 0x00):
            await host.write(addr, data)
            got = await host.read(addr)
            _ensure(got == data & mask,
                    f"address {addr}: wrote {data:#04x}, read {got:#04x}, expected {data & mask:#04x}")
    for addr in (A_STATUS, A_BAND, A_STATUS2):
        before = await host.read(addr)
        await host.write(addr, 0xF7)
        got = await host.read(addr)
        _ensure(got == before, f"address {addr} is read-only: wrote 0xf7, read {got:#04x} (was {before:#04x})")
    await host.write(A_WAKE_WAIT, model.WAKE_WAIT_RESET)
    for data, expect in ((0x25, 0xA5), (0xDA, 0xDA), (0x00, 0x80)):
        await host.write(A_CAL_CODE, data)
        got = await host.read(A_CAL_CODE)
        _ensure(got == expect and plant.snap.wcode == data & 0x7F,
                f"CAL_CODE: wrote {data:#04x}, read {got:#04x} (expected {expect:#04x}), wcode pins {plant.snap.wcode}")
    for data, expect in ((0xFF, 0x03), (0x00, 0x02), (0x05, 0x03), (0x00, 0x02)):
        await host.write(A_CAL_CTRL, data)
        got = await host.read(A_CAL_CTRL)
        _ensure(got == expect, f"CAL_CTRL: wrote {data:#04x}, read {got:#04x}, expected {expect:#04x} (cal_dis, "
                f"the run request kept until a calibration starts, range_end read-only and 0)")
    for addr in (15,):
        await host.write(addr, 0xF7)
        got = await host.read(addr)
        _ensure(got == 0, f"address {addr} holds no register: wrote 0xf7, read {got:#04x} (0 expected)")
    _ensure(plant.snap.band == 8, f"a write to BAND moved the band pins to {plant.snap.band}")
    await host.write(A_BAND_SET, 0x05)
    e = await host.write(A_CTRL, C_ENABLE | C_BAND_FORCE)
    await plant.until(lambda s: s.rises >= e + BIAS_WAIT + 2, BIAS_WAIT + 6, "the forced band's search point")
    got = await host.read(A_BAND)
    status = await host.read(A_STATUS)
    _ensure(got == 5 and plant.snap.band == 5, f"band_force: BAND reads {got}, pins {plant.snap.band}, BAND_SET 5")
    _ensure(status & S_SEARCH_DONE, f"band_force: search_done must be set with BAND_SET taken: {status:#04x}")
    await host.write(A_CTRL, 0x00)
    await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 0
    await plant.cycles(2)
    await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 1
    await plant.cycles(4)
    await check_reset_values("after a second reset")


@cocotb.test()
async def restart_and_enable_off(dut):
    """m. restart (CTRL[5]) from tracking: at the next edge the search point (en_cp falls, preset 1,
    search_done falls, band pins 8), the search runs again and ends on the same band, and the loop
    relocks; then enable = 0: OFF (en_core 0, search_done and ref_oob clear), and enable again runs
    the whole start with a search (not the kept band)."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    band = plant.snap.band
    r = await host.write(A_CTRL, C_ENABLE | C_RESTART)
    s_cp = await plant.until(lambda s: s.en_cp == 0, 4, "en_cp falls at the restart")
    _ensure(s_cp.rises == r + 1 and s_cp.preset == 1 and s_cp.band == 8 and s_cp.locked == 0,
            f"restart: the search point at edge R+{s_cp.rises - r}: {describe(s_cp)}")
    ctrl = await host.read(A_CTRL)
    _ensure(ctrl == C_ENABLE, f"CTRL reads {ctrl:#04x} after the restart (restart reads 0)")
    status = await host.read(A_STATUS)
    _ensure(not status & S_SEARCH_DONE, f"search_done must fall at the restart: STATUS = {status:#04x}")
    i1 = len(plant.history)
    await plant.until(lambda s: s.status() is not None and s.status() & S_SEARCH_DONE, SEARCH_CYCLES + 20,
                      "search_done after the restart's search")
    tried = compress([s.band for s in plant.history[i1:]])
    # the same band as the first search, or another result that the rule allows on these tables (a
    # count within the rule's ambiguity of a decision can go either way from one search to the next)
    allowed = {f for _, f in sar_outcomes(params, 25)[0]} | {band}
    _ensure(len(tried) >= 3 and plant.snap.band in allowed,
            f"the restart's search tried {tried} and ended on band {plant.snap.band}; the first search gave "
            f"{band}, the rule allows {sorted(allowed)}")
    await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX + PUMP_WAIT + 4, "relock after the restart")
    off = await host.write(A_CTRL, 0x00)
    s_off = await plant.until(lambda s: s.en_core == 0, 4, "en_core falls with enable = 0")
    status = await host.read(A_STATUS)
    _ensure(s_off.rises == off + 1 and (s_off.en_cp, s_off.preset, s_off.acq, s_off.locked) == (0, 1, 0, 0),
            f"enable = 0: OFF at edge +{s_off.rises - off}: {describe(s_off)}")
    _ensure(status & (S_SEARCH_DONE | S_REF_OOB | S_LOCKED) == 0, f"enable = 0 must clear the flags: {status:#04x}")
    await plant.cycles(20)
    e2 = await host.write(A_CTRL, C_ENABLE)
    await plant.cycles(BIAS_WAIT + 200)
    for s in plant.history:
        if s.rises > e2 + BIAS_WAIT + 1:
            _ensure(s.en_core == 1 and s.en_cp == 0 and s.preset == 1,
                    f"enable again must search (pump off under preset), not take the kept band: {describe(s)}")
    dut._log.info("restart at edge %d: search point +%d, band %d again; enable = 0 -> OFF +%d; enable "
                  "again searches", r, s_cp.rises - r, band, s_off.rises - off)


def _first_run(pins, start_edge, length):
    """The first clk_logic edge m >= start_edge from which the pin (pins[m - 1] at edge m) is 1 for
    `length` edges in a row (None when there is none)."""
    run = 0
    for m in range(start_edge, len(pins) + 1):
        run = run + 1 if pins[m - 1] else 0
        if run == length:
            return m - length + 1
    return None


@cocotb.test()
async def lock_waits_for_the_phase_window(dut):
    """n. The lock detector's window with one edge moved halfway between the acquisition gear's
    zero-charge offset and the tracking gear's (offset_s: the side that puts the acquisition gear's
    static point outside the window and the tracking gear's inside): in acquisition the model's phase
    error settles outside the window, pd_ok stays 0 and locked must not rise; GEAR_TIME, counted from
    the frequency coherence (three windows of 8 from the preset's release P: P+24), changes the gear
    at P+24+GEAR_TIME; in the tracking gear the phase enters the window, and locked must rise at
    s + SETTLE + 2, s the first edge of the first run of SETTLE edges with pd_ok = 1 after the
    release (two synchroniser flops, then the edge after the SETTLE-th), never before; acq stays 0
    and the lock holds."""
    base = _params()
    a, t = base.offset_s["acq"], base.offset_s["track"]
    mid = (a + t) / 2
    d = base.to_dict()
    if a < t and mid < 0:
        d["lockdet_lo_s"] = mid
    elif a > t and mid > 0:
        d["lockdet_hi_s"] = mid
    else:
        raise AssertionError(f"the case can't be set up: the static points (acq {a * 1e12:.2f} ps, track "
                             f"{t * 1e12:.2f} ps) leave no window edge of the right sign between them")
    params = model.load_params(d)
    dut._log.info("window (%.2f, %.2f) ps; static points: acquisition %.2f ps, tracking %.2f ps",
                  params.lockdet_lo_s * 1e12, params.lockdet_hi_s * 1e12, a * 1e12, t * 1e12)
    plant, host = await start(dut, params)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE)
    gear_time = await host.read(A_GEAR_TIME)
    settle = await host.read(A_SETTLE)
    s_rel = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    i_rel = len(plant.history)
    s_gear = await plant.until(lambda s: s.acq == 0, 24 + gear_time + 8, "acq falls by GEAR_TIME")
    for s in plant.history[i_rel:]:
        if s.rises <= s_gear.rises:
            _ensure(s.locked == 0, f"locked rose in acquisition at P+{s.rises - s_rel.rises} while the phase "
                    f"settles outside the window")
    _ensure(s_gear.rises == s_rel.rises + 24 + gear_time,
            f"acq fell at P+{s_gear.rises - s_rel.rises}, expected P+24+GEAR_TIME = P+{24 + gear_time}")
    pins = plant.pd_at_rise
    _ensure(not any(pins[m - 1] for m in range(s_gear.rises - 10, s_gear.rises + 1)),
            "the set-up: pd_ok must be 0 over the last 10 edges of acquisition (the static point outside)")
    s_lock = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, "locked once the phase is inside")
    run_start = _first_run(pins, s_rel.rises + 1, settle)
    dut._log.info("acq fell at P+%d; pd_ok's first run of %d from P+%s; locked at P+%d",
                  s_gear.rises - s_rel.rises, settle, None if run_start is None else run_start - s_rel.rises,
                  s_lock.rises - s_rel.rises)
    _ensure(run_start is not None and s_lock.rises == run_start + settle + 2,
            f"locked rose at P+{s_lock.rises - s_rel.rises}; the pin's first run of SETTLE = {settle} began at "
            f"P+{None if run_start is None else run_start - s_rel.rises}: expected the lock at that + {settle + 2}")
    i1 = len(plant.history)
    await plant.cycles(HOLD_CYCLES // 2)
    for s in plant.history[i_rel:]:
        if s.rises > s_gear.rises:
            _ensure(s.acq == 0, f"acq rose again at P+{s.rises - s_rel.rises}")
    for s in plant.history[i1:]:
        _ensure(s.locked == 1, f"the lock must hold in tracking (P+{s.rises - s_rel.rises})")


@cocotb.test()
async def acquisition_timeout(dut):
    """o. The lock detector's window narrowed to a half of the static point nearer zero on each
    side (both gears' static points outside it; the case's plant has both static points moved
    together away from zero until the nearer lies STATIC_CLEAR_S from it, since with the pump's
    tracking point at -0.51 ps at tt the tracking gear's approach came within 0.05 ps of zero and
    entered a window of +-0.25 ps): the phase never settles inside, locked never
    rises; the gear falls by GEAR_TIME; the loop is coherent in frequency (locked in all but the
    window), so the acquisition time-out (LOCK_CFG[7:4] at its reset value, t = 5: 1024 cycles) fires
    at P+1024 (P the preset's release) as its coherent kind, where the rule's twin
    (dilaro.model.GearLogic) on the same pins puts it: STATUS2[4] (to_coh_sticky) set from P+1025,
    STATUS2[2] never, and nothing restarts (the preset stays released, the pump on, the band kept, no
    lol) through the next time-out at P+2048, which the twin gives as coherent too; a write to
    STATUS2 with bit 4 at 0 leaves it, writing 1 to STATUS2[4] clears it."""
    base = _params()
    d = base.to_dict()
    a, t = d["offset_s"]["acq"], d["offset_s"]["track"]
    if a < 0 and t < 0:
        shift = min(0.0, -STATIC_CLEAR_S - max(a, t))
    elif a > 0 and t > 0:
        shift = max(0.0, STATIC_CLEAR_S - min(a, t))
    else:
        raise AssertionError(f"the case can't be set up: the static points (acq {a * 1e12:.2f} ps, track "
                             f"{t * 1e12:.2f} ps) lie on both sides of zero")
    # the case's plant: both static points moved together away from zero until the nearer lies at
    # least STATIC_CLEAR_S from it (the tracking gear's approach overshoots towards zero by about a
    # sixth of the gear's step, and a window at half a static point near zero would catch it)
    a, t = a + shift, t + shift
    d["offset_s"] = {"acq": a, "track": t}
    edge = max(a, t) / 2 if a < 0 else -min(a, t) / 2
    d["lockdet_lo_s"], d["lockdet_hi_s"] = -abs(edge), abs(edge)
    params = model.load_params(d)
    lock_cfg = RESET_VALUES[A_LOCK_CFG]
    timeout_cycles = 2 ** ((lock_cfg >> 4) + 5)
    dut._log.info("window (%.2f, %.2f) ps; static points: acquisition %.2f ps, tracking %.2f ps; time-out %d",
                  params.lockdet_lo_s * 1e12, params.lockdet_hi_s * 1e12, a * 1e12, t * 1e12, timeout_cycles)
    plant, host = await start(dut, params)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE)
    gear_time = await host.read(A_GEAR_TIME)
    settle = await host.read(A_SETTLE)
    min_dwell = await host.read(A_MIN_DWELL)
    s_rel = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    band = s_rel.band
    i_rel = len(plant.history)
    # the snapshots read STATUS2 from here (the register pins parked on it; no host access meanwhile)
    await FallingEdge(dut.clk_logic)
    dut.reg_addr.value = A_STATUS2
    await plant.until(lambda s: s.rises >= s_rel.rises + 2 * timeout_cycles + 8, 2 * timeout_cycles + 16,
                      "two time-outs' worth of cycles")
    watched = [s for s in plant.history[i_rel:] if s.addr == A_STATUS2]
    set_at = next((s.rises for s in watched if s.rdata & S2_TO_COH), None)
    _ensure(set_at == s_rel.rises + timeout_cycles + 1,
            f"STATUS2[4] (the coherent time-out) set at P+{None if set_at is None else set_at - s_rel.rises}, "
            f"expected P+{timeout_cycles + 1} (the time-out at P+{timeout_cycles})")
    for s in plant.history[i_rel:]:
        _ensure(s.locked == 0, f"locked rose at P+{s.rises - s_rel.rises} with the phase outside the window")
        _ensure(s.preset == 0 and s.en_cp == 1 and s.band == band,
                f"a coherent loop's time-out must not restart it (P+{s.rises - s_rel.rises}): {describe(s)}")
        if s.addr == A_STATUS2:
            _ensure(not s.rdata & S2_TIMEOUT and not s.rdata & S2_LOCK_FAIL,
                    f"STATUS2 = {s.rdata:#04x} at P+{s.rises - s_rel.rises}: no restarting time-out, no FAIL")
    s_gear = first_change(plant.history, i_rel, "acq", 0)
    _ensure(s_gear is not None and s_gear.rises == s_rel.rises + 24 + gear_time,
            f"acq fell at P+{s_gear and s_gear.rises - s_rel.rises}, expected GEAR_TIME's P+{24 + gear_time}")
    plant.twin(s_rel.rises + 1, 2 * timeout_cycles + 4, lock_cfg, gear_time, settle, min_dwell)
    want = [s_rel.rises + timeout_cycles, s_rel.rises + 2 * timeout_cycles]
    _ensure(plant.twin_timeout_coherent == want and plant.twin_timeout is None,
            f"the rule's twin gives coherent time-outs at P+{[m - s_rel.rises for m in plant.twin_timeout_coherent]} and a "
            f"restarting one at {plant.twin_timeout}; expected P+{timeout_cycles} and P+{2 * timeout_cycles}, none")
    status = await host.read(A_STATUS)
    _ensure(not status & S_LOL_STICKY, f"no loss of lock was seen: STATUS {status:#04x}")
    await host.write(A_STATUS2, 0xFF & ~S2_TO_COH)
    status2 = await host.read(A_STATUS2)
    _ensure(status2 & S2_TO_COH, f"a write to STATUS2 with bit 4 at 0 cleared to_coh_sticky: {status2:#04x}")
    await host.write(A_STATUS2, S2_TO_COH)
    status2 = await host.read(A_STATUS2)
    _ensure(not status2 & S2_TO_COH, f"writing 1 to STATUS2[4] did not clear to_coh_sticky: {status2:#04x}")
    dut._log.info("band %d: released P, acq fell P+%d, the coherent time-out at P+%d and P+%d (STATUS2[4] from P+%d), "
                  "no restart", band, s_gear.rises - s_rel.rises, want[0] - s_rel.rises, want[1] - s_rel.rises,
                  set_at - s_rel.rises)


def _out_of_reach_band(params, n=25, lo=0.95, hi=0.99):
    """The lowest-numbered band (the fastest) whose frequency even at the pump's rail (vdd) lies between
    lo and hi times the target: forced there, the loop runs at the rail and slips."""
    target = n * params.fref
    for band in sorted(params.tables):
        ratio = model.f_at(params, band, params.vdd) / target
        if lo <= ratio <= hi:
            return band, ratio
    raise AssertionError(f"the case can't be set up: no band reaches only {lo}-{hi} of the target at vdd")


@cocotb.test()
async def slipping_loop_times_out_and_parks(dut):
    """v. band_force with BAND_SET a band that even at the pump's rail (vdd) runs 1-5 % below the
    target (the model's tables), at N = 26 (sel26 written: at N = 25 every band reaches 3.90625 GHz at
    the rail at tt since the band step is about 0.75 %): the loop drives the control line to the rail and slips, coherent
    between its slips (lol_sticky), and never locks; the acquisition time-out (t = 5: 1024 cycles,
    counted through the losses of lock) fires at P+1024 of each release as its restarting kind (the
    rule's twin on the same pins gives it there), the sequencer restarts at P+1025 (BAND_SET again,
    released 4 edges later) with STATUS2[2] set, RETRY (3 at reset) times in a row; the fourth
    time-out parks it in FAIL at P+1025: STATUS2[5], the pump off under preset, acq 0, no lock, held
    HOLD_CYCLES; a restart (CTRL[5]) leaves FAIL and releases the loop again."""
    params = _params()
    band, ratio = _out_of_reach_band(params, n=26)
    lock_cfg = RESET_VALUES[A_LOCK_CFG]
    timeout_cycles = 2 ** ((lock_cfg >> 4) + 5)
    retry = RESET_VALUES[A_RETRY]
    dut._log.info("band %d forced: %.4f of the target at vdd (N = 26)", band, ratio)
    plant, host = await start(dut, params, n=26)
    await host.write(A_BAND_SET, band)
    ctrl = C_ENABLE | C_BAND_FORCE | C_SEL26
    e = await host.write(A_CTRL, ctrl)
    gear_time = await host.read(A_GEAR_TIME)
    settle = await host.read(A_SETTLE)
    min_dwell = await host.read(A_MIN_DWELL)
    i0 = len(plant.history)
    releases = []
    s_rel = await plant.until(lambda s: s.preset == 0, BIAS_WAIT + PUMP_WAIT + 8, "preset released")
    for k in range(retry + 1):
        releases.append(s_rel.rises)
        s_back = await plant.until(lambda s: s.preset == 1, timeout_cycles + 8, f"the time-out after release {k + 1}")
        _ensure(s_back.rises == s_rel.rises + timeout_cycles + 1,
                f"release {k + 1}: the sequencer left the loop at P+{s_back.rises - s_rel.rises}, expected "
                f"P+{timeout_cycles + 1} (the time-out at P+{timeout_cycles})")
        if k == 0:
            plant.twin(s_rel.rises + 1, timeout_cycles + 2, lock_cfg, gear_time, settle, min_dwell)
            _ensure(plant.twin_timeout == s_rel.rises + timeout_cycles and not plant.twin_timeout_coherent,
                    f"the rule's twin gives the restarting time-out at "
                    f"P+{None if plant.twin_timeout is None else plant.twin_timeout - s_rel.rises} and coherent ones at "
                    f"{plant.twin_timeout_coherent}; the logic left the loop at P+{s_back.rises - s_rel.rises}")
            status2 = await host.read(A_STATUS2)
            _ensure(status2 & S2_TIMEOUT and not status2 & (S2_TO_COH | S2_LOCK_FAIL),
                    f"after the first time-out STATUS2 = {status2:#04x}: bit 2 alone of 2, 4, 5 expected")
        if k < retry:
            i_back = plant.history.index(s_back)
            await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, f"release {k + 2}")
            s_rel = first_change(plant.history, i_back, "preset", 0)
            _ensure(s_rel.rises == s_back.rises + PUMP_WAIT and s_rel.band == band and s_rel.acq == 1,
                    f"release {k + 2}: {s_rel.rises - s_back.rises} edges after the restart (PUMP_WAIT = {PUMP_WAIT}), "
                    f"BAND_SET {band}, acquisition: {describe(s_rel)}")
    s_fail = s_back
    await plant.cycles(HOLD_CYCLES)
    for s in plant.history[i0:]:
        _ensure(s.locked == 0, f"locked rose at E+{s.rises - e} in a band out of reach")
        if s.rises >= s_fail.rises:
            _ensure((s.preset, s.en_cp, s.acq, s.locked, s.en_core, s.ref_oob) == (1, 0, 0, 0, 1, 0),
                    f"FAIL's pins (E+{s.rises - e}): {describe(s)}")
    status2 = await host.read(A_STATUS2)
    status = await host.read(A_STATUS)
    _ensure(status2 & S2_LOCK_FAIL and status2 & S2_TIMEOUT and not status2 & S2_TO_COH,
            f"in FAIL STATUS2 = {status2:#04x}: bits 5 and 2 expected, not 4")
    _ensure(status & S_LOL_STICKY, f"the set-up: the loop must slip while coherent (lol_sticky): STATUS {status:#04x}")
    r = await host.write(A_CTRL, ctrl | C_RESTART)
    s_rel2 = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "the release after a restart from FAIL")
    status2 = await host.read(A_STATUS2)
    _ensure(s_rel2.rises == r + 1 + PUMP_WAIT and not status2 & S2_LOCK_FAIL,
            f"a restart from FAIL: released at R+{s_rel2.rises - r}, STATUS2 {status2:#04x}")
    dut._log.info("band %d (%.4f at vdd): releases at E+%s, FAIL at E+%d; a restart released the loop at R+%d", band,
                  ratio, [x - e for x in releases], s_fail.rises - e, s_rel2.rises - r)


@cocotb.test()
async def restart_at_the_cold_wake(dut):
    """w. Locked in tracking at N = 26 (the searched band); HOLD_MAX = 0: a cold standby by the pin;
    at the wake the host writes CTRL with sel26 cleared (N = 25) so that its restart reaches the
    sequencer on the wake's own edge (SLEEP -> BIAS, the 4th edge after the pin's fall; the write
    sampled at the 3rd): the band kept for N = 26 is forgotten and the bias wait ends in the search
    (band 8 under trial, the pump off under preset), which ends on N = 25's band by the rule, and the
    loop locks there."""
    params = _params()
    ctrl = C_ENABLE | C_SEL26
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params, ctrl=ctrl, n=26,
                                                                              follow_sel26=True)
    band26 = plant.snap.band
    await host.write(A_HOLD_MAX, 0)
    dut.standby.value = 1
    await plant.until(lambda s: s.en_core == 0, 6, "en_core falls in standby")
    await plant.cycles(50)
    dut.standby.value = 0
    wake_edge = plant.rises + PIN_EDGES
    await plant.until(lambda s: s.rises >= wake_edge - 2, 4, "the edge before the write")
    w = await host.write(A_CTRL, C_ENABLE)
    _ensure(w == wake_edge - 1, f"the set-up: the write sampled at edge {w}, the wake's edge is {wake_edge}")
    i1 = len(plant.history)
    s_core = await plant.until(lambda s: s.en_core == 1, 4, "en_core at the wake")
    _ensure(s_core.rises == wake_edge, f"the wake: en_core at edge {s_core.rises}, expected {wake_edge}")
    s_trial = await plant.until(lambda s: s.rises >= wake_edge + BIAS_WAIT + 2, BIAS_WAIT + 4, "the bias wait's end")
    i2 = len(plant.history) - 1                     # the search's first trial (band 8) from here
    _ensure(s_trial.band == 8 and s_trial.en_cp == 0 and s_trial.preset == 1 and s_trial.sel26 == 0,
            f"a restart at the wake's edge must make the wake search at N = 25 (band 8 under trial, pump off): "
            f"{describe(s_trial)}")
    await plant.until(lambda s: s.status() is not None and s.status() & S_SEARCH_DONE, SEARCH_CYCLES + 20,
                      "search_done after the wake's search")
    band25 = check_search(plant, params, 25, i2, dut._log)
    _ensure(band25 != band26, f"the set-up: N = 25's band must differ from N = 26's ({band26})")
    s_lock2 = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX + PUMP_WAIT + 4, "lock at N = 25")
    dut._log.info("N = 26's band %d; a restart at the cold wake's edge %d: the search at N = 25 ended on band %d, "
                  "locked %d edges after the wake", band26, wake_edge, band25, s_lock2.rises - wake_edge)


@cocotb.test()
async def locked_falls_when_the_phase_leaves_the_window(dut):
    """x. Locked in the tracking gear; the lock detector's window (the plant's pd_ok) then narrowed on
    the static point's side to half of it (the tracking gear's static point outside): pd_ok stays 0, and locked falls at
    the 32nd edge in a row without it at the rule (the pin's first 0 + 2 + 31), with no lol and the
    tracking gear kept; the window put back: locked rises again at s + SETTLE + 2 (s the first edge of
    the pin's first run of SETTLE ones), acq never 1; the rule's twin on the same pins gives both
    edges."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    await plant.cycles(100)
    lock_cfg = await host.read(A_LOCK_CFG)
    settle = await host.read(A_SETTLE)
    min_dwell = await host.read(A_MIN_DWELL)
    t = params.offset_s["track"]
    d = params.to_dict()
    if t > 0:
        d["lockdet_hi_s"] = t / 2                   # the window's edge halfway to the static point
    elif t < 0:
        d["lockdet_lo_s"] = t / 2
    else:
        raise AssertionError("the case can't be set up: the tracking gear's static point is at zero")
    moved = model.load_params(d)
    dut._log.info("the window moved to (%.2f, %.2f) ps; the tracking gear's static point %.2f ps",
                  moved.lockdet_lo_s * 1e12, moved.lockdet_hi_s * 1e12, t * 1e12)
    i1 = len(plant.history)
    edge_moved = plant.rises
    plant.p = moved
    s_off = await plant.until(lambda s: s.locked == 0, 60, "locked falls with the phase outside the window")
    pins = plant.pd_at_rise
    q = next((m for m in range(edge_moved + 1, len(pins) + 1) if not pins[m - 1]), None)
    _ensure(q is not None and all(not pins[m - 1] for m in range(q, s_off.rises + 1)),
            f"the set-up: the pin must stay 0 from its first 0 (edge {q}) to the lock's fall")
    _ensure(s_off.rises == q + 2 + 31, f"locked fell at edge {s_off.rises}; the pin's first 0 at edge {q}: "
            f"expected {q + 33} (the 32nd edge without it at the rule)")
    await plant.cycles(20)
    edge_back = plant.rises
    plant.p = params
    s_on = await plant.until(lambda s: s.locked == 1, settle + 20, "locked again with the window put back")
    run_start = _first_run(pins, edge_back + 1, settle)
    _ensure(run_start is not None and s_on.rises == run_start + settle + 2,
            f"locked rose again at edge {s_on.rises}; the pin's first run of SETTLE = {settle} began at {run_start}: "
            f"expected that + {settle + 2}")
    for s in plant.history[i1:]:
        _ensure(s.acq == 0 and s.preset == 0, f"the phase outside the window must not change the gear: {describe(s)}")
    status = await host.read(A_STATUS)
    _ensure(not status & S_LOL_STICKY, f"no loss of lock (no slip): STATUS {status:#04x}")
    plant.twin(s_rel.rises + 1, s_on.rises - s_rel.rises + 4, lock_cfg, gear_time, settle, min_dwell)
    tl = plant.twin_locked
    first = s_rel.rises + 1
    t_fall = next((first + i for i in range(1, len(tl)) if tl[i - 1] and not tl[i]), None)
    t_rise = next((first + i for i in range(1, len(tl)) if not tl[i - 1] and tl[i] and first + i > s_off.rises), None)
    _ensure(t_fall == s_off.rises and t_rise == s_on.rises,
            f"the rule's twin: locked fell at {t_fall}, rose again at {t_rise}; the logic at {s_off.rises} and {s_on.rises}")
    dut._log.info("the window moved at edge %d: the pin's first 0 at %d, locked fell at %d; put back at %d: locked "
                  "again at %d", edge_moved, q, s_off.rises, edge_back, s_on.rises)


@cocotb.test()
async def ref_beyond_band_0_reach(dut):
    """p. Band 0 1.3 % below the target at vpreset (its count about 505 of 512): beyond the slow
    corner's reach above band 0 (0.9 %), inside the former single tolerance of 8 counts (1.56 %),
    which let such a reference through to a loop that could not lock: ref_oob with osc_too_slow,
    band 0, pump off, never locked, parked."""
    base = _params()
    params = scaled(base, (1 - 0.013) * 25 * base.fref / f_preset(base, 0))
    plant, host, e, i0, status = await _search_case(dut, params, 25)
    _ensure(plant.snap.band == 0, f"band {plant.snap.band}: the search must end at band 0")
    await _parked(dut, plant, host, e, i0, status, S_TOO_SLOW, "osc_too_slow")


@cocotb.test()
async def sel26_while_locked(dut):
    """q. Locked in tracking at N = 25; a CTRL write with sel26 unchanged restarts nothing (the lock
    and the gear hold); one that sets sel26 restarts at the next edge as CTRL[5] does (en_cp 0,
    preset 1, band 8 under trial, locked 0, search_done 0): the divider now divides by 26 (the plant
    follows the pin), the search ends on N = 26's band by the rule, and the loop locks there."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params, follow_sel26=True)
    band25 = plant.snap.band
    await plant.cycles(50)
    i1 = len(plant.history)
    await host.write(A_CTRL, C_ENABLE)
    await plant.cycles(40)
    for s in plant.history[i1:]:
        _ensure(s.locked == 1 and s.acq == 0 and s.preset == 0,
                f"a CTRL write with sel26 unchanged must not restart: {describe(s)}")
    w = await host.write(A_CTRL, C_ENABLE | C_SEL26)
    s_back = await plant.until(lambda s: s.en_cp == 0, 4, "en_cp falls at the sel26 write's restart")
    _ensure(s_back.rises == w + 1 and s_back.preset == 1 and s_back.band == 8 and s_back.locked == 0
            and s_back.sel26 == 1, f"sel26 set while locked: the search point at W+{s_back.rises - w}: {describe(s_back)}")
    status = await host.read(A_STATUS)
    _ensure(not status & S_SEARCH_DONE, f"search_done must fall at the sel26 restart: STATUS = {status:#04x}")
    i2 = len(plant.history)
    await plant.until(lambda s: s.status() is not None and s.status() & S_SEARCH_DONE, SEARCH_CYCLES + 20,
                      "search_done after the sel26 restart's search")
    band26 = check_search(plant, params, 26, i2, dut._log)
    s_lock2 = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX + PUMP_WAIT + 4, "lock at N = 26")
    await plant.until(lambda s: s.acq == 0, gear_time + 4, "acq falls after the lock at N = 26")
    _ensure(band26 != band25, f"the set-up: N = 26's band must differ from N = 25's ({band25})")
    dut._log.info("sel26 while locked in band %d: restart at W+%d, the search at N = 26 ended on band %d, "
                  "locked %d edges after the write", band25, s_back.rises - w, band26, s_lock2.rises - w)


# ---- warm standby (HOLD) and its wake (WAKE, the warm loop) ----

async def _warm_hold(dut, plant, host, ctrl, how, cycles, band, after_cold=False):
    """Standby (the pin, or CTRL[1] written with ctrl) from the locked tracking gear, held `cycles`
    clk_logic cycles: HOLD from the 4th edge after the pin (the 2nd after the write) on, with
    en_bias = 1, en_core = en_cp = 0, preset 0, acq 0, locked 0, div_rst 1 and the band kept, and no
    preset pulse on the way in; STATUS2[3] still 0 (unless after_cold: a cold wake came before). Returns
    (the first snapshot in HOLD, vc3 of the model before it)."""
    _ensure(plant.snap.locked == 1 and plant.snap.acq == 0,
            f"the set-up: a warm standby needs the locked tracking gear: {describe(plant.snap)}")
    i1 = len(plant.history)
    vc3_before = float(plant.loop.vc3[-1])
    if how == "pin":
        dut.standby.value = 1
        hold_edge = plant.rises + PIN_EDGES
    else:
        hold_edge = await host.write(A_CTRL, ctrl | C_STANDBY) + 2
    s_hold = await plant.until(lambda s: s.en_core == 0, 6, f"en_core falls in the warm standby ({how})")
    _ensure(s_hold.rises == hold_edge, f"warm standby ({how}): en_core fell at edge {s_hold.rises}, expected {hold_edge}")
    await plant.cycles(cycles)
    for s in plant.history[i1:]:
        _ensure(s.preset == 0 and s.acq == 0 and s.en_bias == 1 and s.band == band,
                f"warm standby ({how}): no preset pulse, no acquisition, the bias kept, band {band} kept: {describe(s)}")
        if s.rises > s_hold.rises:
            _ensure((s.en_core, s.en_cp, s.locked, s.div_rst) == (0, 0, 0, 1),
                    f"warm standby ({how}): HOLD's pins (oscillator, divider and pump off, no lock): {describe(s)}")
    fb = plant.loop.fb_edges
    ran = fb[fb > s_hold.t_ps * 1e-12]
    _ensure(len(ran) == 0, f"the oscillator gave {len(ran)} fb edges in the warm standby ({how}): en_core was 0")
    status2 = await host.read(A_STATUS2)
    _ensure(after_cold or not status2 & S2_WAKE_COLD,
            f"warm standby ({how}): STATUS2[3] set before any cold wake: {status2:#04x}")
    return s_hold, vc3_before


async def _warm_wake(dut, plant, host, ctrl, how, band, params, settle_check=True):
    """The warm wake (the pin falling, or CTRL written with ctrl): WAKE at the 4th edge after the pin
    (the 2nd after the write): en_core 1, en_cp 0, preset 0, acq 0; div_rst falls WAKE_WAIT - 1 edges
    later (E - 1) and the divider starts on the next reference rising edge; its first fb edge comes
    before edge E, where en_cp rises and the warm loop starts in the tracking gear; locked by the
    warm rule (the twin on the same pins agrees) within WARM_LOCK_CYCLES_MAX; acq never 1 and no
    preset; STATUS2[3] = 0; the phase error settles within TRACK_SETTLE_MAX_PS of the tracking gear's
    static point. Returns (wake snapshot, en_cp snapshot, locked snapshot)."""
    lock_cfg = await host.read(A_LOCK_CFG)
    gear_time = await host.read(A_GEAR_TIME)
    settle = await host.read(A_SETTLE)
    min_dwell = await host.read(A_MIN_DWELL)
    warm_settle = await host.read(A_WARM_SETTLE)
    i2 = len(plant.history)
    if how == "pin":
        dut.standby.value = 0
        wake_edge = plant.rises + PIN_EDGES
    else:
        wake_edge = await host.write(A_CTRL, ctrl) + 2
    s_core = await plant.until(lambda s: s.en_core == 1, 6, f"en_core rises at the warm wake ({how})")
    _ensure(s_core.rises == wake_edge, f"warm wake ({how}): en_core rose at edge {s_core.rises}, expected {wake_edge}")
    s_cp = await plant.until(lambda s: s.en_cp == 1, WAKE_WAIT + 4, f"en_cp at the warm wake ({how})")
    _ensure(s_cp.rises == s_core.rises + WAKE_WAIT,
            f"warm wake ({how}): en_cp rose {s_cp.rises - s_core.rises} edges after en_core, expected WAKE_WAIT = {WAKE_WAIT}")
    s_drst = first_change(plant.history, i2, "div_rst", 0)
    _ensure(s_drst is not None and s_drst.rises == s_cp.rises - 1,
            f"warm wake ({how}): div_rst fell at edge {s_drst and s_drst.rises}, expected E-1 = {s_cp.rises - 1}")
    t_fall = plant.clk_rise_t[s_drst.rises - 1]        # clk_logic's edge E-1
    t_e = plant.clk_rise_t[s_cp.rises - 1]             # edge E
    _ensure(s_drst.t_ps - t_fall == plant.half,
            f"warm wake ({how}): the retimer released the divider {s_drst.t_ps - t_fall} ps after div_rst's fall, "
            f"expected the next reference rising edge ({plant.half} ps)")
    fb = plant.loop.fb_edges
    after = fb[fb > s_drst.t_ps * 1e-12]
    _ensure(len(after) > 0 and after[0] < t_e * 1e-12,
            f"warm wake ({how}): the divider's first fb edge after the release must come before en_cp's edge E "
            f"({t_e} ps); it came at {after[0] * 1e12 if len(after) else None} ps")
    await plant.until(lambda s: s.locked == 1, WARM_LOCK_CYCLES_MAX, f"locked in the warm loop ({how})")
    s_lock = first_change(plant.history, i2, "locked", 1)
    status2 = await host.read(A_STATUS2)
    _ensure(not status2 & S2_WAKE_COLD, f"warm wake ({how}): STATUS2[3] (wake_cold) set: {status2:#04x}")
    await plant.cycles(HOLD_CYCLES // 2)
    for s in plant.history[i2:]:
        _ensure(s.acq == 0 and s.preset == 0 and s.band == band,
                f"warm wake ({how}): acq never 1, no preset, band {band} kept: {describe(s)}")
        if s.rises >= s_core.rises:
            _ensure(s.en_core == 1 and s.en_bias == 1, f"warm wake ({how}): en_core and en_bias stay: {describe(s)}")
        if s.rises >= s_lock.rises:
            _ensure(s.locked == 1, f"warm wake ({how}): the warm loop's lock must hold: {describe(s)}")
    twin_lock, _ = plant.twin(s_cp.rises + 1, s_lock.rises - s_cp.rises + 8, lock_cfg, gear_time, settle,
                              min_dwell, warm=True, warm_settle=warm_settle)
    _ensure(twin_lock == s_lock.rises and not any(plant.twin_acq),
            f"warm wake ({how}): locked rose at E+{s_lock.rises - s_cp.rises}; the rule's twin (warm) on the same "
            f"pins says E+{None if twin_lock is None else twin_lock - s_cp.rises}, acq {any(plant.twin_acq)}")
    settled = float(np.mean(plant.phase_errors_last(20)))
    t_settle = plant.settle_time(s_cp.t_ps, params.offset_s["track"], TRACK_SETTLE_MAX_PS * 1e-12)
    dut._log.info("warm wake (%s): en_core at the wake's edge %d, div_rst fell E-1, the first fb edge %.0f ps after "
                  "the release (edge E %.0f ps after it), locked at E+%d (%.0f ns); the phase error within %.0f ps "
                  "of the tracking gear's static point %.2f ps from %.0f ns after E (%.0f ns after the wake's "
                  "en_core), settled at %.2f ps", how, s_core.rises, after[0] * 1e12 - s_drst.t_ps,
                  t_e - s_drst.t_ps, s_lock.rises - s_cp.rises, (s_lock.rises - s_cp.rises) * 2 * plant.tref * 1e-3,
                  TRACK_SETTLE_MAX_PS, params.offset_s["track"] * 1e12, t_settle * 1e9,
                  t_settle * 1e9 + WAKE_WAIT * 2 * plant.tref * 1e-3, settled * 1e12)
    if settle_check:
        _ensure(abs(settled - params.offset_s["track"]) * 1e12 <= TRACK_SETTLE_MAX_PS,
                f"warm wake ({how}): the tracking error settled at {settled * 1e12:.2f} ps, static point "
                f"{params.offset_s['track'] * 1e12:.2f} ps")
        _ensure(math.isfinite(t_settle), f"warm wake ({how}): the phase error did not settle within "
                f"{TRACK_SETTLE_MAX_PS} ps of the tracking gear's static point")
    return s_core, s_cp, s_lock


async def _cold_wake(dut, plant, host, band, gear_time):
    """The pin falls in cold standby: en_core (and en_bias) at the 4th edge, en_cp BIAS_WAIT edges
    later with the kept band (no search), the preset released PUMP_WAIT edges after that into
    acquisition (acq = 1); STATUS2[3] (wake_cold) set; the loop locks again."""
    i2 = len(plant.history)
    dut.standby.value = 0
    wake_edge = plant.rises + PIN_EDGES
    s_core = await plant.until(lambda s: s.en_core == 1, 6, "en_core rises at the cold wake")
    _ensure(s_core.rises == wake_edge and s_core.en_bias == 1,
            f"cold wake: en_core rose at edge {s_core.rises} (expected {wake_edge}): {describe(s_core)}")
    s_rel = await plant.until(lambda s: s.preset == 0, BIAS_WAIT + PUMP_WAIT + 8, "the cold wake's preset release")
    s_cp = first_change(plant.history, i2, "en_cp", 1)
    _ensure(s_cp is not None and s_cp.rises == s_core.rises + BIAS_WAIT and s_rel.rises == s_cp.rises + PUMP_WAIT,
            f"cold wake: en_cp at +{s_cp and s_cp.rises - s_core.rises}, the release at +{s_rel.rises - s_core.rises} "
            f"edges after en_core, expected +{BIAS_WAIT} and +{BIAS_WAIT + PUMP_WAIT}")
    _ensure(s_rel.acq == 1, f"cold wake: the loop starts in acquisition: {describe(s_rel)}")
    status2 = await host.read(A_STATUS2)
    _ensure(status2 & S2_WAKE_COLD, f"cold wake: STATUS2[3] (wake_cold) not set: {status2:#04x}")
    s_lock = await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, "relock after the cold wake")
    await plant.until(lambda s: s.acq == 0, gear_time + 4, "acq falls after the cold wake's relock")
    for s in plant.history[i2:]:
        _ensure(s.band == band, f"the cold wake changed the band from {band} to {s.band}")
    return s_core, s_rel, s_lock


@cocotb.test()
async def warm_wake_relock(dut):
    """r. Locked in the tracking gear (N = 25, the searched band); standby by the pin: HOLD
    (en_bias 1, en_core = en_cp = 0, preset 0, acq 0, div_rst 1, band kept) for WARM_STANDBY_CYCLES
    (3.84 us), the model's filter keeping its charge; the warm wake: no preset pulse, acq never 1,
    div_rst's fall at E-1, the divider's first fb edge before en_cp at E, locked within
    WARM_LOCK_CYCLES_MAX at the edge the rule's twin (warm) gives, the phase error settled within
    TRACK_SETTLE_MAX_PS of the tracking gear's static point, STATUS2[3] = 0; then a second, short
    standby from the warm loop's lock is warm again and wakes warm again."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    await plant.cycles(HOLD_CYCLES // 2)
    band = plant.snap.band
    s_hold, vc3_before = await _warm_hold(dut, plant, host, C_ENABLE, "pin", WARM_STANDBY_CYCLES, band)
    vc3_hold = float(plant.loop.vc3[-1])
    _ensure(abs(vc3_hold - vc3_before) <= 1e-3 * abs(vc3_before),
            f"the model's filter moved in the warm standby: vc3 {vc3_before:.5f} V before, {vc3_hold:.5f} V in HOLD "
            f"(a preset pulse or the pump would move it)")
    s_core, s_cp, s_lock2 = await _warm_wake(dut, plant, host, C_ENABLE, "pin", band, params)
    # the next standby, from the warm loop's lock: warm again
    await _warm_hold(dut, plant, host, C_ENABLE, "pin", 50, band)
    await _warm_wake(dut, plant, host, C_ENABLE, "pin", band, params)
    dut._log.info("warm standby in band %d: HOLD at edge %d for %d cycles (vc3 %.5f V kept), the warm loop from edge %d, "
                  "locked %d edges later", band, s_hold.rises, WARM_STANDBY_CYCLES, vc3_hold, s_cp.rises,
                  s_lock2.rises - s_cp.rises)


@cocotb.test()
async def warm_wake_with_a_residual_phase(dut):
    """z. The warm wake with the divider's first fb edge off the reference by +0.8 and then -0.8 of the
    lock detector's window edge (a wake residual the start's phase leaves): the warm loop locks at the
    edge the rule's twin gives, not before the first judged window's end (E+17 at the reset values),
    with the detector's pin 1 at each of the WARM_SETTLE edges before it; the error at locked's rise
    and the relock (within 10 ps of the tracking gear's static point, staying) are logged."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    await plant.cycles(HOLD_CYCLES // 2)
    band = plant.snap.band
    k = model.LOCK_CFG_RESET & 0xF
    first_lock = max(2 ** k + model.WARM_SETTLE_RESET, 2 ** (k + 1)) + 1
    for edge in (params.lockdet_hi_s, params.lockdet_lo_s):
        residual_ps = 0.8 * edge * 1e12
        await _warm_hold(dut, plant, host, C_ENABLE, "pin", 60, band)
        plant.release_residual_ps = residual_ps
        s_core, s_cp, s_lock2 = await _warm_wake(dut, plant, host, C_ENABLE, "pin", band, params)
        after = s_lock2.rises - s_cp.rises
        _ensure(after >= first_lock, f"residual {residual_ps:+.1f} ps: locked at E+{after}, before the first judged "
                f"window's end (E+{first_lock})")
        pins = plant.pd_at_rise[s_lock2.rises - 3 - model.WARM_SETTLE_RESET:s_lock2.rises - 3]
        _ensure(len(pins) == model.WARM_SETTLE_RESET and all(pins),
                f"residual {residual_ps:+.1f} ps: the detector's pin before locked's rise was {pins}")
        err = plant.phase_error_near(plant.clk_rise_t[s_lock2.rises - 1])
        t_settle = plant.settle_time(s_cp.t_ps, params.offset_s["track"], TRACK_SETTLE_MAX_PS * 1e-12)
        dut._log.info("residual %+.1f ps (0.8 of the window's edge %+.1f ps): locked at E+%d, the error there %+.2f ps "
                      "(%+.2f ps from the static point), within %.0f ps of it from %.0f ns after E",
                      residual_ps, edge * 1e12, after, err * 1e12, (err - params.offset_s["track"]) * 1e12,
                      TRACK_SETTLE_MAX_PS, t_settle * 1e9)


@cocotb.test()
async def standby_past_hold_max_wakes_cold(dut):
    """s. HOLD_MAX = 1 (256 cycles); a standby by the pin from the locked tracking gear, 400 cycles
    long: HOLD from the 4th edge (en_bias 1, preset 0), then SLEEP exactly 256 edges later (en_bias 0,
    preset 1, the band kept) for the rest of it; the wake takes the cold path (bias wait, pump wait
    under preset, acquisition), sets STATUS2[3] and locks again."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    await host.write(A_HOLD_MAX, 1)
    await plant.cycles(50)
    band = plant.snap.band
    i1 = len(plant.history)
    dut.standby.value = 1
    hold_edge = plant.rises + PIN_EDGES
    s_hold = await plant.until(lambda s: s.en_core == 0, 6, "en_core falls in standby")
    _ensure(s_hold.rises == hold_edge and s_hold.en_bias == 1 and s_hold.preset == 0,
            f"standby from the locked tracking gear must be warm first (HOLD at edge {hold_edge}): {describe(s_hold)}")
    s_sleep = await plant.until(lambda s: s.preset == 1, 256 + 8, "SLEEP once HOLD_MAX's 256 cycles have run out")
    _ensure(s_sleep.rises == s_hold.rises + 256 and s_sleep.en_bias == 0,
            f"HOLD_MAX = 1: SLEEP at edge H+{s_sleep.rises - s_hold.rises} (expected H+256): {describe(s_sleep)}")
    await plant.cycles(400 - 256)
    for s in plant.history[i1:]:
        _ensure(s.band == band, f"the standby changed the band from {band} to {s.band}")
        if s_hold.rises <= s.rises < s_sleep.rises:
            _ensure((s.en_bias, s.en_core, s.en_cp, s.preset, s.acq) == (1, 0, 0, 0, 0), f"HOLD's pins: {describe(s)}")
        elif s.rises >= s_sleep.rises:
            _ensure((s.en_bias, s.en_core, s.en_cp, s.preset, s.acq, s.locked) == (0, 0, 0, 1, 0, 0),
                    f"SLEEP's pins: {describe(s)}")
    s_core, s_rel2, s_lock2 = await _cold_wake(dut, plant, host, band, gear_time)
    dut._log.info("HOLD at edge %d, SLEEP at +%d, the cold wake: en_core at edge %d, released +%d, locked +%d",
                  s_hold.rises, s_sleep.rises - s_hold.rises, s_core.rises, s_rel2.rises - s_core.rises,
                  s_lock2.rises - s_core.rises)


@cocotb.test()
async def reference_lost_in_hold_wakes_cold(dut):
    """y. Locked in the tracking gear; a warm standby by the pin (HOLD); the reference then stops for
    REF_STOP_PERIODS periods (clk_logic stands still, so the HOLD timer does too) with the reference
    monitor's ref_lost raised 150 ns into the stop and lowered 15 ns after the reference is back:
    SLEEP once it is back (en_bias 0, preset 1, the band kept), STATUS2[6] set; the wake takes the
    cold path (bias wait, pump wait under preset, acquisition), sets STATUS2[3] and locks again;
    writing 1 to STATUS2[6] clears it."""
    params = _params()
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params)
    await plant.cycles(50)
    band = plant.snap.band
    s_hold, _ = await _warm_hold(dut, plant, host, C_ENABLE, "pin", 40, band)
    i1 = len(plant.history)
    t_stop, t_back = await plant.stop_reference(REF_STOP_PERIODS, 150_000, 15_000)
    s_sleep = await plant.until(lambda s: s.preset == 1, 8, "SLEEP once the lost reference is back")
    _ensure(s_sleep.en_bias == 0 and s_sleep.band == band and s_sleep.en_core == 0,
            f"the reference lost in HOLD: SLEEP (en_bias 0, preset 1, band {band} kept): {describe(s_sleep)}")
    for s in plant.history[i1:]:
        if s.t_ps < s_sleep.t_ps:
            _ensure((s.en_bias, s.en_core, s.preset) == (1, 0, 0), f"HOLD's pins until the reference is back: {describe(s)}")
    status2 = await host.read(A_STATUS2)
    _ensure(status2 & S2_REF_LOST, f"the reference's loss: STATUS2[6] not set: {status2:#04x}")
    await plant.cycles(20)
    s_core, s_rel2, s_lock2 = await _cold_wake(dut, plant, host, band, gear_time)
    await host.write(A_STATUS2, S2_REF_LOST)
    status2 = await host.read(A_STATUS2)
    _ensure(not status2 & S2_REF_LOST, f"STATUS2[6] not cleared by writing 1: {status2:#04x}")
    dut._log.info("HOLD at edge %d; the reference stopped at %.1f ns, back at %.1f ns; SLEEP at %.1f ns; the cold wake: "
                  "released +%d, locked +%d edges after en_core", s_hold.rises, t_stop * 1e-3, t_back * 1e-3,
                  s_sleep.t_ps * 1e-3, s_rel2.rises - s_core.rises, s_lock2.rises - s_core.rises)


@cocotb.test()
async def standby_during_acquisition_wakes_cold(dut):
    """t. Standby by the pin 20 cycles after the preset's release (acquisition, not locked): SLEEP
    at the 4th edge (en_bias 0, preset 1, acq 0), no HOLD; the wake takes the cold path with the kept
    band (no search), sets STATUS2[3] and locks."""
    params = _params()
    plant, host = await start(dut, params)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE)
    gear_time = await host.read(A_GEAR_TIME)
    s_rel = await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    await plant.cycles(20)
    _ensure(plant.snap.acq == 1 and plant.snap.locked == 0, f"the set-up: in acquisition, not locked: {describe(plant.snap)}")
    band = plant.snap.band
    i1 = len(plant.history)
    dut.standby.value = 1
    sleep_edge = plant.rises + PIN_EDGES
    s_sleep = await plant.until(lambda s: s.en_core == 0, 6, "en_core falls in standby")
    _ensure(s_sleep.rises == sleep_edge and (s_sleep.en_bias, s_sleep.preset, s_sleep.acq, s_sleep.en_cp) == (0, 1, 0, 0),
            f"standby in acquisition must be cold (SLEEP at edge {sleep_edge}): {describe(s_sleep)}")
    await plant.cycles(HOLD_CYCLES // 3)
    for s in plant.history[i1:]:
        if s.rises >= s_sleep.rises:
            _ensure((s.en_bias, s.en_core, s.en_cp, s.preset, s.acq, s.locked) == (0, 0, 0, 1, 0, 0),
                    f"SLEEP's pins: {describe(s)}")
        _ensure(s.band == band, f"the standby changed the band from {band} to {s.band}")
    s_core, s_rel2, s_lock2 = await _cold_wake(dut, plant, host, band, gear_time)
    dut._log.info("standby in acquisition at edge %d: SLEEP; the cold wake released +%d, locked +%d edges after en_core",
                  s_sleep.rises, s_rel2.rises - s_core.rises, s_lock2.rises - s_core.rises)


@cocotb.test()
async def warm_standby_other_band(dut):
    """u. Locked in the tracking gear at N = 26 (sel26; its band is neither N = 25's by the search's
    rule nor 8, the pins' reset value and the search's first trial); the warm standby by CTRL[1]
    (HOLD from the 2nd edge after the write): the band pins keep N = 26's band through HOLD and the
    wake, which relocks there as the warm wake must (see warm_wake_relock)."""
    params = _params()
    ctrl = C_ENABLE | C_SEL26
    plant, host, e, i0, gear_time, s_rel, s_lock, s_gear = await _to_tracking(dut, params, ctrl=ctrl, n=26)
    await plant.cycles(HOLD_CYCLES // 2)
    band = plant.snap.band
    bands25 = {f for _, f in sar_outcomes(params, 25)[0]}
    _ensure(band != 8 and band not in bands25,
            f"the set-up: N = 26's band {band} must differ from 8 and from N = 25's {sorted(bands25)}")
    s_hold, _ = await _warm_hold(dut, plant, host, ctrl, "CTRL[1]", WARM_STANDBY_CYCLES, band)
    s_core, s_cp, s_lock2 = await _warm_wake(dut, plant, host, ctrl, "CTRL[1]", band, params)
    dut._log.info("N = 26, band %d: warm standby by CTRL[1] at edge %d, the warm loop from edge %d, locked %d edges later",
                  band, s_hold.rises, s_cp.rises, s_lock2.rises - s_cp.rises)


# ---- the warm wake's calibration (the delay line's code wcode, dilaro_wcal) ----

CAL_STEP_PS = 6.8          # the plant's line: 6.8 ps a code (dilaro_fdel: about 6 to 7.5 ps a step)
CAL_IDEAL = 77.4           # the plant's ideal code: the first fb edge on the reference at code 77.4
CAL_PARK_CYCLES, CAL_RUN_CYCLES = 2, 5   # a trial's park (en_core 0) and its run after the wake (div_rst 0,
                                         # en_cp 0), cycles
CAL_TRIALS = 7
CAL_TRIAL_CYCLES = CAL_PARK_CYCLES + WAKE_WAIT + CAL_RUN_CYCLES            # 11 at WAKE_WAIT's reset
CAL_CYCLES = CAL_TRIALS * CAL_TRIAL_CYCLES + CAL_PARK_CYCLES + WAKE_WAIT   # 83: the calibration's start -> en_cp
STEP_EDGE = 4              # the warm loop's step at its edge E + 4
SIGN_FB_EDGE = 3           # the fb edge (0: the first after the release) whose sign a trial's decision is
                           # checked against: the decision reads the comparisons of the 2nd to the 7th
SIGN_NEAR_PS = 1.0         # an error this close to 0 may read either way


def _fb_error(plant, t_ps, index):
    """fb - ref (s) of the index-th fb edge after t_ps (ps from the origin), against its nearest
    reference edge."""
    fb, ref = plant.loop.fb_edges, plant.loop.ref_edges
    after = fb[fb > t_ps * 1e-12]
    if len(after) <= index:
        raise AssertionError(f"fewer than {index + 1} fb edges after {t_ps} ps")
    i = int(np.argmin(np.abs(ref - after[index])))
    return float(after[index] - ref[i])


async def _calibration(dut, plant, host, c_edge, what):
    """A calibration that starts at edge c_edge (the sequencer's first park): seven trial wakes, then the
    warm wake with the learned code. Checks: the pins through it (the filter floats: preset 0, en_cp 0,
    en_bias 1, acq 0; locked 0), the trials' codes a successive approximation from 64, MSB first, each
    decision the sign of the plant's error at the trial's SIGN_FB_EDGE-th fb edge (late clears the bit),
    en_cp (the warm loop) at C + CAL_CYCLES, locked by the warm rule within WARM_LOCK_CYCLES_MAX, CAL_CODE
    the final code with cal_valid. Returns (code, the warm wake's first fb error in s, s_cp, s_lock)."""
    await plant.until(lambda s: s.rises >= c_edge, PIN_EDGES + 4, f"{what}: the calibration's first edge")
    i0 = next(i for i, s in enumerate(plant.history) if s.rises >= c_edge)
    s_cp = await plant.until(lambda s: s.en_cp == 1, CAL_CYCLES + 8, f"{what}: en_cp at the calibrated warm loop")
    _ensure(s_cp.rises == c_edge + CAL_CYCLES,
            f"{what}: en_cp rose at C+{s_cp.rises - c_edge}, expected C+{CAL_CYCLES} (seven trials of {CAL_TRIAL_CYCLES} "
            f"cycles, the final park and wake)")
    for s in plant.history[i0:]:
        if s.rises < s_cp.rises:
            _ensure((s.preset, s.en_cp, s.en_bias, s.acq, s.locked) == (0, 0, 1, 0, 0),
                    f"{what}: the calibration's pins (filter floating, pump off, bias on, no lock) at C+{s.rises - c_edge}: "
                    f"{describe(s)}")
    t_c = plant.history[i0].t_ps
    rel = [r for r in plant.releases if t_c <= r[0] <= s_cp.t_ps and not r[2]]
    _ensure(len(rel) == CAL_TRIALS + 1, f"{what}: {len(rel)} divider releases with the preset open, expected "
            f"{CAL_TRIALS} trials and the final wake")
    trials = [r[1] for r in rel[:CAL_TRIALS]]
    final = rel[-1][1]
    kept, decisions = 0, []
    for j, code in enumerate(trials):
        bit = 1 << (6 - j)
        _ensure(code == kept | bit, f"{what}: trial {j + 1} ran code {code}, the successive approximation gives "
                f"{kept | bit} (trials {trials})")
        nxt = trials[j + 1] if j + 1 < CAL_TRIALS else final
        late = not (nxt & bit)
        err = _fb_error(plant, rel[j][0], SIGN_FB_EDGE)
        decisions.append((code, "late" if late else "early", err * 1e12))
        if abs(err) * 1e12 > SIGN_NEAR_PS:
            _ensure(late == (err > 0), f"{what}: trial {j + 1} at code {code}: the plant's fb error {err * 1e12:+.2f} ps, "
                    f"the decision {'late (bit cleared)' if late else 'early (bit kept)'}")
        kept = code & ~bit if late else code
    _ensure(final == kept, f"{what}: the final wake ran code {final}, the trials' decisions give {kept}")
    s_lock = await plant.until(lambda s: s.locked == 1, WARM_LOCK_CYCLES_MAX, f"{what}: locked after the calibration")
    reg = await host.read(A_CAL_CODE)
    _ensure(reg == (CAL_VALID | final), f"{what}: CAL_CODE reads {reg:#04x}, expected cal_valid and code {final}")
    e_first = plant.first_error_after(rel[-1][0])
    dut._log.info("%s: C at edge %d; trials %s; the code %d, the warm loop at C+%d, locked C+%d; the calibrated "
                  "wake's first fb error %+.2f ps", what, c_edge,
                  ", ".join(f"{c} {d} ({e:+.1f} ps)" for c, d, e in decisions), final, s_cp.rises - c_edge,
                  s_lock.rises - c_edge, e_first * 1e12)
    return final, e_first, s_cp, s_lock


async def _cold_start_calibrates(dut, params, ideal=CAL_IDEAL):
    """From reset with calibration enabled and the plant's line set: the search, the acquisition, the
    rule's lock (the pin held low), the gear change, the calibration from the edge after it. Returns
    (plant, host, band, code, first error, s_lock)."""
    plant, host = await start(dut, params, cal=True)
    plant.set_wcal(ideal, CAL_STEP_PS)
    i0 = len(plant.history)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE)
    await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    s_rel = first_change(plant.history, i0, "preset", 0)
    s_cal = await plant.until(lambda s: s.en_core == 0, LOCK_CYCLES_MAX, "the calibration's first park after the lock")
    s_gear = next(s for s in plant.history[i0:] if s.rises > s_rel.rises and s.acq == 0)
    _ensure(s_cal.rises == s_gear.rises + 1 and s_cal.preset == 0,
            f"the calibration must start at the edge after the gear change (acq fell at {s_gear.rises}, en_core at "
            f"{s_cal.rises}): {describe(s_cal)}")
    _ensure(not any(s.locked for s in plant.history[i0:]), "the locked pin rose before the calibration")
    code, e_first, s_cp, s_lock = await _calibration(dut, plant, host, s_cal.rises, "the first lock's calibration")
    await plant.cycles(HOLD_CYCLES // 3)
    _ensure(all(s.locked for s in plant.history if s.rises >= s_lock.rises),
            "the calibrated warm loop's lock must hold")
    return plant, host, plant.snap.band, code, e_first, s_lock


async def _plain_wake(dut, plant, host, band, params, what, hold_cycles=60, steps=True, after_cold=False):
    """A warm standby by the pin and its plain warm wake (no calibration): the code stepped once, at E + 4,
    by the sign of the plant's error at the release's SIGN_FB_EDGE-th fb edge (late: - 1, early: + 1, held
    at 0 and 127); with steps False (cal_dis) the code stays. Returns (code before, code after, the wake's
    first fb error in s)."""
    before = plant.snap.wcode
    await _warm_hold(dut, plant, host, C_ENABLE, "pin", hold_cycles, band, after_cold=after_cold)
    n_rel = len(plant.releases)
    s_core, s_cp, s_lock = await _warm_wake(dut, plant, host, C_ENABLE, "pin", band, params, settle_check=False)
    rel = [r for r in plant.releases[n_rel:] if not r[2]]
    _ensure(len(rel) == 1 and rel[0][1] == before,
            f"{what}: a plain warm wake releases the divider once with the kept code {before}: {rel}")
    err = _fb_error(plant, rel[0][0], SIGN_FB_EDGE)
    e_first = plant.first_error_after(rel[0][0])
    after = plant.snap.wcode
    changes = [s for s in plant.history if s.rises > s_core.rises and s.wcode != before]
    if not steps:
        _ensure(not changes, f"{what}: the code moved from {before} with the steps off (cal_dis)")
    elif abs(err) * 1e12 > SIGN_NEAR_PS:
        want = max(before - 1, 0) if err > 0 else min(before + 1, 127)
        _ensure(after == want, f"{what}: the code went {before} -> {after}; the plant's error {err * 1e12:+.2f} ps "
                f"({'late' if err > 0 else 'early'}) gives {want}")
    if after != before:
        _ensure(changes and changes[0].rises == s_cp.rises + STEP_EDGE,
                f"{what}: the code changed at E+{changes[0].rises - s_cp.rises if changes else None}, expected E+{STEP_EDGE}")
    dut._log.info("%s: the code %d -> %d (the plant's error at its fb edge %d: %+.2f ps), the wake's first fb error "
                  "%+.2f ps, locked at E+%d", what, before, after, SIGN_FB_EDGE, err * 1e12, e_first * 1e12,
                  s_lock.rises - s_cp.rises)
    return before, after, e_first


@cocotb.test()
async def calibration_learns_the_code(dut):
    """A. Calibration enabled (reset values), the plant's line 6.8 ps a code with its ideal code 77.4: the
    cold start's search and acquisition; the rule's lock shows no pin (locked stays 0), the calibration
    starts at the edge after the gear change: seven trial wakes with the filter floating and the pump off,
    their codes the successive approximation from 64 on the plant's own signs, the warm wake with the
    learned code at C+83; the code within one step of the ideal code, the calibrated wake's first fb error
    within one step (6.8 ps), locked by the warm rule; the next standby's plain warm wake steps the code by
    one at E+4 and its first error stays within one step."""
    params = _params()
    plant, host, band, code, e_first, s_lock = await _cold_start_calibrates(dut, params)
    _ensure(abs(code - CAL_IDEAL) <= 1.0, f"the calibration ended at code {code}, the plant's ideal code {CAL_IDEAL}")
    _ensure(abs(e_first) * 1e12 <= CAL_STEP_PS,
            f"the calibrated warm wake's first fb error {e_first * 1e12:+.2f} ps, bound one step {CAL_STEP_PS} ps")
    status = await host.read(A_STATUS)
    _ensure(status & S_LOCKED, f"STATUS[0] after the calibrated warm wake's lock: {status:#04x}")
    before, after, e2 = await _plain_wake(dut, plant, host, band, params, "the next warm wake")
    _ensure(abs(after - before) == 1 and abs(e2) * 1e12 <= CAL_STEP_PS,
            f"the next warm wake: the code {before} -> {after} (one step expected), its first fb error "
            f"{e2 * 1e12:+.2f} ps (bound {CAL_STEP_PS} ps)")


@cocotb.test()
async def calibrated_wake_tracks_a_drift(dut):
    """B. After the first lock's calibration, the plant's line drifts between standbys: the first fb edge
    2 steps later at every code (the ideal code 2 lower). Two warm wakes each read fb late and step the
    code down by one; the third wake's first fb error is back within one step, and the code within one
    step of the new ideal."""
    params = _params()
    plant, host, band, code, e_first, s_lock = await _cold_start_calibrates(dut, params)
    plant.set_wcal(CAL_IDEAL - 2, CAL_STEP_PS)
    codes = [code]
    for k in range(2):
        before, after, e = await _plain_wake(dut, plant, host, band, params, f"drift, wake {k + 1}")
        _ensure(after == before - 1, f"drift, wake {k + 1}: the code {before} -> {after}, one step down expected "
                f"(the first fb error {e * 1e12:+.2f} ps)")
        codes.append(after)
    before, after, e3 = await _plain_wake(dut, plant, host, band, params, "drift, wake 3")
    _ensure(abs(e3) * 1e12 <= CAL_STEP_PS and abs(before - (CAL_IDEAL - 2)) <= 1.0,
            f"drift: after two wakes the code {before} (ideal {CAL_IDEAL - 2}), the third wake's first fb error "
            f"{e3 * 1e12:+.2f} ps (bound {CAL_STEP_PS} ps)")
    dut._log.info("drift of 2 steps: the codes %s, then %d; the third wake's first error %+.2f ps", codes, after, e3 * 1e12)


@cocotb.test()
async def wake_past_hold_max_is_cold_and_keeps_the_code(dut):
    """C. After the first lock's calibration, HOLD_MAX = 1 and a standby of 400 cycles: HOLD, then SLEEP at
    the timer's end; the wake is cold (bias wait, pump wait, acquisition, STATUS2[3]) and keeps the code and
    cal_valid (no calibration, no step, the lock shows by the cold rule); the next warm standby's plain wake
    uses the kept code: its first fb error within one step."""
    params = _params()
    plant, host, band, code, e_first, s_lock = await _cold_start_calibrates(dut, params)
    gear_time = await host.read(A_GEAR_TIME)
    await host.write(A_HOLD_MAX, 1)
    await plant.cycles(20)
    i1 = len(plant.history)
    dut.standby.value = 1
    s_sleep = await plant.until(lambda s: s.preset == 1, PIN_EDGES + 256 + 8, "SLEEP after HOLD_MAX's 256 cycles")
    await plant.cycles(400 - 256)
    n_rel = len(plant.releases)
    s_core, s_rel2, s_lock2 = await _cold_wake(dut, plant, host, band, gear_time)
    reg = await host.read(A_CAL_CODE)
    _ensure(reg == (CAL_VALID | code), f"the cold wake must keep the code {code} and cal_valid: CAL_CODE {reg:#04x}")
    _ensure(all(s.wcode == code for s in plant.history[i1:]), "the code moved through the cold standby and wake")
    _ensure(not any(not r[2] for r in plant.releases[n_rel:]), "the cold wake released the divider with the preset open "
            "(a calibration's trial)")
    await host.write(A_HOLD_MAX, model.HOLD_MAX_RESET)
    await plant.cycles(HOLD_CYCLES // 3)
    before, after, e2 = await _plain_wake(dut, plant, host, band, params, "the warm wake after the cold one",
                                          after_cold=True)
    _ensure(before == code and abs(e2) * 1e12 <= CAL_STEP_PS,
            f"the warm wake after the cold one: the kept code {before} (the calibration's {code}), its first fb error "
            f"{e2 * 1e12:+.2f} ps (bound {CAL_STEP_PS} ps)")
    dut._log.info("SLEEP at edge %d; the cold wake locked %d edges after en_core with the code %d kept", s_sleep.rises,
                  s_lock2.rises - s_core.rises, code)


@cocotb.test()
async def code_at_range_end(dut):
    """D. The plant's ideal code 140, beyond the line's 127: the calibration ends at 127 (early at every
    trial); the next warm wake reads early again, the step saturates at 127 and sets CAL_CTRL[2]
    (range_end); the warm standby after it wakes through a full calibration (seven trials), which ends at
    127 and clears the flag."""
    params = _params()
    plant, host, band, code, e_first, s_lock = await _cold_start_calibrates(dut, params, ideal=140)
    _ensure(code == 127, f"an ideal code beyond the range: the calibration ended at {code}, 127 expected")
    ctrl = await host.read(A_CAL_CTRL)
    _ensure(not ctrl & CAL_RANGE_END, f"range_end set by the calibration itself: CAL_CTRL {ctrl:#04x}")
    before, after, e2 = await _plain_wake(dut, plant, host, band, params, "the range's end")
    ctrl = await host.read(A_CAL_CTRL)
    _ensure(before == after == 127 and ctrl & CAL_RANGE_END,
            f"the range's end: the code {before} -> {after} (held at 127), CAL_CTRL {ctrl:#04x} (range_end expected)")
    await _warm_hold(dut, plant, host, C_ENABLE, "pin", 60, band)
    dut.standby.value = 0
    c_edge = plant.rises + PIN_EDGES
    code2, e3, s_cp, s_lock2 = await _calibration(dut, plant, host, c_edge, "the recalibration at range_end")
    ctrl = await host.read(A_CAL_CTRL)
    _ensure(code2 == 127 and not ctrl & CAL_RANGE_END,
            f"the recalibration ended at {code2} (127 expected), CAL_CTRL {ctrl:#04x} (range_end cleared by its end)")
    dut._log.info("ideal code 140: the first fb error at 127 %+.2f ps, the wake's %+.2f ps", e_first * 1e12, e2 * 1e12)


@cocotb.test()
async def cal_disabled_keeps_the_written_code(dut):
    """E. CAL_CTRL[0] (cal_dis) and CAL_CODE = 74 written before enable, the plant's ideal code 77.4: the
    first lock shows at once by the cold rule (no calibration: no release with the preset open before it),
    the code stays 74 through two warm standbys and wakes (no step), whose first fb error is the written
    code's, (74 - 77.4) x 6.8 ps; a run request (CAL_CTRL[1]) with cal_dis calibrates nothing either."""
    params = _params()
    plant, host = await start(dut, params, cal=True)
    plant.set_wcal(CAL_IDEAL, CAL_STEP_PS)
    await host.write(A_CAL_CTRL, CAL_DIS)
    await host.write(A_CAL_CODE, 74)
    i0 = len(plant.history)
    e, _ = await enable_and_search(dut, host, plant, C_ENABLE)
    await plant.until(lambda s: s.preset == 0, PUMP_WAIT + 4, "preset released")
    await plant.until(lambda s: s.locked == 1, LOCK_CYCLES_MAX, "the first lock with cal_dis")
    await plant.until(lambda s: s.acq == 0, 80, "the gear change")
    band = plant.snap.band
    await plant.cycles(HOLD_CYCLES // 3)
    _ensure(not any(not s.preset and not s.en_core for s in plant.history[i0:]),
            "cal_dis: the tank parked with the preset open after the lock (a calibration's trial)")
    await host.write(A_CAL_CTRL, CAL_DIS | CAL_RUN)
    for k in range(2):
        before, after, e_first = await _plain_wake(dut, plant, host, band, params, f"cal_dis, wake {k + 1}",
                                                   steps=False)
        want = (74 - CAL_IDEAL) * CAL_STEP_PS
        _ensure(before == after == 74 and abs(e_first * 1e12 - want) <= 1.0,
                f"cal_dis, wake {k + 1}: the code {before} -> {after} (74 kept), the first fb error {e_first * 1e12:+.2f} ps "
                f"(the written code's {want:+.2f} ps)")
    reg = await host.read(A_CAL_CODE)
    ctrl = await host.read(A_CAL_CTRL)
    _ensure(reg == (CAL_VALID | 74) and ctrl == (CAL_DIS | CAL_RUN),
            f"cal_dis: CAL_CODE {reg:#04x} (0xca expected), CAL_CTRL {ctrl:#04x} (the run request still pending)")
