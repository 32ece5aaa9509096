# Dilaro: build, test and sign-off targets. Every target builds from source into build/.
PYTHON ?= python3
CORNER ?= tt

.PHONY: all build test loop model logic plots phase-noise datasheet divider signoff tuning loopcalc clean flow window-mc wake-start

all: build

# What the benches load at run time: the co-simulated logic (Icarus .vvp), built from rtl/, and the
# logic's gate netlist (rtl-synth), whose HOLD activity the loop bench takes for the standby power.
build: cosim build/rtl/dilaro_ctrl_synth.v

include benches/cosim/cosim.mk
include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

# The project's own tests (measurements, netlist reading, logic arithmetic); some read the drawn pump's
# joined extraction (the benches' netlists), so the extraction is built first.
test: build extract-cp
	$(PYTHON) -m pytest -q tests

# Every bench simulates the drawn pump's joined extraction (signoff/dilaro.toml's extracted key), so the
# benches that hold the pump depend on it.
# The main job: the whole transistor loop at one corner, printing its figures (two transient decks: the
# lock and the phase step; a quick lock, the warm standby and the wake; side by side with
# DILARO_LOOP_DECKS=2).
loop: build extract-cp
	$(PYTHON) benches/loop.py --corner $(CORNER)

# The model bench at one corner: block runs, then the sampled loop model's rows.
model: extract-cp
	$(PYTHON) benches/model.py --corner $(CORNER)

# The lock detector's window against the loop's zero-charge offset under the kit's mismatch (a longer
# sweep: 20 fixed seeds at slow and at fast, one deck of PFD, pump, filter and detector a sample, about
# 10 minutes a sample on one core of a slow machine; JOBS samples at once, at most the cores). Its
# results: build/runs/window-mc/results.txt, recorded in docs/notes/window-margin.md.
JOBS ?= 1
window-mc: extract-cp
	$(PYTHON) benches/window_mc.py --corners slow fast --samples 20 --jobs $(JOBS)

# The oscillator's start from its hold at the three corners (a longer sweep, not a signoff bench): 8 noise
# seeds, 8 fine-delay codes, 5 mismatch samples a corner, each with the tank's seeded noise current; results:
# build/runs/wake-start/results.txt, recorded in docs/notes/wake-start-phase.md.
wake-start: extract-cp
	$(PYTHON) benches/wake_start.py --corners tt slow fast --jobs $(JOBS)

# The logic's cocotb bench closed around the model (its own block runs at tt).
logic: build extract-cp
	$(PYTHON) benches/logic.py

# The datasheet's plots from a loop run's folder (make loop CORNER=... first).
plots:
	$(PYTHON) -m dilaro.plots lock build/runs/loop-$(CORNER) docs/lock_transient_$(CORNER).png
	$(PYTHON) -m dilaro.plots overlay build/runs/loop-$(CORNER) docs/model_overlay_$(CORNER).png
	$(PYTHON) -m dilaro.plots bode build/runs/loop-$(CORNER) docs/bode_$(CORNER).png
	$(PYTHON) -m dilaro.plots standby build/runs/loop-$(CORNER) docs/standby_wake_$(CORNER).png

# Phase noise by source and the total (an estimate: .noise and the oscillator's ISF) from a model
# bench's run folder (make model CORNER=... first).
phase-noise:
	$(PYTHON) -m dilaro.plots phase-noise build/runs/model-$(CORNER) docs/phase_noise_$(CORNER).png

# docs/datasheet.md from a whole signoff run (make signoff first; the generator is dilaro/datasheet.py).
DATASHEET_RUN ?= build/signoff/dilaro/spec
datasheet:
	$(PYTHON) -m dilaro.datasheet --values $(DATASHEET_RUN)/values.csv --runs $(DATASHEET_RUN) --out docs/datasheet.md

# The divider's input window (ideal sine) and the oscillator + divider at the ends and middle of the
# control range, in the bands that hold the targets and at both ends of the code (a longer sweep:
# about 15 minutes a corner on two cores).
DIV_BANDS_tt = 0,5,7,9,15
DIV_BANDS_slow = 0,4,7,15
DIV_BANDS_fast = 0,5,6,7,10,11,15
divider:
	$(PYTHON) -m dilaro.vco --corner $(CORNER) --div-window --div-tank --bands $(DIV_BANDS_$(CORNER)) --parallel 2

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
