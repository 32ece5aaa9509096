# The reference's loss was invisible to the logic

**Seen.** The issue on the wake in phase found that with the reference gone every flop of dilaro_ctrl
stops (clk_logic is the reference divided by two): locked stays 1, the HOLD timer stands still so
HOLD_MAX is not enforced, and a wake after a warm standby of any length is warm, although the
floating filter leaked for as long as the reference was gone.

**Cause.** No part of the IP watched the reference, and nothing in the logic runs on another clock
that a lost reference leaves running.

**Fix.** A reference monitor of kit devices, dilaro_refmon (two integrators charged by 0.43 uA each and
reset by either reference level, their crossings ORed through a Schmitt trigger: lost after 115.6 /
172.8 / 68.1 ns stuck high at tt / slow / fast, 1.45-2.07 uA; by-hand runs of
benches/blocks/refmon.sp, docs/notes/refmon-design.md), on en_bias so it watches the warm standby too.
Its level clears a third reset synchroniser on clk_logic (rtl/dilaro_ctrl.sv, u_rst_ref, input rst_n
AND NOT ref_lost): the lock detect and the gear reset at once with no clock edge, and the synchroniser
holds the loss for two edges after the reference is back, where the sequencer takes it (HOLD to
SLEEP, so the wake is cold; a running loop back through the preset with its kept band) and
STATUS2[6] keeps it for the host. Checked by the unit bench (make rtl-tb: locked and acq fall with the
clock stopped, the preset and the acquisition after the return, the cold wake after a loss in
HOLD) and the logic bench's case reference_lost_in_hold_wakes_cold, which the planted fault
logic_ref_lost_in_hold fails (by-hand runs of the logic bench of 2026-12-22 on commit 560acdd, folders logic2 and fault1, not kept).
Not covered: a reference stuck between about 0.66 and 0.84 V (both integrators held low).
