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
