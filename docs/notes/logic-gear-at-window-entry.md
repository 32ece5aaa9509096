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
