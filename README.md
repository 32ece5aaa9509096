# Dilaro

Dilaro is a 4 GHz integer-N clock IP for the transmit lanes of a serial-link chip, designed at
transistor level on SKY130 (sky130A, 1.8 V ±5 %, −40 to 105 °C). It is a charge-pump PLL with a
complementary cross-coupled LC oscillator, a 4-bit MIM band bank and adaptive bandwidth: the loop
acquires in a wide gear (16× pump current, zero resistor /4, about 8 MHz) and a gear timer gated by
lock detect drops it to the narrow tracking gear (2 MHz), so that a lane that powers down between
bursts relocks fast; a register bit holds the narrow gear as a fallback. Reference 156.25 MHz;
a pulse-swallow divider (CML 4/5 prescaler, TSPC program counter 6, swallow count 1 or 2) divides by
25 or 26, giving 3.90625 or 4.0625 GHz.

```
 ref 156.25M ──┬──────────────► PFD ──up/dn──► CP (+15 acq legs) ──► LPF (R | R/4) ──vc3──► VCO ◄── coil (pi, Q 10)
               │                 ▲                 ▲    ▲            ▲    ▲                   │ band[3:0]
               │                 │ fb              │acq │en          │acq │preset             ▼
               │            counters (TSPC) ◄── mc/out ── 4/5 prescaler (CML) ◄───────────────┤
               │            P=6, S=1|2 (sel26)                                                 └──► CML buffer ──► outp/outn
               ├─► div2 (TSPC) ─► clk_logic 78.125M ─┐
 fb ───────────┴─► div2 (TSPC) ─► fb_cnt  ~78M ──────┴─► logic (SystemVerilog): lock detect, gear timer ─► acq
 beta-multiplier bias ──► ib_cp, ib_cml, ib_buf, vpreset
```

Blocks, one subcircuit a file in `circuits/` (each file's header gives its topology and the reasons
for its sizes); the top `circuits/dilaro_pll.sp`; the logic in `rtl/`; benches in `benches/`; the
Python package `dilaro/` (ngspice runs, measurements, loop calculation, oscillator tuning);
design failures in `docs/notes/`.

## Results

Figures of the first cut, from the runs named (all transistor figures are from the schematic, with
junction areas and estimated wire loads; nothing is extracted yet, as no block is drawn). "tt" is the
typical corner; the slow and fast columns are what the same runs gave there. "pending" rows stand in
`signoff/pending` with their reason.

| row (limit) | figure at tt | slow / fast | from | run | state |
|---|---|---|---|---|---|
| range_low: fmin ≤ 3.89 GHz | 3.617 GHz | 3.515 / 3.684 GHz | schematic (oscillator block runs) | `benches/model.py` | met |
| range_high: fmax ≥ 4.08 GHz | 4.371 GHz | 4.289 / 4.398 GHz | schematic (oscillator block runs) | `benches/model.py` | met |
| band_overlap ≥ 25 % of a step | 399 % | 231 / 568 % | schematic (oscillator block runs) | `benches/model.py` | met |
| track_bandwidth 1.4–2.6 MHz | not measured (model not built) | | model | | pending |
| track_peaking ≤ 2.5 dB | not measured | | model | | pending |
| acq_peaking ≤ 2.5 dB | not measured | | model | | pending |
| acq_bandwidth 5.6–10.4 MHz (stretch) | not measured | | model | | stretch |
| lock_time ≤ 2 µs | not measured | | model | | pending |
| jitter ≤ 4 ps rms (stretch ≤ 3) | not measured | | model (.noise + ISF estimate) | | pending |
| relock_standby ≤ 0.6 µs (stretch) | not measured | | model | | stretch |
| fallback_lock_time ≤ 2 µs (stretch) | not measured | | model | | stretch |
| lock_tt: locked = 1 | 1 | | schematic, whole loop | `benches/loop.py` | met |
| lock_corners: locked = 1 at every corner | 1 | 0 / bench fails (gear never changed) | schematic, whole loop | `benches/loop.py` | pending |
| gear_kick ≤ 15 ps | 207 ps | 1915 ps / not measured | schematic, whole loop | `benches/loop.py` | pending |
| static_phase_error ≤ 25 ps | 17.4 ps | 1935 ps / not measured | schematic, whole loop | `benches/loop.py` | met at tt; pending |
| ref_spur ≤ −40 dBc | −87.5 dBc | −56.2 dBc / not measured | schematic, whole loop, measured gain | `benches/loop.py` | met at tt and slow; pending |
| power ≤ 40 mW at fast | 17.5 mW (tt) | 15.2 mW / not measured | schematic, whole loop (analog blocks and the kit buffers on the logic's pins) | `benches/loop.py` | pending (fast not measured) |
| model_agreement ≤ 20 % | not measured (model not built) | | model vs schematic | | pending |
| static_phase_error_mismatch ≤ 25 ps | not measured (match bench not built) | | schematic, mismatch | | pending |
| logic_failures = 0, logic_cases ≥ 7 | not measured (cocotb bench not built) | | logic | | pending |
| setup/hold slack ≥ 0, route_violations = 0 | not measured (flow script not built) | | logic, OpenROAD | | pending |

The transistor loop's run at tt (`make loop`, about 23 minutes on one core) starts from band 9 (the
band the oscillator's own runs at that corner put nearest 3.90625 GHz at the preset voltage), with the
pump off while the preset holds the filter for 20 ns, the reference's first edge 0.8 ns late, in the
acquisition gear; the co-simulated lock detect and gear timer (SystemVerilog under Icarus, through kit
standard cells) drop it to the tracking gear at 654 ns, and it runs to 1.2 µs. `locked` is 1 when the
last 20 phase errors lie within 10 ps of their mean and the per-cycle mean control voltage moves by
less than 2 MHz worth of the measured gain across them. The pull-in is not clean yet: in the first
300 ns the control line runs to a rail (read from the waveforms: the pump past its compliance), which
also spoils the gear-kick
figure and keeps the slow and fast corners from locking. At the end of the tt run the tracking gear's
phase error is still falling (about 80 ps at 750 ns, 17 ps at 1.2 µs), along the filter zero's time
constant R·C1 ≈ 0.47 µs: `locked` holds by its definition, and the static-phase-error figure is that
residue rather than a settled offset; see `docs/notes/loop-preset-pump-on.md` and
`docs/notes/cp-gear-offset.md`.

Plots: `docs/lock_transient_tt.png` (phase error and control voltage against time, the gear change
marked; from the tt run above) and `docs/vco_tuning_tt.png` (the 16 bands at tt, from
`python3 -m dilaro.vco --corner tt --plot docs/vco_tuning_tt.png`).

Not built yet, and listed in `signoff/pending`: the sampled loop model (bandwidth, peaking, lock time,
jitter, the model's agreement), the mismatch bench, the rest of the logic (band search, sequencer,
standby, registers) with its cocotb bench and OpenROAD flow, the pump's layout, and the four planted
faults. Random jitter and phase noise are not estimated yet.

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`): CI runs
`signoff run signoff/dilaro.toml` whole. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints. The specification's limits are the locked file
`signoff/dilaro.limits.toml` (an equal copy of the shared lock), included from `signoff/dilaro.toml`.

## Running it

On a fresh machine of this kind (the tools of the image: ngspice 45, Icarus, Yosys, signoff, the
sky130A kit under PDK_ROOT), from the project's root:

1. The main job, the whole transistor loop locking at the typical corner and printing its figures:

       python3 -m pip install numpy scipy control cocotb pytest matplotlib && make loop CORNER=tt

2. The tests (known-answer tests of the measurements, the netlist reading, the oscillator-table
   arithmetic, and the logic's Icarus bench):

       make test

`bash .ci/run` is what CI runs (on a clean clone with an empty HOME on 2026-12-19 it took 1557 s and
ended SIGNOFF OPEN: lock_tt and the three range rows met, everything else on the pending list): it installs the Python packages, builds the co-simulated logic from
source, runs the tests, then `signoff run` on each configuration in `signoff/`.

Other targets: `make tuning CORNER=tt` (the oscillator's tuning table, every band),
`make loopcalc KV=185` (the loop filter from an oscillator gain in MHz/V), `make cosim-test`
(the logic co-simulated in ngspice).
