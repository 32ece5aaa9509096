# The loop bench's fast corner drifted past the lock rule with the parked oscillator: the step moved to 2 us

Seen (2026-12-20, runs build/runs/W2-fast and W3-fast, the loop bench's first deck with the oscillator's
header and park): locked = 0 at fast, the errors' fitted line moving -2.01 and then -1.68 ps over the 243 ns
lock window before the phase step at 1.65 us (the rule's bound is 1 ps); tt and slow locked (slow at +0.97
ps, just inside). Before the park the same window gave -0.37 ps at fast.

Cause: the tracking gear's slow tail after the gear change at 1.06 us. At fast the gear kick is the
largest (9.1 ps: the gears' static points lie about 5 ps apart, the pending row pump-gear-gap), and the
tracking gear walks that gap off with its integrator (R C1 = 0.62 us); the parked oscillator's different
start (fb - ref -203 ps at the preset's release against -31 ps before) put the window on a steeper part
of the same tail. A part of it was also vpreset, 22-24 mV low while the bias block's diamond had its
tail switches at the sources (moved to the drains: vpreset within 2 mV of before).

Fix: T_STEP_NS = 2000 (benches/loop.py): the window 0.7-0.94 us after the gear change. Runs W4-C and CI:
+0.13 / +0.87 / -0.27 ps at tt / slow / fast, all locked. The rule and its bounds are unchanged; the first
deck is 2.28 us long, still shorter than the standby deck that runs beside it.
