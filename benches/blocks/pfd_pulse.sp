pfd_pulse: PFD + pump + filter: up and dn pulse widths against input offset (dead zone)
* Bench: two ideal CMOS clocks at 156.25 MHz (50 ps edges) stand for the reference and the divider output;
* fb lags ref by dt (dt > 0: ref leads, up wider). ibias = ideal 20 uA (stands for dilaro_bias ib_cp).
* The pump drives the real filter through a 0 V ammeter; the filter starts at 0.9 V (.ic, op computed
* with it, so the pump's bias is settled at t = 0).
* Per offset: charge into the filter over the 5th cycle, up and dn pulse widths (at vdd/2).
* The up-minus-dn width against dt shows a dead zone as a flat segment around dt = 0.
*
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
.param tref = 6.4n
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
set dts = ( -300 -100 -60 -30 -20 -10 0 10 20 30 60 100 300 )
let qv = vector(13)
let dtv = vector(13)
let k = 0
foreach dt $dts
  let tdf = 1e-9 + $dt*1e-12
  alter @vfb[pulse] = [ 0 $&vsup $&tdf 50p 50p 3.15n 6.4n ]
  run
  let t0 = 1n + 4*6.4n - 1n
  let t1 = t0 + 6.4n
  meas tran q integ i(vm) from=$&t0 to=$&t1
  let hv = vsup/2
  meas tran tu1 when v(up)=$&hv rise=5
  meas tran tu2 when v(up)=$&hv fall=5
  meas tran td1 when v(dn)=$&hv rise=5
  meas tran td2 when v(dn)=$&hv fall=5
  let wu = (tu2-tu1)*1e12
  let wd = (td2-td1)*1e12
  let qf = -q*1e15
  echo "dt $dt ps: q_fC = $&qf  wup_ps = $&wu  wdn_ps = $&wd"
  let qv[k] = qf
  let dtv[k] = $dt
  if $dt = 0
    echo "q0_fc = $&qf"
    echo "pulse_up_min_ps = $&wu"
    echo "pulse_dn_min_ps = $&wd"
  end
  let k = k + 1
  destroy
end
* zero crossing of q(dt)
let i = 0
let spe = 1e9
while i < 12
  let a = qv[i]
  let b = qv[i+1]
  if a*b <= 0
    let spe = dtv[i] - a*(dtv[i+1]-dtv[i])/(b-a)
  end
  let i = i + 1
end
echo "static_phase_error_ps = $&spe"
let gain = (qv[8]-qv[4])/(dtv[8]-dtv[4])
echo "q_per_ps_fc = $&gain"
.endc
.end
