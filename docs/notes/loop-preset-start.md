# Loop bench: the acquisition starts from a filter the preset has not reached (a start at the preset voltage tried and reverted)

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

**Tried (bench), and reverted.** The transient's pinned start held the filter's nodes (C1's, the zero
resistor's string, vctrl, vc3) and the bias block's preset output at the preset voltage measured at this
corner (commit 56b3627, benches/loop.py preset_filter): the state the band search leaves. It is reverted
(see the last paragraph); the forced band's short preset and the pump's enable under a held divider are
design matters, not changed (signoff/pending: band-force-preset).

**Measured** (by-hand runs of this tree on 2026-12-21, the drawn pump extracted, beside CI's run of commit
5da6b06 on the same machine: build/runs/pre-slow, the whole bench at slow; build/runs/pre-fast, a 1.6 us
lock deck at fast; against CI's clean-clone run of commit cfb79dc):

| figure | slow before | slow after | fast before | fast after (1.6 us) |
|---|---|---|---|---|
| release_error_ps (the first error) | +284.6 | +144.4 | -202.6 | -106.1 |
| acq_settle_us (within 10 ps, from the release) | 0.540 | 0.323 | 0.201 | 0.246 |
| acq_peak_ps | 284.6 | 144.4 | 212.0 | 145.6 |
| lock window's drift (bound 1 ps) / spread | +0.87 / 0.08 ps | +0.010 / 0.07 ps | -0.27 / 0.28 ps | not locked at 1.6 us (-1.93 ps) |
| static_phase_error_ps | 3.43 | 1.36 | 4.29 | (not locked) |
| gear_kick_ps (gear_gap_ps) | 0.69 (0.60) | 1.21 (1.06) | 9.13 (8.68) | 8.62 (8.21) |
| ref_spur_dbc, power_mw | -85.4, 15.08 | -86.5, 15.08 | -84.0, 19.99 | (not locked) |
| model_error_pct (deck point) | 13.52 (2.21) | 14.28 (1.18) | 3.19 (3.22) | |
| standby deck: gear change, standby_power_mw | 0.715 us, 0.654 | 0.536 us, 0.654 | 0.625 us, 0.828 | |
| standby deck: relock | none (first error +264 ps) | none (first error +259 ps) | 0.0925 us | |

At slow the lock deck's tail is gone by the step (the line's drift +0.010 ps against +0.87): the old
static error of 3.43 ps held about 2 ps of tail. The fast corner's 1.6 us deck still drifts 1.93 ps
over its last 243 ns (the tracking gear's tail after the gears' 8.2 ps gap), so the step stays at 2.0
us. The standby deck's quick lock changes gear 0.18 us earlier at slow, but its tracking gear was still
walking at the pin (-22 to -15 ps over 1.0-1.33 us; R_track C1 = 0.86 us at slow), and after the wake
(+259 ps) the error crossed to -41 ps and returned at that time constant: no relock at slow
(relock_warm_transistors stays pending). tt was not run by hand.

**CI's clean-clone run of commit 9781401 (that start in every deck), 2026-12-21: exit 1.** The figures at
slow equal the by-hand run's. At tt: locked, model_error_pct 3.94 %, acq_settle_us 0.131. At fast the
lock deck was **not locked** at the step: its errors' line moved -1.09 ps over the lock window (bound 1
ps; -0.27 ps from the former start), the gear kick's tail after the gears' 8.2 ps gap not yet settled at
1.76-2.0 us, so lock_corners failed and static_phase_error, ref_spur and power gave no value at fast. A row
met before was missed: the start is reverted, and the loop decks are again those of CI's run of commit
cfb79dc (the same text but for the include paths, checked against that run's decks at every corner), whose
figures they give. What would let this start in: the fast corner's gear gap closed (signoff/pending:
pump-gear-gap), or the step later (a longer deck).
