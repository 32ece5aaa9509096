# Logic: dropping the gear as the phase entered the lock detector's window made the lock slower

Seen: the model (dilaro.model.lock_run, the lock_time start: preset band, +-1 %, N = 25 and 26) with
the phase rule's twin and stand-in window edges of -40 / +40 ps, block runs build/runs/lgc-blk-tt,
-slow, -fast (LOOP_KEYS, all 16 bands). With the gear dropped once pd_ok had held a few cycles (SETTLE
= 1..4) the lock time rose from the 1.12 us of the fixed 64-cycle dwell to 1.47-1.59 us at tt (residue
at the gear change 34-46 ps against the acquisition gear's static point), and SETTLE = 15 still gave
1.07 us at tt. At slow no SETTLE below 32 reached 1 us (K = 31: 1.15 us for N = 26 +1 %).

Cause: the window is far wider than the residue that the tracking gear can take. Forcing the gear
change at fixed times (a scan of the gear edge with the same runs) showed a cliff: at tt a gear change
at 0.579 us or later gave lock at the gear change, one at 0.528 us 0.96-1.07 us; at slow 0.989 us
against 1.22 us at 0.938 us (residue -2.9 ps against -3.6 ps). The tracking gear's zero (R C1) is four
times the acquisition gear's, so the frequency error left with a residue r turns into an excursion of
about 4 r before the narrow loop removes it: the residue must be under about 2.5 ps for the 10 ps of
the lock time's criterion. The phase enters a 40 ps window 0.30-0.51 us after the start, and the
acquisition gear's tail (R_acq C1: 213 ns at slow) needs about 0.4 us more to reach 2.5 ps.

Fix: locked (and with it the gear change) waits for SETTLE cycles in a row inside the window. With
the stand-in window, SETTLE = 33 (0.42 us) gave lock_time 0.810 / 0.976 / 0.733 us at tt / slow /
fast. The slow corner's +1 % start at N = 25 (its start at 1.12 V, where the oscillator's gain is low)
sets a floor of about 0.95 us there whatever the detector. The count depends on the window's edges
(60 ps needs about 40 at slow, 20 ps no more than about 24), so it was set again from the lock
detector's measured edges.

The measured window: the lock detector dilaro_lockdet's schematic block runs (build/runs/lockdet-win3-tt,
-slow, -fast) give +-43.9 ps at tt, +-63.9 ps at slow and +-31.4 ps at fast, judging the last two
reference cycles (its history stage ANDs them: lockdet_cycles = 2 in the model). With those windows and
the same block runs, the model's lock_time (the worst of N = 25 in band 9 / 7 / 10 and N = 26 in band
4 / 3 / 5 at tt / slow / fast, each from +1 % and -1 %), by SETTLE:

| SETTLE | 33 | 37 | 38 | 39 | 40 |
|---|---|---|---|---|---|
| slow | 1.37 us | 1.152 us | 0.963 us | 0.976 us | 0.989 us |
| tt | | | 0.861 us | | |
| fast | | | 0.822 us | | |

SETTLE now resets to 38 (486 ns): the slow corner, whose window is the widest, sets it. The choice sits
at the edge of a cliff: one cycle less (37) changes the gear before the slow corner's acquisition has
settled and the lock time jumps to 1.15 us, while each cycle more adds about 12.8 ns. 0.963 us leaves
37 ns of margin under the 1 us row, the best this filter gives (the slow corner's acquisition tail sets
the floor above).

## Then: the transistor loop at slow with SETTLE 38 had not settled before the step

Seen: the whole transistor loop at slow (benches/loop.py on a copy of the tree of commit c7debc3,
SETTLE 38, run build/runs/val-loop-slow; KLU, the phase step at 1.65 us): the gear dropped at 779 ns
(576 ns after the preset's release) with a gear kick of 5.32 ps and a gear step of -5.25 ps; over the 38
cycles before the step the errors' fitted line still moved +2.81 ps (11.9 ppm; the output at -11.9 ppm):
not locked by the loop bench's rule (dilaro.loopwave: a drift of 1 ps at most over three of the tracking
gear's time constants), so static_phase_error and ref_spur were not printed there. tt and fast locked
(build/runs/val-loop-tt, -fast: gear at 869 / 958 ns, drift -0.60 / +0.46 ps).

Cause: the lock detector's window is widest at slow (+-63.9 ps against +-31.4 at fast: two inverter
delays), so the slow corner's phase enters it, and SETTLE's count ends, while the acquisition gear's slow
tail (R/4 C1, 213 ns there) is still running; the tracking gear's zero (R C1, about 850 ns) then drains
what acquisition left, slowly. The model, given the loop bench's rule and calibrated on these three runs
(its drift scaled to the transistors' at the same window: x1.13 at slow), gives at the 1.65 us step:
slow 2.5 / 1.6 / 1.0 / 0.6 ps of drift with SETTLE 40 / 48 / 56 / 64, while fast, whose narrow window
already drops its gear latest, then needs a longer run (SETTLE 56: -1.4 ps at 1.65 us, -0.1 at 1.75 us;
64: -1.4 ps even at 1.75 us). No one SETTLE gives every corner lock within the loop bench's window, and
the model's lock_time (to 10 ps) stays under 1 us only up to 40.

Not fixed: SETTLE stays 38 (the model's lock_time 0.963 / 0.861 / 0.822 us, transistors locked at tt and
fast); the slow corner's lock, static error and spur are on the pending list. The fix is the window's
corner spread: a delay that does not grow at slow (tied to the bias current, or a replica of the PFD's
own reset path), or a minimum dwell before the gear that follows the acquisition gear's tail.

## Then: a shortest acquisition dwell (MIN_DWELL)

Fix: locked, and with it the gear change, waits besides until MIN_DWELL clk_logic cycles have passed
since entering acquisition (register 8; the count is the acquisition time-out's own to_cnt, so the
logic grows by one 8-bit comparison and the register). K still judges the phase where the window is
narrow (fast: the gear came at 755 ns after the release by K alone); the dwell covers the acquisition
gear's tail where the window is wide (slow). Chosen with the model on the block runs of
build/runs/m0-{tt,slow,fast} (the model bench at each corner, tree of this change's parent): from the
loop bench's start (every filter node at vpreset in the band the bench's search picks, 9 / 7 / 10 at
tt / slow / fast, N = 25, fb and ref aligned at the release), the fitted drift of fb - ref over the 38
reference cycles before the bench's step at 1.447 us after the release, by MIN_DWELL (gear change in
ns after the release):

| MIN_DWELL | 0 | 50 | 55 | 60 | 65 | 70 |
|---|---|---|---|---|---|---|
| slow | +2.36 ps (554) | +1.53 (656) | +1.16 (720) | +0.87 (784) | +0.64 (848) | +0.47 (912) |
| tt | +0.14 (554) | +0.01 (656) | -0.02 (720) | -0.03 (784) | +0.01 (848) | +0.11 (912) |
| fast | -0.28 (733) | -0.28 (733) | -0.28 (733) | -0.22 (784) | -0.07 (848) | +0.20 (912) |

The model gave +2.36 ps at slow with no dwell where the transistor run gave +2.81 (x1.19), and at tt and
fast it missed the transistors' -0.60 and +0.46 ps by about 0.74 ps each way (the gear kick's tail, 3.0
and 6.6 ps there, which the model's switch charge does not carry whole); scaled by those, MIN_DWELL 65
gives about +0.76 / -0.73 / +0.76 ps at slow / tt / fast, 70 about +0.56 / -0.63 / +0.94. The lock_time
start (worst of N = 25 and 26, +-1 %): 0.963 / 0.861 / 0.848 us with 65 (0.963 / 0.861 / 0.822 without;
70: 0.963 / 0.912 / 0.912). MIN_DWELL resets to 65 (832 ns).

On the whole transistor loop (benches/loop.py on this tree, runs of 2026-12-20), the drift over the 38
cycles before the bench's step at 1.65 us, KLU with the step moved to 1.75 us (the run up to 1.65 us
is the bench's own; build/runs/L65-C and L70-C, read from their waves) and the bench as committed
(Sparse 1.3, build/runs/S65-C):

| run | slow | tt | fast |
|---|---|---|---|
| MIN_DWELL 65, KLU | +0.84 ps | aborted at 1.556 us (-0.39 ps to 1.55 us) | -0.81 ps (spread 0.23) |
| MIN_DWELL 70, KLU | +0.70 ps | aborted at 1.534 us | -0.84 ps (spread 0.32) |
| MIN_DWELL 65, Sparse 1.3 | +0.84 ps (spread 0.05) | -0.02 ps (0.12) | -0.37 ps (0.62) |

All lock by the bench's rule with MIN_DWELL 65 (the KLU aborts: docs/notes/loop-klu-cosh-abort.md), the
gear at 1.061 us at every corner. The fast corner's errors do not settle monotonically after the gear
change: over the runs moved to 1.75 us their line moved +2.65, -0.12, -0.81 and -1.12 ps in the windows
ending at 1.45, 1.55, 1.65 and 1.74 us (MIN_DWELL 65, KLU), so the step cannot simply move later; the
two solvers, from the same start, gave -0.81 and -0.37 ps at 1.65 us (the start's rounding moves every
later edge). The margins at 1.65 us are 0.16 ps of drift at slow and 0.18 ps of spread at fast.
