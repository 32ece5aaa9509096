# Loop deck: what each part costs per simulated ns

Runs: build/runs/prof-tt (2026-12-20, commit 0c7f2d1's loop deck, its netlists and logic build copied into
build/runs/prof-tt/snap, since the tree moved during the runs): tt, band 9 (the band the loop bench's search
picks at tt), the other blocks' schematics with the pump's joined extraction (the **extracted** loop), the
loop bench's own operating point pinned by .ic (its op run and pinned start, vpreset 0.8847 V; 333 nodes),
then the bench's probe deck (no reference jump, no step) from that one start, each variant a copy with one
thing changed. The window is 80-140 ns: the oscillator has run since about 50 ns (en_core at 49 ns, first fb
edge at 57.7 ns), the divider counts, the logic sequences the bias (en_cp at 152 ns, the preset's release at
203 ns). Each run pauses (ngspice stop/resume) at 40, 80, 110 and 140 ns and reads its own process's CPU
time (user + system, /proc) there; the figure is the CPU between 80 and 140 ns over 60 ns. The machine was
shared (load 6-10 on 8 cores, two of these runs at a time): the same deck run twice (base, base2) gave
3.043 and 2.683 s/ns, bit-identical waves; the table's changes are against their mean, 2.863 s/ns, and a
change inside about +-15 % is not resolved. Points, iterations and rejected steps are exact counts.

| variant | CPU s / simulated ns (80-140 ns) | change | accepted points (rejected) | iterations / point | equations | run folder (build/runs/prof-tt/) |
|---|---|---|---|---|---|---|
| baseline (the bench's deck) | 3.043 / 2.683, mean 2.863 | | 7696 (48) | 3.79 | 2963 | base, base2 |
| pump: schematic in place of the joined extraction | 3.123 | +9 % (not resolved) | 7693 (48) | 3.79 | 2788 | cp_schem |
| pump: the extraction's 581 capacitors dropped | 3.263 | +14 % (not resolved) | 7698 (49) | 3.79 | 2963 | cp_nocap |
| logic: the 14 kit pin cells dropped (bridges on the pins) | 2.771 | -3 % (not resolved) | 7702 (48) | 3.77 | 2573 | nopincells |
| logic: d_cosim, bridges and pin cells replaced by sources at the baseline's pin times | 2.134 | -25 % | 7619 (10) | 3.76 | 2545 | nologic |
| tank: oscillator core and coil replaced by two 3.8 GHz sines | 2.591 | -9 % (not resolved) | 7688 (47) | 3.61 | 2807 | tank_ideal |
| divider: prescaler, cml2cmos and counters removed, fb from the baseline's edges | 1.304 | -54 % | 7843 (77) | 3.63 | 2208 | nodiv |
| the 4 GHz part (core, coil, divider, output buffer) removed, fb from the baseline's edges, TMAX 8 ps | 1.441 | -50 % | 7848 (75) | 3.10 | 2025 | no4g |
| the same, TMAX 100 ps | 0.519 | -82 % | 2088 (497) | 4.54 | 2025 | no4g_tmax100 |
| TMAX 16 ps | 3.620 | +26 % | 5428 (1986) | 5.26 | 2963 | tmax16 |
| method=gear | 4.563 | +59 % | 8246 (1404) | 4.26 | 2963 | gear |
| solver KLU | 2.123 | -26 % | 7684 (52) | 3.80 | 2963 | klu |
| .options interp (output on the 8 ps grid) | 2.607 | -9 % (not resolved) | 7679 (49) | 3.79 | 2963 | interp |
| wrdata of the 9 columns at the end | 0.1 s a run | | | | | every run |

What the time goes to (the baseline):
- The step. Every stretch of the run takes 7.8 ps an accepted point, before the tank starts as well as
  after: TMAX (8 ps) holds it. With the tank running, the truncation-error control wants little more: at
  TMAX 16 ps the window's steps average 11.1 ps, but 1986 of 7414 tries were rejected and the window costs
  26 % more; only the first 40 ns (the tank held at vdd) ran cheaper at 16 ps (1.67 s/ns against 2.49).
  TMAX 8 ps is near the cost optimum for the running tank. method=gear rejects 1404 steps and costs 59 %
  more (and gear's damping is not neutral on an LC tank).
- A step: 3.8 Newton iterations (2.9 before the tank starts) of about 6 ms CPU each, on 2963 equations.
  Sampling the running baseline (perf, cpu-clock, 40 s of base_jump-plain; ngspice is stripped, so by code
  region): about 55-60 % in the device evaluation region with libm's exp and log (4-7 %), about 30 % in the
  default sparse solver's factor and solve, the rest the time-step control and the rest of the frame; the
  XSPICE code models and Icarus (digital.cm, libvvp.so) 0.12 % of the samples.
- The 4 GHz part is most of the cost: without the divider the loop runs at less than half (-54 %, 1.56 s/ns:
  130 of the IP's 440 transistor instances, 20 of its kit resistors, 755 equations); without the whole 4 GHz
  part at the same 8 ps step, -50 % (the core, coil and buffer add nothing resolved to the divider's share);
  with the step freed as well, the rest of the loop (bias, PFD, pump, filter, the logic's clock dividers, the
  logic) costs 0.52 s/ns (-82 %): of the 2.34 s/ns that the 4 GHz part costs, about 1.4 are its own devices
  and about 0.9 the 8 ps step that it imposes on the rest. The tank itself (core and coil) is not resolved
  (-9 %): with ideal sines the prescaler and buffer still need the same step.
- The pump's extraction costs nothing that these runs resolve: its 581 capacitors add no equation (they sit
  on the transistors' nets) and the schematic (175 equations fewer) runs as fast.
- The logic: its pin cells are not resolved (-3 %, 390 equations); the co-simulated logic with its cells
  and bridges gave -25 % in one run, while the code models themselves take 0.1 % of the samples, so most
  of it is not located (the pin cells' 390 equations in the factor, the bridges' 38 more rejected steps,
  or the spread); it is in any case a bench part (the logic under Icarus) and not a cut of this item.
- The solver: KLU cuts the factor and solve from about 30 % to about 15 % of the samples (factor share of
  the analysis 9 % against 20 %): -26 %.

Checks of the pausing itself: base-plain (the deck exactly as the bench writes it, no pause, 500 ns) against
the same deck paused at 60, 120, 180 and 210 ns (base-260-walltimes): fb edges within 0.26 ps over 260 ns, vc3
(its mean over each reference period; its 2 f0 ripple of about 0.1 V follows the tank's phase and is not the
control voltage) within 0.06 mV. Paused at 40 ns, before the tank starts (base), every fb edge moved by
6.8-7.1 ps, constant from the first: the oscillator starts from its balanced state, so the phase it starts
with is set by the simulator's rounding, and any change of the numerics there (a pause, another solver,
another step) moves every later edge by a constant. This is most likely the cause that the note "Loop bench: KLU
gives other fb edges than the default solver" did not find (its first edges agreed to 0.01 ps, the later
ones lay a cycle apart): here KLU's second fb interval, during the tank's growth at 62-66 ns, came out 8.6 ps
shorter (3949.0 against 3957.6 ps), and every later interval agreed to 0.1 ps.

Cuts checked against an unchanged run:
- Output (.options interp, the .save set, wrdata): no resolved gain (the output is 10 vectors a point; wrdata
  0.1 s a run); interp also moved vc3's period means by up to 0.59 mV against the baseline with the same
  pauses (its accepted points differ, 7679 against 7696), so it is not neutral either. Not recommended.
- KLU, as the bench runs it (each solver's own probe, the reference jumped at the release by that probe's
  error; runs klu-plain-212 and klu_jump-plain against base-plain and base_jump-plain, 500 ns): the free
  error at the release came out 450.40 ps against 457.71 (the start offset above), so the jumps differ by
  7.3 ps; from the first jumped reference edge (211.6 ns) through the acquisition to 493 ns (45 edges, fb -
  ref from 750 to -59 ps) the phase errors agree within 0.53 ps (0.3 ps or less after 300 ns), and vc3's
  period means within 2.0 mV in the period before the jump and 0.26 mV after it. The phase error passes the
  1 ps bound; vc3 does not pass 0.1 mV, and the 0.26 mV is most likely the charge of the 7.3 ps that the first period
  after the release carries (see the next point). CPU: 1059 s against 1417 s for the 500 ns (-25 %). Not
  recommended on this check alone; with the jump on the first edge (or item 2's release, which has no
  probe), the check is to be repeated, over the whole run with its figures.
- The bench's jump lands one edge late: release_error takes r0 as the edge's mid-crossing (15 ps into the
  30 ps edge), the jump time is r0 - 0.01 ns, and reference_rises shifts an edge only when its unshifted
  start is at or after that time; the start is 5 ps before it, so the first edge after the release keeps
  the free error (457.7 ps in base_jump-plain, against the stated 800 ps) and the jump comes a period later
  (fb - ref 749.6 ps there, after one period of pumping). Found here, not repaired (the bench is not this
  note's).
- TMAX 16 ps, method=gear: cost more in the running tank (above), and move the edges. Not recommended.

Cuts that change the circuit (reported, not taken): the divider and the 4 GHz part are the IP's own and
their transistors are what the loop figures measure; the pin cells are the analog side's view of the logic
(its power row counts them); the pump's extraction costs nothing.

What sets the bench's time, then: about 2.9 CPU s a simulated ns for 2240 ns (the probe's 260 and the main
run's 1980), set by the 4 GHz part at an 8 ps step. The cuts that remain are in simulated time: a divider
released on a reference edge needs no probe run (-260 ns, 12 %), and a lock detector that measures phase
shortens the main run; KLU's -25 % once its check passes.

Not tried: TMAX 12 ps (the pending row loop-run-time already has it: 22 % faster over 450 ns, edges moved
by hundreds of ps in acquisition); trtol; a .save of every vector; Verilator in place of Icarus; the
slow and fast corners; a quiet machine (the spread above is the load's).
