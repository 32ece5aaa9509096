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

RESULTS_TABLE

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

`bash .ci/run` is what CI runs: it installs the Python packages, builds the co-simulated logic from
source, runs the tests, then `signoff run` on each configuration in `signoff/`.

Other targets: `make tuning CORNER=tt` (the oscillator's tuning table, every band),
`make loopcalc KV=185` (the loop filter from an oscillator gain in MHz/V), `make cosim-test`
(the logic co-simulated in ngspice).
