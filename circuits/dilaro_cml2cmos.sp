* dilaro_cml2cmos: not designed yet (stub with the ports of the block table)
.subckt dilaro_cml2cmos vdd vss inp inn out
.ends dilaro_cml2cmos
