# Logic: the acquisition time-out never fired for a loop that kept slipping, and restarted forever

Seen (issue 19, its logic repairs): a band forced with pd_ok = 0 and fb 1.002-1.06 times off ran 4000
cycles with no restart and STATUS2[2] never set; only loops never coherent (1.10 and 1.25 times off) timed
out. A loop that did time out was restarted at every time-out, without end. A restart written on the
cold wake's own edge (SLEEP -> BIAS) was lost: the wake took N = 26's kept band at N = 25. A loop locked
in all but the detector's window was restarted from the search although its frequency was right, and a
lock once set fell only with a slip.

Cause: the time-out's count (dilaro_lock's to_cnt) was cleared by every loss of lock, and a loss needs
only the frequency coherence, which a slipping loop regains between its slips (two good windows of 8);
the same count served the shortest dwell, whose "from the loss" wanted the clear. The sequencer's OFF and
SLEEP state took the wake without looking at restart. Nothing counted the time-out's restarts, and the
time-out did not ask whether the loop was coherent.

Fix (rtl/dilaro_lock.sv, dilaro_seq.sv, dilaro_regs.sv, and the twin dilaro.model.GearLogic): the
time-out's count is cleared by lock and outside the loop only; the dwell has a count of its own (dw_cnt,
cleared by the loss). The time-out of a coherent loop (no loss since the interval's midpoint) sets
STATUS2[4] and restarts nothing; any other restarts, RETRY times in a row (reset 3), then parks in the
state FAIL (STATUS2[5]). A restart at the OFF/SLEEP -> BIAS edge forgets the band. locked falls at the
32nd edge in a row without pd_ok. Checks (make rtl-tb, 198 passed): the time-out at P+1025 for 1.002,
1.02 and 1.06 times off; the RETRY count and FAIL; STATUS2[4] at P+65 for a coherent loop; the restart at
the cold wake's edge; the unit bench on a copy of the logic with any one of these repairs undone fails
its case (1 to 6 failures of 198). The logic bench's cases slipping_loop_times_out_and_parks,
restart_at_the_cold_wake, acquisition_timeout and locked_falls_when_the_phase_leaves_the_window run the
same on the loop model.
