cp_gear: gear change (acq 1 -> 0) kick on the control line, PFD + pump + filter
* Bench: ideal 20 uA into ibias; ideal CMOS clocks for ref and fb (156.25 MHz, 50 ps edges, zero offset);
* acq from an ideal source, falling (50 ps) at 106.6 ns, 3.2 ns after a reference edge, as the logic's
* flop (clocked by the divided reference) would change it. The filter starts at 0.9 V.
* run0: pump idle (ref and fb held low: no PFD pulses). run1: PFD pulses running with fb 19 ps behind
* ref, the tracking gear's measured lock point at tt (pfd_cp_spe.sp), so that neither gear drifts much.
* Gear-change charge, by charge balance on the filter: q_switch = Q(116 ns) - Q(106.5 ns) - (charge the
* pump delivered through the ammeter in that window), Q = C1 v(c1t) + C2 v(vctrl) + C3 v(vc3), with C1, C2,
* C3 as netlisted at tt (lpf_rc.sp). It is what the switching itself injects (filter switch, and any
* pump-side kick that does not pass the ammeter); the pump's own charge in the window is printed apart
* (with pulses running it holds the loop's normal up/dn charge of ~1.5 cycles as well).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
.param c1v = 30.0p
.param c2v = 1.91p
.param c3v = 0.50p
.csparam c1 = {c1v}
.csparam c2 = {c2v}
.csparam c3 = {c3v}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 pwl(0 {vdd} 106.6n {vdd} 106.65n 0)
Vpre preset 0 0
Vvp vpreset 0 0.9
Vref ref 0 0
Vfb fb 0 0
X1 vdd 0 ref fb up upb dn dnb dilaro_pfd
X2 vdd 0 ibias en acq up upb dn dnb vcp dilaro_cp
Vm vcp vctrl 0
X3 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(vcp)=0.9 v(x3.c1t)=0.9 v(vc3)=0.9

.control
tran 5p 200n
meas tran qp integ i(vm) from=106.5n to=116n
meas tran a1 find v(x3.c1t) at=106.5n
meas tran a2 find v(vctrl) at=106.5n
meas tran a3 find v(vc3) at=106.5n
meas tran b1 find v(x3.c1t) at=116n
meas tran b2 find v(vctrl) at=116n
meas tran b3 find v(vc3) at=116n
let dq = c1*(b1-a1) + c2*(b2-a2) + c3*(b3-a3)
let qs = (dq - qp)*1e15
let qpf = qp*1e15
echo "run0_gear_charge_fc = $&qs"
echo "run0_pump_charge_window_fc = $&qpf"
wrdata cp_gear_run0.txt v(vctrl) v(x3.c1t)
destroy
alter @vref[pulse] = [ 0 $&vsup 1n 50p 50p 3.15n 6.4n ]
alter @vfb[pulse] = [ 0 $&vsup 1.019n 50p 50p 3.15n 6.4n ]
tran 5p 200n
meas tran qp integ i(vm) from=106.5n to=116n
meas tran a1 find v(x3.c1t) at=106.5n
meas tran a2 find v(vctrl) at=106.5n
meas tran a3 find v(vc3) at=106.5n
meas tran b1 find v(x3.c1t) at=116n
meas tran b2 find v(vctrl) at=116n
meas tran b3 find v(vc3) at=116n
let dq = c1*(b1-a1) + c2*(b2-a2) + c3*(b3-a3)
let qs = (dq - qp)*1e15
let qpf = qp*1e15
echo "run1_gear_charge_fc = $&qs"
echo "run1_pump_charge_window_fc = $&qpf"
wrdata cp_gear_run1.txt v(vctrl) v(x3.c1t)
destroy
.endc
.end
