# Loop bench: the control line ran to the rail and stayed there for 300 ns

Seen: a whole-loop run at tt started with the preset switch closed and the pump enabled. In the first
ns the acquisition gear's 1.6 mA pulses overrode the preset switch (vctrl 0.15 V at 1 ns, 1.3 V at 10 ns);
after the preset let go the control line climbed to 1.78 V although fb ran 1.7 % fast, and came back
only at about 340 ns. An earlier run, whose first cycles happened to pump the other way, locked at once.

Cause, as read from the waveforms (no separate bench has isolated the second part yet): two things. The preset switch (a small transmission gate fed by the bias block's vpreset buffer)
is sized to hold the filter against nothing but leakage, as in the band search, where the pump is off.
The second part of that reading was wrong (see "Correction" below): the pump does not run away above its
compliance.

Fix in the bench: the pump stays disabled (en_cp = 0) while the preset holds the filter, and is enabled
when the preset lets go, as the start-up sequence does after the band search. (The clamp on the trim amplifier that this note
asked for is not needed: see the correction.)

Second attempt (not kept): the operating point taken as the band search's state with the pump enabled
(preset = 1, en_cp = 1 at the operating point, preset released at 1 ns). The pump's acquisition pulses
in the first nanosecond again overrode the preset switch (vctrl 0.15 V at 1 ns), the control line then
ran to 1.78 V within 50 ns and stayed there until about 330 ns, as before; and the operating point,
with the pump's amplifiers biased, printed the varactor's cosh overflow during gmin stepping even with
noopiter. The first fix (pump off while the preset holds) stays, and the runs at the slow and fast
corners with it show the same rail run-away (slow: vctrl at the top for 500 ns, not locked by 1.2 us;
fast: vctrl at the bottom, where the divider then counted about 20 instead of 25). The reading
that the pump's behaviour past its compliance caused this was wrong; see the correction.

Correction (from the review's runs and the pump's DC bench): beyond its compliance the pump recovers by
itself; it does not run away. benches/blocks/cp_dc.sp at slow (run build/runs/pump-cp_dc-slow, the pump
of this issue, whose trim and legs are the first cut's) gives an up current that falls as vctrl rises
past the matched window: 97.8 uA at 1.40 V, 87.7 uA at 1.50 V (tracking), 1.564 / 1.404 mA (acquisition),
while the dn current stays at 99.3 uA / 1.589 mA, so a control line above the window is pulled back down,
not up. The rail runs had two other causes: the first-cut pump's enable order (the sinks were on ~100 ns
before the sources, so the first cycles pumped the wrong way: see the note on the pump's enable order)
and the acquisition gear's 1.6 mA through R/4 (3.1 kohm, 5 V for a steady current): any phase error over
~0.6 ns drives the control line to a rail for as long as it lasts, whichever way the pump is matched.
