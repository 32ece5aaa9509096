# Lock detect: sampling fb_cnt with clk_logic sees only the beat

**Seen.** A first plan for dilaro_lock passed fb_cnt through two clk_logic flops and counted the
rising edges of the synchronised copy over the window. A scratch Icarus bench (ideal 78.125 MHz
clk_logic, fb_cnt at 78.125 MHz and at 78.125 MHz x 1.01; not kept in the project) counted 0 edges in
every 8-cycle window at the exact rate, and 0 or 1 at +1 %, where 8 were due.

**Cause.** At lock fb_cnt runs at the rate of clk_logic itself. A signal sampled at its own
frequency aliases to the difference frequency: each sample lands at nearly the same phase of fb_cnt,
so the synchronised copy only changes at the beat (781 kHz at 1 %). Sampling counts edges correctly
only while the sampled signal is well under half the sampling rate.

**Fix.** fb_cnt is counted in its own domain: a 4-bit Gray counter clocked by fb_cnt, carried into
clk_logic by two flops a bit. One bit changes a count, so every sample is a true count (the one
before or after the edge nearest the sampling instant), and the increase each clk_logic cycle,
modulo 16, is summed over the window. The window count is then exact to one edge at each end, which
the tolerance covers. benches/cosim/tb_loopctl.sv (make cosim-tb) checks exact, +1 %, +2 % (window
64, tolerance 2), +5 %, x 1.25, x 0.8 and a stopped fb_cnt.

**Also seen.** The first window after reset counted 6 of 8: the counter leaves reset with the rest,
and its first counts reach the window two or three cycles late. That window is now not judged, so
locked rises at the 26th clk_logic edge after reset (2 synchroniser + 8 + two windows of 8).

**Now.** dilaro_ctrl keeps this crossing in one module, rtl/dilaro_fbcount.sv, shared by the band
search and the lock detect (d per clk_logic cycle from a flop, three cycles of latency). `make rtl-tb`
checks it alone: d = 1 in every cycle at the locked phase, 80 +- 1 edges in 64 cycles at 1.25 x, the
right count but no d = 1 when the edges sit 150 ps either side of the sampling edges, and no edge from
a stopped fb_cnt. The first-cut lock detect above is kept only for the old loop bench
(benches/cosim/legacy/).
