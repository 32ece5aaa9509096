* vco_wake: what the oscillator's start does to a floating loop filter (a groundwork run for the warm
* standby; not a signoff bench)
* What it measures (transient, trap, schematic): the oscillator dilaro_vco (band 9) with its coil and the
* tuning bench's loads (20 fF a side for the prescaler's input, the CML buffer with its bench bias), its
* varactors on the filter dilaro_lpf's vc3 as in the top; the filter floats (preset = 0, tracking gear,
* the pump left out: it would be off, its switches open) from v0 on its three nodes (.ic, 0.885 V, tt's
* lock point in band 9). The oscillator is off (en = 0: today its pull-ups hold ta and tb at vdd) until
* en rises at 20 ns, as a wake from a warm standby would start it. Printed (mV against v0 unless said):
*   wake_vc3_min_mv      the lowest vc3 from 20 to 300 ns (the varactors' charge as the tank leaves vdd)
*   wake_vc3_100ns_mv, wake_vc3_300ns_mv, wake_vc3_1us_mv   vc3's mean over the 4 ns before each time
*                        after en (100, 300 and 1000 ns)
*   wake_c1_1us_mv       the C1 node at 1 us after en: the charge the start left on C1 for good, which
*                        only the closed loop can take off again (a frequency error of Kv times it)
*   wake_tank_cm_v       the tank's running common mode (ta + tb) / 2 over the last 4 ns (V)
*   wake_ta_off_v        ta while off, at 19 ns (V)
* Bench stand-ins (not part of the IP): the ideal supplies, the ideal en, preset, acq and band levels, the
* buffer's ideal bias current, the 20 fF prescaler-input estimates.
.include header.spice
.include cells.spice
.param v0=0.885
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 {vdd}
Xv vdd 0 en vc3 b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
Cpa ta 0 20f
Cpb tb 0 20f
Vddb vddb 0 {vdd}
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
Xlpf vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)={v0} v(vc3)={v0} v(xlpf.c1t)={v0}
.options method=trap
.tran 4p 1.02u 0 4p
.control
run
let vcm = (v(ta) + v(tb)) / 2
meas tran vmin min v(vc3) from=20n to=300n
meas tran a100 avg v(vc3) from=116n to=120n
meas tran a300 avg v(vc3) from=316n to=320n
meas tran a1u avg v(vc3) from=1016n to=1020n
meas tran c1u avg v(xlpf.c1t) from=1016n to=1020n
meas tran cm avg vcm from=1016n to=1020n
meas tran taoff find v(ta) at=19n
let v0v = 0.885
let x1 = (vmin - v0v) * 1e3
let x2 = (a100 - v0v) * 1e3
let x3 = (a300 - v0v) * 1e3
let x4 = (a1u - v0v) * 1e3
let x5 = (c1u - v0v) * 1e3
echo "wake_vc3_min_mv = $&x1"
echo "wake_vc3_100ns_mv = $&x2"
echo "wake_vc3_300ns_mv = $&x3"
echo "wake_vc3_1us_mv = $&x4"
echo "wake_c1_1us_mv = $&x5"
echo "wake_tank_cm_v = $&cm"
echo "wake_ta_off_v = $&taoff"
.endc
.end
