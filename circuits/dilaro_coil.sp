* dilaro_coil: not designed yet (stub with the ports of the block table)
.subckt dilaro_coil a b ct vss
.ends dilaro_coil
