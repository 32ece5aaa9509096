# Dilaro: runs and what they cost

The history of the project's whole runs (CI on clean clones, by commit) and of their cost on machines
of this kind; the README keeps only the current figures.

## What a run costs

The loop deck's profile (docs/notes/loop-profile.md, runs build/runs/prof-tt at tt, CPU time per simulated
ns between 80 and 140 ns from one pinned start, a machine shared at load 6-10): the deck as the bench
wrote it 2.86 CPU-s/ns; the 4 GHz part (oscillator, coil, prescaler, counters, buffer) at the 8 ps step it
needs is about 80 % of it (the divider removed: −54 %; the whole 4 GHz part removed with the step freed:
−82 %); the pump's extraction costs nothing resolved (its 581 capacitors add no equation); the logic's
co-simulation −25 % (the code models themselves 0.1 % of the samples); TMAX 16 ps +26 % and method=gear
+59 % (rejected steps); KLU −26 %, with fb − ref within 0.53 ps of the default solver's over 45 edges of
acquisition from the same start (the two differ only in where the oscillator's balanced start breaks,
which moves every later edge by a constant). Cuts taken: the probe run is gone (the divider's release:
−260 ns of 2240), the step at 2 µs (the gear changes at 1.06 µs with MIN_DWELL, and the tracking
gear's settling after it sets the step), every bench runs one ngspice at a time (signoff runs the
corners' benches side by side, a core each) but the loop bench, whose two decks run side by side where
.ci/run gives them the cores (DILARO_LOOP_DECKS=2 and three signoff jobs fewer on 8 cores), the model bench runs what each figure needs (whole
oscillator tables only in the bands the search reaches, the ISF at the worse N only: 53-61 % of its
former CPU at slow and tt, not the half aimed at; build/runs/mdlcut-{before,after}-C), and the fault
bias_cp_mirror_double is aimed at the pump bench's DC row (seconds) instead of the model bench's
bandwidth (three model benches). KLU was taken and then dropped again: with the dwell its transient
aborted at tt on a varactor's cosh overflow (docs/notes/loop-klu-cosh-abort.md), and on a quiet machine
it ran no faster than Sparse 1.3.

Measured on this machine, 2026-12-20, with the warm standby (8 cores, nothing else running): **CI on a
clean clone** of commit daef65e took **2184 s** (36 minutes) from start to end and **170 CPU-minutes** in
all (user + system, as .ci/run prints it): its loop benches 1279 / 1221 / 1366 s at tt / slow / fast (block
runs 53-74 s, then the two decks side by side: the first deck's 2.28 us in 1093-1112 s, the standby
deck's 2.5 us in about 1220 s, about 0.5 s a simulated ns), the model benches 562 / 441 / 487 s (the warm
standby's block runs add about 160-200 s a corner), the logic bench 159 s (22 cases), the flow 383 s,
the five faults 299 s together. signoff started the three model benches and the tt loop first and the
slow and fast loops as the model benches ended, 7-8 minutes later, which sets the wall time. The same
work in CI's run of commit 2b5d503, an hour later on the same machine, ran about 1.75 times slower
throughout (its transients 1960-2300 s for the same decks): 3720 s and 296 CPU-minutes, loop benches
2252 / 2463 / 2722 s, model benches 761 / 610 / 657 s, logic 227 s, flow 594 s, faults 308 s; every
figure equal to the first run's (values.csv identical). A third, of commit 31158f5 (the final tree
but for text), ran about 1.4 times slower: 2799 s and 238 CPU-minutes, loop benches 2057 / 1799 / 1699 s,
model 823 / 679 / 704 s, logic 202 s, flow 477 s, faults 244 s, values.csv identical again. So the issue's
aims (each loop bench under 30 minutes, CI under 45 minutes and under 200 CPU-minutes) held in the quiet
run and were missed in the two slower ones; the margin on CPU is about 15 % (signoff/pending: ci-cost). On 2 cores the loop bench's decks run one after the other (about
40 minutes a corner on the quiet machine) and the whole run's CPU would take about an hour and a half.
Before the warm standby (commit 6000e2f): 1718 s and 102 CPU-minutes. The previous submission's
clean-clone CI (commit 32ec76e) took 5929 s on its machine (transients at 2.2 s a simulated ns):
machines of one kind differ by three times and more, so the loop's 150-minute bound in
signoff/dilaro.toml stays.


## The results' runs before issue 19



Figures from CI's signoff run on a clean clone of commit 2b5d503 (see Sign-off; build/signoff/dilaro/spec/
BENCH/CORNER there), which the by-hand runs of 2026-12-20 named below gave before it (their folders are
under build/runs/). The pump is drawn (see Layout): every transistor figure of the loop, model, logic,
match and pump benches simulates its extraction (capacitance only; signoff's extraction of
layout/dilaro_cp.tcl with the parallel fingers joined) with the other blocks' schematics (junction areas
and estimated wire loads), and is marked **extracted**; **model** figures are the sampled loop model fed
with block runs that the same bench made at that corner on the same netlists; the jitter is an estimate
(see Noise); the flow's figures are the routed logic's. By hand: the loop bench's two decks
`python3 benches/loop.py --corner C --decks-at-once 2` (build/runs/W4-C for the first deck, W3-C for the
standby deck before the relock's sign was mended, remeasured on CI's waves), the model bench
`python3 benches/model.py --corner C` (build/runs/M1-C, before the wake block run's last two mends), the
logic and flow benches (the logic's branch, 22 cases; the flow's slack as below). The datasheet,
`docs/datasheet.md`, is generated from a whole signoff run's values.csv and bench logs by
`dilaro/datasheet.py` (`make datasheet`); the copy committed is of that CI run.
Read at the slow corner, as the specification asks, with tt and fast beside it:


## Clean-clone CI runs before issue 19

A clean-clone run (git clone, a read-only copy of shared/ beside it, HOME an empty folder, CI=true,
`bash .ci/run`) of commit daef65e on 2026-12-20 (the warm standby built): exit 0 in 2184 s and 170
CPU-minutes; signoff/dilaro.toml **SIGNOFF OPEN** (27 of 29 spec items; the two that failed, relock_warm
and relock_warm_transistors, are on the pending list; faults 5 of 5 caught), signoff/dilaro_cp.toml
**SIGNOFF PASS**. Its standby deck's relock was timed to the static error's magnitude (+5 ps) instead of
its signed value (-5 ps), which the next commits mended (and the wake block run's en_cp, which had let the
first error's pump pulses into the entry's step). The run of commit 2b5d503 (3720 s and 296 CPU-minutes on the same machine
running about 1.75 times slower: see What a run costs): exit 0, signoff/dilaro.toml **SIGNOFF OPEN** (27
of 29 spec items; relock_warm and relock_warm_transistors fail and are on the pending list; faults 5 of
5 caught), signoff/dilaro_cp.toml **SIGNOFF PASS**, values.csv identical to the run of daef65e; the
standby deck's relock at tt 0.195 us. docs/datasheet.md and the plots are generated from it. The run of
commit 31158f5 (the tree as it stands but for the pending list's and this README's text and two notes'
run names): exit 0 in 2799 s and 238 CPU-minutes, the same verdicts (SIGNOFF OPEN, 27 of 29, faults 5 of
5; dilaro_cp SIGNOFF PASS), values.csv identical.
Before the warm standby: commit f1cc780, 1621 s and 102 CPU-minutes, SIGNOFF OPEN (26 of 29, the three
warm-standby rows), faults 4 of 4.
The runs the issue started from: of 2026-12-19 (commit 0de337a, 3155 s, both configurations SIGNOFF
PASS) and of 0c7f2d1 on another machine of this kind (8459 s, about 600 CPU-minutes).


## Issue 19: the cost on 2026-12-21 (this machine, 8 cores)

- The clean-clone CI of commit 5da6b06 (the tree the issue started from; git clone, a read-only copy of
  shared/, an empty HOME, CI=true, `bash .ci/run`) was started at 00:12 beside this session's own runs
  (three by-hand loop benches, four helpers' benches: load 10-12 on 8 cores) and stopped after 8533 s:
  its tt loop's first deck was still running after 131 minutes, its slow and fast loops (started when the
  model benches left their jobs free) 65 minutes in, its model benches still in the warm standby's wake
  runs. It gives no total; its CPU figure as printed (148 CPU-minutes) counts only the processes that
  had ended.
- The clean-clone CI of commit 190e029 (one loop deck of 3.065 us a corner, the model bench's cuts, the
  loops started with the model benches: signoff -j 7) started at 02:46, beside the by-hand quick-lock
  runs for its first 23 minutes and a 2-core run on cores 6 and 7 from its 46th to its 79th minute: the
  loop benches' block runs took 561-761 s, their transients started about 20 minutes in and were still
  running at 106 minutes (about 1.8 CPU-seconds a simulated ns, against 0.5-0.65 on the quiet machine of
  2026-12-20); the model benches took 1872 / 2237 / 2081 s (slow / tt / fast), the logic bench 995 s, the
  flow 1886 s, the pump's configuration SIGNOFF PASS by 790 s. It had not ended after 118 minutes (the loop transients at about 105 CPU-minutes each, still running) when the session had to stop: no verdict of signoff/dilaro.toml from it, and no total; the pump's configuration had ended SIGNOFF PASS, the model, logic, match and flow benches had ended.
- The 2-core run (`taskset -c 0,1`-like, on cores 6 and 7, of commit 190e029): nproc 2, its tests and
  builds took 486 s, its slow model bench 1431 s (one of two jobs); it was stopped after 33 minutes so as
  not to slow the 8-core run, so it gives no wall time.
- On this machine ngspice's CPU a simulated ns rose three- to five-fold with the load (a loop deck 1.6-2.0
  s/ns with 10-12 processes on 8 cores, against about 0.5 s/ns in the quiet runs of earlier days): the
  cost depends on how many simulators run at once as much as on what they simulate.

## Issue 19: the cost on 2026-12-21, second session (this machine quiet, and slower)

- The machine: 8 cores, the same kind. A reference that needs no project file, run with nothing else
  on the machine: `python3 -c "s=0` / `for i in range(20000000): s+=i"` took 4.97 s of user CPU. ngspice
  on the loop deck of commit 190e029 at tt alone on the machine (by-hand run of the deck CI had written,
  stopped at 333 ns): 2.4 CPU-s a simulated ns over its first 100 ns (bias and oscillator start, the
  divider in reset), 3.4 over 210-330 ns (the acquisition). The same deck stopped at 40 ns with ngspice's
  own counts (rusage): 5151 accepted points (129 a ns, TMAX's 8 ps), 27 rejected, 15652 Newton
  iterations (3.0 a point), 118 s of analysis of which the devices' load 80 s, the factor 19.5 s and the
  solve 8.2 s.
- So the slowdown that the first session of the day put down to the load (1.6-2.0 s/ns with 10-12
  processes on 8 cores, against 0.5-0.65 on 2026-12-20) is mostly the machine's own: alone, it runs the
  deck about five times slower than the machine of 2026-12-20 did. On it, the one loop deck of 3.065 us
  is about 170 minutes of transient, and no CI that holds it ends within 120 minutes
  (docs/notes/loop-deck-floor.md).
- The clean-clone CI of commit 9ecc117 (the one loop deck, the pump's deck once a corner, the runs'
  progress lines; git clone, a read-only copy of shared/, an empty HOME, CI=true, `bash .ci/run`),
  started at 07:26 with nothing else on the machine for its first 50 minutes. Beside it ran by-hand
  window-margin samples: up to three at once over 20 of its minutes, one at once over 40 more.
  - It exited 1 after 10418 s (174 minutes), 228 CPU-minutes.
  - signoff/dilaro_cp.toml: SIGNOFF PASS.
  - signoff/dilaro.toml: **SIGNOFF FAIL**. Spec 19 of 31 items passed, faults 5 of 5 caught (1263 s).
  - The three loop benches were stopped by their 150-minute bound at 2176 / about 2300 / 2104 ns of
    the deck's 3065 (tt / slow / fast). Their transients had run at about 4 CPU-s a simulated ns,
    3.4-4.3 with only the three of them on the machine. So no loop row had a value, and the eight rows
    met before (lock_tt, lock_corners, gear_kick, static_phase_error, ref_spur, power, model_agreement,
    standby_power) failed with no figure (docs/notes/ci-loop-bench-timeout.md).
  - Every other row met before was met again, with the figures of the run of 2b5d503 (model: lock_time
    0.861 / 0.963 / 0.848 us, track peaking 1.10 / 0.79 / 1.49 dB; logic, flow, match, pump).
  - The four pending rows failed as listed: relock_warm (fast gave no relock_time_us), lock_time_06us,
    jitter_quarter_ps, relock_warm_transistors.
  - Times: model benches 28-33 minutes, logic 14, flow 26, match 1-2 a sample, pump under 1.
  - The benches' bounds are raised since (commit 3707e0f): loop 600 minutes, model 180, logic 120,
    match 30, flow 180. With them, a CI of this tree on this machine would take about four and a half
    hours (the deck about 200 minutes of transient).
- No 2-core run and no run of 5da6b06 this session: either would have taken more than the session's
  time on this machine.

## Issue 19: the cost on 2026-12-21, third session (this machine quiet)

- The machine: 8 cores, the same kind. The 20-million-step Python loop took 1.59 s (4.97 s in the
  second session). ngspice ran the one loop deck at tt alone at 1.7 CPU-s a simulated ns over its first
  230 ns and 2.2-2.4 over the acquisition (by-hand run build/runs/one-tt, stopped at 420 ns when CI
  started).
- The clean-clone CI of commit ff1a5d2 (the one loop deck of 3.065 us; git clone, a read-only copy of
  shared/, an empty HOME, CI=true, `bash .ci/run`) started at 11:34 with nothing else on the machine but
  this session's model studies (single Python processes, under a minute each, 1-4 at a time, in its
  first 40 minutes).
  - It exited 1 after **7759 s (129 minutes), 421 CPU-minutes**.
  - signoff/dilaro_cp.toml: SIGNOFF PASS.
  - signoff/dilaro.toml: **SIGNOFF FAIL**. Spec 26 of 31 items passed, faults 5 of 5 caught (548 s).
  - The one deck's figures were measured for the first time, and those of windows A and C equal the
    former two decks' where they share a window: locked 1 at every corner (drift +0.874 / +0.131 /
    -0.267 ps at slow / tt / fast), gear_kick 0.69 / 2.50 / 9.13 ps, static error 3.43 / 5.10 / 4.29 ps,
    ref_spur -85.4 / -83.0 / -84.0 dBc, power 15.08 / 17.21 / 19.99 mW. The standby, entered 0.26 us
    after the step, drew 0.654 / 0.670 / 0.828 mW. No corner relocked within the run.
  - model_agreement failed with no value. Window B's edge selection cut the 40th compared edge: the
    measured edges lie 15 ps after the reference's PWL times, half of the 30 ps ramp. It is mended in
    commit cfb79dc. Remeasured on this run's waves: 13.52 % at slow and 3.85 % at tt (2b5d503's: 13.5
    and 3.8).
  - The other failures were pending rows: relock_warm (fast gave no relock_time_us), lock_time_06us,
    jitter_quarter_ps and relock_warm_transistors.
  - Times: the three loop benches 6121 / 6338 / 7078 s (slow / tt / fast; block runs 161-166 s, the
    transient 5949-6900 s at 24-32 simulated ns a minute), the model benches 681 / 915 / 760 s, logic
    379 s, flow 1111 s (its logic bench on the routed netlist 472 s), faults 548 s.
- So on this machine one deck of 3.065 us takes CI past its 120 minutes even alone. The loop bench
  went back to two decks side by side (docs/notes/loop-two-decks-cost.md). The lock deck reached
  2265 ns, the end of window B, after 78 / 74 / 88 minutes of transient (tt / slow / fast) in this run.
- The clean-clone CI of commit cfb79dc (the two loop decks side by side, DILARO_LOOP_DECKS=2; window
  B's edges counted) started at 13:43 with nothing else on the machine.
  - It exited 0 after **6336 s (106 minutes), 605 CPU-minutes**.
  - signoff/dilaro.toml: **SIGNOFF OPEN**. Spec 27 of 31 items passed, and the four that failed are
    pending rows: relock_warm (fast gave no relock_time_us), relock_warm_transistors (slow gave
    none), lock_time_06us and jitter_quarter_ps. Faults 5 of 5 caught (484 s).
  - signoff/dilaro_cp.toml: SIGNOFF PASS.
  - The lock deck's figures equal ff1a5d2's one deck to every printed digit (windows A and B).
    model_agreement is 13.52 / 3.847 / 3.185 % at slow / tt / fast.
  - The standby deck: the quick lock's gear change at 0.715 / 0.536 / 0.625 us (slow / tt / fast),
    standby_power 0.654 / 0.670 / 0.828 mW, relock_time_us none / 0.233 / 0.0925 us (first error
    +264 / +23 / -6 ps).
  - Times: the loop benches 5009 / 5407 / 5748 s (slow / tt / fast). The lock deck's transient took
    4874 / 5269 / 5475 s and the standby deck's 4772 / 5232 / 5576 s. For the first 20 minutes they
    ran at about two thirds of the one deck's pace, beside the model benches (ten simulators on eight
    cores); after that they ran at its pace. The model benches took 835 / 1068 / 945 s, logic 548 s,
    flow 1102 s, faults 484 s.
  - Against ff1a5d2's CI on the same machine: 82 % of the wall time and 144 % of the CPU.
- No run of 5da6b06 and no 2-core run this session: each would have taken more than two hours of the
  machine, beside or after the two CI runs. The issue's ratios are therefore not measured (signoff/pending: ci-cost).

## Issue 19: the cost on 2026-12-21, fourth session (this machine, 8 cores)

- The machine: 8 cores, the same kind; the 20-million-step Python loop took 2.1 s (1.59 s in the third
  session).
- The clean-clone CI of commit 5da6b06 (the tree issue 19 started from; git clone, a read-only copy of
  today's shared/, an empty HOME, CI=true, `bash .ci/run`) started at 17:15.
  - It exited 1 after **9360 s (156 minutes), 673 CPU-minutes** (40389 s, user + system).
  - Its only failure beyond its pending rows is the lock check: today's shared lock holds the three rows
    and the oscillator's limits file that were added after that commit. signoff/dilaro.toml: spec
    OPEN, 27 of 29 items passed (8181 s), faults 5 of 5 (1100 s); signoff/dilaro_cp.toml: lock FAIL,
    the rest passed.
  - Times: the loop benches 6175 / 5969 / 6270 s (tt / slow / fast; the transients 5711 / 5132 / 5622 s
    for the first deck and 6010 / 5794 / 5995 s for the standby deck), the model benches 2087 / 1755 /
    1903 s, the logic bench 674 s, the flow 1439 s. signoff gave it 4 jobs: the model benches and the tt
    loop started first, the slow and fast loops 35-38 minutes later, when the model benches ended.
  - Not quiet: from 17:25 to 19:05 this session's by-hand runs held three more simulators (the loop bench
    at slow, two decks, and a 1.6 us deck at fast; the model bench at tt until 17:38), so the machine
    held 8-10 simulators on its 8 cores; and from 19:27 its faults ran beside this tree's CI (up to 15
    simulators). Its wall time is therefore longer than a quiet run's; its CPU time less so.
- The clean-clone CI of commit 9781401 (this session's tree with the loop deck's start at the preset
  voltage, docs/notes/loop-preset-start.md) started at 19:27, while 5da6b06's faults were still running
  (up to 15 simulators on the 8 cores for its first 30 minutes; then quiet).
  - It exited 1 after **5395 s (90 minutes), 523 CPU-minutes** (31405 s).
  - signoff/dilaro.toml: **SIGNOFF FAIL**, spec 23 of 31: the fast corner's lock deck was not locked at
    the step (its errors' line moved -1.09 ps over the lock window, bound 1 ps), so lock_corners failed
    and static_phase_error, ref_spur and power gave no value at fast; the other failures are pending
    rows (relock_warm, relock_warm_transistors, lock_time_06us, jitter_quarter_ps). Faults 5 of 5 (328 s).
    signoff/dilaro_cp.toml: SIGNOFF PASS.
  - The start at the preset voltage is reverted after this run: the loop decks are again those of CI's
    run of cfb79dc (the same text but for the include paths, checked at every corner against that run's
    decks), so they give that run's figures. Every other bench ran in this run as the final tree has it:
    the model benches 1128 / 1078 / 1199 s (tt / slow / fast), the logic bench 738 s, the flow 1022 s,
    every row of theirs met as before (the model's judged figures equal cfb79dc's but relock_time_us,
    pending: 0.9568 us at tt against 0.9632).
  - The loop benches 4934 / 4808 / 4919 s (their transients 4600-4751 s, both decks side by side from
    the start); at slow the figures equal the by-hand run build/runs/pre-slow's.
  - Against 5da6b06's CI of the same day and machine: **58 % of the wall time and 78 % of the CPU**
    (issue 19's targets: 35 % each). No 2-core run: this tree's 523 CPU-minutes need at least 262 minutes
    on 2 cores.
- The clean-clone CI of commit 847ad1f (the final tree's code: the start reverted, the acquisition's
  settle times by dilaro.standby.settle_time) started at 21:06 with nothing else on the machine, which ran
  about twice as fast as in the afternoon (the loop decks at 45-60 simulated ns a minute).
  - It exited 0 after **3138 s (52 minutes), 312 CPU-minutes** (18700 s).
  - signoff/dilaro.toml: **SIGNOFF OPEN**, spec 27 of 31, the four failures pending rows (relock_warm,
    relock_warm_transistors, lock_time_06us, jitter_quarter_ps); faults 5 of 5 (320 s).
    signoff/dilaro_cp.toml: SIGNOFF PASS. `make test`: 1009 passed.
  - The loop benches 2701 / 2560 / 2745 s (tt / slow / fast), the model benches 548 / 529 / 602 s. Every
    loop figure equals cfb79dc's run at every corner (compared line by line), with acq_* and the deck
    point's figures beside them.
  - Its pace is not that of 5da6b06's run, so it gives no ratio; 9781401's run above does.

## Issue 19: the cost on 2026-12-21/22, fifth session (this machine, 8 cores, shared)

- The clean-clone CI of commit 7c395b4 (the landed tree, code equal to 847ad1f's) on **2 cores**
  (`taskset -c 0,1 bash .ci/run`, git clone, a read-only copy of shared/, an empty HOME, CI=true) started
  at 22:59. On 2 cores .ci/run runs the two configurations one after the other, each with both cores,
  and the loop bench's decks one after the other (DILARO_LOOP_DECKS=1). The other six cores held this
  session's by-hand runs and, from 23:58, the CI below: up to 8 simulators on the 8 cores.
  - It exited 0 after **10261 s (171 minutes), 280 CPU-minutes** (16828 s): **110 % of 5da6b06's
    8-core wall time** (issue 19's 2-core target: at most 60 %, 94 minutes), and past the 120 minutes in
    which a submission must end: on a 2-core machine of this pace this tree would not land.
  - signoff/dilaro.toml: **SIGNOFF OPEN**, spec 27 of 31 (9629 s), the same four pending failures;
    faults 5 of 5 (503 s); signoff/dilaro_cp.toml, after it: SIGNOFF PASS. `make test`: 1009 passed.
    values.csv equals 847ad1f's 8-core run's line for line.
  - Times: the tests and builds about 6 minutes; signoff ran two benches at a time, the model benches
    first (500 / 432 / 453 s at fast / slow / tt), then the loop benches with their decks one after the
    other (4413 / 4123 / 4757 s at tt / slow / fast: about 60 simulated ns a minute), tt's and slow's side
    by side and fast's after them, then the faults. Its CPU (280 minutes) is no ratio against 5da6b06's 673:
    the machine ran that afternoon about 1.8 times slower than tonight (5da6b06's model bench at tt took
    2087 s in its CI and 1171 s by hand tonight), which puts this tree near three quarters of 5da6b06's
    CPU, as 9781401's 78 % did. The three loop benches (4.6 us of transient a corner) are 79 % of it (13293 of 16828 CPU-s).
- The clean-clone CI of commit 55ceb4c (this session's tree: the ISF's kick trains in one deck, power
  by block at fast only; the loop decks unchanged) on **4 cores** (`taskset -c 3,4,5,6`; nproc 4:
  signoff/dilaro.toml with -j 3 beside signoff/dilaro_cp.toml with -j 1, the decks one after the other)
  started at 23:58, beside the 2-core run and two to three by-hand simulators.
  - It exited 0 after **6057 s (101 minutes), 285 CPU-minutes** (17113 s).
  - signoff/dilaro.toml: **SIGNOFF OPEN**, spec 27 of 31 (5608 s), the four failures pending rows
    (relock_warm, relock_warm_transistors, lock_time_06us, jitter_quarter_ps); faults 5 of 5 (377 s).
    signoff/dilaro_cp.toml: SIGNOFF PASS. `make test`: 1011 passed.
  - values.csv equals 847ad1f's CI run's line for line but the jitter: 0.3686 / 0.3235 / 0.2930 ps at
    tt / slow / fast against 0.3685 / 0.3252 / 0.2936 (the ISF in one deck). The lock decks' waves are
    byte for byte those of 847ad1f's run at every corner.
  - The loop benches 4622 / 4322 / 4899 s (tt / slow / fast; each deck after the other: the decks at
    about 60 simulated ns a minute), the model benches 373 / 361 / 442 s (847ad1f's CI: 548 / 529 / 602 s).
- The model bench by hand, one core each, the same machine and hour (each bench as its tree has it;
  `python3 benches/model.py --corner C`, build/runs/m5da-C for 5da6b06 and m55c-C for this tree, with
  8 simulators on the 8 cores throughout): 5da6b06 1171 / 849 / 928 s (tt / slow / fast; CPU within 1 %
  of the wall time), this tree 400 / 361 / 444 s: **34 / 43 / 48 %** (item 3's aim: at most 40 %). Its
  judged figures at tt equal CI's but the ISF's (Gamma_rms 0.411 against 0.4102).
- The clean-clone CI of commit fefcd51 (the final tree: 55ceb4c with one more netlist-check test, a
  docstring and text) on **8 cores, quiet** (nothing else running), started at 01:57 (2026-12-22).
  - It exited 0 after **2866 s (48 minutes), 278 CPU-minutes** (16653 s).
  - signoff/dilaro.toml: **SIGNOFF OPEN**, spec 27 of 31 (2481 s), the four pending failures; faults 5 of
    5 (314 s); signoff/dilaro_cp.toml: SIGNOFF PASS. `make test`: 1012 passed. values.csv equals
    55ceb4c's line for line.
  - The loop benches 2386 / 2241 / 2477 s (tt / slow / fast; the two decks side by side), the model
    benches 443 / 408 / 508 s beside them.
  - Against 847ad1f's quiet 8-core run of the evening before (3138 s, 312 CPU-minutes): 91 % of the wall
    time and 89 % of the CPU, the loop decks unchanged. No run of 5da6b06 was made on tonight's pace, so
    the ratio against it stays the afternoon's (9781401: 58 % and 78 %).
- The clean-clone CI of commit 0516949 (the review's mend of the ISF's constants, behaviour unchanged) on 8
  cores, quiet, started at 02:51: exit 0 after **2867 s, 276 CPU-minutes**, SIGNOFF OPEN (spec 27 of 31,
  the four pending failures), faults 5 of 5, dilaro_cp SIGNOFF PASS, `make test` 1012 passed; values.csv
  equal to fefcd51's.

## Issue 20, first session (2026-12-22, this machine, 8 cores)

By-hand runs of this session (schematics; the pump's joined extraction where a bench holds the pump):
- **The wake start sweep.** benches/wake_start.py, every run with the tank's noise as a seeded current:
  - build/runs/wake-start1 to wake-start8: the sizing attempts of docs/notes/wake-start-phase.md, and the
    final tree's in wake-start8;
  - wake-fb2: the first fb edge with the divider, on the tree with the hold inside the oscillator;
  - each sweep 69 start runs and 24 fb runs over the three corners, 5 to 15 minutes on 4 to 8 cores.
- **The loop bench at fast** with the hold and the line in the top: build/runs/L20-fast (2950 s),
  L20A-fast (2950 s), and L20B-fast on a copy of the tree (2581 s).
  - Two ran side by side, with two to eight more simulators beside them.
  - All three failed the lock deck's lock rule (docs/notes/vco-hold-capacitance.md), so the hold and the
    line stayed out of the top.
- **The model bench** with the hold in the top: build/runs/m20c-slow (502 s), m20d-tt (562 s), m20d-fast
  (642 s), m20e-slow. Their rows were met but the pending ones; the jitter was +1.8 % at tt and +3.7 % at
  fast with the hold's devices on the tank.
- **The hold bench** from its initial conditions: build/runs/hold2-{tt,slow,fast}.
- **The clean-clone CI of commit 94b38a6** (this session's code) on 8 cores, quiet, started at 07:41.
  - It exited 0 after **2791 s (47 minutes), 268 CPU-minutes** (16072 s).
  - signoff/dilaro.toml: **SIGNOFF OPEN**, spec 27 of 31 (2399 s), the four pending failures; faults 5 of
    5 (310 s). signoff/dilaro_cp.toml: SIGNOFF PASS. `make test`: 1034 passed.
  - values.csv equals 0516949's line for line: the top, the oscillator's circuit and the decks are as
    they were. The oscillator's mult = m is read only by the kit's mismatch; the hold bench's new start
    changed no printed figure.
  - Against 0516949's quiet 8-core run of the night before (2867 s, 276 CPU-minutes): 97 % of the wall
    time and 97 % of the CPU. Issue 20's bound is at most 110 % of what issue 19 reached. No 2-core run
    was made this session.

## Issue 20, second session (2026-12-22, this machine, 8 cores)

By-hand runs of this session (run folders of the machine's own scratch space, named below, not kept in the project; each ran the commit named or the working tree between commits 560acdd and e7f51c4):
- **The logic bench** (benches/logic.py, its own tt block runs): logic2 to logic5, 26 then 27 cases, 0
  failures, 159-215 s each; fault1 (a copy with tests/faults/logic_ref_lost_in_hold.patch): 1 failure,
  the case reference_lost_in_hold_wakes_cold.
- **The flow bench**: flow2 (two clock gates) every row met, the routed netlist's HOLD power 0.863 mW at
  fast; flow3 (four gates) setup_slack_slow_ns -0.145 (HOLD's entry through the whole next-state logic
  into a half-period path; mended); flow4: setup 0.465 / 2.994 ns, hold 0.433 / 0.120 ns (slow / fast),
  0 route violations, gl 27 cases 0 failures, HOLD power 0.336 mW; flow5 the same (an override of the
  tree's arguments that did not reach the flow).
- **The loop bench**: L21-tt and L21-fast (the logic of 560acdd; the top without the reference monitor
  and the logic's ref_lost left floating): tt every figure (relock 0.240 us, standby 0.673 mW); fast: the
  lock rule met (+0.084 ps) but static_phase_error_ps not printed (the history before the lock window
  +0.86 ps from it, bound 0.8). L22-fast (no monitor, ref_lost tied in the deck): its waves refused (equal
  times at a breakpoint at 10 output digits; now 15). L23 (the monitor in the top): stopped, about 1.8
  times slower than L21/L22; spA-spD: 300 ns decks at tt with the monitor, 26-34 ns a minute whatever
  the logic's commit or the output digits.
- **The model bench** M23-tt: 478 s; relock_warm 0.899 / 0.957 us (N = 25 / 26), locked 0.358 / 0.346 us.
- **The reference monitor's deck** under signoff (`signoff sim signoff/dilaro.toml refmon --corner C`):
  every refmon row met at tt, slow and fast (115.6 / 172.8 / 68.1 ns, 1.65 / 1.45 / 2.07 uA).
- **The clean-clone CI of commit e7f51c4** on 8 cores, quiet: exit 1 after **4693 s (78 minutes), 456
  CPU-minutes**. signoff/dilaro.toml SIGNOFF FAIL: spec 27 of 36 (4197 s) with the four pending rows
  failing and the five refmon rows in error (the deck included the run folder's header.spice, which a deck
  of signoff's must not: mended, and the rows then met by signoff sim above), faults 4 of 6 (the two
  sequencer faults' patches no longer applied after the HOLD timer's change: mended). signoff/dilaro_cp.toml
  SIGNOFF PASS. `make test` passed. Met in it: standby_power 0.769 mW at fast (0.433 mW the deck's, 0.336 mW
  the logic's routed netlist), relock_warm_transistors 0.252 us at tt and 0.201 us at fast (slow not
  relocked), static_phase_error 5.26 / 3.15 / 4.36 ps, lock_corners with the fast lock window's line
  moving -0.884 ps (bound 1 ps), logic 27 cases 0 failures, gl 27 / 0, every flow row.
  - Cost against 94b38a6's quiet run (2791 s, 268 CPU-minutes): 168 % of the wall time and 170 % of the
    CPU, past issue 20's bound of 110 %. The loop benches took 4192 / 3911 / 3959 s where 94b38a6's took
    about 2400 s: their decks ran at about 36-40 simulated ns a minute against about 57; the cause is not
    isolated (the reference monitor was out of this tree's top). No 2-core run.

## Issue 20, third session (2026-12-22, this machine, 8 cores)

- **The loop decks' pace, commit by commit, side by side** (14:44-14:51, five runs at once on the 8
  cores, nothing else running; `python3 benches/loop.py --corner tt --tstop-ns 300 --no-model --band 9`,
  the lock deck's first 300 ns, each tree built from its own sources; run folders bis/COMMIT/run of the
  machine's scratch space). The three trees between the first session's end and the monitor's removal
  were run with the monitor's instance replaced by the tie of commit e7f51c4, so that the comparison is
  of the logic and the standby mends alone:

  | tree | what it adds | CPU (user) | simulated in 6 min |
  |---|---|---|---|
  | 5ae3021 | the first session's end (94b38a6's circuits and logic) | 420.0 s | 265.0 ns |
  | 560acdd (tie) | the wake logic, the reference-loss synchroniser | 413.0 s | 265.9 ns |
  | 5513368 (tie) | the four clock gates | 399.5 s | 274.8 ns |
  | 0f53ac5 (tie) | the standby mends (cml2cmos en, div2 rst, vpreset's divider) | 425.8 s | 258.0 ns |
  | 4047bc8 | this session's start | 402.4 s | 279.4 ns |

  Within 4 % of one another (about 45 simulated ns a minute each with five simulators on the machine):
  no commit of the second session made the decks slower. The 36-40 ns a minute of e7f51c4's CI (against
  about 57 in 94b38a6's, both quiet) was the machine's pace at that hour, as the fifth session of issue
  19 saw (that afternoon's machine 1.8 times slower than the night's); the earlier finding that the
  reference monitor made the decks 1.8 times slower (spA-spD) was measured beside other runs and is not
  confirmed by a side-by-side run: the monitor's own cost is still to be measured the same way.
  All five runs stopped at 300 ns as the short mode does (too few errors for the lock rule: expected).
- **The lock rule's margin in e7f51c4's CI** (its lock decks' waves, errors averaged over 100 ns): the
  last 38 cycles' line moved -0.884 ps at fast and +0.757 ps at slow against the 1 ps bound (tt +0.025);
  at fast the error went from -10 ps before the gear change (1.06 us) to -1.1 ps at 1.3 us and back to
  -4.5 ps at 2.0 us (a tail of about 0.37 us fitted over 1.5-1.9 us, about 1 ps still to go at 1.9 us);
  at slow it rose from -5.2 ps at 1.3 us to -2.5 ps at 2.0 us (R_track C1 = 0.86 us there). Recorded in
  docs/notes/loop-lock-rule-margin.md.
- **The reference monitor's cost, side by side** (15:00-15:08, two runs at once beside the session's
  block runs): 4047bc8 with the monitor's instance in place of its tie against 4047bc8 as it is, the same
  300 ns lock deck at tt: 461.1 against 452.3 CPU-s (+2 %), 288.7 against about 290 ns in 7 minutes, the
  cold release's first error +50.23 against +50.09 ps (the monitor's nodes move the solver's steps). The
  1.8 times of the second session's spA-spD runs are not the monitor's.

### The warm wake's calibration logic (same session)

- **The unit bench** (make rtl-tb, rtl-gl): 253 passed, 0 failed on the RTL and on the synthesised netlist
  (1,648 cells, 15,780 um2 at tt, against 1,420 and 14,301 before the calibration).
- **The logic bench** (benches/logic.py --parallel 2, its own tt block runs): logicA, 32 cases, 2 failures
  (two new cases' own checks: a helper that took any earlier cold wake for a fault, and the per-wake step
  expected with cal_dis; mended); logicB, 32 cases, 0 failures, 194 s (block runs 108 s).
- **The fault logic_cal_sign_swapped** on a patched copy of the tree: fault3, 32 cases, 4 failures (the
  four cases that calibrate after the first lock; calibration_learns_the_code at its first trial).
- **The co-simulation deck** benches/cosim/ctrl_test.sp with the six-input, twenty-output wrapper:
  ctrl_test_misses = 0 (a copy run in a folder of lower-case path with the .vvp linked into it, as the loop
  bench links it: from this worktree's own path, which holds an upper-case letter, ngspice's lowered
  sim_args path does not open the .vvp).
- **The flow bench**: flowA stopped at its route reader (the antenna repair's second routing pass;
  docs/notes/flow-route-antenna-pass.md), every other figure printed: setup / hold slack 0.331 / 0.632 ns at
  slow and 2.969 / 0.158 ns at fast, 1,990 cells, 46 % utilisation, hold_power_fast_mw 0.3331, gl 32 cases
  0 failures, 1196 s; its route log reads 0 violations with the mended reader. flowB (the mended reader):
  route_violations 0, setup / hold slack 0.3307 / 0.6322 ns at slow and 2.9686 / 0.1578 ns at fast,
  1,990 cells, 20,428 um2, 46 %, hold_power_fast_mw 0.3331 (0.336 before), gl 32 cases 0 failures, 1335 s.
- **The whole loop's operating point and start with the calibration's logic merged** (this tree at
  b55ad06: the wsign tie and the logic's new ports; `python3 benches/loop.py --corner C --tstop-ns 300
  --no-model --band B` with the bands CI's search picks, 9 / 7 / 10 at tt / slow / fast; run folders
  build/runs/opM-C): the operating point converged at every corner; at tt the cold release's first error
  is +50.018 ps against +50.092 ps of 4047bc8's run above (div_release 190.177 against 190.173 ns).
- **The counters' new held state of the wake's residual work** (its snapshot of 15:27 on this tree,
  build/runs of the machine's scratch space cnt/L-C, decks one at a time): at slow the whole loop's
  operating point failed ("Transient op failed, timestep too small" after the varactor's cosh overflows;
  the op deck's noopiter), so no slow run; the same op deck converged with gminsteps=0 or without
  noopiter (by hand on copies of the deck). The counters' change therefore stays out of the top (see
  wake-start-in-top).
- **The reference monitor back in the top** (this tree with Xrfm in place of the tie; build/runs/opR-C, the
  same short runs): the operating point converged at tt, slow and fast (bands 9 / 7 / 10); the cold
  release's first error at tt +50.165 ps (against +50.018 without the monitor). The fast corner's lock rule
  moved by 0.04 ps when the counters' new held state moved the cold release by about 1 ns (its lock deck at
  fast: the line over the last 38 cycles -0.923 against -0.884 ps in CI's run of e7f51c4; cnt/L-fast), so
  the monitor's 0.15 ps at the release is far from the lock rule's margin.
- **The flow bench on this tree** (after CAL_CTRL's reset change; build/runs/flowM, 1091 s): 0 route
  violations, setup / hold slack 0.356 / 0.423 ns at slow and 2.928 / 0.150 ns at fast, 1,990 cells, 46 %,
  the routed netlist's HOLD power at fast 0.330 mW, gl 32 cases 0 failures.
- **The clean-clone CI of commit 5352adf** (the calibration's logic and the reference monitor in the top)
  on 8 cores, quiet, started at 17:27: the loop benches took 4500 / 4206 / 4602 s (tt / slow / fast); the
  fast lock deck's line moved -1.603 ps over the lock window (bound 1 ps: locked = 0, lock_corners failed;
  -0.884 in e7f51c4's run), tt's -0.816 (+0.025 before) and slow's +0.882 (+0.757) ps, with the start and
  the gear change as before (docs/notes/loop-lock-rule-margin.md). Met in it, from the benches that had
  ended: the logic 32 cases 0 failures, the flow's rows (setup / hold 0.356 / 0.423 ns slow, 2.928 / 0.150
  ns fast, HOLD power 0.330 mW), the model's relock_warm_residual10_worst_us 0.131 / 0.131 / 0.176 us,
  standby_power 0.767 mW at fast, static_phase_error 5.58 / 3.22 ps at tt / slow. The calibration's logic,
  the monitor in the top, CAL_CTRL's reset and tb_rtl's check of the main clock gate were then taken back
  out of the tree (kept for the next session), so that the loop decks are again those of the landed tree
  4047bc8; no CI of the tree that followed could be run before the session's end.
  - It ended after **5184 s (86 minutes), 520 CPU-minutes**: signoff/dilaro.toml SIGNOFF FAIL (spec:
    lock_corners at fast, and at fast static_phase_error, ref_spur and power not printed, the deck not
    locked; the four pending rows as before), faults 7 of 7; signoff/dilaro_cp.toml SIGNOFF PASS;
    `make test` 1064 passed. The standby decks printed no relock_time_us at any corner: at tt the error
    was within 10 ps of the lock deck's -5.581 ps from 0.534 us after the pin's fall, 213 of the 300 ns
    needed before the run's end (0.252 us in e7f51c4's run, against -5.26 ps): the standby relock's
    measure rides on the same scatter.

## Issue 20, fourth session (2026-12-22 evening, this machine, 8 cores)

- **The decks' numerical scatter** (docs/notes/loop-deck-numerical-scatter.md): development runs scat-v0 to
  v12 (520 ns copies of CI's fast lock deck of e7f51c4, eight at once, one thread each; not in build/):
  966 s for the unchanged deck at 8 ps, 1630 s at 4 ps, 855 s with a breakpoint-free reference, 685 s for
  the unchanged deck rerun with trtol = 20 and nothing else beside it (equal waves). The errors' difference
  to the unchanged copy over 0.26-0.52 us: 0.26 ps rms for an isolated resistor divider at 8 ps, 0.000 at
  4 ps (largest 0.002), 0.43-0.49 for pulse sources on their own nodes, 0.45 with the smooth reference.
  The extended copy of the fast lock deck without the step (to 2.6 us, e_cf; 4196 s wall, 3871 CPU-s, partly beside CI;
  e_diag, the same with the pump's and bias nodes saved, 22:12-23:02, its error train equal) moved
  its lock line by -0.80 to -1.74 ps at every window end from 1.9 to 2.6 us (the note's table); the three
  other extended copies (fast of 5352adf, slow of both) were stopped at 1.15-1.59 us to free the cores for CI.
- **The calibration's logic back in, without new co-simulated pins**: the co-simulation wrapper keeps the
  top's 5 inputs and 13 outputs (wsign tied to 0 inside it, wcode open, no CAL_CTRL write: its reset value
  keeps the calibration off). Checks (development, /tmp, not in the tree): the six loop decks' logic inputs
  of CI's run of e7f51c4 replayed into the old and the new wrapper (Icarus, the decks' plusargs): equal
  output events at 1 ps in all six; a random side-by-side run of the two logics (120,000 cycles of
  episodes: 109 locks, 64,155 HOLD cycles, 20 reference losses, register writes but CAL_CTRL, resets): no
  difference at any 200 ps sample; the 520 ns fast deck with the new build (scat-vN): waves equal to the
  old build's byte for byte. By hand on this tree (build/runs/s4): `make build rtl-synth rtl-tb rtl-gl`
  (1,648 cells, 15,781 um2; tb_rtl 254 passed, gl 253 passed, 0 failed), `python3 -m pytest -q tests`
  1064 passed, the logic bench 32 cases 0 failures (222 s), the flow bench (1167 s): 0 route violations,
  setup / hold slack 0.356 / 0.423 ns at slow and 2.928 / 0.150 ns at fast, 1,990 cells, 46 %, the routed
  netlist's HOLD power at fast 0.330 mW, gl 32 cases 0 failures. Every fault patch applies to this tree.
- **The clean-clone CI of commit 8713b81** (8 cores; started 21:08, the extended development run e_cf
  beside it for its first 60 minutes and e_diag for its last 10): **4123 s (69 minutes), 408 CPU-minutes**;
  signoff/dilaro.toml SIGNOFF OPEN (spec 32 of 36: the four pending rows relock_warm, relock_warm_transistors
  (no relock within the slow deck's run: the last error 43.3 ps from the settled -3.154 ps), lock_time_06us,
  jitter_quarter_ps), faults 7 of 7 (logic_cal_sign_swapped among them); signoff/dilaro_cp.toml SIGNOFF
  PASS; `make test` 1064 passed. The loop benches took 3342 / 3341 / 3600 s (tt / slow / fast), the model
  benches 672 / 644 / 783 s, the logic bench 538 s, the flow bench 1180 s. The six loop decks are those of
  CI's run of e7f51c4 (their loop.sp, header and cells equal but for the clone's path, and all six decks'
  waves equal to that run's byte for byte), so every loop figure in values.csv is that run's, lock_corners
  with it (the lock window's line +0.025 / +0.757 / -0.884 ps at tt / slow / fast, from that run's waves); what changed: standby_power 0.7628 mW at fast (the logic's
  routed HOLD power 0.330 against 0.336 mW), logic_cases 32 (27), the flow's slacks (setup / hold 0.356 /
  0.423 ns at slow, 2.928 / 0.150 ns at fast), and the reference monitor's block rows (mended since that
  run). relock_time_us 0.25245 / 0.20131 us at tt / fast.
- **The logic bench's cost against the start tree** (development runs of 2026-12-22 at 22:30, side by side,
  `--parallel 2` each, beside one ngspice run): 62786a5 (27 cases) 162 s wall, 258 CPU-s; 8713b81 (32
  cases) 180 s, 277 CPU-s (+7 %). With it run once, on the routed netlist and once a logic fault (one fault
  more), CI's CPU grows by about 0.5 of its 24.5 kiloseconds; its wall time is the loop benches', which
  did not change (the decks' waves equal to the start tree's). No 2-core run.
- **The clean-clone CI of commit 36fa94b** (8713b81 with text, the regenerated datasheet and its
  generator's label; 8 cores, quiet, 23:02): **4049 s (67 minutes), 404 CPU-minutes**; SIGNOFF OPEN
  (spec 32 of 36, the same four pending rows), faults 7 of 7, signoff/dilaro_cp.toml SIGNOFF PASS, `make
  test` 1064 passed; values.csv equal to 8713b81's line for line and the loop decks' waves equal byte for
  byte. The commits after it (64a83a8 to the session's last) change text only: runs, pending, the notes,
  README and docs/design.md.

## Issue 20, fifth session (2026-12-23, this machine, 8 cores)

Development runs, by hand (schematics; the pump's joined extraction where a deck holds the pump), one
ngspice thread each, up to eight at once:
- **The fast lock deck's slow walk analysed** (development run e_diag of 2026-12-22, per reference cycle):
  the pump's static point stood still at about -6.2 ps, and the divider's delay stood still to 0.05 ps. The
  tank's phase against the integral of its control voltage wandered by +-1 ps (docs/notes/loop-deck-tank-numerics.md).
- **The oscillator and coil alone** (development runs A, A4, A2 at 8 / 4 / 2 ps, B at 8 ps with a reference
  source beside it; 3 us each, 1-3 minutes): 3.938568 / 3.948332 / 3.950769 GHz. The trapezoidal rule's
  (2 pi f h)^2 / 12 holds to 0.3 %. B ran 22 ppm faster than A and stayed within +-0.1 ppm.
- **The scatter at 5 ps** (development runs p5a, p5b: 520 ns of the fast lock deck, with and without a
  resistor divider on a node of its own): 0.022 ps rms, 0.062 ps largest (0.26 / 0.58 at 8 ps).
- **The cost of 5 ps** (development runs q8, q5, the same 520 ns deck at 8 and 5 ps side by side):
  577 against 850 CPU-s (x 1.47), 67254 against 105446 points.
- **The fast deck run on to 2.6 us** without the step, at 5 ps (e_d5, 4488 CPU-s; e_d6 at 6 ps stopped
  unmeasured; e_d4 at 4 ps ended at 1.0476 us on "Timestep too small"): the residual 0.027 ps rms, the
  line over 38 cycles -0.20 ps at most from 1.63 us on.
- **The loop bench at 5 ps** on a working copy of this tree with TMAX_PS = 5 (build/runs/t5-fast,
  3896 s; t5-slow, 3399 s; both side by side with four to six more simulators):
  - fast: locked, the line -0.156 ps, static_phase_error 4.87 ps, model_error_pct 1.05, relock_time_us
    0.227 us (first error +20.2 ps at the release);
  - slow: locked, the line +0.923 ps, static_phase_error 2.88 ps, model_error_pct 9.82, the standby deck
    not relocked within its run (the last error 41.6 ps from the settled -2.884 ps).
  - The logic's HOLD power was not read in t5-fast: a relative --out put the flow's results in a folder
    inside its own, which the bench now makes absolute. The transistor deck's standby power is
    0.427 mW.
- **The clean-clone CI of commit 0a82e17** (8 cores; started 02:45; the by-hand loop bench r5-slow of the
  reference monitor's branch beside it for its last 38 minutes): **5496 s (92 minutes), 543 CPU-minutes**.
  - signoff/dilaro.toml: SIGNOFF OPEN, spec 32 of 36. The four that did not pass are the pending rows
    relock_warm, relock_warm_transistors (no relock within the tt and slow standby decks), lock_time_06us
    and jitter_quarter_ps.
  - Faults 7 of 7. signoff/dilaro_cp.toml: SIGNOFF PASS. `make test`: 1065 passed.
  - The loop benches took 4900 / 4499 / 4679 s (tt / slow / fast), the model benches 621 / 525 / 524 s,
    the logic bench 395 s and the flow bench 1160 s.
  - The slow and fast loop figures equal the by-hand runs t5-slow and t5-fast to every printed digit.
  - lock_corners: the lock window's line moved +0.923 / -0.049 / -0.156 ps at slow / tt / fast.
  - static_phase_error 2.88 / 4.95 / 4.87 ps (slow / tt / fast); model_agreement 9.82 / 2.94 / 1.05 %.
  - standby_power 0.757 mW at fast: 0.427 mW the deck's and 0.330 mW the logic's routed netlist.
  - relock_time_us 0.227 us at fast. tt was not relocked within the run (first error +66.2 ps, 10.4 ps
    off at the run's end), nor was slow (first error +273 ps).
  - Against 36fa94b's run of the evening before (4049 s, 404 CPU-minutes; the start tree's code): 136 %
    of the wall time and 134 % of the CPU. The loop decks run at 5 ps, 1.47 times the CPU a simulated ns.
    No 2-core run: 543 CPU-minutes need at least 272 minutes on 2 cores.
- **After CI**, from its run folders:
  - docs/datasheet.md regenerated (dilaro/datasheet.py).
  - The loop plots regenerated by `python3 -m dilaro.plots`: lock_transient_{tt,slow,fast}, model_overlay_tt
    and standby_wake_tt; bode_tt came out equal.
  - README and docs/design.md: the whole loop's rows.
- **The reference monitor in the top at slow** (by-hand loop bench build/runs/r5-slow on the branch
  refmon-top-5ps, this tree with dilaro_refmon in place of the tie on ref_lost; 4927 s, beside CI for the
  first 38 minutes and two more loop benches after):
  - Locked, with the lock window's line +0.923 ps, as without the monitor.
  - The static error was 2.8834 ps against 2.8838.
  - The cold release's first error was 198.59 ps against 198.75.
  - Power rose by 2.5 uW.
  - The standby deck did not relock within the run, as without the monitor.
- **The wake blocks' counters in the top at 5 ps** (by-hand loop benches build/runs/w5-slow and w5-fast on
  the branch wake-blocks-5ps: this tree with the counters held in 110 and their new swallow decode, the
  7-bit line and the sign flop as blocks; started 04:26, side by side):
  - Both failed their measurement. The cold release's first error is -1065.5 ps at slow and -1523.1 ps
    at fast (this tree's: +198.75 and -270.62).
  - The acquisition then slips a cycle: "2 feedback edges within half a reference period of the
    reference edge", at 0.430 us at slow and 0.250 us at fast.
  - So the held state that puts the warm wake's first fb edge ahead of the line breaks the cold start.
    The counters need a held state for each wake kind (the logic choosing it), or the advance is to be
    taken by the line alone (docs/notes/wake-residual-cancelled.md).

## Issue 20, item 2's analog part (2026-12-22, this machine, 8 cores, shared)

By-hand runs of this session (schematics; docs/notes/wake-residual-cancelled.md), with 6 to 9 other simulators
on the machine beside them (a wake run about 4 minutes):
- **The residual part of the wake sweep**, build/runs/wake-resid2 (benches/wake_start.py --parts resid, 3
  jobs): the line's tables and the code-0 runs, then, on the same folder, the brackets, 4 noise seeds a point
  and the mismatch samples by a by-hand driver that read the first runs' own outputs (build/runs/resume.py),
  three edge neighbours by hand (build/runs/ext.py), the summary by build/runs/resum.py; the sign
  flip-flop's threshold at each corner (sign42). About 50 wake runs in all. build/runs/wake-resid1: a first
  pass, stopped.
- **The divider's release** (benches/blocks/div_release.sp at tt, phases 0, 90, 180, 270):
  build/runs/divrel4-old-tt (the counters held in 100), divrel4-tt (the prescaler held in 000 too:
  rejected), divrel5-tt (as committed).
- **The line alone** (benches/blocks/fdel_codes.sp): build/runs/fdel7-tt, fdel7b-{slow,fast},
  fdel7c-{slow,fast} (the capacitor unit 0.5, 0.6, 0.66 um; 0.72 um in wake-resid2).
- **The sign flip-flop's variants** (benches/blocks/wsign_thr.sp): build/runs/wsign-* (the kit's dfxtp_1
  alone and behind kit buffers, TSPC sizes).
- **The operating point at slow, N = 26** (op only, copies of one deck): build/runs/s26dbg.

## Issue 20, sixth session (2026-12-23, this machine, 8 cores)

- **The reference monitor in the top** (commit ea713a5, the branch refmon-top-5ps's commit on this tree).
  A first clean-clone CI of it was started at 07:22 and stopped at 32 minutes, unmeasured, to give its
  cores to the loop runs below. The second (c21b, started 10:05) is the session's landing run; its
  figures are in the closing note of the issue and in the runs below once it ends.
- **The warm wake's blocks in the top**, on the branch integ (docs/notes/wake-in-top.md), not landed. The
  runs were by hand on that branch:
  - **Loop benches** build/runs/i1-slow, i1-tt and i1-fast, both decks each, at 5 ps.
    - They started 07:47 (slow) and 07:58 (tt, fast), with CI's first run beside them for 11 minutes,
      then 7-9 simulators on the 8 cores, at about 20-25 simulated ns a minute.
    - The slow lock deck (5885 s) failed its lock rule, through the cold release's line delay.
    - The tt and fast lock decks were stopped at about 1.9 us, once slow had shown the cause.
    - The three standby decks ran to their end (8007 / 8923 / 9132 s for slow / tt / fast). Their
      calibrations were read from the waves by hand (figures in the note); each bench then failed, at
      slow on its own log rule (no "first gear change" line), at tt and fast on the stopped lock deck.
  - **An operating-point and start check** build/runs/i0-slow (150 ns of the lock deck, --no-model): the
    band search at slow picked band 7 at 3.92440 GHz (3.91843 GHz on this tree), and the tank started
    from the hold about 9 ns after en_core.
  - **Model benches** build/runs/im-slow, im-fast and im-tt (1127 / 1249 / 1129 s). With the hold on the
    tank and the MIM cut:
    - fmin / fmax 3.5273 / 4.2944 GHz at slow and 3.6889 / 4.3698 GHz at fast;
    - jitter_rms_ps 0.3184 / 0.2978 / 0.3661 (slow / fast / tt);
    - lock_time_us 0.9248 us at slow (0.9632 on this tree);
    - the calibrated relock from the wake's block runs, 0.1696 / 0.1632 / 0.144 us. Those figures assume
      the sign flop's block threshold, which the loop runs disproved (the note).
  - **The line's table with the bypass** (benches/blocks/fdel_codes.sp). build/runs/fdb/slow was the first
    cut, with the AOI22's stack nodes joined to the decoder's, so its table is void. build/runs/fdc/slow
    and fdc/fast are the mended ones: bypass 210.3 / 135.5 ps.
  - **The sign flop's threshold with the top's loads** (benches/blocks/wsign_thr_top.sp on the branch integ: wsign_thr.sp with the pump, the lock
    detector and the wires on the PFD's outputs): build/runs/wsT/slow gave -2.25 ps; wsT/slow0, the
    bench as it stands, +0.88 ps.
  - **Decks of a trial after a park** (benches/blocks/wsign_trial.sp on the branch integ, runs build/runs/wtr/*): at slow the
    second and third comparisons read early at -60 ps and late at -10 and +20 ps. The runs at -27 and
    -5 ps stopped on "timestep too small".

## Issue 20, seventh session (2026-12-23, this machine, 8 cores)

- **The landing run.** The sixth session's CI of ea713a5 (c21b) was lost with its machine. Its work
  directory kept only the clone, and no log or time. The clean-clone CI of f50e776 (the same circuits and
  benches, later text) was run again from 11:44 (c22a):
  - 5231 s wall and 494 CPU-minutes (29660 CPU-s), SIGNOFF OPEN: 32 of 36 spec rows met, the four open
    ones on the pending list (relock_warm, relock_warm_transistors, lock_time_06us, jitter_quarter_ps);
    7 of 7 faults caught; dilaro_cp SIGNOFF PASS.
  - The loop benches took 4755 / 4479 / 4760 s (tt / slow / fast).
  - From its 31st minute six by-hand loop decks at nice 19 and a few block runs ran beside it (below).
  - Against 0a82e17's CI (5496 s, 543 CPU-minutes): 95 % of the wall time and 91 % of the CPU. Against
    36fa94b's (4049 s, 404 CPU-minutes): 129 % and 122 %.
  - No 2-core run: 494 CPU-minutes need at least 247 minutes on 2 cores, beyond CI's 120.
  - Against 0a82e17's run, with the reference monitor in the top:
    - the lock deck's figures moved by at most 0.12 ps (gear_kick 2.085 against 2.203 ps at tt);
    - standby_power 0.7614 mW (0.4313 the deck's + 0.3302 the logic's) against 0.7574;
    - relock_time_us 0.2333 us at fast (first error +20.85 ps) against 0.227;
    - tt and slow again not relocked within the run.
  - The datasheet, the README's and the design's whole-loop rows and the lock, overlay and standby plots
    are from this run.
- **On the branch integ** (not landed; docs/notes/wake-in-top.md, its section "The mends"). The runs
  were by hand on that branch, with CI's run beside them:
  - **The sign detector rebuilt** as an arbiter on the PFD's ref and fb with a delayed capture
    flip-flop (circuits/dilaro_wsign.sp on the branch).
    - Decks of a trial after a park, build/runs/wtr11/{slow,tt,fast}: 12 offsets each, from -1000 to
      +1000 ps. Every one of the four comparisons read right in every run.
    - The threshold bisections, build/runs/wthr1: -0.88 / -0.68 / -0.68 ps after an early decision and
      -0.49 ps at each corner after a late one.
    - The same through the branch's wake sweep (benches/wake_start.py --parts sign), build/runs/wsgn1:
      0 runs failed.
    - Earlier cuts, build/runs/wtr2 to wtr10: the capture without its delay read late at -10 ps, and the
      runs at +-1 and +-3 ps with the sources straight on the nets stopped on "timestep too small".
  - **The line's bypass** as a NAND2 and an OAI21, build/runs/fdd/{slow,tt,fast}: 101.5 / 79.9 /
    63.1 ps, code 0 810.1 / 625.6 / 492.9 ps, monotonic.
  - **Loop benches** build/runs/j1-{slow,tt,fast}, both decks, the standby deck 3.15 us, the arbiter's
    first-cut sizes.
    - They ran at nice 19 beside CI for its last hour, then as six simulators on the 8 cores: 11444 /
      11580 / 12521 s (slow / tt / fast).
    - The tt operating point failed under gmin stepping at first; the bench now retries it with source
      stepping alone.
    - The slow lock deck kept its lock rule (+0.873 ps).
    - The pin's wake relocked in 0.124 / 0.208 us at tt / fast and not at slow.
    - Figures and causes are in docs/notes/wake-in-top.md.
  - **Mismatch runs of the sign detector's threshold** (5 seeds at tt), build/runs/wthr-mm3 to wthr-mm5:
    the first cut, the paths at four times the area, and the input gates at two.
  - **The taken sizes at three corners**, build/runs/wsgn2: thresholds within 0.3 ps, every trial reading
    right.

## Issue 20, eighth session (2026-12-23, this machine, 8 cores)

- **Block runs on the branch integ** (by hand, schematics; docs/notes/wake-in-top.md, its eighth
  session's section):
  - **The park's length:** build/runs/pk, scratch copies of benches/blocks/wake_park.sp with the tail's off
    switch at 1, 8 and 16 um and the park divider lowered. The tank's phase 46 ns after the wake's
    release, after a 25.6 against a 204.8 ns park, was 15.7 / 5.8 / 3.7 ps apart. The same deck as
    committed, build/runs/wpk (tt): 3.7 ps.
  - **The line with its en gate**, fdel_codes.sp at tt, build/runs/fde: code 0 624.8 ps, range 1061.9 ps,
    monotonic, the bypass 79.9 ps, the gated copy's refw at 2.2 mV.
  - **The detector with its en gate**, at tt: wsign_thr.sp, build/runs/wthr2 (+0.10 ps after either
    decision), and wsign_trial.sp at +-3 ps, build/runs/wtr12 (every reading right).
  - **The HOLD current by block**, standby_blocks.sp at fast, build/runs/sbk: 145.2 uA in all, the line
    0.007 uA.
  - **The loop bench's operating point**, build/runs/opchk-{slow,tt,fast} (stopped after the operating
    point): from the park's nodeset slow and fast converged by gmin stepping, and tt by source stepping
    alone.
- **CI on a clean clone of the branch, 083d7c7** (c23a, from 17:44): stopped after 30 minutes.
  - signoff's netlist of dilaro_vcohold had no dilaro_counters subcircuits, so the loop, model and logic
    benches gave no value. The flow bench ran alone until its end.
  - A signoff run of the spec group on a clean clone of the mended tree (5700ffc) wrote every cell's
    netlist. Its loop bench then failed the operating point at tt by both methods; the nodeset was mended
    in 5124920.
- **CI on a clean clone of the branch, 5124920** (c23b, from 18:26): stopped after 31 minutes.
  - Its six loop decks had started; they ran at about 10 simulated ns a minute beside the model and
    logic benches (the lock deck at tt: 221.7 ns after 23 minutes), against about 26 in c22a's run of
    f50e776 at the same point. That is about four hours for the 2.465 us lock deck.
- **The decks' pace** (docs/notes/wake-in-top.md, "What the wake's blocks cost the loop decks"):
  - the first 120 ns of the tt lock deck, by-hand runs build/runs/pace-{main,int,pA..pF}: main 256 s,
    the branch 450 s, and the branch without each of its blocks in turn;
  - the same decks' first 40 ns with ngspice's rusage (pace-*/stat.log): the same time points and
    iterations, a larger matrix;
  - KLU: it aborted main's deck on the varactor model's cosh at its first step (statk.log), as before.
- **The standby deck alone at three corners**, build/runs/k1-{slow,tt,fast}: the bench as on the branch
  (5124920), with its lock deck skipped by an ad hoc driver. The transients took 6995 / 7307 / 7590 s (slow / tt / fast), three
  at once; the figures by the bench's own standby_figures, timed to the static errors of the lock decks
  of j1 (-3.46 / -5.68 / -5.50 ps; build/runs/k1-C.fig):
  - learned codes 11 / 61 / 103;
  - the pin's wake's first error -47.9 / -29.8 / -20.8 ps, against -56.6 / -41.7 / -34.5 ps at the last
    trial of the same code;
  - relock_time_us: not relocked at slow (17.1 ps off at the end, drifting 2.9 ps per 100 ns), 0.182 us at
    tt, 0.0989 us at fast;
  - standby_power_analog_mw 0.415 / 0.415 / 0.426 (j1: 0.524 / 0.573 / 0.638), with the logic's 0.330:
    0.745 / 0.745 / 0.756 mW.

## Issue 20, ninth session (2026-12-24, this machine, 8 cores)

- **On the branch integ** (by hand; docs/notes/wake-in-top.md, "The ninth session"):
  - **The line's binary units**, fdel_codes.sp at slow, tt and fast, build/runs/fdb/C (three at once, 6.5
    minutes): code 0 811.4 / 625.5 / 492.5 ps, range 1113.5 / 1027.8 / 970.5 ps, steps 7.86-9.30 /
    7.21-8.50 / 6.82-8.00 ps, monotonic, the bypass 101.5 / 79.9 / 63.1 ps.
  - **The logic's en_wake:** make rtl-tb (257 passed), make rtl-synth rtl-gl (256 passed on the gate
    netlist), make cosim-ctrl-test (0 misses), the logic bench twice (build/runs/logic: 32 cases, 0
    failures, before and after the plant's new check), pytest (1083 passed).
  - **The planted fault logic_en_wake_late** on a patched copy of the tree: the logic bench's 32 cases,
    8 failures (every warm wake's and calibration's case, on the plant's new check).
  - **The decks' pace**, the tt lock deck's first 120 ns two at a time: build/runs/pace-base (the branch
    at c9fcdf6) 384 s beside pace-fdb (the binary line) 333 s; pace-ew (both mends) 317 s beside main's
    pace-main 207 s; var-none2 331 s beside main's pace-main3 212 s.
  - **ngspice's counts** over the first 40 ns, build/runs/ru-*: the table in the note (main's in main's
    worktree, build/runs/ru-main, three at once; the seven others at once). A first batch of these
    edited runs was void (the driver's path edit missed the deck's $ROOT include); the equal equation
    counts showed it.
  - **Signoff's netlists** on a clean clone of 76fef37 (the spec group for 240 s, then stopped): every
    cell's netlist written.
  - **The pending row relock_warm** removed on the branch after c24a (met there).
- **CI on a clean clone of the branch, 76fef37** (c24a, from 00:30): exit 1 in 9165 s and 855
  CPU-minutes.
  - signoff/dilaro.toml: SIGNOFF FAIL. relock_warm was met at every corner (0.1632 / 0.1696 / 0.1504 us),
    so its pending row was stale. The pending rows relock_warm_transistors (no relock at slow),
    lock_time_06us and jitter_quarter_ps are missed. Faults 7 of 7; signoff/dilaro_cp.toml SIGNOFF PASS.
  - The loop benches took 8239 / 7977 / 8524 s (tt / slow / fast); the lock decks 8000 / 7741 / 8276 s,
    the standby decks 6657 / 6225 / 6705 s.
  - The standby decks: learned codes 12 / 63 / 103; the pin's wake's first error -45.6 / -27.2 / -14.2 ps;
    relock 0.176 us at tt and 0.0925 us at fast, none at slow; standby_power_mw 0.768 mW at fast (0.426
    analog + 0.342 logic).
  - 175 % of c22a's wall time and 173 % of its CPU, past CI's 120 minutes: the branch did not land.
  - No 2-core run.
- **The lock deck from the preset voltage, the step at 1.6 us**, build/runs/ps16-{slow,fast} on the
  branch (76fef37; an ad hoc driver pins the filter's 16 nodes at vpreset, as commit 56b3627's
  preset_filter did, moves T_STEP_NS to 1600 and skips the standby deck; at nice 19 beside CI):
  - fast: locked, the lock window's line +0.124 ps, first error -98.8 ps;
  - slow: not locked, the line +1.55 ps, first error +455.3 ps;
  - the lock decks took 7330 s (slow) and 7744 s (fast), beside CI.

## Issue 20, tenth session (2026-12-24, this machine, 8 cores)

- **C1 at 54 pF on main's tree** (by hand, worktree of main with the change; docs/notes/loop-c1-settling.md):
  - The filter's block runs build/runs/c1b-lpf_rc-C and c1b-lpf_gear-C (seconds each).
  - The model bench at slow, tt and fast, build/runs/c1m-C: 514 / 521 / 590 s, two or three at once beside
    the loop benches. Then again with the 8 start phases and --json, build/runs/c1n-C: 483 s at slow, and tt
    and fast two at once.
  - The loop benches at slow, tt and fast, build/runs/c1a-C (`DILARO_LOOP_DECKS=2 python3 benches/loop.py
    --corner C`, the three at once, from 05:04; beside them the model benches and one nice-19 loop run of
    the branch):
    - the lock decks took 4695 / 4547 / 4649 s (slow / tt / fast) and the standby decks 4901 / 5042 / about
      5100 s;
    - the benches took 5041 / 5200 / 5241 s;
    - every corner locked: the lines +0.269 / -0.109 / -0.284 ps;
    - relock 0.214 us at tt and 0.176 us at fast, none at slow.
  - pytest: 1068 passed (3 new tests of lock_run's start phase).
- **The branch integ with C1 at 54 pF and the step at 1.7 us** (a detached worktree of integ's 9ac908f with the
  two constants changed, not committed; an ad hoc driver runs the lock deck alone), build/runs/i54-slow and
  i54-fast, from 05:14:
  - the fast run was stopped at 138 ns to free a core;
  - the slow run was reniced to 19 at 05:41 and left beside CI; it ended at 07:52 (8277 s):
    - locked, the lock window's line +0.294 ps (bound 1 ps; the branch's c24a with 68 pF and the step at
      2.2 us: +0.873);
    - cold release error +237.8 ps, static error 2.18 ps, gear kick 1.74 ps, model_error 10.1 %.
- **CI on a clean clone of main's 02b8005** (c25a, 06:37 to 08:06, env -i, empty HOME, 8 cores; the branch's
  nice-19 run above beside it): exit 0 in 5321 s and 531 CPU-minutes.
  - signoff/dilaro.toml: SIGNOFF OPEN, spec 32 of 36; the four open rows relock_warm,
    relock_warm_transistors, lock_time_06us and jitter_quarter_ps are on the pending list. Faults 7 of 7.
  - signoff/dilaro_cp.toml: SIGNOFF PASS, fault 1 of 1.
  - Every loop and model figure equals the by-hand runs' above to the printed digit.
  - The loop benches took 4706 / 4657 / 4830 s (slow / tt / fast). Their lock decks took 4126 / 4121 /
    4399 s and their standby decks 4562 / 4509 / 4670 s.
  - The model benches took 636 / 625 / 730 s.
  - The match bench's five samples gave 2.5 / 7.8 / 4.8 / 0.55 / 1.95 ps. The same seeds drew other samples
    in the changed netlist (22.7 ps worst before).
  - The cost against c22a's run of f50e776 (the code of the tree this session started from, 5231 s, 494
    CPU-minutes): 102 % of the wall time and 107 % of the CPU.
    - The standby deck set the loop's time in both runs (2.16 us against 2.3), at 2.09 s a simulated ns
      against 1.97, so today's machine gave the shorter decks no wall time.
  - No 2-core run: 531 CPU-minutes need at least 265 minutes on 2 cores.
- **CI on a clean clone of cc47b55** (c25b, 08:16 to 09:45, env -i, empty HOME, 8 cores, nothing else beside
  it but a pytest run for its first minutes): exit 0 in 5321 s and 531 CPU-minutes, SIGNOFF OPEN (spec 32
  of 36, the four open rows pending), faults 7 of 7, signoff/dilaro_cp.toml SIGNOFF PASS (fault 1 of 1).
  values.csv is equal to c25a's line for line. The loop benches took 4629 / 4773 / 4748 s.

## Issue 21, first session (2026-12-24, this machine, 8 cores)

- **The oscillator's phase noise by hand** (dilaro.isf at the model bench's lock points, schematic, tree of
  1eca0b0 and its change; docs/notes/vco-tail-mirror-noise.md):
  - build/runs/tf0-tt (the mirror at 30, band 5, vctrl 0.8725 V): L(1 MHz) -105.96 dBc/Hz, the low-frequency
    part -106.26, the diode 92.2 % of it; 120 s.
  - build/runs/tf3-tt and tf3-slow (the mirror at 3; slow: band 7, vctrl 0.7698 V): -112.98 and -114.58
    dBc/Hz; 115 and 126 s.
  - build/runs/tfct-slow (a scratch copy with the tail capacitor Xct at 30 x 30 um in place of 15 x 15, not
    taken): -115.63 dBc/Hz, the devices' white part -118.89 against -118.03 and the low-frequency part
    -119.61 against -118.13, the frequency 0.20 % lower at the same control voltage; at nice 19 beside CI.
    A first try with the frequency estimate given stopped on a gap in the kicks' phases (the frequency had
    moved).
- **DC operating points of the tail mirror** (a scratch deck, the tank held at 1.05 V), build/runs/tdc/C and
  C3: the tail current 2.746 / 2.174 / 3.505 mA at tt / slow / fast with the mirror at 30 and 2.747 /
  2.149 / 3.486 mA at 3.
- **The model bench at slow with the mirror at 3**, build/runs/tm3-slow (about 9 minutes): jitter_rms_ps
  0.2563 (pump 0.187, filter 0.135, oscillator 0.111 ps), fmin / fmax 3.5223 / 4.2876 GHz, lock_time_us
  0.8736, relock_time_us 1.354 (0.976 before: the wake's start moved with the tail's enable).
- **The oscillator's start-up at slow** (benches/blocks/vco_startup.sp), build/runs/vst3-slow against vst0-slow
  (the tree before, run from main's worktree): 2.78 against 2.50 ns to 90 % of the swing, 0.710 against
  0.712 V, 3.01 against 2.31 mA, 14.5 against 15.0 uA with en = 0.
- **The wake's start from its hold at slow** (`benches/wake_start.py --corners slow --parts start --jobs 5`),
  build/runs/ws3, 136 s: met (0.396 ps rms over 8 noise seeds, one for one within 0.44 ps, mismatch at most
  1.83 ps).
- **CI on a clean clone of 7a61000** (c26a, 11:54 to 13:29, env -i, empty HOME, 8 cores; the by-hand
  oscillator runs above beside it, tfct-slow at nice 19): exit 0 in 5670 s and 575 CPU-minutes.
  - signoff/dilaro.toml: SIGNOFF OPEN, spec 32 of 36; the four open rows relock_warm,
    relock_warm_transistors, lock_time_06us and jitter_quarter_ps are on the pending list. Faults 7 of 7.
  - signoff/dilaro_cp.toml: SIGNOFF PASS, fault 1 of 1.
  - jitter_rms_ps 0.2248 / 0.2563 / 0.1861 at tt / slow / fast (an estimate); the slow corner's figures equal
    the by-hand run tm3-slow's.
  - The loop: locked at every corner, the lock window's line +0.210 / -0.079 / -0.269 ps (slow / tt / fast),
    power 16.27 / 18.83 / 22.19 mW, standby_power_mw 0.774 at fast; the wake's first error +378.2 / +60.8 /
    -57.7 ps, relock 0.2205 us at fast only.
  - The model benches took 863 / 836 / 959 s (slow / tt / fast), the loop benches 5013 / 5181 / 5022 s.
  - Cost against c25b (the code of the tree this session started from): 106.6 % of the wall time and 108.3 %
    of the CPU. No 2-core run.
- **The lock deck's pace, the two trees side by side** (`benches/loop.py --corner tt --tstop-ns 300 --band 9
  --no-model`, quiet machine), build/runs/pace-new-tt (7a61000) and pace-old-tt (1eca0b0, from main's
  worktree): the transient 444 against 427 s, the whole bench 473.7 against 456.6 s. Both ended with the
  bench's refusal to judge a lock from 13 errors (the short run has no lock window); that is what a
  300 ns run gives.
- **CI on a clean clone of 58dc4e9** (c26b, the stop tree's code: 7a61000, its text and a comment of the
  oscillator's header; 13:43 to 15:10, env -i, empty HOME, 8 cores, nothing else beside it): exit 0 in 5181 s
  and 494 CPU-minutes, SIGNOFF OPEN (spec 32 of 36, the four open rows pending), faults 7 of 7,
  signoff/dilaro_cp.toml SIGNOFF PASS (fault 1 of 1). values.csv is equal to c26a's line for line.
  - The loop benches took 4228 / 4663 / 4421 s (slow / tt / fast), the model benches 581 / 629 / 702 s.
  - Against c25b (the code of the tree this session started from, 5321 s, 531 CPU-minutes): 97.4 % of the
    wall time and 93.0 % of the CPU. c26a's 106.6 / 108.3 % ran beside the by-hand runs and at another
    hour's pace; the side-by-side pace runs above give the change's own cost, +4.0 % a simulated ns of the
    lock deck.
  - No 2-core run.
- **The pump's sources' operating point at slow** (the model bench's noise_loop deck of c26b's slow run, cut
  after its first op with the sources' figures printed; by hand, build/runs/pop/slow): the tracking slice's
  NMOS source 96 uA at gm 0.89 mS, Vdsat 0.19 V; its PMOS source 96 uA at gm 1.08 mS, Vdsat 0.14 V.

## Issue 21, second session (2026-12-24 evening, this machine, 8 cores)

- **The pump's NMOS unit at W=2.5** (the jitter's second attempt): by-hand model benches on the schematic
  oscillator, build/runs/mA-{tt,slow,fast} (about 600 s each, three at once): jitter_rms_ps 0.2211 / 0.2466
  / 0.1855 (tt / slow / fast; an estimate); with the tail capacitor at 30 x 30 um as well (mB-slow, the
  fixed MIM at 13.42 um) 0.2395 at slow, but tt and fast failed the ISF's kick cover and, without the
  fixed MIM's change, slow's band 7 missed the +1 % start (m2-C): not taken. `signoff run
  signoff/dilaro_cp.toml --only spec` by hand: cp_mismatch 0.32 / 0.67 / 0.29 % (0.31 / 0.48 / 0.27 before);
  cp_dc.sp on the extraction at slow: the 1 % window 0.38-1.37 V (0.29-1.37 before).
- **CI on a clean clone of 88b22ce** (c27a, the pump change alone; env -i, empty HOME, 8 cores, with the
  by-hand oscillator work below beside it for most of its run, three model benches and two loop decks among
  it): exit 1 in 7418 s and 668 CPU-minutes. signoff/dilaro.toml SIGNOFF FAIL: logic_failures and
  logic_gate_level 1 each (the case acquisition_timeout: with the pump's tracking point at -0.51 ps at tt
  its window of +-0.25 ps was entered by the tracking gear's approach, which came within 0.05 ps of zero,
  so the loop locked at P+151 and the coherent time-out came at P+1208), and with them the five logic
  faults could catch nothing; every other row as before or better: jitter_quarter_ps met at every corner
  (0.2211 / 0.2466 / 0.1855 ps, equal to the by-hand runs). signoff/dilaro_cp.toml SIGNOFF PASS. Mended in
  the case's plant (414593e here, 792d9a7 on the branch); the case alone then passes on c27a's own parameters (by hand, cocotb on
  its model_params.json).
- **The drawn oscillator core** (the branch vco21b): `signoff run signoff/dilaro_vco.toml` by hand, 82 s: LVS (53 devices, 10
  ports), the extraction (1,744 fF of wiring), vco_range_low 3.559 / 3.633 / 3.669 GHz and vco_range_high
  4.305 / 4.326 / 4.285 GHz (slow / tt / fast, extracted), both planted faults caught, Magic's full rules
  open on the kit's varactor cells (400 licon.16, 800 varac.5; the KLayout deck clean): SIGNOFF OPEN.
  Before the tank was recentred (the fixed MIM at 9.49 um a half): fmax 3.934 / 3.995 / 3.997 GHz (runs
  build/runs/vx-C). The same circuit's schematic alone: 3.792-4.748 / 3.874-4.778 / 3.916-4.732 GHz
  (build/runs/vsch-C).
- **The model bench on the extraction** (the branch vco21b; by hand, three at once beside c27a): with the mirror at 3
  (mx-C) jitter_rms_ps 0.2152 / 0.2526 / 0.1887; with the mirror at 1.5 (mz-C; mz2-fast after the ISF's
  NaN mend) 0.2069 / 0.2455 / 0.1799 ps, pump 0.1279 / 0.1647 / 0.0988, filter 0.1204 / 0.1322 / 0.0980,
  oscillator 0.1091 / 0.1247 / 0.1140 ps (tt / slow / fast); lock_time_us 0.848 / 0.8864 / 0.848.
- **The lock deck's pace with the extracted oscillator** (the branch vco21b; 300 ns at tt, band 9, `--no-model`, the two
  trees side by side, c27a and the model benches beside them): 922 s and 911 CPU-s (the extraction) against
  780 s and 769 CPU-s (the schematic oscillator, 88b22ce): +18 %.
- **CI on a clean clone of e465e04** (c27b, the branch vco21b) was stopped after 20 minutes: its tree held the
  logic case's slip of c27a.
- **CI on a clean clone of 792d9a7** (c27c, the branch vco21b with the logic case mended; 19:36, quiet): the
  drawn blocks' configurations ended first (signoff/dilaro_cp.toml SIGNOFF PASS, signoff/dilaro_vco.toml
  SIGNOFF OPEN on the varactors' two DRC items), the model benches took 1209 / 1191 / 1338 s (tt / slow /
  fast; the ISF runs on the extraction), and the loop decks ran at about 19.6 simulated ns a minute once
  the model benches had ended (382.8 ns of the tt standby deck's 2160 after 24 minutes): about 134 minutes
  projected for the whole run, past CI's 120. Stopped after 29 minutes; the branch did not land.
- **CI on a clean clone of 3dcbc6f** (c27d, the landing tree's code: the pump's change and the logic case's
  mend; 20:07, nothing but two nice-19 pace runs beside it from its 28th minute): the drawn pump's
  configuration SIGNOFF PASS; the model benches took 896 / 848 / 1007 s (tt / slow / fast) with every
  figure equal to c27a's; the logic bench 0 failures of 32 cases, the flow's gate-level run 0 of 32; the loop
  decks ran at about 22.9 simulated ns a minute (676 ns of the tt standby deck's 2160 after 34 minutes),
  about 118 minutes projected for the whole run. The session ended before it did; its loop figures are not
  in, and c27a's (the same circuits) stand in the README.
- **The extraction's coupling lumped** (the branch vco21b on a copy, build/layout/dilaro_vco_joined.spice with
  every capacitor to a supply, a band bit, an enable or a bit inverter's output moved to vss and those
  between two such nets dropped: 161 capacitors become 59), the 300 ns lock deck at tt side by side with the
  branch's own netlist, both at nice 19 beside c27d: 1149 s and 878 CPU-s lumped against 1152 s and 880 CPU-s: the coupling
  capacitors are not what the extraction costs.


## Issues 38 and 39 (2026-12-25, this machine, 8 cores)

- **The band held across temperature, on the tree the issue started from** (benches/bandtemp.py by hand at the
  three corners, a worktree of 2dbbc1b with the bench; about 10 minutes a corner, three at once beside other
  runs): held_lock_ok 0 / 1 / 1 at slow / tt / fast, held_margin_pct -0.722 / 0.440 / 0.945 %. At slow, 1.71 V,
  searched at -40 C (vpreset 0.883 V) band 8 (N = 25) reaches 3901.3 MHz at 105 C at the pump's range top
  (1.501 V) and band 5 (N = 26) 4033.2 MHz; searched at 105 C band 6 (N = 25) runs at 3907.4 MHz at -40 C at
  the range's bottom (0.215 V); and at 1.89 V searched at -40 C N = 25 misses too.
- **Scratch runs of the oscillator alone** (a copy of the core in the deck, ngspice by hand, build/runs/dec and
  build/runs/exp*, ss/tt/ff at 1.71 and 1.89 V, -40 and 105 C, band 7): the drift's decomposition and the
  variants' tuning curves that docs/notes/band-hold-temperature.md gives.
- **Variants through the benches** (worktrees of this tree with the variant applied; bandtemp at the three
  corners, the model bench at slow, some at tt and fast):
  - PMOS pair 40 um, NMOS pair 100 um, vpreset 0.36 vdd (btC-C, mC-C): band_hold_temp 0.32 / 0.83 / 0.86 %;
    the model bench at slow refused its run: band 8 does not reach 3.94531 GHz inside its table
    (3.83789-3.9263 GHz).
  - PMOS pair 60 um, old bank, vpreset 0.38 and 0.44 vdd (wt-a38, wt-a44): 0.027 % at slow in both; at 0.44
    the model bench at slow refused (band 4 tops out at 4.097 for 4.103 GHz); at 0.38 its jitter 0.2357 ps.
  - PMOS pair 60 um, bank unit 4.2 um, vpreset 0.40 vdd (wt-p40, the landed core but for the park's divider):
    band_hold_temp 0.3436 / 0.9106 / 1.157 % at slow / tt / fast (four control voltages a held band, the
    pump's sweep in 25 mV steps); the model bench at slow: fmin 3.670, fmax 4.2625 GHz, overlap 275.9 %,
    track_bw 2.08 MHz, peaking 0.99 / 1.03 dB, lock_time 0.848 us, fallback 2.97 us, relock 1.392 us,
    jitter_rms_ps 0.2282 (oscillator 0.0877); tables at tt and fast 3.772-4.366 and 3.837-4.414 GHz
    (band 15 at fast 1.92 % below its vpreset frequency, band 0 at slow about 0.9 % above).
  - PMOS pair 60 um, bank unit 4.2 um, vpreset 0.37 vdd (wt-p37): 0.3436 / 0.7889 / 0.9603 %.
- **CI on a clean clone of d251740** (c28a, 13:47, env -i, empty HOME, 8 cores): the model benches took about
  26-28 minutes (against 14-17 in c27d), the loop decks ran at about 8-11 simulated ns a minute (against
  22.9 in c27d); stopped after 55 minutes, since its band-hold bench had failed at once at every corner
  (it joined the parallel fingers of a netlist that signoff/dilaro.toml gives joined already; mended in
  63497ed).
- **The lock deck's pace, this tree against the start tree** (150 ns at tt, `--no-model`, the two side by side at
  nice 19 beside c28a): 29.7 against 31.0 simulated ns after 6 minutes: the new core costs the decks about
  4 % at most; the slow pace of c28a and c28b was the machine's that afternoon.
- **CI on a clean clone of 63497ed** (c28b, from 14:40, env -i, empty HOME, 8 cores, nothing of the session's
  beside it but a signoff sim of the band-hold bench and a tuning run, both at nice 19 and stopped): the
  drawn pump's configuration SIGNOFF PASS; the model benches (build/signoff/dilaro/spec/model/C there):
  fmin 3.670 / 3.772 / 3.837 GHz, fmax 4.2625 / 4.3659 / 4.4141 GHz, band_overlap_min_pct 275.9 / 519.4 /
  754.9, track_bw_mhz 2.08 / 2.223 / 1.922, track_peaking_db 0.989 / 1.229 / 1.773, acq_peaking_db 1.027 /
  1.306 / 1.909, acq_bw_mhz 8.543 / 8.94 / 7.561, lock_time_us 0.848 everywhere, jitter_rms_ps 0.2282 /
  0.1932 / 0.1642 (pump 0.1653 / 0.1277 / 0.1016, filter 0.1302 / 0.1184 / 0.1014, oscillator 0.0877 /
  0.0834 / 0.0795), l_vco_1mhz_dbc_hz -117.0 / -117.1 / -118.1, relock_time_us 1.014 / 0.8096 / 1.475,
  fallback_lock_time_us 2.97 / 1.939 / 1.165 (slow / tt / fast); the band-hold bench: held_lock_ok 1 at
  every corner, held_margin_pct 0.3436 / 0.9075 / 1.154, held lock points 0.329-0.924 / 0.440-0.770 /
  0.494-0.703 V. Its loop decks ran at about 7-10 simulated ns a minute: they had reached about a fifth of
  their length 40 minutes after they started, so the run would have needed about four hours in all; the
  session ended before it did, and it was not measured to its end.
- **c28b's lock decks read by hand** (their waves in c28b's build/signoff/dilaro/spec/loop/C, read with the loop
  bench's own measurement, dilaro.loopwave.loop_figures, as benches/loop.py's figures_of_run calls it, the
  spur with a stand-in gain of 200 MHz/V; 2026-12-25 18:00, before the bench itself had ended): locked 1 at
  slow / tt / fast (the errors' line +0.234 / -0.014 / -0.107 ps over the lock window, the farthest error
  0.007 / 0.005 / 0.006 ps from it), the gear change at 1060.7 / 1060.6 / 1060.5 ns, gear_kick_ps 0.508 /
  0.444 / 0.621, static_phase_error_ps 0.956 / 1.226 / 3.127, ref_spur_dbc -83.58 / -82.83 / -85.96,
  power_mw 15.90 / 18.55 / 21.91.
- **c28b's logic bench and the flow's gate-level run**: logic_failures 1 and gl_failures 1 of 32 cases, the case
  slipping_loop_times_out_and_parks alone: its set-up found no band 1-5 % short of 3.90625 GHz at the rail at
  tt (with the band step at about 0.75 % every band reaches it); the case's plant now runs at N = 26. That case
  alone on c28b's tt parameters (its model_params.json), by hand with Icarus: passed (band 13, 0.9835 of
  4.0625 GHz at vdd). The whole bench was not run again in the session. The loop bench's own figures in c28b
  (18:15): locked 1 at every corner, model_error_pct 6.56 / 2.81 / 1.75 (slow / tt / fast), ref_spur_dbc
  -83.66 / -81.78 / -85.57, power_mw 15.90 / 18.55 / 21.91, standby_power_mw 0.694 at fast, relock_time_us
  0.188 at tt and 0.214 at fast (none at slow); the faults had not run when the session ended.

## Issues 38 and 39, second session (2026-12-25 evening, this machine, 8 cores)

- **The stop before this session** (main at 09970d7): its CI on a clean clone did not end within 10800 s
  (`signoff run signoff/dilaro.toml` still at work; its progress lines name no bench), so it did not land.
- **The machine's pace** (docs/notes/loop-decks-ci-time.md): the lock deck at tt, band 9, 150 ns, `--no-model`,
  Sparse: 533 s alone (build/runs/pace-tt), and the same with eight copies at once at the same pace
  (build/runs/pace8-1..8, waves byte-equal to the lone run's: the decks are deterministic). The 20-million-step
  Python loop took 1.0-2.0 s.
- **Solver and options, the same 150 ns deck, six at once beside the pace runs** (build/runs/var-*): Sparse
  556 / 566 CPU-s, KLU 421 / 405 CPU-s (-26 %); reltol=2e-3 (Sparse and KLU) stopped at 20 ns on "timestep
  too small".
- **The logic bench of the stop's tree** (by hand, build/runs/logic-now): 32 cases, 0 failures, 486 s (block
  runs 361 s): the case slipping_loop_times_out_and_parks, whose plant the stop moved to N = 26, passes with
  the rest. Its five planted logic faults, each on a patched worktree of the same tree (a scratch worktree a fault, by
  hand, five at once): logic_cal_sign_swapped 4, logic_inverted_search 29, logic_locked_ignores_pd_ok 4,
  logic_ref_lost_in_hold 1, logic_warm_after_hold_max 2 failures of 32: all caught.
- **The loop bench of this tree** (the decks of 1.865 / 1.86 us, the block runs beside them), by hand at the
  three corners with KLU and at slow with Sparse, four benches side by side from 22:01 (eight decks and, for
  their first minutes, the block runs, the fast corner's flow run and the logic bench beside them;
  build/runs/ver/klu-C and sp-slow): every deck ran through; the benches took 5237 / 5478 / 5611 s (slow /
  tt / fast, KLU) and 6495 s (slow, Sparse), the decks 5087-5544 s with KLU against 6140 / 6423 s with
  Sparse. Figures: docs/notes/loop-decks-ci-time.md's table (locked at every corner, +0.258 / +0.029 /
  -0.039 ps over the lock window; relock 0.112 us at tt and 0.201 us at fast, none at slow; standby power
  0.687 mW at fast); the slow corner's Sparse run gave the same figures to a few parts in ten thousand.
- **CI on a clean clone of 23ee33a** (c29a, 23:53 to 01:52, `bash .ci/run` with an empty HOME and CI=true, a
  copy of shared/ beside it made read-only; beside it only text work and a few seconds of plotting): exit 0 in
  **7118 s and 709 CPU-minutes**. signoff/dilaro.toml SIGNOFF OPEN: spec 34 of 37 items (6544 s; the misses
  relock_warm, relock_warm_transistors at slow and lock_time_06us, all on the pending list), faults 7 of 7
  (459 s); signoff/dilaro_cp.toml SIGNOFF PASS. The loop benches 6008 / 6307 / 6537 s (slow / tt / fast;
  their lock decks' transients 5922 / 6195 / 6458 s, the decks at about 14 simulated ns a minute while the
  model benches ran beside them, about 19-21 after), the model benches 1127 / 1116 / 1188 s, the flow 1286 s,
  the logic 532 s (block runs 404 s). Every loop figure equal to the by-hand runs ver/klu-C above (the
  decks' text equal but for the project's path; band 12 / 9 / 15 at tt / slow / fast); the model figures equal
  to c28b's; band_hold_temp 0.3436 / 0.9075 / 1.154 % to spare; the routed logic's slacks 0.314 / 0.467 ns
  (slow setup / hold) and 2.928 / 0.123 ns (fast), 0 route violations, gl_failures 0 of 32. docs/datasheet.md
  is generated from this run's values.csv and run folders. No 2-core run.
- **CI on a clean clone of b2098c8** (c29b, the final tree: c29a's code with text, comments, plots and the
  generated datasheet; 01:58 to 03:46, the same way, nothing else running): exit 0 in **6484 s and 654
  CPU-minutes**, signoff/dilaro.toml SIGNOFF OPEN (spec 34 of 37, the same three pending misses), faults 7 of 7,
  signoff/dilaro_cp.toml SIGNOFF PASS; values.csv byte-equal to c29a's.
