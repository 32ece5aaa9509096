# Loop decks: CI on a clean clone of 09970d7 did not end within its 10800 s

**Seen.** The stop of issues 38 and 39 (main at 09970d7) did not land: CI on a clean clone ran for more
than 10800 s and was ended while `signoff run signoff/dilaro.toml` was still at work (its progress lines
show only the lock check's line from 449 s to 10654 s, so where its time went is not in the log). The
session's own clean-clone runs of the same code that afternoon (c28a, c28b) ran the loop decks at about
7-10 simulated ns a minute and would have needed about four hours (docs/runs.md).

**Cause.** The loop bench sets CI's time, and its decks were long for the machine's pace:
- The standby deck (2.16 us) and the lock deck (1.965 us) of each corner run side by side. On this
  session's machine (2026-12-25 evening, 8 cores) a lone lock deck took 533 s for its first 150 ns at tt
  (about 3.55 CPU-s a simulated ns once the tank runs; build/runs/pace-tt), and eight copies at once ran
  at the same pace with waves byte-equal to the lone run's (build/runs/pace8-1..8). The 2.16 us deck
  alone then needs about 128 minutes, and beside the model benches, the logic, the flow, the band-hold
  bench and the pump's configuration (10-15 processes on the 8 cores in the first half hour) more.
- The block runs that feed the model comparison ran before the decks, one at a time: four minutes or so
  more before the decks started.
- Nothing else in CI comes near: the builds, the RTL benches and the 1113 tests take about 2 minutes,
  the logic bench 486 s alone (its block runs 361 s; build/runs/logic-now), and the faults, which follow
  the spec runs, about one logic bench's time.

**Fix.**
1. The lock deck's phase step at 1.6 us in place of 1.7 (benches/loop.py T_STEP_NS): the deck is 1.865 us.
   The lock rule is judged over the 243 ns before the step and at least 480 ns after the gear change
   (1.541 us), which 1.6 us still leaves.
2. The standby deck's pin 300 ns after the quick lock's gear change in place of 600 (0.44 of the tracking
   gear's R C1 at slow; STBY_ON_NS 300, STBY_OFF_NS 500), still 200 ns high; the deck is 1.86 us in place
   of 2.16, so neither deck sets the bench's time alone.
3. The block runs for the model run beside the two decks instead of before them (the decks need nothing
   of theirs, nor they of the decks').
4. The transients with ngspice's KLU solver in place of Sparse 1.3: the same 150 ns lock deck at tt, two
   runs of each side by side beside other runs (build/runs/var-v1, v1b, v2, v2b), took 556 / 566 CPU-s
   with Sparse and 421 / 405 with KLU (26 % less). reltol=2e-3 was tried for cost too and stopped at 20 ns
   on "timestep too small" (var-v3, v5), besides loosening what the netlist check guards: not taken.

KLU had been dropped before because it aborted at tt on the circuit of 2026-12-20 (a Newton iterate of
-530 V across a varactor, whose kit model's cosh overflowed; docs/notes/loop-klu-cosh-abort.md). So it
was taken only after all six decks of this tree ran through with it. ngspice and the co-simulated logic
are deterministic (the eight pace runs above gave byte-equal waves), and the by-hand run folder holds the
same netlists as signoff's (the cells' text equal but for comments, the header the same model files, with
signoff's seed line, which no deck here uses), so the decks that ran through here are the decks CI runs.
A change of the top may bring the abort back: --solver sparse runs the same decks with the default solver
to tell, and the abort, if it comes, fails the bench (no fallback).

**Checked** (by-hand loop benches of this tree at the three corners with KLU, side by side, and the slow
corner's with Sparse beside them; 2026-12-25 22:01 to about 00:00, build/runs/ver/klu-C and sp-slow;
extracted pump, the other blocks' schematics):

| figure | slow | tt | fast | limit |
|---|---|---|---|---|
| locked (the errors' line over the lock window before the step at 1.6 us) | 1 (+0.258 ps) | 1 (+0.029 ps) | 1 (-0.039 ps) | 1 (line within 1 ps) |
| gear_kick_ps | 0.508 | 0.444 | 0.636 | 15 |
| static_phase_error_ps | 1.052 | 1.217 | 3.081 | 25 |
| ref_spur_dbc | -83.64 | -81.78 | -85.55 | -40 |
| power_mw | 15.90 | 18.55 | 21.91 | 40 at fast |
| model_error_pct | 6.54 | 2.81 | 1.73 | 20 |
| standby_power_mw | (0.334 the deck's) | (0.339 the deck's) | 0.687 (0.357 + 0.330 the logic's) | 1 at fast |
| relock_time_us | not relocked within the run (62.7 ps off at its end; first error +379 ps) | 0.112 | 0.201 | 0.3 (pending at slow) |
| the decks' transients (s) | 5170 / 5087 | 5387 / 5323 | 5544 / 5252 | |

With the step at 1.7 us and Sparse (CI's clean-clone run c28b of 63497ed, the same circuits) the lock decks
gave +0.234 / -0.014 / -0.107 ps over the lock window, gear kicks 0.51 / 0.44 / 0.62 ps, static errors
0.96 / 1.23 / 3.13 ps, model_error_pct 6.56 / 2.81 / 1.75, and the standby deck (the pin 0.6 us after the
gear) relocked in 0.188 us at tt and 0.214 us at fast. The slow corner's decks with Sparse, side by side with
KLU's (sp-slow, the same band 9 and pinned start): the same figures to within a few parts in ten thousand (line +0.257 against +0.258 ps, kick 0.5082 against 0.5079 ps, static error 1.0519 against 1.0518 ps,
spur -83.637 against -83.635 dBc, power 15.898 mW and model_error_pct 6.54 both); the wake's first error
+386.6 against +379.2 ps (the tank restarts from a stopped state, where the solvers' rounding sets its
phase) and 63.7 against 62.7 ps off at the end; its transients took 6140 s (standby) and 6423 s
(lock), against KLU's 5087 and 5170 s beside them (17-20 % less).

**CI.** On a clean clone of this tree's code (c29a of 23ee33a, 2026-12-25/26, 8 cores): exit 0 in 7118 s
(119 minutes) and 709 CPU-minutes, SIGNOFF OPEN (the three pending rows), faults 7 of 7; the loop benches
6008-6537 s, every loop figure equal to the by-hand runs above. That is within CI's 180 minutes on this
machine's pace, not within 120; a machine as slow as the afternoon's (7-10 simulated ns a minute) would
still take longer, and the decks' length stays pending (loop-deck-length): the lock is still simulated
twice, and a deck of at most 1.6 us waits for a gear that drops on settled phase (lock_time_06us).
