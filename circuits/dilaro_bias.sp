* dilaro_bias: not designed yet (stub with the ports of the block table)
.subckt dilaro_bias vdd vss en ib_cp ib_cml ib_buf vpreset
.ends dilaro_bias
