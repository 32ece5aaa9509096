* dilaro_vco: not designed yet (stub with the ports of the block table)
.subckt dilaro_vco vdd vss en vctrl b3 b2 b1 b0 ta tb
.ends dilaro_vco
