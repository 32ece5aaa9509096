# Reference-loss detector: stacked current sources made lost late after en's rise

Seen: a lower-current draft of dilaro_refmon, each node's source two pfet_01v8_hvt 0.42 / 20 um in
series and each capacitor 3.5 x 3.5 um (in place of one 0.42 / 20 um device and 5 x 5 um), cut the
supply current at 156.25 MHz from 1.65 to 1.23 uA at tt, with T_lost 123.4 / 125.2 ns at tt and
72.0 / 72.6 ns at fast (stopped high / low; a draft of benches/blocks/refmon.sp with 60 ps reference
edges, runs by-hand run folder v2-tt, by-hand run folder v2-fast). With the reference already stopped high and
en rising, though, lost came 240.4 ns after en at tt, and at slow it had not risen 330 ns after en,
when the bench turns en off again: the bench's measure of that rise failed (run by-hand run folder v2-slow).

Cause: as en rises and the source's gate (enb) falls, the source's channel forms and part of its
charge comes from the integrating node, which dips below vss before it starts to ramp. With the two
stacked devices node b fell to -0.21 V 50 ns after en's rise at tt (-0.16 V at slow; the dip grew over
those 50 ns, not at enb's edge) and was still at -0.07 V after 100 ns, so its ramp (7.4 mV/ns once running) began late (runs
by-hand run folder v2ramp/run-tt, run-slow, node b read every 10 ns after en's rise). With one 20 um device
the dip is -0.20 V 10 ns after en's rise and the node climbs at its full 7.7 mV/ns from there (run
by-hand run folder enramp/run-tt).

Fix: one 0.42 / 20 um hvt device per node and 5 x 5 um capacitors. The sources cost 0.43 uA more at
tt, and lost follows en's rise with the reference stopped within 150.4 ns at tt, 216.3 ns at slow and
92.9 ns at fast, inside the 300 ns that bounds T_lost (runs by-hand run folder refmon-tt, -slow, -fast).
