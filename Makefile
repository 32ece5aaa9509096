# Dilaro: build, test and sign-off targets. Every target builds from source into build/.
PYTHON ?= python3
CORNER ?= tt

.PHONY: all build test loop signoff tuning loopcalc clean

all: build

# What ngspice loads at run time: the co-simulated logic (Icarus .vvp), built from rtl/.
build: cosim

include benches/cosim/cosim.mk
include rtl/rtl.mk

# The project's own tests (measurements, netlist reading, logic arithmetic).
test: build cosim-tb
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor loop at one corner, printing its figures.
loop: build
	$(PYTHON) benches/loop.py --corner $(CORNER)

# The oscillator's tuning curves at one corner (16 bands), and the loop filter from its gain.
tuning:
	$(PYTHON) -m dilaro.vco --corner $(CORNER)

loopcalc:
	$(PYTHON) -m dilaro.loopcalc --kv $(KV)

# Sign-off, whole: its last line is the verdict (only SIGNOFF PASS is signed off).
signoff: build
	signoff run signoff/dilaro.toml

clean:
	rm -rf build
