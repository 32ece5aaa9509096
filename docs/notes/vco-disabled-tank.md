# vco: the disabled tank floated

Seen: the en = 0 operating point at the fast corner failed to converge ("out of range for cosh" in the
varactor model), and in a transient the supply current after en fell was still tens of uA 15 ns later.

Cause: with the tail off, ta/tb had no DC path but the off devices' leakage, so the solver could put
them anywhere and the tank drifted slowly.

Fix: two 1 um PMOS pull-ups gated by en hold ta/tb at vdd when disabled (off, and about 2 fF a side, when
enabled). The en = 0 operating point converges at every corner: 2.6 nA at tt, 25 nA at slow, 0.6 nA at
fast (benches/blocks/vco_off.sp). After en falls in a transient the current decays over tens of ns
while the tail node charges through the off NMOS pair (4.2 uA at 70..80 ns at tt, still falling;
benches/blocks/vco_startup.sp).
