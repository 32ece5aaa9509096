# Loop filter: acquisition switch on-resistance

Seen (first): lpf_rc.sp at tt with a standard-Vt transmission gate (NMOS 10/0.15, PMOS 20/0.15) across 9
of the 12 units of R measured R_acq = 4.63 kohm against R/4 = 3.94 kohm: the gate's on-resistance was
~720 ohm at 0.9 V.

Cause: at mid-supply both devices of a transmission gate have only ~0.9 V of gate drive, and the
standard-Vt NMOS has body effect on top.

First fix: low-Vt NMOS (nfet_01v8_lvt 20/0.15) with a 40/0.15 PMOS, ~150 ohm. That still left the
gate's resistance in series with 3 units: the review measured R_acq 3.10 / 3.76 / 2.56 kohm at tt / slow /
fast, a ratio of 3.66-3.90 (not 4), and the ratio moved with the C1 node's voltage (lpf_rcv runs under
build/pfdf, c1t at 0.5-1.3 V: 3.65-3.93 at tt, 3.67-3.90 at slow, 3.76-3.95 at fast; runs
build/runs/pfdf-rcv-base-*).

Fix (this issue): the same gate split into 8 TG units (lvt NMOS 2.5/0.15 + PMOS 5/0.15) for the acq
switch, and 2 of the same units, gates at the rails, in series with the 9 shorted units. R_track =
12 RU + a, R_acq = 3 RU + b with a = 4 b, so the ratio is 4 whatever the gate's on-resistance at that
corner and voltage. lpf_rcv over 0.5-1.3 V: ratio 4.000-4.013 at tt, slow and fast (runs
build/runs/pfdf-rcv-A-*, the same switch network as the committed filter); lpf_rc.sp on the committed filter
(vctrl 1.0 V / c1t 0.9 V): R_track / R_acq 12.45 / 3.12 kohm at tt (ratio 3.996), 15.14 / 3.78 kohm at
slow (4.001), 10.27 / 2.57 kohm at fast (4.000) (runs build/runs/pfdf-lpfrc-tt, -slow, -fast). Cost: R_track grows by the always-on gate,
0.2-1.2 kohm (most near mid-supply), so R_track varies with the lock point: 12.0-13.0 kohm at tt and
14.1-15.1 kohm at slow over 0.5-1.3 V. The model takes R as netlisted at the bench's operating point.
