# Warm standby groundwork: the held filter leaks little; the oscillator's start kicks it hard

Update (the same day, later): the park is taken (circuits/dilaro_vco.sp, the header and transmission-gate
park described at the end of this note): the cosh abort came from the tuning benches' violent .ic kick
(docs/notes/vco-kick-cosh-abort.md), not from the park. The hold's figures below were made with ngspice's
default tolerances, which at tt and fast did not resolve the drift: benches/blocks/standby_hold.sp now
sets reltol 1e-6 and vntol 1e-10 and, in the warm standby as built (bias core and the pump's keep-alive
on), gives +35 / +60 / +83 pA at tt / slow / fast (runs build/runs/hold14-C). The wake and its residual
phase: docs/notes/standby-wake-residual.md; the pump's keep-alive: docs/notes/cp-keepalive-wake.md.

Not a failure yet: the measurements the warm standby (the next issue) starts from, with today's blocks.

Seen (2026-12-20, block runs by hand, `python3 -m dilaro.spice DECK --corner C`):
- The hold (benches/blocks/standby_hold.sp, runs build/runs/hold-C): bias, pump, filter and oscillator
  off as the top connects them, preset and both gears' switches open, the filter's three nodes left at
  0.88 V for 1 ms. The net current onto the held nodes, (C1 + C2 + C3 + varactors) dV/dt: +21.1 pA at
  tt (27 C), +59.6 pA at slow (105 C), +0.008 pA at fast (-40 C), charging upward (the pump's PMOS
  off-leakage wins): a 10 us standby moves the control line by 3.0 / 8.5 / 0.001 uV, about 1 ppm of
  frequency at the oscillator's gain. With ngspice's default gmin (1e-12 S) the same runs gave 2.1 /
  57.4 / 7.9 pA: gmin's own current is larger than the devices' at tt and fast; the deck sets 1e-16 S.
- The start (benches/blocks/vco_wake.sp, runs build/runs/wake-C): the oscillator (band 9, its coil and
  the tuning bench's loads) off with ta and tb at vdd (its pull-ups), its varactors on the floating
  filter at 0.885 V, en rising at 20 ns: vc3 falls by 293 / 232 / 348 mV (tt / slow / fast) as the tank
  leaves vdd for its running common mode (1.073 / 1.026 / 1.116 V), and the C1 node keeps -8.0 / -5.5 /
  -11.4 mV of it after 1 us: the varactors' charge at a gate voltage of vdd against their charge over a
  running cycle. At the oscillator's gain that is about 1.6 MHz (400 ppm) at tt, far beyond what a
  0.3 us relock can take; the standby's entry puts about the same charge on the other way (+8.3 mV at tt
  as the warm standby's issue states it, not rerun here), so over a whole standby the two nearly cancel,
  but only after the wake's transient.

A park tried in a scratch copy of the oscillator (build/runs/wakepk-tt; not in the project): the
pull-ups replaced by NMOS switches (1 / 0.15 um, gate = en's inverse) to an ideal park voltage of 0.9-
1.15 V. The switches could not hold the tank there: ta sat at 1.55-1.76 V, because the PMOS pair (lvt,
100 um a side, sources on vdd) stays on with its gates at the park voltage (Vsg about 0.7 V) and
outpulls them; vc3's dip shrank only to 184-274 mV and C1 kept -4.6 to -7.4 mV. Parking the tank at its
running common mode therefore needs the PMOS pair's path cut in standby (a header between vdd and the
pair's sources, sized for a drop of a few mV at the running tail current) and a park bias that follows
the running common mode over the corners (1.03-1.12 V above), and then its effect on the tuning, the
oscillator's noise and the loop; that is the next issue's item 1.

With a header as well (scratch copy again, build/runs/wakehd-tt and tunehd-tt, -slow): a standard-Vt
PMOS of 500 um / 0.15 um (gate = en's inverse) between vdd and the PMOS pair's sources, 50 fF of MIM on
that node, and the NMOS park switches to an ideal park voltage. Off, the tank sits at the park voltage
exactly (1.000 / 1.070 / 1.121 V for parks of 1.00 / 1.07 / 1.12 V); at the wake vc3 moves -63 /
+160 mV while the swing builds, and the C1 node keeps +1.24 / +0.71 / +0.27 mV (against -8.0 mV with the
tank at vdd): the best park lies near 1.14 V at tt, about 0.09 V above the running common mode, since
the varactors' mean charge over a cycle of 1.17 V of swing is not their charge at the common mode.
Running, the header costs 19 mV of the PMOS pair's supply at tt (18 at slow): the swing falls by 0.4 %
(0.2 %), the frequency rises by 0.11 % (0.09 %) and the common mode falls 19 mV, band 9 at 0.9 V. So the
next issue's park is a header, two park switches and a park bias that follows the running common mode
over the corners (a replica or a divider: not designed here); its cost on the tuning tables and the
oscillator's noise then goes through the model bench, and the loop bench checks the start.

Built and measured, not taken yet: the oscillator with the header (500 um / 0.15 um, its enable
inverter 8 / 4 um for the header's 1 pF of gate, 0.45 pF of MIM on vp), a transmission-gate park on
each tank node (n 1 / p 1 um: an NMOS alone could not pass 1.1 V at slow, ta stayed at 1.63 V there with
a park of 1.14 V) and a divider of vdd switched on with en = 0 (res_high_po 0.35 x 38 um over
0.35 x 72 um through a 1 um PMOS; 13-19 uA in standby): pk = 1.136 / 1.079 / 1.192 V at tt / slow / fast,
the running common modes + 0.08-0.10 V. vco_wake.sp on it (runs build/runs/wake2-C): C1 keeps +0.14 /
-0.17 / +0.21 mV after the start (was -8.0 / -5.5 / -11.4 mV), vc3 dips 64 / 30 / 99 mV while the swing
builds (was 293 / 232 / 348 mV); the en = 0 operating point converges at every corner (vco_off.sp).
Why it is not in circuits/ yet: the model bench on it (runs build/runs/m1-C) stopped at tt, the tuning
run of band 5 at 0.35 V aborting 0.149 ns into its kicked start ("Error: -809.279 out of range for cosh"
14 times in b.xv.xvb.bcg, then "timestep too small"); over all 16 bands x 5 control voltages x 3
corners (240 tuning runs, build/runs/rob-C-B) that was the only one, and any small change (no MIM on
vp, no park, the former enable inverter) let it run. The same error, repeated with the same value,
stopped the loop bench under KLU (docs/notes/loop-klu-cosh-abort.md): once one Newton iterate has put
tens of volts across a varactor, every retry at a shorter step seems to start from that iterate again,
so a change of the oscillator redraws which of the some 200 oscillator runs of a CI run abort. That
has to be understood first (the next issue, item 1), then the park goes in with the model and loop
benches rerun on it. On the aborting tuning run (scratch copies, build/runs/t5o): more Newton
iterations a step (itl4 50 and 100) still abort, as retries from one diverged iterate would; options
that only move the trajectory (xmu 0.4, chgtol 1e-16) run through, as the small circuit changes did, so
they are no cure either.
