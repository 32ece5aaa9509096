# Charge pump: 5-transistor OTA input polarity

Seen: first DC sweep of the pump (benches/blocks/cp_dc.sp, tt) gave up/down mismatch from +4 % to -26 %
over vctrl 0.4-1.4 V, jumping from point to point; the replica node vrep sat near a rail instead of at
vctrl, and the dummy node did not follow vctrl.

Cause: in the PMOS-input 5-transistor OTAs (trim amplifier and dummy buffer) the inputs were wired as
if the output-side gate were the non-inverting input. In both NMOS- and PMOS-input 5-transistor OTAs
the non-inverting input is the gate on the diode (mirror-input) side. The PMOS-input halves were in
positive feedback and fought the NMOS-input halves.

Fix: PMOS-input trim OTA: diode side on vrep, output side on vctrl; PMOS-input dummy buffer: diode
side on vctrl, output side on the dummy node. Mismatch then -0.06 .. -1.24 % at tt.
