# Loop bench: one transient deck a corner, and why it is 3.07 us, not 1.6

**What was wanted.** The loop bench ran two transient decks a corner from one operating point: the lock,
gear change and 100 ps phase step (2.28 us, the logic at its register reset values, the gear at 1.061 us
after MIN_DWELL's 65 cycles), and the standby deck (2.5 us: a quick first lock with SETTLE 16 and MIN_DWELL
0 written, the warm standby 0.8 us after the gear change, the wake). The lock was simulated twice. The aim
was one deck of at most 1.6 us.

**Attempt 1: the quick lock in one deck (2.215 us).** SETTLE 16 and MIN_DWELL 0 written (the standby deck's
settings, which put the gear change at about 0.47 / 0.57 / 0.64 us at slow / tt / fast in the former
standby runs), the step at 1.15 us, its 40 periods, the standby pin 1.415-1.615 us, the run to 2.215 us.
By-hand runs build/runs/one1-{tt,slow,fast} (2026-12-21, commit 3b7eb20's circuit, extracted pump):
- The first try stopped at once: the netlist check, now reading the deck that runs instead of a band-8
  stand-in, refused the pinned start's `.ic` lines, which came through `.include start.ic` (a project
  file may hold no top-level line). Fix: the pinned start is written into the deck itself, where the
  check reads `.ic` as the bench's own lines. The stand-in check had hidden this since the start file
  was introduced.
- The second try ran the operating point and the block runs (761-1032 s, the machine at load 10-12) and
  was stopped after 2 h 20 min of transient (about 100 CPU-minutes each) without having ended: on this
  loaded machine ngspice took three to five times its quiet CPU a simulated ns (see docs/runs.md). No
  figure of it was measured.
- Why the quick lock was not kept without that run's figures: the model's own study of the shortest
  acquisition dwell (docs/notes/logic-gear-at-window-entry.md and docs/design.md's rule section) puts the
  slow corner's drift over the 243 ns before the step at +2.36 ps with a dwell of 0 even with the step
  at 2 us (bound 1 ps), against +0.64 ps at the reset value 65: MIN_DWELL exists because the slow
  corner's acquisition tail (R/4 C1, 213 ns) is not settled when the window's count ends, and the
  tracking gear drains the rest too slowly. A quick lock would leave lock_corners to chance at slow.

**What is built: the reset values in one deck (3.065 us).** The logic at its register reset values (the
deck writes neither SETTLE nor MIN_DWELL): the gear at 1.061 us at every corner, the step at 2.0 us as in
the former first deck (with the step at 1.65 us the parked oscillator's fast corner still drifted
1.68 ps over the lock window), its 40 periods to 2.253 us, the standby pin from 2.265 to 2.465 us (200 ns:
the entry under 100 ns, the power averaged from 150 ns after the rise), the wake and 0.6 us for a relock
of up to 0.3 us held 0.3 us. Up to the standby pin's rise the deck is the former first deck's circuit and stimulus (the same
registers, reference, start and step; this issue's logic changes do not act in a loop that locks), so
windows A (to the step: locked, the gear kick, static error, spurs, power) and B (the step's
comparison) measure what that deck measured; window C's power is that of the same standby state; only D, the relock, starts from a loop
0.26 us after a 100 ps step (its slow tail still a few ps in the filter) instead of from a settled lock:
the relock rows are pending for the wake's own residual (tens to hundreds of ps), which this does not
change in kind (signoff/pending: loop-standby-after-step).

**What it saves.** 3.065 us of transient against 2.28 + 2.5 us: 36 % less simulated time. The wall time of a
loop bench is now one 3.065 us deck against two side by side (2.5 us the longer), about 20 % more; on 2
cores the two decks had run one after the other (4.78 us).

**What would meet 1.6 us.** A gear drop on settled phase with a faster acquisition at slow (issue 19's item
2, not built: signoff/pending gear-drop-settled) would bring the gear change near 0.5 us at every corner and
the step near 1.1 us; with window D and the standby that is about 2.1 us; 1.6 us needs the relock's window
too (a wake that relocks in 0.1 us, the next issue's aim, leaves 0.4 us for D).
