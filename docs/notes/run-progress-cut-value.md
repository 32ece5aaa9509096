# Runs: the progress line read a reference value cut in the middle

**Seen.** In CI's clean-clone run of commit 9ecc117, the slow loop bench's minute line said "simulated
2200000000.0 ns of 3065.0", 142 minutes in. The lines before it and after it were right (2110.1 ns at
132 minutes).

**Cause.** dilaro.spice.run reads ngspice's output in blocks while it runs and takes the last
"Reference value : t" in what it has read. The block it had then ended in the middle of a value:
"2.2" of "2.20015e-06". That prefix is a number, so it was taken, and as seconds it printed 2.2e9 ns.
The test had only cut a value at "7.4e", which does not parse.

**Fix.** Only a whole value is read: one ended by its carriage return (a newline once the pipe's text
mode has read it). The last whole one is the progress, and a cut one is not taken. The tests now cut a
value at "2.2". Only the progress line was wrong: no figure is read from the reference value, and the
run's output is stripped of it as before.
