# Dilaro blocks and ports

The project's copy of the shared design page, brought in step with the netlists and RTL (they are the
authority): the loop filter has a vdd port, clk_logic comes from the reference's falling edge, the logic
has two more modules and three more STATUS bits, and the blocks' currents and levels are those of their
files' headers. The last section lists every refinement.

Integer-N charge-pump PLL, SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd logic), 1.8 V +-5 %, -40..105 C.
fref = 156.25 MHz (Tref = 6.4 ns). N = 4*6 + S (4/5 prescaler, program count 6, swallow count S = 1 or 2): N = 25 -> 3.90625 GHz, N = 26 -> 4.0625 GHz.
Tracking gear: Icp, R -> 2 MHz. Acquisition gear: 16*Icp, R/4 -> 8 MHz at the same damping.
This page fixes names and ports; sizes, device choices and currents are the designers'. Where the
netlists and RTL have moved on, they are the authority and this page is brought in step in the same change.

```
 ref 156.25M ──┬──────────────► PFD ──up/dn──► CP (+acq legs) ──► LPF (R | R/4) ──vctrl──► VCO ◄── coil (pi, Q 10)
               │                 ▲                 ▲     ▲           ▲   ▲                    │ band[3:0]
               │                 │ fb              │ acq │ en        │ acq│ preset            ▼
               │            counters (TSPC) ◄── mc/out ── 4/5 prescaler (CML) ◄───────────────┤
               │            P=6, S=1|2 (sel26)                                                 └──► CML buffer ──► outp/outn
               ├─► inv ─► div2 (TSPC) ─► clk_logic 78.125M (on ref's falling edges) ─┐
 fb ───────────┴─► div2 (TSPC) ─► fb_cnt  ~78M ──────┴─► dilaro_ctrl (SystemVerilog, sky130_fd_sc_hd)
                                                          band[3:0] acq preset sel26 en_* lock status, registers
 beta-multiplier bias ──► every analog block's reference current
```

## Analog blocks: one subcircuit a file in circuits/ (SPICE or xschem), leaf blocks listed in signoff

| block | subckt | ports (in order) | notes |
|---|---|---|---|
| coil | dilaro_coil | a b ct vss | pi model, Q 10 at 4 GHz; outside every drawn block; in the top deck only |
| oscillator | dilaro_vco | vdd vss en vctrl b3 b2 b1 b0 ta tb | cross-coupled NMOS+PMOS pairs, MOS varactors on vctrl, 4-bit cap_mim_m3_1 bank (b3 = MSB); ta/tb are the tank nodes the coil and loads hang on |
| prescaler | dilaro_presc45 | vdd vss ibias inp inn mc outp outn | CML 4/5; mc = 1 divides by 5 |
| CML-to-CMOS | dilaro_cml2cmos | vdd vss inp inn out | between prescaler and TSPC counters (may live in the prescaler file) |
| counters | dilaro_counters | vdd vss clk sel26 mc fb | TSPC program counter (6) and swallow counter (1, or 2 when sel26 = 1); fb is the divided clock |
| divide-by-two | dilaro_div2 | vdd vss clk q | TSPC; one on ref gives clk_logic, one on fb gives fb_cnt |
| PFD | dilaro_pfd | vdd vss ref fb up upb dn dnb | tri-state, two resettable flip-flops, AND reset with a delay (dead-zone free) |
| charge pump | dilaro_cp | vdd vss ibias en acq up upb dn dnb vctrl | current steering; dummy branch held at vctrl by a replica-biased unity-gain buffer; 15 switched acquisition legs (16x total) |
| loop filter | dilaro_lpf | vdd vss acq preset vpreset vctrl vc3 | vdd feeds only the inverters of its transmission gates' controls; C1 + R (R/4 when acq = 1), C2 shunt, R3-C3 pole; res_high_po and cap_mim_m3_1; preset ties vctrl to vpreset for band search |
| bias | dilaro_bias | vdd vss en ib_cp ib_cml ib_buf vpreset | beta multiplier with start-up; vpreset is the band-search control voltage |
| output buffer | dilaro_cmlbuf | vdd vss ibias inp inn outp outn | CML; drives the lane serializer's clock input (state the load in the deck) |
| top | dilaro_pll | vdd vss ref outp outn + logic pins | includes the blocks; the coil sits here, outside any drawn cell |

Kit devices only: sky130_fd_pr__nfet_01v8 / pfet_01v8 (lvt where stated), cap_mim_m3_1, res_high_po,
MOS varactor (cap_var_lvt or an nfet in an n-well). No ideal source, switch, delay or amplifier inside or
between blocks; benches drive supplies, the reference and register pins only. Schematics are simulated with
junction areas (ad/as/pd/ps) and estimated wire loads; the drawn pump (dilaro_cp) carries no estimates, and
every bench simulates its extraction (capacitance only, its parallel fingers joined).

## Logic: rtl/, one module a file, top dilaro_ctrl, clocked by clk_logic (78.125 MHz)

| module | does |
|---|---|
| dilaro_seq | start-up sequencer: reset -> bias settle (8 cycles) -> band search (preset = 1, pump off) -> pump on under preset (4 cycles) -> acquisition -> tracking; standby and wake; parks on ref_oob |
| dilaro_band_search | binary search of band[3:0]: counts fb_cnt edges over 512 clk_logic cycles against 512; keeps the highest code still too fast at vpreset (the lock point then lies below vpreset); flags ref_oob (too slow in band 0, too fast in band 15, or no fb_cnt edge: a dead oscillator) |
| dilaro_gear | gear timer gated by lock detect: acq = 1 until lock has held for GEAR_TIME; hold_narrow forces acq = 0 throughout |
| dilaro_lock | frequency and phase lock detect: a window of 2^k cycles is good when every cycle counts exactly one fb_cnt edge (phase coherence: fb_cnt's edges sit half a reference period from clk_logic's) and the count is within the tolerance; two good windows lock; a bad window while locked drops lock, sets lol_sticky and re-enters acquisition |
| dilaro_standby | standby: analog enables off, band code kept; wake skips the search and starts in acquisition with the kept band |
| dilaro_regs | register block |
| dilaro_fbcount | the one crossing of fb_cnt into clk_logic's domain: a Gray counter in fb_cnt's domain, two flops a bit |
| dilaro_rst_sync | reset synchroniser (asynchronous assert, synchronous release), one per clock domain |

Top pins: clk_logic, fb_cnt, rst_n, standby (pin, ORed with the register bit), reg_we, reg_addr[2:0], reg_wdata[7:0]
-> reg_rdata[7:0], band[3:0], acq, preset, sel26, en_core, en_cp, locked, ref_oob.

Registers (8 bits, write synchronous to clk_logic):

| addr | name | bits |
|---|---|---|
| 0 | CTRL (reset 0x00) | 0 enable, 1 standby, 2 hold_narrow (fallback: narrow gear only), 3 sel26, 4 band_force, 5 restart (a one-cycle pulse, reads 0) |
| 1 | BAND_SET (reset 8) | 3:0 band used when band_force = 1 |
| 2 | GEAR_TIME (reset 64) | acquisition dwell after lock detect, in clk_logic cycles (0 acts as 1) |
| 3 | LOCK_CFG (reset 0x03) | 3:0 window (2^k cycles), 7:4 count tolerance |
| 4 | STATUS (read) | 0 locked, 1 search_done, 2 ref_oob, 3 lol_sticky (write 1 to clear), 4 acq, 5 osc_dead, 6 osc_too_slow, 7 osc_too_fast |
| 5 | BAND (read) | 3:0 band in use |

## Model: a Python package, sampled in time at the reference edges (numpy, scipy, control)

Inputs per corner, from block runs that CI makes at that corner: Icp up and down in each gear (and their
mismatch and leakage), R, C1, C2, R3, C3 as netlisted, f(vctrl) and Kvco for each band, the charge that the
gear switch injects into the filter, the PFD reset pulse width, divider delay, and device noise from .noise.
Outputs: the rows of shared/lock/signoff/dilaro.limits.toml named model.*; it closes the cocotb logic bench.

## Benches named by the limits file

model (command, every block in cell: block runs + model), loop (command: the corner's whole transistor deck
+ comparison with the model), match (short mismatch bench: PFD + pump + filter), logic (cocotb, no_corners),
flow (OpenROAD stock flow, no_corners).

## In step with the first cut (what the netlists and RTL now do)

- Bias currents: dilaro_bias sources ib_cp = 20 uA, ib_cml = 50 uA, ib_buf = 50 uA into diode-connected
  NFETs of the pump, prescaler and output buffer; vpreset is about vdd/2 from a buffered divider.
- The oscillator has no bias pin: its tail mirrors a kit-resistor reference inside it.
- The prescaler takes the tank AC-coupled (100 fF a side) into a replica-biased clock buffer.
- The loop bench's logic is dilaro_ctrl, the whole logic, co-simulated under Icarus (benches/cosim/ctrl.inc):
  pins clk_logic fb_cnt rst_n -> band[3:0] acq preset sel26 en_core en_cp locked ref_oob, through kit
  sky130_fd_sc_hd buffers; the bench's register writes (CTRL, BAND_SET) are made by a driver in the Icarus
  top, standing for the host.
- clk_logic: the top inverts the reference ahead of its divide-by-two, so clk_logic's rising edges fall
  half a reference period from the PFD's edges (the lock detect's phase-coherence count needs it).
- The band search runs with the pump off; the pump is enabled after it and settles 4 cycles under preset.
- GEAR_TIME resets to 64 (0.82 us): with 16 the gear changed before acquisition had settled
  (docs/notes/logic-gear-before-settled.md); with 48 the model left 6.5 ps of acquisition residue at the
  slow corner, 2.1 ps with 64 (docs/notes/logic-gear-time-slow.md).
- The pump's acquisition bank stays on in the tracking gear, its current steered to the dummy node.
