# Measurements: a drifting relock, a release with no fb edge, a crest read as the static error

Seen (synthetic inputs in the tests, no ngspice run): the standby deck's relock, timed to the first
deck's static error (the bench's path, settled_s given), read relocked on a tail still moving 5.6 ps
per 100 ns, since only the 10 ps band and the 0.3 us hold were checked on that path; release_error
paired the reference edge after the release with an fb edge from before it when the divider had not
restarted (-307 ns, a figure instead of a failure); standby_power averaged over the first and last
points inside its window, not the window, so on an uneven grid it shifted the window; and a +-4 ps
wander whose crest lay in the lock window passed the lock rule (its line flat, every error within
0.8 ps of it) and gave the crest (20.7 ps) as the static error against the wander's 17 ps mean.

Cause: the drift check lived only in settle_time (settled_s None); release_error looked at all fb
edges; standby_power's trapezoids had no interpolated ends; the lock rule looks at its 38 cycles only,
where a crest and a settled lock look alike.

Fix (dilaro/standby.py, dilaro/loopwave.py; tests/test_standby.py, tests/test_loopwave.py): relock
applies settle_time's drift rule on both paths; release_error takes only fb edges after the release,
nearest the reference edge within half a period, else MeasureError; standby_power is
dilaro.measure.mean_power over exactly its window; static_phase_error_ps is printed only when the 38
errors before the lock window (after the gear change, at least 10) lie where a settling tail of 80 ns
or more would leave them (offset from the window's mean against its drift, at most 7.7 times it,
within 0.8 ps); otherwise a note gives the offset. The lock rule's bounds are unchanged.
