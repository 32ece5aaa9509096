* wake_start_noise: the tank's noise referred to a current across it, at the start's bias point, which sizes
* wake_start.sp's seeded noise current (benches/wake_start.py)
* Parameters: hv (the hold: 0, the pairs biased and the tank free, as just after the release; 1, the clamp
* on and the coil's preset current flowing, as before it), v0 (the control voltage), bit3..bit0 (the band).
* Circuit: wake_start.sp's oscillator, coil, start hold and loads, the oscillator's en = 1, the hold's
* clock stopped low. hv = 1: the hold's en = 1 too, its second flip-flop's output held by its keeper
* alone and put by a .nodeset in the held state (hold = 1, so pre = 1: the clamp and the preset on); hv = 0:
* the hold's en = 0, so pre = 0 and every device of the hold on the tank is off, as after the release (its
* flip-flops reset; the tank sees what it sees released). The run prints pre's level, and the sweep
* refuses a run whose pre is not as hv asks.
* Printed: in_a_rthz, the density at 4 GHz (A/sqrt(Hz)); op_vd_v, v(ta) - v(tb) at the operating point;
* op_pre_v, the level of the hold's pre (the clamp's gate) there.
* Bench stand-ins (not part of the IP): the ideal supplies, the two en levels, the stopped clock, band and control levels, the buffer's
* bias current, the 20 fF prescaler-input estimates, Inz.
.include header.spice
.include cells.spice
* the block this bench's run sizes the noise for, not yet in the top (so not among signoff's cells)
.include $ROOT/circuits/dilaro_vcohold.sp
.param hv=0 v0=0.9 bit3=1 bit2=0 bit1=0 bit0=1
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vck ck 0 0
Venh enh 0 {hv*vdd}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Vct vctrl 0 {v0}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xh vdd 0 enh ck ta tb dilaro_vcohold
Xl ta tb ct 0 dilaro_coil
Cpa ta 0 20f
Cpb tb 0 20f
Cwa ta 0 10f
Cwb tb 0 10f
Vddb vddb 0 {vdd}
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
Inz ta tb dc 0 ac 1
.nodeset v(ta)=1.05 v(tb)=1.05 v(xh.qhb)=0 v(xh.hqa)={vdd}
.options bypass=0
.control
op
let x = v(ta) - v(tb)
echo "op_vd_v = $&x"
let x = v(xh.pre)
echo "op_pre_v = $&x"
noise v(ta,tb) Inz lin 3 3.9g 4.1g
setplot noise1
let x = inoise_spectrum[1]
echo "in_a_rthz = $&x"
.endc
.end
