# d_cosim: an adc_bridge x band clocks the Verilog twice

**Seen.** In a scratch co-simulation deck (clk_logic and fb_cnt with 1 ns edges, adc_bridge
in_low = 0.8 V, in_high = 1.0 V, the clocks passed straight into dilaro_loopctl), locked rose at
180 ns and acq fell 153.6 ns later: 12 clk_logic cycles for a gear_time of 24. With 50 ps edges the
same deck gave 24.

**Cause.** adc_bridge puts out x while its input lies between in_low and in_high. Verilog counts
both 0 -> x and x -> 1 as rising edges, so every analog edge that has a time point inside the band
clocks the flops twice. Slow edges (the loop deck's TSPC outputs) hit the band often.

**Fix.** benches/cosim/loopctl.inc sets in_low = in_high = vdd/2, so the bridge never gives x, and
each input first goes through a kit buffer (sky130_fd_sc_hd__buf_1) that sharpens the edge. The
Icarus top also keeps only a clean 1 as 1 on the two clocks (x counts as 0). With the filter alone,
the same slow-edge deck gave 24 cycles (locked at 346.3 ns, acq down at 653.5 ns).

**Also seen.** Filtering rst_n the same way left acq and locked x (0.9 V out of the dac_bridge)
from 0.1 ns until the first clk_logic edge: the ivlng shim sets each input from x to 0 as the run
starts, and that falling rst_n is what resets the flops at time 0; the filtered copy did not carry
the edge. rst_n and hold_narrow now go straight in.
