# Bias: vpreset diamond buffer offset

Seen: first cut of the vpreset buffer (bias_dc.sp, tt) put vpreset at 0.64 V with vmid = 0.90 V.

Cause: a MOS diamond's offset is |Vgs| of the input PMOS follower minus Vgs of the output NMOS (and
Vgs of the input NMOS follower minus |Vgs| of the output PMOS); with a wide input PMOS (8 um, |Vgs|
0.41 V) and a wide output PMOS (80 um) the output NMOS was nearly off and the PMOS pulled the output down.

Fix: narrow input PMOS follower (1 um low-Vt, |Vgs| ~0.74 V) and a 20 um output PMOS; vpreset
0.885 / 0.845 / 0.899 V at tt / slow / fast (DC sweep of sizes in a scratch run; bias_dc.sp gives the
figures).
