# Loop bench: "timestep too small" at the logic's first output edge

Seen: the first whole-loop run at tt (5 ps maximum step) stopped at 346.76 ns with "Timestep too small;
timestep = 6.25e-24", and a varactor's charge expression overflowed (cosh of 1e12) on the way. The time
was that of the co-simulated logic's first output edge (`locked` rising, one clk_logic edge plus the
bridge and d_cosim delays after a reference edge).

Cause: the adc_bridge reports an edge at an accepted time point plus its delay, and d_cosim and the
dac_bridge add theirs. With delays of 50, 100 and 50 ps on a run whose steps sat at the 5 ps maximum,
the event fell on a future time point to within rounding, and ngspice tried to step the few 1e-24 s
between them; the tank's Newton iteration diverged at that step.

Fix: delays that are not multiples of the step (adc_bridge 53 ps, d_cosim 103 ps, dac_bridge 47 ps, in
benches/cosim/loopctl.inc). The next run passed every logic edge up to 1.2 us.
