# Loop filter: C1 from 68 to 54 pF for the slow corner's tail (taken at the loop bench's 5 ps step)

## Taken (issue 20's tenth session, 2026-12-24)

**Why again.** The fast corner's failure below (2026-12-21) came from a deck at the former 8 ps step. Two
days later the fast corner's walk after the gear change turned out to be the simulator's: at 8 ps the
trapezoidal rule's phase lag moved with the step pattern, and it drew the fast lock rule anywhere from
-0.27 to -1.66 ps (docs/notes/loop-deck-tank-numerics.md). Since then the loop decks run at 5 ps, and the
slow corner's own tail alone set the step's time (pending lock-rule-margin: +0.923 ps of the 1 ps bound
with the step at 2.0 us). The same change, C1 = 54 units, was therefore tried again at 5 ps.

**What changed** (circuits/dilaro_lpf.sp; benches/loop.py; benches/model.py):
- C1 = 54 x 1 pF MIM units in place of 68.
- The lock deck's phase step at 1.7 us in place of 2.0, so the deck is 1.965 us against 2.265.
- The standby deck's pin 0.6 us after the quick lock's gear change in place of 0.8, so the deck is 2.16 us
  against 2.3. 0.6 us is 0.88 of the tracking gear's R C1 at slow; the former 0.8 us was 0.93 of 68 pF's.
- The model bench's lock_time_us is the worst over 8 start phases over a tank period (dilaro.model.lock_run's
  phi0, k / 8 of a cycle), over N = 25 and 26 and +-1 % as before. The aligned start's figure is printed
  beside it. This is issue 19's item on start phases, which waited on this change: with 68 pF the phases put
  slow past lock_time_1us.
- The filter's capacitance in the hold bench's leak (55.9 pF) and in the wake's entry-step weights.

**The filter's block runs** (by hand, build/runs/c1b-lpf_rc-C and c1b-lpf_gear-C, schematic):

| | fast | tt | slow |
|---|---|---|---|
| C1 (pF) | 47.7 | 54.1 | 60.8 |
| R_track (kohm) | 7.48 | 9.11 | 11.19 |
| R_track C1 (us) | 0.357 | 0.493 | 0.680 |
| R_acq C1 (ns) | 89 | 123 | 170 |
| gear switch's charge on vctrl / C1 (fC) | +0.42 / -0.42 | +0.013 / -0.012 | +0.29 / -0.29 |

The R_track / R_acq ratio stays at 3.99-4.00. With 68 pF, R_acq C1 was 213 ns at slow.

**The model** (by-hand model benches build/runs/c1m-C and, with the 8 phases, c1n-C; schematic block runs,
the drawn pump extracted):

| | tt | slow | fast | row |
|---|---|---|---|---|
| tracking bandwidth (MHz, worse N) | 1.964 | 2.329 | 1.892 | 1.4-2.6 |
| tracking peaking (dB) | 1.337 | 0.976 | 1.799 | 2.5 |
| acquisition peaking (dB) | 1.434 | 1.016 | 1.986 | 2.5 |
| acquisition bandwidth (MHz, worse N) | 7.719 | 9.605 | 7.182 | 5.6-10.4 (stretch) |
| lock_time_us, 8 phases | 0.848 | 0.8736 | 0.848 | 1.0 (0.6: pending) |
| jitter_rms_ps (estimate) | 0.3693 | 0.3254 | 0.2932 | 4 (0.25: pending) |
| fallback_lock_time_us | 1.952 | 3.162 | 1.146 | 2 (stretch) |

- Slow's lock time is 0.8736 us, at N = 25, +1 %, from the aligned start. The same block runs with C1 scaled
  back to 68 pF give 1.075 us over the 8 phases (N = 26, +1 %, phase 2), past lock_time_1us (ad hoc script
  on build/runs/c1n-slow.json).
- The jitter estimate moved by +0.002 ps at most: the filter's part is 0.1297 ps at slow.

**The transistor loop** (`DILARO_LOOP_DECKS=2 python3 benches/loop.py --corner C`, build/runs/c1a-C, the
schematic loop with the drawn pump extracted; the three corners at once, 8 to 9 simulators on the 8 cores):

| | slow | tt | fast |
|---|---|---|---|
| lock rule: the line over the last 38 cycles before the step (bound 1 ps) | +0.269 ps | -0.109 ps | -0.284 ps |
| static_phase_error_ps | 0.94 | 4.79 | 4.64 |
| gear_kick_ps (gear step) | 1.65 (+1.51) | 2.32 (+2.19) | 4.04 |
| ref_spur_dbc | -84.4 | -83.1 | -86.0 |
| power_mw | 15.07 | 17.21 | 19.99 |
| model_error_pct | 10.22 | 3.05 | 1.09 |
| cold release error | +273.8 ps | -25.9 ps | -264.7 ps |
| the wake's first error | +215.2 ps | +16.4 ps | -26.1 ps |
| relock_time_us | none | 0.214 | 0.176 |
| standby_power_mw | - | - | 0.774 (0.444 + 0.330 logic) |

- The lock deck's drift over the 38 edges ending at 1.30 / 1.40 / 1.50 / 1.60 / 1.65 us:
  - slow: +1.76 / +1.26 / +0.69 / +0.42 / +0.33 ps;
  - tt: +2.72 / +1.37 / +0.39 / +0.03 / -0.06 ps;
  - fast: +4.64 / +2.40 / +0.71 / -0.00 / -0.19 ps.
- With 68 pF, in CI's clean-clone run of commit f50e776 at 5 ps, slow read +1.36 ps at 1.6 us and +0.92 ps at
  2.0 us.
- At fast the tail now settles like the other corners' and no walk follows. The -1.80 ps of 2026-12-21 was the
  8 ps step's.
- The static error at slow fell from 3.43-3.95 ps to 0.94 ps: the tail is no longer in it.
- Against main's clean-clone CI of f50e776, the warm wake relocks at tt now as well: 0.214 us, first error
  +16.4 ps, against +66.2 ps and no relock then. The relock at fast is 0.176 us against 0.227.
  - The held state is that of a settled lock. The wake's phase is still the park's draw, not set by the
    design (wake-start-in-top).
- The lock decks took 4547-4695 s and the standby decks 4901-5042 s. That is 2.3 s a simulated ns, against
  2.05 in CI's c22a on 2026-12-23 beside fewer simulators. The cost on a clean clone is in docs/runs.md.

CI's clean-clone run of 02b8005 (c25a, 2026-12-24, SIGNOFF OPEN, every failure on the pending list) gave
every figure above to the printed digit. The match bench's fixed seeds drew other samples in the changed
netlist: 7.8 ps worst against 22.7.

**Result.** Taken. Every row the loop bench and the model bench met before is met at every corner in these runs:
- the lock rule has 0.73 ps of margin at slow;
- lock_time_1us holds over 8 start phases;
- the lock deck is 0.3 us shorter and the standby deck 0.14 us shorter;
- the filter's MIM area is 14 units smaller.

## Not taken (2026-12-21, at the 8 ps step)


**Seen.** In CI's clean-clone run of commit 847ad1f (build/signoff/dilaro/spec/loop, the lock deck's
waves, refitted over the 38 edges before each time; the script is kept with the runs in
build/runs/c1/deck_drift_wave.py) the slow corner's lock was still creeping when the phase step came:

| lock deck, C1 68 pF | fitted drift (ps) over the 38 edges ending at 1.5 / 1.6 / 1.8 / 1.9 / 2.0 us |
|---|---|
| tt   | +0.16 / -0.42 / -0.06 / -0.12 / +0.13 |
| slow | +0.97 / +1.14 / +0.77 / +0.87 / **+0.89** |
| fast | -1.05 / -2.24 / -1.37 / -1.04 / -0.28 |

The lock rule's bound is 1 ps, so lock_corners held at slow by 0.11 ps, and the step's baseline there
still moved. The tail is the tracking gear's slow mode, its zero: R C1 is 0.45 / 0.62 / 0.86 us at
fast / tt / slow (the corners' R and C1 from the model bench's block runs of commit ff1a5d2's CI,
whose circuits are today's but for C1), and the acquisition gear's R/4 C1 is 213 ns at slow, 1.9 times
fast's. The resistor (res_high_po) and the MIM capacitor both grow at slow, so the product spreads
1.9:1 over the corners.

**Cause.** C1 was sized for peaking margin (docs/notes/loop-filter-redesign.md: a large C1/C2 ratio
moves the C2 pole up), and its zero then sits low enough that the type-2 loop's pole-zero pair leaves a
slow tail of a few ps after every disturbance: the acquisition's last settling, the gears' static-point
gap, the step.

**Study (model only).** The sampled model (dilaro.model.lock_run) on those block runs with C1 scaled
and every other element as built; the deck's start (the picked band, the band search's residue
+0.19 / +0.31 / +0.29 %, 8 start phases over a tank period); the worst |drift| (ps) over the 38 edges
before a step at T after the preset's release, and the sampled loop's bandwidth / peaking (MHz / dB) in
the tracking and acquisition gears at N = 25 (N = 26 within 0.1 dB). Script and output:
build/runs/c1/c1_study.py and c1.log.

| corner, C1 | track bw / peaking | acq bw / peaking | reset values (gear at 0.848 us): T = 1.2 / 1.4 / 1.6 / 1.8 us | SETTLE 16, MIN_DWELL 0: 1.2 / 1.4 / 1.8 us |
|---|---|---|---|---|
| tt x1     | 1.97 / 1.07 | 7.74 / 1.15 | 1.28 / 0.15 / 0.08 / 0.08 | 2.61 / 1.79 / 0.79 |
| tt x0.8   | 2.02 / 1.30 | 7.95 / 1.40 | 1.34 / 0.01 / 0.16 / 0.13 | 0.89 / 0.52 / 0.16 |
| tt x0.7   | 2.05 / 1.46 | 8.09 / 1.57 | 1.37 / 0.03 / 0.20 / 0.14 | 0.22 / 0.10 / 0.02 |
| slow x1   | 2.10 / 0.79 | 8.61 / 0.82 | 0.22 / 1.05 / 0.90 / 0.70 | 9.45 / 7.31 / 4.25 |
| slow x0.8 | 2.13 / 0.97 | 8.75 / 1.01 | 0.39 / 0.34 / 0.24 / 0.17 | 6.24 / 4.45 / 2.18 |
| slow x0.7 | 2.15 / 1.09 | 8.84 / 1.14 | 0.41 / 0.13 / 0.06 / 0.04 | 4.52 / 3.02 / 1.29 |
| fast x1   | 1.82 / 1.48 | 6.89 / 1.64 | 2.42 / 0.13 / 0.31 / 0.27 | 0.34 / 0.30 / 0.10 |
| fast x0.8 | 1.89 / 1.79 | 7.18 / 1.97 | 2.54 / 0.00 / 0.45 / 0.32 | 0.60 / 0.41 / 0.07 |
| fast x0.7 | 1.94 / 2.00 | 7.37 / 2.20 | 2.61 / 0.10 / 0.54 / 0.35 | 0.54 / 0.34 / 0.03 |

(The model's drift at slow with 68 pF, 0.90 / 0.70 ps at 1.6 / 1.8 us after the release, i.e. 1.8 /
2.0 us of the deck, matches the transistors' +0.77 / +0.89 ps; at fast the transistors drift 3-4
times the model's, from the larger gear gap the deck shows, docs/notes/gear-settle-study.md.)

The step's own tail (dilaro.model.step_response, 100 ps, N = 25; build/runs/c1/step_tail.py): the
error 0.5 / 1.0 / 1.5 us after the step is +11.5 / +4.8 / +1.7 ps at tt with 68 pF and +13.1 / +4.0 /
+0.9 ps with 54 pF; at slow +8.8 / +4.7 / +2.4 and +10.3 / +4.6 / +1.9 ps; at fast +15.3 / +4.3 / +0.7
and +17.0 / +2.5 / 0.0 ps: a smaller C1 overshoots more and settles sooner.

**Tried.** C1 = 54 units (54 pF, x 0.79) in a working copy of dilaro_lpf. In the model it keeps every
linear row with margin (worst peaking 1.97 dB at fast in the acquisition gear, row 2.5 dB; tracking
bandwidth 1.89-2.13 MHz, row 1.4-2.6 MHz) and puts the slow corner's drift at the deck's step (2.0 us of
the deck, 1.8 us after the release) at about 0.2 ps instead of 0.7-0.9; 48 pF would shorten the slow
tail further but leaves 0.3 dB of the peaking row at fast. The filter block's runs at tt with 54 units
(python3 -m dilaro.spice on benches/blocks/lpf_rc.sp and lpf_gear.sp, build/runs/c1/lpf_rc-tt and
lpf_gear-tt): C1 54.1 pF, R_track 9.11 kohm, R_acq 2.28 kohm (ratio 3.99), the gear switch's charge
+0.013 / -0.012 fC on vctrl / C1 at 0.9 V (68 pF: +0.019 / -0.017 fC). The model bench at fast on it
(build/runs/c1/model-fast): peaking 1.80 / 1.99 dB (tracking / acquisition), bandwidths 1.89 / 7.18 MHz,
jitter 0.2938 ps (0.2936 with 68 pF), fallback lock time 1.146 us (1.651). The match bench's five
samples at tt (the headers of CI's run of 847ad1f): 19.93 / 8.58 / 0.52 / 22.69 / 12.69 ps, as with
68 pF; the logic bench at tt: no failure of its 25 cases (build/runs/c1/logic.log).

**The transistor loop at slow with 54 pF** (`python3 benches/loop.py --corner slow --decks-at-once 2`,
build/runs/c1/loop-slow, 2026-12-21, on a machine shared with CI's 2-core run and other benches; the
drawn pump's extraction, every other block's schematic): the lock deck's fitted drift over the 38
edges ending at 1.6 / 1.7 / 1.8 / 1.9 / 2.0 us is +0.65 / +0.43 / +0.20 / +0.02 / -0.10 ps (68 pF:
+1.14 / +0.90 / +0.77 / +0.87 / +0.89); the lock rule reads -0.092 ps over its window (68 pF: +0.87),
locked = 1. Beside it, against CI's run of commit 847ad1f (68 pF): static error 1.17 ps (3.43: the
tail no longer in it), gear kick 1.53 ps with a gear step of +1.29 ps (0.69 / -0.60), spur -86.5 dBc
(-85.4), power 15.08 mW (15.08), model_error 14.46 % (13.52; with the model about the deck's lock point
1.25 %, against 2.21), standby power 0.654 mW (0.654); the acquisition's time to within 10 ps 0.470 us
on the transistors against 0.476 in the model (both still drifting at the gear change with 68 pF). The
standby deck's relock at slow is still not within the run (pending: the wake's residual, +262 ps).

**The model's lock time over 8 start phases** (issue 19's item 2: the worst over at least 8 start
phases over a tank period; build/runs/c1/lt8.log, the same block runs with C1 x 0.794, the measured
ratio of 54.1 to 68.1 pF): the worst over N = 25 and 26, +-1 % and the 8 phases would be 0.886 / 0.848 /
0.848 us at slow / tt / fast, where 68 pF gives 1.107 us at slow (N = 26, +1 %, phase 1), beyond
lock_time_1us.

**The transistor loop at fast with 54 pF** (build/runs/c1/loop-fast, the same command and day): **not
locked**. The lock rule's line moves -1.80 ps over the 38 edges before the step (bound 1 ps), so
static error, spur and power are not printed and lock_corners would fail. The lock deck's drift over
the 38 edges ending at 1.6 / 1.7 / 1.8 / 1.9 / 2.0 us: -1.24 / -3.52 / -2.76 / -1.61 / -1.85 ps (68 pF,
CI's run of 847ad1f: -2.24 / -1.29 / -1.37 / -1.04 / -0.28). After the gear change (gear step +7.79 ps,
68 pF +8.68) the error comes back to about -1.6 ps by 1.55 us and then walks away, -1 ps per 100 ns,
to -5.6 ps at the step, while C1's node settles (840.33 to 840.35 mV over the last 200 ns): the fast
corner's tail is not the loop's slow mode that the model holds (the model gives 0.32 ps of drift there
with 54 pF, 0.27 with 68), and a smaller C1 makes it worse. Model_error at fast 2.0 %, standby power 0.828 mW, as with 68 pF.

**What the fast corner's walk is** (68 pF: CI's deck of commit 847ad1f at fast run again by hand with
fourteen more nodes saved, build/runs/fastwalk/loop.sp and an.txt, 42 minutes of one core; its phase
errors repeat CI's to the printed digit). 100 ns means from 0.9 to 2.0 us: the pump's bias line
(ib_cp 764.68-764.70 mV), its PMOS gate line vbp (722.32-722.33), the oscillator's tail bias nbias
(712.41-712.43), vpreset and the bias core's two lines are flat to 0.02 mV; the dummy node follows
vctrl 0.3 mV below it and the trim's replica node 14.2 mV below it, both steady. Nothing in the deck
settles slowly but the filter: after the gear change vctrl - v_C1 is 0.61 mV at 1.4 us and 0.23 mV at
1.9 us (a time constant of about 0.5 us, R_track C1 = 0.45 us at fast), a current of 80 nA into C1 that
the pump can deliver only about 4 ps off its zero-charge point (the tracking gear's PFD + pump gain
18 nA a ps), falling to 1.7 ps. So the walk is the tracking gear's slow mode draining the gears'
static-point gap: the deck's gap at fast is 8.7 ps (gear_step_ps) against the model's 5.3 ps, and
half of it is still in the slow mode 0.35 us after the gear change. With 54 pF the deck rang: vctrl
rose past its final value (840.70 mV at 1.5 us) and came back 0.34 mV by 1.9 us, the oscillator 5-17 ppm
fast meanwhile, which the model (1.80 dB of tracking peaking there) does not show. What would let the
step come earlier at fast is the gap closed (pending pump-gear-gap), not a filter change.

**Result.** Not taken: C1 stays 68 pF. The slow corner's margin at the step stays thin (+0.87-0.89 ps of
1 ps in CI's runs), the 8 start phases stay out of lock_time (pending lock-time-start-phases), and the
fast corner's tail is a recorded attempt on the deck's length (pending loop-deck-length).

Even at slow alone it would not have shortened the loop deck: the fast corner's tail after the gear
change sets the step at 2.0 us, and the lock time is MIN_DWELL's (the gear at 0.848 us after the
release at every corner).
