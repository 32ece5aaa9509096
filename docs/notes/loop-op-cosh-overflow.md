# Loop bench: the operating point prints "out of range for cosh"

Seen: every whole-loop deck at tt printed "Error: 1.3e+12 out of range for cosh" (in the varactor's
charge expression, b.xpll.xvco.xvb.bcg) before ngspice fell back to gmin stepping, which converged.
The transient then ran, but an ngspice error voids a run, and the bench fails on it.

Cause: the first, direct Newton iteration of the operating point, started from zero on every node of
the whole loop, takes a step that puts some 1e11 V across the MOS varactor for one iteration; the kit's
cap_var_lvt model takes cosh of that voltage over a slope and overflows. .ic on the tank and .nodeset
did not change the first iteration.

Fix: `.options noopiter` in the loop deck: ngspice goes straight to gmin stepping, which converges with
no error (checked at tt with and without bypass).

Seen again with dilaro_ctrl in the loop (the logic holds every enable off at time 0) and the rescaled
filter (run build/runs/lead-loop-tt/op, the bench's own operating-point run): noopiter's gmin stepping
now printed the same error 14 times (b.xpll.xvco.xvb.bcg, |x| of 1e3-4e3) before true gmin stepping
converged; .nodeset on vc3, vctrl, the C1 node and the tank did not help. `.options gminsteps=0`
(no gmin stepping: ngspice goes from Newton to source stepping) converged with no error, with and
without noopiter; the loop deck now uses gminsteps=0 in place of noopiter, for the operating point and
for the transient that starts from it.
