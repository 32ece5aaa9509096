# Pump layout: vctrl shorted to dum where two blocks' tracks meet

**Seen.** The first signoff run of the drawn pump (`signoff run signoff/dilaro_cp.toml --only drawn`,
build/signoff/dilaro_cp) passed DRC (Magic and KLayout) but failed LVS: "64 nets in the layout, 65 in
the schematic; in the layout, port vctrl also has 1 cap_mim_m3_1 bottom plate, ... unmatched nets of
the schematic: dum".

**Cause.** The trim amplifier and dummy buffer sit right of the leg array, and a corridor of metal3
spines between them joins the array's tracks to the block's. The block's NMOS gate channel (G2n) lay at
the same heights as the switch rows' channels (BCp, BCn), and in the corridor both sets of tracks run
over the same x: G2n's vctrl track (y -26.95 um) and BCn's dum track (y -27.25 um), each 0.3 um wide,
touched from x 153.2 to 154.4 um. Touching metal of two nets is a short, not a spacing error, so DRC
was clean.

**Fix.** The block's PMOS strips were narrowed to a width of at most 5 um (more fingers: MPt, XBpt and
XTpt as 10 fingers of 5 um, XBn3/4 as 4 fingers of 4 um, XBo as 20 fingers of 4 um), which lifts its
gate channels above the switch rows' channels; where they still meet the corridor, no two nets' tracks
share a height. The script now stops with an error when two tracks of different nets, in any channels,
come within 0.59 um in height over overlapping x. signoff then matched the layout (117 devices and 10
ports).
