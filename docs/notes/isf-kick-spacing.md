# Oscillator ISF: the figure depended on how the kicks were split into transients

Seen: the model bench's jitter at tt was 0.305 ps by hand (`python3 benches/model.py --parallel 2`,
build/runs/model-tt) and 0.363 ps in CI's run of commit 1e57bb8 (signoff's model bench, --parallel 4 by
default on 8 cores), with every other figure equal to the last digit. The oscillator's part differed:
Gamma_rms 0.425 against 0.442, Gamma_dc 0.131 against 0.190, L(1 MHz) -108.7 against -106.6 dBc/Hz.

Cause: dilaro.isf split its 32 kicks into as many transients as it ran at once (min(parallel, 4)), the
kicks of one transient interleaved in phase, one every 8 periods. A kick's phase step arrives partly over
some 10 cycles after it (amplitude to phase conversion while the swing recovers), so each measured step
held part of the previous kick's tail; with two transients that neighbour lay 1/16 of a cycle away in
phase and its tail nearly cancelled, with four it lay 1/8 away and did not. The figure then depended on
the machine's core count.

Fix: the split is fixed (N_DECKS = 4, whatever runs at once) and the kicks are 24 periods apart
(SPACE_CYCLES), by which the tail has died out. Band 9 at 0.8638 V, tt (runs build/runs/isfexp-dD-sS):

| transients | spacing (periods) | Gamma_rms | Gamma_dc | L(1 MHz) |
|---|---|---|---|---|
| 2 | 8 | 0.426 | 0.131 | -108.73 dBc/Hz |
| 4 | 8 | 0.442 | 0.189 | -106.61 |
| 2 | 24 | 0.395 | 0.105 | -110.14 |
| 4 | 24 | 0.392 | 0.108 | -110.06 |
| 4 | 40 | 0.389 | 0.108 | -110.03 |

With 24 periods the split moves L(1 MHz) by 0.08 dB and 40 periods by another 0.03 dB. The kick trains
are three times as long (about 100 s for the four on two cores).
