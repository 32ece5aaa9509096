# Logic: the band search's out-of-band tolerance exceeded band 0's reach at the slow corner

Seen (the review of issue 13, repair R6): the band search flagged a reference out of band only when
the end band's count missed W = 512 by more than 8 counts (1.56 %), on both sides. The slow corner's end
bands reach less than that from their vpreset frequency, so a reference between the two was neither
flagged nor lockable: the loop was released in band 0 and railed there.

Cause: one tolerance for both ends, taken from the bands' overlap (at least 209 % of a step at slow,
which puts an end band's reach at about 1.2-1.5 % if its span were spread evenly about vpreset). The
spans are not even: the oscillator's tables of the logic's block runs (schematic,
build/runs/lgc-blk-{slow,tt,fast}, the control window 0.35-1.35 V) give band 0 only 1.10 / 1.96 / 2.48 %
above its vpreset frequency (slow / tt / fast; at slow the tuning flattens above about 1.0 V) and band 15
2.51 / 2.44 / 2.23 % below it. With the count within one edge, a reference up to 9 counts (1.76 %) above
band 0 went unflagged against the 1.10 % that slow can reach.

Fix: a tolerance for each end (rtl/dilaro_band_search.sv, OOB_SLOW and OOB_FAST): 4 counts at band 0
(unflagged at most 5 counts, 0.98 %, above it: inside 1.10 %) and 8 at band 15 (at most 9 counts, 1.76 %,
below it: inside 2.23 %). A reference from 0.6 % above band 0 may now be flagged though tt and fast
could have reached it. The acquisition time-out (LOCK_CFG[7:4]) restarts any loop that still does not
lock. Checks: the unit bench's case of band 0 1.2 % too slow and the logic bench's case
ref_beyond_band_0_reach (band 0 1.3 % too slow) must each see osc_too_slow; the unit bench run on a
copy of the logic with the former single tolerance fails that case alone (1 failure of 116).
