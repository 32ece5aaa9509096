# The loop decks' tank at an 8 ps step: a phase wander of the simulator's, which the lock rule saw

## Seen

The fast corner's lock deck walked in its tracking gear long after the gear change: its error went from
-1.0 ps at 1.3 us to -7.4 ps at 2.5 us and its lock rule's line moved -0.7 to -1.8 ps over every 38-cycle
window from 1.5 to 2.6 us (development run e_diag of 2026-12-22, a copy of CI's fast lock deck of e7f51c4
run on to 2.6 us without the step). The model's own lock run at that corner's block figures settles within
0.2 ps 1.0 us after its gear change, and the linear loop's slowest mode there decays in 0.22 us
(docs/notes/loop-deck-numerical-scatter.md). Seven fast lock decks of trees with the same start gave
-0.27 to -1.66 ps over the lock window, so the lock rule at fast was met or missed by the draw.

## Cause

The tank's frequency at a given control voltage wandered by parts per million in the simulator, and the
loop followed it.

**What the loop did.** The per-cycle figures of e_diag from 1.0 to 2.6 us, by hand (2026-12-23):
- The zero resistor's mean voltage (vctrl - v(C1), one reference period at a time) is a straight function
  of the error: 0.144-0.167 mV a ps in four windows from 1.25 to 2.6 us, all crossing zero at -6.05 to
  -6.58 ps. So the pump's static point stood still at about -6.2 ps, and C1 charged at (vctrl - v(C1)) /
  (R C1) with R C1 = 0.43 us. The pump and filter were not what moved.
- The divider was not what moved either. The fb edge lies 144.50 +- 0.05 ps after a tank crossing
  throughout, and the tank's phase at the reference edges walks with the error.
- The tank's phase is not the integral of its control voltage. A fit of the errors to
  e0 - (Kv / f) * integral(v_ctrl - v_lock) dt (Kv, v_lock and a constant free) over 1.03-2.6 us leaves a
  residual that swings by +-1 ps with a period of about 1.3 us (rms 0.58-0.69 ps). A slow path (the control
  voltage low-passed at 50 ns to 1.6 us) cuts that rms by 5 % at most. Fitted over 1.3-2.6 us alone,
  the oscillator's gain comes out at -20 to -33 MHz/V, against its 198-207 MHz/V. With the gain held at
  204 MHz/V, the control voltage that would lock the tank in 16-cycle windows runs 0.8404, 0.8406, 0.8402
  V from 1.4 to 2.5 us: the tank's frequency at one control voltage moved by about +-12 ppm.
- The tank's swing (rms of ta - tb, 0.99137-0.99165 V) moves with it. Its common mode (1.09922-1.09934
  V), the bias lines and the control line's ripple stand still.

**The simulator's part.** The trapezoidal rule slows an undamped oscillator of frequency f, at a step h,
by (2 pi f h)^2 / 12 (docs/notes/vco-step-frequency.md). The oscillator and coil alone, band 1010 at the
fast corner, vctrl 0.8405 V through the filter's R3, give 3.938568 / 3.948332 / 3.950769 GHz at 8 / 4 / 2 ps
(development runs A, A4, A2, 3 us each, 2026-12-23). That is a constant of 5.1e-5 per ps^2,
against the formula's 5.13e-5, with the unslowed tank at 3.95158 GHz. So 8 ps slows it by 0.33 % (3300
ppm, 13 MHz) and 5 ps by 0.13 %.

At 8 ps, the loop deck takes 824 points a reference period, all but about 50 of them at the 8 ps bound.
The points cut short cluster at the reference's edges, 4 to 8 of them under 1 ps at each edge. How many
fall there varies from window to window (3.9-6.1 and 5.4-8.1 per edge), as the edges of the PFD, the
pump's switches, the divider and the co-simulated logic's bridges fall in and out of one another's steps.
Each short step changes that period's lag:
- With the reference on a node of its own beside the tank (run B), the tank ran 22 ppm faster than
  without it (A).
- Swept through a whole tank period against the reference's edges, it stayed within +-0.1 ppm.
So the loop deck's +-2 ppm is most likely a change in how many steps are cut short, not in where they
fall. Their count varies by about 2 an edge from window to window, against about 5 ppm a short-step
cluster at B's rate. This is an inference: no single figure of the step pattern was found to follow the
residual, and the per-window time average of (2 pi f h)^2 / 12 moves by only +-1.5 ppm, without
following it.

What settles it is the step itself:
- **Scatter.** A resistor divider on a node of its own moves the 520 ns fast deck's errors by 0.26 ps rms
  (0.58 largest) at 8 ps, 0.022 ps rms (0.062) at 5 ps and 0.0004 ps (0.002) at 4 ps (development runs
  v0/v1, p5a/p5b, v3/v8).
- **The fast deck run on to 2.6 us at 5 ps** (development run e_d5, 2026-12-23, the same copy as e_diag
  with its step alone changed). The fit above leaves a residual of 0.027 ps rms (0.09 ps from end to
  end, against 0.69 and 2.38 ps at 8 ps), with the oscillator's gain at 221 MHz/V. The error goes from
  -8.75 ps at 1.03 us to -4.64 ps at 1.44 us, then creeps to -5.18 ps at 2.46 us. The zero resistor's
  voltage decays meanwhile, from 0.091 to 0.007 mV. The lock rule's line over 38 cycles moves -0.20 ps
  at most from 1.63 us on, and -0.03 ps at 2.6 us.
- The same copy at 4 ps (e_d4) stopped at 1.04758 us on "Timestep too small" (node vrst#branch). This
  was not looked into further, since 4 ps is not the bench's step.

| fast lock deck, window's end | 1.63 us | 1.78 | 1.98 | 2.19 | 2.39 | 2.60 |
|---|---|---|---|---|---|---|
| line over 38 cycles, 8 ps (e_diag), ps | -1.48 | -1.50 | -0.93 | -0.92 | -1.75 | -0.96 |
| line over 38 cycles, 5 ps (e_d5), ps | -0.03 | -0.21 | -0.16 | -0.13 | -0.08 | -0.03 |

## Fix

The loop bench's largest step is 5 ps (benches/loop.py's TMAX_PS, netcheck's LOOP_TMAX). That is 51
points a tank period, the 50 a cycle that a frequency needs with the trapezoidal rule. Both of a corner's
decks use it, so the standby deck's relock is timed against a static error of the same numerics.

## Cost

The 520 ns fast deck ran side by side at 8 and 5 ps: 577 against 850 CPU-s (1.47 times), with 67254
against 105446 points (development runs q8 and q5, 2026-12-23). So each accepted point costs 6 % less at
5 ps, since Newton needs fewer iterations from the smaller step's prediction. The six loop decks are most
of CI's time, so CI's CPU rises by about a third, and its wall time with them (docs/runs.md).

## The loop bench at 5 ps

By-hand runs of the loop bench on this tree (build/runs/t5-fast and t5-slow, 2026-12-23, the two benches
side by side with up to six more simulators beside them, extracted pump):

| figure | fast, 5 ps | fast, 8 ps (CI of 36fa94b) | slow, 5 ps | slow, 8 ps (CI) |
|---|---|---|---|---|
| lock rule: the line over the last 38 cycles, ps (bound 1) | -0.156 | -0.884 | +0.923 | +0.757 |
| static_phase_error_ps | 4.87 | 4.36 | 2.88 | 3.15 |
| model_error_pct (bound 20) | 1.05 | 3.21 | 9.82 | 13.54 |
| model_error_deck_point_pct | 1.11 | 3.24 | 5.13 | 1.94 |
| deck_lock_offset_pct | -0.209 | -0.018 | +0.196 | +0.399 |
| relock_time_us | 0.227 | 0.201 | not relocked | not relocked |
| the two decks' transients, s | 3747 | | 3277-3281 | |

- At fast the tracking gear now settles as the model's does: its line moves -0.16 to -0.21 ps over every
  window from 1.65 us to the step.
- At slow the lock rule's margin is the corner's own tail. The line moves +1.32 ps over the 38 cycles
  ending at 1.6 us and shrinks by about 0.07 ps every 50 ns: +1.04, +0.97 and +0.92 ps at 1.91, 1.96 and
  2.0 us. That is the acquisition tail that gear-drop-settled and loop-deck-length describe, and no
  longer a draw of the simulator's: two 5 ps runs of one circuit differ by about 0.02 ps.

## What it means

- The fast corner's slow walk, and the lock rule's spread at fast, were the simulator's, not the tracking
  gear's.
- A change of the top now re-draws the lock decks' errors by about 0.02 ps instead of 0.3 ps. Slow's
  margin (0.08 ps) is the one left to watch, and it is the circuit's.
- The deck's oscillator still runs 0.13 % slow, against the tables' 0.08 % (4 ps). The tables' offset
  at the deck's lock voltage moved by about -0.2 % at both corners, as the step's lag predicts. The step
  comparison with the model improved at both corners (13.54 to 9.82 % at slow). The comparison with the
  model moved to the deck's own lock point went from 1.94 to 5.13 % at slow, which is not yet explained.
