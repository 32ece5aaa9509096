# Loop deck: what sets its length, and why CI does not end in 120 minutes on a slow machine

**Seen.** On 2026-12-21 (second session) this machine, alone, ran the loop deck at 2.4 CPU-s a
simulated ns over its first 100 ns and 3.4 over the acquisition (by-hand run of the deck that CI had
written for commit 190e029, tt, stopped at 333 ns; docs/runs.md), against 0.5-0.65 s/ns on the machine
of 2026-12-20. A reference with no project file in it (a 20-million-step Python loop) took 4.97 s of
CPU. At 3.4 s/ns the one deck of 3.065 us is about 170 minutes of transient, so no CI holding it ends
within 120 minutes here, and the previous submission's CI (190e029) did not end within 7200 s on its
machine either.

**What the time goes to.** ngspice's own counts for the deck stopped at 40 ns: 129 accepted points a
simulated ns (TMAX's 8 ps sets the step), 3.0 Newton iterations a point, and of 118 s of analysis 80 s
in the devices' load (673 kit MOSFETs: the pump's extraction 149, the lock detector 90, the prescaler
63, the counters 60, the PFD 46, the rest under 35 each), 19.5 s in the factor and 8.2 s in the solve.
docs/notes/loop-profile.md found the 4 GHz part (divider, oscillator, buffer) and the step it imposes
to be about 80 % of the cost, and no output, solver or step setting that is both neutral and cheaper
(KLU aborted at tt on a varactor's cosh overflow; TMAX 16 ps costs more through rejected steps). The
cost is therefore the simulated time, and the CI's critical path is: the tests and builds (about 3.5
minutes), one loop bench (the pump's run, the band search, the operating point and the block runs for
the model, 5-10 minutes), its transient, then the faults (the three logic faults rerun the logic bench,
805 s of block runs and 190 s of cocotb cases under load). For 120 minutes the transient must stay
under about 95 minutes: 1.7 us at 3.4 s/ns, 1.5 us with a margin.

**What sets each window (today's circuit).** The deck's windows: A, the start to the 100 ps step
(2.0 us); B, the step's comparison (0.256 us); C, the warm standby (0.2 us); D, the wake and the relock's
hold (0.6 us). B, C and D are set by their rows (the model comparison's 40 periods, the standby's
settled power, a relock of up to 0.3 us held 0.3 us). A is set by the slow corner: the transistor lock
rule needs the fitted drift over the 38 edges before the step at or under 1 ps.

The model (dilaro.model.lock_run, the deck's own start: the picked band, every filter node at the
preset voltage, fb and ref aligned at the release; block runs at tt from CI's logic bench of commit
190e029, at slow and fast the by-hand runs build/runs/floor-slow and floor-fast of commit 9ecc117's
circuits, MODEL_KEYS),
with the gear forced at a set time (SETTLE out of reach, MIN_DWELL 0, GEAR_TIME G), gives the drift (ps)
over the 38 edges before a step at a time after the preset's release (the deck's release is about
0.2 us after its start):

| corner (start offset) | gear at (us after release) | step at 1.2 us | 1.4 | 1.6 | 1.8 | 2.0 |
|---|---|---|---|---|---|---|
| tt (+0.19 %) | 0.605 | +0.43 | +0.24 | +0.15 | +0.10 | +0.07 |
| tt | 0.707 | +0.39 | +0.08 | +0.02 | +0.01 | 0.00 |
| slow (+0.31 %) | 0.707 | +1.67 | +1.64 | +1.29 | +0.98 | +0.75 |
| slow | 0.912 | -0.28 | +0.58 | +0.53 | +0.41 | +0.31 |
| slow | 1.117 | +0.27 | +0.39 | +0.23 | +0.16 | +0.12 |
| fast (+0.29 %) | 0.605 | -0.07 | -0.32 | -0.25 | -0.15 | -0.08 |
| fast | 0.810 | +1.65 | -0.03 | -0.31 | -0.24 | -0.15 |

The model's drift at slow was 0.2 ps under the transistors' at the same settings
(docs/notes/logic-gear-at-window-entry.md: +0.64 against +0.84 ps), so at slow the step cannot come much
before 1.8 us after the release whatever the gear's time: the slow corner's acquisition from its start
offset (+0.31 %, the band search's residue) leaves a tail that the tracking gear's slow mode (its zero,
R C1, about 850 ns) drains slowly. A is about 2.0 us, and the deck about 3.1 us.

**What would shorten A.** The same model with a smaller start offset at slow (a preset nearer the lock
point, for instance trimmed from the band search's own count):

| slow, start offset | gear at 0.707 us: step at 1.2 / 1.4 / 1.6 us | gear at 0.810 us |
|---|---|---|
| +0.31 % (today) | +1.67 / +1.64 / +1.29 | +0.55 / +1.01 / +0.83 |
| +0.10 % | +0.52 / +0.47 / +0.36 | +0.32 / +0.29 / +0.23 |
| +0.05 % | +0.28 / +0.22 / +0.17 | +0.27 / +0.14 / +0.10 |

With the preset within about 0.1 % the step could come about 1.4 us after the release, A about 1.6 us,
and the deck about 2.6 us; with a wake that relocks in 0.1 us (the next issue's aim) window D could
shrink to 0.4 us, 2.4 us in all. That is still above 1.6 us: what remains is the tracking gear's slow
mode, which the lock rule has to see settled, and the windows B-D. A deck of 1.6 us needs a tracking
gear whose slow mode is a few times shorter (a filter change, against the peaking rows) or a lock
figure that does not wait for it; neither is built.

**What-if: a smaller C1 (model only).** The tracking gear's slow mode is its zero, R C1. The same model
with C1 scaled (every other element, the pump and the logic as built; the deck's start; the gear forced
at about 0.6 us after the release), the sampled loop's worst peaking of N = 25 and 26 and the drift
(ps) before a step at 1.2 / 1.4 us after the release:

| C1 | tt: peaking track / acq, drift | slow | fast |
|---|---|---|---|
| x 1 (68 pF) | 1.07 / 1.16 dB, +0.43 / +0.24 | 0.79 / 0.83 dB, +3.07 / +2.56 | 1.48 / 1.65 dB, -0.07 / -0.32 |
| x 0.8 | 1.33 / 1.42, +0.00 / -0.11 | 0.97 / 1.01, +1.36 / +1.04 | 1.79 / 1.97, -0.19 / -0.42 |
| x 0.7 | 1.49 / 1.60, -0.11 / -0.19 | 1.09 / 1.14, +0.67 / +0.48 | 2.00 / 2.20, -0.30 / -0.50 |
| x 0.6 | 1.70 / 1.83, -0.18 / -0.23 | 1.26 / 1.31, +0.20 / +0.12 | 2.27 / 2.50, -0.49 / -0.61 |

(peaking limits 2.5 dB; the x 1 peaking figures are the model bench's own). A C1 of about 0.6-0.7 of
today's would let the slow corner settle by about 1.2 us after the release, but the fast corner's tail
does not shrink with it: it is the gear change's own kick (the pump's two gears' static points 5.3 ps
apart at fast, pending: pump-gear-gap), so a shorter window A needs that gap closed as well. With both,
and a wake that relocks in 0.1 us, the deck would be about 1.2 + 0.26 + 0.2 + 0.4 = 2.1 us: still above
1.6 us. The jitter, spur and gear-kick rows were not re-estimated for a smaller C1.

**lock_time at 8 start phases.** The same model runs, the lock_time start (the picked band, +-1 %,
N = 25 and 26, the registers' reset values) with the reference moved by (k/8 - 1/2) of a tank period,
k = 0..7 (fb - ref at the start from +128 ps down to -96 ps at N = 25): tt 0.874 us (aligned 0.861),
fast 0.848 (0.848), slow 1.107 us at N = 26 +1 % with fb 3/8 of a period (about 92 ps) late at the
start (0.963 aligned). So the
1 us row holds today only from the aligned start, as issue 19 says; the model bench's lock_time is not
yet taken over start phases (it would fail lock_time_1us at slow).

**A trimmed preset and shorter counts (lock_time_06us).** The same model, the lock_time start with the
offset left after a trim (+-0.1, +-0.2, +-0.3 %), 8 start phases (0..7/8 of a tank period), the worst of
N = 25 and 26:
- SETTLE 16, MIN_DWELL 48: 0.630 us at every corner for +-0.1 % and +-0.2 % (the dwell decides);
- SETTLE 16, MIN_DWELL 44: 0.579 / 1.235 / 0.579 us (tt / slow / fast) with +-0.3 % in the set; 36:
  0.477 / 1.511 / 0.477;
- SETTLE 38, MIN_DWELL 0, +-0.1 %: 0.592 / 0.579 / 0.707 us; +-0.2 %: 0.707 / 1.095 / 0.733.
So 0.6 us at every corner needs the preset within about 0.2 % of the lock point and a dwell near 45
cycles: a single band-search count is within one edge (0.195 %) of the frequency, and a trim from it
would also carry the oscillator gain's spread (197-234 MHz/V), so it would need a second count at the
trimmed preset. Not built: the pending rows lock_time_06us and gear-drop-settled say so.

Runs: by-hand scripts calling dilaro.model.lock_run on those parameters (build/runs/floor-study, not
part of the project); the block runs are the model bench's own decks (dilaro.blocks.measure).
