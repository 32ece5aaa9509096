# rtl.mk: the logic's own checks, from source. Included by the top Makefile; paths from the project root.
#
#   make rtl-synth   yosys: read_slang of every rtl/*.sv, synth -flatten -top dilaro_ctrl, mapped to
#                    sky130_fd_sc_hd (tt liberty, lpflow cells kept out as the stock flow keeps them
#                    out), check -assert; fails on any latch (a $dlatch before mapping, or a kit latch
#                    or latch-based clock gate after it); prints the cell count and area
#   make rtl-tb      Icarus self-checking unit bench benches/cosim/tb_rtl.sv of every module
#                    (prints "N passed, N failed"; fails on any FAIL, or when no count is printed)
#   make rtl-gl      the same bench on rtl-synth's gate netlist, with the kit's functional cell models
#                    (sky130_fd_sc_hd.v, flops delayed 50 ps by UNIT_DELAY): the mapped netlist does
#                    what the RTL does (the bench's probes of lol, d and rst_n_logic are nets that
#                    the flattened netlist keeps by name; a missing one fails the compile)
#
# Tools: yosys with read_slang built in, iverilog/vvp (Icarus 13), PDK_ROOT holding sky130A.

PDK_ROOT   ?= /opt/pdk
YOSYS      ?= yosys
IVERILOG   ?= iverilog
VVP        ?= vvp

RTL_DIR    := build/rtl
RTL_SRC    := $(sort $(wildcard rtl/*.sv))
RTL_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_TB     := benches/cosim/tb_rtl.sv
RTL_HD_V   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# sky130_fd_sc_hd latches: dlxtp dlxtn dlxbp dlxbn (plain), dlrtp dlrtn dlrbp dlrbn (with reset),
# dlclkp sdlclkp (latch-based clock gates); and yosys's own latch cells.
RTL_LATCHES := t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_* \
               t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* \
               t:sky130_fd_sc_hd__sdlclkp*

.PHONY: rtl-synth rtl-tb rtl-gl

rtl-synth: $(RTL_SRC) rtl/rtl.mk
	@test -f $(RTL_HD_LIB) || { echo "rtl-synth: missing $(RTL_HD_LIB)"; exit 1; }
	@mkdir -p $(RTL_DIR)
	$(YOSYS) -q -l $(RTL_DIR)/synth.log -p "read_liberty -lib $(RTL_HD_LIB); \
	  read_slang $(RTL_SRC); synth -flatten -top dilaro_ctrl; \
	  select -assert-none $(RTL_LATCHES); \
	  dfflibmap -liberty $(RTL_HD_LIB); abc -liberty $(RTL_HD_LIB) -dont_use *lpflow*; opt_clean; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  check -assert; select -assert-none $(RTL_LATCHES); \
	  select -assert-none t:\$$* ; \
	  tee -q -o $(RTL_DIR)/stat.txt stat -liberty $(RTL_HD_LIB); \
	  write_verilog -noattr $(RTL_DIR)/dilaro_ctrl_synth.v"
	@grep -qE '^ +[0-9]+ +[0-9.]+ +cells$$|cells$$' $(RTL_DIR)/stat.txt || { echo "rtl-synth: no cell count in $(RTL_DIR)/stat.txt"; exit 1; }
	@grep -E 'cells$$|Chip area' $(RTL_DIR)/stat.txt
	@echo "rtl-synth: no latch; netlist $(RTL_DIR)/dilaro_ctrl_synth.v"

rtl-tb: $(RTL_DIR)/tb_rtl.vvp
	@$(VVP) -n $< | tee $(RTL_DIR)/tb_rtl.txt
	@grep -qE '^tb_rtl: [0-9]+ passed, 0 failed$$' $(RTL_DIR)/tb_rtl.txt \
	  || { echo "rtl-tb: failures, or no count printed"; exit 1; }

$(RTL_DIR)/tb_rtl.vvp: $(RTL_TB) $(RTL_SRC) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_rtl -o $@ $(RTL_TB) $(RTL_SRC)

# The gate netlist is rtl-synth's output; make rebuilds it whenever an rtl/*.sv is newer.
$(RTL_DIR)/dilaro_ctrl_synth.v: $(RTL_SRC) rtl/rtl.mk
	$(MAKE) --no-print-directory rtl-synth

rtl-gl: $(RTL_DIR)/tb_rtl_gl.vvp
	@$(VVP) -n $< | tee $(RTL_DIR)/tb_rtl_gl.txt
	@grep -qE '^tb_rtl: [0-9]+ passed, 0 failed$$' $(RTL_DIR)/tb_rtl_gl.txt \
	  || { echo "rtl-gl: failures, or no count printed"; exit 1; }

$(RTL_DIR)/tb_rtl_gl.vvp: $(RTL_TB) $(RTL_DIR)/dilaro_ctrl_synth.v rtl/rtl.mk
	@test -f $(RTL_HD_V)/sky130_fd_sc_hd.v || { echo "rtl-gl: missing $(RTL_HD_V)/sky130_fd_sc_hd.v"; exit 1; }
	$(IVERILOG) -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.05 -s tb_rtl -o $@ $(RTL_TB) \
	  $(RTL_DIR)/dilaro_ctrl_synth.v $(RTL_HD_V)/primitives.v $(RTL_HD_V)/sky130_fd_sc_hd.v
