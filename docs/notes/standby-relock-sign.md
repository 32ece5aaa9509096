# The standby deck's first relock figures were timed to the static error's magnitude

Seen (2026-12-20, CI's clean-clone run of commit daef65e): the loop bench's standby deck printed
relock_time_us = 0.310 us at tt and 0.3165 us at fast. Its relock is timed to the first deck's settled
static error, which it took from the figure static_phase_error_ps: +5.10 ps at tt. The errors there
settle at -5.10 ps (fb leads); the figure is the row's magnitude (dilaro.loopwave prints
|mean of the last 10 errors|).

Cause: the magnitude used where the signed value was meant, so the "within 10 ps" band sat 10 ps off.

Fix: dilaro.loopwave.loop_figures returns the signed value as extras["static_error_s"], and the standby
deck and the plot time the relock to it (tests/test_loopwave.py checks the sign in both directions).
Remeasured on the same waves: 0.195 us at tt; at fast the error comes within 10 ps only from 0.611 us and
is held 208 of the 300 ns the row needs, so no figure (CI's runs of 2b5d503 and 31158f5 gave the same).
