cp_gear: gear change (acq 1 -> 0) kick on the control line, PFD + pump + filter
* Bench: ideal 20 uA into ibias; ideal CMOS clocks for ref and fb (156.25 MHz, 50 ps edges, zero offset);
* acq from an ideal source, falling (50 ps) at 106.6 ns, 3.2 ns after a reference edge, as the logic's
* flop (clocked by the divided reference) would change it. The filter starts at 0.9 V.
* run0: pump idle (ref and fb held low: no PFD pulses). run1: PFD pulses running with fb 19 ps behind
* ref, the tracking gear's measured lock point at tt (pfd_cp_spe.sp), so that neither gear drifts much.
* Gear-change charge, by charge balance on the filter: q_switch = Q(116 ns) - Q(106.5 ns) - (charge the
* pump delivered through the ammeter in that window), Q = C1 v(c1t) + C2 v(vctrl) + C3 v(vc3), with C1, C2,
* C3 read from the filter itself at this corner: a second filter instance X9 (acq = 1, preset = 0) has its
* C1 node, vctrl and vc3 driven by three ideal sources ramping together 0.8 -> 1.0 V over 2..22 ns, so its
* resistors carry no current and each source's current over 5..15 ns is that node's capacitance (with the
* junctions and wire loads on it) times the ramp's slope (figures c1_f, c2_f, c3_f). It is what the
* switching itself injects (filter switch, and any
* pump-side kick that does not pass the ammeter); the pump's own charge in the window is printed apart
* (with pulses running it holds the loop's normal up/dn charge of ~1.5 cycles as well).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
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
* capacitance read-out instance
Vh9 hi9 0 {vdd}
X9 vdd 0 hi9 0 vpreset v9c v93 dilaro_lpf
V9a x9.c1t 0 pwl(0 0.8 2n 0.8 22n 1.0)
V9b v9c 0 pwl(0 0.8 2n 0.8 22n 1.0)
V9c v93 0 pwl(0 0.8 2n 0.8 22n 1.0)

.control
tran 10p 20n
meas tran ia avg i(v9a) from=5n to=15n
meas tran ib avg i(v9b) from=5n to=15n
meas tran ic avg i(v9c) from=5n to=15n
let slope = 0.2/20e-9
let c1 = -ia/slope
let c2 = -ib/slope
let c3 = -ic/slope
set sc1 = "$&c1"
set sc2 = "$&c2"
set sc3 = "$&c3"
echo "c1_f = $&c1"
echo "c2_f = $&c2"
echo "c3_f = $&c3"
destroy all
tran 5p 200n
meas tran qp integ i(vm) from=106.5n to=116n
meas tran a1 find v(x3.c1t) at=106.5n
meas tran a2 find v(vctrl) at=106.5n
meas tran a3 find v(vc3) at=106.5n
meas tran b1 find v(x3.c1t) at=116n
meas tran b2 find v(vctrl) at=116n
meas tran b3 find v(vc3) at=116n
let dq = $sc1*(b1-a1) + $sc2*(b2-a2) + $sc3*(b3-a3)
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
let dq = $sc1*(b1-a1) + $sc2*(b2-a2) + $sc3*(b3-a3)
let qs = (dq - qp)*1e15
let qpf = qp*1e15
echo "run1_gear_charge_fc = $&qs"
echo "run1_pump_charge_window_fc = $&qpf"
wrdata cp_gear_run1.txt v(vctrl) v(x3.c1t)
destroy
.endc
.end
