mdl_cvar: the model's varactor load: the charge the running oscillator's control port draws per volt at 0.9 V
* Method (transient, trap): dilaro_vco oscillates in one band (.param bit3..bit0; dilaro.blocks fills in the
* band it measures); its control port (the varactors' n-wells, vc3 in the top) sits on an ideal source at
* 0.9 - dv/2, which ramps to 0.9 + dv/2 over 1 ns at 13.5 ns. Q(t) is the charge the source has delivered
* into the port; its mean over 12 whole tank periods (rising zero crossings of v(ta) - v(tb)) before the
* ramp (from the first crossing after 9 ns) and after it (from the first crossing after 16.5 ns) rejects
* the wells' large ripple current at 2 f0; the step of that mean over dv is the oscillation-averaged
* capacitance that the loop filter's C3 node sees. A reference run with no ramp (the same windows) removes
* the wells' junction leakage and what is left of the amplitude's settling:
*   c_var = ((q_post - q_pre)_step - (q_post - q_pre)_ref) / dv        (dilaro.blocks.c_var_from)
* (Taking Q at single tank crossings instead reads 10-15 % low and scatters by +-0.5 fC: the 2 f0 ripple's
* charge at a fixed tank phase moves with the control voltage.) The band matters little: 0.726 pF in
* band 7, 0.723 pF in band 15 at tt.
* Loads on the tank, as in the top: the coil dilaro_coil, the real prescaler dilaro_presc45 (modulus held
* at 4) and the real CML output buffer dilaro_cmlbuf with 50 fF per output (the serializer's input).
* Bench stand-ins (not part of the IP): ideal supplies, ideal band-code and mc levels, ideal 50 uA into
* the prescaler's and the buffer's ibias (the bias block's outputs), the ideal control source (the filter).
.include header.spice
.include cells.spice
.param bit3=0 bit2=1 bit1=1 bit0=1
.param dv=0.05 tramp=13.5n
.csparam vsup = {vdd}
.csparam dvc = {dv}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 pwl(0 {0.9-dv/2} {tramp} {0.9-dv/2} {tramp+1n} {0.9+dv/2})
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
Vddp vddp 0 {vdd}
Ibp vddp ibp dc 50u
Vmc mc 0 0
Xp vddp 0 ibp ta tb mc pop pon 0 dilaro_presc45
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
.tran 1p 21.5n 0 4p
.control
* run 1: the ramp; run 2: no ramp (reference)
foreach r 1 2
  if $r = 2
    let vlo = 0.9 - dvc/2
    alter @vc[pwl] = [ 0 $&vlo 21.5n $&vlo ]
  end
  run
  let vd = v(ta)-v(tb)
  let qv = integ(-i(vc))
  meas tran ta1 when vd=0 rise=1 td=9n
  meas tran ta2 when vd=0 rise=13 td=9n
  meas tran tb1 when vd=0 rise=1 td=16.5n
  meas tran tb2 when vd=0 rise=13 td=16.5n
  meas tran qa avg qv from=$&ta1 to=$&ta2
  meas tran qb avg qv from=$&tb1 to=$&tb2
  meas tran vdmax max vd from=9n to=21.5n
  echo "MDL_CVAR run=$r pre_from=$&ta1 pre_to=$&ta2 post_from=$&tb1 post_to=$&tb2 q_pre=$&qa q_post=$&qb vdiff_pk=$&vdmax"
  destroy
end
echo "MDL_CVAR_DV dv=$&dvc"
.endc
.end
