lpf_rc: loop filter elements as netlisted: R (both gears) and a unit by DC, C1 C2 C3 and R3 by AC
* DC: preset = 1 holds the C1 node at vpreset = 0.9 V through its switch; vctrl is forced to 1.0 V by an
* ideal source; the current in the first unit of R and the node voltages give R = (vctrl - c1t)/I (R as
* netlisted: the 12 units and the filter's always-on gate in tracking, 3 units and the acq switch in
* acquisition). r_unit is one unit resistor.
* AC: preset = 0; admittance at vctrl (vc3 open) at 1 kHz gives C1+C2+C3; at 1 GHz gives C2 (C1 and C3
* sit behind R and R3); admittance at vc3 with vctrl AC-grounded gives C3 (imaginary) and R3 (real).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vacq acq 0 0
Vpre preset 0 {vdd}
Vvp vpreset 0 0.9
Vc vctrl 0 dc 1.0 ac 0
Vc3 vc3x 0 dc 0.9 ac 0
Rc3 vc3x vc3 1e12
X1 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.control
op
let ir = @r.x1.xr1.rbody[i]
let r_trk = (v(vctrl) - v(x1.c1t))/ir
let r_unit = (v(vctrl) - v(x1.n1))/ir
echo "r_track_ohm = $&r_trk"
set rtrk = "$&r_trk"
echo "r_unit_ohm = $&r_unit"
alter vacq dc = $&vsup
op
let ir = @r.x1.xr1.rbody[i]
let r_acq = (v(vctrl) - v(x1.c1t))/ir
echo "r_acq_ohm = $&r_acq"
let ratio = $rtrk/r_acq
echo "r_ratio = $&ratio"
* AC at vctrl, vc3 open
alter vacq dc = 0
alter vpre dc = 0
alter vc ac = 1
ac dec 10 1e3 1e9
let y = -i(vc)
let ctot = imag(y[0])/(2*pi*1e3)
let c2 = imag(y[60])/(2*pi*1e9)
echo "c_total_f = $&ctot"
echo "c2_f = $&c2"
set ctv = "$&ctot"
set c2v = "$&c2"
* AC at vc3, vctrl AC-grounded
alter vc ac = 0
alter vc3 ac = 1
alter rc3 r = 1e-3
ac dec 10 1e3 1e9
let y3 = -i(vc3)
let c3 = imag(y3[30])/(2*pi*1e6)
let r3 = 1/real(y3[0])
echo "c3_f = $&c3"
echo "r3_ohm = $&r3"
let c1 = $ctv - $c2v - c3
echo "c1_f = $&c1"
.endc
.end
