# Prescaler at the slow corner: 0.25 V peak input is not enough

**Seen.** benches/blocks/div_fmax.sp at slow (ss, 1.71 V, 105 C, res/cap high), sel26 = 1: with
0.5 V peak a side the chain divides by exactly 26 from 3.85 to 5.34 GHz, but with the specified
minimum of 0.25 V peak it miscounts at 3.85 and 4.15 GHz (13 fb edges in a window of ten nominal
periods). Throw-away decks of the chain at 4 GHz, 0.25 V (build/runs/div_q5, div_q7) show
prescaler periods of 750-1000 ps instead of 1000/1250 ps: the slave latches drift toward the
master's new value during their hold phase (A and B reach only -0.13 and -0.01 V of their
+-0.4 V levels just before the edge), that is, the clock pairs never fully switch.

**Cause.** At slow the input buffer's gain is only about 1.2 at 4 GHz (gm of the lvt pair at
500 uA a side against 513 ohm x 1.18 and about 45 fF of latch clock gates: a pole near 3.5-4 GHz),
so 0.22 V peak at its gates (after the 100 fF coupling) gives only 0.5 V peak-to-peak a side on
the latch clock bus; the lvt clock pairs, whose overdrive at slow is near 0.3 V, need about 0.6 V
to switch fully. The divider then behaves partly as its own ring (it self-oscillates near
5.2 GHz at slow) and the 4 GHz drive does not hold it.

**Tried.** A wider buffer pair (W 6 -> 10), 72 -> 100 fF coupling and 0.7 -> 1.0 mA (kept: it
moved the failure from 15 to 13 edges); faster 400 uA latches on B and C (worse: they loaded the
clock bus and raised its common mode out of the 1.05-1.2 V headroom window at slow; removed);
W 5 clock pairs (no better: more clock-bus load; removed).

**Open.** The remaining routes are a second clock-buffer stage (about 1 mA more, near the 8 mW
budget at fast), or a clock-bus common mode that does not fall with the resistors (the resistive
shift drops it from 1.27 V at tt to 1.09 V at slow). Not met yet: at slow the chain divides
correctly at 0.5 V peak (the tank's nominal swing) but not at 0.25 V; the threshold between the two
was not searched.

**Resolved** (later change, docs/notes/div-presc-overdrive.md): with the clock bus's common-mode node
decoupled and the six latches at 150 uA with 2.6 kohm loads, the chain counts at slow from 0.16 V a
side (benches/blocks/div_window.sp, slow; the window per corner is in the prescaler's header). The
second buffer stage was not needed.
