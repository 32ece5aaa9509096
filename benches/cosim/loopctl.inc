* loopctl.inc: the lock detect and gear timer (dilaro_loopctl, SystemVerilog) as an ngspice
* subcircuit, run by Icarus Verilog inside ngspice's d_cosim code model, for the transistor loop bench.
*
* Use, from a deck run by `python3 -m dilaro.spice` (or under signoff, after `make cosim`):
*     .include header.spice
*     .include cells.spice
*     .include $ROOT/benches/cosim/loopctl.inc
*     xlogic vdd vss clk_logic fb_cnt rst_n hold_narrow acq locked dilaro_loopctl
*
* Paths: the loop deck runs in a run folder, and only the deck itself has $ROOT replaced. This file
* therefore names no absolute path. It includes build/cosim/loopctl_paths.spice by a path relative to
* this file (ngspice resolves an .include inside an included file from that file's folder, not from
* the run folder); `make cosim` writes that file next to the .vvp it builds. It holds
*     .param dilaro_loopctl_vvp="<project root>/build/cosim/dilaro_loopctl.vvp"
*     .include "<PDK_ROOT>/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* and the d_cosim model below takes its sim_args from that string parameter. A deck that wants an
* other build of the logic can define .param dilaro_loopctl_vvp itself after this .include.
* Without `make cosim` the .include fails at once, which is the wanted failure: a d_cosim given a
* .vvp that is not there only warns ("Unable to open input file", input counts 4/0) and then hangs.
*
* The loop bench's register settings are tied in the Icarus top (benches/cosim/dilaro_loopctl_cosim.sv):
*     LOCK_CFG  = 0x13: window k = 3 (8 clk_logic cycles, 102.4 ns), count tolerance 1
*     GEAR_TIME = 24:   acquisition dwell of 24 clk_logic cycles (307.2 ns) after lock detect
* hold_narrow is a pin here (a register bit on chip): tie it to vss for the adaptive gear, to vdd for
* the narrow-gear fallback.
*
* Signal path, as on chip: each logic input pin goes through a kit buffer (sky130_fd_sc_hd__buf_1),
* so the TSPC dividers that drive clk_logic and fb_cnt see a real gate load; an adc_bridge turns the
* buffered nets into events; d_cosim runs the logic; a dac_bridge gives the logic's flop outputs,
* and a kit sky130_fd_sc_hd__buf_2 on each output drives the analog pin (acq goes to the pump's and
* the filter's gear switches), so the analog side sees a kit cell's drive and edges, not the bridge.
*
* Bridge settings (their defaults are 1 ns, see the known-trap list):
*   adc_bridge in_low = in_high = vdd/2: a single threshold, so no input is ever x. Between two
*     different thresholds adc_bridge gives x, and 0 -> x -> 1 is two rising edges in Verilog: a slow
*     clock edge then clocks the logic twice (seen: the dwell came out as 12 cycles for 24).
*   adc_bridge rise/fall delay 50 ps; d_cosim output delay 100 ps; dac_bridge rise/fall 50 ps.
*   adc_bridge samples at ngspice's time points, so an input edge is late by up to one time step:
*     keep the step small where the logic's sampling matters.
* One d_cosim with Icarus per ngspice run: a second instance stops the run ("This VVP simulation has
* already run and can not be reused"). The ports are one input and one output vector, in the order
* that dilaro_loopctl_cosim.sv documents.

.include ../../build/cosim/loopctl_paths.spice

.subckt dilaro_loopctl vdd vss clk_logic fb_cnt rst_n hold_narrow acq locked

* input cells
xin_clk  clk_logic   vss vss vdd vdd clk_b  sky130_fd_sc_hd__buf_1
xin_fb   fb_cnt      vss vss vdd vdd fb_b   sky130_fd_sc_hd__buf_1
xin_rst  rst_n       vss vss vdd vdd rst_b  sky130_fd_sc_hd__buf_1
xin_hold hold_narrow vss vss vdd vdd hold_b sky130_fd_sc_hd__buf_1

* analog -> events -> Icarus -> events -> analog
aadc   [clk_b fb_b rst_b hold_b] [d_clk d_fb d_rst d_hold] dilaro_loopctl_adc
alogic [d_clk d_fb d_rst d_hold] [d_acq d_locked] dilaro_loopctl_logic
adac   [d_acq d_locked] [acq_q locked_q] dilaro_loopctl_dac

* output cells
xout_acq    acq_q    vss vss vdd vdd acq    sky130_fd_sc_hd__buf_2
xout_locked locked_q vss vss vdd vdd locked sky130_fd_sc_hd__buf_2

.model dilaro_loopctl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=53p fall_delay=53p
.model dilaro_loopctl_logic d_cosim simulation="ivlng" sim_args=[{dilaro_loopctl_vvp}] delay=103p
.model dilaro_loopctl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=47p t_fall=47p

.ends dilaro_loopctl
