* ngspice_reading/include_order/deck.sp: sub/top.inc includes x.inc; ngspice 45 takes the run folder's
* x.inc (500 ohm: 2 mA), not sub/x.inc beside the including file (1 kohm: 1 mA)
V1 1 0 1
.include sub/top.inc
.control
op
print i(v1)
.endc
.end
