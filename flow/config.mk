# flow/config.mk: the logic dilaro_ctrl (rtl/*.sv) through the kit's stock OpenROAD-flow-scripts flow
# ($FLOW_HOME, platform sky130hd). The flow's Makefile includes this file (DESIGN_CONFIG); every
# output goes to WORK_HOME, which the caller (benches/flow.py) sets to its own run folder, so that
# $FLOW_HOME is only read.

DILARO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME     = dilaro_ctrl
export DESIGN_NICKNAME = dilaro_ctrl
export PLATFORM        = sky130hd

# Every module of the logic, read at once by the slang front end (SystemVerilog), flattened.
export VERILOG_FILES      = $(sort $(wildcard $(DILARO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DILARO_ROOT)/flow/constraint.sdc
# The same SDC under a name of the project's own: the flow unsets SDC_FILE before clock tree
# synthesis, and POST_CTS_TCL sources the SDC again once the tree is built.
export DILARO_SDC         = $(DILARO_ROOT)/flow/constraint.sdc
# ABC's delay target in ps: the faster clock, fb_cnt (9.5 ns; flow/constraint.sdc says why).
export ABC_CLOCK_PERIOD_IN_PS = 9500

# Timing corners of the repair steps. The specification's slow corner is ss at 1.71 V and 105 C, its
# fast one ff at 1.89 V and -40 C; the kit's sky130_fd_sc_hd Liberty has neither (no 1.71 V or 105 C
# view), so the nearest views stand in: ss at 1.60 V and 100 C (slower in voltage, 5 C cooler) and
# ff at 1.95 V and -40 C (faster in voltage). Synthesis (yosys and ABC) maps with the platform's
# typical view; every OpenROAD step from the floorplan on reads these two.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.10 ns beyond zero: the repair's estimated parasitics are not OpenRCX's of
# the routed layout that the bench reads afterwards.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# Port budgets count from the built tree's mean arrival (flow/constraint.sdc): the flow's own repair
# after the tree is skipped and flow/post_cts.tcl re-reads the SDC with the tree built, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DILARO_ROOT)/flow/post_cts.tcl

# The clock tree's buffers: the kit's clkbuf 2, 4 and 8 (the tool otherwise infers clkbuf_16 for the
# root, its branches and the delay buffers that balance the gated domains' insertion delay against the
# free-running flops). The tree's root part runs at full rate in the warm standby, where every other
# domain's clock is gated (rtl/dilaro_cgate.sv): with clkbuf_16 throughout its buffers drew 0.35 mW of the
# routed netlist's 0.46 mW in HOLD at fast (the flow bench, by-hand run flow3 of 2026-12-22;
# docs/notes/standby-logic-clock.md); a block of about 140 x 140 um needs no larger drive.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# A small die: about 1,650 cells and 15,800 um2 after synthesis (make rtl-synth, with the warm wake's
# calibration), placed at 40 %.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# One core (the flow's own threads included): signoff gives each bench one core, and runs them side by side.
export NUM_CORES ?= 1
