# vco: the kit varactor's loss at long fingers

Seen: the first cut (cap_var_lvt w = 5 um, l = 0.5 um, 16 fingers a side, 1 nH coil) oscillated with a
differential swing of 0.74 V at vctrl = 0.3 V against 1.0 V at 0.9 V, at the same tail current (tt,
scratch runs before benches/blocks/vco_tune.sp existed).

Cause: the kit model's gate-to-well resistance has a large n-well term that peaks in the
depletion-to-accumulation transition. An AC run of single fingers at 4 GHz (gate at 1.0 V, well swept)
gave Q = 1.9..4 for w = 5, l = 0.5 between accumulation and the transition, against 9..23 for w = 1,
l = 0.18 (the kit's minimum finger). With the varactors a quarter of the tank capacitance, Q = 2 pulls
the tank Q from 10 to about 5.

Fix: 200 fingers of w = 1 um, l = 0.18 um a side. The swing now changes by about 15 % over the control
range (tuning bench, tt), which is what the coil's own Q falling with frequency accounts for.
