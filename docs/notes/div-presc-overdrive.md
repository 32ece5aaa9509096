# Prescaler: a large input moved the clock bus's common mode, and the latches lost their state

**Seen.** With the real tank at the fast corner (0.69-0.74 V peak a side in the review's runs) the prescaler divided by
3/4 and the chain counted 17-19 instead of 25/26 at every control voltage, so the fast loop could
not lock. Under an ideal sine the chain counted 25 up to 0.55 V a side and 19 from 0.6 V
(fast, 4.0625 GHz, N = 25; scratch runs in build/runs/div-exp, the first-cut prescaler). In the
run at 0.7 V (build/runs/div-diag, deck diag.sp, fast) every prescaler cycle lost one input
period (3, 3, 3, 3.95, 3, 3: a race through one flip-flop) and the held latch outputs drooped
during the hold phase. The same chain at 0.5 GHz and 0.7 V divided by 2/3 (slow edges, a
different and expected failure of a sine-driven CML divider far below its band).

**Diagnosis** (all at fast, 4.0625 GHz, schematic):
- The input pair's common source node (tb) follows the higher of its two gates, so with a large
  drive it swings at twice the input frequency: 0.46-0.69 V at 0.7 V a side against 0.40-0.52 V at
  0.4 V. Its capacitance (mostly the 160 um tail device's drain junction) takes a 2f current that
  the on transistor draws through the clock bus's loads and their common 299 ohm resistor: the
  bus common mode moved 0.41 V peak-to-peak at 8 GHz with 0.7 V a side, 0.23 V with 0.4 V.
- Replaying the recorded clock bus of the failing run into the six latches (input buffer removed,
  ideal sources on ckp/ckn; build/runs/div-diag, rp_rec.sp) reproduces the 19 count; the same
  differential clock with its common mode held at its mean (rp_flatcm.sp) counts 25. So it is the
  bus common mode, not kickback into the buffer and not the differential clock.
- The latches' tail nodes follow the bus common mode; their capacitance (the 40 um tail device's
  drain junction) then takes or gives a 2f current comparable to the 250 uA tail: in the dips, in
  the middle of each clock phase, the hold pair is starved and the latch forgets. Removing only the
  latch tails' drain junctions (ad = pd = 0, rp_noj.sp) makes the recorded bus count 25.

**Fix** (circuits/dilaro_presc45.sp; ports unchanged, the oscillator unchanged):
- A cap_mim_m3_1 of about 1 pF (22 x 22 um) from the bus's common load node vtop to vdd: the 2f
  common-mode current then sees only the two 513 ohm loads in parallel, not the 299 ohm common
  resistor as well. The differential clock does not pass through vtop, so the gain is unchanged.
  This alone moved the top of the window at fast from 0.55 V to beyond 1.2 V a side.
- The low end, which failed at slow from 0.3 V (the open item of div-presc-slow-sensitivity.md),
  moved with the latch current: six latch tails of 150 uA (was 250 uA; m 6 of the 25 uA unit) with
  2.6 kohm loads (w 0.69, l 3.9), the same 0.39 V swing. Why this helps was not separated by runs;
  the likely reasons are that the clock pairs (W 3) steer fully with a smaller clock swing at less
  current (less overdrive), and that slower latches free-run nearer the input band, where a
  frequency divider is most sensitive (their free-running frequency was not measured). The chain now counts at slow
  down to 0.10 V a side, the bottom of the swept grid (it failed at 0.24 V with the 250 uA latches
  and the bus decoupled), and the prescaler draws less than before (2.24 mA at tt against 2.81 mA).
- Tried and not kept: short (L 0.15) tails everywhere, which cut the tail junctions by 4x, fixed the
  top but lost the bottom (0.2 V failed at fast); a 1.5 mA input buffer with a wider pair (0.24 V
  passed at slow, 0.2 V did not); wider (W 5) latch clock pairs (no better).

**Figures** (schematic; `python3 -m dilaro.vco --corner C --div-window` and `--div-tank --bands ...`,
run folders build/runs/div-window-C and build/runs/div-tank-C):

| corner | ideal-sine window, N = 25/26 at 3.906/4.0625 GHz | tank swing per side (bands, vctrl 0.35/0.9/1.35 V) | tank points counting 25 and 26 | margin below / above |
|---|---|---|---|---|
| tt | 0.10-1.5 V, the whole grid | 0.519-0.678 V (bands 0, 5, 7, 9, 15) | 15 of 15 | 5.2x / 2.2x |
| slow | 0.10-1.5 V, the whole grid | 0.355-0.572 V (bands 0, 4, 7, 15) | 12 of 12 | 3.5x / 2.6x |
| fast | 0.10-1.5 V, the whole grid | 0.658-0.782 V (bands 0, 5, 6, 7, 10, 11, 15) | 21 of 21 | 6.6x / 1.9x |

No fail was found at either end of the grid, so the margins are lower bounds. The divider chain
(prescaler, converter, counters, div2, 50 uA bias) draws 2.45-2.62 mA over the corners in the tank
bench; the prescaler alone 2.24 mA at tt (benches/blocks/div_chain.sp, 0.5 V a side).
