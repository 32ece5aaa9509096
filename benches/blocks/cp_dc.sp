cp_dc: pump output current against vctrl, up held on or dn held on, both gears; leakage
* Bench: ideal 20 uA into ibias (stands for the bias block's PMOS mirror output), ideal vctrl source
* through a 0 V ammeter (stands for the loop filter), up/dn levels held static. Six DC sweeps of vctrl
* 0.2..1.6 V: dc1/dc2 tracking up on / dn on, dc3/dc4 acquisition up on / dn on, dc5/dc6 tracking /
* acquisition with up = dn = 0 (leakage). Figures: currents at vctrl 0.3..1.5 V (A);
* g<k>_mis_max_pct / g<k>_mis_min_pct = 200 (up - dn)/(up + dn) extremes over 0.4..1.4 V;
* g<k>_mis_max_w_pct / g<k>_mis_min_w_pct the same over 0.35..1.35 V (the specification's window at slow);
* g<k>_win_lo_v / g<k>_win_hi_v = the matched window: the contiguous range around 0.9 V where
* |mismatch| <= 1 % (10 mV grid; 0.2 / 1.6 when the sweep's end is reached);
* g<k>_leak_0p3 / _0p9 / _1p5 and g<k>_leak_max = net output current with up = dn = 0 (A, positive into
* vctrl) and its largest magnitude over 0.3..1.5 V. The whole table is written to cp_dc.txt.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
.csparam vsup = {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc vc 0 0.9
Vm vc vctrl 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
.control
* four sweeps: dc1 = track up, dc2 = track dn, dc3 = acq up, dc4 = acq dn
alter vup dc = $&vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vsup
dc vc 0.2 1.6 0.01
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
dc vc 0.2 1.6 0.01
alter vacq dc = $&vsup
alter vup dc = $&vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vsup
dc vc 0.2 1.6 0.01
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
dc vc 0.2 1.6 0.01
alter vacq dc = 0
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = 0
alter vdnb dc = $&vsup
dc vc 0.2 1.6 0.01
alter vacq dc = $&vsup
dc vc 0.2 1.6 0.01
let vv = v(vc)
let g0up = -dc1.vm#branch
let g0dn = dc2.vm#branch
let g0mm = 200*(g0up-g0dn)/(g0up+g0dn)
let tmpv = g0up[10]
echo "g0_iup_0p3 = $&tmpv"
let tmpv = g0dn[10]
echo "g0_idn_0p3 = $&tmpv"
let tmpv = g0up[20]
echo "g0_iup_0p4 = $&tmpv"
let tmpv = g0dn[20]
echo "g0_idn_0p4 = $&tmpv"
let tmpv = g0up[70]
echo "g0_iup_0p9 = $&tmpv"
let tmpv = g0dn[70]
echo "g0_idn_0p9 = $&tmpv"
let tmpv = g0up[120]
echo "g0_iup_1p4 = $&tmpv"
let tmpv = g0dn[120]
echo "g0_idn_1p4 = $&tmpv"
let tmpv = g0up[130]
echo "g0_iup_1p5 = $&tmpv"
let tmpv = g0dn[130]
echo "g0_idn_1p5 = $&tmpv"
let g0w = g0mm[20,120]
let g0mx = maximum(g0w)
let g0mn = minimum(g0w)
echo "g0_mis_max_pct = $&g0mx"
echo "g0_mis_min_pct = $&g0mn"
let g1up = -dc3.vm#branch
let g1dn = dc4.vm#branch
let g1mm = 200*(g1up-g1dn)/(g1up+g1dn)
let tmpv = g1up[10]
echo "g1_iup_0p3 = $&tmpv"
let tmpv = g1dn[10]
echo "g1_idn_0p3 = $&tmpv"
let tmpv = g1up[20]
echo "g1_iup_0p4 = $&tmpv"
let tmpv = g1dn[20]
echo "g1_idn_0p4 = $&tmpv"
let tmpv = g1up[70]
echo "g1_iup_0p9 = $&tmpv"
let tmpv = g1dn[70]
echo "g1_idn_0p9 = $&tmpv"
let tmpv = g1up[120]
echo "g1_iup_1p4 = $&tmpv"
let tmpv = g1dn[120]
echo "g1_idn_1p4 = $&tmpv"
let tmpv = g1up[130]
echo "g1_iup_1p5 = $&tmpv"
let tmpv = g1dn[130]
echo "g1_idn_1p5 = $&tmpv"
let g1w = g1mm[20,120]
let g1mx = maximum(g1w)
let g1mn = minimum(g1w)
echo "g1_mis_max_pct = $&g1mx"
echo "g1_mis_min_pct = $&g1mn"
let g0w = g0mm[15,115]
let g0mx = maximum(g0w)
let g0mn = minimum(g0w)
echo "g0_mis_max_w_pct = $&g0mx"
echo "g0_mis_min_w_pct = $&g0mn"
let g1w = g1mm[15,115]
let g1mx = maximum(g1w)
let g1mn = minimum(g1w)
echo "g1_mis_max_w_pct = $&g1mx"
echo "g1_mis_min_w_pct = $&g1mn"
* matched windows (|mismatch| <= 1 %) around 0.9 V (index 70)
let i = 70
while i > 0
  if abs(g0mm[i-1]) > 1
    break
  end
  let i = i - 1
end
let w = 0.2 + 0.01*i
echo "g0_win_lo_v = $&w"
let i = 70
while i < 140
  if abs(g0mm[i+1]) > 1
    break
  end
  let i = i + 1
end
let w = 0.2 + 0.01*i
echo "g0_win_hi_v = $&w"
let i = 70
while i > 0
  if abs(g1mm[i-1]) > 1
    break
  end
  let i = i - 1
end
let w = 0.2 + 0.01*i
echo "g1_win_lo_v = $&w"
let i = 70
while i < 140
  if abs(g1mm[i+1]) > 1
    break
  end
  let i = i + 1
end
let w = 0.2 + 0.01*i
echo "g1_win_hi_v = $&w"
* leakage with up = dn = 0 (positive: into vctrl)
let l0 = -dc5.vm#branch
let l1 = -dc6.vm#branch
let tmpv = l0[10]
echo "g0_leak_0p3 = $&tmpv"
let tmpv = l0[70]
echo "g0_leak_0p9 = $&tmpv"
let tmpv = l0[130]
echo "g0_leak_1p5 = $&tmpv"
let tmpv = maximum(abs(l0[10,130]))
echo "g0_leak_max = $&tmpv"
let tmpv = l1[10]
echo "g1_leak_0p3 = $&tmpv"
let tmpv = l1[70]
echo "g1_leak_0p9 = $&tmpv"
let tmpv = l1[130]
echo "g1_leak_1p5 = $&tmpv"
let tmpv = maximum(abs(l1[10,130]))
echo "g1_leak_max = $&tmpv"
let tmpv = g0up[15]
echo "g0_iup_0p35 = $&tmpv"
let tmpv = g0dn[15]
echo "g0_idn_0p35 = $&tmpv"
let tmpv = g0up[115]
echo "g0_iup_1p35 = $&tmpv"
let tmpv = g0dn[115]
echo "g0_idn_1p35 = $&tmpv"
let tmpv = g1up[15]
echo "g1_iup_0p35 = $&tmpv"
let tmpv = g1dn[15]
echo "g1_idn_0p35 = $&tmpv"
let tmpv = g1up[115]
echo "g1_iup_1p35 = $&tmpv"
let tmpv = g1dn[115]
echo "g1_idn_1p35 = $&tmpv"
wrdata cp_dc.txt g0up g0dn g0mm g1up g1dn g1mm l0 l1
.endc
.end
