# Loop bench: the acquisition against the model

**Why.** The lock rows (lock_time_us, lock_time_1us, lock_time_06us) are the model's, and the loop deck
simulates an acquisition on transistors before its gear change, but nothing compared the two (issue 19,
R3). The loop bench now prints window A's acquisition against the model, edge for edge, judged by no row
(benches/loop.py acquisition_compare, model_acquisition): the model about the deck's own lock point
(deck_point_params: its oscillator scaled to lock where the deck's locks, docs/notes/vco-step-frequency.md),
started at the preset's release from the deck's filter voltages (C1, vctrl, vc3) and its first error
(the oscillator's phase set so that the model's first error is the deck's), in the acquisition gear to
the deck's gear change (1.061 us, MIN_DWELL).

**Measured on the waves of CI's clean-clone run of commit cfb79dc** (`benches/loop.py --remeasure`,
build/runs/remeas-C; the start of that run: the filter not yet at the preset voltage,
docs/notes/loop-preset-start.md):

| figure | slow | tt | fast |
|---|---|---|---|
| edges compared (release to gear change) | 134 | 134 | 134 |
| peak error, transistors / model (ps) | 284.6 / 284.6 | 113.0 / 107.4 | 212.0 / 203.2 |
| largest difference (ps), at (us after the release) | 39.3 at 0.047 | 56.0 at 0.041 | 33.0 at 0.028 |
| within 10 ps of its own settled error from (us), transistors / model | not settled: both still drift 2.48 / 2.57 ps per 100 ns at the gear change | 0.137 / 0.079 | 0.201 / 0.201 |
| settled error in the acquisition gear, transistors / model (ps) | (not settled) | -7.40 / -4.37 | -10.24 / -9.70 |

**What it shows.**
- The settle times follow dilaro.standby.settle_time, the rule of the model's lock_run and of the relock
  (the mean of the last 20 errors, a stretch of 20 within 10 ps, and no drift of more than 10 ps over
  0.5 us at the end). At slow neither side has settled by the gear change, and both drift alike (2.48 /
  2.57 ps per 100 ns): the slow corner's acquisition tail, in the model as on transistors. About the same
  operating point the model's acquisition takes the transistors' time to within 10 ps at fast (0.201 us
  both); at tt the transistors overshoot (+33 ps at 0.105 us, after -113 ps) and
  settle 58 ns later than the model, which does not overshoot: the largest differences (33-56 ps) lie in
  the first 50 ns, where the acquisition gear's pulses (1.9 mA through R/4) move vctrl by 100-200 mV a
  cycle, beyond the pump tables' linear reading of a cycle.
- The acquisition gear's settled error differs by 3 ps at tt and 0.5 ps at fast (5.5 ps at slow with
  the start below): the model's gear offsets come from mdl_pfd.sp's block run with ideal 50 ps edges, which the
  counters' own fb moves by several ps (signoff/pending: pump-gear-gap).
- With the model's own table (not scaled) the comparison would start from another oscillator: at slow
  the table's lock point lies 89 mV below the deck's.

**With a start from the preset voltage** (tried and reverted, docs/notes/loop-preset-start.md; by-hand runs
build/runs/pre-slow and pre-fast, remeasured with this comparison): slow peak 144.4 / 144.4 ps, largest difference 31.1 ps at
0.066 us, within 10 ps from 0.323 / 0.297 us (transistors / model), settled -3.63 / +1.98 ps; fast peak
145.6 / 122.7 ps, largest difference 22.9 ps at 0.028 us, within 10 ps from 0.246 / 0.240 us, settled
-10.23 / -9.70 ps (slow settled -3.75 / +1.88 ps by settle_time's rule). The model's acquisition time
agrees within 26 ns at slow and 6 ns at fast.
