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
registers, a reference-loss reset) is synthesisable SystemVerilog on sky130_fd_sc_hd. The band that the
search keeps holds over the whole temperature range: searched at either end of −40..105 °C, it still
reaches N × fref inside the pump's matched control range at the other, at every corner's process and both
supply ends, with no new search (benches/bandtemp.py, the row band_hold_temp; the oscillator's PMOS pair
sized for the frequency's temperature drift, smaller band steps and vpreset at 0.40 of vdd:
docs/notes/band-hold-temperature.md). In the warm standby the filter keeps its
locked voltage, the oscillator is parked and stopped and the divider held, at 0.70 mW at the fast corner with the logic's routed netlist counted (CI's run of 88b22ce);
the wake restarts the oscillator, releases the divider on a reference edge and goes straight into the
tracking gear (see Standby). Not yet in the top: a start hold for the oscillator (dilaro_vcohold, a clamp
across the tank and a preset current in its coil, released on a clock edge) and a 6-bit fine delay line
for that edge (dilaro_fdel), judged in block benches (benches/wake_start.py, every run with the tank's
noise as a seeded current; schematics, by-hand run build/runs/wake-start9, on the oscillator's core as it
was before its PMOS pair came down to 60 um, not run again since): the tank's start spreads
0.12-0.45 ps rms over 8 noise seeds where the park's
start took its phase from noise, and the first fb edge moves one for one with the line's code; with them
in the top the fast corner's lock deck failed its lock rule (docs/notes/vco-hold-capacitance.md).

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

How each block works and why it is sized as it is: `docs/design.md` (the lock detector, the gear
rule, the divider's release, the noise estimate, the logic's flow, the standby modes, the drawn pump);
the runs behind the figures and what they cost: `docs/runs.md`; the datasheet: `docs/datasheet.md` (generated from CI's
clean-clone run c29a of 23ee33a, this tree's code).

## Pins and modes

The top, `circuits/dilaro_pll.sp` (`docs/blocks.md` has every port, module and register):

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref | in | 156.25 MHz CMOS reference, driven at least as strongly as a sky130_fd_sc_hd__clkbuf_16 into this pin; the PFD takes the pin directly, so a slower edge moves the static phase error (a clkbuf_4's takes it past the specification's 25 ps at the slow corner) |
| outp, outn | out | the CML clock, 3.90625 GHz (N = 25) or 4.0625 GHz (N = 26), 50 fF a side |
| b3..b0, acq, preset, sel26, en_core, en_cp, en_bias, div_rst | in | from the logic: band code, gear, the filter's preset, N, the enables, the divider's reset |
| clk_logic, fb_cnt, pd_ok, ref_lost | out | to the logic: the reference / 2, the feedback / 2, the lock detector's phase window, the reference's loss (the reference monitor dilaro_refmon's) |

The logic's warm-wake pins (wsign in, the sign flop's level; wcode[6:0] out, the fine delay line's code) have no
block of the top to meet yet: the loop bench's co-simulation ties wsign low and leaves wcode open.

The logic (`rtl/dilaro_ctrl.sv`, sky130_fd_sc_hd) runs the modes from its registers and the standby pin:
- **start**: bias (8 clk_logic cycles), the band search (or a forced band), the pump under preset (4), the
  divider released on a reference edge, the preset released into the **acquisition gear** (16× pump
  current, zero resistor /4);
- **lock**: `locked` after the phase has stayed inside the lock detector's window SETTLE (38) cycles in a
  row with the frequency coherent and at least MIN_DWELL (65) cycles of acquisition; the gear then drops
  to the **tracking gear**; `locked` falls after 32 cycles in a row outside the window (the gear stays),
  and a slip is a loss of lock (back to acquisition); an acquisition time-out flags a coherent loop
  (STATUS2[4]) and restarts one that slips, RETRY times, then parks it (FAIL, STATUS2[5]);
- **fallback**: CTRL.hold_narrow holds the tracking gear throughout;
- **warm standby** (HOLD, from the locked tracking gear): the filter floats at its locked voltage, the
  oscillator parked, the divider held, the bias core and the pump's keep-alive on, and the logic's
  clocks gated but for a few flops (the HOLD timer's prescaler, the pin's synchroniser); the wake
  (WAKE_WAIT, 8 reference cycles) releases the divider on a reference edge straight into the tracking
  gear, and `locked` rises once the phase has been inside the detector's window WARM_SETTLE cycles
  within the first judged coherence window (edge 17 of the warm loop at the reset values; a young
  warm lock falls at its first miss); **cold standby** (SLEEP) turns all off and the wake acquires
  again in the kept band;
- **reference loss** (the monitor dilaro_refmon in the top, on en_bias, flags a reference stopped high
  or low in 68-176 ns over the corners, judged in its block bench; it was out of the top for a while as
  the suspect of a slowdown of the loop decks that side-by-side runs cleared): on ref_lost the lock detect and the gear reset at once with
  no clock, a warm standby that saw the loss goes on cold (its timer stood still), a running loop goes
  back through the preset into acquisition with its band, and STATUS2[6] keeps it for the host;
- **warm wake's calibration** (the logic's part, rtl/dilaro_wcal.sv; the sign flop, the start hold and the
  fine delay line are not yet in the top, so wsign has no source and CAL_CTRL's cal_dis resets to 1; a host
  writes 0 to calibrate): after the first lock of a cold start the logic holds `locked` low and learns the
  delay line's 7-bit code wcode (CAL_CODE) by a successive approximation over seven trial wakes with the
  filter floating and the pump off (1.06 us to the calibrated warm loop), then steps it by one at every
  later warm wake from the sign of its first comparisons; a step past either end sets CAL_CTRL[2] and the
  next warm wake recalibrates (docs/notes/wake-calibration-logic.md).

## Results

Every figure says where it comes from: **extracted** (the drawn pump's extraction with the other blocks'
schematics, which carry junction areas and estimated wire loads), **schematic**, **model** (the sampled
loop model fed with block runs that the same bench made at that corner), an **estimate** (the jitter:
simulated sensitivities and device noise, see docs/design.md's Noise), or the routed logic's. Two runs
make the table. The rows marked c28b (the model bench's: range, overlap, bandwidth, peaking, lock time,
jitter, relock, fallback; and band_hold_temp) are CI's clean-clone run c28b of 63497ed on 2026-12-25
(build/signoff/dilaro/spec/BENCH/CORNER there), the tree's circuits: the oscillator's PMOS pair at 60 um,
the band step at about 0.75 %, vpreset at 0.40 vdd (docs/notes/band-hold-temperature.md). The rows of the
whole transistor loop (lock, gear kick, static error, spur, power, model agreement, standby power and
relock), marked ver, are the loop bench of this tree run by hand at the three corners side by side on
2026-12-25 (build/runs/ver/klu-C: the lock deck of 1.865 us with the step at 1.6 us, the standby deck of
1.86 us with the pin 300 ns after the quick lock's gear change, both with KLU;
docs/notes/loop-decks-ci-time.md); the same decks with Sparse 1.3 at slow gave the same figures to a few
parts in ten thousand, and CI's clean-clone run c29a of this tree's code (23ee33a, 2026-12-25/26: exit 0 in
7118 s, SIGNOFF OPEN with spec 34 of 37 items, the three pending rows the misses, faults 7 of 7; the pump's
configuration SIGNOFF PASS) gave every loop figure equal to ver's; its model, band-hold, logic, flow and match
figures are those of the table's other rows (the routed logic's slacks its own), and docs/datasheet.md is
generated from it. c28b's loop benches had not ended when that session did (the machine ran the decks
at 7-10 simulated ns a minute), and CI of the tree after it (09970d7) did not end within its 10800 s: the
decks were shortened and moved to KLU for that. The pump's NMOS current unit at W=2.5,
docs/notes/cp-source-noise.md; the oscillator's tail mirror at a ratio of 3,
docs/notes/vco-tail-mirror-noise.md; C1 at 54 pF, docs/notes/loop-c1-settling.md.
The rows that name an earlier run (the logic's and the routed logic's, the match bench's,
the reference monitor's) gave the same figures in it; docs/runs.md lists the runs. The logic bench of
this tree, by hand on 2026-12-25 (build/runs/logic-now): 0 failures of 32 cases; its five planted logic
faults, each on a patched copy, by hand: 4, 29, 4, 1 and 2 failures (caught). The loop
bench runs two transient decks a corner side by side (benches/loop.py): the lock deck (the register reset
values: the lock, the gear change, the 100 ps phase step and its model comparison) and the standby deck
(a quick lock, the warm standby and the wake); the one deck of all four windows that replaced them for a
while (3.065 us) made CI take longer than its 120 minutes on a machine of this kind
(docs/notes/loop-two-decks-cost.md).
Read at the slow corner, as the specification asks, with tt and fast beside it:

| row (limit) | slow | tt / fast | from | bench | state |
|---|---|---|---|---|---|
| range_low: fmin ≤ 3.89 GHz | 3.670 GHz | 3.772 / 3.837 GHz | schematic (oscillator block runs: every band's ends, whole tables in the bands the search reaches); c28b | `benches/model.py` | met |
| range_high: fmax ≥ 4.08 GHz | 4.263 GHz | 4.366 / 4.414 GHz | schematic (same runs); c28b | `benches/model.py` | met |
| band_overlap ≥ 25 % of a step | 276 % | 519 / 755 % | schematic (same runs; the band step about 0.75 % with the bank's 4.2 um units); c28b | `benches/model.py` | met |
| track_bandwidth 1.4–2.6 MHz | 2.08 MHz (N = 26) | 2.22 / 1.92 MHz | model, with the extracted pump's block runs; c28b | `benches/model.py` | met |
| track_peaking ≤ 2.5 dB | 0.99 dB | 1.23 / 1.77 dB | model; c28b | `benches/model.py` | met |
| acq_peaking ≤ 2.5 dB | 1.03 dB | 1.31 / 1.91 dB | model; c28b | `benches/model.py` | met |
| acq_bandwidth 5.6–10.4 MHz (stretch) | 8.54 MHz | 8.94 / 7.56 MHz | model; c28b | `benches/model.py` | met (stretch) |
| lock_time ≤ 2 µs and lock_time_1us ≤ 1 µs (±1 % start, N = 25 and 26, 8 start phases over a tank period) | 0.848 µs | 0.848 / 0.848 µs | model (c28b), through the logic's lock and gear rule (SETTLE 38, MIN_DWELL 65, the lock detector's measured window); C1 54 pF (68 pF: 1.075 µs at slow over the phases, docs/notes/loop-c1-settling.md) | `benches/model.py` | met (was 0.963 µs from the aligned start with 68 pF) |
| jitter ≤ 4 ps rms, 100 kHz–20 MHz (stretch ≤ 3); jitter_quarter_ps ≤ 0.25 ps | 0.228 ps | 0.193 / 0.164 ps | model (c28b): an estimate from the blocks' .noise (pump extracted) and the oscillator's ISF and device noise (schematic), per noise source (see Noise below); the pump's NMOS unit at W=2.5 (0.256 ps at slow with W=5, CI's run of 7a61000; docs/notes/cp-source-noise.md) | `benches/model.py` | met (stretch met) |
| relock_warm ≤ 0.3 µs; relock_standby ≤ 0.6 µs (stretch) | 1.014 µs | 0.810 / 1.475 µs | model (c28b): the warm relock, the phase's alone from the pin's fall (within 10 ps of the settled error, staying; locked's rise printed beside it), a 10 µs standby that keeps the filter, the wake straight into the tracking gear, with the warm standby's block runs (see Standby) | `benches/model.py` | pending (the residual phase at the wake; with the first fb edge within ±10 ps, the calibration's aim, the same model relocks in 0.131 / 0.131 / 0.176 µs: relock_warm_residual10_worst_us, by-hand runs build/runs/m25-C of 2026-12-22) |
| fallback_lock_time ≤ 2 µs (stretch) | 2.97 µs | 1.94 / 1.17 µs | model (c28b): the lock_time start with hold_narrow | `benches/model.py` | stretch, unmet at slow (met at tt and fast) |
| relock_warm_transistors: loop.relock_time_us ≤ 0.3 µs; relock_warm_fast ≤ 0.1 µs (stretch) | not relocked within the run (62.7 ps off at its end; first error +379 ps) | 0.112 µs (first error −25 ps) / 0.201 µs (first error −42 ps) | extracted, whole loop, the standby deck (see Standby; the pin 300 ns after the quick lock's gear change); ver: the wake's phase is still the park's draw, not set by the design | `benches/loop.py` | pending (tt and fast met; slow not) |
| standby_power ≤ 1 mW at fast | (0.334 mW the deck's) | (0.339 mW the deck's) / 0.687 mW | extracted, whole loop, the standby deck: the mean supply power over the settled warm standby (0.357 mW at fast, with the reference monitor) plus the logic's routed netlist's in HOLD (0.330 mW: the loop bench's own flow run at fast, HOLD's activity simulated, OpenSTA with OpenRCX wires; read at fast only); ver | `benches/loop.py` | met |
| lock_tt: locked = 1 | | 1 (tt) | extracted, whole loop; ver | `benches/loop.py` | met |
| lock_corners: locked = 1 at every corner | 1 | 1 / 1 | extracted, whole loop, by the corrected rule (R4): the errors' line moves +0.258 / +0.029 / −0.039 ps over the 243 ns before the step at 1.6 µs (slow / tt / fast; bound 1 ps), the farthest error 0.005 / 0.016 / 0.028 ps from it (bound 0.8); ver (c28b, the step at 1.7 µs, Sparse: +0.234 / −0.014 / −0.107 ps) | `benches/loop.py` | met |
| gear_kick ≤ 15 ps | 0.51 ps | 0.44 / 0.64 ps | extracted, whole loop; ver | `benches/loop.py` | met |
| static_phase_error ≤ 25 ps | 1.05 ps | 1.22 / 3.08 ps | extracted, whole loop, with the loop bench's ideal 30 ps reference edges; ver | `benches/loop.py` | met |
| ref_spur ≤ −40 dBc | −83.6 dBc (fref/2: −141.7) | −81.8 / −85.5 dBc (fref/2: −143.9 / −142.6) | extracted, whole loop, the gain at the lock point; ver | `benches/loop.py` | met |
| power ≤ 40 mW at fast | 15.9 mW | 18.6 / 21.9 mW | extracted, whole loop (analog blocks, the kit cells on the logic's pins); ver | `benches/loop.py` | met |
| model_agreement ≤ 20 % | 6.5 % | 2.8 / 1.7 % | model against the extracted loop, 100 ps phase step in the tracking gear; with the model's oscillator scaled to lock where the deck's locks (model_error_deck_point_pct, not judged) 6.3 / 2.8 / 3.1 %: the deck's 5 ps step slows its oscillator by 0.13 % (docs/notes/vco-step-frequency.md); ver | `benches/loop.py` | met |
| static_phase_error_mismatch ≤ 25 ps (5 samples, tt) | | worst 4.1 ps (2.6, 3.3, 1.4, 1.6, 4.1) | extracted, the kit's mismatch, fixed seeds, with the match bench's ideal 50 ps reference and fb edges: with C1's 54 units in place of 68 the same seeds drew other samples (the pump's charge per cycle, which this judges, does not depend on C1), so this is the same spread, not an improvement (22.7 ps worst with 68 pF; the bias block's new devices had redrawn them before: 17.1 ps); the pump's NMOS units at half their width drew other samples again (7.8 ps worst before) | `benches/match.py` | met |
| logic_failures = 0, logic_cases ≥ 7 | | 0 failures of 32 cases | logic (cocotb) closed around the model, block runs at tt; c29a (and by hand on 2026-12-25, build/runs/logic-now) | `benches/logic.py` | met |
| setup_slack_slow / hold_slack_slow ≥ 0 ns | 0.314 / 0.467 ns | | routed logic (OpenROAD, sky130_fd_sc_hd ss 1.60 V 100 °C, OpenRCX, 5 % derate); c29a | `benches/flow.py` | met |
| setup_slack_fast / hold_slack_fast ≥ 0 ns | | 2.928 / 0.123 ns (fast) | routed logic (ff 1.95 V −40 °C); c29a | `benches/flow.py` | met |
| route_violations = 0; logic_gate_level: gl_failures = 0 | | 0; 0 failures of 32 cases on the routed netlist | the router's final count; the logic bench's cases with the kit's functional cell models; c29a | `benches/flow.py` | met |
| pump_current 80–120 µA (the implementation's own row) | 94.7 µA | 95.5 / 97.8 µA | extracted pump with the bias block, DC (benches/blocks/pump_bias.sp, `signoff sim signoff/dilaro.toml pump --corner C`) | pump deck | met |
| refmon_detect_high / _low 40–300 ns, refmon_no_false_loss 0, refmon_clear ≤ 20 ns, refmon_current ≤ 5 µA (the implementation's own rows) | 172.8 / 175.6 ns, 0, 1.33 ns, 1.45 µA | 115.6 / 116.7, 68.1 / 68.4 ns; 0; 0.90, 0.64 ns; 1.65, 2.07 µA | schematic: the reference monitor alone (benches/blocks/refmon.sp; `signoff sim signoff/dilaro.toml refmon --corner C`, 2026-12-22); not yet in the top | refmon deck | met |
| band_hold_temp: held_lock_ok = 1 (the implementation's own row: a band searched at one end of −40..105 °C, held at the other, reaches N × fref inside the pump's matched control range, N = 25 and 26, 1.71 and 1.89 V) | 1, the worst case 0.34 % to spare (1.71 V, searched cold: band 10 reaches 0.34 % above 3.90625 GHz at 105 °C); held lock points 0.33–0.92 V | 1 / 1; 0.91 / 1.15 % to spare; lock points 0.44–0.77 / 0.49–0.70 V | schematic: the oscillator with the top's tank loads and the bias block, the extracted pump's range (benches/bandtemp.py); c28b; on the former core slow read 0 (−0.72 %) | `benches/bandtemp.py` | met |

Beside the rows the loop bench prints window A's acquisition against the model from the deck's own state
at the preset's release (acq_*, ver: the time to within 10 ps is 0.201 µs in both at fast, 0.303 µs on the
transistors against 0.329 in the model at tt, and 0.431 against 0.457 µs at slow; with C1 at 68 pF neither
had settled by the gear change at slow; docs/notes/loop-acquisition-compare.md).

Noise by source (the jitter row's estimate, model: the blocks' .noise with the pump extracted and the
oscillator's ISF and device noise on its schematic; rms over 100 kHz–20 MHz at the worse N, CI's clean-clone
run c28b of 63497ed (the oscillator's PMOS pair at 60 um); docs/design.md's Noise; the plot
docs/phase_noise_tt.png is still 7a61000's):

| corner (N) | total | pump | filter | oscillator | bias | reference | free-running L(1 MHz) | in-band floor (200 kHz) |
|---|---|---|---|---|---|---|---|---|
| slow (26) | 0.228 ps | 0.165 | 0.130 | 0.088 | 0.011 | 0.004 ps | −117.0 dBc/Hz | −111.6 dBc/Hz |
| tt (26) | 0.193 ps | 0.128 | 0.118 | 0.083 | 0.007 | 0.003 ps | −117.1 dBc/Hz | −114.2 dBc/Hz |
| fast (26) | 0.164 ps | 0.102 | 0.101 | 0.080 | 0.004 | 0.002 ps | −118.1 dBc/Hz | −116.0 dBc/Hz |

With the tail mirror at 30 the oscillator gave 0.238 / 0.327 / 0.257 ps (slow / tt / fast) and set the
total; with it at 3 the pump's white noise over the PFD's reset overlap and the zero resistor's set the slow
corner's 0.256 ps (docs/notes/vco-tail-mirror-noise.md); the pump's NMOS unit at half its width (the
tracking leg's source's gm about 1/sqrt 2 lower) took the pump's part at slow from 0.187 to 0.171 ps
(docs/notes/cp-source-noise.md); the oscillator's PMOS pair at 60 um in place of 100 (sized for the frequency's
temperature drift, docs/notes/band-hold-temperature.md) took the oscillator's part to 0.088 / 0.083 / 0.080 ps
and its free-running L(1 MHz) 2.4-4.2 dB lower. The oscillator drawn and extracted (with the former core) (the branch vco21b, not landed: its
CI's loop decks projected past 120 minutes, docs/notes/vco-extraction-ci-cost.md) gave 0.2526 ps at slow with the
mirror at 3 and 0.2455 ps with it at 1.5 (by-hand model runs on that branch).

What is not met yet, with its best figure and its attempts, is the pending list `signoff/pending`, which
CI prints: relock_warm and relock_warm_transistors (the wake's residual phase: the wake's blocks are not in
the top yet),
lock_time_06us (the gear drop on settled phase is not built), the oscillator's layout (vco-drawn: built on the
branch vco21b, not landed), the
stretch rows relock_warm_fast, relock_standby and fallback_lock_time, and the project's own aims.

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

1. The main job, the whole transistor loop at one corner with the drawn pump's extraction (the band
   search and the operating point, then the lock deck of 1.865 us and the standby deck of 1.86 us, one
   after the other unless `DILARO_LOOP_DECKS=2` runs them side by side, with the block runs beside them;
   machines of this kind differ: a deck was about 20 minutes on one of 2026-12-20 and 85-92 minutes, eight
   at once with KLU, on the one of 2026-12-25 evening: docs/runs.md; each transient prints the time it has
   simulated once a minute), printing its figures:

       python3 -m pip install numpy scipy control cocotb==2.1.0 pytest matplotlib pyyaml && make loop CORNER=tt

2. The tests (known-answer tests of the measurements, the netlist check, the band search rule, the
   model, the block runs' parsing, the oscillator-table arithmetic and the logic bench's results file;
   `make test` builds the co-simulated logic and the pump's joined extraction that they read):

       make test

The logic's own checks: `make rtl-synth` (Yosys to sky130_fd_sc_hd, fails on any latch), `make rtl-tb`
(the Icarus unit bench) and `make rtl-gl` (the same bench on the gate netlist); `make logic` (the cocotb
bench closed around the model).

`bash .ci/run` is what CI runs: it installs the Python packages, builds the co-simulated logic from
source, draws the pump's layout from its script and builds its joined extraction, runs the logic's
synthesis and unit benches and the tests, then `signoff run` on each configuration in `signoff/`: on 4
cores or more both at once (`signoff/dilaro.toml` with `-j nproc − 1`, `signoff/dilaro_cp.toml` with
`-j 1`), on fewer one after the other with every core; each bench runs one simulator at a time but the
loop bench, whose two decks run side by side on 8 cores or more (`DILARO_LOOP_DECKS=2`); a progress line
every five minutes; then both logs, its time and its total CPU time.

What CI costs (docs/runs.md), on this machine (8 cores) on 2026-12-21/22, whose pace changed by two times
within the day:
- commit 5da6b06 (the tree issue 19 started from): 9360 s (156 minutes) and 673 CPU-minutes, on 8 cores
  beside this session's other runs;
- commit 9781401 (the loop decks of this tree), the same afternoon: **5395 s (90 minutes) and 523
  CPU-minutes: 58 % of 5da6b06's wall time and 78 % of its CPU** (issue 19's targets: 35 % each);
- commit 847ad1f, quiet and faster that evening: 3138 s (52 minutes) and 312 CPU-minutes, SIGNOFF OPEN;
- commit 7c395b4 (847ad1f's code) on **2 cores** (`taskset -c 0,1 bash .ci/run`, the decks one after
  the other): 10261 s (171 minutes) and 280 CPU-minutes, SIGNOFF OPEN: 110 % of 5da6b06's
  8-core time and past CI's 120 minutes (the 2-core target: at most 60 % of 5da6b06's 8-core 156 minutes);
- commit 55ceb4c (this tree: the ISF's kick trains in one transient, power by block at fast only) on 4
  cores beside the 2-core run: 6057 s (101 minutes) and 285 CPU-minutes, SIGNOFF OPEN, every figure
  as 847ad1f's but the jitter (within 0.5 %); its model benches 373 / 361 / 442 s (tt / slow / fast).
  By hand at the same hour, one core each, the model bench costs 34 / 43 / 48 % of 5da6b06's (400 / 361 /
  444 s against 1171 / 849 / 928 s; item 3's aim 40 %).
- commit fefcd51 (the final tree: 55ceb4c with one more test and text) on 8 cores, quiet: **2866 s (48
  minutes) and 278 CPU-minutes**, SIGNOFF OPEN, faults 5 of 5, values.csv equal to 55ceb4c's; the loop
  benches 2386 / 2241 / 2477 s, the model benches 443 / 408 / 508 s (91 % of 847ad1f's quiet wall time
  and 89 % of its CPU).
- commit 09970d7 (issues 38 and 39's first stop: the band-hold bench, about 10 CPU-minutes a corner, and the
  oscillator's new core): its CI did not end within 10800 s, and it did not land;
- commit 23ee33a (this tree's code: the decks of 1.865 / 1.86 us, the block runs beside them, KLU;
  docs/notes/loop-decks-ci-time.md), CI on a clean clone (c29a, 2026-12-25/26, empty HOME, shared copied
  read-only beside it, nothing else running but for a few minutes of text work): **7118 s (119 minutes) and
  709 CPU-minutes**, SIGNOFF OPEN, faults 7 of 7; the loop benches 6008 / 6307 / 6537 s (slow / tt / fast),
  the model benches 1127 / 1116 / 1188 s, the flow 1286 s, the logic 532 s, the faults 459 s. No ratio to
  09970d7's CI, which never ended; the loop decks' simulated time is 3.725 us a corner against 4.125 (90 %)
  at 74 % of Sparse's CPU a simulated ns. No 2-core run was made (709 CPU-minutes need at least 355
  minutes on 2 cores). A second clean-clone run of the final tree (c29b of b2098c8, text changes only):
  6484 s and 654 CPU-minutes, the same verdicts, values.csv byte-equal.
What is missed is on the pending list (ci-cost, model-bench-cpu, loop-deck-length).

Other targets: `make model CORNER=...` (block runs, the model's rows, relock, fallback, power by block
(run at the fast corner only) and the jitter estimate at one corner, about 8 minutes on one core of a quiet machine), `make flow` (the logic through the stock OpenROAD
flow and its cases on the routed netlist, about 10 minutes on one core), `make phase-noise CORNER=...` (the
phase-noise plot from a `make model` run), `make datasheet` (docs/datasheet.md from a whole `make signoff`
run, or `DATASHEET_RUN=folder`),
`make layout-cp extract-cp` (the pump's layout and its joined extraction, under a minute),
`python3 benches/cp.py --corner C` (the pump alone: its mismatch over 0.4-1.3 V, on the joined
extraction when run by hand; every bench run by hand takes signoff/dilaro.toml's cells, the pump's
extraction among them),
`make plots CORNER=...` (the lock transient, the model overlay, the Bode plot and the standby and wake from a `make loop` run),
`make window-mc JOBS=n` (the lock detector's window against the loop's zero-charge offset under the
kit's mismatch, 20 fixed seeds at slow and fast, one deck of PFD, pump, filter and detector a sample:
docs/notes/window-margin.md),
`make wake-start JOBS=n` (the oscillator's start hold and the fine delay line, not yet in the top, at
each corner, each run with the tank's noise as a seeded current: 8 noise seeds, 8 codes, 5 mismatch
samples, and the first fb edge with the divider at 4 codes and both N; about 20 minutes on 7 cores:
docs/notes/wake-start-phase.md),
`make divider CORNER=...` (the divider's input window and the oscillator + divider in the target and
end bands, about 15 minutes a corner), `make tuning CORNER=...` (the oscillator's tuning table),
`make loopcalc KV=...` (the first cut's continuous-time filter calculation), and
`python3 -m dilaro.model analyse --icp A --kv HZ_PER_V --n N --fref HZ --r OHM --c1 F --c2 F [--r3 OHM --c3 F]`
(the linear loop, continuous and sampled).
