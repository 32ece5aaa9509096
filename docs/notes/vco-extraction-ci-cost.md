# The drawn oscillator's extraction made CI's loop decks too slow to land

**Seen.** The branch vco21b draws the oscillator core (layout/dilaro_vco.tcl there: the kit's generator
cells, LVS matching, its own configuration signoff/dilaro_vco.toml with benches/vco.py, both rows met on
the extraction, both planted faults caught) and puts its joined extraction into every bench, as the pump's
is. Its clean-clone CI (c27c, 2026-12-24, quiet) ran the loop decks at about 19.6 simulated ns a minute
once the model benches had ended, against about 29 for the schematic oscillator in c26b's run of the day:
about 134 minutes projected for the whole run, past CI's 120. It was stopped, and the branch did not land.
A 300 ns lock deck at tt (band 9), the two trees side by side on a shared machine, had shown +18 % (922
against 780 s); the whole decks lose more.

**Cause (not yet isolated).** The joined extraction keeps the schematic's 29 nets but holds 161 capacitors
(the tank's coupling to vctrl, vp, tl, the band bits' lines and the supplies among them) and 91 device
lines against 53 (fingers at a row's ends carry other junction areas and are not joined). Whether the
coupling of the 4 GHz tank into more nodes (more Newton work a step) or the device count costs the most
was not measured.

**Next.** Profile one lock deck on the branch (the coupling capacitors lumped to vss where their far net
is held by a supply or a static logic level; the end fingers joined with summed junctions), within issue
21's 15 %, and land the branch with its CI inside 120 minutes. Until then main simulates the oscillator's
schematic with its wire-load estimates, and vco-drawn stays on the pending list.
