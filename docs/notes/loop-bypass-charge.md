# Loop: the C1 node lost charge in the simulator (ngspice's device bypass)

Seen: the whole loop at tt (schematic, benches/loop.py, run build/runs/lead-loop3-tt; the same deck
re-run with up, dn, vbp, dum, vrep and the C1 node saved, build/runs/lead-dbgloop-tt) settled in the
acquisition gear at -30 ps, then in the tracking gear climbed to +14 ps and was still rising at the
phase step. Through the tracking gear the up pulse grew 33-39 ps wider than dn (the pump pushing charge
into the filter), the 4-cycle mean of vctrl - v(C1) stayed at 4.8-5.5 mV (0.55 uA into C1 through R),
and yet v(C1) fell by 5.4 mV over 230 ns, as if 1-2.5 uA left the C1 node. The PFD + pump + filter
bench with the divider's own fb output stage (a copy of the counters' last two inverters, its load and
the fb_cnt flop; the reference's 30 ps edges) gave -28.9 ps (tracking) and -32.3 ps (acquisition) at
tt: the loop's acquisition agreed, its tracking gear did not. The filter at DC (vctrl held at 0.906 V,
tracking gear) leaks 0.4 pA; the oscillator's varactors take no DC through R3 (the 4-cycle mean of
vctrl - vc3 within +-0.05 mV); a 7.8125 GHz current of 2.2 mA injected at vc3 (the oscillator's 110 mV
peak-to-peak at 2 f0) moved the bench's offsets by less than 0.6 ps.

Cause: the loop deck carried `.options bypass=1`, set in the first cut of the bench for speed. With
bypass on, ngspice skips the evaluation of a device whose terminal voltages changed by less than its
tolerances (reltol 1e-3 of 0.9 V, about 0.9 mV) and keeps its old currents and charges. The C1 node
moves by microvolts a step, so the switches, dummies and preset switch on it (about 0.2 pF of junction
and gate charge) were frozen between evaluations and charge was lost. A filter-only transient at tt
(C1 node starting 6 mV below vctrl, 300 ns, the loop's options) shows it: with bypass=1 the source
delivered 89.1 fC and C1 gained 12.6 fC; with bypass=0, or ngspice's default, 68.36 fC against 68.38 fC.
The simulator's leak is 16 times smaller against the acquisition gear's pump, which is why acquisition
agreed with the bench and the tracking gear did not; it is no property of the circuit.

Fix: the loop bench runs with bypass=0. The block benches never set it (ngspice's default conserves
charge in the same test). The gear step, lock and static error figures of every loop run before this
fix are void; docs/notes/loop-gear-step.md is answered by this note.
