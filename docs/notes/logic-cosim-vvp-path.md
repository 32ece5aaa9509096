# d_cosim: the path to the .vvp, and a missing one

**Seen.** A d_cosim model whose sim_args named a .vvp that did not exist printed only
"Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 4/0" (warnings), then
the transient hung; the scratch run was stopped by its 120 s time-out. dilaro.spice would have waited
30 minutes and does not match those lines as errors.

**Cause.** The ivlng shim reports the failed open and carries on with no ports. A path is the other
half of the problem: the loop deck runs in a run folder, vvp opens sim_args from the current
folder, and only the deck itself has $ROOT replaced, not the files it includes.

**Fix.** benches/cosim/loopctl.inc names no absolute path. It includes build/cosim/loopctl_paths.spice
by a path relative to itself (ngspice resolves an included file's own .include from that file's
folder; checked from an unrelated working folder), and `make cosim` writes that file with the .vvp:
a string parameter dilaro_loopctl_vvp holding the .vvp's absolute path, which the d_cosim model
takes as sim_args=[{dilaro_loopctl_vvp}] (checked: a wrong path in the parameter gives the failure
above, so the parameter is what reaches vvp), and the kit's sky130_fd_sc_hd spice. Without
`make cosim` the include fails at once: "Could not find include file", exit 1, in 0.4 s. What is not
caught: a loopctl_paths.spice left behind with its .vvp deleted still hangs.

**Also seen.** A second d_cosim instance with Icarus in the same run stops it at once ("This VVP
simulation has already run and can not be reused"): one Icarus instance per ngspice run, so the
hold_narrow case of benches/cosim/loopctl_test.sp is a second phase of the same run (reset again
with hold_narrow = 1), not a second instance.
