# Lock detector: its window against the loop's zero-charge offset under mismatch

**Why.** The loop settles at its zero-charge offset z (fb minus ref where PFD, pump and filter put no net
charge into the filter: the static phase error). `locked`, and with it the gear change, needs the phase
inside the lock detector's window (lo, hi) SETTLE cycles in a row. The margins hi - z and z - lo are what
a healthy loop keeps for its tail, its jitter and a wander. Issue 19 asks for the window to be sized
from the static-error budget at every corner with mismatch, on 20 samples at slow and fast of the PFD,
pump, filter and detector together. Nominal (no mismatch, the model bench's block runs): a window of
+-31.4 / +-43.9 / +-63.9 ps at fast / tt / slow; the tracking gear's z is -4.39 / -1.44 / +3.20 ps.

**How (benches/window_mc.py, `make window-mc`).** One deck, benches/blocks/window_margin.sp, holds
the PFD, the drawn pump's extraction, the bias block, the filter and the lock detector. One kit mismatch
sample (MC_MM_SWITCH=1, `.option seed=N`) therefore covers all four; separate runs of lockdet_window.sp
and mdl_pfd.sp would draw two unrelated samples. The window's edges come from the model's own bisection
on that deck (2.5 ps resolution). z comes from the first run's charges at 0 and +-20.13 ps.

**Results (by-hand runs of `make window-mc JOBS=n`, build/runs/window-mc and window-mc-slow, 2026-12-21,
commit f9cec63's circuits, the drawn pump extracted; a machine shared with other runs).** The sweep's
per-sample logs were on that day's machine, which was shut down before they were copied here; what is
kept is each corner's summary as the sweep printed it and the first four samples' lines:

| corner, seed | lo (ps) | hi (ps) | z (ps) | margin to hi / lo (ps) |
|---|---|---|---|---|
| fast 1 | -36.38 | +32.01 | +1.38 | 30.63 / 37.76 |
| fast 2 | -23.88 | +41.38 | -8.85 | 50.23 / 15.03 |
| fast 3 | -41.38 | +21.38 | -4.92 | 26.30 / 36.46 |
| slow 1 | -68.88 | +66.38 | +21.80 | 44.58 / 90.68 |

| corner | samples run | failed | z mean / sd / range (ps) | lo mean / sd | hi mean / sd | smallest margin |
|---|---|---|---|---|---|---|
| fast | 15 of 20 | 0 | -4.00 / 6.09 / -13.73 .. +5.75 | -34.6 / 7.4 | +30.1 / 6.0 | 15.03 ps (seed 2, the early edge) |
| slow | 8 of 20 | 5 | +12.05 / 14.2 / -6.20 .. +32.33 | about -63 / 18 | about +63 / 18 | 37.68 ps |

(at slow the z and window figures are those of the samples that gave them; the sweep was stopped after
8 samples, and fast's after 15, when the session's time ran out.)

**The sweep completed (2026-12-21, night; `python3 benches/window_mc.py`, commit 7c395b4's circuits, which
are f9cec63's for these blocks; two samples at a time on a machine shared with two CI runs).** Slow,
seeds 1-20 (build/runs/window-mc5s/results.txt): 12 samples measured, **8 failed** the bisection's own
checks (seeds 6, 7, 9, 13, 15, 18: pd_ok high at an offset of +50 to +75 ps or -98 ps where the first
run's two-cycle pattern needs it low, the cycle before at 0 or -40 ps; seeds 10 and 19: pd_ok 1.53 V, not
at the high rail, 1.5 ns after the reference edge at +50 / +65 ps). The 12: z +8.51 sd 14.03 ps (-10.22 ..
+32.32), lo -66.4 sd 16.6, hi +60.9 sd 14.9 ps, smallest margin **30.33 ps** (seed 14, the late edge);
seeds 1-4 repeat the earlier sweep's figures to the last digit. Fast, seeds 16-20
(build/runs/window-mc5f/results.txt; seeds 1-15 are the earlier sweep's): none failed; z -7.86 sd 5.00 ps
(-13.73 .. -2.54), lo -34.0, hi +31.9 ps, smallest margin 20.15 ps (seed 16, the early edge). Over the 20
fast samples the smallest margin stays seed 2's **15.03 ps** (the early edge). So at fast one sample in
20 keeps 15 ps between its static point and the window's early edge, against a tracking tail and
jitter of a few ps; at slow 8 samples in 20 have a detector whose judgement near its edges depends on
the cycle before or that has not reached a rail 1.5 ns after the edge, which the sweep counts as failed,
as it should. The window's resizing is not done (pending: window-sizing).

**What it shows.**
- Fast: the window's centre moves by about +-7 ps (sd) with mismatch and the loop's zero by 6 ps (sd),
  independently: over 15 samples the smallest margin was 15.0 ps, at the early edge (the issue's one
  sample: 13.9 ps). The window (about 65 ps wide) is no wider than the static-error budget needs: the
  25 ps static-error limit at tt, +-3 sd of z (18 ps) and the tail's wander leave little for the
  acquisition tail, which is why SETTLE's count can be broken by a healthy loop at fast.
- Slow: the zero spreads three times as far (sd 14 ps) and one sample's zero lies at +32.3 ps, beyond
  the 25 ps static-error limit, which the specification binds only at tt (static_phase_error_mismatch,
  5 samples). The window is twice fast's.
- Slow: 5 of 8 samples failed the bisection's own checks: near a window edge the detector's judgement
  of a cycle depended on the cycle before it, or its pd_ok was not at a rail 1.5 ns after the reference
  edge. The sweep counts those as failures, as it should; they say that at slow, with mismatch, the
  detector resolves slowly near its edges (its keeper's hysteresis, docs/notes/lockdet-keeper-hysteresis.md).
- What the window's sizing needs, then, is a window that does not scale with inverter delay (2:1 from
  fast to slow, while z's spread grows 2.3:1 with it and its mean moves 16 ps late) and a detector that settles within the cycle
  at slow. Neither is built: the window's sizing from these figures is pending (signoff/pending:
  window-sizing), with issue 19's item 2.
