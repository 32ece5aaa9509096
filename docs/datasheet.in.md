@@HEADER@@

# Dilaro: 4 GHz integer-N charge-pump PLL on SKY130

## Features

- Integer-N charge-pump PLL for the transmit lanes of a serial-link chip: 3.90625 GHz (N = 25) or
  4.0625 GHz (N = 26) from a 156.25 MHz reference.
- Complementary cross-coupled LC oscillator (NMOS and PMOS pairs) with MOS varactors on the control
  line and a 4-bit cap_mim_m3_1 band bank (16 bands); the coil is a pi model of Q 10 outside every drawn
  block.
- Pulse-swallow divider: CML 4/5 prescaler, TSPC program counter (6) and swallow counter (1 or 2, by
  sel26); TSPC divide-by-two stages give the logic its 78.125 MHz clock and its count input.
- Tri-state PFD of resettable flip-flops with a delayed AND reset; current-steering pump with a
  replica-biased unity-gain buffer on its dummy branch; third-order passive filter in res_high_po and
  cap_mim_m3_1 with a switched zero resistor; beta-multiplier bias with start-up; CML output buffer.
- Two gears (adaptive bandwidth): acquisition with 16 times the pump current and a quarter of the zero
  resistor (nominal 8 MHz), tracking (nominal 2 MHz); a gear timer gated by a frequency-and-phase lock
  detect changes gear.
- Calibration logic in synthesisable SystemVerilog on sky130_fd_sc_hd: start-up sequencer, binary band
  search with an out-of-band flag (reference outside every band, or a dead oscillator), lock detect and
  loss of lock, an acquisition time-out that restarts a loop that does not lock (RETRY times, then parks
  it: STATUS2[5]) and only flags one that is coherent in frequency (STATUS2[4]), standby that keeps the band code (wake skips the search), warm standby (the filter
  kept at its locked voltage, the wake straight into the tracking gear), register block.
- Standby modes (by the standby pin or CTRL.standby): warm, taken from the locked tracking gear while
  HOLD_MAX allows (up to 52.4 us at reset): the pump, preset and gear switches open so the filter floats
  at its locked voltage, the oscillator stops with its tank parked near its running common mode behind a
  header, the divider is held, the bias core and a keep-alive share of the pump's bias stay on; the wake
  starts the oscillator, releases the divider on a reference edge and goes straight into the tracking
  gear. Cold, from any other state or past HOLD_MAX: everything off, the filter preset; the wake presets,
  waits for the bias and the pump and acquires in the kept band. STATUS2[3] says which wake ran. The
  relock from each, at each corner (model and transistors), and the warm standby's power are among the
  rows below; the residual phase that the divider's release leaves (up to a tank period, over the
  corners) keeps the warm relock above 0.3 us at slow and fast (README, Standby).
- Fallback bit: CTRL.hold_narrow holds the narrow (tracking) gear throughout.
- SKY130 (sky130A), 1.8 V +-5 %, -40 to 105 C; the sign-off corners are tt (1.8 V, 27 C), slow (ss,
  1.71 V, 105 C, high R and C) and fast (ff, 1.89 V, -40 C, low R and C).
- A searched band holds over the whole temperature range: a band that the search kept at either end of
  -40..105 C still reaches N x fref (N = 25 and 26) inside the pump's matched control range after the die
  has moved to the other end, at both supply ends (1.71, 1.89 V) and each corner's process, with no new
  search (the row band_hold_temp below; oscillator transistor runs with the top's tank loads,
  benches/bandtemp.py): a move of the die across the whole 145 C. Temperatures between the ends were not
  run; the check takes the two ends as the worst cases.

## Pins

### The IP's top (dilaro_pll, circuits/dilaro_pll.sp)

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.8 V +-5 % |
| vss | supply | ground |
| ref | input | 156.25 MHz CMOS reference, driven at least as strongly as a sky130_fd_sc_hd__clkbuf_16 into this pin; the PFD takes the pin directly, so a slower edge moves the static phase error (a clkbuf_4's takes it past the specification's 25 ps at the slow corner) |
| outp, outn | output | differential CML clock at fref x N, to the lane serializer's clock input |
| b3, b2, b1, b0 | input (from the logic) | oscillator band code, b3 the MSB (the logic's band[3:0]) |
| acq | input (from the logic) | 1 = acquisition gear (16x pump current, zero resistor R/4) |
| preset | input (from the logic) | 1 = the filter's control line tied to the bias block's vpreset (band search) |
| sel26 | input (from the logic) | divider: 0 = N 25, 1 = N 26 (swallow count 1 or 2) |
| en_core | input (from the logic) | 1 = oscillator, divider, output buffer and the bias block's outputs on (with en_bias) |
| en_cp | input (from the logic) | 1 = charge pump on |
| en_bias | input (from the logic) | 1 = the bias block's core and the pump's keep-alive current on: en_bias = 1 with en_core = 0 is the warm standby (the filter floats at its held voltage, the oscillator parked) |
| clk_logic | output (to the logic) | the reference divided by two on its falling edges, 78.125 MHz |
| fb_cnt | output (to the logic) | the divided clock fb divided by two, about 78 MHz |
| div_rst | input (from the logic) | 1 = the divider (prescaler and counters) held in reset; retimed onto a reference rising edge (dilaro_divsync), so its fall releases the divider on that edge |
| pd_ok | output (to the logic) | the lock detector (dilaro_lockdet): 1 when the last two reference cycles' phase error lay inside its window (about +-31 / +-44 / +-64 ps at fast / tt / slow) |
| ref_lost | output (to the logic) | the reference's loss, from the reference monitor (dilaro_refmon, on en_bias: 1 while the reference has stopped toggling, high or low, for longer than its detection time, 68-176 ns over the corners; judged in its block bench) |

### The logic (dilaro_ctrl, rtl/dilaro_ctrl.sv)

| pin | direction | function |
|---|---|---|
| clk_logic | input | the logic's clock, 78.125 MHz, from the IP |
| fb_cnt | input | the divided oscillator clock from the IP, counted by the band search and the lock detect |
| pd_ok | input | the lock detector's phase window from the IP (through a two-flop synchroniser) |
| wsign | input | the warm wake's sign flop (1 = fb late at the last comparison; through a two-flop synchroniser): read by the calibration's trial wakes and once at each warm wake; the IP has no sign flop yet (signoff/pending: wake-calibration), so it has no source there |
| ref_lost | input | the reference monitor's level from the IP: clears a reset synchroniser at once (no clock needed), which resets the lock detect and the gear and tells the sequencer (a warm standby goes cold, a running loop goes back through the preset) and STATUS2[6] |
| rst_n | input | reset, active low: asserted asynchronously, released synchronously in each clock domain |
| standby | input | standby, ORed with CTRL.standby |
| reg_we | input | register write enable, synchronous to clk_logic |
| reg_addr[3:0] | input | register address |
| reg_wdata[7:0] | input | register write data |
| reg_rdata[7:0] | output | register read data |
| band[3:0] | output | band code to the oscillator (b3..b0) |
| acq | output | gear: 1 = acquisition |
| preset | output | 1 = control line held at vpreset (off, search, pump settling, out of band, cold standby) |
| sel26 | output | divider ratio (CTRL.sel26) |
| en_core | output | bias, oscillator, divider and buffer enable |
| en_cp | output | charge pump enable |
| en_bias | output | the bias block's core and the pump's bias lines: 1 but in off and cold standby, alone in warm standby |
| locked | output | lock detect: the phase inside the lock detector's window (pd_ok) for SETTLE cycles in a row, with the frequency coherent, and MIN_DWELL cycles since entering acquisition (in a warm loop: WARM_SETTLE cycles inside judged windows and the first judged window good); held low while the warm wake's calibration is due (calibration enabled, no valid code: the first lock of a cold start shows once the calibrated warm wake has relocked); falls at once when the reference is lost |
| ref_oob | output | the band search found the reference outside every band, or no fb_cnt edge (a dead oscillator) |
| wcode[6:0] | output | the warm wake's fine delay-line code (CAL_CODE): learned by a successive approximation over trial wakes after the first lock, stepped by one at every later warm wake; changes only while en_core = 0 or at a warm loop's step edge; to no block of the IP yet |
| div_rst | output | 1 = hold the divider in reset: while en_core = 0, and one cycle that ends a cycle before the preset's release |

## Register map

Eight-bit registers, written synchronously to clk_logic (as the project's page of blocks and ports,
section "Logic", gives them).

| addr | name | bits |
|---|---|---|
| 0 | CTRL (reset 0x00) | 0 enable, 1 standby, 2 hold_narrow (fallback: narrow gear only), 3 sel26, 4 band_force, 5 restart (a one-cycle pulse, reads 0); a write that changes sel26 restarts as bit 5 does (the band and lock found for one N do not hold for the other: the search again, or BAND_SET under band_force; in standby the wake then searches) |
| 1 | BAND_SET (reset 8) | 3:0 band used when band_force = 1 |
| 2 | GEAR_TIME (reset 64) | the longest acquisition dwell, in clk_logic cycles from the frequency coherence (0 acts as 1) |
| 3 | LOCK_CFG (reset 0x53) | 3:0 k: coherence windows of 2^k cycles; 7:4 t: the acquisition time-out, 2^(t+5) cycles in the loop without lock (t = 5: 1024 cycles, 13.1 us): a loop that is not coherent restarts (STATUS2[2], up to RETRY times in a row, then FAIL), a coherent one only sets STATUS2[4]; 0: none |
| 4 | STATUS (read) | 0 locked, 1 search_done, 2 ref_oob, 3 lol_sticky (write 1 to clear), 4 acq, 5 osc_dead, 6 osc_too_slow, 7 osc_too_fast |
| 5 | BAND (read) | 3:0 band in use |
| 6 | SETTLE (reset 38) | K: cycles in a row with pd_ok = 1 (and d = 1) before locked rises (0 acts as 1) |
| 7 | STATUS2 (read) | 0 pd_ok (synchronised), 1 coherent (frequency), 2 timeout_sticky (the acquisition time-out fired with the loop not coherent: a restart, or FAIL; write 1 to clear), 3 wake_cold (read only: set at a wake that took the cold path after a standby, SLEEP -> BIAS; cleared at a warm wake, HOLD -> WAKE, and by enable = 0), 4 to_coh_sticky (the time-out fired with the loop coherent: no restart; write 1 to clear), 5 lock_fail (read only: the sequencer in FAIL), 6 ref_lost_sticky (the reference was lost: the reference monitor's ref_lost through its reset synchroniser; write 1 to clear); 7 reads 0. A write clears a sticky bit only where it writes 1; a set and a clear in the same cycle leave it set |
| 8 | MIN_DWELL (reset 65) | the shortest acquisition dwell: locked (and with it the gear change) waits until this many clk_logic cycles have passed since entering acquisition (the preset's release or a loss of lock); 0: no wait. A value at or above the time-out's 2^(t+5) cycles lets the time-out fire first |
| 9 | HOLD_MAX (reset 16) | warm standby's longest stay, in units of 256 clk_logic cycles (3.2768 us; 16: 52.4 us): after that many cycles in HOLD (HOLD_MAX as it stood at HOLD's entry; a write during HOLD counts from the next standby) the standby goes on cold (SLEEP: bias off, preset on); 0: no warm standby, every standby cold |
| 10 | WARM_SETTLE (reset 8) | WK: cycles in a row with pd_ok = 1 (and d = 1), counted inside judged coherence windows, before locked rises in a warm loop, which waits besides for its first judged window to end good (0 acts as 1) |
| 11 | RETRY (reset 3) | 3:0 the acquisition time-out's restarts in a row (no lock between them) before the sequencer parks in FAIL; 0: the first time-out parks; the count is cleared by locked, a host restart (CTRL), standby and enable = 0 |
| 12 | WAKE_WAIT (reset 8) | the warm wake's wait from en_core to the warm loop (en_cp), in reference cycles, rounded up to whole clk_logic cycles (two reference cycles each), one clk_logic cycle at least: 8 = 4 cycles, 51.2 ns |
| 13 | CAL_CODE (reset 0x00) | the warm wake's fine delay-line code (the wcode pins): read 6:0 the code, 7 cal_valid (a code learned by a calibration or written); write: 6:0 the code and cal_valid = 1 (the host's seed; it ends a calibration under way). enable = 0 clears cal_valid and keeps the code; a restart, a cold standby and a cold wake keep both |
| 14 | CAL_CTRL (reset 0x01) | 0 cal_dis (1: no calibration standby and no per-wake step, the code stays as written; reset 1 while the top holds neither the fine delay line nor the sign flip-flop, so that wsign has no source: a calibration would then walk the code to 127), 1 cal_run (write 1: the next warm standby's wake calibrates; reads 1 until that calibration starts), 2 range_end (read only: a per-wake step went past 0 or 127, sticky; the next warm standby's wake then calibrates; write 1 to clear, and a calibration's end clears it), 7:3 read 0 |
| 15 | (none) | read 0, writes ignored |

## Specification rows

@@ROWS@@

## Stretch rows (printed, gate nothing)

@@STRETCH@@

## Power by block at the fast corner

@@POWER@@

## The charge pump's layout

@@AREA@@

## Plots

@@PLOTS@@
