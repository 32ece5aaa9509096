# The oscillator's start phase: against noise, the fine delay's code and mismatch

Issue 20, item 1. Before this change the tank restarted from its park, both nodes at one voltage, with the
header and the tail coming up together: nothing differential existed at the start, so its phase came from
the first nanoseconds of growth from a balanced state, that is from noise (the issue measured a circular
spread of 72 ps over 8 seeds with the tank's noise added; uniform over a period gives 73.6). No
calibration can cancel that.

## What was built (blocks judged here, not yet in the top: docs/notes/vco-hold-capacitance.md)

- **dilaro_vcohold: the start hold, on the tank beside the oscillator.**
  - With en = 1 and its hold = 1, a clamp (NMOS, 24 x 5 um) shorts the tank while the pairs bias up, and
    a preset (PMOS from vdd into ta, NMOS from tb to vss) drives about 1.5 mA through the coil.
  - The hold falls on the second rising edge of its clock (refw) after en rises. Two of
    dilaro_counters' TSPC cells and a keeper do this, and the tail mirror's gate is then within 1 mV of
    its final value.
  - The clamp and the preset open together and the coil's current flows into the tank's capacitance, so
    the oscillation starts from tens of mV with the phase of that edge. The tank's kT/C noise is about
    60 uV.
  - With en = 0 the clamp and the preset are off (the park holds the tank in standby).
- **dilaro_fdel: the fine delay line** from the reference to refw. It has a 6-bit code, 63 steps of
  6-10 ps, and a range of 427 / 470 / 398 ps at tt / slow / fast (docs/notes/fdel-unit-polarity.md).
  - In the fb runs below the divider's retimer (dilaro_divsync) is clocked by refw too, so the line moves
    the tank's start and the divider's release together. They keep a fixed relation, with no race of the
    release against a tank edge at any code.
  - The code is to come from the logic's calibration (item 2, not built).

## The sweep

benches/wake_start.py (`make wake-start`) runs the line, the hold and the oscillator, with its coil and the
tuning bench's loads, from a bench reference. The control voltage is held at 0.9 V, band 9.

- **Noise.** The tank's noise is a seeded Gaussian current across the tank (trrandom, a new value every
  5 ps, seeded by `.option seed`), sized from .noise.
  - benches/blocks/wake_start_noise.sp gives the devices' noise referred to a current across the tank. The
    sweep takes the larger of the held point's and the released balanced point's:
    2.40 / 2.15 / 2.72 x 1e-11 A/sqrt(Hz) at tt / slow / fast, i.e. 7.6 / 6.8 / 8.6 uA a sample.
  - Every transient of the sweep has the noise on.
- **Runs at each corner:** 8 noise seeds at code 32; 8 codes (0, 9, ..., 63) at seed 1; 5 samples of the
  kit's mismatch (MC_MM_SWITCH = 1, seeds 101-105, noise on).
- **Results:** by-hand run build/runs/wake-start9 (2026-12-22, the blocks as committed, the oscillator
  as in the top with mult = m). Figures are from the schematics, noise from simulated device noise.

| corner | start spread, 8 seeds | start - refw over 8 codes | slope | mismatch: first crossing | mismatch: grown phase |
|---|---|---|---|---|---|
| tt   | 0.251 ps rms (5964.17-5964.92) | within 0.30 ps | 1.0000, monotonic | -0.41 +1.59 +0.34 +1.04 +0.82 ps | -2.1 +0.3 +0.4 -0.7 +6.5 ps |
| slow | 0.445 ps rms (6301.80-6303.09) | within 0.57 ps | 1.0005, monotonic | -0.48 +1.35 +1.89 +0.57 +1.83 ps | -2.2 +0.6 +0.5 -0.5 +6.2 ps |
| fast | 0.115 ps rms (5760.44-5760.80) | within 0.13 ps | 0.9998, monotonic | -1.43 +1.87 -1.75 +3.63 -2.32 ps | -2.1 -0.6 -0.4 +1.5 +0.3 ps |

What the columns hold:
- **Start.** The 20th rising zero crossing after hold's fall, against the releasing reference edge. Its
  rms over the seeds is the bound of item 1 (1 ps).
- **Mismatch, first crossing.** The first rising crossing after hold's fall: the start's own phase. Within
  4 ps at every corner.
- **Mismatch, grown phase.** The grown tank's crossing referred back with that sample's own grown period.
  It moves 6.5 ps at most (seed 105). With the oscillator's mult not given (wake-start2 to wake-start6)
  it moved up to 20 ps: each multi-finger instance then drew the mismatch of one finger, and a sample's
  grown frequency differed by up to 2 % from the nominal.
- **Static offsets.** In the loop the held control voltage sets the grown frequency. What is left for
  the calibration of item 2 is static and per chip:
  - the growth's phase;
  - the line's own mismatch (refw moves -11.2 to +17.2 ps);
  - the hold's flip-flops' (-4.8 to +1.8 ps).

## The first fb edge, with the divider in

The sweep's fb part (benches/blocks/wake_fb.sp) runs the same start with the divider as the top wires it
(prescaler, CML-to-CMOS, counters, fb's divide-by-two) and the logic's warm wake timing: en_core, then
div_rst's fall three clk_logic edges later. It uses the band and the tracking gear's lock voltage that
the model bench picks at each corner and N. The first fb edge is corrected to N fref for what the bench
source's control voltage leaves of the frequency (a fixed count of tank cycles from the start).

Results, by-hand run build/runs/wake-start9 (2026-12-22), noise seed 1. The table gives the first fb edge
less the nearest reference edge. wake-fb2, with the hold inside the oscillator, was within 70 ps of these
and had the same slopes.

| corner, N | code 0 | code 21 | code 42 | code 63 | slope on the line's delay |
|---|---|---|---|---|---|
| tt, 25   | +543.0 ps | +681.8 | +825.2 | +967.5 | 0.9936 (within 2.0 ps) |
| tt, 26   | +312.3 ps | +452.0 | +596.7 | +736.9 | 0.9949 (1.6 ps) |
| slow, 25 | +884.8 ps | +1037.9 | +1196.0 | +1352.1 | 0.9931 (2.0 ps) |
| slow, 26 | +662.8 ps | +816.1 | +972.9 | +1128.4 | 0.9890 (2.7 ps) |
| fast, 25 | +294.6 ps | +425.8 | +559.4 | +690.9 | 0.9989 (0.5 ps) |
| fast, 26 | +69.9 ps | +200.0 | +334.2 | +465.8 | 0.9982 (0.6 ps) |

- **One for one.** With the divider in, the first fb edge moves with the line's code one for one and
  monotonically at every corner and N: the divider's release rides on the same refw edges as the tank's
  start, so no code races a tank edge.
- **The residual before calibration.** At code 0 it is +70 to +885 ps: late at every corner and N.
  The line's base delay (330-550 ps) precedes the divider's release.
- **What the calibration needs.** The line alone can only add delay, so the calibration (item 2) needs a
  whole-cycle trim that moves the first fb edge earlier by 1 to 4 tank periods, after which the line's
  range (1.55 periods or more at every corner) always reaches the reference. Examples:
  - slow, N = 25: 4 periods (-1024 ps), leaving -139 ps for the line to add;
  - tt, N = 25: 3 periods (-768 ps), leaving -225 ps;
  - fast, N = 26: 1 period (-246 ps), leaving -176 ps.

## Attempts on the way (build/runs/wk, wake-start1 and wake-start2, 2026-12-22)

1. **The clamp.** With 8 fingers the held tank oscillated at 117 mV at tt: the pairs' negative
   conductance exceeded the clamp's. 16 held at tt and fast, but left 0.5 mV growing at slow. 24 settle at
   every corner. The cost is 2.0 % of the top band's top at slow (4.291 to 4.203 GHz, above the range's
   4.08).
2. **The clamp's driver** (an inverter n 4 / p 8 um). pre took 250 ps to fall at slow, so the coil's
   current decayed in the still-conducting clamp and the start grew from about 7 mV.
   - Spread over 8 seeds: 0.55 / 2.12 / 0.25 ps rms at tt / slow / fast, so slow missed.
   - With n 16 um it is 0.25 / 0.44 / 0.09 ps.
3. **The mismatch figure.** The first measure, the 20th crossing against the nominal's, moved by up to
   170 ps at fast (wake-start1): that is the grown frequency's mismatch over 20 cycles, not the start.
   - Referred back with each sample's own grown period (lead), it moved by up to 20 ps (wake-start2 and
     wake-start3, nearly the same).
   - Between those two runs mult = m was given on the oscillator's and the line's multi-finger devices.
     The kit draws one sample an instance and scales it by 1/sqrt(w l mult), so an instance of m fingers
     had had the mismatch of one finger. The varactor's model has no mismatch and no mult.
   - The start's own phase is now judged by the first crossing after hold's fall; the lead is printed
     beside it.

## Not shown here

- The hold and the line in the top: with them there, the fast corner's lock deck failed its lock rule
  (docs/notes/vco-hold-capacitance.md).
- The residual's cancellation (item 2). See the pending rows.
