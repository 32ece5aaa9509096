# Logic: GEAR_TIME 48 changed the gear before the slow corner's acquisition had settled

Seen: the model bench at slow (benches/model.py, run build/runs/lead-model4-slow, block runs of that
corner) left 6.53 ps between the 10 phase errors before the gear change and the acquisition gear's own
static point (the worse of the +-1 % starts, N = 25 and 26; aim 3 ps), against 0.43 ps at tt and
0.01 ps at fast. At slow R/4 C1 is 211 ns against 155 ns at tt, and GEAR_TIME = 48 clk_logic cycles
(0.61 us after lock detect) is about three of those time constants.

Cause: the dwell was sized at tt. The tracking gear then has to finish what acquisition left, at its
own slower pace: the slow corner's lock time was 1.29 us against 0.91 us at tt and fast.

Fix: GEAR_TIME resets to 64 (0.82 us). The model with the slow corner's block runs of the loop bench
(build/runs/lead-loop3-slow/model_params.json, band 7, N = 25, +-1 %): residue 6.53 / 2.12 / 0.69 /
0.22 ps and lock time 1.29 / 1.12 / 1.32 / 1.53 us for GEAR_TIME 48 / 64 / 80 / 96; at tt 0.39 / 0.06 /
0.01 / 0.00 ps and 0.91 / 1.12 / 1.32 / 1.53 us. 64 is the shortest dwell within 3 ps at slow, and the
slow corner's lock time falls with it (the tracking gear no longer has a residue to remove).
