# Block runs: the varactor load read at single tank crossings was wrong

Seen: the first cut of benches/blocks/mdl_cvar.sp took the charge into the oscillator's control port
between one rising tank zero crossing before a 50 mV control step and one after it, so that the wells'
2 f0 ripple charge would cancel at equal tank phases. It read 0.61 pF in band 7 at tt, 0.64 pF when the
windows were moved 4 ns later, and 0.56 or 0.71 pF in band 15 (same two placements). Q sampled at
successive crossings scattered by +-0.5 fC before the step and by more after it.

Cause: the ripple charge at a fixed tank phase is not the same before and after the step: the ripple's
size and phase move with the control voltage (and with the amplitude), by some fC against a 30-36 fC
step. Only the mean charge is what the loop filter sees.

Fix: the deck takes the mean of Q(t) over 12 whole tank periods before and after the step (ngspice's
integ() of the port current, then meas avg), less a reference run's change over the same windows:
0.726 pF in band 7 and 0.723 pF in band 15 at tt, the mean steady to 0.03 fC from window to window
(runs build/runs/blk-cv-7, blk-cv-15 and blk-cvdbg*, since removed).
