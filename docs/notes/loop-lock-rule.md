# Loop bench's lock rule: what the review's synthetic runs showed

Seen: the review fed the loop bench's `locked` synthetic runs that it read as locked. The rule then
(the last 20 phase errors, 128 ns, within 10 ps of the mean of the last 10, the means of the last
two groups of 10 within 1 ps, acq low) read locked = 1 on: the tracking gear's slow tail (320 ns)
with 6 ps left 20 cycles before the end (its two group means 0.99 ps apart); a drift of +-14 ppm
(0.9 ps between group means 64 ns apart); a +-9 ps alternation from cycle to cycle (inside the
10 ps); a divider stuck at 26 with N = 25 (the output was not looked at); and the IP's locked pin
low (not read). Each was rerun on the first cut's functions in a scratch run, on the synthetic runs
of tests/test_loopwave.py: locked = 1 on every one. The bench's own helpers in benches/loop.py
(model_error, reference_rises, reference_pwl, pinned_start) had no test at all.

Cause: the rule judged 1.6 of the tracking gear's time constants (80 ns, 1/(2 pi 2 MHz)), bounded
the drift only between two short group means, bounded each error's spread loosely, and read
neither the output's frequency nor the IP's locked pin.

Fix (dilaro/measure.py, dilaro/loopwave.py; tests/test_measure.py, tests/test_loopwave.py,
tests/test_loopbench.py): lock is judged on the last 38 reference cycles (243 ns, LOCK_HOLD_S =
three time constants): every cycle in the tracking gear and with the locked pin high, the last cycle
to the window's end; the least-squares line through the errors moves at most 1 ps over the window
(4.2 ppm of fb's period); every error lies within 0.8 ps of that line (a +-0.8 ps alternation is a
-40 dBc sideband at fref/2 at 3.9 GHz; the runs' settled errors spread 0.13-0.44 ps); and the output,
outp - outn with 50 mV of hysteresis, has exactly N rising edges in each fb cycle of the window and a
mean period within 10 ppm of 1/(N fref). Each review case is a test that reads locked = 0, beside
its passing neighbour (0.5 ps of tail left, 3 ppm, +-0.5 ps, N = 26 at 26). model_error now checks
the model's edge times against the transistors' edges (it ignored them), pinned_start refuses a node
whose value is not a number (it left such a node unpinned), and reference_pwl refuses points that go
back in time.

Left: a window centred on the overshoot of a large gear step reads a flat line; the model (commit
0c7f2d1's, with that commit's tests/cases/model_params_example.json) with its 17 ps gear step reads
locked 515 ns after the change with about 4 ps of the slow tail still to go. For gear steps of 1-10
ps (the extracted loop's were -0.6 to 7 ps) it reads locked 300-470 ns after the change, hence
LOCK_AFTER_GEAR_S = 480 ns for sizing the bench's window. No ngspice run was made for this note.
