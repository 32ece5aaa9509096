# Lock detector: a load on up and dn alone moves the pump's zero-charge offset

Seen: the lock detector's first cut took only the PFD's up and dn (one n 0.42 / p 0.84 um inverter on
each, 4 fF of route added in the bench). The model's PFD + pump + filter deck (mdl_pfd.sp, tracking gear,
tt, schematic with the pump's extraction) then gave a zero-charge offset of -12.07 ps against -1.44 ps
without the block (runs build/runs/lockdet-offset-updn-tt and build/runs/lockdet-offset-base-tt); the
reset pulse hardly moved (240.3 against 241.2 ps).

Cause: not the edges' speed but their alignment. The PFD makes up/upb and dn/dnb cross near
mid-supply at the same instant for the pump's steering switches (its TG path and weak cross-coupled
aligner); a few fF on up and dn but none on upb and dnb skews each pair, and the pump's make-before-break
drivers turn that skew into charge of opposite sign on the two sides.

Fix: the block takes all four outputs, each through the same first inverter (upb and dnb's copies feed
the history clock pck, so none is a dummy): offset -0.83 ps with the block against -1.44 ps without
(run build/runs/lockdet-offset-with-tt), reset pulse 240.2 ps, charge gain 0.126 against 0.125 fC/ps.
