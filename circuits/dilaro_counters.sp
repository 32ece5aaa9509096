* dilaro_counters: not designed yet (stub with the ports of the block table)
.subckt dilaro_counters vdd vss clk sel26 mc fb
.ends dilaro_counters
