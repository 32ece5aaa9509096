# Prescaler: clock pairs at the tank's 0.9 V common mode starve the tails

**Seen.** The first cut of dilaro_presc45 clocked its six CML latches straight from the tank
(DC-coupled, 0.9 V common mode) through W 1.5 um nfet_01v8_lvt clock pairs above 300 uA tails.
At tt (run folder build/runs/div_quick, a throw-away deck of the chain at 4.0625 GHz, 0.5 V peak
each side) the tail nodes sat at 0.06 V, each latch drew about 230 uA instead of 300 uA, and the
prescaler output only followed the input at 246 ps (one input period) with 0.16 V of swing: it did
not divide at all.

**Cause.** The kit's devices are weak at low gate drive. A DC sweep at tt (W 1 / L 0.15, Vds 0.5 V)
gives about 26 uA/um for nfet_01v8 and 63 uA/um for nfet_01v8_lvt at Vgs = 0.9 V (44 uA/um for
lvt at slow). With the gate at 0.9 V the clock pair needs nearly all of it as Vgs, so nothing is
left for the tail source, and the stacked sampling pair above it has little more. A buffer pair
with a current tail fed from the same 0.9 V is no better.

**Fix.** The tank is AC-coupled (cap_mim_m3_1, now 100 fF a side) into a single lvt input pair whose gates
are biased by a replica (an lvt diode on a resistor, fed 50 uA by a PMOS mirror) so that its tail
node sits about 0.35 V up; its resistive loads carry a common-mode resistor so that the latches'
clock pairs see a 1.28 V common mode with 0.6 V swing each side. All switching transistors are
lvt. The tank now sees one small pair through a series capacitor (18.1 fF a side at tt in
benches/blocks/div_chain.sp, with the later 100 fF coupling and W 10 pair) instead of six clock gates, and the chain divides by 25 and 26.
