# Loop filter: acquisition switch on-resistance

Seen: lpf_rc.sp at tt with a standard-Vt transmission gate (NMOS 10/0.15, PMOS 20/0.15) across 9 of
the 12 units of R measured R_acq = 4.63 kohm against R/4 = 3.94 kohm: the gate's on-resistance was
~720 ohm at 0.9 V.

Cause: at mid-supply both devices of a transmission gate have only ~0.9 V of gate drive, and the
standard-Vt NMOS has body effect on top.

Fix: low-Vt NMOS (nfet_01v8_lvt 20/0.15) with a 40/0.15 PMOS: ~150 ohm, R_acq = 3.90 kohm
(R/R_acq = 3.85 rather than 4; the figure is reported as netlisted for the model).
