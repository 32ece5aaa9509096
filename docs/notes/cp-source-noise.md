# The pump's tracking-leg NMOS source set the jitter at slow

Seen: with the oscillator's tail mirror at 3 (docs/notes/vco-tail-mirror-noise.md) the model's jitter was
0.2248 / 0.2563 / 0.1861 ps at tt / slow / fast (an estimate from simulated sensitivities and device
noise, CI's clean-clone run of commit 7a61000): jitter_quarter_ps (0.25 ps) missed at slow by 2.5 %. At
slow the parts were pump 0.187, filter 0.135, oscillator 0.111 ps.

Cause: the pump's part is its white noise current while up and dn both conduct, the PFD's reset overlap
(322 ps of every 6.4 ns at slow, a duty of 5 %). In the tracking gear only the base leg reaches vctrl,
and at 1 GHz its NMOS source (5 units of W=5 L=1, 100 uA, gm/Id 9.3 /V and Vdsat 0.19 V at slow) gave
56 % of that current's noise, its PMOS source (5 units of W=20 L=0.5) 18 % (the extracted pump, the
noise deck benches/blocks/noise_loop.sp of the model bench's run at slow, noise_on, per device).

Fix: the NMOS unit is W=2.5 L=1 (every unit on ibias, so the mirror's ratios stay; the trim OTA's tail
W=1.25 to keep its current). At the same current its gm falls by about sqrt 2, and so does its channel
noise power. The sink's headroom grows by about 0.08 V: the pump's 1 % window is 0.38-1.37 V at slow
on the extraction (0.29-1.37 V before; cp_dc.sp by hand), and cp_mismatch over 0.40-1.30 V is
0.32 / 0.67 / 0.29 % at tt / slow / fast (signoff run signoff/dilaro_cp.toml --only spec, by hand;
0.31 / 0.48 / 0.27 % before). The drawn pump changed in one figure: row D's fingers are 2.5 um wide
(layout/dilaro_cp.tcl); DRC and LVS pass.

Result (model bench by hand at slow on this tree, build/runs/mA-slow, 2026-12-24): jitter_rms_ps
0.2466 ps (N = 26; 0.2453 at N = 25): pump 0.1714, filter 0.1366, oscillator 0.1124 ps. The NMOS
source is now 48 % of the pump's noise at 1 GHz and the PMOS source 22 %.

Measured and not taken (the same runs):
- The tail capacitor Xct at 30 x 30 um (15 x 15 on the tree), with the fixed MIM at 13.42 um to keep
  the bands where they were: 0.2395 ps at slow (oscillator 0.092 ps, L(1 MHz) -115.9 dBc/Hz against
  -114.6; build/runs/mB-slow). Without the fixed MIM's change the slow corner's N = 25 band (7) no longer
  reached the model's +1 % start (3.9447 against 3.9453 GHz), and at tt and fast the oscillator's ISF
  run failed its kick coverage: the frequency 5.5 ns after the start was 0.26 % above its tuning table's
  (3.9163 GHz at tt where 3.9063 was aimed), since the larger capacitor on the tail node slows the
  oscillator's settling after its enable. A slower settling is what the warm wake cannot afford.
- Narrower NMOS units still (W/L a third of the former): the window's low end would pass 0.40 V at slow.
- A longer PMOS source: its headroom would take the window's top below 1.30 V at slow.
