# Loop bench: KLU's transient aborted at tt on a varactor's cosh overflow

Seen: with the shortest acquisition dwell (MIN_DWELL, rtl/dilaro_lock.sv) the loop bench's transient
at tt, band 9, KLU (benches/loop.py, the tree of this change, 2026-12-20), stopped at 1.55603 us with
MIN_DWELL 65 (runs build/runs/L65-tt, the step moved to 1.75 us, and K65-tt, the bench as it is: the
same stop, to the same ns) and at 1.53363 us with 70 (K70-tt): "Error: -4236.59 out of range for
cosh" (-6520.65 with 70), eight times, "in line b.xpll.xvco.xvb.bcg", then "Timestep too small ...
trouble with node xpll.xbias.enb" (xpll.xbias.ms_m with 70), and ngspice exited 1. The loop was locked
in the tracking gear there (locked 1, fb - ref within 0.4 ps of its line); nothing of the circuit moves
at those instants (a reference rising edge, the tank running). slow and fast ran through with KLU
(L65-slow, L65-fast, L70-slow, L70-fast), and at every corner with MIN_DWELL 0 before (val-loop-C).

Cause: a Newton iterate that puts about -530 V (-815 V) across the varactor Xvb (the kit's
cap_var_lvt takes log(cosh((v - 0.238) / 0.125)) in its charge, which overflows at |v| above about
89 V); every later try at a shorter step starts from the same diverged state, so the step runs down to
1e-23 s. It comes from the solve, not from the circuit: the default solver (Sparse 1.3), from the
same pinned start, ran the same deck through at all three corners (S65-tt, -slow, -fast, below). Why
KLU's solve diverged there was not found: ngspice's solver was not instrumented, and no smaller deck
was found that shows it (the loop's other corners and the earlier dwell ran through).

Fix: the loop bench's transient uses Sparse 1.3 again (SOLVER in benches/loop.py; --solver klu stays
for comparison). No option that loosens the solver was tried (the netlist check refuses them, and a
looser tolerance would have bought the run with accuracy). Cost: on this quiet machine the two solvers
ran the loop at about the same CPU a simulated ns (Sparse 1169-1277 s for the 1.93 us transient, KLU
1166-1248 s for 2.03 us, five runs side by side); KLU's quarter less of the profile was measured on a
loaded machine. Sparse's figures: locked at every corner, drift over the 38 cycles before the step
-0.02 / +0.84 / -0.37 ps at tt / slow / fast (runs build/runs/S65-{tt,slow,fast}).

**Since (2026-12-25).** KLU is the loop bench's solver again, for CI's time: on that evening's machine it
cost 26 % less CPU a simulated ns than Sparse, and every deck of the tree's three corners (the lock decks
of 1.865 us, the standby decks of 1.86 us) ran through with it, the slow corner's figures equal to
Sparse's to a few parts in ten thousand (docs/notes/loop-decks-ci-time.md). The abort above was not
explained, so a change of the top can bring it back; it fails the bench when it does.
