# flow/flow.mk: the logic dilaro_ctrl through the kit's stock OpenROAD-flow-scripts flow ($FLOW_HOME,
# platform sky130hd). Included by the top Makefile; paths from the project root.
#
#   make flow   benches/flow.py: the flow with flow/config.mk and flow/constraint.sdc into build/flow/orfs
#               (WORK_HOME; $FLOW_HOME is only read), the router's final violation count, worst setup
#               and hold slack at the slow and fast corners from the routed layout's OpenRCX extraction
#               (flow/report_corner.tcl, one openroad process a corner), cells, area and utilisation,
#               then the logic bench's cases on the routed netlist with the kit's functional cell
#               models (gl_cases, gl_failures). About 8 minutes on two cores.
#
# Tools: make, yosys (read_slang built in), openroad, iverilog/vvp, ngspice (the logic bench's block
# runs), Python with cocotb; FLOW_HOME and PDK_ROOT set.

.PHONY: flow

flow:
	$(PYTHON) benches/flow.py
