# The warm wake's blocks in the top: start hold, fine delay line, sign flop, two held states

Issue 20, items 1, 2, 5 and 6. Until this change the start hold (dilaro_vcohold), the 7-bit fine delay
line (dilaro_fdel) and the sign flip-flop (dilaro_wsign) were judged in block benches only, and the
counters' warm held state 110 lived on a branch.

**State: not landed.** This work is on the branch integ. Its ninth session's clean-clone CI took 153
minutes, past CI's 120 ("The ninth session", below). Its first loop runs found three faults, listed
under "Found in the loop". The seventh session's mends (below, "The mends") dealt with two of them:
- the cold release through the line: a faster bypass, which kept slow's lock rule;
- the sign flip-flop's hysteresis: an arbiter in its place.
The third, the calibration standby after an unsettled lock, is still open at slow.

## What was seen

- **One held state does not serve both releases.** The counters held in 110 put the warm wake's first
  fb edge four or five tank periods ahead of the reference, inside the line's range (the line only adds
  delay; docs/notes/wake-residual-cancelled.md). The cold start's release goes through the same counters.
  In the loop bench at 5 ps (by-hand runs build/runs/w5-slow and w5-fast on the branch wake-blocks-5ps,
  2026-12-23):
  - the cold release's first error was -1065.5 / -1523.1 ps at slow / fast (the tree's +198.75 /
    -270.62 ps with 100);
  - the acquisition then slipped a cycle at 0.43 / 0.25 us (two fb edges within half a reference period
    of a reference edge), and the bench refused the run.
- **The start hold's first integration** failed the fast lock deck's lock rule at the former 8 ps step
  (docs/notes/vco-hold-capacitance.md). That was the simulator's phase wander at that step
  (docs/notes/loop-deck-tank-numerics.md), not the hold.

- **The cold release through the line.** With the retimer on refw the cold start's divider release came
  the line's code-0 delay later too. In the first loop run of this tree at slow (by-hand run
  build/runs/i1-slow, 2026-12-23, the lock deck at the bench's 5 ps step):
  - the first error at the cold release was +1055 ps, against +199 ps in CI's run of 0a82e17;
  - the acquisition overshot to -361 ps, and the gear changed at 1.266 us against 1.061;
  - the error was still -25.0 ps at 2.0 us and moving (+0.37 ps every 64 ns). The lock window's line
    moved 1.41 ps over the 38 cycles before the step (bound 1 ps), and the static error would have read
    about 25 ps: lock_corners and static_phase_error would both have failed.
  - The fast and tt lock decks of the same tree (i1-fast, i1-tt) were stopped at 1.7-1.9 us, unmeasured,
    once slow had shown the cause. Their standby decks ran on.
- **The fix: the line's bypass** (circuits/dilaro_fdel.sp, new port byp, the top's preset). The output
  inverter became an AOI22 that takes either the eighth stage or the input inverter, so a cold start
  releases about 70 ps after the reference edge. A first cut named the AOI22's stack nodes as the
  decoder's (on1, on2): the two nets joined, the codes 0-7 and 64-127 read 82 ps late and code 8 stepped
  -70 ps (by-hand run build/runs/fdb/slow). Renamed, the table was run again (build/runs/fdc/C).
- **The lock deck's step moved to 2.2 us** (benches/loop.py's T_STEP_NS; the lock deck is then 2.465
  us). The cold release moves by the bypass's delay, and slow's lock-rule margin was 0.08 ps at 2.0 us
  (its tail shrinks by about 0.07 ps every 50 ns). The standby deck (2.9 us) still sets the two decks'
  wall time.

## What was built

- **Two held states** (circuits/dilaro_counters.sp, new port cold). The middle flip-flop Xf2 carries both
  forcings, each on its own gated reset: rh = rst AND cold holds 100, rl = rst AND NOT cold holds 110.
  The top drives cold from the logic's preset:
  - every cold start releases the divider one clk_logic cycle before the preset lets go (preset = 1:
    held 100, the cold release as before at N = 25);
  - every warm wake and every calibration trial wake keeps the filter floating (preset = 0: held 110).
  - No new pin; a warm standby that runs past HOLD_MAX into the cold one moves Xf2 from one static state
    to the other while held.
  - The swallow pair at N = 26 stays on 100 and 110. The cold release at N = 26 therefore comes one tank
    period later than before 2026-12-22 (23 input periods from E1, against 22).
- **The top** (circuits/dilaro_pll.sp):
  - dilaro_fdel from the reference to refw, on the logic's code wc6..wc0;
  - dilaro_divsync on refw;
  - dilaro_vcohold on the tank (en = en_core, ck = refw);
  - dilaro_wsign on the PFD's up and dn;
  - new pins wsign (out) and wc6..wc0 (in), with wire-load estimates.
- **The oscillator's fixed MIM** cut from 13.5 to 12.7 um. This gives back the 42 fF differential that
  the hold's off devices add (docs/notes/vco-hold-capacitance.md). The model bench's tables with the hold
  on the tank give fmin / fmax 3.5273 / 4.2944 GHz at slow (3.5225 / 4.287 before) and 3.6889 / 4.3698 GHz
  at fast.
- **The hold in every oscillator bench.** Every block bench that holds the oscillator also holds the
  hold, off (en = ck = 0: its clamp and preset devices off, as after its release), for its load:
  - vco_tune, mdl_cvar, mdl_div, vco_noise, vco_isf (six copies), div_tank;
  - vco_startup, vco_off, vco_wake, standby_start, standby_hold.
  - standby_blocks.sp holds the hold, the line and the sign flop as the top wires them.
- **Signoff's cells:** dilaro_vcohold, dilaro_fdel and dilaro_wsign are cells of signoff/dilaro.toml, so
  cells.spice carries them and their block benches no longer include their files.
- **The co-simulation** (benches/cosim): 6 inputs and 20 outputs, wsign in and wcode out, each with its
  kit buffer. The register driver writes CAL_CTRL = cal_dis at E + 8 either way. The lock deck writes 1:
  it judges the cold lock and the phase step. The standby deck writes 0, so the logic's calibration
  standby runs after the first lock. CAL_CTRL's reset value stays 1 until the transistor loop has shown
  the calibrated wake at every corner.
- **The standby deck** (benches/loop.py), learn then use:
  - the quick lock;
  - the calibration standby: seven trial wakes, then the calibrated warm loop, with locked held low
    until its lock;
  - the standby pin 50 ns after locked's first rise, for 200 ns;
  - the wake with the learned code (one per-wake step), to 2.9 us in all (2.3 us before).
  - New figures: each trial wake's code and first error (stby_cal_trialK_*), the learned code, the
    calibrated warm wake's first error, and the pin wake's code (dilaro.standby.calibration_wakes,
    code_at).
- **The model's warm relock from the scheme** (benches/model.py, wake_cal_runs):
  - the line's table (fdel_codes.sp);
  - the first fb edge at code 0 through the hold, the line and the divider (wake_fb.sp, the tank's
    noise off) at each N, in the picked band at its lock voltage;
  - the logic's calibration twin (dilaro.model.WakeCal) on its sign; r(c) = r(0) + d(c) - d(0), since
    the edge moves one for one with the line.
  - relock_time_us, the row's figure, is the worst over N, over the learned code and its two per-wake
    neighbours, and over +- CAL_MARGIN_PS. That margin is 2.42 ps: the sign flop's threshold of 1.07 ps
    plus three times the start's 0.45 ps rms spread, from the wake's block runs.
  - Beside it are printed relock_warm_first_us (code 0, before any calibration) and relock_warm_park_us
    (the former park start).
  - The filter's moves at the wake are still the park start's (standby_start.sp, the hold off there).

## Measured

Model bench, by-hand runs build/runs/im-{slow,fast,tt} of 2026-12-23 on this tree (schematics, extracted
pump):

| | slow | fast | tt |
|---|---|---|---|
| first fb edge at code 0, N = 25 / 26 (wake_fb.sp) | -273.0 / -184.6 ps | -898.8 / -821.1 ps | see runs.md |
| learned code, N = 25 / 26 | 30 / 20 | 115 / 105 | |
| its residual, N = 25 / 26 | -7.76 / -7.89 ps | -2.07 / -2.70 ps | |
| relock_time_us (calibrated, worst) | 0.1696 us | 0.1632 us | |
| relock_warm_first_us (code 0) | 1.213 us | 1.962 us | |
| jitter_rms_ps | 0.3184 (0.3235 before) | 0.2978 (0.2930) | |
| lock_time_us | 0.9248 (0.9632) | 0.848 (0.848) | |

The code-0 residuals agree with the block sweep's (wake-resid2: -272 / -184 at slow, -900 / -822 at fast).

## Found in the loop (by-hand runs build/runs/i1-{slow,tt,fast} on the branch, 2026-12-23)

The runs had 8 to 12 simulators beside them, at about 20 simulated ns a minute.

### The calibration runs in the loop: the slow standby deck

- **The quick lock.** The gear changed at 0.984 us; the cold release came late, as above.
- **The calibration standby.** It started at 0.997 us (div_rst rising). The calibrated warm loop's lock
  came at 2.277 us: 1.28 us later, as the logic's design says.
- **The trial wakes.** Codes 64, 32, 16, 24, 28, 26, 25; the learned code 24. The first fb edge's error
  at each trial was +304.2, +15.8, -125.0, -54.8, -22.2, -38.4 and -46.8 ps; at the calibrated wake,
  -54.8 ps.
  - After each release the error moves by +20, +10, +5, +2.5 and +1 ps over the next fb edges (the
    divider's first periods after its hold, as in div_release.sp).
  - The phase it settles to with the pump off is about 39 ps later than the first edge: +346, +56,
    -88, -16, +17, 0, -8 and -18 ps.
- **The logic's decisions:** late at 64 and 32, early at 16 and 24, then late at 28, 26 and 25, so the
  learned code is 24.
  - At 28, 26 and 25 the sign flop read late, though fb was early by 1.8-27 ps at the second comparison
    (-1.8, -18.7, -27.0 ps) and by 0-8.6 ps settled.
  - At 24 (-35.1 ps at the second comparison) it read early.
  - The flop's threshold in the trial was therefore between -35 and -27 ps at the second comparison,
    against +0.88 ps in its block bench (benches/blocks/wsign_thr.sp, slow).
- **The pin's wake.** Code 24, first error -38.8 ps, then +3.8, -8.0, -24.0, -31.5, -39.4 and -46.1 ps
  by 2.887 us. The run ended 361 ns after the pin's fall, because locked came at 2.277 us, later than
  the 2.03 us that the deck's length (2.9 us) was set for. The relock was not measured.
- **The bench's measurement.** It refused the deck: the Icarus top saw no "first gear change", which it
  takes as acq falling while the locked pin is 1. The locked pin stays low through the calibration
  standby, so its rule must read the logic's rule lock (dilaro_ctrl's lock_rule) instead.

### The tt and fast standby decks

In both decks the cold release came late through the line, as at slow. Their lock decks were stopped at
1.7-1.9 us, so the benches themselves failed. The figures below are read from the standby decks' waves
by hand: fb - ref at each fb edge after each release, and wsign 1 ns after it (L late, E early).

- **tt:**
  - The gear changed at 0.805 us and the calibration started at 0.817 us. The trials were 64, 96, 80,
    72, 68, 70 and 71, and the learned code 71.
  - Settled errors, with the pump off: -78, +189, +55, -11.6, -45.5, -29.1 and -20.9 ps. At 72 the
    flop read late at every comparison (-21.5 ps at the second); at 68, 70 and 71 it read early.
  - The calibrated wake (71) settled at -21 ps. Locked rose at 2.097 us, 1.28 us after the start.
  - The pin's wake (code 71) first read -28.7 ps, then +3.8 to -18.7 ps, and settled at -18.5 ps by the
    run's end. That is the loop's own state then, the same as before the pin (-20 ps): the quick lock's
    tail from the late cold start, which the calibration's 1.1 us of floating filter did not advance.
  - The relock to the lock deck's static error of CI's run of 0a82e17 (-4.95 ps): not within the run,
    13.5 ps off at its end.
- **fast:**
  - The gear changed at 0.753 us. The first fb edge lay 399-890 ps early at every trial code (64, 32, 16,
    8, 4, 2, 1), and every comparison read late, so the learned code was 0, the range's end. The ideal
    code is about 115 (the model bench's block runs: -899 ps at code 0).
  - Then, at code 0, the error ran away, -915 to -1887 ps over eight edges: the calibrated wake went into
    a tracking gear without lock. locked never rose, the pin never came, and the run ended unmeasured.
  - The cause: with fb early by more than the PFD's reset time (about 240 ps), the reference edge that
    follows a trial's first fb edge sets the PFD's up flag after the reset. The PFD then pairs each
    reference edge with the next fb edge, and every comparison reads late. With the pump off nothing
    undoes that pairing. A trial's sign is valid only within about +-240 ps of the reference at fast,
    and the SAR's first trial (code 64) lies 400 ps from it there.

### Why the sign flop reads late (block runs at slow)

- **Not the top's loads.** benches/blocks/wsign_thr_top.sp (wsign_thr.sp with the pump (extracted, off), the lock
  detector and the top's 8 fF wires on the PFD's outputs; ideal reference and fb) decides at -2.25 ps
  (build/runs/wsT/slow), against +0.88 ps with 30 fF loads: about -3 ps.
- **A trial's history.** A deck of a trial (benches/blocks/wsign_trial.sp on the branch integ; by-hand runs build/runs/wtr): the reference
  runs while fb is held high (the park), then fb's first edges come at dfb from the reference edges.
  - The first comparison reads late whatever dfb is: the park's reference edges have left the PFD's up
    flag set.
  - The second and third comparisons read early at dfb = -60 ps and late at -10 ps and at +20 ps. The
    runs at -27 and -5 ps stopped on "timestep too small" at 18 ns.
  - So after a late reading the flop needs fb 10 to 60 ps early to read early. Its threshold depends on
    its previous decision: a hysteresis of tens of ps. Each trial's first comparison (always late) sets
    the flop to 1 first, so the calibration settles where the flop's 1-to-0 threshold lies, about -30 ps
    at slow, not at the loop's zero.
- **Where the history sits** (a reading of the circuit, not yet a run). The flop's stage 2 (y) is
  precharged in every cycle; only qb carries over, held by the L = 1 keeper. When up rises within a few
  tens of ps after dn, x falls while y is still discharging, and y stops part way. qb then resolves
  against the keeper from its previous level, which gives a hysteresis about as wide as y's discharge
  time.
- **What would mend it** (not built):
  - **The sign:** an arbiter on up and dn. Two cross-coupled NAND2s, Q1 = NAND(up, Q2) and Q2 =
    NAND(dn, Q1), both 1 while up and dn are low. The first of the two to rise pulls its output low and
    holds it, and the PFD's reset (both falling) clears it every cycle, so the arbiter has no history. A
    flip-flop clocked by NAND(up, dn) falling (both high, about 240 ps before the reset) captures Q1
    for wsign, long after the arbiter has resolved. The PFD is not changed.
  - **The pairing:** the PFD's up flag cleared while the divider is held, so that after a park the first
    reference edge pairs with the first fb edge. This is a parallel NMOS (gate drst) on the reset node's
    pull-down and a series PMOS on its pull-up. It lengthens the reset's release a little, which the
    loop's PFD figures would then have to be run again for.
  - **The test:** the trial deck over +-1 ns of dfb at every corner, after a late and after an early
    previous trial.
- **A first look at the arbiter** (slow, a scratch deck with the two NAND2s beside dilaro_wsign in the
  trial deck, by-hand runs build/runs/arb of 2026-12-23, method gear). After the park, the pairs come at
  dfb, dfb, -dfb, -dfb, dfb.
  - At dfb = +-10 ps the arbiter named the earlier edge at every pair, in both orders: fb first at -10 ps
    and the reference first at +10 ps. dilaro_wsign read late at all five pairs of the -10 ps run and at
    the two -10 ps pairs of the +10 ps run.
  - At +-1 ps the arbiter named the reference first at every pair, in both orders (the loser's output
    dipping to 0.94-0.99 V): its threshold lies between -1 and -10 ps here, with no sign of history.
  - At +-3 ps both runs stopped on "timestep too small" (node xp.db at the near-coincident edges).
  - The capture flip-flop was not built, and no other corner was run.

### The bypass's delay

- **What the mended line's table gives** (benches/blocks/fdel_codes.sp, by-hand runs
  build/runs/fdc/{slow,fast}): code 0 at 821.2 / 495.8 ps (740 / 447 ps with the output inverter);
  range 1155.0 / 994.4 ps; steps 8.1-12.5 / 7.1-10.7 ps, monotonic.
- **The bypass** (byp = 1, code 127) gives 210.3 / 135.5 ps at slow / fast, not the 70 ps estimated.
  The input inverter drives the first stage and the AOI22's two gates, and the stacked gate is slow.
- **Consequence.** A cold start would release about 210 ps later than on the reference at slow, and
  its first error would be about +410 ps against +199 ps. That is not run; after what a +1055 ps start
  did, it is not expected to keep slow's lock rule.
- **The next cut:** a clock select for the retimer straight from the reference (two NAND2 of the
  reference and refw, under 60 ps), or the bypass's tap before the input inverter.

## The mends (issue 20, seventh session, on the branch integ)

### The sign: an arbiter on the PFD's inputs (circuits/dilaro_wsign.sp)

- **What it is.** The former flip-flop on the PFD's outputs is gone. The new detector takes the PFD's
  input nets ref and fb, each through two inverters, into an arbiter of two cross-coupled NAND2s, and
  captures its decision in a TSPC flip-flop. That flip-flop is clocked by and(ar, af), delayed by two
  long inverters.
  - The arbiter clears whenever both inputs are low, every cycle and after the park, so no state carries
    from one comparison to the next.
  - It sees the edges themselves, not the PFD's pairing, so a park's stale up flag does not matter to it.
- **Why the capture waits for both inputs.** The grant passes to the loser when the winner's input falls
  first, so a set-reset latch on the arbiter's outputs would read the later edge as the winner.
- **A first cut** clocked the capture by and(ar, af) with no delay. At slow, with fb 10 ps early, it read
  late: g2 was still falling when ck rose, and the flip-flop's stage 1 had not charged x. The two L 0.5
  inverters moved the capture after the arbiter's resolution and the flip-flop's setup.
- **The trial deck** (benches/blocks/wsign_trial.sp):
  - the reference runs while fb is held high (the park); then fb's four edges come at dfb, -dfb, dfb, dfb;
  - both nets are driven through equal kit inverters and loaded alike;
  - by-hand runs build/runs/wtr11 of 2026-12-23 at slow, tt and fast, dfb = +-1, 3, 10, 60, 300 and
    1000 ps: every one of the four readings was right in every run, the first comparison after the
    park included.
  - With the sources straight on the nets, or with the PFD beside them, the runs at +-1 and +-3 ps stopped
    on "timestep too small" where the two sources' breakpoints came within 3 ps. The drivers and a
    0.5 ps step mended that.
- **The thresholds of the first cut** (benches/blocks/wsign_thr.sp, two bisections, after an early and
  after a late decision; by-hand runs build/runs/wthr1 of 2026-12-23): -0.88 / -0.68 / -0.68 ps after an
  early decision and -0.49 ps after a late one, at slow / tt / fast, each +-0.1 ps. That is a history of
  at most 0.4 ps, against tens of ps for the former flip-flop.
- **The kit's mismatch**, 5 seeds at tt (wsign_thr.sp with the mismatch switch).
  - The threshold is read as the nets' offset at the flip, since the bench's two drivers differ under
    mismatch too.
  - The first cut (input inverters n 0.64 / p 1.26 then n 1 / p 2 um, arbiter n 1 / p 1 um, all L 0.15):
    +2.47, -1.84, +1.63, +5.52 and -0.12 ps, 2.9 ps rms (build/runs/wthr-mm3).
  - Every device of the two paths and the arbiter at twice the width and the length: 1.7 ps rms (wthr-mm4).
  - The same with the input inverters at L 0.15, so that the nets see half that gate: +0.33, -1.96, +0.45,
    +3.02 and +1.22 ps, 1.7 ps rms (wthr-mm5). This one is taken.
- **The taken sizes at three corners** (the branch's wake sweep, benches/wake_start.py --parts sign,
  by-hand run build/runs/wsgn2 of 2026-12-23):
  - thresholds -0.10 / +0.10 / -0.29 ps after an early decision, +0.10 / +0.29 / -0.10 ps after a late
    one (tt / slow / fast);
  - the trial deck's 12 offsets at each corner: every reading right.
- **The model's margin** for the calibrated wake (benches/model.py's CAL_MARGIN_PS): 6.8 ps, the sum of
  - the threshold (0.29 ps);
  - three times the mismatch's spread (5.16 ps);
  - three times the start's noise spread (1.35 ps).
- **Not run in the loop yet.** The loop runs below ran the first cut's sizes (their cells were written
  before the change).
- **What is not yet run:**
  - the top's own drivers (the bench's reference source and the counters' output stage). Their slews
    differ, and the threshold is then the two nets' crossing times as the two input inverters see them.
- **The PFD is not changed.** Its stale up flag after a park no longer reaches the sign. The pump is off
  through a trial. At a warm wake it starts at the loop's first clk_logic edge (D + 1, two reference
  periods after div_rst's fall), half a reference period after the first fb edge has cleared the flag
  (rtl/dilaro_wcal.sv's timing). So the PFD clear that the note above proposed is not built.

### The cold start's bypass (circuits/dilaro_fdel.sp)

- **The new output.** The AOI22 output became an OAI21, refw = not((d8 + byp) ya), with ya = nand(ref,
  byp): the bypass takes the reference itself into its own NAND2 and pulls refw up through one 4 um PMOS.
- **fdel_codes.sp** (by-hand runs build/runs/fdd/{slow,tt,fast} of 2026-12-23):
  - the bypass 101.5 / 79.9 / 63.1 ps at slow / tt / fast (AOI22: 210 / - / 135);
  - code 0 810.1 / 625.6 / 492.9 ps;
  - range 1154.0 / 1062.0 / 993.6 ps;
  - every code monotonic.
- **What it gives the cold release.** The cold release then comes about 100 ps (slow) later than in the
  tree before the line, not about 50 ps as aimed. Whether slow's lock rule holds with it is what the loop
  runs below test.

### The co-simulation's first gear change

The Icarus top now reads the gear change from dilaro_ctrl's rule lock (u_ctrl.lock_rule), not from the
locked pin, which the calibration standby holds low.

### The loop bench's operating point at tt

- **What failed.** With the arbiter and the bypass gates in the top, the tt operating point failed: noopiter's
  gmin stepping and then source stepping both failed ("Transient op failed, timestep too small", by-hand
  run build/runs/j1-tt of 2026-12-23, band 9).
- **What converged.** The same deck with gminsteps=0 (source stepping from the start, the transient's own
  options) converged in 7 s, with three cosh overflows on its way.
- **The bench now.** It runs the operating point again with gminsteps=0 when gmin stepping fails, and
  says so. Either way the stepping must say it completed and print the nodes.

### The loop runs of the mends (by-hand runs build/runs/j1-{slow,tt,fast} on the branch, 2026-12-23)

- **The conditions.** The branch at its commit c9aaa0f (the arbiter's first-cut sizes), both decks at
  the bench's 5 ps step, the standby deck 3.15 us. They ran at nice 19 beside CI for its last hour, then
  six simulators on the 8 cores: 9197 s for the slow lock deck; the benches 11444 / 11580 / 12521 s at
  slow / tt / fast.
- **The lock decks:**

  | | slow | tt | fast |
  |---|---|---|---|
  | the cold release's error (the bench's release_error_ps) | +412.8 ps (CI's run of f50e776: +198.6) | +138.6 ps (+10.2) | -142.4 ps (-270.7) |
  | the lock window's line (bound 1 ps) | +0.873 ps | -0.003 ps | -0.134 ps |
  | static_phase_error | 3.460 ps (CI's 2.883) | 5.679 ps (4.986) | 5.497 ps (4.868) |
  | gear_kick | 1.543 ps | 2.117 ps | 3.863 ps |

  - So the cold release through the bypass keeps slow's lock rule, now with the step at 2.2 us: 0.127 ps
    of margin, against 0.08 ps in CI's tree at 2.0 us.
  - The static errors moved by about 0.6-0.7 ps: ref and fb now carry the arbiter's input gates.
- **The calibration in the standby deck** (codes, and fb - ref at the first edge after each trial's
  release):
  - **slow:** 64 (+401 ps), 32 (+111), 16 (-31), 8 (-103), 12 (-69), 14 (-52) and 15 (-43); learned 14.
  - **tt:** 64 (-30), 32 (-295), 48 (-163), 56 (-98), 60 (-65), 62 (-49) and 63 (-40.5); learned 63.
  - **fast:** 64 (-359), 96 (-110), 112 (+15), 104 (-48), 108 (-16), 106 (-32) and 107 (-24); learned
    106. The SAR now runs the whole range at fast, where every trial had read late in the former flop's run.
  - Each trial's errors after its release move by about +20, +10, +5, +2 and +1 ps over its first edges,
    then stay flat (the pump off, the filter floating).
  - The logic reads the sign of the 2nd to the 7th comparison, so it sets that settled phase, not the
    first edge.
  - The arbiter in the top read late down to about -9 ps at slow (code 15: -13.8 ps read early, -9.0 ps
    late) and -4 ps at tt (code 64: -3.5 ps late; code 63: -14 ps early). Its block bench gives -0.5 to
    -0.9 ps with equal drivers. The top's fb comes from the counters' output stage and the reference from
    the bench's ideal source, so their slews differ: that is the difference.
  - The calibrated wake's settled phase was about -15 ps at slow (code 14) and -14 ps at tt (code 63),
    against the lock decks' static errors of -3.5 / -5.7 ps.
- **The pin's wake** (the learned code, one per-wake step):
  - **tt: relock_time_us = 0.124 us** (first error -19.9 ps; the error within 10 ps of the settled -5.68
    ps from 0.124 us after the pin's fall to the run's end). relock_warm_transistors' 0.3 us is met at tt, and the stretch row's 0.1 us is
    missed by 24 ns.
  - **slow: not relocked.** The first error was -34.6 ps, then +8 ps within four edges, then -29 ps by
    300 ns, and -22 ps at the run's end (16.8 ps from the settled error).
    - The cause is not the wake's phase. At slow the quick lock's gear change came at 817 ns with the error
      at -18 ps and still moving (the acquisition's tail from the +450 ps cold release).
    - The calibration froze that filter, and the calibrated warm loop then walked from -15 to -37 ps.
      Locked came by the warm rule at 2110 ns, with the error at -36 ps inside slow's +-64 ps window.
    - The pin came 57 ns later, from a loop still walking: the standby's entry step was +7.8 mV on vc3,
      and the wake's first 300 ns show that frequency error (about 0.6 ps a cycle).
  - **fast: relock_time_us = 0.208 us** (first error -3.1 ps, then up to +14.6 ps through the release's
    transient). Met.
  - **The park's length moves the wake's phase.** The pin's wake, after 205 ns of standby, came 17 / 21 /
    29 ps later (slow / tt / fast) than the trial wakes at the same code, which follow a park of 25.6 ns:
    -34.6 against -51.8 ps, -19.9 against -40.5, -3.1 against -31.9. The calibration cannot see that
    offset. Either the trials park as long as a standby, or the logic adds a fixed step.
- **The standby's power without the logic:** 0.524 / 0.573 mW (slow / tt), 0.638 mW at fast (with the
  logic's 0.330: standby_power_mw 0.968 mW, inside the 1 mW row by 3 %), against
  0.423 / 0.423 / 0.431 mW in CI's run of f50e776. The line and the detector's input paths stay clocked by
  the reference in HOLD: the line's eight stages and their capacitor units, the arbiter's input buffers on
  ref, and the start hold's flip-flops on refw. Gating the line's input and the detector's reference path
  by en_core would stop them in HOLD (not built).
- **What these runs say is next:**
  - the standby deck must enter the calibration and the pin's standby from a settled lock (at slow the
    quick lock is not settled at its gear change);
  - the trials' park as long as a standby's, or a fixed step for the difference;
  - the calibration's target should be the loop's own zero: the arbiter's offset against the PFD's,
    about -5 to -10 ps in the top, is the largest part of the calibrated residual;
  - the line and the detector gated in HOLD;
  - the deck's length (3.15 us) shortened before it can land in CI.

### What is needed before it lands (the state after the seventh session)

1. A trial whose sign is valid over the whole code range: **done on the branch** by the arbiter, whose
   block deck of a trial after a park reads right over +-1 ns at every corner. The PFD clear that this
   item first asked for is not needed, since the arbiter does not read the PFD's pairing.
2. The cold bypass within about 50 ps of the reference: **63-102 ps, not 50**. It was enough for slow's
   lock rule (+0.873 ps with the step at 2.2 us), with 0.127 ps of margin.
3. The Icarus top's first gear change read from the logic's rule lock: **done on the branch**.
4. The standby deck's length (3.15 us on the branch against 2.3 on main): **open**. Shorter trials, or
   the calibration and the pin's standby from a settled lock with less slack, before CI.
5. The model's CAL_MARGIN_PS: **updated** to the arbiter's threshold, three sigma of its mismatch and three
   of the start's noise (6.8 ps). The model bench was not rerun with it. Its calibrated relock figures stay
   unclaimed until the top's offsets below are in its residual.
6. **New from the loop runs, open:**
   - the line and the detector gated in HOLD (standby power);
   - the trials' park as long as a standby's, or a fixed step (the 17-29 ps offset);
   - the calibration aimed at the loop's zero (the arbiter's 4-10 ps offset in the top);
   - the slow corner's calibration entered from a settled lock.

## The mends of the eighth session (issue 20, on the branch integ)

### Why the park's length moved the wake's phase (circuits/dilaro_vco.sp, benches/blocks/wake_park.sp)

- **What the loop runs showed.** In the standby decks of j1 the tank's common mode at each wake's en_core
  was 0.952 V after a trial's 25.6 ns park and 1.083 V after the pin's 205 ns standby (tt; 0.885 / 1.009 V
  at slow). The filter's vc3 moved with it: 8 ns after the wake it lay 1.1 mV below its level before the
  wake at every trial, and 33 mV below it at the pin's wake (tt).
- **The cause: the stop.** At en's fall the header opens within about a nanosecond. The tail mirror's gate
  (about 1.3 pF) was pulled down by a 1 um NMOS, some nanoseconds. So the tail went on sinking current,
  and the tank's common mode fell from 1.055 to 0.84 V within a nanosecond (tt). Then the park's divider
  and its 1 um transmission gates pulled it toward pk (1.136 V) with a time constant of about 100 ns:
  0.953 V 25 ns after the stop, 1.082 V after 200 ns. The varactors' charge followed the common mode,
  and so did vc3. A wake's first edges then saw a filter and a tank in a state that depended on how long
  the park had lasted. The trials learned the code after 25.6 ns parks, and the pin's wake came after 205.
- **The block deck.** benches/blocks/wake_park.sp holds:
  - the line at code 64, the hold, the oscillator and the filter floating on vc3;
  - a run, a stop, a park of 25.6 or 204.8 ns, and a wake.

  It prints the tank's phase against the reference 5 and 46 ns after the hold's release; the divider's
  first fb edge carries about the second.
- **What it gave at tt** (by-hand runs of 2026-12-23):

  | tail off switch | phase 46 ns on, 25.6 / 204.8 ns park | difference | common mode at the wake |
  |---|---|---|---|
  | 1 um (before) | 2575.2 / 2590.9 ps | 15.7 ps | 0.973 / 1.093 V |
  | 8 um | 2591.4 / 2597.2 ps | 5.8 ps | 1.082 / 1.122 V |
  | 16 um (taken) | 2595.0 / 2598.7 ps | 3.7 ps | 1.102 / 1.127 V |
  | 8 um, pk lowered to about 1.06 V (not taken) | 2587.9 / 2584.5 ps | -3.4 ps | 1.065 / 1.061 V |

  - The first three rows are scratch copies of the deck (build/runs/pk); the taken one was run again as
    committed (build/runs/wpk: 2594.1 / 2597.8 ps).
  - The loop's 21 ps at tt is of the first row's size; its first fb edge comes a few ns later still.
  - **The lowered park voltage** kept the common mode where the stop left it. But the varactors' charge
    then jumps at the stop, since their mean over a running cycle differs from their charge at the DC
    level. This is why pk sits 0.08-0.09 V above the running common mode. That is not taken.
- **What is left.** About 4 ps at tt: the park's slow pull toward pk and the filter's recovery. The trials'
  park stays 2 cycles. A longer park would cost the standby deck 25.6 ns per cycle and trial.

### The line and the detector gated in HOLD (circuits/dilaro_fdel.sp, circuits/dilaro_wsign.sp)

- **The line.** Its input inverter became a NAND2 of the reference and a new port en (en_core in the
  top): in HOLD, in a calibration's park and while the oscillator is off the eight stages and their
  units stand still, and refw rests low. The bypass (byp = 1, a cold start) does not pass through the
  gate.
- **The detector.** Its second inverters became NOR2s with enb (new port en, en_core): ar = ref AND en,
  af = fb AND en. The nets see the same first inverters as before.
- **Why it is clean.** en_core changes 0.3-0.6 ns after a falling reference edge, while ref is low.
- **What the block runs gave:**
  - fdel_codes.sp at tt (by-hand run build/runs/fde): code 0 624.8 ps (625.6 before), range 1061.9 ps,
    steps 7.4-11.6 ps, monotonic, the bypass 79.9 ps. A third copy with en = 0 (new in the deck) keeps refw
    at 2.2 mV, and wake_start.py's parse_line refuses a table whose gated copy rose above 0.1 V.
  - wsign_thr.sp at tt (build/runs/wthr2): +0.10 ps after either decision (-0.10 / +0.10 before).
  - wsign_trial.sp at tt, dfb = +-3 ps (build/runs/wtr12): all four readings right. The deck now holds
    the detector's en low through the park's first reference edge, as the top does.
  - standby_blocks.sp at fast (build/runs/sbk): the transistor blocks' HOLD current is 145.2 uA
    (274 uW), the line's supply 0.007 uA. The last figure before the blocks went into the top was 149 uA.

### The standby deck at an 8 ps step (benches/loop.py's STBY_TMAX_PS)

- **Why it stays at 8 ps.** The lock deck stays at 5 ps, because its lock rule (1 ps over 38 cycles) saw
  the 8 ps step's wander of about a picosecond a microsecond (docs/notes/loop-deck-tank-numerics.md). The
  standby deck judges coarser things:
  - the relock, within 10 ps;
  - the trials' signs, which are tens of ps apart but for the last few;
  - the standby's power.
- **What it costs the lock voltage.** The 8 ps step's phase lag (0.33 % of the tank's frequency) is a
  constant that the deck's own lock takes up in vctrl, about 45 mV above the lock deck's. The relock is
  timed to the lock deck's static error, so a difference of the two static errors (expected under a
  picosecond) sits in that band.
- **What it saves.** A simulated ns at 8 ps costs 1/1.47 of one at 5 ps, so the 3.15 us standby deck
  costs less than the 2.465 us lock deck, and the lock deck sets each loop bench's wall time.

### Two slips found on the way to CI

- **The start hold's flip-flops.** dilaro_vcohold instantiated dilaro_counters' subcircuits
  (dilaro_counters_inv, _tspch, _tspcl). The project's own runs take every file of the cells into one
  netlist, so they found them. signoff builds each cell's netlist from its own file's subcircuits only.
  So CI's first clean-clone run of the branch (2026-12-23, commit 083d7c7) gave no value from any bench
  that holds the top (the loop, model and logic benches): "the schematic of dilaro_vcohold has no .subckt
  dilaro_counters_inv, which dilaro_vcohold uses". It was stopped once its report said so.
  - The fix: the three cells are written out device for device in dilaro_vcohold, with the same sizes.
    A second file in the cell's schematic list would have put the same subcircuits into the bench's
    netlist twice, which the project's netlist check refuses.
  - A signoff run of the spec group on a clean clone then wrote every cell's netlist and started every
    bench.
- **The loop bench's operating point at tt.** In that run the loop bench's operating point failed at tt
  by both methods: gmin stepping, and source stepping alone, both ending in "Transient op failed,
  timestep too small" after hundreds of cosh overflows in the varactor model.
  - The cause: the tank's nodeset was at vdd, the park of the tree before the park divider. With the
    line and the detector gated, that start no longer converged at tt.
  - The fix: the tank and the park node pk start at 0.63 vdd, where the park's divider holds them (the
    bench's PARK_FRACTION). From it slow and fast converge by gmin stepping (5 and 1 overflows) and tt
    by source stepping alone (1 overflow), on the project's netlist and on signoff's alike (by-hand runs
    build/runs/opchk-C and scratch copies of the failed deck, 2026-12-23).
  - At tt the first method's own source stepping (after its gmin stepping failed) converged from 1.14 V
    and not from 1.134 V. The operating point is that close to failing, so the bench keeps its second
    method.

### What the wake's blocks cost the loop decks

- **CI's second clean-clone run of the branch** (5124920, 2026-12-23) was stopped after 31 minutes.
  - Its lock decks ran at about 10 simulated ns a minute beside the model and logic benches, against
    about 26 in CI's run of f50e776 at the same point.
  - At that pace the lock deck's 2.465 us would take about four hours.
- **Side-by-side runs of the tt lock deck's first 120 ns** (benches/loop.py --band 9 --no-model
  --tstop-ns 120; by-hand runs build/runs/pace-*, three to five at once on the 8 cores, so each figure is
  good to about 10 %):

  | tree | transient |
  |---|---|
  | main (48cb807) | 256 s |
  | the branch (5124920) | 450 s |
  | the branch without the sign detector (its output tied low by a kit NMOS) | 382 s |
  | the branch with the detector's en tied low (its arbiter static) | 393 s |
  | the branch without the start hold | 360 s |
  | the branch without the hold's clamp | 388 s |
  | the branch without the hold's preset devices and dummies | 398 s |
  | the branch without the line (refw = ref) | its operating point failed |

- **ngspice's own counts over the first 40 ns** (rusage, the same decks):
  - the branch takes the same time points (8139 against 8134) and Newton iterations (22549 against
    22411) as main;
  - each iteration costs more: load 70.7 against 49.9 s, factor 21.4 against 13.0 s, solve 9.6 against
    5.3 s;
  - the matrix's fill-in is 4607 against 3205 non-zeroes;
  - in all 116 against 79 s.

  So the cost is the top's size: 839 kit devices against 619 in the cells' netlist. The line has 172
  (the decoder about 100), the detector 47, the hold 42. It is not a stiff spot that slows the
  iterations. KLU, which might factor the larger matrix faster, still aborts the deck on the varactor
  model's cosh at its first step, as before.
- **What it means for CI.** The lock deck, at the bench's 5 ps step, sets the loop bench's wall time.
  At about 1.5 to 1.75 times main's cost a simulated ns and 2.465 us long against 2.265, the loop
  benches would take about 130-140 minutes, past CI's 120. The standby deck at 8 ps (3.15 us) costs less
  than the lock deck. **The branch cannot land until one of these is done:**
  - **A shorter lock deck.** Its step at 2.2 us waits for the slow corner's acquisition tail
    (lock-rule-margin, gear-drop-settled); the gear gap closed would move it to about 1.0-1.2 us
    (docs/notes/gear-settle-study.md).
  - **A smaller top.** For instance:
    - the line's decoder in the logic, with its thermometer lines as pins, where their kit buffers
      would bring much of the size back;
    - the detector held static outside the wakes, about 13 % of the branch's cost in the runs above.
      That takes a window from the logic, since the warm step reads its sign at E + 4, after en_cp has
      risen.

### The standby deck alone at three corners (by-hand runs build/runs/k1-{slow,tt,fast}, 2026-12-23)

- **The conditions.** The branch at 5124920, the standby deck (3.15 us at 8 ps) run alone with the lock
  deck skipped. The figures come from the bench's own standby_figures, timed to j1's lock decks' static
  errors (-3.46 / -5.68 / -5.50 ps at slow / tt / fast). Those lock decks predate this session's gating
  and tail switch, and no lock deck of this tree was run.

  | | slow | tt | fast |
  |---|---|---|---|
  | learned code | 11 | 61 | 103 |
  | last trial (same code), first error | -56.6 ps | -41.7 ps | -34.5 ps |
  | the pin's wake, first error | -47.9 ps | -29.8 ps | -20.8 ps |
  | the pin's wake against the trial (j1: +17 / +21 / +29) | +8.8 ps | +11.9 ps | +13.6 ps |
  | relock_time_us (j1: none / 0.124 / 0.208) | not relocked (17.1 ps off at the end) | 0.182 us | 0.0989 us |
  | standby_power_analog_mw (j1: 0.524 / 0.573 / 0.638) | 0.415 | 0.415 | 0.426 |
  | standby_power_mw, with the logic's 0.330 | 0.745 | 0.745 | 0.756 |

- **The park's offset halved in the loop** (9-14 ps against 17-29), less than the block deck's 15.7 to
  3.7 ps. The rest is the filter's state after the longer standby, which the block deck's fixed start
  does not carry.
- **What now sets the wake's error** is the calibration's aim:
  - the arbiter's offset against the loop's zero;
  - the SAR's result, the highest code that reads early, so up to a step below the threshold;
  - the divider's release transient, about 20-30 ps between a trial's first edge and its settled phase.

  At tt the first error moved from -19.9 ps (j1, where the park's offset happened to help) to -29.8 ps,
  and the relock from 0.124 to 0.182 us. That still meets the 0.3 us row.
- **At fast the relock of 0.0989 us** meets the stretch row's 0.1 us, in a by-hand run, by 1 ns.
- **At slow** the loop still walks at the run's end, 2.9 ps per 100 ns: the quick lock was not settled
  when the calibration froze the filter, as in j1. The deck's lock needs a settled entry there.
- **The standby's power** is back to the level from before the blocks were in the top.

## The ninth session (issue 20, on the branch integ): what the top costs the simulator

### Where the cost is (ngspice's counts over the tt lock deck's first 40 ns)

- **The runs.** By-hand runs build/runs/ru-* on the branch at 76fef37's circuits, seven at once on the 8
  cores, each the loop bench's lock deck (--band 9 --no-model --tstop-ns 40) with `rusage all` added by an
  ad hoc driver, and the top edited for each run: a block's instance removed (the sign detector's wsign
  left on a resistor to vss, refw tied to the reference through one), or main's counters and oscillator in
  place of the branch's. main's deck was run the same way an hour earlier, three at once, so its time is good to about
  10 % against the others'.
  - A first batch of these runs was void: the ad hoc driver replaced the top's path as the deck's
    include line shows it, which the bench writes as $ROOT, so every variant ran the full top. Its equal
    equation counts showed it, and the batch was run again.
- **What every run shares:** 8134 time points (20 rejected) and 22411-22606 Newton iterations. So no
  block makes the time step smaller or the iterations more; what each costs is the matrix's size.

  | top | circuit equations | analysis | load | factor |
  |---|---|---|---|---|
  | main's | 4047 | 59.3 s | 35.7 s | 11.2 s |
  | the branch's | 5343 | 102.7 s | 62.1 s | 19.1 s |
  | without the start hold | 5114 | 96.3 s | 58.4 s | 17.8 s |
  | without the sign detector | 5086 | 99.7 s | 61.4 s | 18.0 s |
  | without the fine delay line | 4926 | 86.3 s | 53.4 s | 15.1 s |
  | without all three | 4440 | 80.0 s | 50.0 s | 13.7 s |
  | without all three, main's counters | 4343 | 71.2 s | 44.3 s | 12.3 s |

- **Reading.** The branch's top has 1296 more equations than main's (+32 %), and each iteration costs
  about 1.6 times as much. By block: the line 417 equations, the detector 257, the hold 229, the counters'
  two held states 97, and about 300 in the rest (the eight logic pins' kit buffers of the co-simulation,
  the wires). No block is a hot spot; the cost is the sum.
- **The earlier reading revised.** The eighth session's table of 120 ns runs put the detector at about
  13 % (382 or 393 s against 450, runs good to about 10 %) and read it as its arbiter's activity. In these
  counts every run takes the same time points and iterations, and removing the detector saves 3 % (99.7
  against 102.7 s), about its share of the equations. Activity was not isolated here (no run kept the
  detector with its en low), so the 13 % stands unexplained beside the runs' 10 % scatter.

### Two mends for the cost (commit 76fef37)

- **The line's units binary-weighted, no decoder** (circuits/dilaro_fdel.sp). c6 switches 64 units, c5
  32, ..., c0 1. Each of c6..c2 spreads its units evenly over the four falling nodes; c1's two sit on
  stages 3's and 5's nodes, c0's one on stage 1's. At code 4q + r every node carries q units of the upper
  five bits and at most one more, so any carry is the step of one unit. The thermometer decoder (about 100
  devices) is gone: the line has 76 kit devices against 172.
  - fdel_codes.sp, by-hand runs build/runs/fdb/{slow,tt,fast}:

    | | slow | tt | fast |
    |---|---|---|---|
    | code 0 | 811.4 ps | 625.5 ps | 492.5 ps |
    | range (code 127 - code 0) | 1113.5 ps | 1027.8 ps | 970.5 ps |
    | steps | 7.86-9.30 ps | 7.21-8.50 ps | 6.82-8.00 ps |
    | non-monotonic steps | 0 | 0 | 0 |
    | the bypass | 101.5 ps | 79.9 ps | 63.1 ps |
    | refw gated (en = 0) | 2.5 mV | 2.2 mV | 1.9 mV |

  - Against the thermometer line (fdd): the steps are more even (7.21-8.50 ps at tt against 7.48-11.6;
    the former lower bits' 7 units sat on one node) and the range is 3-4 % shorter (1027.8 against 1062.0
    ps at tt). It still covers the fast corner's early residual at code 0, about 900 ps, with 70 ps.
- **en_wake from the logic** (rtl/dilaro_seq.sv, a flop). It is 1 in WAKE, CAL_WAKE and CAL_RUN, and in a
  warm loop from a plain wake up to its step (edges E to E + 3; the sign is read at E + 4). It replaces
  en_core on the line's input gate and the detector's gates. Until now both ran through the whole
  running loop, where nothing uses refw or wsign.
  - A cold start's retimer edges come through the line's bypass, which the preset opens whatever en_wake
    is. So the cold start is unchanged.
  - tb_rtl checks three things: en_wake stays 0 through a cold start and its loop; it rises with en_core
    at a warm wake and falls at E + 4; and over the whole run it is 1 only with en_core and is 1 at every
    wake's release (a div_rst fall with the preset off).
    - A copy of the sequencer without CAL_WAKE in en_wake fails that last check at 28 edges (by hand;
      not a planted fault).
  - The cocotb plant's retimer is now clocked only while en_wake or preset is 1, and its sign flop holds
    while en_wake is 0. The logic bench passes its 32 cases (by-hand run build/runs/logic).
  - ctrl_test.sp checks that en_wake stays 0 through its cold run.
  - The pin is carried by the Icarus top, ctrl.inc (a kit buffer like every other pin), tb_hold (0 in
    HOLD), the flow's SDC and the datasheet's pin tables.
- **What they bought.** On the first 120 ns of the tt lock deck, two at a time (build/runs/pace-*):
  - the branch before them: 384 s, against 333 s with the binary line;
  - the branch with both: 317 s, against main's 207 s run beside it, and 331 s against 212 s in a second
    pair.
  - So the branch still costs 1.5-1.6 times main's a simulated ns. The equations say the same: the line's
    417 are now the largest share left.

### CI on a clean clone of the branch (76fef37, c24a, 2026-12-24 from 00:30)

- **Exit 1, 9165 s (153 minutes) and 855 CPU-minutes.** It is past CI's 120 minutes, so the branch
  cannot land as it is. Against c22a's run of main (f50e776, 5231 s, 494 CPU-minutes) that is 175 % of the
  wall time and 173 % of the CPU.
  - The loop benches took 8239 / 7977 / 8524 s (tt / slow / fast). Their lock decks took 8000 / 7741 / 8276
    s and their standby decks 6657 / 6225 / 6705 s, six at once beside the other benches for the first 40
    minutes. Two by-hand loop benches at nice 19 and two logic benches ran beside them.
  - The lock decks ran at about 17-23 simulated ns a minute once the other benches had ended, against
    about 30-33 in c22a.
- **signoff/dilaro.toml: SIGNOFF FAIL.** The one cause outside the pending list: relock_warm is now met at
  every corner, and its pending row must go (signoff: "nothing fails under the pending row"). The other
  three misses are pending rows: relock_warm_transistors (no value at slow), lock_time_06us and
  jitter_quarter_ps. Faults: 7 of 7 (this commit predates logic_en_wake_late). signoff/dilaro_cp.toml:
  SIGNOFF PASS.
- **The model's warm relock** (the calibrated wake: the line's table and the first fb edge at code 0 from
  block runs, WakeCal on that edge's sign, the worst over N, the learned code and its per-wake neighbours,
  each +-CAL_MARGIN_PS): relock_time_us 0.1632 / 0.1696 / 0.1504 us at tt / slow / fast, within
  relock_warm's 0.3 us at every corner. The first wake, at code 0 before any calibration, relocks in 0.912
  us at slow and 1.962 us at fast, with none at tt within the model's run.
- **The transistor loop** (schematics, the pump extracted):

  | | slow | tt | fast |
  |---|---|---|---|
  | lock deck: locked, the lock window's line | yes, +0.873 ps | yes, -0.004 ps | yes, -0.165 ps |
  | static_phase_error_ps | 3.95 | 6.05 | 5.82 |
  | model_error_pct | 9.75 | 3.43 | 1.07 |
  | standby deck: learned code | 12 | 63 | 103 |
  | the pin's wake, first error | -45.6 ps | -27.2 ps | -14.2 ps |
  | relock_time_us | none within the run | 0.176 us | 0.0925 us |
  | standby power: the deck's analog part | 0.415 mW | 0.415 mW | 0.426 mW |

  - relock_warm_transistors is met at tt and fast, and relock_warm_fast's 0.1 us at fast.
  - At slow the run ends 17 ps from the settled error, drifting 2.9 ps per 100 ns. As in the eighth
    session's standby decks, the quick lock was still walking when the calibration froze its filter.
  - standby_power_mw at fast is 0.768 mW: 0.426 mW from the deck plus 0.342 mW of the logic's routed
    netlist in HOLD.
  - Every figure agrees with the eighth session's standby decks run alone (k1) within a few ps: en_wake
    and the binary line did not change the wake.

### A shorter lock deck from the preset voltage (by-hand runs build/runs/ps16-{slow,fast}, 2026-12-24)

- **The conditions.** The branch at 76fef37, run by an ad hoc driver at nice 19 beside CI. The filter's 16
  nodes and the preset output are pinned at vpreset at the start (the band search's state, as the reverted
  preset_filter of commit 56b3627 did). The step comes at 1.6 us (a 1.865 us deck), and the standby deck is
  skipped.
- **fast: locked.** The lock window's line moves +0.124 ps (bound 1 ps). The first error is -98.8 ps
  against -140.9 in CI's deck from the operating point. At the former 8 ps step the same start had drifted
  1.09 ps over the window of a 2.265 us deck (docs/notes/loop-preset-start.md); that was the step's
  numerical wander.
- **slow: not locked.** Its line moves +1.55 ps over the window ending at 1.6 us. The first error at the
  release is +455.3 ps against +414.0 ps from the operating point; the bypass's 100 ps and the counters'
  held state leave the cold release late at slow whatever the filter's start. The gear kick is 1.30 ps.
- **So** the preset start makes fast's tail short enough for a 1.6 us step, and slow's acquisition tail
  after a +455 ps release still sets the step at about 2.2 us.

### What it leaves (the state after the ninth session)

- **The branch's CI cost is the blocker.** Its top costs about 1.6 times main's a simulated ns (1296 more
  equations), and the lock deck's 2.465 us sets the wall time. To keep CI near main's 90-100 minutes the
  decks need about 1/1.6 of today's simulated time, about 1.5 us of lock deck. Three ways, none done:
  - the slow corner's cold release brought near the reference, since the bypass adds about 100 ps;
    with it the preset start might also let slow's step come at 1.6 us;
  - the pump's gear gap closed (pump-gear-gap) and slow's acquisition tail trimmed
    (docs/notes/gear-settle-study.md);
  - the standby deck shortened with it: 3.15 us at 8 ps costs about 2.1 of the lock deck's 5 ps
    microseconds.
- **On the branch, met:**
  - relock_warm (model), at every corner;
  - relock_warm_transistors at tt and fast, and relock_warm_fast at fast.
- **On the branch, open:**
  - the slow corner's standby deck (its calibration entered from an unsettled quick lock);
  - the pump's held bias (item 3, branch cp-hold);
  - the standby aim of 0.2 mW (0.768 mW at fast).
- **The relock_warm pending row is removed on the branch** after this run (signoff/pending there). main
  keeps it, since main's model bench has no calibrated wake.

## The tenth session (issue 20): the slow tail on main, and the sign detector's threshold in the top

### main: C1 from 68 to 54 pF

- C1 came down to 54 pF on main (docs/notes/loop-c1-settling.md, "Taken"). The slow corner's zero R C1 went
  from 0.86 to 0.68 us, and the lock rule now has 0.73 ps of margin at slow with the step at 1.7 us.
- With it the lock deck is 1.965 us and the standby deck 2.16 us, against 2.265 and 2.3.
- By-hand loop runs build/runs/c1a-C on main's tree (the park's start, no line):
  - every corner locks;
  - the warm wake relocks in 0.214 us at tt and 0.176 us at fast;
  - at slow the first error is +215 ps and there is no relock.
- For the branch this is the first of the three cuts listed above. The branch's lock deck would go from 2.465
  to about 1.965 us, if the branch's slow corner, whose cold release came 215 ps later than main's with 68 pF (+414 against +199 ps in c24a and c22a), keeps
  its lock rule at a 1.7 us step. It does: a by-hand run of the branch with 54 pF and the step at 1.7 us
  (build/runs/i54-slow, in a worktree of integ's 9ac908f with the two constants changed, the lock deck
  alone, at nice 19 beside CI) locked with the lock window's line at +0.294 ps, against +0.873 ps with
  68 pF and the step at 2.2 us in c24a. Its cold release error was +237.8 ps, against main's +273.8 ps
  with 54 pF (c1a-slow): the release's error moved with C1 in both trees, and is not explained here.
- The branch's standby deck (6225-6705 s in c24a) would then set its wall time. About 1.35 us of that deck
  is the calibration's seven trial wakes, from the quick lock's gear at 0.80 us to the pin at 2.15 us at
  slow. So landing the branch still needs:
  - a shorter calibration standby, or fewer trials;
  - or the pace: 1.53 times main's a simulated ns.

### The calibration's trials in c24a: where the decision flips, by the first edge's error

The calibration trials of c24a (CI's clean-clone run of the branch's 76fef37) show where the decision flips
in the whole loop. The loop bench's standby deck prints each trial's code and the error of its first fb
edge against the reference:

| corner | read early at | read late at | flip, by the first edge's error | loop's settled error |
|---|---|---|---|---|
| slow | -54.4 ps (code 12) | -46.3 ps (code 13), -38.0 (14), -18.5 (16) | about -50 ps | -3.96 ps |
| tt | -38.0 ps (code 63) | -2.5 ps (code 64) | -38 to -2.5 ps | -6.05 ps |
| fast | -28.6 ps (code 103) | -20.6 ps (code 104) | about -25 ps | -5.82 ps |

- The calibration settles at the flip, so the calibrated wakes' first edges came at -54.6 / -38.9 / -28.0
  ps, and the pin's wakes' at -45.6 / -27.2 / -14.2 ps.
- These figures do not give the detector's threshold. The trial's decision reads wsign at the 6th
  clk_logic edge after div_rst's fall (rtl/dilaro_wcal.sv). That level has seen the comparisons of the 2nd
  to the 7th fb edge, with the pump off.
  - The first edges after the hold are pulled by some tens of ps, as rtl/dilaro_wcal.sv's header says
    of the released divider's first periods.
  - So at the flip the later edges, not the first, sit near the detector's threshold. The first edge's
    error there is that threshold less the pull.
  - The detector's own threshold is within 2 ps of zero in its block bench (benches/blocks/wsign_thr.sp,
    1.7 ps rms over the mismatch seeds).
  - The bench prints only the first edge's error, so the pull at each corner, and the threshold in the top,
    are not measured. Measuring them needs the error of every edge a trial compares.
- The relock figures are consistent with that reading:
  - tt relocked in 0.176 us and fast in 0.0925 us from first errors of -27 and -14 ps;
  - slow did not relock, but its run ended 17 ps from its settled error while drifting 2.9 ps per
    100 ns, which is the quick lock's walking tail;
  - the 1.7 us step and 54 pF on main shorten that tail.
- The model's calibrated relock on the branch (0.15-0.17 us in c24a) takes the calibrated residual as
  +- CAL_MARGIN_PS (6.8 ps: the detector's block threshold, three times its mismatch spread and the start's)
  about the reference (benches/model.py there). The same per-edge figures of the top's trials would test
  that margin.
