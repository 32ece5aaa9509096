# The model bench's CPU: the wake, the lock detector's window and the ISF made cheaper

**Seen.** The model bench (benches/model.py) took 40-45 minutes of CPU a corner on a quiet machine. At
tt (run build/runs/mdl-before-tt, on a loaded machine: load 9-12 on 8 cores) it took 4481 s of CPU
(user 4451 + sys 30, the whole process tree, /usr/bin/time -v). Its runs, by wall time (each ngspice
run single-threaded, one at a time, so wall time is about CPU time): the warm standby's two wake runs
(standby_wake.sp, the whole analog top for 300 ns) 987 + 1113 s; the lock detector's 2.5 ps sweep
(lockdet_window.sp, 129 reference cycles) 512 s; the ISF at both N (vco_isf.sp, four transients of
three oscillator copies each: the second N's own runs were made because its estimate with the first
N's oscillator was not below the first's) 539 + 581 s; the two mdl_pfd runs 211 s; the oscillator's
tables 147 s; cp_power 139 s; the rest under 100 s each.

**Cause.** The wake ran the whole analog top (the extracted pump's 581 capacitors, the divider, the
PFD and the lock detector) for 300 ns at 8 ps to get four figures, three of which (the filter's moves
and the entry's step) only the oscillator and the filter make, and one (the residual phase) that only
the tank's phase at the release and the divider's latency make. The window sweep held 57 offsets two
cycles each where two edges are sought. Each ISF transient carried a third oscillator copy (2q) for a
check that one deck's kicks make.

**Fix.**
- The wake from two block runs at each N (dilaro.blocks.measure_wake): benches/blocks/standby_start.sp,
  the oscillator's own start and stop on the wake's timing with its coil, the tuning bench's loads, the
  top's wiring and the filter floating from the held voltage (the filter's moves at the release, the
  entry's step, and the tank's phase and swing at the releasing reference edge); and
  benches/blocks/wake_release.sp, the divider's chain (retimer, prescaler, converter, counters) in the
  standby's hold, released on a reference edge with an ideal sine of that phase (corrected for the held
  voltage's frequency error, as before) and swing at N fref: fb - ref at the next reference edge. The
  whole top's deck stays for a run by hand (dilaro.blocks.measure_wake_top).
- The window by bisection (dilaro.blocks.lockdet_bisect): a first run on a 20 ps grid (0, +-20.13 ..
  +-80.13, +-150.13 ps) with the two-cycle history's pattern, then three short runs of one midpoint a
  side, down to the sweep's own 2.5 ps grid: the same edges (the midpoints of the grid's last point
  inside and first outside) from 55 cycles in four runs instead of 129 in one. The edges come from the
  union of the runs' points (one window about 0), every run's cycles are checked against the history.
- The ISF's 2q copy in one deck of the first N's four (isf0) only; the other N's runs, when made,
  carry none (the same oscillator and kick fraction in the next band).
- benches/model.py's worst_time: a nan (a start that never locked) is never hidden (max() with a nan
  depends on the order); lock_time_us goes through it too.

**Measured** (tt, model; the blocks schematic but for the pump's extraction; one ngspice at a time, on a
machine loaded by other jobs: load 9-12 on 8 cores through both runs). Before: build/runs/mdl-before-tt,
4481 s of CPU (user + sys of the whole tree), 75 min wall. After: build/runs/mdl-after-tt, 2424 s, 41 min
wall: **54 % of before, not the 40 % sought**. By run (wall, about CPU), before -> after: the wake 2100 s
(two top runs) -> 318 s (start runs 49 + 51, release runs 115 + 103); the window 512 s -> 258 s (170 +
28 + 31 + 29, edges -43.88 / +43.88 ps both times); the ISF 1152 s -> 994 s (copy 3 was nearly free in
decks 1-3, 114 / 105 / 92 s with it before and 114 / 96 / 98 s without it, while deck 0 takes 228 s with
it and 110 s without). The decks left alone ran 5-27 % slower in the after-run (mdl_pfd 211 -> 267 s,
the tables 147 -> 172 s): the machine was busier then.

| figure | before | after |
|---|---|---|
| fmin_ghz (judged) | 3.6233 | 3.6233 |
| fmax_ghz (judged) | 4.3586 | 4.3586 |
| band_overlap_min_pct (judged) | 353.2 | 353.2 |
| track_bw_mhz (judged) | 1.913 | 1.913 |
| track_peaking_db (judged) | 1.095 | 1.095 |
| acq_peaking_db (judged) | 1.173 | 1.173 |
| acq_bw_mhz (judged) | 7.513 | 7.513 |
| lock_time_us (judged) | 0.8608 | 0.8608 |
| jitter_rms_ps (judged) | 0.3685 | 0.3685 |
| fallback_lock_time_us (judged) | 2.598 | 2.598 |
| relock_time_us (judged) | not printed | 0.9632 |
| wake_error_n25_ps | 46.23 | 153.0 |
| wake_f_error_n25_ppm | -2629.0 | -1935.0 |
| wake_dv_c1_n25_mv | 0.0879 | 0.084 |
| wake_dv_vctrl_n25_mv | 1.306 | 2.01 |
| wake_dv_vc3_n25_mv | 1.408 | 1.959 |
| entry_dv_n25_mv | -0.7445 | -0.7119 |
| wake_error_n26_ps | -273.6 | -141.2 |
| wake_f_error_n26_ppm | -2794.0 | -2853.0 |
| wake_dv_c1_n26_mv | 0.1029 | 0.112 |
| wake_dv_vctrl_n26_mv | 1.068 | 1.222 |
| wake_dv_vc3_n26_mv | 0.7852 | 0.8561 |
| entry_dv_n26_mv | -0.71 | -0.6904 |
| relock_warm_n25_us | 0.256 | 0.8992 |
| relock_warm_release_to_relock_n25_us | 0.176 | 0.8192 |
| relock_warm_locked_minus_settled_n25_us | 0.0032 | -0.5408 |
| relock_warm_wake_to_release_us | 0.08 | 0.08 |
| relock_warm_residual_n25_ps | 46.23 | 153.0 |
| relock_warm_residual_n26_ps | -273.6 | -141.2 |
| relock_warm_residual_worst_us | 0.848 | 0.848 |
| jitter_n25_osc_of_n26_ps | 0.3764 | 0.3764 |
| jitter_n25_ps | 0.3312 | 0.3313 |
| jitter_n26_ps | 0.3685 | 0.3685 |
| lockdet_early_ps | not printed | -43.88 |
| lockdet_late_ps | not printed | 43.88 |
| wake_phase_n25_deg | not printed | 135.9 |
| wake_swing_n25_v | not printed | 1.155 |
| wake_phase_n26_deg | not printed | 168.1 |
| wake_swing_n26_v | not printed | 1.214 |
| relock_warm_n26_us | not printed | 0.9632 |
| relock_warm_release_to_relock_n26_us | not printed | 0.8832 |
| relock_warm_locked_minus_settled_n26_us | not printed | -0.6176 |
| kick_linearity_n26 | not printed | 1.997 |

Every judged figure is the same but relock_time_us: the residual phase at the release moved (tt,
+46 -> +153 ps at N = 25, -274 -> -141 ps at N = 26), so the warm relock is now 0.899 / 0.963 us where
it was 0.256 us / no relock (the figure was not printed before): relock_warm (0.3 us, pending) and
relock_standby (0.6 us) judge it, and neither was met before. The filter's moves agree within 0.7 mV
(vctrl; C1 within 0.01 mV) and the entry's step within 0.03 mV. The residual is not a stable figure of
either method: the tank's start phase is a sensitive function of the held voltage, and a try of the new
pair with the held voltage 0.04 mV higher (0.84460 against 0.84456 V, run build/runs/m19-try-wake-tt)
gave +27 ps at N = 25 (and a tank frequency 170 ppm apart). The first ISF deck's doubled run time with
copy 3 was seen, not explained; no run tried copy 3 in deck 1 instead (LINEARITY_DECK = 1).

**Still missing for the 40 %.** About 630 s more. Measured parts that are left: the ISF's second N
(about 550 s; made because its estimate with the first N's oscillator, 0.3764 ps, is not below the
first's 0.3685 ps), copy 3 in deck 0 (about 120 s, which deck 1 would not cost if it behaves as its
runs before did), the release runs (about 110 s each: the chain released 45.8 ns into the run), the
window's first run (170 s, 37 cycles), mdl_pfd (2 x 110-130 s), cp_power (135 s).

**Fourth session (2026-12-21, evening).** Two more cuts, run at tt by hand (build/runs/mdl-cut2-tt,
`python3 benches/model.py --corner tt`, on a machine at load 8-10 beside CI's run of 5da6b06):
- The other N's jitter estimate takes the first N's oscillator spectrum referred to its own carrier (S_phi
  x (N / N_first)^2: an LC oscillator's phase noise at one offset goes as its carrier squared). Unreferred,
  N = 26's spectrum overstated N = 25's jitter by about 4 % (0.3764 ps), which made N = 25's own ISF and
  noise runs follow (about 200 s at CI's pace); referred, 0.365 ps, below N = 26's 0.3685, and they are
  not made at tt. At slow and fast the first N is 25, and the estimate of N = 26 now rises by about 4 %
  (it was understated): where it is not below N = 25's total, N = 26's own runs are made.
- The wake's release runs hold the divider for two reference periods before the release, not six (60.5 ns
  of run became 34.9 ns; 35 -> 20.5 s of CPU each at tt; fb1 - next_ref +153.01 / -140.41 against +153.00
  / -141.20 ps, runs build/runs/rel2-tt).
The whole bench at tt: 730 s of CPU (716 user + 14 system) in 12.8 minutes. Every judged figure equal to
CI's run of cfb79dc but relock_time_us (pending), 0.9568 against 0.9632 us (the release's -140.4 against
-141.2 ps at N = 26); jitter_n25_ps and l_vco_1mhz_n25_dbc_hz are no longer printed (N = 25 had no own
runs). The ratio the issue asks for (at most 40 % of the model bench's CPU before its cuts) is read from
CI's runs of 5da6b06 and of this tree on the same machine (docs/runs.md).

**Fifth session (2026-12-21, night).** Two more cuts:
- The ISF's four kick trains run in one transient, each on its own copy of the oscillator beside the one
  unkicked copy and the 2q copy (benches/blocks/vco_isf.sp: six copies in one deck where four decks held
  nine: copy 1 in each, copy 3 in one). The kicks are the same instants as before (train d dtr = T / 32 x d
  after train 0). Runs at tt, band 5 at 0.872494 V (N = 26's lock point in CI's run of commit 847ad1f),
  `python3 -m dilaro.isf --f-target 4.0625e9 --parallel 1`, side by side on one machine at load 8
  (build/runs/isf1/tt and tt-old, the latter on a worktree of commit 7c395b4): the ISF and noise runs
  took 108.9 s (101 s user) against 135.2 s (133 s user), 24 % less. The ISF and the phase noise agree:
  Gamma_rms 0.4110 against 0.4102, L(1 MHz) -105.96 against -105.97 dBc/Hz, the kicks' linearity 1.9994
  against 1.9970. The cost did not fall by the 6 / 9 of the copies' count: the one deck's matrix holds
  six copies and its time grid every train's kick edges.
- Power by block (cp_power.sp) runs at the fast corner only, where the specification binds power and the
  datasheet reads it; at tt and slow the bench prints a note that it was not run (40 s at tt in CI's run
  of commit 847ad1f, 76 s at CI's pace on the slower machine of the same day).
