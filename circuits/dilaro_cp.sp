* dilaro_cp: not designed yet (stub with the ports of the block table)
.subckt dilaro_cp vdd vss ibias en acq up upb dn dnb vctrl
.ends dilaro_cp
