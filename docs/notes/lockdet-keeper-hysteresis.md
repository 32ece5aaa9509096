# Lock detector: a keeper on the TSPC samplers gave the window a hysteresis

Seen: with a weak keeper (inverter pair, n and p 0.42 / 1 um) on each TSPC sampler's output, the
window's edges (the PFD with ideal 30 fF pump-input loads, tt, 2.5 ps steps, each side swept from the
inside out on the late side and from the outside in on the early side) came out at +36.4 and -23.9 ps
(run build/runs/lockdet-dev6-tt), though the two sides are copies and the D-to-clock timing at the two
edges agreed within 0.4 ps (31.5 and 31.1 ps at +-30 ps).

Cause: near an edge the TSPC's second stage is left part-way and its third stage drives the output to
an intermediate level, which the keeper then resolves toward the state it held: each edge moves toward
the previous cycle's judgement, so the window depended on the sweep's direction (against the keeper-less
block's +-33.9 ps, the early edge, approached from outside, sat 10 ps inward and the late edge,
approached from inside, 2.5 ps outward).

Fix: no keeper. The samplers' outputs are read by the history flip-flop HA at the end of the same
cycle's pulses, within ~0.4 ns of their writing, and rewritten every cycle; HA resolves an intermediate
level. Swept both ways, the edges then sat within one 2.5 ps step of each other (+-33.9 ps with the
delay at L = 0.15 um, run build/runs/lockdet-dev7-tt).
