# Pump layout: the NMOS mirror's ratio moved with the fingers' width

**Seen.** The first layout that passed DRC and LVS gave, extracted (`signoff extract`, capacitance
only) and run in a copy of cp_dc.sp that includes the extracted pump (tracking gear, output held at
0.9 V): up / dn 105.48 / 105.64 uA at tt and 107.95 / 108.18 uA at slow, against 99.54 / 99.61 uA for
the schematic at tt (runs build/runs/lay-cp-dc-ext1-tt, lay-cp-dc-ext1-slow, lay-cp-dc-sch-tt). The
worst mismatch over 0.4..1.3 V grew from -0.30 % (schematic, tt) to -0.54 % (tt) and -1.08 % (slow),
and at slow the matched window (|mismatch| <= 1 %) shrank to 0.37..1.28 V.

**Cause.** That layout drew the legs' NMOS sources as fingers of W=6.25 (4 a leg) and MNd, the ibias
diode they mirror, with MNf1, MNf2, XBnt and XBs as fingers of W=2.5. LVS compares the merged total
W, which was right, but the kit's models are not proportional in W: with the gate of a 20 uA diode of
the schematic's unit (W=5 L=1), a unit drawn as 0.8 x W=6.25 carries +5.2 / +4.4 / +6.1 % and one
drawn as 2 x W=2.5 -0.6 / -4.2 / +3.0 % at tt / slow / fast (runs build/runs/lay-cp-fingers-{tt,slow,fast}
of a deck of single devices): the mirror from MNd to the legs gained 3 to 9 %. The PMOS side was consistent
(legs, replica and the vbp diode MPd all in fingers of W=10: +1.3 to +2.9 % each, ratio kept), and the
trim follows the NMOS side, so up and down moved together.

**Fix.** Every NMOS unit on ibias is one finger of W=5 L=1, the schematic's own unit (5 a leg; the
odd count is taken up by drain ends at breaks in row D). Extracted again (runs
build/runs/lay-cp-dc-ext-tt, lay-cp-dc-ext-slow): at tt up / dn 99.54 / 99.61 uA at 0.9 V, the window
0.23..1.47 V and the worst mismatch over 0.4..1.3 V -0.31 %, the schematic's figures; at slow
98.95 / 99.01 uA, the window 0.29..1.37 V and -0.77..+0.20 % over 0.35..1.35 V, as the block file's
header gives for the schematic (0.29..1.37 V, -0.75..+0.19 %). Rule kept: a mirror's reference and its
outputs are drawn in fingers of one width; where the schematic's unit allows, that width is the unit's.
