lpf_gear: charge the filter's gear switch (acq 1 -> 0) puts on the vctrl node and on the C1 node
* Bench: the filter alone. vctrl is held by an ideal source Vc (stands for the pump's output node, which
* the switch sees as an AC ground behind C2 at the edge's time scale) at 0.9 V, then 0.6 and 1.2 V; vc3 is
* left on C3. acq comes from an ideal 0..vdd step (50 ps) through two inverters of kit transistors
* (n 0.65 / p 1.0 um last stage: stands for the logic's output flop). preset = 0.
* acq falls at 2 ns (and rises again at 14 ns, printed for information). Before the edge the operating
* point has the C1 node at vctrl (no DC current in R).
* Charges, positive = into the node (its voltage would rise):
*   q_vctrl = charge into the vctrl source over [1.5, 12] ns minus the charge that reached it through R
*             from the C1 node after the edge, q_R = integral of (v(c1t) - v(vctrl)) / R_track;
*   q_c1    = C1 (v(c1t) at 12 ns - at 1.5 ns) + q_R.
* R_track by DC (preset holds the C1 node at 0.9 V, vctrl 0.1 V above it), C1 by AC as lpf_rc.sp.
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vin ain 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 14n 0 14.05n {vdd})
Xi1_n a1 ain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1_p a1 ain vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xi2_n acq a1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xi2_p acq a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_acq acq 0 5f
Vpre preset 0 0
Vvp vpreset 0 0.9
Vc vctrl 0 dc 0.9 ac 0
Vc3 vc3x 0 dc 0.9 ac 0
Rc3 vc3x vc3 1e12
X1 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.control
* ---- C1 by AC (tracking gear, preset off), as lpf_rc.sp ----
alter vin pwl = [ 0 0 1 0 ]
alter vc ac = 1
ac dec 10 1e3 1e9
let y = -i(vc)
let ctot = imag(y[0])/(2*pi*1e3)
let c2 = imag(y[60])/(2*pi*1e9)
set ctv = "$&ctot"
set c2v = "$&c2"
alter vc ac = 0
alter vc3 ac = 1
alter rc3 r = 1e-3
ac dec 10 1e3 1e9
let y3 = -i(vc3)
let c3 = imag(y3[30])/(2*pi*1e6)
let c1 = $ctv - $c2v - c3
echo "c1_f = $&c1"
set c1v = "$&c1"
alter vc3 ac = 0
alter rc3 r = 1e12
* ---- R_track by DC: preset holds the C1 node at 0.9 V ----
alter vpre dc = $&vsup
alter vc dc = 1.0
op
let rtk = (v(vctrl) - v(x1.c1t))/@r.x1.xr1.rbody[i]
echo "r_track_ohm = $&rtk"
set rtv = "$&rtk"
alter vpre dc = 0
alter vin pwl = [ 0 $&vsup 2n $&vsup 2.05n 0 14n 0 14.05n $&vsup ]
set vcms = ( 0.9 0.6 1.2 )
foreach vcm $vcms
  alter vc dc = $vcm
  tran 1p 24n
  let dv = v(x1.c1t) - v(vctrl)
  meas tran qs integ i(vc) from=1.5n to=12n
  meas tran qr integ dv from=1.5n to=12n
  meas tran va find v(x1.c1t) at=1.5n
  meas tran vb find v(x1.c1t) at=12n
  let qrr = qr/$rtv
  let qv = (qs - qrr)*1e15
  let qc = ($c1v*(vb - va) + qrr)*1e15
  let qt = qv + qc
  meas tran qs2 integ i(vc) from=13.5n to=24n
  meas tran qr2 integ dv from=13.5n to=24n
  meas tran va2 find v(x1.c1t) at=13.5n
  meas tran vb2 find v(x1.c1t) at=24n
  let qrr2 = qr2/$rtv
  let qv2 = (qs2 - qrr2)*1e15
  let qc2 = ($c1v*(vb2 - va2) + qrr2)*1e15
  echo "vc $vcm V: acq 1->0 q_vctrl_fC = $&qv  q_c1_fC = $&qc  total = $&qt ; acq 0->1 q_vctrl_fC = $&qv2  q_c1_fC = $&qc2"
  if $vcm = 0.9
    echo "q_gear_vctrl_fc = $&qv"
    echo "q_gear_c1_fc = $&qc"
    echo "q_gear_total_fc = $&qt"
  end
  destroy
end
.endc
.end
