# The loop decks' numerical scatter: any change of the netlist re-draws about 0.3 ps of phase wander

## Seen

CI's clean-clone runs of e7f51c4 and of 5352adf (2026-12-22) ran the same circuit: 5352adf added the
calibration's logic behind a tie cell and kit buffers on new co-simulated pins, and the reference
monitor, none of which moves the loop. Their lock decks' phase errors, averaged over 8 reference cycles,
differ by +-0.3 to 0.45 ps all along the run, from the acquisition (0.2 us) to the step (2.0 us), with no
trend; the lock rule's fitted line over the last 38 cycles moved -0.92 / -1.61 ps at fast, +0.03 / -0.82
at tt and +0.76 / +0.88 at slow. Inside the lock window the residuals about the fitted line have a lag-one
correlation of 0.8 (a wander with a correlation time of about 40 ns, not a cycle-to-cycle noise: the
cycle-to-cycle spread is 0.06 ps).

## Measured

Development runs of 2026-12-22 on copies of the fast corner's lock deck of CI's run of e7f51c4 (band 10,
the register reset values), cut to 520 ns, each compared with its own unchanged copy over the 40
reference cycles from 0.26 us (the acquisition gear, the error about -8.4 ps), one ngspice thread each:

| change to the deck (nothing that the circuit sees) | largest step | errors' difference, rms / largest |
|---|---|---|
| a resistor divider on a node of its own (two resistors, 1 fF) | 8 ps | 0.26 / 0.59 ps |
| a pulse source on a node of its own, period 7.3137 ns (its corners add time points) | 8 ps | 0.49 / 0.87 ps |
| the same, period 5.9113 ns | 8 ps | 0.43 / 1.07 ps |
| the reference as a smooth source without breakpoints (tanh of a sine), with and without that pulse source | 8 ps | 0.45 / 0.90 ps |
| the resistor divider | 4 ps | 0.000 / 0.002 ps |

- So the wander is numerical, and the 8 ps largest step (31 steps a tank period, the trapezoidal rule) is
  what amplifies it: at 4 ps the same perturbation leaves the run unchanged to 2 fs. A reference without
  breakpoints (no step cut to a tenth and no first-order step at its edges) does not remove it.
- The logic's build does not re-draw it: the same 520 ns deck with the co-simulation wrapper and logic of
  the calibration (wsign tied inside the wrapper, its pins unchanged) gives waves equal byte for byte.
- The local error's tolerance is not what decides it: trtol = 20 in place of 7 gives waves equal to the
  unchanged deck's to the last digit (every step is set by the 8 ps bound or a breakpoint, none by the
  truncation estimate), and the resistor divider then moves the errors by the same 0.26 / 0.59 ps.
- Cost: 520 ns of the fast deck took 966 s at 8 ps and 1630 s at 4 ps (x 1.69), eight runs at once on
  8 cores; with reltol = 1e-4 in place of the default 1e-3 the run went about 3.5 times slower and was
  stopped.

## The fast lock deck run on past the step's time

A copy of CI's fast lock deck of e7f51c4 with the reference's phase step left out, run on to 2.6 us
(development run e_cf, 2026-12-22, beside CI), equal to CI's run up to 2.0 us. The lock rule's line over 38
cycles and the errors' mean, at windows ending at:

| window's end | 1.90 us | 2.00 | 2.10 | 2.20 | 2.25 | 2.30 | 2.35 | 2.45 | 2.50 | 2.59 |
|---|---|---|---|---|---|---|---|---|---|---|
| line's movement, ps | -0.80 | -0.88 | -0.90 | -0.96 | -1.08 | -1.23 | -1.69 | -1.74 | -1.44 | -1.00 |
| mean error, ps | -3.70 | -4.11 | -4.43 | -4.81 | -5.02 | -5.31 | -5.62 | -6.26 | -6.61 | -7.09 |

The average of vctrl - v(C1) (the zero resistor's voltage, one reference period at a time) falls from
+0.33 mV at 1.8 us through 0 at about 2.3 us to -0.17 mV from 2.44 us on. So 1.5 us after its gear change,
the fast corner's tracking gear is still in a slow swing: the error passes the -5.5 ps that a tail
draining the gears' gap would settle to, and the zero's voltage goes through zero. A later step would not
give the lock rule a margin at fast, since the line moves by more than 1 ps from 2.25 to 2.55 us. The
tracking gear's slow mode at fast (the gear gap that starts it, and its damping) is what must change.

What the swing is, is not yet known, but it is not the linear loop. dilaro.model.linear_figures on the
fast corner's block figures of CI's run of 8713b81 (band 10, N = 25, the tracking gear: the measured pump
gain, 207 MHz/V at the lock point 0.844 V) gives a crossover of 1.32 MHz with 68 degrees of margin. The
closed loop's slowest poles are a pair at 0.72 MHz with a damping of 0.98, which decay in 0.22 us
(python-control, 2026-12-22). That loop would be settled to a part in a thousand 1.5 us after the gear
change.

A rerun of the extended deck with the pump's and bias block's nodes saved as well (development run
e_diag, its error train equal to e_cf's) shows 100 ns averages from 1.2 to 2.5 us:
- Every bias line is flat to 0.02 mV: the pump's vbp and vbpt, ib_cp and vpreset.
- The dummy node stays 0.30-0.38 mV below vctrl throughout, and the replica follows vctrl.
- vctrl rises from 0.83987 V at 1.2 us to 0.84063 V at 1.9 us, then falls to 0.84022 V at 2.5 us.
- C1 rises from 0.83940 V to 0.84045 V at 2.3 us, then turns.

So the filter and the oscillator's control swing by about 1 mV over about 2 us, ten times slower than the
loop's own slowest mode, while the pump's bias stands still. The model does not walk. dilaro.model.lock_run on the same corner's block figures (the lock deck's
model_params.json with the lock detector's window set to +-31 ps, a 0.3 % start, the register reset
values; 2026-12-22, by hand) changes gear at 0.848 us. Its error then goes from -9.70 ps to an overshoot
of -3.60 ps 0.4 us later, and back to its settled -4.39 ps: within 0.2 ps of that from 1.0 us after the
gear change, and within 0.01 ps from 2.0 us. So the deck's slow walk past -7 ps has no counterpart in
the model's linear loop, its gear kick or its gap.

Not yet tried: the pump's net charge per cycle against the error near the static point, on the drawn
pump in the whole loop. The PFD and pump's gain there may be far below its mean over +-30 ps, which
would slow the loop near lock.

## What it means

- The lock rule (measure.locked: the fitted line moving at most 1 ps over 38 cycles) sees this wander:
  two runs of one circuit differ by 0.1-0.8 ps in it. The fast corner's lock deck has given -0.27, -0.88,
  -0.92, -1.51, -1.59, -1.61 and -1.66 ps over the trees of 2026-12-21/22 (CI's runs and the by-hand runs
  of the wake start in the top), with the loop's start and gear change the same within a picosecond: its
  tracking tail (the gears' static-point gap draining at about 0.37 us) leaves about -1.2 ps over the
  window, so the rule at fast is met or missed by the draw, the landed tree's included; and judged later
  it would move more (above).
- No change of the top or of the co-simulated pins can be judged by one run at 8 ps; a 4 ps deck would
  judge it but costs 1.7 times the loop benches' CPU (CI past its bound).
- What gives the rule a real margin is the circuit's own settling (the gear gap closed, pump-gear-gap;
  the slow corner's acquisition tail, gear-drop-settled), not the simulator.

## Later: the cause (2026-12-23)

The wander is the tank's. At 8 ps the trapezoidal rule's phase lag slows it by 0.33 %. That lag moved
by parts per million as the number of short steps around the reference's edges changed from window to
window, and the tank's phase wandered by about +-1 ps over a microsecond against its control voltage.
The fast corner's slow walk was the loop following that. At 5 ps the same fast deck run on to 2.6 us
settles as the model's does: its line moves -0.20 ps at most from 1.63 us on. The perturbation above
moves its errors by 0.022 ps rms. The loop bench now runs at 5 ps (docs/notes/loop-deck-tank-numerics.md).
