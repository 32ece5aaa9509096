# The lock deck's lock rule is met at slow and fast by a quarter of its bound

## Seen

CI's clean-clone run of commit e7f51c4 (2026-12-22) met lock_corners at every corner, but the lock rule
(dilaro.measure.locked over the last 38 cycles before the step: the errors' fitted line moving at most
1 ps) was met with little to spare. The errors below are averaged over 100 ns, from the lock decks' waves
of that run; the gear changed at 1.061 us at every corner.

| corner | line over the window | error at 1.3 us | at 1.6 us | at 2.0 us | gear gap |
|---|---|---|---|---|---|
| tt   | +0.025 ps | -5.04 ps | -5.16 ps | -5.27 ps | 2.39 ps |
| slow | +0.757 ps | -5.16 ps | -3.89 ps | -2.51 ps | 0.66 ps |
| fast | -0.884 ps | -1.09 ps | -2.71 ps | -4.51 ps | 9.09 ps |

- At fast the gear change moved the error from -10 ps to -1.1 ps within 0.25 us, and a slower part then
  took it back towards the tracking gear's static error. Fitted over 1.5-1.9 us, that part decays with
  about 0.37 us and had about 1 ps still to go at 1.9 us.
- At slow the tail is the zero's own (R_track C1 = 0.86 us): 2.7 ps over the last 0.7 us.

## Cause

The deck judges the lock 0.94 us after the gear change. That is two to three of the tracking gear's
slow time constants, and the size of what is left of the tail depends on the state the gear change
leaves: the gear gap (pump-gear-gap), the acquisition's own tail at slow and the start's phase. A change
anywhere upstream moves the margin by a fraction of a picosecond:
- the start hold on the tank took fast to -1.51 to -1.66 ps (docs/notes/vco-hold-capacitance.md);
- the standby mends of commit 0f53ac5 moved the cold release's first error at tt from -107 to +50 ps
  (side-by-side short runs, docs/runs.md).

## What it means, and the fix that is not built

- Any block that enters the top (the start hold and the line, the reference monitor) risks lock_corners
  at slow or fast by chance, not by a fault of its own.
- The rule itself stays. Easing it would hide a loop that is still moving.
- The fix is the gear's drop on settled phase, with the gear gap closed: the pending rows
  gear-drop-settled, pump-gear-gap and loop-deck-length. Alternatively, a lock deck judged later at the
  corners whose tail is slow, at the cost of CI time.
- Until one of them is built, a change of the top, of the logic that the decks co-simulate or of the decks
  themselves lands only after the whole loop bench has run at slow and fast: the operating point alone is
  not enough (a new node can tip it: the counters' new held state of the wake's residual work failed it at
  slow, docs/runs.md), and neither is a small move of the loop's start.

## Seen again: the margin lies within the decks' numerical scatter

CI's clean-clone run of commit 5352adf (the calibration's logic with its tie and ports, the reference
monitor back in the top; 2026-12-22) failed lock_corners at fast: the lock window's line moved -1.603 ps
against -0.884 ps before, and tt's +0.025 became -0.816 and slow's +0.757 became +0.882. The loop's start
had hardly moved (the cold release's first error -270.3 against -271.3 ps at fast, the gear change at the
same edge, the gear gap 8.91 against 9.09 ps), and the 100 ns means of the error kept their path within
0.5 ps. The single errors, cycle by cycle, differ between the two runs by up to +-0.7 ps in the tracking
tail (1.2-2.0 us at fast): the simulator's own scatter, which any change of the netlist's nodes or of the
co-simulated logic's ports re-draws, while the circuit's trajectory stays. A line fitted to 38 such errors
moves by several tenths of a picosecond with that scatter, so a margin of 0.12 ps at fast (0.24 at slow)
is chance.

The earlier estimate of this note (a 0.15 ps move of the start is far from the margin) held for the
start's effect on the trajectory and missed the scatter. What follows for the lock rule: either the
tracking tail is settled well inside the bound (the gear gap closed, the gear's drop on settled phase), or
the scatter is made smaller than the bound (a shorter largest time step in the lock window, more cycles
in the fit). Both change the decks and CI's cost, and neither is built. The calibration's logic and the
monitor were taken out of the top again for that reason (docs/runs.md), with the loop decks as they
were in the landed tree.

## Measured: what the scatter is

docs/notes/loop-deck-numerical-scatter.md (2026-12-22): the wander is the simulator's, amplified at the
decks' 8 ps largest step (an isolated resistor node moves the errors by 0.26 ps rms; at 4 ps by 2 fs), and
the fast corner's own tail over the lock window is about -1.2 ps by the seven runs so far, so its lock rule
is decided by the draw on the landed tree too. Changes of the logic now land without new co-simulated pins
(the decks' netlists unchanged, checked byte for byte on a 520 ns deck).
