# vco: the tank capacitance is mostly MIM, and the MIM corners are +-11 %

Seen: with a 1 nH coil the first core, with only its transistors, varactors and an off bank on the tank,
ran at 9.8 GHz (tt): the tank needs 1.58 pF differential at 4 GHz, and the devices give about 0.26 pF.
The kit's cap_mim_m3_1 moves by +11.5 % / -11 % between the cap-high and cap-low corners, so a tank made
mostly of MIM moves in frequency by about 5 % between slow and fast.

Cause: a 1 nH coil asks for a large fixed capacitance; the fixed part is what sets the corner spread.

Fix: a 1.5 nH coil (0.9..1.3 pF differential over the range, half the current for the same swing), the
fixed part as one differential MIM (four times the capacitance per area of a single-ended pair), and a
tt range (3.62..4.37 GHz) wider than 3.70..4.30 GHz. At slow the bands move down by up to 3 % and at
fast up by up to 2 % (the varactor's oxide moves the other way from the MIM), and both corners still
cover 3.89..4.08 GHz with over 100 MHz to spare (benches/blocks/vco_tune.sp at all three corners).
