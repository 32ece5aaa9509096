# PFD: reset delay too long

Seen: pfd_cp_spe.sp / pfd_pulse.sp at tt, first cut (NAND + three inverters in the reset path, 4/2 um
output inverters): minimum up and dn pulses of 280 ps at zero offset, against a 100-150 ps target.

Cause: the flip-flop loop (reset NMOS, stage-2 PMOS, the static copy, the output chain into the pump's
x1 + x15 switch-driver gates, ~60 fF a pin) already takes ~200 ps; two added inverters and slow output
edges made the rest.

Fix (partial): reset = NAND + one inverter, output inverters doubled to 8/4 um: 240 ps at tt
(pfd_pulse.sp). Still above the target: the rest is the flip-flop loop and the pump's driver load.
Not yet done: drive the x15 switch drivers through their own buffer so the PFD sees only the x1 load.
