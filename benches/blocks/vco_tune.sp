* dilaro_vco tuning bench: f(vctrl) of one band code, from a kicked start-up (transient, trap)
* dilaro/vco.py fills in the band code (.param bit3..bit0) and the control voltages (the foreach line);
* as written it runs band 9 at the seven control points.
* Loads on the tank (they stand for the neighbours): the coil dilaro_coil (a model, outside every drawn
* block); the prescaler's input, estimated as 20 fF from each tank node to vss until the prescaler is
* measured; the CML output buffer dilaro_cmlbuf itself, with an ideal 50 uA into its ibias (the bias block)
* and 50 fF per output (the lane serializer's clock input). The buffer has its own supply source, so
* i(vdd) is the oscillator's current alone. vctrl is an ideal source (the loop filter's output).
* Start-up: .ic kicks ta/tb 0.1 V apart after the operating point. Frequency: 24 periods of v(ta)-v(tb)
* rising through zero after 6 ns; swing and common mode from 8 to 14 ns; growth = swing(11..14 ns) /
* swing(6..9 ns), near 1 once the amplitude has settled.
.include header.spice
.include cells.spice
.param bit3=1 bit2=0 bit1=0 bit0=1
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 0.9
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
* prescaler input estimate
Cpa ta 0 20f
Cpb tb 0 20f
* CML output buffer with its bench bias and load
Vddb vddb 0 {vdd}
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
* a gentle kick: ta/tb 0.1 V apart. Forced by .ic, the coil carries that voltage over its series
* resistance as a DC current (about 26 mA) into the first step; the former 0.4 V (about 100 mA) threw the
* tank to 3 V peaks beyond both rails and, with the parked oscillator, one Newton iterate to -800 V
* across a varactor (docs/notes/vco-kick-cosh-abort.md)
.ic v(ta)=1.05 v(tb)=0.95
.options method=trap
.tran 1p 14n 0 4p
.control
foreach vc 0.3 0.5 0.7 0.9 1.1 1.3 1.5
alter vc dc = $vc
run
let vd = v(ta)-v(tb)
let vcmn = (v(ta)+v(tb))/2
meas tran t1 when vd=0 rise=1 td=6n
meas tran t25 when vd=0 rise=25 td=6n
meas tran vdmax max vd from=8n to=14n
meas tran vdmin min vd from=8n to=14n
meas tran vcm avg vcmn from=8n to=14n
meas tran vamin min v(ta) from=8n to=14n
meas tran vamax max v(ta) from=8n to=14n
meas tran idd avg i(vdd) from=8n to=14n
meas tran ea max vd from=6n to=9n
meas tran eb max vd from=11n to=14n
let fhz = 24/(t25-t1)
let vpk = (vdmax-vdmin)/2
let ia = -idd
let growth = eb/ea
echo "VCO_POINT vctrl=$vc f_hz=$&fhz vdiff_pk=$&vpk vcm=$&vcm vta_min=$&vamin vta_max=$&vamax idd_a=$&ia growth=$&growth"
destroy all
end
.endc
.end
