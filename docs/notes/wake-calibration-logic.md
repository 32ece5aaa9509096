# Warm wake: the logic that learns the fine delay line's code

**Seen.** The issue on the wake in phase (items 2 and 7) asks that the first fb edge after a warm wake
lie within +-10 ps of the reference by a code of the fine delay line that the logic learns and then
follows over supply and temperature. The logic had no such code, no calibration standby after the first
lock and no registers for it (signoff/pending: wake-calibration, wake-logic).

**Built (the logic's part).** rtl/dilaro_wcal.sv and its states in rtl/dilaro_seq.sv, the registers in
rtl/dilaro_regs.sv, the ports wsign and wcode[6:0] of rtl/dilaro_ctrl.sv; its twin
dilaro.model.WakeCal, line for line (tests/test_model_wakecal.py).
- The sign: wsign, a flop of the analog top clocked by the PFD's dn rising edge sampling up (1 = the
  reference came first: fb late, the code should go down), through its own two-flop synchroniser.
- The calibration standby, after the first lock of a cold start (the rule's lock in the tracking gear,
  calibration enabled, no valid code): the filter floats as in HOLD (preset 0, en_cp 0, en_bias 1) and a
  successive approximation runs over the 7 bits, MSB first, one trial wake a bit: a park of 2 cycles
  (en_core 0, the trial code set), a wake as WAKE (W cycles, div_rst falling at D one edge before the
  run), a run of 5 cycles with the PFD running and the pump off, and the decision at D + 6 (late clears
  the trial bit). The result is the highest code read early. A trial is 2 + W + 5 cycles (11 at
  WAKE_WAIT's reset, 140.8 ns); the warm loop with the learned code starts 83 cycles (1.06 us) after the
  calibration's start and its lock comes by the warm rule (edge 17: 100 cycles, 1.28 us). The locked pin
  stays low from the rule's first lock to the calibrated warm loop's lock (a pin flop in dilaro_ctrl shows
  the rule's lock but while a calibration is due; the rule itself is unchanged).
- Why D + 6: the first comparison after a release is no sign (the held divider's reference edges left the
  PFD's up flag set, which the first fb edge's dn samples), the second reaches the logic at D + 4 at the
  earliest through the synchroniser; two edges of margin for a tank slow to start and a sign flop
  resolving late near zero error. With the pump off the error stays what the wake left.
- At every later warm wake from HOLD: the sign once, at the warm loop's edge E + 4 (the comparisons of the
  2nd to the 5th fb edge, before the tracking gear has pulled the error in), and the code steps by one;
  past 0 or 127 it saturates and sets the sticky range_end, with which the next warm standby's wake runs a
  whole calibration (which clears it at its end). A cold wake, a restart and a cold standby keep the code
  and cal_valid; enable = 0 clears cal_valid.
- Registers: CAL_CODE (13: the code, bit 7 cal_valid; a write seeds both), CAL_CTRL (14: cal_dis, cal_run,
  range_end write 1 to clear). cal_dis resets to 1 while the top holds neither the sign flop nor the line
  (below): the IP as it stands would otherwise run a calibration against a sign tied low; the benches that
  judge the calibration write 0 (tb_rtl's cal_on, the cocotb cases A-D). In HOLD the new flops stand still (clk_main; the synchroniser on clk_run).

**What the cases showed** (the logic bench's run logicB, tt block runs, the model's plant with a line of
6.8 ps a code and an ideal code of 77.4, the sign from the plant's own fb edges, the first one after a
release read as late):
- calibration_learns_the_code: trials 64 early (-91.2 ps), 96 late (+126.4), 80 late (+17.6), 72 early
  (-36.8), 76 early (-9.6), 78 late (+4.0), 77 early (-2.8): the code 77, the calibrated wake's first fb
  error -2.73 ps, locked at C+100; the next warm wake steps 77 -> 78 (its first error -2.72 ps), so the
  code dithers by one step about the ideal one.
- calibrated_wake_tracks_a_drift (the line's residual 2 steps later between standbys): the first errors of
  the three wakes +10.88, +4.08, -2.72 ps, the codes 77 -> 76 -> 75 -> 76.
- wake_past_hold_max_is_cold_and_keeps_the_code: SLEEP after 256 cycles, the cold wake locks with the code
  77 kept and valid, the next warm wake's first error -2.72 ps.
- code_at_range_end (ideal code 140): every trial early, the code 127 (first error -88.4 ps), the next
  wake's step saturates and sets range_end, the standby after it recalibrates (127 again) and clears it.
- cal_disabled_keeps_the_written_code: CAL_CODE 74 kept through two warm wakes (first error -23.1 ps),
  a run request pending with cal_dis calibrates nothing.
- The unit bench (make rtl-tb, rtl-gl) checks the known answer 77 -> 76 with the trials 64 96 80 72 76 78
  77, the decision reading the sign of the cycle ending at D + 4 alone (the inverse everywhere else), the
  step at E + 4 reading D + 3's, both saturations and the flag, cal_dis, the run request, the resets.
- The planted fault logic_cal_sign_swapped (the successive approximation's sign inverted) fails the case
  calibration_learns_the_code at its first trial (code 64, the plant's error -91.15 ps, the bit cleared)
  and the three other cases that calibrate first: 4 failures of 32 (by-hand run fault3 of the logic bench
  on a patched copy of this tree).

**The flow** (by-hand run flowB of the flow bench): every row met, the same layout as flowA: setup / hold
slack 0.331 / 0.632 ns at slow and 2.969 / 0.158 ns at fast (the worst setup path the HOLD timer's count
into the main clock gate's enable, a half-period path older than the calibration), 0 route violations
(after the antenna repair's second routing pass: docs/notes/flow-route-antenna-pass.md), 1,990 cells at
46 %; the routed netlist's HOLD power at fast 0.3331 mW against 0.336 mW before (the new flops stand
still in HOLD); the logic bench's 32 cases on the routed netlist pass.

**Not built.** The sign flop, the start hold (dilaro_vcohold) and the fine delay line (dilaro_fdel) are not
in the top: wsign has no source there and wcode goes to no block, so CAL_CTRL's cal_dis resets to 1 (a
calibration there would walk the code to 127 on a sign that never comes). The built line has 6 bits (398-470 ps) against the logic's 7. The line only adds delay,
and its block bench finds the first fb edge late at code 0 at every corner (+70 to +885 ps): the
whole-cycle trim that would bring the range around the reference is still to be built; without it the
calibration ends at 0 and the steps saturate there (wake-calibration in signoff/pending).

**Into the tree without the top's pins (second landing).** The first landing (5352adf) gave the top a tie
cell for wsign and the co-simulation wrapper 6 inputs and 20 outputs (wsign's and wcode's pins with their
kit buffers), and the loop decks' netlists changed with them: CI's clean-clone run of it failed
lock_corners at fast (-1.603 ps over the lock window, bound 1) by the decks' numerical scatter
(docs/notes/loop-deck-numerical-scatter.md), not by anything the logic did, and the logic was taken out
again. Now the wrapper (benches/cosim/dilaro_ctrl_cosim.sv) keeps the top's present 5 inputs and 13
outputs, ties wsign to 0 inside itself and leaves wcode open, and its driver no longer writes CAL_CTRL
(the reset value does it). Checked before landing (development runs of 2026-12-22, docs/runs.md): a replay
of the six loop decks' logic inputs (CI's waves of e7f51c4: clk_logic and fb_cnt from the reference's and
fb's edges, pd_ok's crossings, with each deck's plusargs) into the wrapper before and after the change
gives the same output events, at the same picosecond, in every deck; a random stimulus of the two logics
side by side (locks, warm and past-HOLD_MAX standbys, the reference's loss, register writes but CAL_CTRL,
resets) gives no difference at any 200 ps sample; and a 520 ns fast lock deck run with each build of the
wrapper gives the same waves, byte for byte.
