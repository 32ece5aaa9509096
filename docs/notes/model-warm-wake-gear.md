# Warm wake: straight into the tracking gear, not through an acquisition dwell (model)

Question: after a warm standby (the filter kept at its locked voltage), should the wake's loop run
straight in the tracking gear, or take a short acquisition dwell first? I compared the two in the model.

What was run (2026-12-20, this tree): `python3 -m dilaro.model warm build/runs/m0-C.json` for C = tt,
slow, fast. Those files are the parameter dictionaries from the model bench's runs build/runs/m0-C, copied
into build/params/, not committed. Each run is dilaro.model.warm_relock_run. The lock is lock_run from
+1 %, in the band that the logic's search picks at vpreset (tt 9 / 4, slow 7 / 3, fast 10 / 5 for
N = 25 / 26). Then comes a 10 us standby, the wake (divider released 80.0 ns after the pin's fall, the
pump on at 89.6 ns, the longest synchroniser case) and the warm lock rule (WARM_SETTLE 8). The
transistors' standby figures (hold leak, entry step, the oscillator's restart kicks) are not yet in these
dictionaries, so all of them are 0. Only the residual phase (fb - ref at the first reference edge after
the release) was swept. "Dwell D" holds the acquisition gear for the first D clk_logic cycles of LOOP.
Locked may not rise before that gear change, and the gear switch's charge lands when acq falls. The
tracking gear's switch-on at E is not modelled, and that favours the dwell.

Relock (us from the pin's fall, within 10 ps of the settled error and staying, not before locked),
the worse of N = 25 and 26:

| corner | residual (ps) | straight | dwell 4 | dwell 8 | dwell 16 |
|---|---|---|---|---|---|
| tt | 0 | 0.230 | 0.230 | 0.230 | 0.294 |
| tt | +50 | 0.256 | 0.950 | 0.912 | 0.554 |
| tt | -50 | 0.256 | 0.874 | 0.835 | 0.294 |
| tt | +110 | 0.797 | 1.315 | 1.283 | 1.002 |
| tt | -110 | 0.765 | 1.264 | 1.219 | 0.950 |
| slow | 0 | 0.230 | 0.230 | 0.230 | 0.294 |
| slow | +50 | 0.230 | 0.867 | 0.816 | 0.294 |
| slow | -50 | 0.240 | 0.867 | 0.816 | 0.294 |
| slow | +110 | 0.579 | 1.437 | 1.405 | 1.136 |
| slow | -110 | 0.307 | 1.379 | 1.328 | 1.053 |
| fast | 0 | 0.230 | 0.230 | 0.230 | 0.294 |
| fast | +50 | 0.294 | 0.925 | 0.893 | 0.496 |
| fast | -50 | 0.307 | 0.835 | 0.803 | 0.294 |
| fast | +110 | 0.874 | 1.130 | 1.104 | 0.822 |
| fast | -110 | 0.848 | 1.091 | 1.072 | 0.803 |

With the gear switch's charge set to 0 (`--no-gear-charge`), the dwells' figures change by 0.01 us at
most, so the gear change's kick is not what costs the dwell.

Choice: straight into the tracking gear, which is what the logic builds.
- It is the fastest or equal for every residual up to ±50 ps at every corner.
- Its worst there is 0.307 us, against 0.554 us for dwell 16 and 0.95 us for dwells 4 and 8.
- At ±110 ps no variant meets 0.3 us. There the straight gear is better at tt and slow, and dwell 16 is
  better at fast by 0.05 us (0.82 against 0.87 us).
- Why the dwells lose: the acquisition gear removes the phase within a few cycles, but its pump (15
  times the current) also charges C1 with the integral of the error. After the gear change, the
  tracking gear has a quarter of the bandwidth and must work that charge off. At tt with dwell 4, +50 ps
  became -28 ps of undershoot and took 0.9 us to come within 10 ps.
- A dwell also sets a floor of its own length on locked (dwell 16: 0.294 us).

What the straight gear leaves (finer sweeps of the same command, `--dwells 0`):
- Relock stays at or below 0.3 us for a residual within about ±70 ps at tt, -105 to +100 ps at slow,
  and -45 to +50 ps at fast.
- Beyond that there is a cliff. The tracking loop overshoots by about 14 % of the residual, so past
  about 70 ps the overshoot leaves the 10 ps band. The relock then waits for the loop's slow tail: 0.55
  to 0.9 us.
- Near the edge, locked's rise sets the time, not the phase. Locked needs the error inside the lock
  detector's window (±31 ps at fast, ±44 tt, ±64 slow), then WARM_SETTLE cycles and the synchroniser's
  two or three. At fast, -50 ps is within 10 ps by 0.240 us, but locked rises at 0.307 us.
- With a zero residual the relock is 0.2304 us at every corner, and that is locked's rise. The wake
  takes 89.6 ns to en_cp; then come the pipelines and WARM_SETTLE, so locked rises 11 cycles after E.
  The phase was within 10 ps from the first edge (0.086 us), 0.144 us earlier. That misses the logic's
  aim (locked within 0.1 us of the phase's settling) on the late side.
- At ±110 ps, locked rises 0.43-0.50 us before the phase settles: the window is wider than 10 ps.

So the warm row depends on the residual that the divider's release leaves. The lead's figure of
±128 ps (half a tank period) is beyond what the tracking gear settles in 0.3 us at any corner. The
measured wake_error_s (block runs) decides the figure, and its spread decides the margin.

The same runs with a held-voltage step on every node (entry_dv_v set, residual 0; a scratch script
calling warm_relock_run, not committed): up to ±1.5 mV keeps the relock at 0.230 us at every corner
(±2 mV at tt and slow); ±2.5 mV gives 0.43-0.53 us and ±3 mV 0.55-0.63 us. The step detunes the
oscillator, and the tracking gear must pull the phase that the detuning runs up. For scale, the
unparked oscillator's restart leaves about -8 mV on C1 at tt (docs/notes/standby-hold-and-wake-kick.md),
far beyond this. The park measured there leaves ±0.2 mV, well inside.
