# Divider: fb's slow edge moved the loop's static phase by 20-35 ps

Seen: the whole loop settled its acquisition gear at -30 ps (tt) and both gears at -31 to -37 ps
(slow), against -11.6 / -6.1 ps in the PFD + pump + filter bench (schematic, benches/loop.py runs
build/runs/lead-loop3-{tt,slow}; benches/blocks/pfd_cp_gears.sp). In the loop fb rose in ~145 ps
(10-90 %, 51 ps from 10 to 50 % and 94 ps from 50 to 90 %) at tt and ~170 ps at slow; the bench's ref
and fb both have ideal 50 ps edges, the loop's reference 30 ps.

Cause: the counters drove fb with one 1/2 um inverter into ~30 fF (the PFD's input, fb_cnt's divider,
wiring). The PFD's flip-flops clock on an NMOS gate in series with the armed node: a slow edge turns it
on late and weakly, so the PFD sees fb later than its 0.9 V crossing, and the loop moves fb earlier to
balance. Copies of pfd_cp_gears.sp with fb made by a copy of the counters' last stages from an ideal
edge (the reference at 30 ps; offsets taken where the charge crosses zero, the measured fb - ref
crossing as the abscissa) gave tracking / acquisition -28.9 / -32.3 ps at tt and -39.8 / -42.2 ps at
slow with the 1/2 um stage. Two inverters of the PFD's own at each input did not help (-21.7 ps at tt
with a 3/6 um stage against -20.0 ps without): the offset follows fb's edge, not the PFD's input.

Fix: fb through a tapered pair, 1.5/3 um then 6/12 um (NMOS/PMOS). Same benches, tracking /
acquisition: -12.0 / -15.2 ps tt, -12.4 / -13.1 ps slow, -15.4 / -18.7 ps fast (3/6 um alone gave -20.0
at tt and -19.1 at slow; 1/2 then 4/8 um -15.1 at slow). Against both edges ideal (50 ps) the tracking
gear is still 3.6 ps (tt) and 6.9 ps (slow) further from zero; that rest was not split further.
The benches above were throw-away copies (build/runs/lead-dbg-*), not committed. The committed bench
benches/blocks/pfd_cp_fbgears.sp makes fb with the real dilaro_counters (an ideal clock at 6 f_ref in
place of the prescaler) and gives, with the tapered pair, tracking / acquisition -13.7 / -16.7 ps at tt,
-14.3 / -15.1 ps at slow and -16.7 / -19.4 ps at fast (runs build/runs/lead-fbgears-{tt,slow,fast}).
