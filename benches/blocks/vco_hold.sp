vco_hold: the oscillator with the top's tank loads, its frequency at listed (band code, vctrl) points
* What it measures (benches/bandtemp.py fills in the two compose lines and reads the VCO_HOLD lines): for
* each point k, the band code pcode[k] on b3..b0 and the control line at pvc[k] V, or at the bias block's own
* vpreset of this run (read at the operating point: the band search's voltage) where pvp[k] = 1, a start
* kicked by .ic, then
*   f_hz       the tank's frequency over 16 rising zero crossings of v(ta) - v(tb) from 5 ns
*   vcm        the tank's common mode over 5..10 ns
*   vdiff_pk   the differential peak over 8..10 ns
*   growth     vdiff_pk(8..10 ns) / vdiff_pk(5..7 ns): near 1 once the amplitude has settled (the bench
*              refuses a point whose swing still moves by more than 1 %)
* and once, VCO_HOLD_BIAS vpreset (the bias block's output at the operating point).
* Circuit: the tank's loads as the top (circuits/dilaro_pll.sp) wires them: dilaro_vco with the coil
* dilaro_coil on ta/tb, the prescaler dilaro_presc45 (its ibias from the bias block's ib_cml) and the output
* buffer dilaro_cmlbuf (ib_buf; 50 fF per output, the lane serializer's clock input) on the tank, the top's
* route estimates Cw_ta/Cw_tb (10 fF a side); the bias block dilaro_bias gives the currents and vpreset.
* Bench stand-ins (not part of the IP): the ideal supply; vctrl an ideal level (the loop filter's output);
* the band bits ideal register levels; the prescaler's mode input mc held at 0 and its outputs unloaded (the
* CML-to-CMOS converter and the counters sit behind the prescaler's outputs, not on the tank: with them the
* frequency moved by 0.013 % at ss, 1.71 V, 105 C, band 5, 0.883 V, a by-hand run of 2026-12-25, under a
* count of the logic's 512-cycle window); a diode-connected nfet W=2.5 L=1 x 2 on ib_cp (the pump's
* ibias diode).
* The temperature and the supply are the header's (benches/bandtemp.py writes one header for each).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 0.9
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vmc mc 0 0
Xbias vdd 0 en en ibcp ibcml ibbuf vpreset dilaro_bias
Xdcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
Cwa ta 0 10f
Cwb tb 0 10f
Xbuf vdd 0 ibbuf ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
Xp vdd 0 ibcml ta tb mc pp pn 0 dilaro_presc45
* a gentle kick: ta/tb 0.1 V apart (docs/notes/vco-kick-cosh-abort.md)
.ic v(ta)=1.05 v(tb)=0.95
.options method=trap
.control
* the points (filled in by benches/bandtemp.py) and the loop's counter live in the const plot, which
* destroy all keeps; each list ends in a sentinel that is not run (ngspice cannot index a vector of one
* value, which it holds as a scalar); the values are whole or positive numbers, since compose reads "7 -1"
* as the expression 6
compose pcode values 7 99
compose pvc values 0.9 0
compose pvp values 1 0
let npt = length(pcode) - 1
let k = 0
op
let vop = v(vpreset)
setplot const
let vpre = op1.vop
echo "VCO_HOLD_BIAS vpreset=$&vpre"
while k < npt
  let code = pcode[k]
  let b3 = floor(code / 8)
  let b2 = floor((code - 8 * b3) / 4)
  let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  let x3 = b3 * vsup
  let x2 = b2 * vsup
  let x1 = b1 * vsup
  let x0 = b0 * vsup
  alter vb3 dc = $&x3
  alter vb2 dc = $&x2
  alter vb1 dc = $&x1
  alter vb0 dc = $&x0
  let vcx = pvc[k]
  if pvp[k] > 0.5
    let vcx = vpre
  end
  alter vc dc = $&vcx
  tran 2p 10n 0 4p
  let vd = v(ta) - v(tb)
  let vcmn = (v(ta) + v(tb)) / 2
  meas tran t1 when vd=0 rise=1 td=5n
  meas tran t17 when vd=0 rise=17 td=5n
  meas tran vcm avg vcmn from=5n to=10n
  meas tran ea max vd from=5n to=7n
  meas tran eb max vd from=8n to=10n
  let fhz = 16 / (t17 - t1)
  let gr = eb / ea
  echo "VCO_HOLD code=$&code vctrl=$&vcx f_hz=$&fhz vcm=$&vcm vdiff_pk=$&eb growth=$&gr"
  destroy all
  let k = k + 1
end
.endc
.end
