# CI: signoff stopped the loop benches at their 150-minute bound

**Seen.** CI's clean-clone run of commit 9ecc117 on the machine of 2026-12-21 (8 cores, started 07:26).
The three loop benches' transients had reached 2176 / about 2300 / 2104 ns of their 3065 (tt / slow /
fast) when signoff stopped each at 150 minutes: "the command of bench loop had not finished after 150
minutes". No window of the deck was measured, so every loop row failed. The model, logic, match, flow
and pump benches had ended inside their bounds: 28-33, 14, 1-2 a sample, 26 and under 1 minutes.

**Cause.** The loop bench's `minutes` in signoff/dilaro.toml (150) was sized from the machines of
2026-12-19 and 2026-12-20, where the deck cost 0.5-0.65 CPU-s a simulated ns. This machine ran it at
3.4-4.3 s/ns even with only the three loop benches on it: about 200 minutes of transient, then the
block runs' 5-10 minutes before it. The model bench's 60 minutes sat less than a factor two above its
33 minutes.

**Fix.** The bounds are signoff's time-outs, not figures. They now cover the slowest machine seen, with
room: loop 600 minutes, model 180, logic 120, match 30, flow 180 (signoff/dilaro.toml says why at each).
A bench that fails because the machine is slow is a defect of its bound. The cost itself is the pending
row ci-cost: such a CI still does not end within 120 minutes on this machine
(docs/notes/loop-deck-floor.md).
