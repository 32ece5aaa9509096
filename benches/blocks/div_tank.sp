Dilaro oscillator + divider: the real tank drives the prescaler chain, which must count exactly N
* Circuit, as in the top (circuits/dilaro_pll.sp): dilaro_vco with the coil dilaro_coil on ta/tb;
* on the tank the output buffer dilaro_cmlbuf (50 fF per output, the lane serializer's clock input)
* and the prescaler dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters, dilaro_div2 on fb; the top's
* route estimates on the tank (10 fF a side).
* Bench stand-ins (not part of the IP): vctrl is an ideal level (the loop filter's output); the band
* bits and sel26 are ideal register levels; the bias block is an ideal 50 uA into each of the
* prescaler's and the buffer's ibias; the PFD's fb input is a 10 fF capacitor. The oscillator, the
* prescaler with its converter and counters, and the buffer each have their own supply source.
* dilaro/vco.py fills in the .param line (band code and vctrl); as written the deck runs band 7 at
* vctrl = 0.9 V.
* Run: a kick (.ic, ta/tb 0.1 V apart) starts the oscillator; sel26 = 0 (N = 25) until tsw = 42 ns,
* then 1 (N = 26). Window A: from 12 ns; window B: from one fb period (26 tank periods) after tsw (a
* change of sel26 disturbs at most one fb period).
* Printed:
*   tank_f_hz             the tank frequency: 100 rising zero crossings of v(ta) - v(tb) from 12 ns
*   tank_ta_pk_v, tank_tb_pk_v   the swing of each tank node, (max - min) / 2 over those periods (V peak
*                         per side, the figure that the divider's input window is judged against)
*   tank_cm_v             the tank common mode (mean of v(ta) and v(tb)) over those periods
*   n25_edges, n26_edges  fb rising edges counted from the samples in windows A and B, each four
*                         nominal fb periods (4 N / tank_f) long: 4 for a divider that counts N
*   n25_ratio_min/max, n26_ratio_min/max   each of the three fb periods between those edges in tank
*                         periods (fb period times tank_f; vctrl is fixed): exactly N is N +- 0.05
*   n25_pass, n26_pass    1 when the window holds its four edges and every period is N tank periods
*   i_vco_ma, i_div_ma    the oscillator's and the divider chain's (prescaler, converter, counters,
*                         div2, with its 50 uA bias) average supply current over those periods
.include header.spice
.include cells.spice
.param bit3=0 bit2=1 bit1=1 bit0=1 vc=0.9
.param tsw=42n
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vdb vddb 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 {vc}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Vsel sel26 0 pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
* the top's route estimates from the tank to the prescaler and the buffer
Cwa ta 0 10f
Cwb tb 0 10f
* output buffer with its bench bias and load
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
* the divider chain with its bench bias
Ibp vddp ibp dc 50u
Xp vddp 0 ibp ta tb mc pp pn 0 dilaro_presc45
Xc vddp 0 en pp pn pclk dilaro_cml2cmos
Xn vddp 0 pclk sel26 mc fb 0 dilaro_counters
Xd vddp 0 fb fbcnt 0 dilaro_div2
Cpfd fb 0 10f
* a gentle kick: ta/tb 0.1 V apart. Forced by .ic, the coil carries that voltage over its series
* resistance as a DC current (about 26 mA) into the first step; the former 0.4 V (about 100 mA) threw the
* tank to 3 V peaks beyond both rails and, with the parked oscillator, one Newton iterate to -800 V
* across a varactor (docs/notes/vco-kick-cosh-abort.md)
.ic v(ta)=1.05 v(tb)=0.95
.options method=trap
.control
let tw0 = 12e-9
let tsw = 42e-9
* long enough for window B at the slowest tank expected, 3.4 GHz
let tstop = tsw + 5.1 * 26 / 3.4e9
tran 2p $&tstop 0 4p
let vhalf = v(vddp)[0] / 2
let vd = v(ta) - v(tb)
* ---- tank over 100 of its periods from tw0 (inside window A, before tsw down to a 3.4 GHz tank) ----
meas tran tz1 when vd=0 rise=1 td=$&tw0
meas tran tz2 when vd=0 rise=101 td=$&tw0
let tank_f = 100 / (tz2 - tz1)
meas tran tamax max v(ta) from=$&tw0 to=$&tz2
meas tran tamin min v(ta) from=$&tw0 to=$&tz2
meas tran tbmax max v(tb) from=$&tw0 to=$&tz2
meas tran tbmin min v(tb) from=$&tw0 to=$&tz2
let vcmn = (v(ta) + v(tb)) / 2
meas tran tcm avg vcmn from=$&tw0 to=$&tz2
meas tran ivco avg i(vdd) from=$&tw0 to=$&tz2
meas tran idiv avg i(vdp) from=$&tw0 to=$&tz2
let ta_pk = (tamax - tamin) / 2
let tb_pk = (tbmax - tbmin) / 2
echo "tank_f_hz = $&tank_f"
echo "tank_ta_pk_v = $&ta_pk"
echo "tank_tb_pk_v = $&tb_pk"
echo "tank_cm_v = $&tcm"
let i_vco = -ivco * 1e3
let i_div = -idiv * 1e3
echo "i_vco_ma = $&i_vco"
echo "i_div_ma = $&i_div"
* ---- the two windows: A after tw0 (N = 25), B one fb period after tsw (N = 26) ----
foreach w 25 26
  let nn = $w
  if nn = 25
    let ta0 = tw0
  else
    let ta0 = tsw + 26 / tank_f
  end
  let tnom = nn / tank_f
  let ta1 = ta0 + 4 * tnom
  let hi = v(fb) gt vhalf
  let inw = (time gt ta0) * (time lt ta1)
  let np = length(hi)
  let up = hi[1,np-1] * (1 - hi[0,np-2]) * inw[1,np-1]
  let nedge = mean(up) * (np - 1)
  let ok = 0
  let rmin = 0
  let rmax = 0
  if abs(nedge - 4) < 0.5
    let ok = 1
    let rmin = 1000
    let j = 1
    while j <= 4
      meas tran tr when v(fb)=$&vhalf rise=$&j td=$&ta0
      if j > 1
        let r = (tr - tprev) * tank_f
        if r < rmin
          let rmin = r
        end
        if r > rmax
          let rmax = r
        end
      end
      let tprev = tr
      let j = j + 1
    end
    if abs(rmin - nn) > 0.05
      let ok = 0
    end
    if abs(rmax - nn) > 0.05
      let ok = 0
    end
  end
  echo "n{$w}_edges = $&nedge"
  echo "n{$w}_ratio_min = $&rmin"
  echo "n{$w}_ratio_max = $&rmax"
  echo "n{$w}_pass = $&ok"
end
.endc
.end
