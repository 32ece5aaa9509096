# The pump's keep-alive: its up current overshoots for about 150 ns after the wake

Seen (2026-12-20, benches/blocks/cp_wake.sp at tt: the bias block with en = 1 and en_run stepping 0 -> 1,
the pump in the tracking gear with its output held at 0.9 V): in the warm standby the bias block gives the
pump only a keep-alive share of ib_cp, so that the pump draws about 0.1 mA instead of 1.9 mA (its sources,
the acquisition bank steered to the dummy node, the replica, the trim amplifiers and the dummy buffer all
run from ibias). After en_run the sink (dn) current is within 1 % of its end value from 60 ns, but the
source (up) current overshoots: +5.8 % at 60 ns, +8.5 % at 80 ns, +7.5 % at 100 ns, +2 % at 150 ns, +0.3 %
at 200 ns (run build/runs/cpwake-tt, keep-alive 0.8 uA). The mismatch up - dn is 6-7 % of 96 uA from 60 to
100 ns, when the warm loop starts (the wake's en_cp comes 51 ns after en_core).

Cause: the up current is set by vbp, which the replica's trim amplifier corrects; from the keep-alive's
operating point (its tail at 4 % of its current) the trim loop winds up while the gate lines recharge and
comes back with its own slow settling, the same whatever the keep-alive: 1.9 uA (10 %) gave 6.2 % of
mismatch at 60 ns and 4.2 % at 100 ns; 3.7 uA (18 %) 4.6 % and 2.2 %; 0.3-0.4 uA (2 %) 2-4 % at 60 ns but
8-9 % at 100 ns (the same deck on scratch copies of the bias block with those keep-alive sizes, 2026-12-20,
not kept).

What it does to the loop: with the PFD's 241 ps minimum pulse a 6 % mismatch is about 15 ps of offset,
pulling fb early while it lasts; on the whole loop at tt (run build/runs/W1-tt) the wake's error fell from
+64 ps through zero to -15 ps and came back only slowly.

Not cured here: every fix is inside the drawn pump (hold the trim amplifier's output and vbp through the
standby while only the sources' current is cut; or cut the acquisition bank's 1.5 mA, which is 79 % of the
pump's current, with its own gate lines, and keep the base leg, replica and trim at full current: about
0.4 mA, inside the standby's 1 mW at fast). The keep-alive was kept because it meets the standby's power
(the pump alone at full current draws 3.7 mW at fast).

Not fixed yet (2026-12-22): a held bias in place of the keep-alive is designed and simulated on scratch copies of the
schematics, not drawn: docs/notes/cp-bias-hold.md.
