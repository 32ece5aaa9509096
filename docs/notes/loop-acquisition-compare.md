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
| within 10 ps of its own settled error from (us), transistors / model | 0.540 / 0.547 | 0.137 / 0.079 | 0.201 / 0.201 |
| settled error in the acquisition gear, transistors / model (ps) | -5.38 / +0.10 | -7.43 / -4.37 | -10.27 / -9.70 |

**What it shows.**
- About the same operating point, the model's acquisition takes the transistors' time to within 10 ps at
  slow and fast (within 7 ns); at tt the transistors overshoot (+33 ps at 0.105 us, after -113 ps) and
  settle 58 ns later than the model, which does not overshoot: the largest differences (33-56 ps) lie in
  the first 50 ns, where the acquisition gear's pulses (1.9 mA through R/4) move vctrl by 100-200 mV a
  cycle, beyond the pump tables' linear reading of a cycle.
- The acquisition gear's settled error differs by 5.5 ps at slow (model +0.10, deck -5.38 ps) and 3 ps
  at tt: the model's gear offsets come from mdl_pfd.sp's block run with ideal 50 ps edges, which the
  counters' own fb moves by several ps (signoff/pending: pump-gear-gap).
- With the model's own table (not scaled) the comparison would start from another oscillator: at slow
  the table's lock point lies 89 mV below the deck's.

**With a start from the preset voltage** (tried and reverted, docs/notes/loop-preset-start.md; by-hand runs
build/runs/pre-slow and pre-fast, remeasured with this comparison): slow peak 144.4 / 144.4 ps, largest difference 31.1 ps at
0.066 us, within 10 ps from 0.323 / 0.297 us (transistors / model), settled -3.63 / +1.98 ps; fast peak
145.6 / 122.7 ps, largest difference 22.9 ps at 0.028 us, within 10 ps from 0.246 / 0.240 us, settled
-10.22 / -9.70 ps. The model's acquisition time agrees within 26 ns at slow and 6 ns at fast.
