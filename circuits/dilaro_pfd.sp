* dilaro_pfd: not designed yet (stub with the ports of the block table)
.subckt dilaro_pfd vdd vss ref fb up upb dn dnb
.ends dilaro_pfd
