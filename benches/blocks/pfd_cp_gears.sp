pfd_cp_gears: PFD + pump + filter, both gears: zero-charge (static lock) offset per gear
* Bench: two ideal CMOS clocks at 156.25 MHz (50 ps edges) for ref and fb (fb lags ref by dt: dt > 0 means
* ref leads, up wider). ibias = ideal 20 uA. The pump drives the real filter (acq on the filter too, so the
* acquisition gear sees R/4) through a 0 V ammeter; the filter starts at 0.9 V (.ic; op computed with it).
* Per offset: charge into the filter over the 5th cycle (q > 0: into the filter). Zero-charge offset per
* gear = least-squares line through the offsets run (q is linear in dt here), dt0 = -a/b.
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
.tran 2p 33n
.control
set gears = ( 0 1 )
foreach g $gears
  if $g = 0
    alter vacq dc = 0
    set dts = ( -10 10 20 30 )
  else
    alter vacq dc = $&vsup
    set dts = ( -20 -10 10 20 )
  end
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  foreach dt $dts
    let tdf = 1e-9 + $dt*1e-12
    alter @vfb[pulse] = [ 0 $&vsup $&tdf 50p 50p 3.15n 6.4n ]
    run
    let t0 = 1n + 4*6.4n - 1n
    let t1 = t0 + 6.4n
    meas tran q integ i(vm) from=$&t0 to=$&t1
    meas tran vdm avg v(x2.dum) from=$&t0 to=$&t1
    meas tran vcm avg v(vctrl) from=$&t0 to=$&t1
    let qf = q*1e15
    let dvm = (vdm-vcm)*1e3
    echo "gear $g dt $dt ps: q_fC = $&qf  dum-vctrl_mV = $&dvm"
    let sx = sx + $dt
    let sy = sy + qf
    let sxx = sxx + $dt*$dt
    let sxy = sxy + $dt*qf
    let n = n + 1
    destroy
  end
  let b = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let a = (sy - b*sx)/n
  let z = -a/b
  echo "g{$g}_q_at_0_fc = $&a"
  echo "g{$g}_q_per_ps_fc = $&b"
  echo "g{$g}_zero_offset_ps = $&z"
end
.endc
.end
