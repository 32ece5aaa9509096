# Charge pump: sources came up 100 ns after the sinks when en rose

Seen: benches/blocks/cp_enable.sp (output held at 0.9 V by an ideal source, up and dn held on, en rising
at 10 ns, ideal 20 uA into ibias from t = 0) with the first-cut pump: 60 ns after en the up current was
-0.2 uA and the dn current 9.6 uA (tracking) / 241 uA (acquisition) at tt; the net output current with
both held on was still 96-97 % of the gear's current at 60..210 ns (run build/runs/pump-base-enable-tt).
In the loop this is the wrong-way dive at the start of every run.

Cause: en = 0 pulled the NMOS bias node ibias to vss and the PMOS gate lines vbp and vbpt to vdd. After
en rose, ibias (about 4 pF of unit gates) recharged from the bias block's 20 uA alone, and vbp (about
4 pF of source gates) was then discharged by one 20 uA NMOS unit, itself waiting for ibias: the sinks
came first, the sources last.

Fix: en acts only on the switch drivers (all switches steered to the dummy node while en = 0); the bias
lines, the trim loop and the dummy buffer run from ibias whatever en is, so the pump is biased and
trimmed before en rises and is on the instant it does. Standby power-down is the bias block's (ib_cp = 0
leaves the pump with leakage only). A pre-charge of vbp alone would still have left ibias to recharge.
With the fix: worst |i_up - i_dn| from 50 ns after en 1.26 / 0.16 / 1.32 % of 100 uA (tracking) and
0.68 / 0.18 / 1.64 % of 1.6 mA (acquisition) at tt / slow / fast (runs build/runs/pump-cp_enable-tt,
-slow, -fast; schematic). Still true for the lead: after the bias block itself starts, ibias needs
~150-200 ns (see the note on the slow bias start in a bench started with uic).
