# Dilaro: the design, block by block

What the README's results rest on: the lock detector and the gear rule, the divider's release, the
band held across temperature, the noise estimate, the logic's flow, the standby modes and the drawn pump. Each figure names the run
that made it (CI's clean-clone runs by commit, or by-hand folders under build/runs/).

## Lock detect, the gear rule and the divider's release

**The lock detector** (`circuits/dilaro_lockdet.sp`, kit transistors) reads the PFD's four outputs: two
TSPC samplers, one clocked by dn sampling up through a short delay (two inverters at L 0.16: the
reference leads by more than the delay), its mirror clocked by up sampling dn (fb leads); a two-flop
history clocked at the end of the PFD's reset gives pd_ok = 1 only when both of the last two reference
cycles were inside the window, so each of the logic's samples (every second reference cycle, on
clk_logic) covers both cycles since the last one. It takes all four PFD outputs (up, upb, dn, dnb)
through equal inverters: loading only up and dn skewed the pump's switch drivers and moved the tracking
gear's zero-charge offset from −1.44 to −12.1 ps; with all four it is −0.83 ps (tt, block run
benches/blocks/mdl_pfd.sp, runs build/runs/lockdet-offset-{base,updn,with}-tt; docs/notes/lockdet-pfd-load.md).
Its window, measured by the model bench at each corner (benches/blocks/lockdet_window.sp, fb − ref swept
in 2.5 ps steps; schematic with the real PFD): **±31.4 / ±43.9 / ±63.9 ps at fast / tt / slow**, symmetric
to the step; with the real pump, bias and filter on the PFD at tt −46.4 / +41.4 ps (run
build/runs/lockdet-pump-tt).

**The rule** (rtl/dilaro_lock.sv and dilaro_gear.sv; its twin dilaro.model.GearLogic):
- frequency coherence as before: windows of 2^k clk_logic cycles (LOCK_CFG[3:0], reset 3) in which every
  fb_cnt count is 1; coherent after two good windows in a row (the first after entering acquisition not
  judged);
- **locked** rises when, with the frequency coherent, pd_ok (through a two-flop synchroniser) has been 1
  for SETTLE cycles in a row (register 6, reset **38**) and the loop has been in acquisition for at
  least MIN_DWELL cycles (register 8, reset **65**, 832 ns); locked now means that the phase has settled
  and the acquisition gear's own tail has run out;
- the gear drops to tracking at the edge after locked rises; GEAR_TIME (reset 64) stays as the longest
  dwell, counted from coherence, for a loop whose phase never enters the window;
- a coherence window that fails while locked is a loss of lock (lol) and a return to acquisition, as
  before; pd_ok falling while locked drops nothing (a 100 ps reference step in the tracking gear is
  not a loss of lock);
- an acquisition time-out: 2^(t+5) cycles in the loop without lock (LOCK_CFG[7:4] = t, reset 5:
  1024 cycles, 13.1 µs, three times the slowest lock the model gives) sets STATUS2[2] and restarts from
  the search; a CTRL write that changes sel26 restarts the loop the same way; the out-of-band tolerance
  is 3 counts at band 0 and 8 at band 15, inside the reach the end bands have at slow and fast
  (docs/notes/logic-oob-tolerance-reach.md; band 0's tolerance fell from 4 counts with vpreset at 0.40
  vdd, docs/notes/band-hold-temperature.md).

SETTLE was chosen with the model on the block runs of each corner (docs/notes/logic-gear-at-window-entry.md):
the tracking gear turns a residue at the gear change into an excursion about four times larger, so the
phase must be well settled when the gear drops, and at slow the acquisition gear's own tail (R/4 · C1,
213 ns with the former C1 of 68 pF) sets a floor near 0.95 µs. lock_time (model, worst of N = 25 and 26
and ±1 %, 68 pF) against SETTLE: slow 37 → 1.152 µs, **38 → 0.963**, 39 → 0.976, 40 → 0.989 µs; tt 0.861
and fast 0.822 µs at 38. The choice sat one cycle from a cliff at slow, with 37 ns of margin. C1 is now
54 pF (R/4 · C1 170 ns at slow; docs/notes/loop-c1-settling.md): the model's lock_time, now the worst over
8 start phases over a tank period as well, is 0.848 / 0.8736 / 0.848 µs at tt / slow / fast (by-hand
model benches of 2026-12-24; 68 pF would give 1.075 µs at slow over the phases). The first try of 54 pF
(2026-12-21) was not taken because the fast corner's transistor loop failed its lock rule; that failure
was the 8 ps step's numerical wander (docs/notes/loop-deck-tank-numerics.md), and at 5 ps every corner
locks with margin.

MIN_DWELL answers what SETTLE alone left at slow on the transistor loop: the detector's window is widest
there (two inverter delays), so K's count ended 576 ns after the release while the acquisition gear's tail
still ran, and the tracking gear's four times slower zero drained it too slowly for the corrected lock
rule (+2.81 ps of drift over the 243 ns before the step). A dwell that no window can shorten covers the
tail at every corner; K still judges the phase where the window is narrow. From the loop bench's start
the model puts the slow corner's drift before the step at +2.36 / +0.87 / +0.64 / +0.47 ps with a dwell of
0 / 60 / 65 / 70 cycles (tt and fast within ±0.3 ps throughout), and the lock_time start's worst at
0.963 / 0.861 / 0.848 µs (slow / tt / fast) with 65, which is the reset value.

**The divider's release** (`circuits/dilaro_divsync.sp`; the counters' reset in dilaro_counters.sp, the
prescaler's in dilaro_presc45.sp): the logic's div_rst (a flop: 1 while en_core = 0, and for one
clk_logic cycle that ends one cycle before the preset's release) is sampled by a TSPC flip-flop on the
reference's rising edge; drst holds the counters in the state their fb edge enters (fb high, mc = 1),
and prst, a 2.7 ns pulse just before the release, forces the prescaler's three latches, so that the
first fb edge after the release comes one full count later, near the next reference edge: within
−384..+416 ps of it over N = 25 and 26 and the three corners, a spread of one tank period (213-224 ps)
over the tank's phase at the release (block runs benches/blocks/div_release.sp with an ideal 3.9 GHz
sine, runs build/runs/divrel2-tt, divrel3-slow, divrel2-fast; docs/notes/div-release-phase.md). With
the divider released one cycle before the filter, the PFD has seen a first fb edge and is back to idle
when the preset lets go. The loop bench therefore needs no probe run: the loop starts from the
circuit's own phase (release_error_ps).

## The band held across temperature

The logic searches the band once, at a start, and keeps it through both standbys while the die may move
anywhere in −40..105 °C. benches/bandtemp.py (signoff's bench `bandtemp`, the row band_hold_temp) checks
that at each corner's process, both supply ends and N = 25 and 26: the logic's search
(dilaro.bandsearch.sar, code by code, at the bias block's vpreset of that temperature) on the oscillator's
transistor runs with the top's tank loads (benches/blocks/vco_hold.sp) at one end of the range, then the
kept band at the other end over the pump's matched control range (both gears' up and down currents within
10 % of their value at vdd/2: benches/blocks/cp_range.sp, dilaro.bandhold). Where the result's count lies
within two counts of the window, the next faster band is held too, since the logic may keep either.

What it asks of the oscillator: a band searched at one end is too fast at vpreset by 0 to 1 band step, so
on the side the die moves towards it must hold the frequency's drift, and on the other the drift plus a
step. The drift at a fixed code and control voltage was 1.6-1.7 % at ss, 1.71 V, most of it the
cross-coupled PMOS pair's gate capacitance (its threshold falls with temperature); with the pair at 60 um
it is 0.9-1.0 %, with the band step at about 0.75 % (the bank's 4.2 um units) and vpreset at 0.40 of vdd
(so that the search and the preset sit where the tuning curve has room on both sides) every case
reaches. The model's +1 % start bounds the other way: a smaller PMOS pair lowers the tank's common mode,
and the varactors' curve with it, below the pump's range (docs/notes/band-hold-temperature.md, with the
figures and what was tried).

## Noise (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter row is
an estimate from simulated sensitivities and device noise (`benches/model.py`, step 5; dilaro.jitter
and dilaro.isf), never from a noiseless run's edges. At each N's lock point in its band:
- pump and bias: `.noise` of bias + pump (extracted) + filter with up and dn both on and vctrl held
  (benches/blocks/noise_loop.sp); that current reaches the filter only during the reset overlap (the
  PFD's minimum pulse, 3-5 % of a period), so its white part counts with that duty and its flicker with
  the duty squared, then through 2πN/Icp and the closed loop T;
- filter: `.noise` on vc3 with the pump idle (open loop), through Kv/f and the loop's high pass 1/(1+G);
- reference path: the PFD's up and dn nodes' noise at its idle operating point over their edge slope
  (benches/blocks/noise_ref.sp), 9-23 fs per edge, white at the reference rate, through T;
- oscillator: its impulse sensitivity function from 32 small charge kicks (1 % of q_max, 24 periods
  apart) across one cycle, as four trains of eight interleaved kicks, each on its own copy of the
  oscillator in one transient beside the unkicked copy (four transients of two copies until 2026-12-21:
  the same ISF within 0.2 %, 24 % less CPU), checked linear with a further copy at twice the kick (benches/blocks/vco_isf.sp; docs/notes/isf-kick-spacing.md), and its devices'
  noise into each tank node from `.noise` at 16 bias points of the cycle (benches/blocks/vco_noise.sp),
  combined in the form of "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee:
  Γ_eff = Γ α, white noise with Γ_eff rms, low-frequency noise with Γ_eff dc), then through 1/(1+G).
  Repair R1: the low-frequency part is now combined per noise source, each source's parts in ta and tb
  added as amplitudes over the cycle (the tail mirror's diode, whose current the pair switches between
  ta and tb, drives both nodes in phase: 1.99 times the former node-by-node rule at 1 MHz; the tail mirror's
  diode carries 92 % of it), and the pump's white level is read at 1 GHz, not at the grid's end
  (100 MHz, 1.30 times higher); docs/notes/jitter-lf-per-device.md. A ±50 µA DC step of the tail gave
  −33.4 MHz/mA in transient against 36.1 predicted per source (26.7 by the former rule; schematic,
  scratch decks of build/runs/jit-tailstep). The model bench now runs the ISF at the worse N only and
  estimates the other N's with the same oscillator spectrum (jitter_n26_osc_of_n25_ps).
The loop is dilaro.model's continuous-time open loop in the tracking gear (the band ends at 20 MHz, an
eighth of fref). Runs: build/runs/m0-C and CI's clean-clone run of commit 6000e2f (2026-12-20; the same figures):

| corner (worse N) | total, 100 kHz–20 MHz | pump | filter | oscillator | bias | reference | free-running L(1 MHz) | in-band floor (200 kHz) |
|---|---|---|---|---|---|---|---|---|
| tt (25) | 0.333 ps | 0.128 | 0.111 | 0.287 | 0.006 | 0.003 ps | −107.4 dBc/Hz | −108.9 dBc/Hz |
| slow (25) | 0.331 ps | 0.176 | 0.128 | 0.249 | 0.010 | 0.004 ps | −108.4 dBc/Hz | −108.6 dBc/Hz |
| fast (25) | 0.296 ps | 0.100 | 0.096 | 0.262 | 0.003 | 0.002 ps | −108.5 dBc/Hz | −110.5 dBc/Hz |

Before R1 (the same netlists, runs of 2026-12-19): 0.278 / 0.299 / 0.242 ps. C1 at 54 pF, the ISF's
kick trains in one transient, the worse N (CI's clean-clone run of 02b8005): total 0.369 / 0.325 / 0.293 ps at
tt / slow / fast, of which pump 0.130 / 0.180 / 0.103, filter 0.111 / 0.130 / 0.097, oscillator 0.327 /
0.238 / 0.257, bias 0.006 / 0.010 / 0.003 and reference 0.003 / 0.004 / 0.002 ps. The
oscillator's tail mirror at a ratio of 3 in place of 30 (its diode's channel noise, mirrored 30 times, was
92 % of the oscillator's low-frequency part at 1 MHz; docs/notes/vco-tail-mirror-noise.md; CI's clean-clone
run of 7a61000): total 0.225 / 0.256 / 0.186 ps, of which pump 0.130 / 0.187 / 0.104, filter 0.111 / 0.135 /
0.098, oscillator 0.146 / 0.111 / 0.119 ps. Today's tree, the pump's NMOS current unit at W=2.5 in place of
5 (the tracking leg's NMOS source was 56 % of the pump's white noise over the reset overlap at slow;
docs/notes/cp-source-noise.md; CI's clean-clone run of 3dcbc6f): total 0.221 / 0.247 / 0.186 ps, of which
pump 0.123 / 0.171 / 0.101, filter 0.112 / 0.137 / 0.099, oscillator 0.146 / 0.112 / 0.120, bias 0.006 /
0.011 / 0.004 and reference 0.003 / 0.004 / 0.002 ps, the oscillator's free-running L(1 MHz) -112.9 /
-114.6 / -114.7 dBc/Hz (N = 26 at every corner). The oscillator's drawn core (the branch vco21b, not
landed: docs/notes/vco-extraction-ci-cost.md) moved the slow corner's total to 0.2526 ps on its extraction
with the mirror at 3 and to 0.2455 ps with the mirror at 1.5 (by-hand model runs there). Plot: `docs/phase_noise_tt.png`
(`make phase-noise CORNER=tt` from `make model CORNER=tt`; made from that run's model folder at tt). The
oscillator's ISF: Γ_rms 0.36-0.41, Γ_dc 0.05-0.12 (today's tree). The bias points are quasi-static (the tank nodes
held), and the divider's own edge noise (prescaler, counters) is not in the estimate.

## The logic, placed and routed

`make flow` (`benches/flow.py`, the flow bench of signoff) runs the kit's stock OpenROAD flow
($FLOW_HOME, platform sky130hd, read only) on dilaro_ctrl with the project's flow/config.mk and
flow/constraint.sdc: clk_logic 12.8 ns, fb_cnt 9.5 ns (the oscillator's top, 4.368 GHz at fast, over 25
and 2 is 11.45 ns), the Gray counter's crossing and the synchronisers' inputs bounded by max delay with
their hold checks false, port budgets and drivers, 5 % derate; CORNERS = slow fast on the kit's nearest
Liberty (ss 1.60 V 100 °C, ff 1.95 V −40 °C: the kit has no 1.71 V / 105 °C view). The figures are read
from the routed database, one corner a process, with OpenRCX's parasitics: setup / hold slack 1.530 /
0.274 ns at slow and 4.022 / 0.096 ns at fast, 0 route violations, at 47 % utilisation (1,403 cells with
the warm standby's states, timer and two registers, fill, tap and decap not counted; synthesis 1,171
cells, 11,695 um2, against 994 and 9,837 before); the logic bench's 22 cases ran on the routed netlist
with the kit's functional cell models: 22 passed (gl_cases, gl_failures 0: the row logic_gate_level).
CI's run of commit 2b5d503 (594 s on one core of the slowed machine; 383 s in the run of daef65e).

## Standby and the fallback

Two standby modes, chosen by the logic (rtl/dilaro_seq.sv, docs/blocks.md's state table):
- **Warm** (state HOLD), taken when standby comes from the locked tracking gear and HOLD_MAX is not 0: the
  pump, preset and gear switches open, so the filter's three nodes float at their locked voltage; the
  oscillator stops with its tank parked near its running common mode behind a header (circuits/dilaro_vco.sp),
  the divider is held in reset, the prescaler and buffer lose their bias; the bias block's core stays on
  with a keep-alive share of the pump's bias (en_bias = 1, en_core = 0; circuits/dilaro_bias.sp); the
  CML-to-CMOS converter is parked by en_core, the fb divide-by-two held reset by div_rst and vpreset held
  near vdd/2 by a weak divider (docs/notes/standby-blocks-power.md); the logic's clocks are gated but for
  a few flops (the HOLD timer's prescaler, the standby pin's synchroniser, the reset synchronisers and
  the gates' own flops: docs/notes/standby-logic-clock.md). The wake (WAKE, WAKE_WAIT = 8 reference
  cycles, 4 clk_logic cycles) starts the oscillator, releases the divider on a reference edge and the pump
  a cycle later, straight into the tracking gear; locked comes after WARM_SETTLE (8) cycles of the phase
  window inside judged coherence windows, once the first has ended good (edge 17 of the warm loop), and
  a young warm lock falls at its first miss (docs/notes/logic-warm-lock-early.md). After HOLD_MAX x 256
  cycles (52.4 us at reset) a warm standby goes on cold; a reference lost in it (ref_lost, from the reference
  monitor dilaro_refmon in the top) makes it cold too, since its timer stood still
  (docs/notes/logic-ref-loss-invisible.md).
- **Cold** (SLEEP): everything off, the filter preset; the wake presets the filter, waits for the bias and
  the pump and acquires in the kept band. STATUS2[3] says which wake ran.

Block runs of the warm standby (the model bench's, benches/blocks/; CI's run of 2b5d503): the held filter
leaks +35 / +60 / +90 pA at tt / slow / fast (standby_hold.sp, gmin 1e-16 S and tight tolerances: 5 / 9 /
13 uV in 10 us); the analog top through a scripted wake and entry (standby_wake.sp, the filter held at the
band's lock voltage, the first fb edge's error corrected for the model's lock voltage being off the top's
by 0.03-0.45 % of frequency) gives the filter's nodes within 2 mV of their held value at the divider's
release (C1 within 0.11 mV) and an entry step of -0.4 to -1.0 mV. The residual phase at the divider's
release is the open problem: +46 / +153 / -137 ps at N = 25 and -274 / -210 / -434 ps at N = 26
(tt / slow / fast), because the tank's phase against the reference is lost in standby and the divider's
latency moves by more than a tank period (256 ps) over the corners (docs/notes/standby-wake-residual.md).

**The wake's start, set by the design** (issue 20, item 1; docs/notes/wake-start-phase.md). Two blocks
are built and judged in block benches, not yet in the top:
- **The start hold** (circuits/dilaro_vcohold.sp). On the tank beside the oscillator: a clamp across the
  tank and a preset current through the coil while en = 1 and its hold = 1. The hold falls on the second
  rising edge of its clock after en rises, and the coil's current then starts the tank with the phase of
  that edge: tens of mV against the tank's kT/C noise of about 60 uV.
- **The fine delay line** (circuits/dilaro_fdel.sp), from the reference to that clock (refw): 6 bits,
  6-10 ps a step, a range of 398-470 ps, over 1.5 tank periods at every corner. With the divider's
  retimer also on refw, the code moves the tank's start and the divider's release together.
- **The sweep** (benches/wake_start.py, schematics, every run with the tank's noise as a seeded current
  sized from .noise):
  - the start spreads 0.25 / 0.45 / 0.12 ps rms over 8 seeds (tt / slow / fast);
  - it moves with the line's code one for one within 0.1-0.6 ps, monotonically;
  - the kit's mismatch moves the start's first crossing by 4 ps at most;
  - with the divider in, the first fb edge moves one for one with the code (slopes 0.989-0.999), at
    +70 to +885 ps from the reference at code 0.
- **Why not in the top.** Three loop runs at fast with them in (the fixed MIM cut to give the bands
  back, the divider's retimer on refw or on the reference) failed the lock deck's lock rule: drifts of
  -1.51 to -1.66 ps over its window, against the 1 ps bound and -0.27 ps without them
  (docs/notes/vco-hold-capacitance.md). The fast corner's tracking tail after the gear change is that
  marginal (pump-gear-gap, loop-deck-length in signoff/pending).
- **The calibration's logic** (item 2's logic part, rtl/dilaro_wcal.sv, docs/notes/wake-calibration-logic.md):
  after the first lock of a cold start a successive approximation over seven trial wakes (the filter
  floating, the pump off, the sign flop's wsign read at the 6th edge after div_rst's fall), the locked pin
  low until the calibrated warm wake's lock (83 + 17 cycles, 1.28 us); a step of one at every later warm
  wake (its edge E + 4); saturation at 0 or 127 sets range_end and the next warm wake recalibrates. In the
  logic bench's model plant (a line of 6.8 ps a code) the calibrated wake's first fb edge lies -2.73 ps from
  the reference. CAL_CTRL's cal_dis resets to 1, since the top has neither the sign flop nor the line: the
  loop bench's co-simulation ties wsign low and leaves wcode open, so the loop decks' netlists are those of
  the tree before the calibration's logic (its co-simulated pins' events equal, checked by a replay of the
  decks' logic inputs, docs/runs.md). **Not built:** the sign flop and the line in the top and a whole-cycle
  trim (the line only adds delay, and the first fb edge is late at code 0).

| figure | tt | slow | fast | from | state |
|---|---|---|---|---|---|
| relock_warm: model.relock_time_us <= 0.3 us (warm, 10 us standby, the phase within 10 ps of the settled error from the pin's fall; N = 25 / 26) | 0.0896 / 0.1888 us | 0.976 / 0.1824 us | 0.144 / 1.482 us | model, with the warm standby's block runs (residual at the release +2.4 / -31.4, +192 / -28.9, -21.4 / -225.2 ps); CI's clean-clone run of 02b8005 (C1 54 pF) | pending |
| the model's locked rise after the pin's fall (N = 25 / 26) | 0.294 / 0.294 us | 0.346 / 0.294 us | 0.294 us / none | model, the same run | printed |
| relock_warm_transistors: loop.relock_time_us <= 0.3 us (N = 25) | 0.112 us | not relocked within the run (62.7 ps off at its end) | 0.201 us | extracted pump, the loop bench's standby deck at its 5 ps step with KLU, the pin 300 ns after the quick lock's gear; by-hand runs build/runs/ver/klu-C of 2026-12-25 (CI's run of 02b8005, the pin at 0.6 us, Sparse: 0.214 / none / 0.176 us) | pending (tt and fast met) |
| standby_power: loop.standby_power_mw <= 1 mW at fast | 0.339 mW (the deck's) | 0.334 mW (the deck's) | 0.687 mW: 0.357 the deck's + 0.330 the logic's routed netlist | extracted pump, the standby deck, the reference monitor in the top; the logic's from the loop bench's own flow run at fast (read at fast only); by-hand runs build/runs/ver/klu-C of 2026-12-25 | met |
| cold relock (the hold expired), cold_relock_time_us | 1.216 us | 1.331 us | 1.088 us | model, CI's run of 02b8005 | printed |
| fallback_lock_time <= 2 us (stretch) | 1.952 us | 3.162 us | 1.146 us | model: the lock_time start with hold_narrow; CI's run of 02b8005 | stretch, unmet at slow |

**The wake's timing from the standby pin's fall** (the loop bench's standby deck, extracted pump, N = 25,
by-hand runs build/runs/ver/klu-C of 2026-12-25, the bench's 5 ps step, KLU, C1 54 pF; the standby entered
300 ns after the deck's quick lock's gear change, 205 ns of standby):

| from the pin's fall | tt | slow | fast |
|---|---|---|---|
| en_core rises (the pin's synchroniser, the sleep flop, WAKE's edge) | 45.1 ns | 45.1 ns | 45.1 ns |
| the tank swings again (its start, from the park) | 53.0 ns | 57.9 ns | 50.1 ns |
| the divider's release (WAKE_WAIT, then div_rst retimed on a reference edge) | 86.1 ns | 86.0 ns | 86.1 ns |
| the first comparison's error (fb - ref at the release's first edge) | -25.0 ps | +379.2 ps | -42.2 ps |
| relock: within 10 ps of the lock deck's static error, staying | 112 ns | not within the run (62.7 ps off at its end) | 201 ns |
| locked rises | 313.8 ns | 416.2 ns (with the phase not relocked: the lock detector's window is +-64 ps at slow) | 313.7 ns |

The first comparison comes one reference period after the release; the relock's time is set by the
first error, which today's park leaves to the tank's growth (the start hold and the line would set it:
above, not yet in the top). The calibration's range and step are those of the line above (not yet
built into a calibration). Standby power by block (fast, HOLD): the transistor blocks 149 uA in the
block bench benches/blocks/standby_blocks.sp (docs/notes/standby-blocks-power.md), the logic's routed
netlist 0.336 mW of which its clock tree 0.230 mW (docs/notes/standby-logic-clock.md).

Besides the residual phase, the pump's keep-alive costs the wake some ps: its up current overshoots
8.5 % for about 100 ns after the wake (docs/notes/cp-keepalive-wake.md). The model's study of the wake's
gear (docs/notes/model-warm-wake-gear.md): straight into the tracking gear beats an acquisition dwell at
every corner.

The plot docs/standby_wake_tt.png shows the phase error, vc3 and C1, and the logic's pins through the
lock, the warm standby and the wake at tt (`make plots CORNER=tt` from a loop bench run).

## Layout

The charge pump is the drawn block: `layout/dilaro_cp.tcl`, a Magic script for this block alone
(batch, the kit's rc file; `make layout-cp` writes build/layout/dilaro_cp.mag and .gds). The 17 legs
stand in one array (7 acquisition legs, the replica, the base leg in the middle, 8 acquisition legs) in
four rows: PMOS sources, PMOS switches, NMOS switches, NMOS sources, with dummy fingers at the rows'
ends; vctrl and the dummy node run mirrored in the channel between the switch rows, each dum track
behind a supply track; the switch drivers lie under the array, the trim amplifier and the dummy buffer
beside the ends of the tracks they sense, the kit's MIM and resistor cells to the right; a p+ guard
ring and vss / vdd rings close it. The cell is 247.6 × 117.1 µm (28,983 µm², signoff's
dilaro_cp.area_um2); its C-only extraction holds 3,022 fF of wiring (signoff's dilaro_cp.wiring_fF). Picture: `docs/layout_cp.png`
(`make layout-cp-png`, rendered by KLayout from the built GDS).

Two configurations judge it. `signoff/dilaro_cp.toml` (kind analog, the pump alone, with the locked
signoff/dilaro_cp.limits.toml): DRC (Magic's full rules and the kit's KLayout deck), LVS against
circuits/dilaro_cp.sp, the extraction, cp_mismatch on the extraction at every corner (`benches/cp.py`:
tracking gear, output held at 0.40–1.30 V) and a planted layout fault (an open on the base leg's
switch gate, tests/faults/layout_cp_open_gate.patch) that LVS must catch. In `signoff/dilaro.toml` the
pump's cell has its layout, and every bench that holds the pump (model, loop, logic, match) simulates
its extraction: `make extract-cp` takes signoff's own extraction of the layout (`signoff extract`,
capacitance only, with the schematic's net names) and joins its parallel fingers
(`python3 -m dilaro.extracted`: 695 MOSFET lines become 150 with m = mult = N; every capacitor kept):
a 15-20 ns PFD + pump + filter deck ran in 15 s instead of 114 s, the tracking gear's zero-charge offset
was the same (1.76 ps at tt, an earlier drawing) and the pump's DC mismatch the same to four digits
(−0.3078 %, tt). The block file carries no wire-load estimates any more; the loop bench's netlist
reading (dilaro.netcheck) takes the extraction's capacitors in the drawn block only.

Extracted wiring against the schematic's former estimates: vctrl 94 fF (10), dum 359 fF (10), vbp
319 fF (20), ps1 274 fF (45), vrep 120 fF (3), stage A's outputs ua / da 54 / 59 fF (20), the base
leg's switch gates 23–30 fF (2), the bank's gpo1 77 fF (30). The first drawing passed DRC, LVS and
cp_mismatch (0.31 / 0.48 / 0.27 %) but its base slice could not switch within the PFD's 240 ps reset
pulse on those loads: PFD + pump + filter gave 0.027 fC/ps where 0.11 is right, and the match bench's
fit failed. Stage A is now 12/6 µm, the base slice three times a bank slice's widths, and the bank's
stage B 1.5 times the unit, which the slow corner needed (docs/notes/layout-cp-driver-load.md).
Extracted, the model bench's block runs give the PFD's minimum pulse 241 / 322 / 186 ps and the
zero-charge offsets tracking / acquisition −1.44 / −4.39 ps (tt), +3.20 / +2.42 ps (slow) and
−4.39 / −9.70 ps (fast), with acquisition gains of 1.87 / 1.75 / 1.93 fC/ps
(build/signoff/dilaro/spec/model/C/blocks/pfd_{track,acq}); with fb made by the divider's own
counters (benches/blocks/pfd_cp_fbgears.sp, runs build/runs/ext-fbgears-C) −6.46 / −9.49, −6.14 / −7.27
and −6.35 / −11.80 ps (schematic: −13.7 / −16.7, −14.3 / −15.1, −16.7 / −19.4). cp_mismatch on signoff's extraction:
0.31 / 0.48 / 0.27 % at tt / slow / fast (limit 2 %; CI's run of commit 0de337a).

Plots: `docs/lock_transient_{tt,slow,fast}.png` (phase error and control voltage against time, the
release, the gear change and the phase step marked), `docs/model_overlay_tt.png` (the phase-step
response, transistors against the model), `docs/bode_tt.png` (the model's closed loop and open-loop
phase in both gears, continuous and sampled, with tt's block runs), `docs/standby_wake_tt.png` (the
standby deck at tt: the phase error, vc3 and C1, the logic's pins through the lock, the warm standby and
the wake, the relock marked), all from the by-hand loop benches of 2026-12-25 (build/runs/ver/klu-C: the
decks of 1.865 / 1.86 us with KLU, C1 54 pF, the oscillator's PMOS pair at 60 um) by `python3 -m dilaro.plots`
(as `make plots` does; the Bode plot still from CI's loop run at tt of commit 02b8005), and
`docs/phase_noise_tt.png` from CI's model run at tt of commit 02b8005; `docs/vco_tuning_tt.png` (the 16 bands at tt, the oscillator with its header
and park; `python3 -m dilaro.vco --corner tt --plot`, run build/runs/vco_tune-tt-p40 of 2026-12-25, today's
core: 3.764-4.371 GHz over 0.3-1.5 V, band steps 23.7-31.3 MHz, Kvco 175-211 MHz/V at 0.9 V).


## Power by block, faults and the former two-deck loop run

(Moved from the README; the loop bench's run described last is the former two-deck bench's.)


Power by block (the model bench's block runs, pump extracted; the oscillator's core from its tuning run at
N = 25's lock point, schematic), tt / fast (the tt column from CI's run of commit 847ad1f: the bench now runs
cp_power.sp at the fast corner only, where the specification binds power): bias 0.68 / 0.72 mW, PFD 0.18 / 0.19 mW, pump 3.98 / 4.28 mW,
filter 0.00 mW, oscillator core 5.32 / 7.11 mW; the whole loop's 17.2 / 20.0 mW (loop bench) holds the rest
(the divider and its release, the lock detector, the CML buffer, the logic's pin cells).

Faults (tests/faults/, each planted by signoff in a copy): logic_inverted_search (the band search's sense
inverted) must fail logic_failures (16 of the 18 cases failed on a patched copy before the warm
standby's four cases); logic_locked_ignores_pd_ok (locked rises with the frequency coherence and the
shortest dwell alone, in a warm loop with the coherence alone, whatever the lock detector says) must fail
logic_failures (4 of the 22 cases failed on a patched copy, 2026-12-20); logic_warm_after_hold_max (the
warm standby's timer never expires, so a standby past HOLD_MAX still wakes warm) must fail logic_failures
(the case standby_past_hold_max_wakes_cold fails on a patched copy); logic_ref_lost_in_hold (the warm
standby stays in HOLD when the reference comes back after a loss) must fail logic_failures (the case
reference_lost_in_hold_wakes_cold fails on a patched copy, by-hand run of 2026-12-22); logic_cal_sign_swapped
(the warm wake calibration's successive approximation reads the sign the wrong way round) must fail
logic_failures (the case calibration_learns_the_code and the three others that calibrate fail on a patched
copy, by-hand run fault3 of 2026-12-22: 4 failures of 32 cases); bias_cp_mirror_double (the run
part of the bias block's mirror to the pump with 4 units instead of 2) must fail pump_current;
pfd_fb_evaluate_narrow (the PFD's fb-side evaluate NMOS at 0.42 µm) must fail static_phase_error_mismatch;
in signoff/dilaro_cp.toml layout_cp_open_gate must fail LVS. CI caught all seven (the five before the warm
standby's two and logic_cal_sign_swapped's run of 5352adf), and the pump's.

The loop bench's run, at each corner: the logic brings up the bias (8 cycles), enables the pump under
preset (4 cycles), releases the divider on a reference edge one cycle before it releases the preset into
the acquisition gear at 203 ns, in the band that the logic's search rule picks from the oscillator's own
runs at the measured preset voltage (tt 12, slow 9, fast 15 with the oscillator's PMOS pair at 60 um and
the band step at about 0.75 %); the loop starts from the phase the design sets: fb − ref = +59 / +84 / −91 ps
at the first reference edge after the release (tt / slow / fast). The gear changes at 1.061 µs at every
corner (MIN_DWELL's 65 cycles from the release; the phase had stayed in the lock detector's window for
SETTLE's 38 before that), the reference steps 100 ps at 1.6 µs and the run ends at 1.865 µs (by-hand runs
build/runs/ver/klu-C of 2026-12-25; the step was at 1.7 µs until CI of 09970d7 did not end within its time,
docs/notes/loop-decks-ci-time.md). All three settle within the corrected rule's bounds (the line +0.258 /
+0.029 / −0.039 ps over the lock window at slow / tt / fast), the output at N fref within 1 ppm. The control
line stayed inside the pump's matched window throughout at every corner. The bench's second deck, the
standby and wake, runs beside it (see Standby), and the block runs for the model beside both. The
transients use ngspice's KLU solver: 26 % less CPU a simulated ns than Sparse 1.3, every deck of the three
corners ran through, and at slow Sparse gave the same figures to a few parts in ten thousand; KLU had
aborted at tt with the dwell on the circuit of 2026-12-20 (docs/notes/loop-klu-cosh-abort.md), so a
change of the top is checked with `--solver sparse` beside it.

