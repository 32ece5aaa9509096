* dilaro_vco start-up and enable: band 15 at vctrl 0.3 V (the lossiest point: lowest frequency, varactors
* in accumulation); loads as in vco_tune.sp (coil, 20 fF prescaler estimate a side, the CML buffer with an
* ideal 50 uA bias and 50 fF loads). A small kick of 20 mV differential (.ic) after the operating point;
* start-up time = first time v(ta)-v(tb) reaches 90 % of its settled peak (the peak over 16..20 ns).
* Second part: en falls to 0 at 20 ns (100 ps edge, a bench register pin); the oscillator must stop:
* its swing and supply current are measured over 70..80 ns (the tail node takes tens of ns to charge up through the off pair).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vc vctrl 0 0.3
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
Cpa ta 0 20f
Cpb tb 0 20f
Vddb vddb 0 {vdd}
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
.ic v(ta)=1.01 v(tb)=0.99
.options method=trap
.tran 1p 80n 0 4p
.control
run
let vd = v(ta)-v(tb)
meas tran vfinal max vd from=16n to=20n
let v90 = 0.9*vfinal
meas tran t_start when vd=v90 cross=1
let tns = t_start*1e9
echo "vco_startup_ns = $&tns"
echo "vco_settled_peak_v = $&vfinal"
meas tran vd_off max vd from=70n to=80n
meas tran idd_off avg i(vdd) from=70n to=80n
meas tran idd_on avg i(vdd) from=16n to=20n
let ion = -idd_on*1e3
let ioff = -idd_off*1e9
echo "vco_idd_on_ma = $&ion"
echo "vco_swing_after_en0_v = $&vd_off"
echo "vco_idd_en0_na = $&ioff"
.endc
.end
