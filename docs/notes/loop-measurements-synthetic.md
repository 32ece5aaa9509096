# Loop bench measurements: what synthetic signals showed

Seen: the review of the first cut fed the loop bench's measurements synthetic signals that the tests
did not cover. The nearest-edge pairing of phase errors wrapped a cycle slip silently and read fb at
1.25 or 2 times the reference rate as valid errors (one test asserted the 2x case). `locked` judged the
last 20 errors against their own mean, so a ramp from 0 to 19 ps read locked. `gear_kick` took the
worst later error against the 10 before the switch, so a residue of acquisition (-49 ps, still
falling) plus a 17 ps gear step read 75 ps. The reference spur was right only because the window held
a whole number of periods of the varactors' 2 f0 ripple: 0.3 % off that, or a 1 mV drift across the
window, moved it by 1.5 dB. The bench's own choices (which column is ref, which edges count, the power
window over the last 100 ns) had no test at all, and the netlist check let ideal parts through
(a 1 uF wire load, a MIM with m = 1e6, and seven other ways).

Cause: each measurement had been tested only on the signals its author expected; none was fed the
wrong rate, a slip, a ramp, an unsettled switch, an off-grid ripple, swapped columns or a planted
ideal part.

Fix (dilaro/measure.py, dilaro/loopwave.py, dilaro/netcheck.py; tests/test_measure.py,
tests/test_loopwave.py, tests/test_netcheck.py): each reference edge owns the interval half a period
either side and must hold exactly one fb edge, else the slip is named; lock needs every one of the last
20 errors within 10 ps of the settled value (mean of the last 10), the last two 10-cycle means within
1 ps and the tracking gear; the kick needs the 10 errors before the switch within 3 ps and is taken
over the 40 cycles after it, with the gear step beside it; the spur window has its least-squares line
removed and a Hann weight (its exact integral on the piecewise-linear waveform); the glue lives in
dilaro.loopwave with waveforms in tests/cases/wave_*.txt; the netlist rule is stated in netcheck's
docstring with one test per refusal. Each of the review's synthetic cases is now a test. The first
cut's functions, fed the tests' signals in a scratch run, read: fb at 2x, +37 ps every cycle; fb at
1.25x, errors wrapping between -2.5 and +1.3 ns with no error raised; the 0-19 ps ramp, locked = 1; the
tests' -49 ps residue plus 17 ps step, a 37 ps kick; the spur 0.3 % off grid, -86.0 dBc for -87.5, and
with a 1 mV drift, -86.5 dBc. (A slow slip past half a period, the third phase-error test, it did
catch.) No ngspice run was made for this note.

Left: linear interpolation of a 35 mV 2 f0 ripple across uneven steps of 2-8 ps is itself a noise of
about +-0.1 dB on a -87.5 dBc spur (seen on seeded random steps in the spur tests' scratch runs; steps of
1-3 ps bring it under 0.02 dB); ngspice's steps at the bench's 8 ps maximum are mostly even, which
moves that error away from fref, but that is not measured here.
