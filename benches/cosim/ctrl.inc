* ctrl.inc: the whole logic (dilaro_ctrl, SystemVerilog) with a bench-side register driver, as an ngspice
* subcircuit, run by Icarus Verilog inside ngspice's d_cosim code model, for the transistor loop bench.
* (Proposed replacement of loopctl.inc; loopctl.inc stays until the loop bench switches.)
*
* Use, from a deck run by `python3 -m dilaro.spice` (or under signoff, after `make cosim`):
*     .include header.spice
*     .include cells.spice
*     .include $ROOT/benches/cosim/ctrl.inc
*     .param dilaro_ctrl_band="+band=11"          (required: the band the bench picked, 0..15)
*     .param dilaro_ctrl_sel26="+sel26=1"         (optional, default +sel26=0: N = 25)
*     xlogic vdd vss clk_logic fb_cnt rst_n pd_ok ref_lost b3 b2 b1 b0 acq preset sel26 en_core en_cp
*     + en_bias locked ref_oob div_rst dilaro_ctrl
* The deck's .param lines go after this .include (a later .param of the same name wins). Optional
* parameters and their defaults, set below:
*     dilaro_ctrl_sel26      "+sel26=0"
*     dilaro_ctrl_hold       "+hold_narrow=0"   (1: the narrow-gear fallback, acq = 0 throughout)
*     dilaro_ctrl_gear_time  "+gear_time=-1"    (-1: GEAR_TIME keeps its reset value, 64)
*     dilaro_ctrl_lock_cfg   "+lock_cfg=-1"     (-1: LOCK_CFG keeps its reset value, 0x53)
*     dilaro_ctrl_settle     "+settle=-1"       (-1: SETTLE keeps its reset value, 38)
*     dilaro_ctrl_min_dwell  "+min_dwell=-1"    (-1: MIN_DWELL keeps its reset value)
*     dilaro_ctrl_hold_max   "+hold_max=-1"     (-1: HOLD_MAX keeps its reset value, 16 = 52.4 us of warm
*                                                standby at most; 0: every standby cold)
*     dilaro_ctrl_warm_settle "+warm_settle=-1" (-1: WARM_SETTLE keeps its reset value, 8)
*     dilaro_ctrl_standby_on  "+standby_on_ns=-1"   the standby pin (the Icarus top drives it): 1 from
*     dilaro_ctrl_standby_off "+standby_off_ns=-1"  standby_on_ns to standby_off_ns; -1: tied to 0
*     dilaro_ctrl_standby_ref "+standby_after_gear=0" (1: both times count from the first gear change)
*     dilaro_ctrl_standby_after_locked "+standby_after_locked=0" (1: both times count from the first
*                                                rise of locked; not with standby_after_gear=1)
* A standby that comes while the loop is locked in the tracking gear is warm (the logic's HOLD: en_bias
* stays 1, en_core = en_cp = 0, preset = 0, so the filter floats at its locked voltage) unless
* HOLD_MAX = 0 or it lasts longer than HOLD_MAX x 3.2768 us; any other standby is cold (SLEEP: en_bias
* 0 too, preset 1). The warm wake: en_core at the 4th clk_logic edge after the pin falls, div_rst
* falls 3 edges later, en_cp and the warm loop (tracking gear, no preset) one edge after that.
* dilaro_ctrl_band has no default: a deck that does not set it stops at once with ngspice's
* "Undefined parameter [dilaro_ctrl_band]" (the wanted failure; no band is guessed). A value the
* driver refuses (band outside 0..15, a malformed setting) makes it print "FATAL: ..." at time 0;
* ngspice runs on, the pins frozen (seen: at the reset values); dilaro.spice fails a run on that line
* (both seen on scratch copies of ctrl_test.sp: no band parameter, exit 1 in 1.2 s; +band=16, the
* FATAL line, the run refused after its 850 ns).
*
* What runs: rtl/dilaro_ctrl.sv under the Icarus top benches/cosim/dilaro_ctrl_cosim.sv, whose register
* driver (bench code standing for the host, not the IP) writes CTRL = enable | band_force (| sel26 |
* hold_narrow) at the 3rd clk_logic rising edge after rst_n rises, then BAND_SET = the band, and
* GEAR_TIME / LOCK_CFG / SETTLE / MIN_DWELL / HOLD_MAX / WARM_SETTLE when given. The strings above reach it as vvp plusargs (ivlng passes every
* sim_args entry after the .vvp to vvp). The logic then runs its own start-up with the forced band:
* en_core at the next edge, en_cp and the band 8 edges later (bias wait), preset released and acq up
* 4 edges after that (pump wait), locked and the gear change by the lock and gear rule. With rst_n
* released at time r, the edges are those of clk_logic after r: CTRL is sampled at the 3rd (E),
* en_core at E+1 (div_rst falls with it), band and en_cp at E+9, div_rst's pulse from E+11 to E+12,
* preset falls and acq rises at E+13; with the loop coherent and pd_ok = 1 from the start, locked at
* E+13+SETTLE+1 (E+52 at SETTLE's reset value 38) and acq falls one edge later; with pd_ok = 0
* throughout, acq falls at E+37+GEAR_TIME (GEAR_TIME from the frequency coherence at E+37) and
* locked stays 0. Before E the pins hold the reset values: band 8, preset 1, every enable 0, acq 0,
* div_rst 1. The standby pin of dilaro_ctrl is 0 unless the standby parameters
* above give it times (the loop bench's standby deck, benches/loop.py; see dilaro_ctrl_cosim.sv).
*
* Paths: the loop deck runs in a run folder and only the deck itself has $ROOT replaced, so this file
* names no absolute path. It includes build/cosim/ctrl_paths.spice by a path relative to this file
* (ngspice resolves an .include inside an included file from that file's folder); `make cosim` writes
* it next to the .vvp. It holds
*     .param dilaro_ctrl_vvp="<project root>/build/cosim/dilaro_ctrl.vvp"
*     .include "<PDK_ROOT>/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* Without `make cosim` the .include fails at once (a d_cosim given a .vvp that is not there only warns
* and then hangs; docs/notes: "d_cosim: the path to the .vvp, and a missing one"). Include either this
* file or loopctl.inc in a deck, not both (each includes the kit's cell library once).
*
* Signal path, as on chip: each logic input pin goes through a kit buffer (sky130_fd_sc_hd__buf_1), so
* the TSPC dividers that drive clk_logic and fb_cnt see a real gate load; an adc_bridge turns the
* buffered nets into events; d_cosim runs the logic; a dac_bridge gives the logic's flop outputs, and a
* kit sky130_fd_sc_hd__buf_2 on each output drives the analog pin, so the analog side sees a kit
* cell's drive and edges, not the bridge.
*
* Bridge settings (their defaults are 1 ns, see the known-trap list):
*   adc_bridge in_low = in_high = vdd/2: a single threshold, so no input is ever x (0 -> x -> 1 would
*     be two rising edges in Verilog).
*   adc_bridge rise/fall delay 53 ps; d_cosim delay 103 ps; dac_bridge rise/fall 47 ps: about 50 and
*     100 ps, off the multiples of the loop's time step (docs/notes: "Loop bench: timestep too small at
*     the logic's first output edge").
*   adc_bridge samples at ngspice's time points, so an input edge is late by up to one time step:
*     keep the step small where the logic's sampling matters.
* One d_cosim with Icarus per ngspice run (a second instance stops the run). The ports are one input
* and one output vector, in the order that dilaro_ctrl_cosim.sv documents:
*     in  [clk_logic fb_cnt rst_n pd_ok ref_lost]
*     out [b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias locked ref_oob div_rst]

.include ../../build/cosim/ctrl_paths.spice

.param dilaro_ctrl_sel26="+sel26=0"
.param dilaro_ctrl_hold="+hold_narrow=0"
.param dilaro_ctrl_gear_time="+gear_time=-1"
.param dilaro_ctrl_lock_cfg="+lock_cfg=-1"
.param dilaro_ctrl_settle="+settle=-1"
.param dilaro_ctrl_min_dwell="+min_dwell=-1"
.param dilaro_ctrl_standby_on="+standby_on_ns=-1"
.param dilaro_ctrl_standby_off="+standby_off_ns=-1"
.param dilaro_ctrl_standby_ref="+standby_after_gear=0"
.param dilaro_ctrl_standby_after_locked="+standby_after_locked=0"
.param dilaro_ctrl_hold_max="+hold_max=-1"
.param dilaro_ctrl_warm_settle="+warm_settle=-1"

.subckt dilaro_ctrl vdd vss clk_logic fb_cnt rst_n pd_ok ref_lost b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias locked ref_oob div_rst

* input cells
xin_clk clk_logic vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_1
xin_fb  fb_cnt    vss vss vdd vdd fb_b  sky130_fd_sc_hd__buf_1
xin_rst rst_n     vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1
xin_pd  pd_ok     vss vss vdd vdd pd_b  sky130_fd_sc_hd__buf_1
xin_rl  ref_lost  vss vss vdd vdd rl_b  sky130_fd_sc_hd__buf_1

* analog -> events -> Icarus -> events -> analog
aadc   [clk_b fb_b rst_b pd_b rl_b] [d_clk d_fb d_rst d_pd d_rl] dilaro_ctrl_adc
alogic [d_clk d_fb d_rst d_pd d_rl]
+      [d_b3 d_b2 d_b1 d_b0 d_acq d_preset d_sel26 d_en_core d_en_cp d_en_bias d_locked d_ref_oob d_div_rst]
+      dilaro_ctrl_logic
adac   [d_b3 d_b2 d_b1 d_b0 d_acq d_preset d_sel26 d_en_core d_en_cp d_en_bias d_locked d_ref_oob d_div_rst]
+      [b3_q b2_q b1_q b0_q acq_q preset_q sel26_q en_core_q en_cp_q en_bias_q locked_q ref_oob_q div_rst_q]
+      dilaro_ctrl_dac

* output cells
xout_b3      b3_q      vss vss vdd vdd b3      sky130_fd_sc_hd__buf_2
xout_b2      b2_q      vss vss vdd vdd b2      sky130_fd_sc_hd__buf_2
xout_b1      b1_q      vss vss vdd vdd b1      sky130_fd_sc_hd__buf_2
xout_b0      b0_q      vss vss vdd vdd b0      sky130_fd_sc_hd__buf_2
xout_acq     acq_q     vss vss vdd vdd acq     sky130_fd_sc_hd__buf_2
xout_preset  preset_q  vss vss vdd vdd preset  sky130_fd_sc_hd__buf_2
xout_sel26   sel26_q   vss vss vdd vdd sel26   sky130_fd_sc_hd__buf_2
xout_en_core en_core_q vss vss vdd vdd en_core sky130_fd_sc_hd__buf_2
xout_en_cp   en_cp_q   vss vss vdd vdd en_cp   sky130_fd_sc_hd__buf_2
xout_en_bias en_bias_q vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xout_locked  locked_q  vss vss vdd vdd locked  sky130_fd_sc_hd__buf_2
xout_ref_oob ref_oob_q vss vss vdd vdd ref_oob sky130_fd_sc_hd__buf_2
xout_div_rst div_rst_q vss vss vdd vdd div_rst sky130_fd_sc_hd__buf_2

.model dilaro_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=53p fall_delay=53p
.model dilaro_ctrl_logic d_cosim simulation="ivlng" delay=103p
+ sim_args=[{dilaro_ctrl_vvp} {dilaro_ctrl_band} {dilaro_ctrl_sel26} {dilaro_ctrl_hold}
+           {dilaro_ctrl_gear_time} {dilaro_ctrl_lock_cfg} {dilaro_ctrl_settle} {dilaro_ctrl_min_dwell}
+           {dilaro_ctrl_standby_on}
+           {dilaro_ctrl_standby_off} {dilaro_ctrl_standby_ref} {dilaro_ctrl_standby_after_locked}
+           {dilaro_ctrl_hold_max} {dilaro_ctrl_warm_settle}]
.model dilaro_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=47p t_fall=47p

.ends dilaro_ctrl
