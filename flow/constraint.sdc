# flow/constraint.sdc: timing constraints of the logic dilaro_ctrl (rtl/dilaro_ctrl.sv), read by the
# stock flow (flow/config.mk), again by flow/post_cts.tcl once the clock tree is built, and by the
# flow bench's own reading of the routed layout (flow/report_corner.tcl). Units: ns, pF (the kit's
# sky130_fd_sc_hd Liberty). Names are ports and leaf pins of the flattened netlist.
#
# Port budgets count from the mean clock arrival at the registers (at_mean_arrival: '-clock CLK'
# before the tree, '-clock CLK -reference_pin PIN' after it, right at every corner).
source /opt/signoff/sdc.tcl

# The pins an exception names, with the count the netlist must hold: a pattern that matches another
# count (a renamed or merged flop) stops the reading here rather than leaving an exception empty or
# wider than its scheme.
proc dilaro_pins {pattern count} {
  set pins [get_pins $pattern]
  if {[llength $pins] != $count} {
    error "constraint.sdc: $pattern matches [llength $pins] pins, not $count"
  }
  return $pins
}

# ---- clocks ----
# clk_logic: the 156.25 MHz reference divided by two (a TSPC divide-by-two of the analog top, on the
# reference's falling edges), 78.125 MHz.
create_clock -name clk_logic -period 12.8 [get_ports clk_logic]

# fb_cnt: the divided feedback divided by two, asynchronous to clk_logic (the same rate at lock, with
# no fixed phase to it; during the band search any rate the oscillator gives). Its fastest rate is
# the oscillator's highest frequency over every band and corner, 4.368 GHz (the model bench's tuning
# curves at the fast corner, top band, top of the control range), divided by 25 (the smaller
# modulus) and by 2: 87.4 MHz, 11.45 ns. 9.5 ns (105 MHz) leaves 17 % on that period for an
# oscillator that runs faster than its simulated tuning curves (the oscillator is simulated from its
# schematic, and the fast corner's 1.89 V and -40 C are not the end of every part's spread).
create_clock -name fb_cnt -period 9.5 [get_ports fb_cnt]

# Clock uncertainty: 0.05 ns for hold, 0.2 ns for setup (the dividers' edge jitter and the
# reference's, with room).
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -setup 0.2 [all_clocks]

# ---- ports: drive and load ----
# Every input is driven by a cell of drive 2 (clk_logic and fb_cnt by the TSPC dividers' output
# inverters, n 1 / p 2 um, the size of a kit x2 cell; the register pins, standby and pd_ok by the
# host's and the top's kit buffers; wsign by the warm wake's sign flop, a kit flop of the analog top).
set clock_ports [get_ports {clk_logic fb_cnt}]
set data_inputs [get_ports {rst_n standby pd_ok ref_lost wsign reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
# reg_rdata goes to the host (10 fF of route and an input pin); the analog controls (band code,
# gear, preset, modulus, enables, the divider's reset, the warm wake's delay-line code) each drive a
# level of kit buffers in the analog top and its route, 20 fF at most.
set host_outputs [get_ports {reg_rdata[*]}]
set analog_outputs [get_ports {band[*] acq preset sel26 en_core en_cp en_bias locked ref_oob div_rst wcode[*]}]
set_load 0.010 $host_outputs
set_load 0.020 $analog_outputs

# ---- ports: budgets ----
# The register pins (reg_we, reg_addr, reg_wdata) come from a host clocked by clk_logic: it launches
# them at a rising edge and they reach the pins within 20 % of the period (2.56 ns) and at once at
# the earliest. reg_rdata, the combinational read of the addressed register, goes back to the host,
# which samples it at the next rising edge and needs it 20 % of the period ahead.
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set logic_edge [at_mean_arrival clk_logic]
set_input_delay {*}$logic_edge -max 2.56 $host_inputs
set_input_delay {*}$logic_edge -min 0.0 $host_inputs
set_output_delay {*}$logic_edge -max 2.56 $host_outputs
set_output_delay {*}$logic_edge -min 0.0 $host_outputs
# The analog controls leave flops on clk_logic (dilaro_ctrl's header) and act in the analog blocks
# with no clock: they are held to settle within 80 % of a cycle (an output budget of 20 %, 2.56 ns)
# so that each code is whole well before the next edge can change it, and keep a hold check at 0.
set_output_delay {*}$logic_edge -max 2.56 $analog_outputs
set_output_delay {*}$logic_edge -min 0.0 $analog_outputs

# ---- asynchronous inputs and the crossing ----
# rst_n, standby, pd_ok, ref_lost and wsign are asynchronous to both clocks (pd_ok, the lock detector's level, is held
# steady at clk_logic's rising edges by the analog top, but its delay to the logic is no timed path).
# An input delay of 0 on clk_logic only gives the pins a launching clock for the bounds below: every
# path from them is under one of those exceptions.
set async_inputs [get_ports {rst_n standby pd_ok ref_lost wsign}]
set_input_delay {*}$logic_edge 0.0 $async_inputs
#
# Each is bounded by its scheme: a maximum delay with the clock latencies left out, and no hold
# check (a hold check means nothing where the capturing clock has no phase to the data). There is
# no false path or clock group between clk_logic and fb_cnt as a whole.
#
# The Gray crossing (dilaro_fbcount): the four Gray bits leave fb_cnt's flops (fb_gray, no logic
# after them) into the first synchroniser flop of clk_logic's domain (gray_s1). A sample is the
# count before or after an edge, never a mix, while the bits' delays differ by less than one fb_cnt
# period; 4.75 ns (half of fb_cnt's 9.5 ns) bounds each bit's delay and so their spread, with room
# for the capturing flop's setup window.
set gray_from [dilaro_pins u_fbcount.fb_gray*/CLK 4]
set gray_to [dilaro_pins u_fbcount.gray_s1*/D 4]
# exception: the Gray bits' bound into the first synchroniser flop, clock latencies left out
set_max_delay -ignore_clock_latency 4.75 -from $gray_from -to $gray_to
# exception: no hold check on the Gray crossing (fb_cnt has no phase to clk_logic)
set_false_path -hold -from $gray_from -to $gray_to

# rst_n: the reset pin, asynchronous to both clocks, clears the two reset synchronisers
# (dilaro_rst_sync, asynchronous assert, release on the domain's second edge) and nothing else;
# every other flop takes its domain's synchronised reset, timed as data on that domain's clock
# (recovery and removal). The pin's delay into the synchronisers' clears is bounded like the Gray
# bits (half the faster period).
set rst_to [dilaro_pins {u_rst_logic.sync*/RESET_B u_rst_fb.sync*/RESET_B u_rst_ref.sync*/RESET_B} 6]
# exception: the reset pin's bound into the reset synchronisers' clears
set_max_delay -ignore_clock_latency 4.75 -from [get_ports rst_n] -to $rst_to
# exception: no removal (hold) check of the asynchronous reset pin at the synchronisers
set_false_path -hold -from [get_ports rst_n] -to $rst_to

# standby: the pin, asynchronous to clk_logic, enters its two-flop synchroniser (dilaro_standby,
# pin_sync) and nothing else.
set standby_to [dilaro_pins u_standby.pin_sync?0?*/D 1]
# exception: the standby pin's bound into its synchroniser's first flop
set_max_delay -ignore_clock_latency 4.75 -from [get_ports standby] -to $standby_to
# exception: no hold check of the asynchronous standby pin at its synchroniser
set_false_path -hold -from [get_ports standby] -to $standby_to

# ref_lost: the reference monitor's level (dilaro_refmon), asynchronous to every clock (the reference
# has stopped while it is 1), clears the reference-loss reset synchroniser (u_rst_ref, through the AND
# with rst_n) and nothing else, bounded as rst_n is.
set ref_lost_to [dilaro_pins {u_rst_ref.sync*/RESET_B} 2]
# exception: the ref_lost pin's bound into its reset synchroniser's clears
set_max_delay -ignore_clock_latency 4.75 -from [get_ports ref_lost] -to $ref_lost_to
# exception: no removal (hold) check of the asynchronous ref_lost pin at its synchroniser
set_false_path -hold -from [get_ports ref_lost] -to $ref_lost_to

# pd_ok: the lock detector's level enters its two-flop synchroniser (dilaro_sync2, u_pd_ok_sync) and
# nothing else.
set pd_ok_to [dilaro_pins u_pd_ok_sync.sync?0?*/D 1]
# exception: the pd_ok pin's bound into its synchroniser's first flop
set_max_delay -ignore_clock_latency 4.75 -from [get_ports pd_ok] -to $pd_ok_to
# exception: no hold check of the asynchronous pd_ok pin at its synchroniser
set_false_path -hold -from [get_ports pd_ok] -to $pd_ok_to

# wsign: the warm wake's sign flop (clocked by the PFD's dn, asynchronous to clk_logic) enters its
# two-flop synchroniser (dilaro_wcal's u_wsign_sync) and nothing else.
set wsign_to [dilaro_pins u_wcal.u_wsign_sync.sync?0?*/D 1]
# exception: the wsign pin's bound into its synchroniser's first flop
set_max_delay -ignore_clock_latency 4.75 -from [get_ports wsign] -to $wsign_to
# exception: no hold check of the asynchronous wsign pin at its synchroniser
set_false_path -hold -from [get_ports wsign] -to $wsign_to

# ---- derates ----
# 5 % on every cell and net, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
