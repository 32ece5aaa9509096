# Loop bench: the phase at the preset's release was the circuit's, not the bench's

Seen: the loop runs of 2026-12-19 with dilaro_ctrl driving the loop (runs build/runs/lead-loop-{tt,slow,fast},
the first cut's reference "0.8 ns late"): at the preset's release fb - ref was +0.16 ns at tt, +2.0 ns at
slow and -1.8 ns at fast. At slow the 2 ns error drove the control line to 1.6 V (past the pump's
matched window and into the slow corner's flat tuning above 1.0 V) for 339 ns, the error swung to
-620 ps and acquisition had not settled when the gear changed (-74 ps, still moving).

Cause: the oscillator and the divider (no reset) start free when the logic enables the core, and run
about 150 ns under preset at the band's preset frequency (0.1-0.2 % off the target) before the
release: the phase there depends on the corner, not on where the bench put the reference's first edge.
Any phase error over about 0.6 ns pins the control line in the acquisition gear (1.67 mA through R/4).

Fix: a probe run of the same deck (the same pinned start, 260 ns) measures fb - ref at the release; the
main run's reference then jumps its phase at the release by the difference (a stimulus of the bench,
printed by it), so that every corner starts from the stated +0.8 ns. The acquisition from a larger
phase error remains a property of the acquisition gear, which the model covers from 1 % of frequency
offset (lock_time).
