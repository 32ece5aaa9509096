cp_enable: pump enable order: up and dn currents after en rises, both gears
* Bench: ideal 20 uA into ibias from t = 0 (stands for the bias block's ib_cp, which the start-up sequence
* turns on before the pump's en); the output is held by a stiff ideal 0.9 V source through a 0 V ammeter
* (stands for the loop filter held by the preset); up/upb/dn/dnb are ideal static levels (the PFD's
* outputs held); en is an ideal source rising (100 ps) at 10 ns; acq is held per gear. The operating point
* is taken with en = 0.
* Three runs per gear: up held on alone (i_up(t)), dn held on alone (i_dn(t)), both held on (the net
* output current, i_up - i_dn, in one run). Figures, from 50 ns after en (60 ns) to 210 ns:
*   g<k>_iup_60ns, g<k>_idn_60ns      : each current at 60 ns (A)
*   g<k>_sep_worst_pct                : bound on |i_up(t) - i_dn(t)| from the two single runs, % of the
*                                       gear's nominal current (100 uA / 1.6 mA): the larger of
*                                       max(i_up) - min(i_dn) and max(i_dn) - min(i_up) over the window
*   g<k>_both_worst_pct               : worst |net output current| with both held on, same scale
*   g<k>_iup_10ns, g<k>_idn_10ns      : the currents 10 ns after en (how fast they come up)
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})
Vacq acq 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc vc 0 0.9
Vm vc vctrl 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
.control
set gears = ( 0 1 )
foreach g $gears
  if $g = 0
    alter vacq dc = 0
    let inom = 100e-6
  else
    alter vacq dc = $&vsup
    let inom = 1.6e-3
  end
* up alone
  alter vup dc = $&vsup
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vsup
  tran 50p 210n
  meas tran u10 find i(vm) at=20n
  meas tran u60 find i(vm) at=60n
  meas tran umax max i(vm) from=60n to=210n
  meas tran umin min i(vm) from=60n to=210n
  set su10 = "$&u10"
  set su60 = "$&u60"
  set sumax = "$&umax"
  set sumin = "$&umin"
* dn alone
  alter vup dc = 0
  alter vupb dc = $&vsup
  alter vdn dc = $&vsup
  alter vdnb dc = 0
  tran 50p 210n
  meas tran d10 find i(vm) at=20n
  meas tran d60 find i(vm) at=60n
  meas tran dmax max i(vm) from=60n to=210n
  meas tran dmin min i(vm) from=60n to=210n
  set sd10 = "$&d10"
  set sd60 = "$&d60"
  set sdmax = "$&dmax"
  set sdmin = "$&dmin"
* both
  alter vup dc = $&vsup
  alter vupb dc = 0
  tran 50p 210n
  meas tran bmax max i(vm) from=60n to=210n
  meas tran bmin min i(vm) from=60n to=210n
  let iu10 = -$su10
  let iu60 = -$su60
  let id10 = $sd10
  let id60 = $sd60
  let umin = $sumin
  let umax = $sumax
  let dmin = $sdmin
  let dmax = $sdmax
* up current = -i(vm), dn current = +i(vm): |iup - idn| <= max(iup_max - idn_min, idn_max - iup_min)
  let e1 = (-umin) - dmin
  let e2 = dmax - (-umax)
  let sw = 100*e1/inom
  if e2 > e1
    let sw = 100*e2/inom
  end
  let bw = 100*abs(bmax)/inom
  if abs(bmin) > abs(bmax)
    let bw = 100*abs(bmin)/inom
  end
  echo "g{$g}_iup_10ns = $&iu10"
  echo "g{$g}_idn_10ns = $&id10"
  echo "g{$g}_iup_60ns = $&iu60"
  echo "g{$g}_idn_60ns = $&id60"
  echo "g{$g}_sep_worst_pct = $&sw"
  echo "g{$g}_both_worst_pct = $&bw"
  destroy all
end
.endc
.end
