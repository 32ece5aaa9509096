# Gear drop on settled phase: what the model says sets the lock time and the deck's length

**Why.** Issue 19 asks for the gear to drop when the phase has settled, measured by something that does
not scale with inverter delay (the lock detector's window is 2:1 over the corners), for a cold lock in
0.6 us (lock_time_06us) and a shorter transistor deck. Before a comparator is designed, the model was
asked which measure would serve and what each part of the loop costs in time.

**How (model only; nothing of it is built).** The sampled model (dilaro.model) with each corner's
parameters from this session's CI run of commit ff1a5d2 (the model bench's block-run logs in
build/signoff/dilaro/spec/model/C/blocks, read back into the parameter dictionary without a new run).
The logic is the GearLogic twin at its register reset values, or with the lock detector's pd_ok ANDed
with a settling measure and MIN_DWELL 0. The measure is the voltage across the zero resistor,
v_ctrl - v_C1, sampled at clk_logic's edges, 3.2 ns after the reference edge when the pump is idle.
It is R C1 dv_C1/dt: zero once the integral path has stopped moving. The threshold is a voltage that
a bias could set (I R of the pump's own kind), not a delay. The starts are lock_time's: the band the
search picks, +-1 %, N = 25 and 26. The reference is moved by k/8 - 1/2 of a tank period, k = 0..7, so
32 starts a corner. "lock" is lock_time (within 10 ps, after the gear change). "t1" is the first
reference edge from which the error stays within 1 ps of its final value, which is roughly what the
transistor deck's lock rule needs before the step. What-ifs: "gap 0" sets the acquisition gear's
zero-charge offset to the tracking gear's (the pump's gear gap closed), and "q 0" sets the gear
switch's charge to zero. The study's runs last until 1.5 us after the gear change, at
least 2.5 us, and "lock" is read against the mean of their last 20 errors. The model bench's own
lock_run lasts at least 3 us. At slow the tracking gear is still creeping then, so the two read
different final values. With the bench's run, the same 8 phases at the reset values give 0.874 /
1.107 / 0.848 us at tt / slow / fast. The 1.107 us is slow, N = 26, +1 %, phase 1 of 8: the error
leaves the 10 ps band around the later final value after the gear change. Taken over start phases,
lock_time would therefore miss lock_time_1us at slow, so the model bench still takes it from the
aligned start only. The scripts and their outputs are in build/runs/settle-study (not part of the
project).

**Worst over the 32 starts (us after the release):**

| corner | rule | lock | t1 | gear change |
|---|---|---|---|---|
| tt | reset (SETTLE 38, MIN_DWELL 65) | 0.874 | 1.254 | 0.848-0.874 |
| tt | v_R < 1 mV, 8 in a row | 0.861 | 1.350 | 0.797-0.861 |
| tt | v_R < 4 mV, 8 in a row | 0.694 | 1.690 | 0.630-0.694 |
| tt, gap 0 | reset | 0.873 | **0.768** | 0.848-0.873 |
| tt, q 0 | reset | 0.874 | 1.242 | |
| tt, gap 0 | v_R < 4 mV, 8 | 0.694 | 1.677 | |
| slow | reset | 0.976 | 2.157 (not settled at the run's end) | 0.848-0.976 |
| slow, gap 0 | reset | 0.976 | 2.163 | |
| slow, gap 0 | v_R < 1 / 2 / 4 mV, 8 | 1.117 / 1.117 / 1.027 | 2.05-2.12 | GEAR_TIME's cap (1.117) |
| fast | reset | 0.848 | 1.005 | 0.848 |
| fast, gap 0 | reset | 0.848 | **0.454** | |
| fast, gap 0 | v_R < 1 / 2 / 4 mV, 8 | 0.566 / 0.528 / **0.490** | 0.454 | 0.46-0.57 |

**The acquisition gear alone** (tt/slow/fast, N = 25, +1 %, no gear change): R_acq C1 = 155 / 213 /
112 ns (C1 68.1 / 76.6 / 60.1 pF, R_acq 2.27 / 2.78 / 1.87 kohm: the filter's RC spreads 1.9:1 over
the corners). v_R at 0.5 / 0.9 / 1.4 us: -5.1 / -0.18 / -0.005 mV at tt, -29 / -3.4 / -0.23 mV at slow,
-0.03 mV from 0.5 us at fast. At slow the error is -41 ps at 0.5 us and -2.4 ps at 0.9 us against its
static +2.44 ps. At slow, then, the acquisition gear is still about 5 ps from its own static point when
MIN_DWELL's 65 cycles end. A longer run (8 us) shows the tracking gear creeping the last 5-8 ps for
about 3 us after the change.

**The deck's start** (the transistor deck's residues +0.19 / +0.31 / +0.29 %; 8 start phases): the
worst |drift| over the 38 edges before a step at T after the release (ps; the lock rule's bound is 1).
With the reset values: tt 1.28 at 1.2 us, 0.15 at 1.4; slow 0.22 at 1.2 (a zero crossing), 1.05 at
1.4, 0.90 at 1.6, 0.70 at 1.8; fast 2.42 at 1.2, 0.13 at 1.4. With gap 0: tt 0.16 from 1.0 us; fast
0.16 from 1.0 us; slow unchanged (1.05 at 1.4, 0.71 at 1.8). With SETTLE 16 and MIN_DWELL 0 the
slow corner drifts 4.3-11.5 ps at every T up to 1.8 us.

**What-if: the zero resistor trimmed at slow** (model; r_track and r_acq x 0.727, so that R_acq C1 is
tt's 155 ns; every other element as built). The worst over the 32 lock_time starts: lock 0.912 us, t1
1.04 us (2.16 untrimmed). The linear figures stay inside their rows: tracking bandwidth 1.51 / 1.64 MHz
at N = 25 / 26 (row 1.4-2.6), peaking 1.28 / 1.20 dB, acquisition 6.0 / 6.5 MHz (5.6-10.4), 1.31 /
1.23 dB. The deck's start: a drift of 0.44 ps at 1.2 us and 0.16 at 1.4 (1.05 untrimmed); with the gap
closed as well, 0.11 ps from 1.0 us. The same trim upward at fast (x 1.38) puts N = 26's tracking
bandwidth at 2.62 MHz, over its row, and fast's t1 at 1.40 us (its gap then dominates): so the trim is
needed downward only, where R C1 runs high.

**What it says.**
- The pump's gear gap (the two gears' static points 2.9 / 0.7 / 5.3 ps apart at tt / slow / fast) sets
  the tracking gear's tail at tt and fast. With it closed the loop is within 1 ps of its final value
  0.77 us (tt) and 0.45 us (fast) after the release from +-1 %. The deck's step could then come about
  1.0 us after the release at those corners instead of 1.8. The gear switch's charge costs nothing
  that matters (q 0: 1.242 against 1.254 us).
- At slow the deck's length and lock_time are both set by the acquisition gear's own tail
  (R_acq C1 = 213 ns, 1.9 times fast's). Within 10 ps comes at 0.59-0.76 us in the acquisition gear
  alone, so **lock_time_06us cannot be met at slow by any gear rule with today's filter**. It needs a
  faster acquisition tail there. The filter's resistor (res_high_po units) and C1 (cap_mim_m3_1 units)
  both grow at slow, so their product spreads 1.9:1; a zero resistor trimmed against the reference
  (for instance an RC replica counted by the logic, which sets a trim of R) would hold R C1 near tt's
  at every corner. The mission's gear ratios (16x the pump current, R/4) are fixed, so the ratio
  cannot be changed instead.
- A settling measure on v_R does what it should where the acquisition settles fast. At fast, with
  the gap closed, it drops the gear at 0.46-0.57 us and locks in 0.49 us (4 mV). At tt it drops the
  gear earlier (0.63-0.69 us at 4 mV), but the tracking gear then inherits more of the integral
  path's tail (t1 1.69 us against 1.25). At slow it reaches 1-2 mV only at GEAR_TIME's cap (1.117 us), and at 4 mV
  it drops the gear at 0.87-1.03 us with the tail still there (t1 2.12 us).
  So the measure alone shortens neither the lock time nor the deck. With the gap closed and a faster
  slow-corner acquisition it would.
- The comparator that measure needs is not trivial: a few mV on the filter's two nodes across a
  0.35-1.35 V common mode, with no switch on the filter (a sampling switch's 1 fC on the 1 pF C2 would
  move the control line by 1 mV a sample) and an offset well under a millivolt (for 0.3 mV of sigma, at an
  estimated 5 mV um of threshold mismatch, a pair of about 280 um^2, whose gate capacitance, over 2 pF,
  would then sit on C2's 1 pF node). Not designed.

**Order that follows.** (1) The pump's gear gap closed at fast and tt (the drawn pump: layout and
extraction). (2) The acquisition tail at slow shortened (the zero resistor trimmed down where R C1 runs
high). With both, the model puts the deck's step about 1.0-1.2 us after the release at every corner,
against 1.8 today.
(3) Only then the settling measure, which decides when to drop the gear once both tails are short. The
pending rows gear-drop-settled, lock_time_06us and loop-deck-length say so.
