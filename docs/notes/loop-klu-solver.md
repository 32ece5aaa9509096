# Loop bench: KLU gives other fb edges than the default solver

Seen: the first-cut loop deck at tt, band 9 (benches/loop.py as of the first cut), run for 200 ns twice
from one pinned start: an operating point with the default solver (Sparse 1.3), every node voltage of
it set by .ic for the transient (the bench's source nodes left out; the varactor model's internal node
cg_int1 too, since KLU refuses an .ic there: "KLU mode cannot create a new element"), then the same
transient with `.options sparse` and with `.options klu`, side by side on a loaded machine (runs
build/runs/lead-klu/{op,sparse,klu}). The first fb edge agreed to 0.01 ps; from the second on the two
runs' fb edges lay 231-343 ps apart, about one oscillator cycle (256 ps): the divider counted one
cycle more in one of them during the oscillator's start-up. Both took 324 s of wall time for the 200 ns.

Cause: not found in full. The two solvers' rounding differs, and the prescaler (no reset) and the
counters start while the tank's amplitude is still growing, so one marginal count early in the start
moves every later edge by a cycle; the review's 1.5-2x gain in speed was not seen under this load.

Fix: the loop bench stays on the default solver. It keeps the pinned start (the operating point of its
own deck, every node pinned), so that the transient starts from one stated state; `--solver klu`
remains for a later comparison on a quiet machine, where the edges must agree within 0.1 ps over
200 ns before KLU is used.

Later (issue of the phase lock detector): the profile of the loop deck (docs/notes/loop-profile.md, runs
build/runs/prof-tt) found the cause: the oscillator starts from its balanced state, so the phase it
starts with is set by the simulator's rounding, and any change of the numerics there (another solver, a
pause, another step) moves every later edge by a constant; the first-cut divider, free-running, turned
that into a whole counted cycle. From the same start and the same reference jump, KLU gave fb - ref
within 0.53 ps of the default solver's over 45 edges through acquisition, the control line's period
means within 0.26 mV after the first period, at 25 % less CPU a simulated ns. Now that the divider is
held in reset and released on a reference edge (dilaro_divsync), the start the loop acquires from is the
design's, and the loop bench runs KLU.

Then (the shortest acquisition dwell): KLU's transient at tt aborted twice (docs/notes/loop-klu-cosh-abort.md),
and the loop bench is back on the default solver, Sparse 1.3.
