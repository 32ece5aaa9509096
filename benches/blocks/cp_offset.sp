cp_offset: the pump's own zero-charge offset per gear, driven by ideal PFD-like pulses
* Bench: the pump alone between ideal stand-ins: up/upb and dn/dnb are ideal complementary pulses (40 ps
* edges, one per 6.4 ns reference period) in the PFD's shape: up rises at t0, dn at t0 + dt, both fall
* together at t0 + dt + 130 ps (dt > 0: ref leads, up wider; 130 ps is the PFD's target minimum pulse),
* so any offset found here is the pump's alone (no PFD edge skew, no PFD load effect). ibias = ideal
* 20 uA (stands for the bias block's ib_cp). The pump drives the real filter (dilaro_lpf, acq on the
* filter too) through a 0 V ammeter; the filter starts at 0.9 V (.ic, op computed with it).
* Per offset: charge into the filter over the 5th cycle (q > 0: into the filter) and the dummy node's
* cycle-average offset from vctrl. Zero-charge offset per gear = least-squares line through the offsets
* run, dt0 = -a/b (figures g<k>_zero_offset_ps, g<k>_q_at_0_fc, g<k>_q_per_ps_fc).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vup up 0 pulse(0 {vdd} 1n 40p 40p 130p 6.4n)
Vupb upb 0 pulse({vdd} 0 1n 40p 40p 130p 6.4n)
Vdn dn 0 pulse(0 {vdd} 1n 40p 40p 130p 6.4n)
Vdnb dnb 0 pulse({vdd} 0 1n 40p 40p 130p 6.4n)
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
  else
    alter vacq dc = $&vsup
  end
  set dts = ( -20 -10 10 20 )
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  foreach dt $dts
* dt > 0: up starts dt before dn; both end at 1 ns + max(dt,0) + 130 ps
    let tu = 1e-9
    let td = 1e-9 + $dt*1e-12
    let wu = 130e-12
    let wd = 130e-12
    if $dt > 0
      let wu = 130e-12 + $dt*1e-12
    else
      let td = 1e-9
      let tu = 1e-9 - $dt*1e-12
      let wd = 130e-12 - $dt*1e-12
    end
    alter @vup[pulse] = [ 0 $&vsup $&tu 40p 40p $&wu 6.4n ]
    alter @vupb[pulse] = [ $&vsup 0 $&tu 40p 40p $&wu 6.4n ]
    alter @vdn[pulse] = [ 0 $&vsup $&td 40p 40p $&wd 6.4n ]
    alter @vdnb[pulse] = [ $&vsup 0 $&td 40p 40p $&wd 6.4n ]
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
