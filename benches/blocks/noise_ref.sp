noise_ref: edge noise of the reference path (the PFD's up and dn outputs), for dilaro.jitter
* What it measures:
*   1. transient (trap, 1 ps step): ref and fb rise together (ideal 50 ps edges, 156.25 MHz); the slopes
*      of up and dn rising through 30 % .. 70 % of vdd at the second edge pair (7.4 ns): sr = 0.4 vdd / t;
*   2. .noise at the PFD's idle operating point (ref = fb = 0, ngspice's default solver): the noise
*      voltage of up and of dn integrated from 1 MHz to 100 GHz (noise2's onoise_total, V rms).
*   dilaro.jitter takes the edge's timing noise as sigma_t^2 = (vn_up / sr_up)^2 + (vn_dn / sr_dn)^2, the
*   pump acting on the difference of the two leading edges. This is an estimate: ngspice has no periodic
*   noise analysis, so the node's noise at the switching instant is taken as its noise at the idle
*   operating point (held by the output inverter), over the bandwidth the node's own RC gives it.
* Blocks: dilaro_pfd driving dilaro_cp's real inputs (the pump's switch drivers are the PFD's load),
* dilaro_bias feeding the pump, dilaro_lpf in the tracking gear on the pump's output.
* Bench stand-ins (not part of the IP): the ideal supply, the ideal ref and fb clocks (the reference and
* the divider), ideal en, acq, preset and vpreset levels, diode nfets W=12 L=1 on ib_cml and ib_buf.
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb vdd 0 en en ib_cp ib_cml ib_buf vpb dilaro_bias
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vref ref 0 dc 0 ac 1 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Vfb fb 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Xp vdd 0 ref fb up upb dn dnb dilaro_pfd
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
Vib ib_cp ibias 0
Xf vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(vc3)=0.9
.options method=trap
.control
tran 1p 9n 0 1p
meas tran t30u when v(up)=0.3*vsup rise=1 td=7n
meas tran t70u when v(up)=0.7*vsup rise=1 td=7n
meas tran t30d when v(dn)=0.3*vsup rise=1 td=7n
meas tran t70d when v(dn)=0.7*vsup rise=1 td=7n
let sru = 0.4*vsup/(t70u-t30u)
let srd = 0.4*vsup/(t70d-t30d)
echo "NOISE_SR sr_up=$&sru sr_dn=$&srd"
destroy all
op
let vu = v(up)
let vd = v(dn)
echo "NOISE_OP v_up=$&vu v_dn=$&vd"
noise v(up) Vref dec 10 1meg 100g
setplot noise2
let nu = onoise_total
echo "NOISE_VN node=up vn=$&nu"
destroy all
noise v(dn) Vref dec 10 1meg 100g
setplot noise2
let nd = onoise_total
echo "NOISE_VN node=dn vn=$&nd"
.endc
.end
