* dilaro_div2: not designed yet (stub with the ports of the block table)
.subckt dilaro_div2 vdd vss clk q
.ends dilaro_div2
