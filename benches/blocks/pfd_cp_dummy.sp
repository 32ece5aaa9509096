pfd_cp_dummy: PFD + pump + filter: the dummy node against vctrl over +-100 ps of phase offset, both gears
* Bench: two ideal CMOS clocks at 156.25 MHz (50 ps edges) for ref and fb (fb lags ref by dt: dt > 0 means
* ref leads, up wider); ibias = ideal 20 uA (stands for the bias block's ib_cp); the pump drives the real
* filter (acq on the filter too) through a 0 V ammeter; the filter starts at 0.9 V (.ic, op computed with
* it). Each offset runs 8 reference cycles; the figures are taken over the 8th (the buffer settled).
* Per offset and gear: avg(dum - vctrl) over the cycle (mV) and its peak |dum - vctrl| (mV, informational:
* the acquisition pulses leave ~I dt / 4 pF on the dummy node for a few ns).
* Figures: g<k>_dum_err_worst_mv = the largest |avg(dum - vctrl)| over the offsets run (-100, -50, +50,
* +100 ps), g<k>_dum_peak_worst_mv = the largest peak.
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
.tran 2p 52n
.control
set gears = ( 0 1 )
foreach g $gears
  if $g = 0
    alter vacq dc = 0
  else
    alter vacq dc = $&vsup
  end
  set dts = ( -100 -50 50 100 )
  let worst = 0
  let pworst = 0
  foreach dt $dts
    let tdf = 1e-9 + $dt*1e-12
    alter @vfb[pulse] = [ 0 $&vsup $&tdf 50p 50p 3.15n 6.4n ]
    run
    let t0 = 0.5n + 7*6.4n
    let t1 = t0 + 6.4n
    let e = v(x2.dum) - v(vctrl)
    meas tran ea avg e from=$&t0 to=$&t1
    meas tran emx max e from=$&t0 to=$&t1
    meas tran emn min e from=$&t0 to=$&t1
    let eam = ea*1e3
    let pk = abs(emx)
    if abs(emn) > pk
      let pk = abs(emn)
    end
    let pkm = pk*1e3
    echo "gear $g dt $dt ps: dum-vctrl avg_mV = $&eam  peak_mV = $&pkm"
    if abs(eam) > worst
      let worst = abs(eam)
    end
    if pkm > pworst
      let pworst = pkm
    end
    set sworst = "$&worst"
    set spworst = "$&pworst"
    destroy
    let worst = $sworst
    let pworst = $spworst
  end
  echo "g{$g}_dum_err_worst_mv = $&worst"
  echo "g{$g}_dum_peak_worst_mv = $&pworst"
end
.endc
.end
