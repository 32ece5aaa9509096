# Loop calculation: phase margin wrapped past 180 degrees, acquisition resistance assumed R/4

Seen: dilaro.loopcalc printed a phase margin of 356.4 deg for a loop whose open-loop phase at the
crossover is -183.6 deg (a margin of -3.6 deg, an unstable loop read as a very stable one), and its
acquisition figures used exactly R/4, while the netlisted filter's switch gives R/3.66 .. R/3.90 over
the corners (3.10 / 3.76 / 2.56 kohm at tt / slow / fast in the filter's block runs).

Cause: the margin was 180 + arg G with numpy's arg in (-180, 180], so a phase below -180 deg wrapped
to +176 and the margin to 356; the acquisition resistance was hard-coded as R/4.

Fix: margins are wrapped into (-180, 180] (dilaro.loopcalc.wrap_deg, dilaro.model.wrap_deg), and the
acquisition resistance is an argument (`--r-acq`, `report(..., r_acq=)`, `design(..., acq_ratio=)`),
R/4 only when none is given, which the printout says. Tests: tests/test_model_loopcalc.py and
tests/test_model_linear.py (a loop with a negative margin reads negative; -3.6 reads -3.6).
