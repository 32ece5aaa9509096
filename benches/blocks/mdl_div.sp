mdl_div: the model's divider latency: tank edge to fb edge, with the real oscillator driving the divider chain
* What it measures (transient, trap), as benches/blocks/div_chain.sp splits it, but from the real tank:
*   dilaro_vco (one band, .param bit3..bit0, dilaro.blocks fills in the band) with its coil at vctrl = 0.9 V
*   drives dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters (sel26 = 0, N = 25), fb loaded by the real
*   dilaro_div2 (fb_cnt) and the real dilaro_pfd's fb input (its ref input held low), as in the top;
*   the tank also carries the real CML output buffer with 50 fF per output.
*   The run is 36 ns; the first 15 ns hold the start-up, the prescaler's AC coupling and the counters
*   falling into their count. Then: the tank period from 24 rising zero crossings of v(ta) - v(tb) after
*   15 ns; the last fb rising edge (vdd/2) of the run; the counters' clock edge (clk at vdd/2) that caused
*   it (the first after fb - 4 tank periods); the prescaler output crossing (pp - pn rising) that caused
*   that (the first after clk - 4 periods); the tank's rising zero crossing at or before that (the first
*   after it - 1 period). div_delay = fb edge minus that tank crossing. Also the fb period before the last
*   fb edge in tank periods (the ratio, 25 when the divider counts right), printed as a check of the chain.
* Bench stand-ins (not part of the IP): ideal supplies, ideal band, sel26 and ref levels, ideal 50 uA into
* the prescaler's and the buffer's ibias (the bias block's outputs), the ideal control source (the filter).
.include header.spice
.include cells.spice
.param bit3=0 bit2=1 bit1=1 bit0=1
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 0.9
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
Ibp vdd ibp dc 50u
Xp vdd 0 ibp ta tb mc pp pn 0 dilaro_presc45
Xc vdd 0 en pp pn clk dilaro_cml2cmos
Vsel sel26 0 0
Xn vdd 0 clk sel26 mc fb 0 dilaro_counters
Xd vdd 0 fb fbcnt 0 dilaro_div2
Vref ref 0 0
Xf vdd 0 ref fb up upb dn dnb dilaro_pfd
Ibb vdd ibb dc 50u
Xbuf vdd 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
* a gentle kick: ta/tb 0.1 V apart. Forced by .ic, the coil carries that voltage over its series
* resistance as a DC current (about 26 mA) into the first step; the former 0.4 V (about 100 mA) threw the
* tank to 3 V peaks beyond both rails and, with the parked oscillator, one Newton iterate to -800 V
* across a varactor (docs/notes/vco-kick-cosh-abort.md)
.ic v(ta)=1.05 v(tb)=0.95
.options method=trap
.tran 2p 36n 0 4p
.control
run
let vd = v(ta) - v(tb)
let vpo = v(pp) - v(pn)
let hv = vsup/2
meas tran tk1 when vd=0 rise=1 td=15n
meas tran tk25 when vd=0 rise=25 td=15n
let tper = (tk25 - tk1)/24
meas tran tfb2 when v(fb)=$&hv rise=last
let tq = tfb2 - 40*tper
meas tran tfb1 when v(fb)=$&hv rise=1 td=$&tq
let tq = tfb2 - 4*tper
meas tran tck when v(clk)=$&hv rise=1 td=$&tq
let tq = tck - 4*tper
meas tran tpo when vpo=0 rise=1 td=$&tq
let tq = tpo - tper
meas tran tin when vd=0 rise=1 td=$&tq
let ratio = (tfb2 - tfb1)/tper
echo "MDL_DIV t_period=$&tper t_fb_prev=$&tfb1 t_fb=$&tfb2 t_clk=$&tck t_presc=$&tpo t_tank=$&tin ratio=$&ratio"
.endc
.end
