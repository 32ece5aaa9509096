# Charge pump: the dummy node did not follow vctrl in the acquisition gear

Seen: pfd_cp_gears.sp with the first-cut pump: the dummy node's cycle average moved 1.2 mV per ps of
phase offset in acquisition (-27 mV at +20 ps, run build/runs/pump-base-gears-tt), with the filter of
2.5 pF C2. That offset is charge sharing on the bank's source nodes at every switch-on, different in the
two gears.

Cause: the first cut's buffer was two 5-transistor OTAs in unity gain (20 uA tails): ~6 kohm of output
resistance against the bank's unpaired 1.6 mA while up and dn differ.

Fix (partial): a two-stage buffer (the same NMOS- and PMOS-input OTAs summed on one node, then a 100 uA
PMOS common source with Miller compensation, Cdum 4 pF). Its DC output resistance is 17-50 ohm over vctrl
0.35-1.35 V (AC probe, build/runs/pump-k-zout-tt, development copy). With the 2.5 pF C2 filter the
average error at +-20 ps fell to 0.1-1.5 mV (run build/runs/pump-n-cp_offset-tt).

Still missed: at +-100 ps the average error is 2.8 mV (tracking) and 10.5 mV (acquisition) at tt with
the filter's new 1.1 pF C2 (run build/runs/pump-s-pfd_cp_dummy-tt; development copy whose buffer is the
installed one). Per-cycle waveforms (build/runs/pump-j-pfd_cp_gears-tt/dbg.sp, +100 ps, acquisition)
show the cause: each pulse steps vctrl up by tens of mV and pulls dum down by ~I dt / Cdum at once, the
error reaches ~90 mV, the input pair compresses and the loop settles a few mV off on average. Narrower
input pairs (W 4 -> 1 um, larger linear range) took -13 to -8 mV at +100 ps; more output current or a
larger Cdum changed little (runs build/runs/pump-m5-*, pump-m7-*, pump-m8-*, pump-m9-*). Next: a class-AB
output (a capacitively coupled NMOS gate) and a degenerated input pair, or filtering the buffer's vctrl
input against the pulse steps while keeping its average.
