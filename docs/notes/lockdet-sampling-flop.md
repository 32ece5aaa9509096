# Lock detector: the sampling flip-flops' own aperture set the window

Seen: drafts of the lock detector (a bench with the PFD, ideal 30 fF loads for the pump's input, tt,
runs build/runs/lockdet-dev1-tt .. lockdet-dev3-tt) sampled up and dn with static transmission-gate
master-slave flip-flops, the inverted clock taken from the input buffer's first inverter. With two delay
inverters the window was wider than +-100 ps; with none, -70 / +90 ps (10-20 ps sweep steps), far from
the +-20-60 ps aimed at, and moving the data tap one inverter earlier did not shrink it.

Cause: the master's clocked feedback turned on at the inverted clock's edge, one inverter before the
transmission gate closed, so the master had to have flipped by then: the aperture was the master's own
flip time (~70-90 ps with minimum devices and slow input edges), not the delay.

Fix: single-phase TSPC flip-flops for the two samplers (their aperture is the second stage's race, ~20-30
ps after the clock), with a two-inverter delay in the data path that sets the window; the history
flip-flops, whose data is stable for hundreds of ps, stay static transmission-gate ones.
