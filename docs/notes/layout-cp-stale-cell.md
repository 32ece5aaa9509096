# Pump layout: Magic's load reads the cell that an earlier run left

**Seen.** After the channel between the switch rows was split (the rows below moved down by 2.15 um),
Magic's drc(full) on build/layout/dilaro_cp.mag reported 1731 errors (poly width, diffusion overhang,
bent transistors) where the run before had 2; a look at one of them found nMOS diffusion where the
source row's poly bar should be.

**Cause.** `load dilaro_cp` in the script reads dilaro_cp.mag when the folder holds one: the script
painted its new geometry over the previous run's, so every row that had moved was drawn twice.

**Fix.** The script deletes dilaro_cp.mag in its output folder before it loads the cell, and the make
target removes the old .mag and .gds before it runs Magic.
