* ngspice_reading/dollar_value.sp: a '$' right after a value is no comment: ngspice takes R2 as 5 ohm
* (0.201 A), where a reader that cut at "$ " saw 2 kohm (1.5 mA)
V1 1 0 1
R1 1 0 1k
R2 1 0 2k$ 5
.control
op
print i(v1)
.endc
.end
