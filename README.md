# Dilaro

Dilaro is a 4 GHz integer-N clock IP for the transmit lanes of a serial-link chip, designed at
transistor level on SKY130 (sky130A, 1.8 V ±5 %, −40 to 105 °C). It is a charge-pump PLL with a
complementary cross-coupled LC oscillator, a 4-bit MIM band bank and adaptive bandwidth: the loop
acquires in a wide gear (16× pump current, zero resistor /4, 6–9 MHz) and a gear timer gated by
a frequency-and-phase lock detect drops it to the narrow tracking gear (about 2 MHz), so that a lane
that powers down between bursts relocks fast; a register bit holds the narrow gear as a fallback.
Reference 156.25 MHz; a pulse-swallow divider (CML 4/5 prescaler, TSPC program counter 6, swallow
count 1 or 2) divides by 25 or 26, giving 3.90625 or 4.0625 GHz. The calibration logic (start-up
sequencer, binary band search with an out-of-band flag, lock detect, gear timer, loss of lock,
standby, registers) is synthesisable SystemVerilog on sky130_fd_sc_hd.

```
 ref 156.25M ──┬──────────────► PFD ──up/dn──► CP (+15 acq legs) ──► LPF (R | R/4) ──vc3──► VCO ◄── coil (pi, Q 10)
               │                 ▲                 ▲    ▲            ▲    ▲                   │ band[3:0]
               │                 │ fb              │acq │en_cp       │acq │preset             ▼
               │            counters (TSPC) ◄── mc/out ── 4/5 prescaler (CML) ◄───────────────┤
               │            P=6, S=1|2 (sel26)                                                 └──► CML buffer ──► outp/outn
               ├─► inv ─► div2 (TSPC) ─► clk_logic 78.125M (on ref's falling edges) ─┐
 fb ───────────┴─► div2 (TSPC) ─► fb_cnt ~78M ───────────────────────────────────────┴─► dilaro_ctrl (SystemVerilog)
 beta-multiplier bias ──► ib_cp, ib_cml, ib_buf, vpreset                                 band acq preset sel26 en_core en_cp
```

Blocks, one subcircuit a file in `circuits/` (each file's header gives its topology and the reasons
for its sizes); the top `circuits/dilaro_pll.sp`; the logic in `rtl/` (`docs/blocks.md`: ports,
modules, registers); benches in `benches/`; the Python package `dilaro/` (ngspice runs, block runs
for the model, the sampled loop model, measurements, the netlist reading, oscillator tuning, the band
search rule); the pump's layout script in `layout/`; design failures in `docs/notes/`.

## Results

Figures from the runs of 2026-12-19 named below. The pump is drawn (see Layout): every transistor
figure of the loop, model, logic and match benches simulates its extraction (capacitance only; signoff's
extraction of layout/dilaro_cp.tcl with the parallel fingers joined) together with the other blocks'
schematics (junction areas and estimated wire loads), and is marked **extracted**; **model** figures are
the sampled loop model fed with block runs that the same bench made at that corner on the same netlists;
the jitter is an estimate (see Noise); the flow's figures are the routed logic's. The runs are CI's
`signoff run signoff/dilaro.toml` on a clean clone of commit 0de337a (build/signoff/dilaro/spec/BENCH/CORNER
there: `benches/model.py`, `benches/loop.py`, `benches/logic.py`, `benches/match.py`, `benches/flow.py`),
whose loop bench took 41-44 minutes a corner, three side by side on 8 cores beside the other benches;
the by-hand runs named in the sections below gave the same figures. The datasheet, `docs/datasheet.md`, is generated from that run's values.csv and bench logs by
`dilaro/datasheet.py` (`make datasheet`; its template docs/datasheet.in.md): every row at every corner,
pins, registers, power by block, the pump's area and the plots.
Read at the slow corner, as the specification asks, with tt and fast beside it:

| row (limit) | slow | tt / fast | from | bench | state |
|---|---|---|---|---|---|
| range_low: fmin ≤ 3.89 GHz | 3.520 GHz | 3.622 / 3.687 GHz | schematic (oscillator block runs, 16 bands at 0.35-1.35 V) | `benches/model.py` | met |
| range_high: fmax ≥ 4.08 GHz | 4.287 GHz | 4.359 / 4.368 GHz | schematic (same runs) | `benches/model.py` | met |
| band_overlap ≥ 25 % of a step | 209 % | 357 / 478 % | schematic (same runs) | `benches/model.py` | met |
| track_bandwidth 1.4–2.6 MHz | 2.35 MHz (N = 26) | 2.18 / 1.81 MHz | model, with the extracted pump's block runs | `benches/model.py` | met |
| track_peaking ≤ 2.5 dB | 0.80 dB | 1.09 / 1.49 dB | model | `benches/model.py` | met |
| acq_peaking ≤ 2.5 dB | 0.83 dB | 1.16 / 1.65 dB | model | `benches/model.py` | met |
| acq_bandwidth 5.6–10.4 MHz (stretch) | 9.73 MHz | 8.61 / 6.85 MHz | model | `benches/model.py` | met (stretch) |
| lock_time ≤ 2 µs (±1 % start, N = 25 and 26) | 1.12 µs | 1.12 / 1.12 µs | model, through the logic's gear rule (GEAR_TIME 64) | `benches/model.py` | met |
| jitter ≤ 4 ps rms, 100 kHz–20 MHz (stretch ≤ 3) | 0.299 ps (N = 25) | 0.278 / 0.242 ps | model: an estimate from the blocks' .noise (pump extracted) and the oscillator's ISF and device noise (schematic), shaped by the tracking gear's loop (see Noise) | `benches/model.py` | met (stretch met) |
| relock_standby ≤ 0.6 µs (stretch) | 2.19 µs | 1.33 / 1.33 µs | model: the wake's 205 ns, then from the filter at vpreset in the kept band through the gear change (registers at reset) | `benches/model.py` | stretch, unmet |
| fallback_lock_time ≤ 2 µs (stretch) | 4.08 µs | 2.58 / 1.65 µs | model: the lock_time start with hold_narrow (tracking gear only) | `benches/model.py` | stretch, unmet |
| lock_tt: locked = 1 | | 1 (tt) | extracted, whole loop | `benches/loop.py` | met |
| lock_corners: locked = 1 at every corner | 1 | 1 / 1 | extracted, whole loop | `benches/loop.py` | met |
| gear_kick ≤ 15 ps | 0.77 ps (gear step −0.60 ps) | 3.09 / 7.18 ps | extracted, whole loop | `benches/loop.py` | met |
| static_phase_error ≤ 25 ps | 7.09 ps | 4.99 / 3.46 ps | extracted, whole loop | `benches/loop.py` | met |
| ref_spur ≤ −40 dBc | −85.3 dBc (fref/2: −114.7) | −83.2 / −84.6 dBc | extracted, whole loop, the gain at the lock point | `benches/loop.py` | met |
| power ≤ 40 mW at fast | 15.1 mW | 17.3 / 20.0 mW | extracted, whole loop (analog blocks and the kit cells on the logic's pins) | `benches/loop.py` | met |
| model_agreement ≤ 20 % | 13.2 % | 3.5 / 3.5 % | model against the extracted loop, 100 ps phase step in the tracking gear | `benches/loop.py` | met |
| static_phase_error_mismatch ≤ 25 ps (5 samples, tt) | | worst 17.1 ps (1.8 to 17.1) | extracted, the kit's mismatch, fixed seeds | `benches/match.py` | met |
| logic_failures = 0, logic_cases ≥ 7 | | 0 failures of 14 cases | logic (cocotb) closed around the model, block runs at tt | `benches/logic.py` | met |
| setup_slack_slow / hold_slack_slow ≥ 0 ns | 0.510 / 0.366 ns | | routed logic (OpenROAD, sky130_fd_sc_hd ss 1.60 V 100 °C, OpenRCX, 5 % derate) | `benches/flow.py` | met |
| setup_slack_fast / hold_slack_fast ≥ 0 ns | | 4.109 / 0.145 ns (fast) | routed logic (ff 1.95 V −40 °C, OpenRCX, 5 % derate) | `benches/flow.py` | met |
| route_violations = 0 | | 0 | the detailed router's final count | `benches/flow.py` | met |

The whole loop, schematic pump against the drawn one (the schematic column is the runs of the issue
before, build/runs/lead-loop5-C, which CI reproduced on commit 5451d87; the drawn pump's drivers are
also larger than that schematic's, see Layout):

| loop figure | schematic pump tt / slow / fast | extracted pump tt / slow / fast |
|---|---|---|
| locked | 1 / 1 / 1 | 1 / 1 / 1 |
| gear kick (gear step) | 4.49 (4.35) / 1.00 (−0.98) / 2.58 (2.44) ps | 3.09 (2.97) / 0.77 (−0.60) / 7.18 (7.01) ps |
| static phase error | 10.1 / 15.6 / 14.1 ps | 4.99 / 7.09 / 3.46 ps |
| reference spur | −88.7 / −89.6 / −88.1 dBc | −83.2 / −85.3 / −84.6 dBc |
| power | 16.8 / 14.7 / 19.5 mW | 17.3 / 15.1 / 20.0 mW |
| model error | 5.8 / 14.9 / 4.1 % | 3.5 / 13.2 / 3.5 % |
| loop bench's time | 46-50 minutes | 41-48 minutes in CI's runs of 1e57bb8 and 0de337a (94-100 in an earlier run beside the other benches) |

Power by block at the fast corner (the model bench's block runs: bias, PFD, pump and filter each on its
own supply in locked-like operation, benches/blocks/cp_power.sp, pump extracted; the oscillator's core
from its tuning run at N = 25's lock point, schematic): bias 0.72 mW, PFD 0.19 mW, pump 4.29 mW, filter
0.00 mW, oscillator core 7.14 mW; the whole loop's 20.0 mW (loop bench) holds the rest, the divider, the
CML buffer and the logic's pin cells, which have no block run of their own (tt: 0.68 / 0.18 / 4.00 /
0.00 / 5.33 mW of 17.3).

The match bench (`benches/match.py`, five fixed-seed samples at tt, the kit's mismatch from signoff's
header) runs the model's PFD + pump + filter deck with the reference and a delayed copy of it: the
tracking gear's zero-charge offset is −10.1, +1.8, −17.1, −2.9 and −11.0 ps (charge gain 0.118-0.150
fC/ps), against −1.4 ps without mismatch. Faults (tests/faults/, each planted by signoff in a copy):
logic_inverted_search (the band search's sense inverted) must fail logic_failures;
bias_cp_mirror_double (the bias block's mirror to the pump with 4 units instead of 2: the pump at twice
its current) must fail track_bandwidth (4.98 MHz at slow in `signoff sim` on the patched copy);
pfd_fb_evaluate_narrow (the PFD's fb-side evaluate NMOS at 0.42 µm instead of 2) must fail
static_phase_error_mismatch (52.8 ps nominal on a patched copy of the drawing before the bank's stage B
change); and, in signoff/dilaro_cp.toml,
layout_cp_open_gate must fail LVS. The pump's former schematic fault (its base leg doubled) was replaced
by the bias block's, since the benches no longer simulate the pump's schematic.

The loop bench's run, at each corner: the logic (rtl/dilaro_ctrl.sv under Icarus in ngspice, every pin
through kit cells) brings up the bias (8 cycles), enables the pump under preset (4 cycles) and releases
the preset into the acquisition gear at about 200 ns, in the band that the logic's search rule picks from
the oscillator's own runs at the measured preset voltage (tt 9, slow 7, fast 10); a probe run to the
release sets the reference's phase there so that every corner starts from fb − ref = +0.8 ns
(docs/notes/loop-release-phase.md). The control line stayed inside the pump's matched window throughout
at every corner (0 ns past 0.35 V .. vdd − 0.35 V), and the 10 errors before the gear change spanned
0.13 / 0.44 / 0.16 ps (tt / slow / fast). Lock detect fires 3 windows after the release and the gear
changes GEAR_TIME = 64 cycles later (at 1.33 µs); the reference steps 100 ps at 1.7 µs and the run
ends at 1.98 µs. With the drawn pump the gear step grew at fast (7.0 ps against 2.4) as the PFD + pump
+ filter bench's gap between the gears did (5.3 ps at fast, 3.0 at tt, 0.8 at slow: signoff/pending,
pump-gear-gap), and the static error fell at every corner (the drawn drivers are faster than the
schematic's were).

Two repairs made the tt corner lock and brought the slow corner's static error inside its limit (the
runs before them, build/runs/lead-loop3-C, are void for these rows): the loop deck had carried
ngspice's `bypass=1`, which froze the devices on the slow C1 node and lost charge there, a leak of
about 1 µA that existed only in the simulator and that the 100 µA tracking gear had to cancel with
tens of ps (docs/notes/loop-bypass-charge.md); and the divider drove fb with one small inverter, whose
~145 ps edge the PFD read 20-35 ps late (docs/notes/div-fb-edge.md), now a tapered pair. GEAR_TIME
went from 48 to 64 cycles so that the slow corner's acquisition has settled at the change (model
residue 2.1 ps against 6.5, docs/notes/logic-gear-time-slow.md).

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
  copy at twice the kick (benches/blocks/vco_isf.sp; docs/notes/isf-kick-spacing.md),
  and its devices' noise current into each tank node from `.noise` at 16 bias points of the cycle
  (benches/blocks/vco_noise.sp), combined in the form of "A general theory of phase noise in electrical
  oscillators" (Hajimiri and Lee: Γ_eff = Γ α, white noise with Γ_eff rms, low-frequency noise with
  Γ_eff dc), then through 1/(1+G).
The loop is dilaro.model's continuous-time open loop in the tracking gear (the band ends at 20 MHz, an
eighth of fref). Runs: `python3 benches/model.py --corner C --parallel 2` (build/runs/model2-{tt,slow,fast},
2026-12-19, commit 0de337a's netlists; the same command with --parallel 4, build/runs/model4-tt, gave
the same figures):

| corner (worse N) | total, 100 kHz–20 MHz | pump | filter | oscillator | bias | reference | free-running L(1 MHz) | in-band floor (200 kHz) |
|---|---|---|---|---|---|---|---|---|
| tt (25) | 0.278 ps | 0.142 | 0.111 | 0.211 | 0.016 | 0.003 ps | −110.1 dBc/Hz | −110.5 dBc/Hz |
| slow (25) | 0.299 ps | 0.194 | 0.128 | 0.187 | 0.021 | 0.004 ps | −110.9 dBc/Hz | −109.4 dBc/Hz |
| fast (25) | 0.242 ps | 0.111 | 0.096 | 0.192 | 0.013 | 0.002 ps | −110.8 dBc/Hz | −112.2 dBc/Hz |

Plot: `docs/phase_noise_tt.png` (`make phase-noise CORNER=tt` from `make model CORNER=tt`). The
oscillator's ISF: Γ_rms 0.37-0.39, Γ_dc 0.07-0.11. Its 1 MHz figure is set by low-frequency noise
common to both tank nodes (most likely the tail mirror's reference, mirrored 30 times with no filter on
its gate), up-converted through Γ_dc. A DC check on a scratch copy of the tuning bench (not committed; 0.1 mA into ta, band 9 at
0.9 V: 1.51 MHz of frequency shift) against Γ_dc I / (2π q_max) from the ISF (about 1.4 MHz with
band 9's Γ_dc of 0.108 at 0.864 V) agrees within about 10 %; with the kicks 8 periods apart the ISF
had given 1.9 MHz (docs/notes/isf-kick-spacing.md). The bias points are
quasi-static (the tank nodes held), and the divider's own edge noise (prescaler, counters) is not in
the estimate; the PFD's edges, which the reference path counts, give a fiftieth of the pump's jitter.

## The logic, placed and routed

`make flow` (`benches/flow.py`, the flow bench of signoff) runs the kit's stock OpenROAD flow
($FLOW_HOME, platform sky130hd, read only) on dilaro_ctrl with the project's flow/config.mk and
flow/constraint.sdc: clk_logic 12.8 ns, fb_cnt 9.5 ns (the oscillator's top, 4.368 GHz at fast, over 25
and 2 is 11.45 ns), the Gray counter's crossing and the synchronisers' inputs bounded by max delay with
their hold checks false, port budgets and drivers, 5 % derate; CORNERS = slow fast on the kit's nearest
Liberty (ss 1.60 V 100 °C, ff 1.95 V −40 °C: the kit has no 1.71 V / 105 °C view). The figures are read
from the routed database, one corner a process, with OpenRCX's parasitics: setup / hold slack 0.510 /
0.366 ns at slow and 4.109 / 0.145 ns at fast, 0 route violations, 1,246 cells (fill, tap and decap not
counted), 12,806 µm² at 49 % utilisation; the logic bench's 14 cases ran on the routed netlist with the
kit's functional cell models: 14 passed (gl_cases, gl_failures 0). Run build/flow (2026-12-19, 7.6
minutes on two cores).

## Standby and the fallback

The model (`benches/model.py`, step 4) measures the relock from standby as the logic runs it: the wake
takes 16 clk_logic edges (204.8 ns) to the preset's release; through standby and those waits the preset
holds the filter's C1 and C2 at the bias block's preset voltage (C3 follows), so the loop restarts from
vpreset in the kept band (0.1-1.0 % off frequency), at any fb phase, in the acquisition gear. Relock
to within 10 ps through the gear change: 1.33 / 2.19 / 1.33 µs at tt / slow / fast with the registers
at reset (the stretch aim of 0.6 µs is not met: the wake, lock detect's three windows and GEAR_TIME's
64 cycles already sum to 1.33 µs; at slow a start's lock detect needed more windows). With hold_narrow
set the lock_time start locks in 2.58 / 4.08 / 1.65 µs (stretch aim 2 µs, unmet at tt and slow).

`make standby-demo` (benches/standby.py) runs the standby-wake sequence once on the whole transistor
loop at tt with the drawn pump's extraction (run build/runs/standby-tt of 2026-12-19, 3.4 µs of transient
in 66 minutes on one thread): the loop bench's deck with the standby pin driven by the Icarus top, GEAR_TIME
64 (its reset value, written), no phase jump or step. The first lock: release at 203 ns, locked at 510 ns,
gear change at 1329 ns. The pin rises at 1374 ns (as the logic saw it); en_core and en_cp fall at 1419 ns
and the tank (1.17 V of swing) stops at 1421 ns; the pin falls at 1476 ns (the wake); en_core rises at
1521 ns, the tank runs again from 1534 ns, en_cp rises at 1624 ns and the preset lets go at 1675 ns into
the acquisition gear, with fb − ref = +2294 ps there; locked at 1982 ns, gear change at 2801 ns, and the
error within 10 ps of its settled −5.4 ps from then on: **relock 1.325 µs** from the pin's fall
(extracted). The model's twin (relock_run with the same band, GEAR_TIME and the measured fb phase)
gives 1.331 µs, the same lock and gear instants to the clk_logic edge, and a release error of +2255 ps.
Where they differ: the filter the wake releases sat at 0.962 V, 78 mV above vpreset, against exactly
vpreset in the model: during the wake's pump wait (51 ns) the pump runs in the tracking gear under the
preset with fb 2.3 ns late, and the preset switch does not hold the line stiffly against it (at the
first start the same wait moved it 11 mV); and the settled error, −5.4 ps against the model's −1.4 ps
(the tracking gear's static error, which the loop bench measures as 5.0 ps at tt). A run with GEAR_TIME
16 (build/runs/standby-tt-g16, 2.6 µs) went through the same sequence but had not settled at its end:
with a short dwell the tracking gear must finish what acquisition left, as the model also shows
(relock_time_gear16_us).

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
phase in both gears, continuous and sampled, with tt's block runs), all from the loop runs above
(build/signoff/dilaro/spec/loop/C) by `python3 -m dilaro.plots` (as `make plots` does); `docs/vco_tuning_tt.png` (the 16 bands at tt, the first cut's oscillator, unchanged).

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

1. The main job, the whole transistor loop at one corner with the drawn pump's extraction (about 46
   minutes at tt beside two others and the other benches), printing its figures:

       python3 -m pip install numpy scipy control cocotb==2.1.0 pytest matplotlib pyyaml && make layout-cp extract-cp && make loop CORNER=tt

2. The tests (known-answer tests of the measurements, the netlist reading, the band search rule, the
   model, the block runs' parsing, the oscillator-table arithmetic and the logic bench's results file):

       make test

3. The logic's own checks: `make rtl-synth` (Yosys to sky130_fd_sc_hd, fails on any latch),
   `make rtl-tb` (the Icarus unit bench, 81 checks) and `make rtl-gl` (the same bench on the gate
   netlist); `make logic` (the cocotb bench closed around the model).

`bash .ci/run` is what CI runs: it installs the Python packages, builds the co-simulated logic from
source, draws the pump's layout from its script and builds its joined extraction (`make layout-cp
extract-cp`), runs the logic's synthesis and unit benches and the tests, then starts `signoff run` on
each configuration in `signoff/` at once (`signoff/dilaro.toml`, the whole IP, and
`signoff/dilaro_cp.toml`, the drawn pump), each with its own log and a progress line every five minutes,
and prints both logs. On a clean clone with an empty HOME on 2026-12-19 (commit 0de337a; the commit
after it changes only this README, the pending list's text and docs/datasheet.md, generated from this
run) it took 3155 s (53 minutes) on 8 cores, over its aim of 30 minutes (signoff/pending:
loop-run-time): `signoff/dilaro.toml` ended **SIGNOFF PASS** (23 of 23 spec items, the three faults
caught; the stretch rows printed: acq_bandwidth and jitter_stretch met, relock_standby and
fallback_lock_time missed) and `signoff/dilaro_cp.toml` **SIGNOFF PASS** (DRC, LVS, extraction,
cp_mismatch 0.31 / 0.48 / 0.27 % at tt / slow / fast, the layout fault caught). The loop benches took
2638 / 2481 / 2665 s, the model benches 608-646 s, the flow bench 666 s. The run before it (commit
1e57bb8, the ISF's kicks 8 periods apart) took 3411 s with the same verdicts; the one before that
stopped at the pump's mismatch bench, whose DC sweeps ran past their own ten-minute guard under the load
(docs/notes/ci-cp-bench-timeout.md).

Other targets: `make model CORNER=...` (block runs, the model's rows, relock, fallback, power by block
and the jitter estimate at one corner, 4-7 minutes), `make flow` (the logic through the stock OpenROAD
flow and its cases on the routed netlist, 8 minutes on two cores), `make phase-noise CORNER=...` (the
phase-noise plot from a `make model` run), `make standby-demo` (the standby-wake sequence on the whole
transistor loop at tt, about 90 minutes), `make datasheet` (docs/datasheet.md from a whole `make signoff`
run, or `DATASHEET_RUN=folder`),
`make layout-cp extract-cp` (the pump's layout and its joined extraction, under a minute),
`python3 benches/cp.py --corner C` (the pump alone: its mismatch over 0.4-1.3 V, on the joined
extraction when run by hand; every bench run by hand takes signoff/dilaro.toml's cells, the pump's
extraction among them),
`make plots CORNER=...` (the lock transient, the model overlay and the Bode plot from a `make loop` run),
`make divider CORNER=...` (the divider's input window and the oscillator + divider in the target and
end bands, about 15 minutes a corner), `make tuning CORNER=...` (the oscillator's tuning table),
`make loopcalc KV=...` (the first cut's continuous-time filter calculation), and
`python3 -m dilaro.model analyse --icp A --kv HZ_PER_V --n N --fref HZ --r OHM --c1 F --c2 F [--r3 OHM --c3 F]`
(the linear loop, continuous and sampled).
