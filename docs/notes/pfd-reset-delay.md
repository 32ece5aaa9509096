# PFD: reset delay too long

Seen (first cut): pfd_cp_spe.sp / pfd_pulse.sp at tt, NAND + three inverters in the reset path, 4/2 um
output inverters: minimum up and dn pulses of 280 ps at zero offset, against a 100-150 ps target.

Cause: the flip-flop loop (reset NMOS, stage-2 PMOS, the static copy, the output chain into the pump's
x1 + x15 switch-driver gates, ~60 fF a pin) already takes ~200 ps; two added inverters and slow output
edges made the rest.

Fix (partial): reset = NAND + one inverter, output inverters doubled to 8/4 um: 240 ps at tt, 321 ps at
slow (pfd_pulse.sp, runs build/runs/pfdf-pulse-base-tt, -slow). Its five loop stages take 40-65 ps
each (crossings from a dev bench under build/pfdf, run build/runs/pfdf-min-base-tt): su drives the NAND,
an inverter and, through the output TG, the 12 um upb inverter.

Linearity of the committed PFD with the pump as it stands (pfd_lin.sp: charge per cycle at offsets of
+-300, +-100, +-30, +-10 and 0 ps, each segment's gain against the end-to-end gain; runs
build/runs/pfdf-lin-base-tt, -slow): tracking gear 0.103 fC/ps end to end, segments near zero 0.122
(tt) / 0.119 (slow), far out 0.098-0.099: worst 18.6 % / 16.0 %. The width difference wup - wdn grows
1.2 ps per ps near zero and 1.02 beyond 100 ps (pfd_pulse.sp, tt): the lagging flop's pulse narrows
from 240 to 224 ps as the offset grows. Acquisition gear: 1.01 fC/ps end to end, 1.5-1.75 near zero,
0.77-0.90 beyond 100 ps (worst 73 % / 60 %): 1.6 mA for 300 ps is ~480 fC, which through R/4 (3.1 kohm)
and C2 drives vctrl out of the pump's compliance during the pulse, so that part is the loop's values
(the control-line item of this issue), not the PFD.

Tried in this issue and not installed (netlists kept under build/pfdf, which is not committed):
1. Reset rst = NOR(yu, yd) from the stage-2 nodes (three loop stages), a buffered output tree (s ->
   one 4/2 um buffer -> INV-INV-INV to up, TG-INV-INV to upb, the TG driving only a 4/2 um gate), loop
   devices upsized (pfd_P15): minimum pulse 116 / 89 / 57 ps at slow / tt / fast, up-upb skew 0.2 ps at
   slow but -10 ps at fast (runs build/runs/pfdf-min-P15-*). Linearity far worse: at slow the segments
   near zero had 0.36-0.52 fC/ps against 0.128 end to end (tracking; acquisition 4x), runs
   build/runs/pfdf-lin-P15-slow, -fast. Cause, seen in build/runs/pfdf-q5-P15-slow: the reset acts
   while the lagging flop's stage 2 is still falling, so its pulse is cut short as the offset grows
   (116 ps at 0, 110 ps at 10 ps, 102 ps at 30 ps: wup - wdn = 1.5 x offset); and ~110 ps pulses leave
   the pump's present NAND/NOR switch drivers short of full swing (gpo0's low pulse 127 ps at slow), so
   the charge per pulse grows faster than the width.
2. The first cut's NAND + inverter reset with the same buffered tree and upsized loop (pfd_P16): 182 ps
   at slow (run build/runs/pfdf-min-P16-slow), 139 ps at tt; tracking segments near zero 1.5x the
   end-to-end gain at tt, acquisition 2.2x (run build/runs/pfdf-lin-P16-tt): worse than the first cut.
   Cause: the pulse is now shorter than the pump's drivers need to reach full swing at tt.
Lesson: the minimum pulse that keeps the charge linear is set by the pump's switch-driver edges, not by
the PFD. With the pump's drivers as they are, the first cut's 240 ps is the linear choice; a shorter
reset loop (pfd_P16 first, then pfd_P15) is for after the pump's drivers have sharp, gear-independent
edges, to be rerun in pfd_lin.sp at every corner.

Second round, with the rebuilt pump (each PFD pin drives one 6/3 um inverter, ~12 fF, the same in both
gears). Tracking gear only (the committed pfd_lin.sp with the acquisition gear left out; dev copy
build/pfd2/pfd_lin_trk.sp, dev netlists under build/pfd2, not committed). Schematic-level runs.
The committed PFD with this pump: minimum pulse 245.5 ps at tt, 327.8 ps at slow; worst segment 18.7 % /
13.8 % (runs build/runs/pfd2-lin-base-tt, -slow): the header's 240 / 321 ps came from the old pump.
3. The first cut's reset with the buffered tree and upsized loop (attempt 2's netlist, rerun): minimum
   pulse 143 ps at tt, 186 ps at slow; worst segment 81.6 % at tt, 73.3 % at slow (segments near zero
   0.19-0.20 fC/ps against 0.110 end to end; runs build/runs/pfd2-lin-A2-tt, -slow). Not installed.
4. The NOR reset of the stage-2 nodes (attempt 1's netlist, rerun): 94 ps at tt, 121 ps at slow; worst
   segment 268 % at tt, 277 % at slow (runs build/runs/pfd2-lin-A1-tt, -slow). Not installed.
Neither was run in pfd_cp_gears.sp or at fast: both lost on linearity at tt and at slow.
Cause (runs build/runs/pfd2-pulse6-A2-tt, build/runs/pfd2-cpwq2-tt, -slow): the PFD's widths follow the
offset (attempt 3 at tt: wup - wdn = 11.9 / 34.7 / 107 ps at 10 / 30 / 100 ps offset), but the pump's
charge per pulse is not linear in the width for short pulses. One lone ideal pulse into the pump (30 ps
edges, widths at vdd/2, tracking gear, dev bench build/pfd2/cp_wq.sp; 100 uA is 0.100 fC/ps):
   width (ps)            60    100    140    180    220    260    300
   up, tt    q (fC)       0    5.0   13.3   17.9   21.9   25.7   29.5
   dn, tt    q (fC)       0      0  -11.6  -18.4  -22.8  -26.8  -30.7
   up, slow  q (fC)       0      0    9.0   16.8   21.4   25.5   29.3
   dn, slow  q (fC)       0      0      0  -16.3  -22.5  -27.1  -31.1
(runs build/runs/pfd2-cpwq2-tt, -slow.) The pump swallows a pulse of up to ~60-100 ps (tt) / ~100-140 ps
(slow) whole, and its charge slope is 1.6-2x the current just above that, settling to 0.10 fC/ps only
from ~220 ps (tt) / ~260 ps (slow). Lesson (this corrects the first round's: gear-independent drivers
were not enough): with this pump a PFD pulse shorter than ~220 ps (tt) / ~260 ps (slow) puts the lagging
pulse's width where the pump's charge slope is steep, so the gain near zero offset rises (the 245 / 328
ps of the committed PFD sit near that knee; how much of its 18.7 % / 13.8 % is the knee and how much the
PFD's own reset timing was not separated). The 130 ps goal needs a pump whose switch path passes ~100 ps
pulses at slow with its full current slope (the pump's item, not the PFD's); then rerun attempts 3 and 4
here (pfd_lin.sp at every corner, then pfd_cp_gears.sp).
