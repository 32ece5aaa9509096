# Loop bench: the control line ran to the rail and stayed there for 300 ns

Seen: a whole-loop run at tt started with the preset switch closed and the pump enabled. In the first
ns the acquisition gear's 1.6 mA pulses overrode the preset switch (vctrl 0.15 V at 1 ns, 1.3 V at 10 ns);
after the preset let go the control line climbed to 1.78 V although fb ran 1.7 % fast, and came back
only at about 340 ns. An earlier run, whose first cycles happened to pump the other way, locked at once.

Cause, as read from the waveforms (no separate bench has isolated the second part yet): two things. The preset switch (a small transmission gate fed by the bias block's vpreset buffer)
is sized to hold the filter against nothing but leakage, as in the band search, where the pump is off.
And above the pump's compliance (about 1.5 V) its replica trim amplifier has no operating point: the
replica's middle node cannot follow vctrl, the amplifier drives the PMOS gate line down, and the up
current grows with the very voltage that should reduce it, until the slow trim node recovers.

Fix in the bench: the pump stays disabled (en_cp = 0) while the preset holds the filter, and is enabled
when the preset lets go, as the start-up sequence does after the band search. Still open in the pump:
a clamp on the trim amplifier's output (or a limit on its range) so that a control line pushed past the
compliance comes back by itself; it stands in the pending list.

Second attempt (not kept): the operating point taken as the band search's state with the pump enabled
(preset = 1, en_cp = 1 at the operating point, preset released at 1 ns). The pump's acquisition pulses
in the first nanosecond again overrode the preset switch (vctrl 0.15 V at 1 ns), the control line then
ran to 1.78 V within 50 ns and stayed there until about 330 ns, as before; and the operating point,
with the pump's amplifiers biased, printed the varactor's cosh overflow during gmin stepping even with
noopiter. The first fix (pump off while the preset holds) stays, and the runs at the slow and fast
corners with it show the same rail run-away (slow: vctrl at the top for 500 ns, not locked by 1.2 us;
fast: vctrl at the bottom, where the divider then counted about 20 instead of 25). So the pump's
behaviour at and past its compliance, not the bench, is what must change; it stands in the pending list.
