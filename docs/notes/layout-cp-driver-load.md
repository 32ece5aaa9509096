# Pump layout: the base slice's drivers could not switch within a reset pulse

**Seen.** The first match-bench runs on the drawn pump (benches/match.py under `signoff sim`, tt,
the extraction of the layout that passed DRC and LVS) failed their fit at every sample: the
zero-charge offset lay at -211 to -288 ps. Nominal (no mismatch), PFD + pump + filter
(benches/blocks/mdl_pfd.sp, tracking gear) gave a charge gain of 0.027 fC/ps and +7.8 fC a cycle at
zero offset, where the schematic gives 0.1135 fC/ps and -8.4 ps (runs build/signoff/dilaro.sim.match
with and without --schematic). A 20 ns copy of the deck that saved the drivers' nodes showed why: in
the extraction stage A's outputs (da, dba) took ~200 ps to swing, the base slice's stage-B outputs
d0 / db0 followed late and db0 never fell below 0.78 V, so gno0 = NOR(db0, eb) never rose: the base
leg's dn switch never closed; gpd0 = NOR(ub0, eb) never rose either, so the PMOS dummy switch stayed
on beside the output switch, and the sink's node ns0 fell to 48 mV between its two open switches.

**Cause.** The wiring. The schematic's estimates were 20 fF on stage A's outputs, 1 fF on the base
slice's stage-B outputs and 2 fF on its switch gates; the extraction gives ~50 fF (ua, uba, da,
dba run the whole driver row, with 23 fF between da and dba, which switch in opposite senses),
~10 fF and 21-28 fF (the base slice sits at the drivers' end and its gate lines reach the base leg in
the array's middle). The switch-gate gates are deliberately slow to turn a switch off
(make-before-break); with ten times their load they no longer finished within the PFD's 240 ps
minimum pulse. The bank's slice, 15 times wider for about twice the wiring, was not hurt. The DC bench
(cp, cp_mismatch 0.31 %) holds the switches on and could not see it.

**Fix.** Stage A 12/6 um (from 6/3); the base slice three times a bank slice's widths (stage B
4.5/2.25 um, each gate's devices x3, gno0's 12 um series pull-up as two parallel stacks of 6 um,
the drawn strips' height); in channel E2 a static enable line between ua and uba and between da and
dba (their coupling 23 -> 13 fF). Area 247.6 x 117.1 um. Extracted again, nominal at tt: PFD + pump
+ filter tracking gain 0.1168 fC/ps and zero-charge offset -1.76 ps, acquisition 1.845 fC/ps and
-0.19 ps (schematic before the change: 0.1135 / 1.87 fC/ps, -8.5 / -11.6 ps).

**Then the bank at slow.** The model bench's block runs at slow on that extraction
(build/signoff/dilaro/spec/model/slow/blocks/pfd_acq) gave the acquisition gear 0.91 fC/ps and a
zero-charge offset of +28.1 ps against the tracking gear's +3.6 ps: every stage of the chain is
~80-100 ps slower at slow and the bank's stage B (unit size, u1 .. db1 ~50 fF of wiring each) came
last. Copies of the extraction with only some devices' m scaled (a what-if, not a layout) gave, at slow:
stage B x2 -2.5 ps (1.80 fC/ps), x1.5 +1.4 ps (1.75 fC/ps); the gates x2 alone +25.9 ps; both x2
+8.9 ps; at fast stage B x2 left a 7 ps gap between the gears, x1.5 about 5. Stage B of the bank is
now 1.5 times the unit (drawn fingers 1.69 / 3.375 um). The drawn block, extracted, nominal
(mdl_pfd.sp in copies of the model bench's folders with the new extraction), tracking / acquisition
zero-charge offsets and the acquisition gain: tt -1.44 / -4.39 ps, 1.87 fC/ps; slow +3.20 / +2.42 ps,
1.75 fC/ps; fast -4.39 / -9.70 ps, 1.93 fC/ps.

Rule kept: a slice's drive is sized against its extracted lines, not the estimate, at the slow corner,
and a pulse bench (charge against offset), not only the DC bench, judges a drawn pump.
