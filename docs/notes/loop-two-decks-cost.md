# Loop bench: two decks side by side again, because one deck of 3.065 us does not end CI in 120 minutes

**Seen.** CI on a clean clone of commit ff1a5d2 ran on the machine of 2026-12-21 (third session;
nothing else running, load 3 once the model benches had ended). Its three loop benches ran the one
transient deck of 3.065 us at 1.85-2.5 CPU-s a simulated ns. The fast corner was the slowest, at
24-27 ns a minute. The decks reached 1.35-1.63 us after 53 minutes of transient, and by that pace they
end about 100 minutes after the loop benches start. CI would then end after about 131 minutes: the
builds and tests take about 2.5 minutes, the loop's block runs about 3, the transient about 100, and
the five faults about 8 after it. A submission has 120. A 20-million-step Python loop took 1.59 s on
this machine (4.97 s on the slow one of the session before). The machine is not slow, then, but the
deck is long.

**Cause.** The deck's length is set by the circuit's own settling (docs/notes/loop-deck-floor.md,
docs/notes/gear-settle-study.md). At slow the acquisition tail needs the step at 2.0 us. After the
step come 0.256 us of comparison, 0.2 us of standby and 0.6 us of wake and relock, one after another.
Nothing in the bench can shorten that without the circuit changes that the study names: the pump's
gear gap closed, and the slow corner's acquisition tail shortened.

**Fix (a stopgap for cost).** The windows are split over two decks that run side by side from the
same operating point:
- the lock deck: windows A and B with the register reset values, to 2.265 us. Up to its end it is the
  one deck's circuit and stimulus, so its figures are those windows' figures;
- the standby deck: a quick lock with SETTLE 16 and MIN_DWELL 0 written, the standby pin 0.8 us after
  its first gear change and held 0.2 us, then the wake and the relock, to 2.3 us.

This is the two-deck bench of commit 2b5d503, with the lock deck 15 ns shorter and the standby deck
0.2 us shorter. .ci/run sets DILARO_LOOP_DECKS=2 on 8 cores or more. The longer deck, 2.3 us against
3.065, then sets the loop bench's time: about 75 minutes of transient at the same pace.

**What it costs.** The lock is simulated twice: 4.565 us of transient a corner against 3.065, about
half again the loop's CPU. Its cost is close to commit 5da6b06's two decks (2.28 + 2.5 us). While the
three model benches run (about 20 minutes), the machine holds up to ten simulators for eight cores.
With fewer signoff jobs the loop runs would start only after the model benches, since signoff starts
bench runs in the locked file's row order. On 2 cores the decks run one after the other, about 4.6 us
a corner, and CI there does not end within 120 minutes. Issue 19's aims (one deck of at most 1.6 us,
no duplicated lock, a third of the CPU) stay pending (loop-deck-length, ci-cost). The standby is now
entered from a quick lock 0.8 us after its gear change, not 0.26 us after the phase step.

**Checked.** The unit tests of both decks' settings and windows, the netlist check on both decks,
and a 40 ns smoke run of both decks side by side (build/runs/smoke2, stopped by design before the
preset's release). Both transients ran at once from one pinned start, each in its own folder. The
figures of both decks come from the next clean-clone CI, which docs/runs.md names.
