# Jitter estimate: the tail's low-frequency noise counted about half, the pump's white read at 100 MHz

Seen: the model's jitter at tt was 0.278 ps (N = 25, band 9 at 0.864 V), the oscillator's L(1 MHz)
-110.1 dBc/Hz, set by low-frequency noise up-converted through Gamma_dc. A DC step of the tail current
(+-50 uA from the tail node to vss, on a scratch copy of the oscillator, schematic, tt; runs
build/runs/jit-tailstep) moved the frequency by -33.4 MHz/mA. Injecting the same current through its
quasi-static transfers into the held tank nodes at the 16 bias points (op) and weighting them with the
measured ISF predicts 36.1 MHz/mA; the rule the estimate used gave 26.7.

Cause: dilaro.isf combined the tank nodes' low-frequency noise totals with one correlation averaged over
the cycle, r = < Re S_ab > / sqrt(< S_a > < S_b >). The source that sets the 1 MHz figure is the tail
mirror's diode (92 % of it; the tail device 4 %, the reference resistor 4 %), whose current the pair
steers from ta to tb: at every instant it drives both nodes the same way, but the node that carries it
changes with the phase, so the averaged correlation is near zero (0.065) and the two nodes' parts were
added as powers where they add as amplitudes. Per source the low-frequency drive is 1.99 times what the
node rule gave. Apart from that, dilaro.jitter read the pump's white level at WHITE_HZ (1 GHz) on the
shaped grid, which ends at 100 MHz, where the interpolation held the end value: 1.30 times the pump's
white level at 1 GHz, 71 times the bias block's.

Fix: vco_noise.sp writes each bias point's noise plot with every device's generators (the same analyses,
no run added), and dilaro.isf combines the low-frequency noise per source (each generator of each
device): A_k = < Gamma_a u_a,k + Gamma_b u_b,k >, F = sum A_k^2, the sign of each transfer kept continuous
over the cycle. Generators rather than devices, because a device's generators reach the nodes by
different paths (a PMOS of the pair: its drain current into its own node, its gate's noise into the
other) and are independent. dilaro.jitter reads the white level on the deck's own frequencies (to
10 GHz); a log-log interpolation outside its data now fails.

Figures at tt (model: the blocks' .noise and the oscillator's ISF; run build/runs/jit-tt, both rules
on the same runs):

| | total | pump | filter | oscillator | bias | reference | L_vco(1 MHz) | in-band floor |
|---|---|---|---|---|---|---|---|---|
| before | 0.278 ps | 0.142 | 0.111 | 0.211 | 0.016 | 0.003 | -110.1 dBc/Hz | -110.5 dBc/Hz |
| per-source low frequency | 0.339 | 0.142 | 0.111 | 0.287 | 0.016 | 0.003 | -107.4 | -108.7 |
| and the white at 1 GHz | 0.333 | 0.128 | 0.111 | 0.287 | 0.006 | 0.003 | -107.4 | -108.9 |

N = 26 (band 4): 0.262 before, 0.303 ps after. The per-source prediction of the tail step stays 8 %
above the transient's: the bias points are quasi-static (the tail node at its DC value, its capacitor
open).
