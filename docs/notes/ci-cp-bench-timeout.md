# CI: the pump's mismatch bench ran past its own ten-minute guard

Seen: CI on a clean clone of commit 3a3aeaa (2026-12-19), the first run with both configurations'
signoff runs started at once: signoff/dilaro_cp.toml ended SIGNOFF FAIL, cp_mismatch "2 of 3 runs gave no
value": at tt, `cp_window.sp ran past 10 minutes` (benches/cp.py), 606 s into its spec group.

Cause: benches/cp.py gave its ngspice run a guard of 10 minutes, while the bench's bound in
signoff/dilaro_cp.toml is 30. The deck is two DC sweeps of 91 points on signoff's own extraction of the
pump, every finger a device (695 MOSFETs and their wiring), which already took 8-9 minutes a corner under
the load of the earlier CI runs; with the pump's configuration now beside the whole loop's three
transients, the flow and the model benches, tt passed ten.

Fix: the guard is 28 minutes, under the bench's bound, so that a hang still ends with the run's own
message. The CI run was stopped and started again on the fixed commit.

Seen again: a clean-clone CI run of 0c7f2d1 beside other work (load 15-28 on 8 cores for its first 40
minutes) failed both configurations: cp_window.sp ran past the 28-minute guard at tt, and the loop
bench's probe past its 30-minute guard at tt and slow.

Cause, the second time: a guard by seconds inside a bench fails a run because the machine is busy, not
because the run is wrong; and the pump's DC sweeps ran on signoff's unjoined extraction (a transient
took 151 s against 26 s on the joined one).

Fix: no run has a time-out of its own any more (dilaro.spice.run keeps only its once-a-minute progress
line; signoff's minutes of each bench bound it); the pump's bench joins the parallel fingers of the
extraction signoff gives it (dilaro.extracted, the step that make extract-cp makes for the other benches).
(An `extracted` key for the cell in signoff/dilaro_cp.toml was tried first: `signoff extract` of that
configuration, which make extract-cp runs to make the joined file, then asked for the file it was about
to make, and failed on a clean clone.)
