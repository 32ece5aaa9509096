# Charge pump: the two gears lock at different static offsets

Seen: pfd_cp_gears.sp (PFD + pump + filter, both gears, least-squares zero of charge per cycle
against the ref-fb offset) with the committed pump: zero-charge offset tracking / acquisition
+19.3 / +1.9 ps at tt, +31.5 / +12.2 ps slow, +8.0 / -6.2 ps fast (runs build/runs/cpg_base_*).
The tracking gear has a fixed ~-2.4 fC per cycle. The 15 bank legs add only about -1 fC more instead of
15 x -2.4 fC, so the same error is 19 ps at 100 uA and ~2 ps at 1.6 mA. The 16 ps step that the loop
shows at the gear change is this difference.

Cause (per-switch ammeters, build/cpdev/cp_diag.sp, run build/runs/cpdiag_base_tt):
- Break-before-make gaps in the steering pairs. The switch gates swing in 100-200 ps
  through ratioed NAND/NOR drivers (0.5 um pull-downs, series 2 um PMOS pull-ups). At dn turn-on the
  dummy NMOS switch is off ~55 ps before the vctrl switch conducts, so ns0 falls 0.70 -> 0.41 V and
  then refills from vctrl. At up turn-off both PMOS switches are off ~45 ps, ps0 rises 1.24 -> 1.36 V,
  and that charge goes into the dummy node. Base leg per cycle at tt: up 21.8 fC, dn 24.2 fC.
- The gap charges depend on gear. With acq = 1 the bank's drivers switch, and their Miller load on
  up/upb/dn/dnb moves the PFD's up-to-dn edge skew by 5-12 ps. The dummy node also swings +-30-40 mV.
  In the acquisition gear the base leg itself is balanced (up 22.4, dn 22.7 fC).
- The bank's gates switch at different times from the base leg's (dn turn-on +6 ps, off -10 ps). The
  weak enable lines e1b/enb bounce under the 15x drivers, and the bank's gate wire estimate is 15 fF,
  not 15 x 2 fF.

Partial fix, tried on a working copy (build/cpdev/cp_v7.sp, under build/, which is not committed and is no longer on this machine):
- make-before-break drivers: each switch turns on fast and off slowly;
- every leg gets its own identical two-inverter buffer (base x1, bank m=15), so the PFD load does
  not depend on the gear;
- buffered e1/e1b;
- bank gate wire estimates of 30 fF.
Zero-charge offsets with the copy: -9.8 / -17.4 ps tt, -9.7 / -15.6 ps slow (runs
build/runs/cpg_v7_*). The gap between the gears shrank from 17-19 ps to 6-8 ps but is not yet
within 3 ps. The rest follows the dummy node's offset, which moves about 1.2 mV per ps of input offset
in the acquisition gear (the dummy buffer's ~6 kohm output against the bank's 1.5 mA). The skewed drivers also
move the tracking gear's own offset from +19 to -10 ps. In the loop the tracking gear's 0 ps was
+19 ps from this pump error cancelling an ~-19 ps offset from the loop's fb/ref edges, so the loop's
tracking error would become ~-29 ps. Re-centre the drivers and stiffen the dummy buffer before
installing the copy.

Continued (this issue; schematic, runs named below):
- The pump now buffers up/upb/dn/dnb itself (one stage-A inverter a pin, then 16 identical slices, one
  per leg, the bank as m = 15), so the PFD's load no longer depends on the gear; make-before-break gate
  drivers (fast on, slow off) with the static input of each gate at the rail side; buffered e1/e1b; a
  two-stage dummy buffer (see the note on the dummy buffer); bank wire loads 15 x the base leg's.
- With the filter of 2.5 pF C2, the pump alone (cp_offset.sp, ideal PFD-shaped pulses) gave +3.2 / -2.5
  ps at tt and +3.6 / -1.2 ps at fast (runs build/runs/pump-n-cp_offset-tt, pump-o-cp_offset-fast); with
  the PFD, -8.3 / -15.2 ps at tt (build/runs/pump-n-pfd_cp_gears-tt): the PFD's part is a common shift of
  about -11 ps at tt and -18 ps at fast.
- The gap left is the bank's own charge (its switching on a vctrl node that the acquisition pulses move
  fast). Slowing the bank's gno pull-downs (the end of the bank's dn pulse) cancels it: with the filter of
  1.1 pF C2, W=0.42 L=0.15 gave tracking / acquisition -8.5 / -16.1, -5.5 / -9.5, -14.8 / -21.2 ps
  (build/runs/pump-pfd_cp_gears-tt, -slow, -fast); W=0.42 L=0.29 gave -8.5 / -7.8, -5.6 / +0.4,
  -14.8 / -13.7 ps (pump-s-pfd_cp_gears-*); W=0.42 L=0.23, installed, gives -8.5 / -11.6, -5.5 / -6.1,
  -14.8 / -16.4 ps at tt / slow / fast (gaps 3.1 / 0.6 / 1.6 ps; runs build/runs/pump-t-pfd_cp_gears-*,
  development copy identical to the installed netlist). Other helpers changed the PFD and the filter
  during this work; runs are comparable only within one filter.
- Still missed: the tt gap is 3.1 ps (aim 3); the tracking offset at fast is -14.8 ps (aim 10), of which
  the pump's own share is about +4 ps: the rest is the PFD's up/dn timing with this load.
