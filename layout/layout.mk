# The charge pump's layout: layout/dilaro_cp.tcl drawn by Magic (batch, the kit's rc file) into
# build/layout/dilaro_cp.mag and .gds. LVS and every bench read circuits/dilaro_cp.sp itself: the
# drawn block carries no wire-load estimates, its wiring comes from the extraction.
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout-cp extract-cp

layout-cp: $(LAYOUT_BUILD)/dilaro_cp.gds

$(LAYOUT_BUILD)/dilaro_cp.gds: layout/dilaro_cp.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/dilaro_cp.gds $(LAYOUT_BUILD)/dilaro_cp.mag
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dilaro_cp.tcl < /dev/null > dilaro_cp.log 2>&1 \
		|| { tail -20 dilaro_cp.log; exit 1; }
	@grep -q "^dilaro_cp: " $(LAYOUT_BUILD)/dilaro_cp.log || { tail -20 $(LAYOUT_BUILD)/dilaro_cp.log; echo "layout-cp: the script did not finish"; exit 1; }
	@grep "^dilaro_cp: " $(LAYOUT_BUILD)/dilaro_cp.log

# The extraction that the loop's benches simulate (signoff/dilaro.toml's extracted key): signoff's own
# extraction of the layout (`signoff extract`: Magic, capacitance only, matched to the schematic, net
# names of the schematic) with its parallel fingers joined by dilaro.extracted (m = mult = N; 695 MOSFET
# lines become ~150, and ngspice's time with them; every capacitor is kept).
extract-cp: $(LAYOUT_BUILD)/dilaro_cp_joined.spice

$(LAYOUT_BUILD)/dilaro_cp_joined.spice: $(LAYOUT_BUILD)/dilaro_cp.gds circuits/dilaro_cp.sp dilaro/extracted.py
	signoff extract signoff/dilaro_cp.toml dilaro_cp
	python3 -m dilaro.extracted build/extracted/dilaro_cp.spice $@

# docs/layout_cp.png, the datasheet's picture of the drawn pump (a generated file, committed with its
# generator layout/plot_cp.py; KLayout's Python: $PYTHON_EXE).
PYTHON_EXE ?= python3
.PHONY: layout-cp-png
layout-cp-png: $(LAYOUT_BUILD)/dilaro_cp.gds
	$(PYTHON_EXE) layout/plot_cp.py $(LAYOUT_BUILD)/dilaro_cp.gds docs/layout_cp.png 1200 600
