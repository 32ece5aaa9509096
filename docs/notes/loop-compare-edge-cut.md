# Loop bench: the phase step's comparison lost its 40th edge

**Seen.** CI's clean-clone run of commit ff1a5d2 was the first run of the one loop deck to end. It
printed no model_error_pct at any corner: "model comparison: 19 errors before the step, 39 after, ...;
10, 40 and 40 are needed". So model_agreement, a row met before, had no value.

**Cause.** Window B's reference edges were chosen by time: `ref + 0.5 / fref <= compare_end(t_step)`,
with compare_end = t_step + 39.5 periods. t_step is the reference PWL's own edge time. A measured edge
crosses vdd/2 half way up the 30 ps ramp, 15 ps after that time. So the 40th edge plus its pairing
half period lay 15 ps past the bound and was dropped. The one-deck rewrite had added this bound to keep
window B clear of the standby that followed it. No run of that deck had ended before, and no test
used edges offset from the PWL's times.

**Fix.** benches/loop.py's compared_edges() counts edges: 20 before the first edge at or after
t_step, then COMPARE_PERIODS from it. It fails when fewer follow. A known-answer test
(tests/test_loopbench.py) uses edges 15 ps late and checks that a bound at compare_end would have lost
the last one. Remeasured on ff1a5d2's waves: 13.52 % at slow and 3.85 % at tt. CI's run of cfb79dc
gave 13.52 / 3.847 / 3.185 % at slow / tt / fast.
