# Charge pump: replica cell scale and trim gain

Seen: with a 1/5-scale replica (one 20 uA unit, switches 0.8/0.42 um against the legs' 4/2 um) the
trimmed pump still showed -0.4 .. -1.2 % up/down mismatch at tt (cp_dc.sp), a roughly constant
-0.5 % across vctrl.

Cause: the scaled replica's narrow switches do not drop the same voltage as a leg's, so the source
nodes of replica and legs sit at different Vds; with L = 0.5 um PMOS sources that is ~0.5 % of current.
The rest (-1.2 % at 1.4 V) was the low trim loop gain where only the NMOS-input trim OTA works.

Fix: the replica is an exact copy of the base leg (5 units, same switches; +80 uA), and the trim OTA
tails went from ~1 uA to ~3-5 uA. Mismatch -0.05 .. -0.50 % over 0.4-1.4 V at tt.
