# Charge pump: the replica trim loop rang at about 100 MHz

Seen: benches/blocks/cp_trim.sp (a 1 uA probe step into the replica node vrep, output held at 0.9 V, up
and dn held on) with the first-cut pump: vbp overshot its settled change by 103 % (tracking) / 128 %
(acquisition) and was still 35 % / 120 % away from it 20 ns after the step; the waveform rings with a
~10 ns period and a slower ~100 ns wander on vrep (run build/runs/pump-base-trim-tt). The review saw the
same ~107 MHz ringing in the loop in acquisition. Adding 2 pF or 18 pF of decoupling on vbp alone did
not help (80 / 66 % overshoot in tracking, runs build/runs/pump-b-trim-tt, pump-c-trim-tt, development copies).

Cause: the operating point (build/runs/pump-c-trim-tt/ops.txt) shows a loop gain of about 25
(trim gm 73 uS into the 0.27 mS vbp diode, times the replica's ~90 from gm 1.3 mS on ~75 kohm at vrep)
around two poles of similar size: vrep (~75 kohm on ~30 fF, ~70 MHz) and vbp (the diode's 1/gm on
~4 pF of source gates, ~10 MHz). With neither dominant the loop crosses unity near 100 MHz with little
phase margin.

Fix: a Miller capacitor Cm from vrep to vbp (MIM 30 x 30 um, ~1.8 pF) splits the poles (the replica's
gain multiplies it at vbp). Overshoot then 2.0 % / 0 % and the largest deviation 20 ns after the step
2.9 % / 1.0 % at tt (run build/runs/pump-h-cp_trim-tt, development copy; the installed pump's figures at all
corners are in the runs build/runs/pump-cp_trim-*). About 0.5 pF and 1.0 pF (16 x 16 and 22 x 22 um) left 20 / 10 % overshoot in
tracking (runs build/runs/pump-e-trim-tt, pump-d-trim-tt); 3.2 pF (40 x 40 um) settled more slowly (6 %
left 20 ns after the step, run build/runs/pump-i-cp_trim-tt).
