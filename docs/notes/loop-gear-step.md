# Loop: the acquisition gear settles 20 ps away from the block bench's offset

Seen: the whole loop at tt (run build/runs/lead-loop-tt, schematic): the acquisition gear settled at
fb - ref = -30 ps (flat from 800 to 1120 ns), the tracking gear then moved towards about -3 ps with a time
constant of about 200 ns. The PFD + pump + filter bench gives -11.6 ps (acquisition) and -8.5 ps
(tracking) at tt (benches/blocks/pfd_cp_gears.sp, runs build/runs/pump-t-pfd_cp_gears-tt), a gap of
3.1 ps against the loop's 27 ps. The gear kick follows that gap, not the gear switch's charge
(0.02 fC, benches/blocks/lpf_gear.sp).

Cause: not found in this session. What the loop has and the block bench has not: the divider's fb edges
(slower than the bench's ideal copy of ref), the oscillator's charge at 2 f0 through the varactors on
vc3 (R3 is now one 0.7 kohm unit, C2 1.1 pF), and, in acquisition, vctrl steps of tens of mV per pulse
on the smaller C2, which the dummy buffer does not follow (10.5 mV off in acquisition at tt,
docs/notes/cp-dummy-buffer.md): the charge shared at each steering then differs by gear.

Next: run pfd_cp_gears.sp with the loop's real fb edge (the divider's output stage as the driver) and
with the 2 f0 charge injected at vc3, to split the 20 ps between them; then stiffen the dummy buffer
for acquisition steps or raise C2.

Answered (next session): both parts found. The 20 ps common shift is the divider's fb edge (its single
1/2 um output stage rose in ~145 ps against the reference's 30 ps, and the PFD reads a slow edge late:
docs/notes/div-fb-edge.md). The tracking gear's climb after the switch was a charge loss on the C1 node
inside the simulator, from the loop deck's `bypass=1` (docs/notes/loop-bypass-charge.md); with the
divider's real fb stage in the PFD + pump + filter bench the gears sit 3.4 ps apart at tt, as before.
