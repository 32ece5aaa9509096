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

**Results so far (by-hand runs build/runs/window-mc, window-mc-slow; this session's tree):**

| corner, seed | lo (ps) | hi (ps) | z (ps) | margin to hi / lo (ps) |
|---|---|---|---|---|
| fast 1 | -36.38 | +32.01 | +1.38 | 30.63 / 37.76 |
| fast 2 | -23.88 | +41.38 | -8.85 | 50.23 / 15.03 |
| fast 3 | -41.38 | +21.38 | -4.92 | 26.30 / 36.46 |
| slow 1 | -68.88 | +66.38 | +21.80 | 44.58 / 90.68 |

**What it shows so far.**
- With mismatch the window's centre moves by about +-10 ps at fast: its width stays 63-68 ps, but the
  edges move one against the other.
- The loop's own zero moves as well: -8.9 to +1.4 ps at fast, +21.8 ps in slow's one sample.
- At fast the smallest margin so far is 15.0 ps (seed 2, the early edge). That is about the figure of
  the issue's one sample (13.9 ps).
- At slow the zero of seed 1 lies 21.8 ps late. That is close to the 25 ps static-error limit, which is
  bound only at tt (static_phase_error_mismatch, 5 samples).
- The 20 samples a corner that the issue asks for were not run. This session's CI held the machine, and
  a sample took 11-16 minutes of it (the deck's five bisection runs with the drawn pump). They remain to
  be run with `make window-mc JOBS=n`, and so does the window's sizing from them.
