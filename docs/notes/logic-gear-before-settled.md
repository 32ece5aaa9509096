# Gear change: with the reset values the gear drops before acquisition has settled

**Seen.** The logic bench (`python3 benches/logic.py --out build/runs/cocotb-logic`: the model fed
from that run's own tt block runs, dilaro_ctrl with its reset values LOCK_CFG = 0x03 and
GEAR_TIME = 16) fails its case lock_and_gear: from the searched band 9 (N = 25) the preset is
released at edge P, locked rises at P+24 and acq falls at P+40 (0.51 us after the release), when the
model's phase error is 21.99 ps against the acquisition gear's static point of 2.14 ps: a residue of
19.85 ps, where the case's bound is 10 ps (the lock-detect repair of the issue's review asks for
3 ps at the switch in the model). The same case shows the model's error within 10 ps of the tracking gear's static point only
from 1.43 us after the release. Every other case of the bench passed in that run (14 cases, 1 failure).

**Cause.** The lock rule (every d = 1 and the window's count within tolerance) is a frequency and
coarse phase test: it passes as soon as fb_cnt's edges stay within half a reference period of their
place against clk_logic, which at the preset's release holds at once (band 9 is 0.1 % from the target
at vpreset). locked therefore rises at the earliest edge the rule allows, P + 3 * 2^k = P+24, whatever
the phase residue, and GEAR_TIME = 16 adds only 205 ns. A scratch script (not kept in the project)
ran dilaro.model.Loop from band 9 in the acquisition gear with those parameters, from frequency
offsets of -0.6 % to +0.6 % and eight starting phases across a reference period, for 3 us: the
error stayed within 3 ps of the acquisition gear's static point from at most 0.71 us on (worst
case); at 0.51 us it was up to 18 ps away.

**Fix (not made here: the reset values are the logic's).** A dwell that covers the settling: with
the gear at P + 24 + GEAR_TIME edges of 12.8 ns, GEAR_TIME >= 40 puts the switch after 0.82 us and
GEAR_TIME = 64 at 1.13 us, both past the 0.71 us above; or a longer lock window (LOCK_CFG) to the
same effect. The bench reads GEAR_TIME and LOCK_CFG from the logic, so its case follows whatever
reset values the logic takes; it stays failing until then.
