# The warm wake's residual phase: up to a tank period, set by the divider's latency over the corners

Seen (2026-12-20): the first fb edge after a warm wake lands far from where the locked loop had it. fb - ref
at the first reference edge after the divider's release:
- the analog top with the logic's pins scripted (benches/blocks/standby_wake.sp; runs build/runs/wake14-C,
  the filter held at the lock voltage of the first deck's runs S65-C with the former oscillator): +20 ps at
  tt (band 9), +282 ps at slow (band 7), -185 ps at fast (band 10);
- the same deck in the model bench at tt (run build/runs/M1-tt; the filter held at the model's own lock
  voltage of band 9, 0.845 V, 44 mV below the transistor loop's 0.888 V): +187 ps at N = 25, -183 ps at
  N = 26 (band 10);
- the whole transistor loop's standby deck at tt (run build/runs/W1-tt): +64 ps.
One tank period is 256 ps.

Cause. Stopping the tank loses its phase against the reference; the wake gives it a new one, and the
divider's release then counts from the first tank edge after a reference edge. In the locked loop the
tank's edges sit wherever the divider's latency needs them for fb to meet the reference; after the wake
they sit where the start put them. Two parts:
- the divider's latency (retimer, prescaler, cml2cmos, counters) from the releasing reference edge to
  fb moves over the corners by more than a tank period: benches/blocks/div_release.sp (ideal sine, runs
  build/runs/divrel14-C) puts fb - next reference at -7 .. +215 ps at tt, +192 .. +416 ps at slow and
  -180 .. +44 ps at fast over the input's phase, so which tank edge the first fb comes from, and by how
  much it misses, depends on the corner (and the band);
- the start's phase: the tank starts from its park with both nodes equal, so what sets its phase is
  the first ns of its growth (in the simulator a deterministic but sensitive function of the circuit and
  the held voltage: 44 mV on the filter, 8 MHz, moves the phase at the release by about 85 ps over the
  41.6 ns between en_core and the release). With the tank's frequency held, the release's timing can't
  move the residual: the tank makes exactly 25 cycles a reference period, so a release a period later
  meets the same phase.

What it costs (model, docs/notes/model-warm-wake-gear.md): the tracking gear relocks within 0.3 us only
for residuals up to about +-50 to +-70 ps (its response overshoots by about 14 % of the residual and
then needs the slow tail); an acquisition dwell is worse. So relock_warm and relock_warm_transistors are
missed wherever the residual is large: at tt in the model bench (+187 / -183 ps: 1.13 / 1.39 us) and
wherever else it falls beyond that band.

Not cured here (the rows stay pending). What would: a phase memory, i.e. the tank's phase against the
reference and the divider's count both carried through the standby: sample the running tank against a
reference edge at the entry (two CML samplers a quarter period apart give its quadrant), restart it at
the wake with a kick of that polarity and timing on a reference edge, and hold the counters' state (or
preset them to the count the locked loop had at that edge) instead of resetting them. Cheaper parts
alone do not reach 0.3 us: whole-cycle slips (the 25/26 counter) cannot advance fb and leave up to half
a period; a kick polarity leaves a quarter period (+-64 ps: 0.3-0.4 us in the model).
