# vco: the lowest bands hardly started at the slow corner

Seen: with a 30x tail mirror of 150 um, 30 um NMOS and 60 um PMOS pairs and 10 um bank switches per
unit, band 15 at the slow corner reached only 0.03..0.15 V differential by 12 ns (it had not started),
while band 0 swung 0.8..1.05 V.

Causes: (1) the coil's parallel resistance falls as f^2 (a series-loss coil), so the lowest band has the
least loop gain; (2) the tail reference follows vdd/R and falls by about 20 % at slow (vdd -5 %,
res_high_po +14 % and +4 % at 105 C); (3) with standard-size devices Vsg_p + Vgs_n left the tail
about 0.18 V at slow, in triode; (4) the bank switches' on resistance rises at ss and 105 C.

Fix: lvt pairs of twice the width (NMOS 50 um, PMOS 100 um), a 300 um tail, a 10 % larger reference
current, and bank switches of 30 um per unit (15 um gave 0.52 V, 40 um 0.60 V on the same point).
Band 15 at slow now starts in 2.5 ns from a 20 mV kick and settles at 0.72 V differential peak at
vctrl = 0.3 V (benches/blocks/vco_startup.sp, slow).
