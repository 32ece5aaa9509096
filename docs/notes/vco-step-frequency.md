# The oscillator's frequency depends on the simulator's step: the loop deck's lock point and the model

**Seen.** The model's step comparison (model_error_pct) read 13.52 % at slow against 3.85 / 3.19 % at tt /
fast (CI's clean-clone run of commit cfb79dc). In the same run the loop deck locked the varactors' node at
0.8602 V at slow (band 7), where the model's oscillator table (the tuning bench, benches/blocks/vco_tune.sp)
puts the lock at 0.7712 V; at tt 0.8884 against 0.8446 V (band 9), at fast 0.8404 against 0.8438 V (band
10). The table's gain at the deck's lock point is 144 MHz/V at slow, against 200 MHz/V at its own: the
model compared a loop of another gain.

**Cause, measured.** Two parts, and a third not yet found.
- The kit's trapezoidal rule slows an oscillator by a known amount at a fixed step h: it runs at
  f_d = atan(pi f h) / (pi h), about f (1 - (2 pi f h)^2 / 12). The tuning bench at 2, 4 and 8 ps of
  maximum step (runs build/runs/warp/{tt,slow,fast}-b*-h*, vctrl 0.9 V, 2026-12-21): tt band 9 3.91949 /
  3.91709 / 3.90757 GHz, slow band 7 3.92936 / 3.92695 / 3.91735 GHz, fast band 10 3.92014 / 3.91772 /
  3.90820 GHz. Corrected by tan(pi f_d h) / (pi h), each corner's three runs agree within 30 ppm (3.9202
  / 3.9301 / 3.9209 GHz; uncorrected they spread by 3000 ppm). So the tables (4 ps) read the oscillator 0.081 % slow, and the loop deck
  (8 ps, and its accepted steps are 7.8 ps on average over 1.7-1.9 us at every corner) runs it 0.32 %
  slow. The same on the oscillator with the divider on its tank (benches/blocks/div_tank.sp, slow, band
  7, 0.86 V): 3.91633 / 3.91394 / 3.90442 GHz at 2 / 4 / 8 ps, 3.9171 GHz corrected (within 40 ppm).
- The tank's loads: the tuning bench stands 20 fF a side for the prescaler; the oscillator with the
  divider chain and the top's 10 fF routes (div_tank.sp) runs 0.18 % (slow, band 7, at 0.771 and 0.86
  V), 0.16 % (tt, band 9, 0.8884 V) and 0.13 % (fast, band 10, 0.8404 V) slower than the tuning bench at
  the same step.
- Against div_tank.sp at the deck's lock voltage, the deck's oscillator (at lock, N fref exactly) runs
  0.196 % slower at slow, 0.062 % slower at tt and 0.153 % faster at fast. The step alone would make it
  0.24 % slower everywhere: a part of +0.04 / +0.18 / +0.39 % (slow / tt / fast) remains unexplained.
  The tank's swing and common mode in the deck at slow (0.469 V, 1.006 V at 1.3-1.5 us, the standby deck)
  equal div_tank.sp's (0.467 V, 1.006 V). An R3 and C3 in place of the ideal control source moved
  div_tank.sp by +0.04 % only (run build/runs/tankchk-slow/r3c3). Not yet run: the tank with the bias
  block's own currents into the prescaler and the buffer in place of the ideal 50 uA.

**What changed.** The loop bench prints, beside the row's figure and judged by no row:
- deck_lock_offset_pct, the model's table at the deck's lock voltage against N fref: +0.399 / +0.222 /
  -0.018 % at slow / tt / fast on cfb79dc's waves;
- model_error_deck_point_pct, the step comparison with the model's oscillator scaled to lock where the
  deck's locks (benches/loop.py deck_point_params): 2.21 / 1.21 / 3.22 % (model_error_pct as before:
  13.52 / 3.85 / 3.19 %). The model's loop dynamics agree with the transistors' about the same operating
  point; the 13.5 % at slow was the operating point's gain.
Both remeasured on the waves of cfb79dc's CI run (`benches/loop.py --remeasure`, build/runs/remeas-C, every
other figure identical).

**Not changed, pending (signoff/pending: osc-table-vs-loop).** The model's tables still read the tuning
bench at 4 ps with the 20 fF estimate: 0.08 % slow for the step, 0.13-0.18 % fast for the loads, so the
model's lock points and gains at its rows are those of an oscillator about 0.1 % off the circuit's. The
loop deck's 8 ps step, which sets its cost, slows its oscillator by 0.32 %: with the unexplained part, its
lock points lie +89 / +44 / -3 mV from the tables' (slow / tt / fast), and at slow the band's gain there
is 144 against about 200 MHz/V at the tables' own. A 4 ps deck would cost about twice the CPU.
