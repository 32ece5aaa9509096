# Fine delay line: units on the rising nodes gave half a step and an uneven code

Seen: the first cut of dilaro_fdel (eight inverter stages n 0.42 / p 0.84 um, each stage's output
loaded by 8 capacitor units, a unit an NMOS switch 0.42 / 0.15 um and an nfet capacitor 1 / 0.5 um; the
three lower bits' 4 + 2 + 1 units on the eighth stage) swept over its 64 codes at tt (a by-hand sweep of
the line alone, 5 fF on refw, build/runs/wk/fd, 2026-12-22): the code-0 delay was 575 ps and the range
1134 ps, but the steps were uneven: 5.2-8.2 ps a code within the lower bits and 45-158 ps at their
carries, i.e. about 21-26 ps a unit on stages 1, 3, 5, 7 and about 12 on stages 2, 4, 6 and 8. The line's
falling edge (which nothing uses) stepped back by up to 50 ps at some carries. Rising steps were all
positive, but a carry of 8 units against 7 must see equal units for the code to stay one for one.

Cause: the switch is an NMOS. On a node that falls when ref rises it passes the whole edge and the
capacitor discharges fully; on a node that rises it charges the capacitor only to vdd - Vth and late, so
the same unit loads a rising node about half as much. Which node rises alternates along the line.

Fix: units only on the outputs of stages 1, 3, 5 and 7 (the nodes that fall on ref's rising edge, the
retimer's clock edge), two thermometer lines on each of the first three, the seventh line and the three
lower bits on the fourth; stronger stages (n 0.84 / p 1.68 um) and a smaller capacitor (0.5 / 0.5 um) to
keep the step at a few ps. The same sweep at each corner (build/runs/wk/fd, fd-slow, fd-fast): steps
6.1-10.0 ps at tt (6.7-11.0 at slow, 5.7-9.0 at fast), every rising step positive, the range 427 / 470
/ 398 ps at tt / slow / fast (1.55 tank periods at fast), code 0 at 421 / 552 / 330 ps. The larger steps
are the lower bits' carries (one stage's eight units against the fourth stage's seven, which load a node
with more units already on it). In the oscillator's start bench (benches/wake_start.py) the start moves
one for one with refw within 0.1-0.6 ps over 8 codes at each corner (by-hand run build/runs/wake-start9).
