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
search rule); design failures in `docs/notes/`.

## Results

Figures from the runs of 2026-12-19 named in each row (every transistor figure is from the schematic,
with junction areas and estimated wire loads; nothing is extracted yet, as no block is drawn; every
model figure is the sampled loop model fed with block runs that the same bench made at that corner).
The model bench is `python3 benches/model.py --corner C` (runs build/runs/lead-model3-C); the loop
bench is `python3 benches/loop.py --corner C` (runs build/runs/lead-loop3-C, 49-53 minutes each, three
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
| lock_time ≤ 2 µs (±1 % start, N = 25 and 26) | 0.91 µs | 1.29 / 0.91 µs | model, through the logic's gear rule | `benches/model.py` | met |
| jitter ≤ 4 ps rms (stretch ≤ 3) | not built | | model (.noise + ISF estimate) | | pending (a later issue) |
| relock_standby ≤ 0.6 µs, fallback_lock_time ≤ 2 µs (stretch) | not built | | model | | stretch, not measured |
| lock_tt: locked = 1 | 0 (tracking gear still settling at the step: the last two 10-cycle means 8.8 and 12.5 ps) | | schematic, whole loop | `benches/loop.py` | pending |
| lock_corners: locked = 1 at every corner | 0 | 1 / 1 | schematic, whole loop | `benches/loop.py` | pending (tt) |
| gear_kick ≤ 15 ps | 29.6 ps (gear step 25.7 ps) | 2.0 / 12.3 ps | schematic, whole loop | `benches/loop.py` | pending (tt) |
| static_phase_error ≤ 25 ps | not printed (not locked) | 31.8 / 15.1 ps | schematic, whole loop | `benches/loop.py` | pending (tt, slow) |
| ref_spur ≤ −40 dBc | not printed (not locked) | −87.0 / −76.3 dBc (fref/2: −87.9 / −93.1) | schematic, whole loop, the gain at the lock point | `benches/loop.py` | pending (tt) |
| power ≤ 40 mW at fast | (not printed at tt) | 14.7 / 19.7 mW | schematic, whole loop (analog blocks and the kit cells on the logic's pins) | `benches/loop.py` | met |
| model_agreement ≤ 20 % | 5.1 % | 12.5 / 3.6 % | model against schematic, 100 ps phase step in the tracking gear | `benches/loop.py` | met |
| static_phase_error_mismatch ≤ 25 ps | not built (the match bench comes with the pump's layout) | | schematic, mismatch | | pending |
| logic_failures = 0, logic_cases ≥ 7 | 0 failures of 14 cases | | logic (cocotb) closed around the model, block runs at tt | `benches/logic.py` | met |
| setup/hold slack ≥ 0, route_violations = 0 | not built | | logic, OpenROAD | | pending (a later issue) |

The loop bench's run, at each corner: the logic (rtl/dilaro_ctrl.sv under Icarus in ngspice, every pin
through kit cells) brings up the bias (8 cycles), enables the pump under preset (4 cycles) and releases
the preset into the acquisition gear at about 200 ns, in the band that the logic's search rule picks from
the oscillator's own runs at the measured preset voltage (tt 9, slow 7, fast 10); a probe run to the
release sets the reference's phase there so that every corner starts from fb − ref = +0.8 ns (the free
phase was +0.49 / +2.35 / −1.83 ns, docs/notes/loop-release-phase.md). The control line stayed inside
the pump's matched window throughout at every corner (0 ns past 0.35 V .. vdd − 0.35 V), and the 10
errors before the gear change spanned 1.4 ps (tt) and 2.6 ps (slow). Lock detect fires 3 windows after
the release and the gear changes GEAR_TIME = 48 cycles later (about 1.12 µs); the reference steps 100 ps
at 1.7 µs and the run ends at 1.98 µs.

What is still missed, and why (each in `signoff/pending`): at tt the acquisition gear settles at −30 ps
and the tracking gear near +15 ps, a 26 ps step whose tail (about 300 ns) outlasts the run, so tt is not
locked by the step and its kick is 29.6 ps; the block bench of PFD, pump and filter puts the two gears
3.1 ps apart, and what adds the rest in the whole loop is not found yet (docs/notes/loop-gear-step.md).
At slow the loop locks 31.8 ps from zero (both gears about −31 to −37 ps, against −5.5/−6.1 ps in the
block bench). The first cut's `locked = 1` at tt came from its loose lock rule (the last 20 errors
within 10 ps of their own mean), which the review showed reads a falling tail as lock; under the
repaired rule the first cut's tt run would also read 0.

Plots: `docs/lock_transient_{tt,slow,fast}.png` (phase error and control voltage against time, the
release, the gear change and the phase step marked), `docs/model_overlay_tt.png` (the phase-step
response, transistors against the model), `docs/bode_tt.png` (the model's closed loop and open-loop
phase in both gears, continuous and sampled, with tt's block runs), all from the runs above by
`make plots`; `docs/vco_tuning_tt.png` (the 16 bands at tt, the first cut's oscillator, unchanged).

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`): CI runs
`signoff run signoff/dilaro.toml` whole (and any other configuration in `signoff/`). Its last line is
the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list (`signoff/pending`), which CI prints. The specification's limits are the locked
file `signoff/dilaro.limits.toml` (an equal copy of the shared lock, with the pump's own locked
`signoff/dilaro_cp.limits.toml`, which has no configuration yet: the pump is not drawn), included from
`signoff/dilaro.toml`.

## Running it

On a fresh machine of this kind (the tools of the image: ngspice 45, Icarus 13, Yosys, signoff, the
sky130A kit under PDK_ROOT), from the project's root:

1. The main job, the whole transistor loop at one corner (about 30 minutes at tt on a quiet machine),
   printing its figures:

       python3 -m pip install numpy scipy control cocotb==2.1.0 pytest matplotlib && make loop CORNER=tt

2. The tests (known-answer tests of the measurements, the netlist reading, the band search rule, the
   model, the block runs' parsing, the oscillator-table arithmetic and the logic bench's results file):

       make test

3. The logic's own checks: `make rtl-synth` (Yosys to sky130_fd_sc_hd, fails on any latch),
   `make rtl-tb` (the Icarus unit bench, 81 checks) and `make rtl-gl` (the same bench on the gate
   netlist); `make logic` (the cocotb bench closed around the model).

`bash .ci/run` is what CI runs: it installs the Python packages, builds the co-simulated logic from
source, runs the logic's synthesis and unit benches and the tests, then `signoff run` on each
configuration in `signoff/`. On a clean clone with an empty HOME on 2026-12-19 it took 3443 s (57 minutes) on 8 cores and ended SIGNOFF OPEN: 11 of the 23 spec items passed, both faults caught, everything that failed on the pending list; the three loop runs, about 50 minutes each side by side, dominate (the figures of its runs equal those in the table above).

Other targets: `make model CORNER=...` (block runs and the model's rows at one corner, 4-5 minutes),
`make plots CORNER=...` (the lock transient, the model overlay and the Bode plot from a `make loop` run),
`make divider CORNER=...` (the divider's input window and the oscillator + divider in the target and
end bands, about 15 minutes a corner), `make tuning CORNER=...` (the oscillator's tuning table),
`make loopcalc KV=...` (the first cut's continuous-time filter calculation), and
`python3 -m dilaro.model analyse --icp A --kv HZ_PER_V --n N --fref HZ --r OHM --c1 F --c2 F [--r3 OHM --c3 F]`
(the linear loop, continuous and sampled).
