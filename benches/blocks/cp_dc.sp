cp_dc: pump output current against vctrl, up held on or dn held on, both gears
* Bench: ideal 20 uA into ibias (stands for the bias block's PMOS mirror output), ideal vctrl source
* (stands for the loop filter), up/dn levels held static. Figures: currents at vctrl 0.3..1.5 V.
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
wrdata cp_dc.txt g0up g0dn g0mm g1up g1dn g1mm
.endc
.end
