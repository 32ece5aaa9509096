* ngspice_reading/after_end.sp: ngspice 45 reads on after .end (R2 and R3 are read: 3 mA)
V1 1 0 1
R1 1 0 1k
.control
op
print i(v1)
.endc
.end
R2 1 0 1k
.END
R3 1 0 1k
