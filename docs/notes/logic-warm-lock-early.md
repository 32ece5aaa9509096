# Warm loop: locked declared before the loop had relocked

**Seen.** The issue on the wake in phase found, on the logic as it stood (rtl/dilaro_lock.sv of commit
5ae3021), that a warm loop raises locked at edge WARM_SETTLE + 4 after the warm loop's start (edge
12, 154 ns, at the reset values): before its first judged coherence window ends (edge 16), with the
pd_ok count taken from the first window, whose detector pin may still judge the cycles in which the
divider was held and the detector's own state from before standby; and a warm lock that then loses
pd_ok kept locked for 32 edges (410 ns). A wake whose residual phase lies outside the detector's
window, or leaves it again while the tracking gear pulls it in, was thus declared locked before the
loop had relocked.

**Cause.** The first warm rule took the coherence as held and the phase from the first cycles of
pd_ok, so that locked would rise within 0.1 us of the model's relock; nothing checked that the
count belonged to a judged stretch of the warm loop.

**Fix.** In a warm loop (rtl/dilaro_lock.sv, and its twin dilaro.model.GearLogic, line for line):
pd_ok counts only inside judged windows (from edge 2^k + 1), locked waits besides for the first
judged window to end good (every d = 1: the frequency re-verified, not taken as held), and a warm
lock younger than 32 edges falls at its first edge without pd_ok (no lol, the gear kept). locked now
rises at edge max(2^k + WARM_SETTLE, 2^(k + 1)) + 1, edge 17 (218 ns) at the reset values. The relock
rows are measured on the phase itself (within 10 ps of the settled error, staying, from the standby
pin's fall), in the model as in the loop bench: warm_relock_run's relock_time_s no longer includes
locked's rise, which it prints beside it. Checked by the unit bench (make rtl-tb: the lock at
E+17, WARM_SETTLE 20 at E+29, 0 at E+17, a young lock withdrawn at its first miss and an old one
kept) and the logic bench's case warm_wake_with_a_residual_phase (by-hand run of the logic bench on commit 560acdd, folder logic2, not kept, of
2026-12-22, tt block runs: residuals of +-35.1 ps, 0.8 of the window's edge, lock at E+17 with the
error 0.56 / -0.84 ps from the tracking gear's static point, within 10 ps of it from 122 ns after E).
What locked claims is the phase inside the detector's window (+-31 to +-64 ps over the corners) for
WARM_SETTLE cycles and one judged window coherent; a detector finer than 10 ps it does not have.
