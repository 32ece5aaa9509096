# Netlist check: ngspice reads more of a deck than the first reader did

Seen: the netlist check read only a stand-in loop deck (band 8, never run), and its reader differed
from ngspice 45 where it matters. Tried against ngspice 45 on small decks with no kit (the cases of
tests/cases/ngspice_reading, run in the test suite): text after `.end` (or `.END`) is read and
simulated (R2 and R3 after `.end` carried current); `R2 1 0 2k$ 5` is a 5 ohm resistor (0.201 A
from 1 V), where the reader, which cut a line at any "$ ", saw 2 kohm; `;` and `//` start a comment
anywhere, `$` only after a blank, a tab or a comma; a relative `.include` inside an included file
is taken from the folder ngspice runs in first (x.inc of the run folder, 500 ohm, not the one beside
the including file, 1 kohm); a `;` inside a quoted .param string stops ngspice (fatal error), while
in a .control block a quoted string keeps its `;` and `$`.

Cause: the reader followed the SPICE rules of thumb (`$ ` and ` ;` comments, `.end` ends the deck,
includes beside the including file), and only the stand-in deck was read.

Fix: dilaro.netcheck's reader follows ngspice 45's rules above (and refuses a line it can't read
the same way: a netlist comment inside quotes, a backslash continuation, an include path with ~ or
$), and dilaro.spice.run reads every deck, with its run folder's .spiceinit, before ngspice starts.
Every deck that a CI run of the unchanged tree (commit 5da6b06, read with `python3 -m
dilaro.netcheck` while that run was still going) had written passes: 147 of 147 (0.19 s CPU a deck on average), the loop bench's
operating point, transient and standby decks at tt, slow and fast, its band search and block runs,
the model bench's block runs at three corners (pump, PFD, filter, varactor, gear switch, lock
detector, the standby's hold and wake, the band tables), the match bench's mismatch sample and the
pump bench's windows; the model bench's later decks (divider window and tank, ISF, noise) were not
written yet and were read only as the benches' code builds them (tests/test_netcheck.py). The first
reading takes about 0.7 s CPU in a process (the kit's standard-cell library is parsed once), each
later deck 0.1 to 0.3 s.
