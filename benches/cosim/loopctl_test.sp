Dilaro loopctl co-simulation test: lock detect and gear timer in Icarus under ngspice d_cosim
* Run: make cosim-test (builds the .vvp, then python3 -m dilaro.spice on this deck at tt).
*
* The logic runs with the loop bench's settings (window 8 cycles, tolerance 1, gear_time 24). The
* bench drives clk_logic, fb_cnt, rst_n and hold_narrow with ideal sources, as stimulus of a logic
* block on its own; in the loop deck the TSPC dividers drive clk_logic and fb_cnt.
*
* Phase 1, hold_narrow = 0:
*   0-300 ns     fb_cnt at 78.125 MHz x 1.01 (rst_n released at 20 ns)
*   300-800 ns   exactly 78.125 MHz            -> locked rises, acq falls 24 cycles later
*   800-1000 ns  x 1.25 (10 edges a window)    -> loss of lock: locked falls, acq back to 1
*   1000 ns on   exactly 78.125 MHz            -> relock, acq falls 24 cycles later
* Phase 2, hold_narrow = 1 from 1.78 us, rst_n low 1.80-1.82 us:
*   1.82-2.4 us  exactly 78.125 MHz            -> locked rises, acq stays 0
*   2.4-2.6 us   x 1.25                        -> loss of lock, acq stays 0
*   2.6 us on    exactly 78.125 MHz            -> relock, acq stays 0
* fb_cnt has continuous phase through each step (a divider output changes rate, it does not jump),
* from a phase 0.3 of a cycle away from clk_logic, with edges of about 75 ps.

.include header.spice
.include cells.spice
.include $ROOT/benches/cosim/loopctl.inc

.param tclk=12.8n
.param fclk={1/tclk}

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk_logic 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})

* fb_cnt: phase = fclk x (time spent in each segment x its frequency ratio)
.func seg(a, b) {max(0, min(time, b) - a)}
bphi phi 0 v = {fclk}*(1.01*seg(0, 300n) + 1.0*seg(300n, 800n) + 1.25*seg(800n, 1000n)
+ + 1.0*seg(1000n, 2400n) + 1.25*seg(2400n, 2600n) + 1.0*seg(2600n, 1))
bfb fb_cnt 0 v = {vdd/2}*(1 + tanh(60*sin(2*pi*(v(phi) + 0.3))))

vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd} 1.8u {vdd} 1.80005u 0 1.82u 0 1.82005u {vdd})
vhold hold_narrow 0 pwl(0 0 1.78u 0 1.78005u {vdd})

xlogic vdd vss clk_logic fb_cnt rst_n hold_narrow acq locked dilaro_loopctl

* loads on the outputs: a few gate inputs and wire
cacq acq 0 10f
clocked locked 0 5f

.tran 10p 3u 0 20p

.control
run
let vh = v(vdd)[0] / 2
* phase 1
meas tran acq_at_15ns find v(acq) at=15n
meas tran locked_at_15ns find v(locked) at=15n
meas tran t_locked_1 when v(locked)=$&vh rise=1
meas tran t_acq_fall_1 when v(acq)=$&vh fall=1
meas tran t_unlocked_1 when v(locked)=$&vh fall=1
* (acq starts from the bridge's initial 0 and rises at 0.2 ns, so look from 100 ns on)
meas tran t_acq_rise_1 when v(acq)=$&vh rise=1 td=100n
meas tran t_locked_2 when v(locked)=$&vh rise=2
meas tran t_acq_fall_2 when v(acq)=$&vh fall=2
let dwell_cycles_1 = (t_acq_fall_1 - t_locked_1) / 12.8e-9
let dwell_cycles_2 = (t_acq_fall_2 - t_locked_2) / 12.8e-9
let acq_lag_cycles = (t_acq_rise_1 - t_unlocked_1) / 12.8e-9
* phase 2 (hold_narrow = 1)
meas tran acq_max_hold max v(acq) from=1.79u to=3u
meas tran t_locked_3 when v(locked)=$&vh rise=1 td=1.83u
meas tran t_unlocked_hold when v(locked)=$&vh fall=1 td=1.83u
meas tran t_locked_4 when v(locked)=$&vh rise=2 td=1.83u
echo "dwell_cycles_1 = $&dwell_cycles_1"
echo "dwell_cycles_2 = $&dwell_cycles_2"
echo "acq_lag_cycles = $&acq_lag_cycles"
* expected behaviour, counted: each miss adds one. Known answers: locked rises at the 26th
* clk_logic edge after rst_n rises (2 of reset synchroniser, 8 of the unjudged first window, 16 of
* two judged windows): 345.6 ns in phase 1 and 2150.4 ns in phase 2, each plus the output delay of
* d_cosim, bridge and buffer (under 1 ns). acq rises one cycle after locked falls (lol is a flop).
let misses = 0
if acq_at_15ns < vh
  let misses = misses + 1
end
if locked_at_15ns > vh
  let misses = misses + 1
end
if t_locked_1 < 345.6e-9 | t_locked_1 > 346.6e-9
  let misses = misses + 1
end
if abs(dwell_cycles_1 - 24) > 0.05
  let misses = misses + 1
end
if t_unlocked_1 < 800e-9 | t_unlocked_1 > 1000e-9
  let misses = misses + 1
end
if abs(acq_lag_cycles - 1) > 0.05
  let misses = misses + 1
end
if t_locked_2 < 1000e-9
  let misses = misses + 1
end
if abs(dwell_cycles_2 - 24) > 0.05
  let misses = misses + 1
end
if acq_max_hold > 0.1
  let misses = misses + 1
end
if t_locked_3 < 2150.4e-9 | t_locked_3 > 2151.4e-9
  let misses = misses + 1
end
if t_unlocked_hold < 2.4e-6 | t_unlocked_hold > 2.6e-6 | t_locked_4 < 2.6e-6
  let misses = misses + 1
end
echo "loopctl_test_misses = $&misses"
.endc
.end
