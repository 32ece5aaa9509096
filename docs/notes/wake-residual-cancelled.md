# The wake's residual brought to the reference: the counters' held state, a 7-bit line, a sign flip-flop

Issue 20, item 2, the analog part. All figures are from the schematics (block benches, the tank's noise as a
seeded current in every wake run).

**State: designed and run on a working copy of the tree, not in this tree.** The circuits and benches this
note describes (the counters' held state 110 and their new swallow decode, the 7-bit dilaro_fdel,
dilaro_wsign, benches/blocks/fdel_codes.sp and wsign_thr.sp, the sweep's residual and sign parts) are kept
out because the counters are in the top: their held state moves the transistor loop's cold release by
about 1 ns (five tank periods earlier at N = 25), and the loop's lock rule at slow and fast, met by 0.24 and
0.12 ps (docs/notes/loop-lock-rule-margin.md), has not been run with it. Of the checks that were made: the
first cut of the held state failed the whole loop's operating point at slow; the cut described here, with
the qb-low cell's x held, converged there (by-hand run opchk-slow); the fast lock deck with the first cut
moved its lock window's line to -0.923 ps against -0.884 ps (docs/runs.md, issue 20's third session). The
tree's dilaro_fdel is still the 6-bit line of docs/notes/wake-start-phase.md and its counters still hold 100.
What follows is written as built on that copy.

## What was seen

With the start hold (dilaro_vcohold) and the 6-bit fine line (dilaro_fdel) both releasing from refw, the
first fb edge after a wake less the reference, at code 0 (by-hand run build/runs/wake-start9,
docs/notes/wake-start-phase.md), was +543 / +312 ps at tt (N = 25 / 26), +885 / +663 at slow and +295 / +70
at fast: late at every corner and N. The line only adds delay, so no code reached the reference. The counters
were held in 100 for both N, 22 input periods from the prescaler's first edge E1 to the first fb edge, so that
N = 26, whose periods are shorter, came about 230 ps earlier than N = 25.

## What was built

### 1. The counters' held state 110 (dilaro_counters, in the top)

- **Held state 110** (was 100), fb high: the first fb edge comes at the fifth counter clock instead of the
  sixth, one counter state of divide-by-4 cycles earlier. Its reset devices: Xf1 and Xf2 of the qb-low kind
  (an NMOS on qb, a PMOS on y and, since the mend below, an NMOS on x: contention-free because their held
  inputs are 1), Xf3 of the qb-high kind.
- **The swallow pair at N = 26 moved** from the states 000 and 100 to 100 and 110:
  mc = Q1 Q3b (Q2b + sel26), one AOI211 gate. The running divider's fb period and its rising edge (the clock
  that enters 100) are unchanged; only the held state's mc changes: 0 at N = 25, 1 at N = 26. The first
  prescaler cycle after the release is then 4 at N = 25 and 5 at N = 26: 17 input periods from E1 to the
  first fb edge at N = 25 and 18 at N = 26 (22 and 22 before): five periods earlier at N = 25 (1280 ps),
  four at N = 26 (985 ps), and N = 26 one period later against N = 25 than before.
- **Why not four periods at both N, as first planned.** A held state of the counters alone gives 16 or
  21 counted periods after the first prescaler cycle, and 17 at N = 26 with the new decode; four periods
  fewer at N = 25 needs the prescaler held one state earlier too (000, its output held high). That was
  built and measured (benches/blocks/div_release.sp at tt, 4 phases, run build/runs/divrel4-tt, against the
  old tree's build/runs/divrel4-old-tt): the first fb edge moved by 4 periods + 35 ps at N = 25 and 3 periods
  + 47 ps at N = 26, the converter's coupling upset by the held-high output; and with the 7-bit line's
  longer code-0 delay (below) the slow corner's first fb edge would have been late at code 0 (estimated +84
  ps at N = 25 from wake-start9 and the line's runs). Five and four periods with the counters alone leave
  every corner early, with the line's range reaching past the reference at fast by the margin (below).
- **A forced mc at the hold** (mc = sel26 while rst) was rejected on paper: rst falls two input periods
  before the prescaler reads mc for its first cycle, so a forced level would be gone when it counts.
- **The cold release** (the loop bench's start, benches/blocks/div_release.sp at tt, 4 phases of the ideal
  input over an input period; runs build/runs/divrel5-tt, before the mend below, and, with the old held
  state, divrel4-old-tt):
  first fb edge less the next reference edge -1296 / -1105 / -1171 / -1232 ps at N = 25 and -1014 / -1076
  / -1134 / -1197 ps at N = 26, against -8 / +183 / +120 / +58 and -31 / -91 / -151 / -211 ps: moves of
  -1288.5 to -1290.9 ps (five periods: 1280) and -982.8 to -985.4 ps (four periods: 984.6). The 9-11 ps
  beyond the whole periods at N = 25 and the first three fb periods' 11.8-16.0 ps from N / fin (7.5-12.6
  before) are the converter's coupling still settling from the prescaler's hold, now 1.3 ns nearer the first
  fb edge. fb_period_ok = 1 (N counted from the first edge), fb and mc held at their levels.
  - **The loop bench's cold release** (release_error_ps) moves by the same whole periods: its first fb edge
    comes about 1.0-1.3 ns before the reference edge at tt (about -0.8 to -1.1 ns at slow and -1.2 to -1.5
    ns at fast from the old figures less the periods; slow and fast not rerun): under a quarter of a
    reference period, not half of one; the PFD sees a dn pulse of that length first, as it saw a shorter one
    before. The loop bench was not rerun.
- **div_start.sp** (the power-up states): not rerun; the next-state logic (D1, D2, D3) is unchanged, only the
  decode of mc and the reset devices.

### 2. The fine line to 7 bits (dilaro_fdel)

- wcode = c6..c0, 127 units: fifteen thermometer lines of 8 units (the upper four bits) interleaved over the
  four falling nodes, 4 + 2 + 1 on the lower bits; the decoder's 3-bit thermometer of c5..c3 combined with
  c6 by NAND2 (c6 + vk) and NOR2 (c6 vk).
- The capacitor unit grew from 0.5 / 0.5 to 0.72 / 0.5 um. With 0.5 / 0.5 the line's range was 858 ps at tt;
  with 0.6 / 0.5 881 ps at fast, 0.66 / 0.5 936 ps at fast (runs build/runs/fdel7-tt, fdel7b-*, fdel7c-*):
  short of the fast corner's code-0 residual (-900 ps at N = 25) plus 60 ps. The 64 more units' off
  junctions add about 146 ps to the code-0 delay at tt (567.8 against 421 ps).
- The line alone (benches/blocks/fdel_codes.sp, into 15 fF, every code; sweep run build/runs/wake-resid2):

| corner | code 0 | range | step min .. max | mean step | monotonic |
|---|---|---|---|---|---|
| tt   | 567.8 ps | 1060.1 ps | 7.39 .. 11.5 ps | 8.35 ps | yes |
| slow | 739.7 ps | 1152.2 ps | 8.02 .. 12.5 ps | 9.07 ps | yes |
| fast | 447.3 ps | 990.9 ps  | 7.00 .. 10.4 ps | 7.80 ps | yes |

  So the quantisation is +-3.9 to +-4.5 ps on the mean step (+-6.3 ps at the largest, a lower bits' carry
  at slow).

### 3. The sign flip-flop (dilaro_wsign)

- **A TSPC flip-flop**, not the kit's cell: the nine transistors of dilaro_counters' cell (no reset) clocked by
  dn's rising edge, d = up, an output inverter and a weak keeper. wsign = 1: the reference came first.
- **Its threshold** (the fb - ref at which wsign flips; benches/blocks/wsign_thr.sp: the project's PFD from an
  ideal reference and fb with 30 fF on each of up, upb, dn, dnb, a bisection over -100..+100 ps to +-0.2 ps):
  **-0.88 / +0.88 / -1.07 ps at tt / slow / fast** with the stage-1 NMOS (M3) at L 0.42 um (runs
  build/runs/wake-resid2/{tt,slow,fast}/sign42): within the +-3 ps asked at every corner.
- **How it was chosen** (all at tt unless stated; runs build/runs/wsign-*):
  - the kit's sky130_fd_sc_hd__dfxtp_1 (CLK = dn, D = up): +34.3 / +56.9 / +22.9 ps at tt / slow / fast,
    its setup time;
  - the same with a delay ahead of its CLK: buf_1 -16.7, clkbuf_1 -16.7, two inv_1 -12.8, inv_1 + inv_2
    -18.3, inv_2 + inv_4 -16.3, two inv_2 -7.5 (then +0.9 at slow and -8.9 at fast: the cell's setup time,
    on hvt devices, and the inverters' delay do not move alike); two inv_2 with a transmission gate ahead of
    D +22.4 / +15.9 / +14.7 ps (gate widths 0.42 / 0.84 / 1.26 um);
  - the TSPC: its threshold is a race between up pulling x down through M3 (which works even after dn has
    risen) and dn discharging y through M5-M6 while x is still high; M3's length sets it: L 0.15 -16.5 ps,
    0.3 -10.1, 0.42 -0.9, 0.45 +1.7 (slow +4.8, fast +0.5), 0.6 +12.2, 1.0 +40.9 ps; M3 0.42 / 0.3 with
    M5-M6 at 1.68 um gave +2.6 / +5.0 ps at tt / slow.
- **Load on the PFD**: about 2 fF on up (M1 p 0.84 / 0.15, M3 n 0.42 / 0.42) and about 4 fF on dn (the four
  clock gates), against the pump's and the lock detector's ~30 fF each; the loop's static offset was not
  rerun with it (it is not in the top).
- The bench starts each trial from wsign = 0 (an edge pair with fb 300 ps first); a hysteresis from a
  previous 1 was not measured.

## The residual, before and after (benches/wake_start.py, the residual part)

Every run with the tank's noise as a seeded current (sized from .noise: 2.40 / 2.15 / 2.72 x 1e-11
A/sqrt(Hz) at tt / slow / fast), the divider as the top wires it, the band and the tracking gear's lock
voltage of each corner and N, the first fb edge corrected to N fref (benches/blocks/wake_fb.sp). Before: the
6-bit line and the held state 100 (wake-start9). After: the 7-bit line and the held state 110 (by-hand run
build/runs/wake-resid2, 2026-12-22).

| corner, N | before, code 0 | after, code 0 | late end (code 127, from the line's table) | best code | at the best code, seed 1 | neighbours (seed 1) | noise seeds at | mean, rms over the seeds |
|---|---|---|---|---|---|---|---|---|
| tt, 25   | +543.0 ps | -631.5 ps | +425 ps | 77 | +3.71 ps | 76: -4.41, 78: +12.95 | 76 (4 seeds) | -3.19 ps, 0.79 ps rms (at 77: +4.93) |
| tt, 26   | +312.3 ps | -554.5 ps | +505 ps | 67 | -0.21 ps | 66: -8.36, 68: +7.03 | 67 (4) | -1.58 ps, 0.87 ps rms |
| slow, 25 | +884.8 ps | -271.7 ps | +877 ps | 31 | -1.44 ps | 30: -9.98, 32: +11.12 | 31 (4) | -0.41 ps, 0.61 ps rms |
| slow, 26 | +662.8 ps | -184.2 ps | +967 ps | 21 | +0.15 ps | 20: -8.79, 22: +8.14 | 21 (2) | -0.36 ps, 0.52 ps rms |
| fast, 25 | +294.6 ps | -899.7 ps | +89 ps  | 116 | +2.34 ps | 115: -5.69, 117: +10.13 | 115 (4) | -5.90 ps, 0.47 ps rms (at 116: +2.11) |
| fast, 26 | +69.9 ps  | -821.9 ps | +164 ps | 106 | -0.51 ps | 105: -8.22, 107: +7.17 | 105 (4) | -7.75 ps, 0.58 ps rms (at 106: -0.04) |

- **Early at code 0 everywhere**, by 184 ps (slow, N = 26) to 900 ps (fast, N = 25); the line's range then
  reaches past zero by 89 ps at least (fast, N = 25; from the line's own table, one for one from the best
  code): the 60 ps margin holds at both ends at every corner and N.
- **N = 25 and N = 26 alike**: their code-0 residuals differ by 77 / 88 / 78 ps (tt / slow / fast), a
  third of a period; before they differed by 231 / 222 / 225 ps.
- **The best code's residual** is within 3.7 ps of zero at seed 1 at every corner and N, and the seeds'
  mean within 5.9 ps at the code they ran at; the steps around it are 7.2-12.6 ps (the largest, 12.55 ps,
  at slow's code 31 -> 32, a lower bits' carry).
- **Noise**: 0.47-0.87 ps rms over 4 seeds (2 at slow, N = 26), under the 1 ps bound; 4 seeds a point, not
  the 8 asked (below).
- **The seeds' code**: the guess from the line alone (fdel_codes.sp, 15 fF on refw) fell one code short of
  the bracket's best at tt N = 25 and at fast (the line in the wake bench drives the real loads); the seeds
  ran at the guess, their mean is referred to the best code by the seed-1 difference.
- **Mismatch** (MC_MM_SWITCH = 1, seeds 101-105, tt, N = 25, code 76, noise seed 1): one sample of five ran
  in the sweep (103: the residual +25.3 ps from the nominal's -4.4, +29.7 ps: the crossing code 4 steps
  lower, at 72-73, inside the range). Samples 101, 102, 104 stopped in their operating point (gmin and source
  stepping failed, ngspice's transient operating point failed on the varactor model's cosh overflow), 105
  was stopped after 12 minutes in it. With the mend below, 101 ran: its tank, at the bench's control voltage, 0.86 % faster than the
  nominal's (3.9359 against 3.9024 GHz), its first fb edge corrected to N fref +279.5 ps (the raw edge -33 ps
  from the nominal's; the correction is the 37 ns from the hold's fall to the first fb edge at 0.77 %), the
  crossing code 33 steps lower, at 43, inside the range (code 0 then at about -350 ps); 102 and 104 still
  stop there (by-hand runs build/runs/mm.py on the same folder). Before,
  the start part's mismatch moved the line's delay by -11.2 to +17.2 ps and the grown phase by up to 6.5 ps
  (docs/notes/wake-start-phase.md): 2-3 steps either way, well inside the range.
- **The operating point** with the counters' held state 110. The wake bench's failed at slow, N = 26 at code
  0 with sel26 high from the start (source stepping singular on the varactor's internal node); it converged
  with sel26 ramped after 1 ns (the bench's Vsel now) and, at code 21, through ngspice's transient operating
  point (dilaro.spice.op_cosh_check now accepts a transient operating point that finished). Copies of the
  failing deck (build/runs/s26dbg, op only) converge with the old counters, or with the new decode and the
  old reset of Xf2: the trigger was Xf2's qb-low reset, whose x, with clk high in the operating point (the
  converter parked high), had no DC path but the d-NMOS. **The loop bench's operating point at slow failed
  too** with that first cut (a loop run at slow of 2026-12-22 on another tree with this block: "Transient op
  failed" after the varactor's cosh overflows), so the counters could not have gone into the top so.
- **The mend**: an NMOS (gate rst, 0.42 um) from x to vss in the qb-low cell (Xf1, Xf2, and the start hold's
  second flip-flop, which uses the same cell): x held low while held, the level its held d = 1 gives it
  anyway, so contention-free. With it the loop bench's operating point at slow converges (by-hand run
  build/runs/opchk-slow, `benches/loop.py --corner slow --tstop-ns 300 --no-model --band 9`: gmin stepping
  completed, the lock deck's transient started; stopped there), and so does mismatch sample 101's in the wake
  bench; the wake bench at slow, N = 26, code 0 still needs the sel26 ramp. The wake sweep above ran before
  the mend (it adds a 0.5 fF junction on x, a node off the clock-to-output path); it was not rerun.

## Not built

- The logic's calibration (another session builds it): inputs wsign (1: the reference first, fb late) and
  the wake's sequencing, outputs wcode[6:0] to dilaro_fdel; it settles on the code where wsign flips, i.e.
  at the sign flip-flop's threshold, and keeps the code through the standby.
- The start hold, the line and the sign flip-flop in the top (wake-start-in-top).
- The loop bench and the model bench were not rerun with the counters' held state 110 (only the loop
  bench's operating point at slow, above); nor div_start.sp (the power-up states).

## Runs (2026-12-22, schematics)

- build/runs/wake-resid2: the residual part (benches/wake_start.py --parts resid, 3 jobs). Its first pass
  stopped after the line's tables and the code-0 runs (the table's names were misprinted, dly_K""_ps:
  mended in fdel_codes.sp, dly_ps_K, and the sweep's parse); the rest ran on the same folder by a by-hand
  driver that read those runs' own outputs (build/runs/resume.py), then the three edge neighbours by hand
  (build/runs/ext.py); the summary from every run's folder by build/runs/resum.py. Noise seeds 1-4 (not 8)
  and the sign part by hand at L 0.42 (sign42): the machine (8 cores) ran 6-9 other simulators beside it,
  about 4 minutes a wake run.
- build/runs/fdelchk: fdel_codes.sp as committed (names dly_ps_K, stop 514.95 ns) through the sweep's own
  parse at tt: code 0 567.818 ps, range 1060.082 ps, as in wake-resid2's table.
- build/runs/wake-resid1: a first pass, stopped (the sweep's plan then took 90 runs).
- build/runs/divrel4-tt, divrel4-old-tt, divrel5-tt: div_release.sp at 4 phases (0, 90, 180, 270): the
  prescaler held in 000 with the counters in 110 (rejected), the old tree, and the tree as committed.
- build/runs/fdel7-tt, fdel7b-{slow,fast}, fdel7c-{slow,fast}: the 7-bit line with the capacitor unit 0.5,
  0.6 and 0.66 um wide (fdel_codes.sp).
- build/runs/wsign-*: the sign flip-flop's variants (above).
- build/runs/s26dbg: the operating point's copies at slow, N = 26 (op only).
