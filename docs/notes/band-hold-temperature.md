# A band searched cold lost lock hot: the PMOS pair's gate capacitance moved with temperature

Seen: the logic searches the band once, at a start, and keeps it through both standbys. At the slow
corner's devices (ss, high R and C) and 1.71 V, the band searched at -40 C (vpreset 0.883 V) no longer
reached N x fref at 105 C inside the pump's matched control range (both gears' up and down currents
within 10 % of their value at vdd/2: 0.334-1.501 V there): for N = 25 band 8 topped out at 3901.3 MHz,
for N = 26 band 5 at 4033.2 MHz. Searched at 105 C, N = 25's band ran at 3907.4 MHz at -40 C already at
the range's bottom (0.215 V). held_lock_ok 0, held_margin_pct -0.72 % (benches/bandtemp.py, the row
band_hold_temp, by-hand run of 2026-12-25 on the tree before the mend); tt and fast reached in every
case (0.44 / 0.95 %). The loop would slip and stay off frequency until the acquisition time-out
restarted the search.

Cause, by runs of the oscillator alone (ss, 1.71 V, band 7, vctrl 0.85 V, -40 against 105 C; scratch
decks with a copy of the core, by hand, build/runs/dec):
- the frequency fell 1.61 % with the coil and 20 fF a side, 1.66 % with the top's loads;
- 1.69 % with the varactors taken out, 1.71 % without the band bank, 1.63 % with an ideal capacitor for
  the fixed MIM: the kit's varactor model has no temperature term in its charge (only its series
  resistance has one), and the MIM's is small;
- 1.41 % with an ideal tail current: the tail's share is 0.2 %;
- 0.87 % with the PMOS pair at 60 um in place of 100, 1.70 % with the NMOS pair at 25 um in place of 50,
  0.43 % with the PMOS at 40 um and the NMOS at 100 um.
So the drift was the cross-coupled PMOS pair's gate capacitance: 2 x 100 um of lvt at its least length
of 0.35 um (35 um2 of gate each, five times the NMOS pair's), a MOS varactor across the tank whose
threshold falls as the die warms, so that it spends more of each cycle in inversion. And vpreset (about
vdd/2) lay near the top of the tuning curve, where a band reached only 0.5-0.9 % above it: too little
for a drift of 1.6-1.7 % plus up to a band step (1.1 % at slow) of the search's quantisation (its result
is the highest code still too fast, so the lock lies 0 to 1 step below vpreset). A band's span inside
the pump's range (3.6-4.0 %) was below twice the drift plus a step (4.5 %): no vpreset could serve.

Fix (circuits/dilaro_vco.sp, circuits/dilaro_bias.sp, rtl/dilaro_band_search.sv):
- the PMOS pair at 60 um (12 fingers of 5 / 0.35 um): the drift falls to 0.9-1.0 % at ss, 1.71 V;
- the band bank's unit MIM at 4.2 um (5.1 before) with its switch at 20 um (30), so that a step is about
  0.75 % (1.1 % at slow before): a band searched at one temperature is too fast by 0 to 1 step, and the
  range a band must hold on one side is a step more than the drift;
- the fixed MIM at 15.2 um (13.5) for the PMOS and bank capacitance given up: the bands span 3.67-4.26
  GHz at slow, 3.84-4.41 at fast;
- vpreset's divider in the bias block at 0.40 of vdd (180 / 120 um; 150 / 150 before), the standby's weak
  hold divider in the same ratio (1000 / 667 um): vpreset 0.69-0.84 V over the corners, both supply ends
  and -40..105 C (0.745 V at slow), so that the search and the preset sit lower in the tuning curve;
- band 0's out-of-band tolerance at 3 counts (4): with vpreset lower, band 0 reaches about 0.9 % above
  its vpreset frequency at slow (1.10 % before), under the 0.98 % that 4 counts let through;
- the park divider at 48 / 62 um (38 / 72), for the common mode's fall (0.94 V at tt in the tuning bench,
  1.05 V before): about 0.98 V by the former divider's ratio, 0.04 V above the common mode where the rule
  asks 0.08; the wake's bench (benches/blocks/vco_wake.sp) has not been run on this core.

Result (by-hand runs of 2026-12-25 on this core with the park at 38 / 72, which no running bench sees;
the worktree wt-p40, build/runs/{bandtemp,model}-C there): band_hold_temp met at every corner, the worst
margin 0.34 / 0.91 / 1.16 % at slow / tt / fast (held_margin_pct, with the bench's four control voltages
a band; at slow the band searched cold reaches 0.34 % above N x fref hot, the one searched hot 0.54 %
below it cold, lock points 0.32-0.97 V); the model bench at slow: range 3.670-4.2625 GHz, overlap 276 %,
tracking bandwidth 2.08 MHz, lock_time 0.848 us, jitter 0.2282 ps (estimate: oscillator 0.088, against
0.112 ps with the PMOS pair at 100 um); at tt and fast the range 3.77-4.37 and 3.84-4.41 GHz (tables).
The tuning bench at tt (16 bands, 0.3-1.5 V; by hand, build/runs/vco_tune-tt-p40, the landed core): 3.764-4.371
GHz, band steps 23.7-31.3 MHz (0.6-0.75 %), Kvco 175-211 MHz/V at 0.9 V, the common mode 0.94 V at 0.9 V.
CI's clean-clone run c28b of 63497ed (the landed core) gave the same band-hold and model figures at slow, and
0.9075 / 1.154 % to spare at tt / fast with three control voltages a held band (docs/runs.md).

Tried and not taken:
- the PMOS pair at 40 um and the NMOS at 100 um, with vpreset at 0.36 of vdd (by-hand runs btC-C): the
  drift fell to -0.5..+0.3 % and band_hold_temp was met (0.32 / 0.83 / 0.86 %), but the tank's common
  mode fell by 0.2 V (vdd less the smaller pair's Vsg) and the varactors' tuning curve with it (their
  gates sit on the tank): its steep part at 0.1-0.85 V at slow left a band 2.3 % of span inside the
  tables' 0.35-1.35 V, and the model bench's +1 % start could not be reached at slow (band 8 topped out
  at 3926.3 MHz for 3945.3);
- the varactors' gates AC-coupled to the tank (2 x 1.5 pF MIM a side) and biased at 0.65 vdd through
  5 Mohm, with that core (scratch decks, build/runs/exp D1, D2): in a short run the curve did not move,
  since the gates' node keeps its charge and self-biases as the swing builds; R_b times the node's
  3.5 pF is 17 us, so every start would drift in frequency for tens of microseconds (a band search's
  window is 6.6 us), and an R_b short enough to settle (50 kohm) puts about -114 dBc/Hz of its noise at
  1 MHz, as much as the oscillator's own, which the slow corner's jitter (0.247 ps against 0.25) cannot
  carry;
- the PMOS pair at 60 um with the old bank (vpreset 0.38 and 0.44 vdd, worktrees wt-a38, wt-a44): the
  band held with 0.03 % to spare at slow, and at 0.44 the model's +1 % start missed at slow;
- more varactor (more span): the filter resistor's noise reaches the phase through the gain, and the
  slow corner's 0.247 ps left no room under 0.25 ps.
