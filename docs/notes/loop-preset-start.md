# Loop bench: the acquisition started from a filter the preset had not reached

**Seen.** Window A's acquisition compared with the model (the loop bench's acq_* figures, on the waves of
CI's clean-clone run of commit cfb79dc) started far from where the band search leaves the loop. At the
preset's release (203 ns) the filter was not at the preset voltage: at slow C1 sat at 0.923 V, vctrl at
1.005 V and the varactors' node at 1.015 V against vpreset 0.843 V, so the oscillator ran 0.94 % fast
(the tables' reading) where the band leaves 0.33 %; at tt C1 was 18 mV above (0.901 / 0.883 V) and
vctrl 107 mV above, at fast 15 mV and 39 mV.

**Cause.** Two, both of the forced band's start, which the loop bench uses (the register driver writes
band_force and the band; the search is the bench's own runs):
- The operating point is taken with the logic in reset: the filter floats and sits near the supply (1.66 V
  at slow, op/op_nodes.txt of that run). With band_force the sequencer holds the preset for only 154 ns
  after the bias block starts (en_core at 49.5 ns, the release at 203 ns: BIAS_WAIT and PUMP_WAIT), and
  the preset buffer brought C1 from 1.21 V at 100 ns to 0.92 V at 200 ns (a time constant of 60-75 ns at
  slow). In the design's own start the band search holds the preset for tens of microseconds first.
- The pump is enabled PUMP_WAIT (4 clk_logic cycles, 51 ns) before the preset's release, while fb runs at
  an arbitrary phase and then, for 13 ns, is held by the divider's reset (up on without fb): its pulses
  lift vctrl by about 100 mV against the preset switches (at slow vctrl 0.94 V at 150 ns, 1.07 V at 195 ns).

**Fix (bench).** The transient's pinned start holds the filter's nodes (C1's, the zero resistor's string,
vctrl, vc3) and the bias block's preset output at the preset voltage measured at this corner
(benches/loop.py preset_filter): the state the band search leaves. The forced band's short preset and the
pump's enable under a held divider are design matters, not changed here (signoff/pending: band-force-preset).

**Measured.** (filled from the by-hand runs below)
