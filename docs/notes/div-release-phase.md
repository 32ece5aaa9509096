# Divider release: the first fb edge came one input period late, and the converter's hold

**Seen.** The first cut of the divider's reset held the prescaler in 000 (one NMOS forcing FF1's
master to 0) and the counters in 100. Released on a reference edge (benches/blocks/div_release.sp, tt,
run build/runs/divrel-tt), the first fb edge came 253-477 ps after the next reference edge at N = 25
and 39-255 ps after it at N = 26, over eight phases of the input sine; every case counted N right.

**Cause.** From 000 the prescaler takes three input edges to its first output edge (100, 110, then A
falls): with the counters' six clocks from 100 that puts the first fb edge 23 input periods after
the first edge the prescaler takes, while the release latency (retimer 0.26 ns, the wait for that
edge, the divider's ~0.5 ns) already makes up about three periods of N. The counters had no room:
their state with fb low gives the first fb edge after at most three clocks (mid-period), and 100 is
already the longest count.

**Fix.** The prescaler is held in 100 instead (two NMOS of W 1: FF1's master forced to 1, FF2's to
0): its first output edge comes one input edge earlier, at the second edge it takes, and the first
fb edge 22 input periods after the first. Same bench and corner (run build/runs/divrel2-tt): -7 to
+215 ps at N = 25, -245 to -31 ps at N = 26, centred on the next reference edge; the spread over
the phases is the input period's quantisation (223 / 214 ps against 7/8 of 256 / 246 ps). The
first output edge now leaves the held output level, the direction in which the AC-coupled
CML-to-CMOS converter switches cleanly after a hold, and the first periods after the release are
within 10-13 ps of N / fin (15-16 ps from 000).

**The converter's hold.** dilaro_cml2cmos is AC-coupled (5.7 ns): a prescaler output held static
leaves the converter's inputs drifting to its trip point, so the edges that return to the held level
weaken. The prescaler is therefore held only by a short pulse, prst (from div_rst's fall to the
release, 2.75 ns), while the counters are held for the whole of div_rst. Held by drst over the
logic's 12.8 ns pulse instead (run build/runs/divrel-presc-held-tt, N = 25, phase 0) the chain still
counted, but the first fb edge moved 24 ps and the first periods were 23 ps off N / fin (9 ps with
prst); a hold of microseconds was not run.

**Bench.** At a 4 ps maximum step ngspice stopped with "timestep too small" (5e-24 s) at the
reference pulse's sixth falling edge, whatever the pulse's delay (1, 1.05, 1.0173 ns), and ran at 3,
3.5 and 5 ps: the bench uses 3.5 ps (73 steps an input period).
