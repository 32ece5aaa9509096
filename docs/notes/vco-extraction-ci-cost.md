# The drawn oscillator's extraction made CI's loop decks too slow to land

**Seen.** The branch vco21b draws the oscillator core (layout/dilaro_vco.tcl there: the kit's generator
cells, LVS matching, its own configuration signoff/dilaro_vco.toml with benches/vco.py, both rows met on
the extraction, both planted faults caught) and puts its joined extraction into every bench, as the pump's
is. Its clean-clone CI (c27c, 2026-12-24, quiet) ran the loop decks at about 19.6 simulated ns a minute
once the model benches had ended: about 134 minutes projected for the whole run, past CI's 120. It was
stopped, and the branch did not land. The next clean-clone run, of the landing tree with the schematic
oscillator (c27d, the same evening), ran the same decks at about 22.9 simulated ns a minute: the extraction
costs about 17 % a simulated ns, as a 300 ns lock deck at tt (band 9) side by side had shown (+18 %: 922
against 780 s), past the issue's 15 %; on this evening's machine even c27d's run projected to about 118
minutes (c26b's of the same tree's decks, the morning's, ran at about 29 ns a minute).

**Cause (not yet isolated).** The joined extraction keeps the schematic's 29 nets but holds 161 capacitors
(the tank's coupling to vctrl, vp, tl, the band bits' lines and the supplies among them) and 91 device
lines against 53 (fingers at a row's ends carry other junction areas and are not joined). The coupling is
not the cost: with every capacitor to a supply, a band bit, an enable or a bit inverter's output moved to
vss (161 capacitors became 59) the 300 ns lock deck at tt took 1149 s and 878 CPU-s against 1152 s and 880
(side by side, by hand, 2026-12-24).

**Next.** The device lines: join the row-end fingers with their junctions summed (exact for the nominal
circuit) and measure again, within issue 21's 15 %; then land the branch with its CI inside 120 minutes.
Until then main simulates the oscillator's schematic with its wire-load estimates, and vco-drawn stays on
the pending list.
