# Oscillator tuning: a point's frequency depends on the point run before it in the same deck

Seen: cutting the model bench's tuning runs (whole tables only in the bands the band search reads, the
control window's ends elsewhere), a first try ran the ends (0.35, 1.35 V) in every band and then the
middle points (0.6, 0.9, 1.2 V) of the search's bands in a second deck. Band 9 at tt
(build/runs/mdlcut-split-tt against the five-point run build/runs/mdlcut-before-tt) gave 3.85078 GHz at
0.6 V against 3.85083, 3.91330 against 3.91329 at 0.9 V, and the core's current moved in the fourth
digit; the ends came out equal.

Cause: vco_tune.sp steps vctrl inside one deck (foreach, alter, run, destroy all); each point's
operating point and kicked start-up begin from the solution that the point before it left, so its
frequency after 6 ns of settling moves by about 1e-5 with the point that preceded it.

Fix: a band that the search reads is run as the whole five-point deck, in the order every earlier run
used (its figures are the earlier runs' to the last digit), and only the other bands run the two-point
deck; the model bench asks the search for its bands before it runs the ends, so no band runs twice
(dilaro.blocks.measure, search=). The model bench's range, overlap, loop, lock, relock, power and
N = 25 jitter figures came out equal to the last printed digit at tt and slow (build/runs/mdlcut-after-tt,
mdlcut-after-slow, against mdlcut-before-tt and mdlcut-before-slow).
