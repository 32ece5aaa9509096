# Block runs: the PFD offset deck stalls at a 15 ps offset

Seen: benches/blocks/mdl_pfd.sp (PFD + pump + bias + filter, one transient holding several fb-minus-ref
offsets in turn) stopped at tt with "Timestep too small; time = 2.6585e-08, timestep = 2.5e-24" at the
first fb edge 15 ps ahead of ref's (cycle 4), in both gears, with the bias block or an ideal 20 uA, with
trap or gear integration and with literal or parameter PWL times. Moving that edge by 0.3 ps let the run
pass it and stall on the same cycle's falling fb edge (also 15 ps from ref's); -20, -16.9, -31.7, +17.3
and +32.9 ps ran, as did 0 (coincident edges). A pulse source 15 ps early stalled the same way
(time = 7.385 ns). Runs in build/runs/blk-dbg-* (removed).

Cause: not the circuit: ngspice's step control at an fb breakpoint that falls at this distance from ref's
(the pump-bench note on the bias start saw the same within ~5 ps). Where it strikes depends on the
offset, not on the blocks.

Fix: the deck's offsets are off-round values (-31.7, -16.9, 0, 17.3, 32.9 ps), and dilaro.blocks.run_pfd
runs a stalled deck once more with the non-zero offsets moved by 0.41 ps; the least-squares zero takes
any offsets. A second stall, or any other failure, raises.
