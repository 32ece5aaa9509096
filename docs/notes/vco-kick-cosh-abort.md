# The parked oscillator's tuning run aborted on the varactor's cosh: the bench's kick, not the circuit

Seen (2026-12-20): with the header and park in the oscillator (circuits/dilaro_vco.sp), one tuning run of
the model bench's 240 (tt, band 5, vctrl 0.35 V) stopped 0.149 ns into its start: "Error: -809.279 out
of range for cosh" 14 times in the varactor's subcircuit, then "timestep too small". Re-run by hand on
the same deck and cells (a scratch run of 2026-12-20, not kept): the same abort, at the same value.

Cause: the tuning benches start the tank with `.ic v(ta)=1.2 v(tb)=0.8`. ngspice forces those node
voltages through the operating point, and the coil, a short at DC, then carries the 0.4 V across its
series resistance (about 3.8 ohm) as about 100 mA. At t = 0 that current is released into the tank:
the saved waves of the aborted run (a scratch copy, not kept) show ta at -0.54 V and tb at 2.55 V within
60 ps, beyond both rails, with the junctions of every device on the tank forward-biased. Newton's
iterates on such a first cycle are wild; most runs survive them, and which one does not changes with any
small change of the circuit (the earlier note on the parked oscillator found the same lottery under
more Newton iterations, other xmu and chgtol).

Fix: the kick of every bench that starts the tank by .ic (benches/blocks/vco_tune.sp, mdl_cvar.sp,
mdl_div.sp, div_tank.sp) is now ta/tb 0.1 V apart (1.05 / 0.95 V): about 26 mA in the coil, a first
swing of about the running amplitude, no excursion past the rails. The same tuning run then runs through
(a scratch run, not kept: 3.9531 GHz, growth 0.9988 between 6-9 and 11-14 ns, so the amplitude has
settled before the frequency is measured from 6 ns). The loop bench was never affected: its oscillator
starts from en, not from a kick.
