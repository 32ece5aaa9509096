# Loop filter: charge of the gear switch

Seen: lpf_gear.sp (filter alone, vctrl held by an ideal source at 0.9 V, acq 1 -> 0 through two kit
inverters) on the first cut's filter at tt: -1.25 fC on the vctrl node and -8.54 fC on the C1 node,
-9.79 fC in all (run build/runs/pfdf-lgear-base-tt); -20.9 fC at 0.6 V, +8.1 fC at 1.2 V. This is the
review's -9.8 fC (about 4.4 ps in the linear loop).

Cause: one transmission gate (lvt NMOS 20/0.15, PMOS 40/0.15) released its channel charge into the
filter; its gates came from acq and from an inverter of it, so NMOS and PMOS turned off at different
instants and their charges (opposite signs, different sizes, each depending on the C1 node's voltage)
did not cancel.

Fix: complementary gate lines ga/gb from matched paths (INV-INV against TG-INV, cross-coupled aligner),
equal loads on both lines, and dummy TG units of the same unit device on both switch terminals with
swapped gates (8 units' worth, as many as the switch). The total the gear change leaves in the filter
is then ~0 by construction: |total| <= 0.02 fC at 0.6/0.9/1.2 V and every corner (lpf_gear.sp on the committed filter,
runs build/runs/pfdf-lpfgear-tt, -slow, -fast). What remains is a pair, +q on vctrl and -q on C1, from the main switch's
uneven charge split (more goes to the C1 side, 40 pF, than to n3, ~2.2 kohm to vctrl). Dummies 4/4 left
+0.83 fC on vctrl at tt 0.9 V (run build/runs/pfdf-lgear-A-tt, a copy under build/pfdf); 5 units on the C1 node and 3 on n3 leave 0.02 /
0.30 / 0.44 fC on vctrl (and the opposite on C1) at tt / slow / fast, 0.9 V; up to 0.96 / 0.69 / 2.1 fC
over 0.6-1.2 V (same runs). Entering acquisition (0 -> 1) leaves a pair of 0.6-2.0 fC.

Lesson: dummies must be whole units of the switch's own device. A 12 um and an 8 um dummy in place of
5 and 3 units of 2.5 um fell in other model bins and left +0.9 fC of total (run build/runs/pfdf-lgear-f0.6-tt),
where unit dummies leave 0.00 fC. Faster gate edges (driver 16/8 um instead of 8/4 um) made the pair
larger, not smaller (1.1 fC, run build/runs/pfdf-lgear-C-tt).
