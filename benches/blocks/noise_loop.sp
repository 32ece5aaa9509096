noise_loop: device noise of the pump, its bias and the loop filter at the tracking gear's lock point
* What it measures (small-signal .noise at the operating point, ngspice's default solver: KLU breaks
* .noise), for dilaro.jitter; the per-device contributions (pts_per_summary = 1) go to two ASCII raw
* files that dilaro.jitter reads:
*   noise_on.raw  : the noise current out of the pump's output with up and dn both held on (the state of
*                   the PFD's reset overlap, when the pump's sources reach vctrl), vctrl held at the lock
*                   point by the bench source Vhold through the 0 V ammeter Vm; the noiseless CCVS Hs
*                   turns that current into v(isense) at 1 V/A, so each vector is A/sqrt(Hz).
*   noise_off.raw : the noise voltage on vc3 (the varactors' node) with the pump idle (up = dn = 0) and
*                   vctrl free: the open-loop noise of the filter's resistors and switches, the idle
*                   pump's and the bias block's, V/sqrt(Hz). vctrl's DC is held at the lock point by
*                   Lhold, a 1e6 H bench inductor (noiseless) from a second source: 6e11 ohm at 100 kHz
*                   against the filter's 25 kohm there, so it leaves the band's noise alone; Rser is
*                   opened (1e15 ohm, noiseless).
* Blocks: dilaro_bias feeds the pump's ibias through a 0 V ammeter, as in the top; dilaro_cp; dilaro_lpf
* in the tracking gear (acq = 0), preset off.
* Bench stand-ins (not part of the IP): the ideal supply; static up/upb/dn/dnb, acq, preset and en
* levels (the PFD's and the logic's outputs held); Vhold (the lock point) with Rser (1 mohm, noiseless,
* in noise_on; 1e15 ohm in noise_off) and the ammeter; Vh2 and Lhold; Hs; diode-connected nfets W=12 L=1 on ib_cml and
* ib_buf (the prescaler's and buffer's bias diodes, as in mdl_cp.sp).
* dilaro.jitter sets vlock (the band's lock point at this corner) and the raw files' folder.
.include header.spice
.include cells.spice
.param vlock = 0.9
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb vdd 0 en en ib_cp ib_cml ib_buf vpreset dilaro_bias
Vib ib_cp ibias 0
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vacq acq 0 0
Vpre preset 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
Xf vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
Vhold vh 0 dc {vlock} ac 1
Rser vh vm 1e-3 noisy=0
Vm vm vctrl 0
Hs isense 0 Vm 1
Vh2 vh2 0 dc {vlock} ac 1
Lhold vh2 vctrl 1e6
.control
set filetype=ascii
op
let vc = v(vctrl)
let ion = i(vm)
echo "NOISE_OP state=on vctrl=$&vc i_out=$&ion"
noise v(isense) Vhold dec 10 1k 10g 1
setplot noise1
write noise_on.raw
destroy all
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = 0
alter vdnb dc = $&vsup
alter rser resistance = 1e15
op
let vc = v(vctrl)
let v3 = v(vc3)
echo "NOISE_OP state=off vctrl=$&vc vc3=$&v3"
noise v(vc3) Vh2 dec 10 1k 10g 1
setplot noise1
write noise_off.raw
.endc
.end
