# Dilaro

Dilaro is a 4 GHz integer-N clock IP for the transmit lanes of a serial-link chip, designed at
transistor level on SKY130 (sky130A, 1.8 V ±5 %, −40 to 105 °C). It is a charge-pump PLL with a
complementary cross-coupled LC oscillator, a 4-bit MIM band bank and adaptive bandwidth: the loop
acquires in a wide gear (16× pump current, zero resistor /4, 6–9 MHz) and drops to the narrow tracking
gear (about 2 MHz) once a lock detector that measures phase (dilaro_lockdet: the PFD's outputs read
against a short delay) has seen the phase error inside its window for SETTLE reference-cycle pairs in a
row, so that a lane that powers down between bursts relocks fast; a register bit holds the narrow gear
as a fallback. Reference 156.25 MHz; a pulse-swallow divider (CML 4/5 prescaler, TSPC program counter 6,
swallow count 1 or 2) divides by 25 or 26, giving 3.90625 or 4.0625 GHz; it is held in reset until just
before the preset's release and released on a reference edge (dilaro_divsync), so the loop starts from
a phase the design sets. The calibration logic (start-up sequencer, binary band search with an
out-of-band flag, lock detect, gear rule, loss of lock, acquisition time-out, a warm and a cold standby,
registers) is synthesisable SystemVerilog on sky130_fd_sc_hd. In the warm standby the filter keeps its
locked voltage, the oscillator is parked and stopped and the divider held, at 0.8 mW at the fast corner;
the wake restarts the oscillator, releases the divider on a reference edge and goes straight into the
tracking gear (see Standby).

```
 ref 156.25M ──┬──────────────► PFD ──up/dn──► CP (+15 acq legs) ──► LPF (R | R/4) ──vc3──► VCO ◄── coil (pi, Q 10)
               │                 ▲  │              ▲    ▲            ▲    ▲                   │ band[3:0]
               │                 │  └─► lock detector ─► pd_ok       │acq │preset             ▼
               │                 │ fb              │acq │en_cp                                │
               │            counters (TSPC) ◄── mc/out ── 4/5 prescaler (CML) ◄───────────────┤
               │            P=6, S=1|2 (sel26)  ▲ drst         ▲ prst                          └──► CML buffer ──► outp/outn
               ├─► divsync (TSPC on ref) ───────┴──────────────┘ ◄── div_rst
               ├─► inv ─► div2 (TSPC) ─► clk_logic 78.125M (on ref's falling edges) ─┐
 fb ───────────┴─► div2 (TSPC) ─► fb_cnt ~78M ───────────────────────────────────────┴─► dilaro_ctrl (SystemVerilog)
 beta-multiplier bias ──► ib_cp, ib_cml, ib_buf, vpreset                          pd_ok ─►  band acq preset sel26 en_core en_cp en_bias div_rst
```

Blocks, one subcircuit a file in `circuits/` (each file's header gives its topology and the reasons
for its sizes); the top `circuits/dilaro_pll.sp`; the logic in `rtl/` (`docs/blocks.md`: ports,
modules, registers); benches in `benches/`; the Python package `dilaro/` (ngspice runs, block runs
for the model, the sampled loop model, measurements, the netlist reading, oscillator tuning, the band
search rule); the pump's layout script in `layout/`; design failures in `docs/notes/`.

## Results

Figures from CI's signoff run on a clean clone of commit 2b5d503 (see Sign-off; build/signoff/dilaro/spec/
BENCH/CORNER there), which the by-hand runs of 2026-12-20 named below gave before it (their folders are
under build/runs/). The pump is drawn (see Layout): every transistor figure of the loop, model, logic,
match and pump benches simulates its extraction (capacitance only; signoff's extraction of
layout/dilaro_cp.tcl with the parallel fingers joined) with the other blocks' schematics (junction areas
and estimated wire loads), and is marked **extracted**; **model** figures are the sampled loop model fed
with block runs that the same bench made at that corner on the same netlists; the jitter is an estimate
(see Noise); the flow's figures are the routed logic's. By hand: the loop bench's two decks
`python3 benches/loop.py --corner C --decks-at-once 2` (build/runs/W4-C for the first deck, W3-C for the
standby deck before the relock's sign was mended, remeasured on CI's waves), the model bench
`python3 benches/model.py --corner C` (build/runs/M1-C, before the wake block run's last two mends), the
logic and flow benches (the logic's branch, 22 cases; the flow's slack as below). The datasheet,
`docs/datasheet.md`, is generated from a whole signoff run's values.csv and bench logs by
`dilaro/datasheet.py` (`make datasheet`); the copy committed is of that CI run.
Read at the slow corner, as the specification asks, with tt and fast beside it:

| row (limit) | slow | tt / fast | from | bench | state |
|---|---|---|---|---|---|
| range_low: fmin ≤ 3.89 GHz | 3.523 GHz | 3.623 / 3.687 GHz | schematic (oscillator block runs: every band's ends, whole tables in the bands the search reaches) | `benches/model.py` | met |
| range_high: fmax ≥ 4.08 GHz | 4.287 GHz | 4.359 / 4.367 GHz | schematic (same runs) | `benches/model.py` | met |
| band_overlap ≥ 25 % of a step | 201 % | 353 / 482 % | schematic (same runs) | `benches/model.py` | met |
| track_bandwidth 1.4–2.6 MHz | 2.30 MHz (N = 26) | 1.91 / 1.82 MHz | model, with the extracted pump's block runs | `benches/model.py` | met |
| track_peaking ≤ 2.5 dB | 0.79 dB | 1.10 / 1.49 dB | model | `benches/model.py` | met |
| acq_peaking ≤ 2.5 dB | 0.82 dB | 1.17 / 1.64 dB | model | `benches/model.py` | met |
| acq_bandwidth 5.6–10.4 MHz (stretch) | 9.50 MHz | 7.51 / 6.89 MHz | model | `benches/model.py` | met (stretch) |
| lock_time ≤ 2 µs and lock_time_1us ≤ 1 µs (±1 % start, N = 25 and 26) | 0.963 µs | 0.861 / 0.848 µs | model, through the logic's lock and gear rule (SETTLE 38, MIN_DWELL 65, the lock detector's measured window) | `benches/model.py` | met (was 1.12 µs) |
| jitter ≤ 4 ps rms, 100 kHz–20 MHz (stretch ≤ 3) | 0.326 ps | 0.369 / 0.295 ps | model: an estimate from the blocks' .noise (pump extracted) and the oscillator's ISF and device noise (schematic), per noise source (see Noise) | `benches/model.py` | met (stretch met) |
| relock_warm ≤ 0.3 µs; relock_standby ≤ 0.6 µs (stretch) | 1.04 µs | none / none (N = 26 did not relock within the model's run; N = 25: 0.256 / 0.950 µs) | model: the warm relock (a 10 µs standby that keeps the filter, the wake straight into the tracking gear) with the warm standby's block runs (see Standby); the cold relock (cold_relock_time_us) 2.21 / 1.29 / 1.17 µs | `benches/model.py` | pending (the residual phase at the wake) |
| fallback_lock_time ≤ 2 µs (stretch) | 4.09 µs | 2.60 / 1.65 µs | model: the lock_time start with hold_narrow | `benches/model.py` | stretch, unmet |
| relock_warm_transistors: loop.relock_time_us ≤ 0.3 µs | not relocked within the run (first error +230 ps) | 0.195 µs / none (within 10 ps from 0.611 µs, held 208 ns of the 300 needed) | extracted, whole loop, the standby deck (see Standby) | `benches/loop.py` | pending (tt met) |
| standby_power ≤ 1 mW at fast | 0.613 mW | 0.632 / 0.792 mW | extracted, whole loop, the standby deck: the mean supply power over the settled warm standby | `benches/loop.py` | met |
| lock_tt: locked = 1 | | 1 (tt) | extracted, whole loop | `benches/loop.py` | met |
| lock_corners: locked = 1 at every corner | 1 | 1 / 1 | extracted, whole loop, by the corrected rule (R4): the errors' line moves +0.87 / +0.13 / −0.27 ps over the 243 ns before the step at 2 µs (slow / tt / fast; bound 1 ps), spread 0.08 / 0.17 / 0.28 ps (bound 0.8) | `benches/loop.py` | met |
| gear_kick ≤ 15 ps | 0.69 ps (gear step −0.60 ps) | 2.50 / 9.13 ps | extracted, whole loop | `benches/loop.py` | met |
| static_phase_error ≤ 25 ps | 3.43 ps | 5.10 / 4.29 ps | extracted, whole loop | `benches/loop.py` | met |
| ref_spur ≤ −40 dBc | −85.4 dBc (fref/2: −116.5) | −83.0 / −84.0 dBc (fref/2: −99.4 / −103.9) | extracted, whole loop, the gain at the lock point | `benches/loop.py` | met |
| power ≤ 40 mW at fast | 15.1 mW | 17.2 / 20.0 mW | extracted, whole loop (analog blocks, the kit cells on the logic's pins) | `benches/loop.py` | met |
| model_agreement ≤ 20 % | 13.5 % | 3.8 / 3.2 % | model against the extracted loop, 100 ps phase step in the tracking gear | `benches/loop.py` | met |
| static_phase_error_mismatch ≤ 25 ps (5 samples, tt) | | worst 22.7 ps (19.9, 8.6, 0.5, 22.7, 12.7) | extracted, the kit's mismatch, fixed seeds (the bias block's new devices moved every later instance's draw: 17.1 ps worst before) | `benches/match.py` | met |
| logic_failures = 0, logic_cases ≥ 7 | | 0 failures of 22 cases | logic (cocotb) closed around the model, block runs at tt | `benches/logic.py` | met |
| setup_slack_slow / hold_slack_slow ≥ 0 ns | 1.530 / 0.274 ns | | routed logic (OpenROAD, sky130_fd_sc_hd ss 1.60 V 100 °C, OpenRCX, 5 % derate) | `benches/flow.py` | met |
| setup_slack_fast / hold_slack_fast ≥ 0 ns | | 4.022 / 0.096 ns (fast) | routed logic (ff 1.95 V −40 °C) | `benches/flow.py` | met |
| route_violations = 0; logic_gate_level: gl_failures = 0 | | 0; 0 failures of 22 cases on the routed netlist | the router's final count; the logic bench's cases with the kit's functional cell models | `benches/flow.py` | met |
| pump_current 80–120 µA (the implementation's own row) | 96.0 µA | 96.2 / 98.3 µA | extracted pump with the bias block, DC (benches/blocks/pump_bias.sp, `signoff sim signoff/dilaro.toml pump --corner C`) | pump deck | met |

Power by block (the model bench's block runs, pump extracted; the oscillator's core from its tuning run at
N = 25's lock point, schematic), tt / fast: bias 0.68 / 0.72 mW, PFD 0.18 / 0.19 mW, pump 3.98 / 4.28 mW,
filter 0.00 mW, oscillator core 5.32 / 7.11 mW; the whole loop's 17.2 / 20.0 mW (loop bench) holds the rest
(the divider and its release, the lock detector, the CML buffer, the logic's pin cells).

Faults (tests/faults/, each planted by signoff in a copy): logic_inverted_search (the band search's sense
inverted) must fail logic_failures (16 of the 18 cases failed on a patched copy before the warm
standby's four cases); logic_locked_ignores_pd_ok (locked rises with the frequency coherence and the
shortest dwell alone, in a warm loop with the coherence alone, whatever the lock detector says) must fail
logic_failures (4 of the 22 cases failed on a patched copy, 2026-12-20); logic_warm_after_hold_max (the
warm standby's timer never expires, so a standby past HOLD_MAX still wakes warm) must fail logic_failures
(the case standby_past_hold_max_wakes_cold fails on a patched copy); bias_cp_mirror_double (the run
part of the bias block's mirror to the pump with 4 units instead of 2) must fail pump_current;
pfd_fb_evaluate_narrow (the PFD's fb-side evaluate NMOS at 0.42 µm) must fail static_phase_error_mismatch;
in signoff/dilaro_cp.toml layout_cp_open_gate must fail LVS. CI caught all five, and the pump's.

The loop bench's run, at each corner: the logic brings up the bias (8 cycles), enables the pump under
preset (4 cycles), releases the divider on a reference edge one cycle before it releases the preset into
the acquisition gear at 203 ns, in the band that the logic's search rule picks from the oscillator's own
runs at the measured preset voltage (tt 9, slow 7, fast 10); the loop starts from the phase the design
sets: fb − ref = −107 / +285 / −203 ps at the first reference edge after the release (tt / slow / fast;
with the parked oscillator its start differs from before: −66 / +143 / −31 ps). The gear changes at
1.061 µs at every corner (MIN_DWELL's 65 cycles from the release; the phase had stayed in the lock
detector's window for SETTLE's 38 before that), the reference steps 100 ps at 2 µs (1.65 µs before the
parked oscillator: its fast corner then still drifted 1.68 ps over the lock window, runs build/runs/W3-C)
and the run ends at 2.28 µs. All three settle within the corrected rule's bounds, the output at N fref
within 4 ppm (slow −3.6 ppm). The control line stayed inside the pump's matched window throughout at
every corner. The bench's second deck, the standby and wake, runs beside it (see Standby). The transient uses ngspice's default solver again: KLU aborted at tt twice
with the dwell (docs/notes/loop-klu-cosh-abort.md).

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
  is 4 counts at band 0 and 8 at band 15, inside the reach the slow corner's end bands have
  (docs/notes/logic-oob-tolerance-reach.md).

SETTLE was chosen with the model on the block runs of each corner (docs/notes/logic-gear-at-window-entry.md):
the tracking gear turns a residue at the gear change into an excursion about four times larger, so the
phase must be well settled when the gear drops, and at slow the acquisition gear's own tail (R/4 · C1,
213 ns) sets a floor near 0.95 µs. lock_time (model, worst of N = 25 and 26 and ±1 %) against SETTLE:
slow 37 → 1.152 µs, **38 → 0.963**, 39 → 0.976, 40 → 0.989 µs; tt 0.861 and fast 0.822 µs at 38. The
choice sits one cycle from a cliff at slow, with 37 ns of margin: the best this filter gives.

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

## What a run costs

The loop deck's profile (docs/notes/loop-profile.md, runs build/runs/prof-tt at tt, CPU time per simulated
ns between 80 and 140 ns from one pinned start, a machine shared at load 6-10): the deck as the bench
wrote it 2.86 CPU-s/ns; the 4 GHz part (oscillator, coil, prescaler, counters, buffer) at the 8 ps step it
needs is about 80 % of it (the divider removed: −54 %; the whole 4 GHz part removed with the step freed:
−82 %); the pump's extraction costs nothing resolved (its 581 capacitors add no equation); the logic's
co-simulation −25 % (the code models themselves 0.1 % of the samples); TMAX 16 ps +26 % and method=gear
+59 % (rejected steps); KLU −26 %, with fb − ref within 0.53 ps of the default solver's over 45 edges of
acquisition from the same start (the two differ only in where the oscillator's balanced start breaks,
which moves every later edge by a constant). Cuts taken: the probe run is gone (the divider's release:
−260 ns of 2240), the step at 2 µs (the gear changes at 1.06 µs with MIN_DWELL, and the tracking
gear's settling after it sets the step), every bench runs one ngspice at a time (signoff runs the
corners' benches side by side, a core each) but the loop bench, whose two decks run side by side where
.ci/run gives them the cores (DILARO_LOOP_DECKS=2 and three signoff jobs fewer on 8 cores), the model bench runs what each figure needs (whole
oscillator tables only in the bands the search reaches, the ISF at the worse N only: 53-61 % of its
former CPU at slow and tt, not the half aimed at; build/runs/mdlcut-{before,after}-C), and the fault
bias_cp_mirror_double is aimed at the pump bench's DC row (seconds) instead of the model bench's
bandwidth (three model benches). KLU was taken and then dropped again: with the dwell its transient
aborted at tt on a varactor's cosh overflow (docs/notes/loop-klu-cosh-abort.md), and on a quiet machine
it ran no faster than Sparse 1.3.

Measured on this machine, 2026-12-20, with the warm standby (8 cores, nothing else running): **CI on a
clean clone** of commit daef65e took **2184 s** (36 minutes) from start to end and **170 CPU-minutes** in
all (user + system, as .ci/run prints it): its loop benches 1279 / 1221 / 1366 s at tt / slow / fast (block
runs 53-74 s, then the two decks side by side: the first deck's 2.28 us in 1093-1112 s, the standby
deck's 2.5 us in about 1220 s, about 0.5 s a simulated ns), the model benches 562 / 441 / 487 s (the warm
standby's block runs add about 160-200 s a corner), the logic bench 159 s (22 cases), the flow 383 s,
the five faults 299 s together. signoff started the three model benches and the tt loop first and the
slow and fast loops as the model benches ended, 7-8 minutes later, which sets the wall time. The same
work in CI's run of commit 2b5d503, an hour later on the same machine, ran about 1.75 times slower
throughout (its transients 1960-2300 s for the same decks): 3720 s and 296 CPU-minutes, loop benches
2252 / 2463 / 2722 s, model benches 761 / 610 / 657 s, logic 227 s, flow 594 s, faults 308 s; every
figure equal to the first run's (values.csv identical). A third, of commit 31158f5 (the final tree
but for text), ran about 1.4 times slower: 2799 s and 238 CPU-minutes, loop benches 2057 / 1799 / 1699 s,
model 823 / 679 / 704 s, logic 202 s, flow 477 s, faults 244 s, values.csv identical again. So the issue's
aims (each loop bench under 30 minutes, CI under 45 minutes and under 200 CPU-minutes) held in the quiet
run and were missed in the two slower ones; the margin on CPU is about 15 % (signoff/pending: ci-cost). On 2 cores the loop bench's decks run one after the other (about
40 minutes a corner on the quiet machine) and the whole run's CPU would take about an hour and a half.
Before the warm standby (commit 6000e2f): 1718 s and 102 CPU-minutes. The previous submission's
clean-clone CI (commit 32ec76e) took 5929 s on its machine (transients at 2.2 s a simulated ns):
machines of one kind differ by three times and more, so the loop's 150-minute bound in
signoff/dilaro.toml stays.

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
  apart) across one cycle, in four transients of eight interleaved kicks, checked linear with a second
  copy at twice the kick (benches/blocks/vco_isf.sp; docs/notes/isf-kick-spacing.md), and its devices'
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

Before R1 (the same netlists, runs of 2026-12-19): 0.278 / 0.299 / 0.242 ps. Plot: `docs/phase_noise_tt.png`
(`make phase-noise CORNER=tt` from `make model CORNER=tt`; made from an earlier run, build/runs/val-model-tt, whose figures these equal). The
oscillator's ISF: Γ_rms 0.37-0.39, Γ_dc 0.07-0.11. The bias points are quasi-static (the tank nodes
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
  with a keep-alive share of the pump's bias (en_bias = 1, en_core = 0; circuits/dilaro_bias.sp). The wake
  (WAKE, 4 clk_logic cycles) starts the oscillator, releases the divider on a reference edge and the pump
  a cycle later, straight into the tracking gear; locked comes after WARM_SETTLE (8) cycles of the phase
  window. After HOLD_MAX x 256 cycles (52.4 us at reset) a warm standby goes on cold.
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

| figure | tt | slow | fast | from | state |
|---|---|---|---|---|---|
| relock_warm: model.relock_time_us <= 0.3 us (warm, 10 us standby, the worse of N = 25 / 26) | none: N = 25 0.256 us, N = 26 not within the model's run | 1.04 us (N = 25: 0.771) | none: N = 25 0.950 us, N = 26 not within the run | model, with the block runs above (CI's run of 2b5d503) | pending |
| relock_warm_transistors: loop.relock_time_us <= 0.3 us | 0.195 us | not relocked within the run | none: within 10 ps from 0.611 us, held 208 of the 300 ns needed | extracted, the loop bench's standby deck (CI's run) | pending (tt met) |
| standby_power: loop.standby_power_mw <= 1 mW at fast | 0.632 mW | 0.613 mW | 0.792 mW | extracted, the same deck, the mean over the settled standby | met |
| cold relock (the hold expired), cold_relock_time_us | 1.29 us | 2.21 us | 1.17 us | model | printed |
| fallback_lock_time <= 2 us (stretch) | 2.60 us | 4.09 us | 1.65 us | model: the lock_time start with hold_narrow | stretch, unmet |

The transistor standby deck (benches/loop.py's second deck, run beside the first): a quick first lock
(SETTLE 16, MIN_DWELL 0 written), the standby pin 0.8 us after the gear change, 250 ns of standby, the
wake and 0.75 us more. At tt: en_core falls 45 ns after the pin (the logic's synchroniser and sleep
flop), the tank stops 2.6 ns later; after the pin's fall en_core rises 45 ns later, the tank swings again
11 ns after that, the divider is released 41 ns after en_core, the first error is -37 ps, and the error is
within 10 ps of the first deck's settled static error (-5.10 ps) from 0.195 us after the pin's fall to the
run's end; locked rises 55 ns after that. At slow the first error is +230 ps and the loop is still 36 ps
off 0.75 us later; at fast the first error is -115 ps, and the error overshoots and comes within 10 ps only
0.61 us after the pin's fall. The standby's power is 0.63 / 0.61 / 0.79 mW (the bias core, the pump's
keep-alive, the oscillator's park divider, the reference's dividers and the PFD's reference side, the
logic's pin cells). Besides the residual phase, the pump's keep-alive costs the wake some ps: its up current
overshoots 8.5 % for about 100 ns after the wake (docs/notes/cp-keepalive-wake.md). The model's study of
the wake's gear (docs/notes/model-warm-wake-gear.md): straight into the tracking gear beats an acquisition
dwell at every corner. What would meet the relock rows: a phase memory (the tank's quadrant against the
reference and the divider's count carried through the standby); whole-cycle slips alone (the residual
folded into half a tank period) would bring tt and slow within 0.3 us in the model and leave fast at
0.31-0.90 us (with CI's residuals; 0.67-0.80 us with the by-hand runs').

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
the wake, the relock marked), all from CI's loop runs of commit 2b5d503 (build/signoff/dilaro/spec/loop/C
of that clean clone) by `python3 -m dilaro.plots` (as `make plots` does), and `docs/phase_noise_tt.png`
from its model run at tt; `docs/vco_tuning_tt.png` (the 16 bands at tt, the oscillator with its header
and park; `python3 -m dilaro.vco --corner tt --plot`, run build/runs/vcotune14-tt).

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`): CI runs
`signoff run signoff/dilaro.toml` whole (and any other configuration in `signoff/`). Its last line is
the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list (`signoff/pending`), which CI prints. The specification's limits are the locked
file `signoff/dilaro.limits.toml` (an equal copy of the shared lock), included from
`signoff/dilaro.toml`; the pump's own locked `signoff/dilaro_cp.limits.toml` is included from
`signoff/dilaro_cp.toml`.

## Running it

On a fresh machine of this kind (the tools of the image: ngspice 45, Icarus 13, Yosys, Magic, Netgen,
KLayout, signoff, the sky130A kit under PDK_ROOT), from the project's root:

1. The main job, the whole transistor loop at one corner with the drawn pump's extraction, its two
   decks side by side on two cores (about 22 minutes at tt on a quiet machine of this kind, up to 80 on
   a loaded or slower one; see What a run costs), printing its figures:

       python3 -m pip install numpy scipy control cocotb==2.1.0 pytest matplotlib pyyaml && make layout-cp extract-cp && make loop CORNER=tt

2. The tests (known-answer tests of the measurements, the netlist reading, the band search rule, the
   model, the block runs' parsing, the oscillator-table arithmetic and the logic bench's results file):

       make test

3. The logic's own checks: `make rtl-synth` (Yosys to sky130_fd_sc_hd, fails on any latch),
   `make rtl-tb` (the Icarus unit bench, 161 checks) and `make rtl-gl` (the same bench on the gate
   netlist); `make logic` (the cocotb bench closed around the model).

`bash .ci/run` is what CI runs: it installs the Python packages, builds the co-simulated logic from
source, draws the pump's layout from its script and builds its joined extraction (`make layout-cp
extract-cp`), runs the logic's synthesis and unit benches and the tests, then starts `signoff run` on
each configuration in `signoff/` at once, with the machine's cores shared between them and no more
(`signoff/dilaro.toml`, the whole IP, `-j nproc − 1`, and three fewer on 8 cores or more, where the loop
bench's two decks run side by side with DILARO_LOOP_DECKS=2; `signoff/dilaro_cp.toml`, the drawn pump,
`-j 1`; every other bench runs one simulator at a time), each with its own log and a progress line every
five minutes,
prints both logs, then its time and its total CPU time (user + system of every process it waited for).
A clean-clone run (git clone, a read-only copy of shared/ beside it, HOME an empty folder, CI=true,
`bash .ci/run`) of commit daef65e on 2026-12-20 (the warm standby built): exit 0 in 2184 s and 170
CPU-minutes; signoff/dilaro.toml **SIGNOFF OPEN** (27 of 29 spec items; the two that failed, relock_warm
and relock_warm_transistors, are on the pending list; faults 5 of 5 caught), signoff/dilaro_cp.toml
**SIGNOFF PASS**. Its standby deck's relock was timed to the static error's magnitude (+5 ps) instead of
its signed value (-5 ps), which the next commits mended (and the wake block run's en_cp, which had let the
first error's pump pulses into the entry's step). The run of commit 2b5d503 (3720 s and 296 CPU-minutes on the same machine
running about 1.75 times slower: see What a run costs): exit 0, signoff/dilaro.toml **SIGNOFF OPEN** (27
of 29 spec items; relock_warm and relock_warm_transistors fail and are on the pending list; faults 5 of
5 caught), signoff/dilaro_cp.toml **SIGNOFF PASS**, values.csv identical to the run of daef65e; the
standby deck's relock at tt 0.195 us. docs/datasheet.md and the plots are generated from it. The run of
commit 31158f5 (the tree as it stands but for the pending list's and this README's text and two notes'
run names): exit 0 in 2799 s and 238 CPU-minutes, the same verdicts (SIGNOFF OPEN, 27 of 29, faults 5 of
5; dilaro_cp SIGNOFF PASS), values.csv identical.
Before the warm standby: commit f1cc780, 1621 s and 102 CPU-minutes, SIGNOFF OPEN (26 of 29, the three
warm-standby rows), faults 4 of 4.
The runs the issue started from: of 2026-12-19 (commit 0de337a, 3155 s, both configurations SIGNOFF
PASS) and of 0c7f2d1 on another machine of this kind (8459 s, about 600 CPU-minutes).

Other targets: `make model CORNER=...` (block runs, the model's rows, relock, fallback, power by block
and the jitter estimate at one corner, about 8 minutes on one core of a quiet machine), `make flow` (the logic through the stock OpenROAD
flow and its cases on the routed netlist, about 10 minutes on one core), `make phase-noise CORNER=...` (the
phase-noise plot from a `make model` run), `make datasheet` (docs/datasheet.md from a whole `make signoff`
run, or `DATASHEET_RUN=folder`),
`make layout-cp extract-cp` (the pump's layout and its joined extraction, under a minute),
`python3 benches/cp.py --corner C` (the pump alone: its mismatch over 0.4-1.3 V, on the joined
extraction when run by hand; every bench run by hand takes signoff/dilaro.toml's cells, the pump's
extraction among them),
`make plots CORNER=...` (the lock transient, the model overlay, the Bode plot and the standby and wake from a `make loop` run),
`make divider CORNER=...` (the divider's input window and the oscillator + divider in the target and
end bands, about 15 minutes a corner), `make tuning CORNER=...` (the oscillator's tuning table),
`make loopcalc KV=...` (the first cut's continuous-time filter calculation), and
`python3 -m dilaro.model analyse --icp A --kv HZ_PER_V --n N --fref HZ --r OHM --c1 F --c2 F [--r3 OHM --c3 F]`
(the linear loop, continuous and sampled).
