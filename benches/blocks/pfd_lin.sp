pfd_lin: PFD + pump + filter, both gears: charge per cycle against offset (linearity, dead zone) and min pulse
* Bench: two ideal CMOS clocks at 156.25 MHz (50 ps edges) stand for the reference and the divider output;
* fb lags ref by dt (dt > 0: ref leads, up wider). ibias = ideal 20 uA (stands for dilaro_bias ib_cp).
* The pump drives the real filter (acq on the filter too) through a 0 V ammeter; the filter starts at
* 0.9 V (.ic, op computed with it, so the pump's bias is settled at t = 0).
* Per gear and offset: charge into the filter over the 4th cycle (q > 0: into the filter), up and dn widths
* at vdd/2 at zero offset. Linearity: the gain of each segment between neighbouring offsets against the
* end-to-end gain (q(+300) - q(-300)) / 600 ps; lin_dev_pct = the worst |segment / end-to-end - 1| (a gain
* bump near zero or a dead zone shows there). Offsets of +-5 ps are left out (ngspice stops with
* "timestep too small" when the fb edges fall within a few ps of the reference edges).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vref ref 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Vfb fb 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
X1 vdd 0 ref fb up upb dn dnb dilaro_pfd
X2 vdd 0 ibias en acq up upb dn dnb vcp dilaro_cp
Vm vcp vctrl 0
X3 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(vcp)=0.9 v(x3.c1t)=0.9 v(vc3)=0.9
.tran 2p 27n
.control
set dts = ( -300 -100 -30 -10 0 10 30 100 300 )
set gears = ( 0 1 )
foreach g $gears
  if $g = 0
    alter vacq dc = 0
  else
    alter vacq dc = $&vsup
  end
  let qv = vector(9)
  let dtv = vector(9)
  let k = 0
  foreach dt $dts
    let tdf = 1e-9 + $dt*1e-12
    alter @vfb[pulse] = [ 0 $&vsup $&tdf 50p 50p 3.15n 6.4n ]
    run
    let t0 = 1n + 3*6.4n - 1n
    let t1 = t0 + 6.4n
    meas tran q integ i(vm) from=$&t0 to=$&t1
    let qf = q*1e15
    echo "gear $g dt $dt ps: q_fC = $&qf"
    let qv[k] = qf
    let dtv[k] = $dt
    if $dt = 0
      let hv = vsup/2
      meas tran tu1 when v(up)=$&hv rise=4
      meas tran tu2 when v(up)=$&hv fall=4
      meas tran td1 when v(dn)=$&hv rise=4
      meas tran td2 when v(dn)=$&hv fall=4
      meas tran tb1 when v(upb)=$&hv fall=4
      meas tran tb2 when v(upb)=$&hv rise=4
      meas tran te1 when v(dnb)=$&hv fall=4
      meas tran te2 when v(dnb)=$&hv rise=4
      let wu = (tu2-tu1)*1e12
      let wd = (td2-td1)*1e12
      let wub = (tb2-tb1)*1e12
      let wdb = (te2-te1)*1e12
      let sk = (tb1-tu1)*1e12
      let skd = (te1-td1)*1e12
      echo "g{$g}_pulse_up_ps = $&wu"
      echo "g{$g}_pulse_dn_ps = $&wd"
      echo "g{$g}_pulse_upb_ps = $&wub"
      echo "g{$g}_pulse_dnb_ps = $&wdb"
      echo "g{$g}_skew_upb_up_ps = $&sk"
      echo "g{$g}_skew_dnb_dn_ps = $&skd"
      echo "g{$g}_q0_fc = $&qf"
    end
    let k = k + 1
    destroy
  end
  let gend = (qv[8]-qv[0])/(dtv[8]-dtv[0])
  let worst = 0
  let i = 0
  while i < 8
    let gs = (qv[i+1]-qv[i])/(dtv[i+1]-dtv[i])
    let dev = abs(gs/gend - 1)*100
    let d0 = dtv[i]
    let d1 = dtv[i+1]
    echo "gear $g segment $&d0 .. $&d1 ps: gain = $&gs fC/ps"
    if dev > worst
      let worst = dev
    end
    let i = i + 1
  end
  echo "g{$g}_gain_fc_per_ps = $&gend"
  echo "g{$g}_lin_dev_pct = $&worst"
end
.endc
.end
