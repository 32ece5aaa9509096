mdl_pfd: the model's PFD figures: reset pulse at zero offset, and the zero-charge offset of each gear
* What it measures (transient, trap, one run per gear; dilaro.blocks reads the MDL_ lines):
*   the PFD driving the pump's real inputs, the pump (fed by dilaro_bias as in the top) driving the real
*   filter through a 0 V ammeter (acq on pump and filter, so the acquisition gear sees its own R);
*   ref: an ideal 156.25 MHz clock, rising at 1 ns + k 6.4 ns; fb: the same clock, each of its rising
*   edges delayed by the cycle's offset (fb minus ref): cycles 0-1 at 0, then d1 .. d5 for two cycles
*   each (cycles 2-3, 4-5, .., 10-11); the first cycle of each pair lets the pump settle, the second is
*   measured: the charge into the filter over [tk - 1 ns, tk + 5.4 ns] (q > 0: into the filter). The
*   zero-charge offset is the least-squares line's zero, dt0 = -a/b (dilaro.blocks.zero_offset).
*   Reset pulse: the rising and falling instants of up and dn at vdd/2 in cycle 1 (coincident edges);
*   the both-on width is the overlap of the two pulses (dilaro.blocks.reset_pulse).
* The filter starts at 0.9 V (.ic on vctrl and vc3; the operating point is computed with it, so the
* pump and bias are settled at t = 0). Offsets of less than about 10 ps (but 0) stop ngspice with a time
* step too small on the fb source (docs/notes/cp-bias-start.md), and so did -15 ps here (tt) while -20
* and -16.9 ps ran (docs/notes/blocks-pfd-timestep.md): the offsets are off-round values, and
* dilaro.blocks runs a stalled deck once more with the non-zero offsets moved by 0.41 ps (the fit takes
* any offsets).
* Step: at most 5 ps. Against 2 ps the tracking gear's zero-charge offset moved by 0.03 ps and the reset
* pulse by 0.2 ps (tt); measuring the third cycle of three per offset instead of the second of two moved
* the zero by less than 0.1 ps in either gear (tt).
* Bench stand-ins (not part of the IP): the ideal supply, the ideal ref and fb clocks (the reference and
* the divider, 50 ps edges), ideal en, acq, preset and vpreset levels (the logic's pins and the bias
* block's preset, not exercised here), diode nfets W=12 L=1 on ib_cml and ib_buf.
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
.param d1=-31.7p d2=-16.9p d3=0 d4=17.3p d5=32.9p
.csparam dv1 = {d1}
.csparam dv2 = {d2}
.csparam dv3 = {d3}
.csparam dv4 = {d4}
.csparam dv5 = {d5}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb vdd 0 en en ib_cp ib_cml ib_buf vpb dilaro_bias
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vref ref 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Vfb fb 0 pwl(0 0
+ {1n+0} 0 {1n+0+50p} {vdd} {4.15n+0+50p} {vdd} {4.15n+0+100p} 0
+ {7.4n+0} 0 {7.4n+0+50p} {vdd} {10.55n+0+50p} {vdd} {10.55n+0+100p} 0
+ {13.8n+d1} 0 {13.8n+d1+50p} {vdd} {16.95n+d1+50p} {vdd} {16.95n+d1+100p} 0
+ {20.2n+d1} 0 {20.2n+d1+50p} {vdd} {23.35n+d1+50p} {vdd} {23.35n+d1+100p} 0
+ {26.6n+d2} 0 {26.6n+d2+50p} {vdd} {29.75n+d2+50p} {vdd} {29.75n+d2+100p} 0
+ {33n+d2} 0 {33n+d2+50p} {vdd} {36.15n+d2+50p} {vdd} {36.15n+d2+100p} 0
+ {39.4n+d3} 0 {39.4n+d3+50p} {vdd} {42.55n+d3+50p} {vdd} {42.55n+d3+100p} 0
+ {45.8n+d3} 0 {45.8n+d3+50p} {vdd} {48.95n+d3+50p} {vdd} {48.95n+d3+100p} 0
+ {52.2n+d4} 0 {52.2n+d4+50p} {vdd} {55.35n+d4+50p} {vdd} {55.35n+d4+100p} 0
+ {58.6n+d4} 0 {58.6n+d4+50p} {vdd} {61.75n+d4+50p} {vdd} {61.75n+d4+100p} 0
+ {65n+d5} 0 {65n+d5+50p} {vdd} {68.15n+d5+50p} {vdd} {68.15n+d5+100p} 0
+ {71.4n+d5} 0 {71.4n+d5+50p} {vdd} {74.55n+d5+50p} {vdd} {74.55n+d5+100p} 0
+ )
X1 vdd 0 ref fb up upb dn dnb dilaro_pfd
X2 vdd 0 ib_cp en acq up upb dn dnb vcp dilaro_cp
Vm vcp vctrl 0
X3 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(vcp)=0.9 v(vc3)=0.9
.options method=trap
.tran 2p 76.9n 0 5p
.control
let dts = vector(5)
let dts[0] = dv1
let dts[1] = dv2
let dts[2] = dv3
let dts[3] = dv4
let dts[4] = dv5
let hv = vsup/2
foreach g 0 1
  alter vacq dc = $g*$&vsup
  run
* reset pulse: cycle 1, window from 6.4 ns
  meas tran tu1 when v(up)=$&hv rise=1 td=6.4n
  meas tran tu2 when v(up)=$&hv fall=1 td=6.4n
  meas tran td1 when v(dn)=$&hv rise=1 td=6.4n
  meas tran td2 when v(dn)=$&hv fall=1 td=6.4n
  echo "MDL_PULSE gear=$g up_rise=$&tu1 up_fall=$&tu2 dn_rise=$&td1 dn_fall=$&td2"
  let ix = 0
  while ix < 5
    let kc = 3 + 2*ix
    let tw0 = kc*6.4e-9
    let tw1 = tw0 + 6.4e-9
    meas tran qc integ i(vm) from=$&tw0 to=$&tw1
    let dtc = dts[ix]
    echo "MDL_Q gear=$g cycle=$&kc dt=$&dtc q=$&qc from=$&tw0 to=$&tw1"
    let ix = ix + 1
  end
  destroy
end
.endc
.end
