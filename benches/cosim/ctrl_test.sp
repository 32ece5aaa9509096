Dilaro ctrl co-simulation test: the whole logic (dilaro_ctrl) in Icarus under ngspice d_cosim
* Run: make cosim-ctrl-test (builds the .vvp, then python3 -m dilaro.spice on this deck at tt).
*
* The bench drives clk_logic, fb_cnt and rst_n with ideal sources, as stimulus of a logic block on
* its own (in the loop deck the TSPC dividers drive clk_logic and fb_cnt):
*   clk_logic  78.125 MHz (12.8 ns), rising at 0, 12.8 ns, ...
*   fb_cnt     78.125 MHz, a quarter period (3.2 ns) after clk_logic: the phase of a locked loop,
*              half a reference period from clk_logic's rising edges, so d = 1 in every cycle
*   rst_n      released at 5 ns
*   pd_ok      the lock detector's level: 0 (the phase outside its window) until 592 ns, 1 from then
*              (3.2 ns after clk_logic's edge at 588.8 ns, where the detector changes it)
* and passes the loop bench's register settings as the transistor loop bench does, through ctrl.inc's
* string parameters: band 11 (band_force), sel26 = 1, GEAR_TIME = 20, LOCK_CFG and SETTLE left at
* their reset values (0x53: windows of 8, the acquisition time-out 1024 cycles; SETTLE 38).
*
* Known answers (clk_logic edge numbers after rst_n rises: 12.8 ns is the 1st): the register driver's
* CTRL write is sampled at the 3rd edge, E = 38.4 ns; then
*   sel26 rises at E (CTRL's flop)                         38.4 ns
*   en_core and en_bias rise, div_rst falls at E+1         51.2 ns
*   en_cp rises and the band pins go 8 -> 11 at E+9        153.6 ns
*   div_rst's pulse from E+11 to E+12                      179.2 to 192.0 ns
*   preset falls and acq rises at E+13                     204.8 ns
*   coherent (frequency) at E+13+24 (3 windows of 8)       512.0 ns
*   acq falls at E+37+20 (GEAR_TIME, the longest dwell:
*   the phase is not yet settled, locked stays 0)          768.0 ns
*   locked rises at E+84: pd_ok sampled at edge 47, through
*   the synchroniser at 48, SETTLE = 38 in a row from 49
*   to 86, locked at the next edge (87); acq stays 0       1113.6 ns
* each plus the output path's delay (adc_bridge 53 ps on clk_logic, d_cosim 103 ps, dac_bridge 47 ps,
* the kit buffer): an event counts as right within 1 ns after its edge. Before E the pins hold the
* reset values (band 8, preset 1, enables 0, en_bias 0, acq 0, locked 0, div_rst 1); ref_oob stays 0
* throughout, en_bias 1 from E+1 on.

.include header.spice
.include cells.spice
.include $ROOT/benches/cosim/ctrl.inc
.param dilaro_ctrl_band="+band=11"
.param dilaro_ctrl_sel26="+sel26=1"
.param dilaro_ctrl_gear_time="+gear_time=20"

.param tclk=12.8n

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk_logic 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vfb fb_cnt 0 pulse(0 {vdd} {tclk/4} 50p 50p {tclk/2-50p} {tclk})
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
vpd pd_ok 0 pwl(0 0 592n 0 592.05n {vdd})
* the reference monitor's level: 0 (the reference runs) throughout
vrl ref_lost 0 0

xlogic vdd vss clk_logic fb_cnt rst_n pd_ok ref_lost b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias locked ref_oob
+ div_rst dilaro_ctrl

* loads on the outputs: a few gate inputs and wire
cb3 b3 0 20f
cb2 b2 0 20f
cb1 b1 0 20f
cb0 b0 0 20f
cacq acq 0 10f
cpre preset 0 10f
cs26 sel26 0 5f
cenc en_core 0 10f
cenp en_cp 0 10f
cenb en_bias 0 10f
clk locked 0 5f
coob ref_oob 0 5f
cdrst div_rst 0 10f

.tran 10p 1170n 0 20p

.control
run
let vh = v(vdd)[0] / 2
* reset values, before the CTRL write is sampled
meas tran b3_30 find v(b3) at=30n
meas tran b2_30 find v(b2) at=30n
meas tran b1_30 find v(b1) at=30n
meas tran b0_30 find v(b0) at=30n
meas tran preset_30 find v(preset) at=30n
meas tran en_core_30 find v(en_core) at=30n
meas tran en_cp_30 find v(en_cp) at=30n
meas tran acq_30 find v(acq) at=30n
meas tran locked_30 find v(locked) at=30n
meas tran div_rst_30 find v(div_rst) at=30n
meas tran en_bias_30 find v(en_bias) at=30n
* the start-up, in order
meas tran t_sel26 when v(sel26)=$&vh rise=1 td=1n
meas tran t_en_core when v(en_core)=$&vh rise=1 td=1n
meas tran t_en_bias when v(en_bias)=$&vh rise=1 td=1n
meas tran en_bias_min min v(en_bias) from=60n to=1170n
meas tran t_en_cp when v(en_cp)=$&vh rise=1 td=1n
meas tran t_b1 when v(b1)=$&vh rise=1 td=1n
meas tran t_b0 when v(b0)=$&vh rise=1 td=1n
meas tran t_preset when v(preset)=$&vh fall=1 td=1n
meas tran t_acq_rise when v(acq)=$&vh rise=1 td=1n
meas tran t_locked when v(locked)=$&vh rise=1 td=1n
meas tran t_acq_fall when v(acq)=$&vh fall=1 td=1n
meas tran t_drst_fall1 when v(div_rst)=$&vh fall=1 td=1n
meas tran t_drst_rise when v(div_rst)=$&vh rise=1 td=1n
meas tran t_drst_fall2 when v(div_rst)=$&vh fall=2 td=1n
meas tran drst_max_run max v(div_rst) from=200n to=1170n
meas tran drst_max_wait max v(div_rst) from=60n to=175n
meas tran b3_end find v(b3) at=1160n
meas tran b2_end find v(b2) at=1160n
meas tran b1_end find v(b1) at=1160n
meas tran b0_end find v(b0) at=1160n
meas tran oob_max max v(ref_oob) from=1n to=1170n
meas tran en_core_min min v(en_core) from=60n to=1170n
meas tran en_cp_min min v(en_cp) from=160n to=1170n
meas tran locked_max_wait max v(locked) from=30n to=1109n
meas tran locked_min min v(locked) from=1119n to=1170n
meas tran acq_max_end max v(acq) from=775n to=1170n
* each miss adds one
let misses = 0
if b3_30 < vh | b2_30 > vh | b1_30 > vh | b0_30 > vh
  let misses = misses + 1
end
if preset_30 < vh | en_core_30 > vh | en_cp_30 > vh | acq_30 > vh | locked_30 > vh | div_rst_30 < vh
  let misses = misses + 1
end
if t_drst_fall1 < 51.2e-9 | t_drst_fall1 > 52.2e-9 | t_drst_rise < 179.2e-9 | t_drst_rise > 180.2e-9
  let misses = misses + 1
end
if t_drst_fall2 < 192e-9 | t_drst_fall2 > 193e-9 | drst_max_run > vh | drst_max_wait > vh
  let misses = misses + 1
end
if t_sel26 < 38.4e-9 | t_sel26 > 39.4e-9
  let misses = misses + 1
end
if t_en_core < 51.2e-9 | t_en_core > 52.2e-9
  let misses = misses + 1
end
if en_bias_30 > vh | t_en_bias < 51.2e-9 | t_en_bias > 52.2e-9 | en_bias_min < vh
  let misses = misses + 1
end
if t_en_cp < 153.6e-9 | t_en_cp > 154.6e-9
  let misses = misses + 1
end
if t_b1 < 153.6e-9 | t_b1 > 154.6e-9 | t_b0 < 153.6e-9 | t_b0 > 154.6e-9
  let misses = misses + 1
end
if t_preset < 204.8e-9 | t_preset > 205.8e-9
  let misses = misses + 1
end
if t_acq_rise < 204.8e-9 | t_acq_rise > 205.8e-9
  let misses = misses + 1
end
if t_locked < 1113.6e-9 | t_locked > 1114.6e-9 | locked_max_wait > vh
  let misses = misses + 1
end
if t_acq_fall < 768e-9 | t_acq_fall > 769e-9
  let misses = misses + 1
end
if b3_end < vh | b2_end > vh | b1_end < vh | b0_end < vh
  let misses = misses + 1
end
if oob_max > vh
  let misses = misses + 1
end
if en_core_min < vh | en_cp_min < vh | locked_min < vh | acq_max_end > vh
  let misses = misses + 1
end
echo "ctrl_test_misses = $&misses"
.endc
.end
