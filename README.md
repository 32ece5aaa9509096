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

Figures from the runs of 2026-12-19 named in each row (every transistor figure is from the schematic,
with junction areas and estimated wire loads; nothing in this table is extracted yet: the pump is drawn
(see Layout) but the loop still simulates its schematic; every
model figure is the sampled loop model fed with block runs that the same bench made at that corner).
The model bench is `python3 benches/model.py --corner C` (runs build/runs/lead-model5-C); the loop
bench is `python3 benches/loop.py --corner C` (runs build/runs/lead-loop5-C, 46-50 minutes each, three
side by side on 8 cores); CI's own runs of both, under signoff, are the figures that gate.

| row (limit) | tt | slow / fast | from | bench | state |
|---|---|---|---|---|---|
| range_low: fmin ≤ 3.89 GHz | 3.622 GHz | 3.520 / 3.687 GHz | schematic (oscillator block runs, 16 bands at 0.35-1.35 V) | `benches/model.py` | met |
| range_high: fmax ≥ 4.08 GHz | 4.359 GHz | 4.287 / 4.368 GHz | schematic (same runs) | `benches/model.py` | met |
| band_overlap ≥ 25 % of a step | 357 % | 209 / 478 % | schematic (same runs) | `benches/model.py` | met |
| track_bandwidth 1.4–2.6 MHz | 1.84 MHz (N = 25; 2.06 at N = 26) | 2.40 / 1.64 MHz | model (sampled), this corner's block runs | `benches/model.py` | met |
| track_peaking ≤ 2.5 dB | 1.13 dB | 0.79 / 1.61 dB | model (sampled) | `benches/model.py` | met |
| acq_peaking ≤ 2.5 dB | 1.25 dB | 0.86 / 1.83 dB | model (sampled) | `benches/model.py` | met |
| acq_bandwidth 5.6–10.4 MHz (stretch) | 6.88 MHz | 9.23 / 5.97 MHz | model (sampled) | `benches/model.py` | met (stretch) |
| lock_time ≤ 2 µs (±1 % start, N = 25 and 26) | 1.12 µs | 1.12 / 1.12 µs | model, through the logic's gear rule (GEAR_TIME 64) | `benches/model.py` | met |
| jitter ≤ 4 ps rms (stretch ≤ 3) | not built | | model (.noise + ISF estimate) | | pending (a later issue) |
| relock_standby ≤ 0.6 µs, fallback_lock_time ≤ 2 µs (stretch) | not built | | model | | stretch, not measured |
| lock_tt: locked = 1 | 1 | | schematic, whole loop | `benches/loop.py` | met |
| lock_corners: locked = 1 at every corner | 1 | 1 / 1 | schematic, whole loop | `benches/loop.py` | met |
| gear_kick ≤ 15 ps | 4.49 ps (gear step 4.35 ps) | 1.00 / 2.58 ps (steps −0.98 / 2.44 ps) | schematic, whole loop | `benches/loop.py` | met |
| static_phase_error ≤ 25 ps | 10.1 ps | 15.6 / 14.1 ps | schematic, whole loop | `benches/loop.py` | met |
| ref_spur ≤ −40 dBc | −88.7 dBc (fref/2: −108.6) | −89.6 / −88.1 dBc (fref/2: −111.7 / −90.6) | schematic, whole loop, the gain at the lock point | `benches/loop.py` | met |
| power ≤ 40 mW at fast | 16.8 mW | 14.7 / 19.5 mW | schematic, whole loop (analog blocks and the kit cells on the logic's pins) | `benches/loop.py` | met |
| model_agreement ≤ 20 % | 5.8 % | 14.9 / 4.1 % | model against schematic, 100 ps phase step in the tracking gear | `benches/loop.py` | met |
| static_phase_error_mismatch ≤ 25 ps | not built (the match bench comes with the pump's layout) | | schematic, mismatch | | pending |
| logic_failures = 0, logic_cases ≥ 7 | 0 failures of 14 cases | | logic (cocotb) closed around the model, block runs at tt | `benches/logic.py` | met |
| setup/hold slack ≥ 0, route_violations = 0 | not built | | logic, OpenROAD | | pending (a later issue) |

The loop bench's run, at each corner: the logic (rtl/dilaro_ctrl.sv under Icarus in ngspice, every pin
through kit cells) brings up the bias (8 cycles), enables the pump under preset (4 cycles) and releases
the preset into the acquisition gear at about 200 ns, in the band that the logic's search rule picks from
the oscillator's own runs at the measured preset voltage (tt 9, slow 7, fast 10); a probe run to the
release sets the reference's phase there so that every corner starts from fb − ref = +0.8 ns
(docs/notes/loop-release-phase.md). The control line stayed inside the pump's matched window throughout
at every corner (0 ns past 0.35 V .. vdd − 0.35 V), and the 10 errors before the gear change spanned
0.12 / 0.36 / 0.46 ps (tt / slow / fast). Lock detect fires 3 windows after the release and the gear
changes GEAR_TIME = 64 cycles later (about 1.33 µs); the reference steps 100 ps at 1.7 µs and the run
ends at 1.98 µs.

Two repairs made the tt corner lock and brought the slow corner's static error inside its limit (the
runs before them, build/runs/lead-loop3-C, are void for these rows): the loop deck had carried
ngspice's `bypass=1`, which froze the devices on the slow C1 node and lost charge there, a leak of
about 1 µA that existed only in the simulator and that the 100 µA tracking gear had to cancel with
tens of ps (docs/notes/loop-bypass-charge.md); and the divider drove fb with one small inverter, whose
~145 ps edge the PFD read 20-35 ps late (docs/notes/div-fb-edge.md), now a tapered pair. GEAR_TIME
went from 48 to 64 cycles so that the slow corner's acquisition has settled at the change (model
residue 2.1 ps against 6.5, docs/notes/logic-gear-time-slow.md).

## Layout

The charge pump is the drawn block: `layout/dilaro_cp.tcl`, a Magic script for this block alone
(batch, the kit's rc file; `make layout-cp` writes build/layout/dilaro_cp.mag and .gds). The 17 legs
stand in one array (7 acquisition legs, the replica, the base leg in the middle, 8 acquisition legs) in
four rows: PMOS sources, PMOS switches, NMOS switches, NMOS sources, with dummy fingers at the rows'
ends; vctrl and the dummy node run mirrored in the channel between the switch rows, each dum track
behind a supply track; the switch drivers lie under the array, the trim amplifier and the dummy buffer
beside the ends of the tracks they sense, the kit's MIM and resistor cells to the right; a p+ guard
ring and vss / vdd rings close it. The cell is 247.6 × 117.1 µm (28,983 µm², signoff's
dilaro_cp.area_um2); its C-only extraction holds 3,017 fF of wiring. Picture: `docs/layout_cp.png`
(`make layout-cp-png`, rendered by KLayout from the built GDS).

Two configurations judge it. `signoff/dilaro_cp.toml` (kind analog, the pump alone, with the locked
signoff/dilaro_cp.limits.toml): DRC (Magic's full rules and the kit's KLayout deck), LVS against
circuits/dilaro_cp.sp, the extraction, cp_mismatch on the extraction at every corner (`benches/cp.py`:
tracking gear, output held at 0.40–1.30 V) and a planted layout fault (an open on the base leg's
switch gate, tests/faults/layout_cp_open_gate.patch) that LVS must catch. In `signoff/dilaro.toml` the
pump's cell has its layout, and every bench that holds the pump (model, loop, logic, match) simulates
its extraction: `make extract-cp` takes signoff's own extraction of the layout (`signoff extract`,
capacitance only, with the schematic's net names) and joins its parallel fingers
(`python3 -m dilaro.extracted`: 695 MOSFET lines become 150 with m = mult = N; every capacitor kept),
which ran the PFD + pump + filter bench in 1.5 minutes against 6.5 and gave the same zero-charge offset
(1.76 ps, tt). The block file carries no wire-load estimates any more; the loop bench's netlist
reading (dilaro.netcheck) takes the extraction's capacitors in the drawn block only.

Extracted wiring against the schematic's former estimates: vctrl 94 fF (10), dum 359 fF (10), vbp
319 fF (20), ps1 274 fF (45), vrep 120 fF (3), stage A's outputs ua / da 54 / 59 fF (20), the base
leg's switch gates 23–30 fF (2), the bank's gpo1 77 fF (30). The first drawing passed DRC, LVS and
cp_mismatch (0.31 / 0.48 / 0.27 %) but its base slice could not switch within the PFD's 240 ps reset
pulse on those loads: PFD + pump + filter gave 0.027 fC/ps where 0.11 is right, and the match bench's
fit failed. Stage A is now 12/6 µm and the base slice three times a bank slice's widths
(docs/notes/layout-cp-driver-load.md); extracted, the zero-charge offsets are −1.76 ps (tracking) and
−0.19 ps (acquisition) at tt, with charge gains of 0.1168 and 1.845 fC/ps.

Plots: `docs/lock_transient_{tt,slow,fast}.png` (phase error and control voltage against time, the
release, the gear change and the phase step marked), `docs/model_overlay_tt.png` (the phase-step
response, transistors against the model), `docs/bode_tt.png` (the model's closed loop and open-loop
phase in both gears, continuous and sampled, with tt's block runs), all from the runs above by
`python3 -m dilaro.plots` (as `make plots` does); `docs/vco_tuning_tt.png` (the 16 bands at tt, the first cut's oscillator, unchanged).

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

1. The main job, the whole transistor loop at one corner (about 45 minutes at tt beside two others),
   printing its figures:

       python3 -m pip install numpy scipy control cocotb==2.1.0 pytest matplotlib && make loop CORNER=tt

2. The tests (known-answer tests of the measurements, the netlist reading, the band search rule, the
   model, the block runs' parsing, the oscillator-table arithmetic and the logic bench's results file):

       make test

3. The logic's own checks: `make rtl-synth` (Yosys to sky130_fd_sc_hd, fails on any latch),
   `make rtl-tb` (the Icarus unit bench, 81 checks) and `make rtl-gl` (the same bench on the gate
   netlist); `make logic` (the cocotb bench closed around the model).

`bash .ci/run` is what CI runs: it installs the Python packages, builds the co-simulated logic from
source, draws the pump's layout from its script (`make layout-cp`), runs the logic's synthesis and unit benches and the tests, then `signoff run` on each
configuration in `signoff/` (`signoff/dilaro.toml`, the whole IP, and `signoff/dilaro_cp.toml`, the drawn pump). On a clean clone with an empty HOME on 2026-12-19 (commit 5451d87) it took 2961 s (49 minutes) on 8 cores: `signoff/dilaro.toml` ended SIGNOFF OPEN (16 of the 23 spec items passed, both faults caught, everything that failed on the pending list) and `signoff/dilaro_cp.toml` SIGNOFF PASS (DRC, LVS, extraction, cp_mismatch at every corner, the layout fault caught); the three loop runs, about 40-50 minutes each side by side, dominate (the figures of its runs equal those in the tables above).

Other targets: `make model CORNER=...` (block runs and the model's rows at one corner, 4-5 minutes),
`make layout-cp` (the pump's layout, seconds), `python3 benches/cp.py --corner C` (the pump alone: its
mismatch over 0.4-1.3 V, on the schematic when run by hand),
`make plots CORNER=...` (the lock transient, the model overlay and the Bode plot from a `make loop` run),
`make divider CORNER=...` (the divider's input window and the oscillator + divider in the target and
end bands, about 15 minutes a corner), `make tuning CORNER=...` (the oscillator's tuning table),
`make loopcalc KV=...` (the first cut's continuous-time filter calculation), and
`python3 -m dilaro.model analyse --icp A --kv HZ_PER_V --n N --fref HZ --r OHM --c1 F --c2 F [--r3 OHM --c3 F]`
(the linear loop, continuous and sampled).
