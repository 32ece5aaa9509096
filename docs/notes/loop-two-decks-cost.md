# Loop bench: two decks side by side again, because one deck of 3.065 us does not end CI in 120 minutes

**Seen.** CI on a clean clone of commit ff1a5d2 ran on the machine of 2026-12-21 (third session).
Nothing else ran on the machine; the load was 3 once the model benches had ended. It took **7759 s
(129 minutes)** and 421 CPU-minutes, against the 120 minutes a submission has. The builds and tests
took about 2.5 minutes. The loop benches took 6121 / 6338 / 7078 s at slow / tt / fast: block runs of
161-166 s, then a transient of 3.065 us at 24-32 simulated ns a minute, about 2 CPU-s a ns. The five
faults followed in 548 s. A 20-million-step Python loop took 1.59 s on this machine (4.97 s on the slow
one of the session before). So the machine is not a slow one; the deck is too long.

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
3.065, then sets the loop bench's time. In ff1a5d2's run the one deck reached 2265 ns, the lock deck's
end, after 78 / 74 / 88 minutes of transient at tt / slow / fast. Measured: CI on a clean clone of
commit cfb79dc (this bench, with window B's edges counted) took **6336 s (106 minutes) and 605
CPU-minutes** on the same machine, and ended SIGNOFF OPEN. The loop benches took 5009-5748 s. For the
first 20 minutes the six decks ran at about two thirds of the one deck's pace, beside the model
benches; after that they ran at its pace. That is 82 % of the one deck's CI time for 144 % of its CPU.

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
preset's release). Both transients ran at once from one pinned start, each in its own folder. Then the
clean-clone CI of cfb79dc ran both decks. The lock deck's figures equal the one deck's to every
printed digit. The standby deck gives 0.654 / 0.670 / 0.828 mW of standby power and relocks of
none / 0.233 / 0.0925 us at slow / tt / fast (docs/runs.md).
