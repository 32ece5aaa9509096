# Bias: vpreset diamond buffer offset

Seen: first cut of the vpreset buffer (bias_dc.sp, tt) put vpreset at 0.64 V with vmid = 0.90 V.

Cause: a MOS diamond's offset is |Vgs| of the input PMOS follower minus Vgs of the output NMOS (and
Vgs of the input NMOS follower minus |Vgs| of the output PMOS); with a wide input PMOS (8 um, |Vgs|
0.41 V) and a wide output PMOS (80 um) the output NMOS was nearly off and the PMOS pulled the output down.

Fix: narrow input PMOS follower (1 um low-Vt, |Vgs| ~0.74 V) and a 20 um output PMOS; vpreset
0.885 / 0.845 / 0.899 V at tt / slow / fast (DC sweep of sizes in a scratch run; bias_dc.sp gives the
figures).

**Measured at each corner** (later run, bias_dc.sp with the loop filter of C1 = 40 pF; run folders
build/runs/div-bias_dc-tt, -slow, -fast): vpreset 0.885 V (tt, vdd/2 - 15 mV), 0.845 V (slow,
vdd/2 - 10 mV), 0.899 V (fast, vdd/2 - 46 mV): the diamond's offset does not track the supply, so a
bench that assumes vdd/2 is 46 mV off at fast; benches take the measured vpreset. The preset of the
filter from 0 V settles to 1 % in 67 / 106 / 37 ns at vctrl and 82 / 130 / 41 ns at the C1 node
(tt / slow / fast), not the < 50 ns the block's header once claimed (corrected there): the last 10 %
is the slow part (likely the class-AB output pair near its quiescent current; not separated by runs).
