* refmon: the reference-loss detector (dilaro_refmon): lost after the reference stops high and low, its
* clearing on the reference's return, no false lost at 156.25 MHz and 100 MHz (60 % and 40 % duty), en = 0
* What it measures (transient, trap; figures printed as "name = value" lines):
*   Timing (ns; 50 % points of the reference tedge/2 after each source corner, of en 50 ps after):
*     0-10        en = 0, the reference running at 156.25 MHz (50 %), rising edges at 1 + 6.4 k
*     10          en rises with the reference running
*     321         the reference stops high (the last edge a rising one, after 50 pulses)
*     900         it returns at 156.25 MHz, first edge falling; 30 cycles
*     1092        it stops low (the last edge a falling one)
*     1700        it returns, first edge rising: 10 cycles at 156.25 MHz, then 100 MHz with 60 % duty
*                 (high 6 ns) from 1764 and with 40 % duty (low 6 ns) from 1964, 20 cycles each
*     2164        156.25 MHz again; en falls at 2200 with the reference running; the reference stops high
*                 at 2420 with en = 0
*     2820        en rises with the reference stopped high; en falls at 3150 with lost = 1; end 3200
*   t_lost_high_ns, t_lost_low_ns: from the last reference edge (vdd/2) to lost's rise (vdd/2), stopped
*     high and stopped low. t_clear_high_ns, t_clear_low_ns: from the first returning edge to lost's fall;
*     t_clear_ns the larger. lost_rise_ps / lost_fall_ps: lost's 10-90 % edges at the first loss and the
*     first return (20 fF load). b_trip_v / a_trip_v: the charged node's level as lost rises (stopped high:
*     node b; stopped low: node a).
*   false_lost: the number of running windows in which lost went above vdd/2 (of five: 0-321 ns with en's
*     rise, 20 ns after each return to the next stop, the 100 MHz stretch, 2164-2200 ns);
*     false_lost_156_v / false_lost_100_v: lost's highest level in those windows at each rate.
*     a_peak_*_mv, b_peak_*_mv: the integrating nodes' highest level while the reference runs at each rate
*     (the margin to the trip level).
*   lost_off_max_v: lost's highest level with en = 0 (2200-2820 ns: the reference running, then stopped
*     high for 400 ns). t_lost_en_ns: en's rise (2820.05) to lost's rise with the reference stopped high;
*     t_en_clear_ns: en's fall (3150.05) to lost's fall.
*   i_run_ua: the block's supply current at 156.25 MHz (30 whole periods, 129-321 ns); i_run_100_ua and
*     i_run_100b_ua at 100 MHz, 60 % and 40 % duty (18 periods each); i_off_run_ua: en = 0, the reference
*     running (2250-2410 ns); i_off_ua: en = 0, the reference stopped (2600-2800 ns).
*   c_ref_rise_ff / c_ref_fall_ff: the charge that the reference source gives the block over one rising
*     and one falling edge (2 ns windows about the edges at 257.0 and 260.2 ns), over vdd: the input load
*     on ref, the block's 1 fF wire-load estimate on the pin included.
*   lost_rises / lost_falls: lost's crossings of vdd/2 over the whole run, counted on every time point
*     (3 and 3 expected: the two losses and the loss after en's rise; the two returns and en's fall).
*   ref_mid_lo_v / ref_mid_hi_v: a DC sweep of a second copy of the block (its own supply, en = 1) with
*     its reference held at a level from 0 to 1.8 V: lost is 0 only between these two levels (a
*     reference stuck between the rails there is not caught).
* Bench stand-ins (not part of the IP): the ideal supplies, en, and the reference as a stack of ideal
*   sources in series (ref = the sum of pulse trains with finite counts, ngspice's eighth pulse field,
*   and a PWL of the stopped levels), edges tedge (100 ps: the slow end of the reference's 50-100 ps);
*   20 fF on lost (the route to the logic and its reset synchroniser's input gate).
* A deck of signoff's (bench refmon of signoff/dilaro.toml): signoff supplies the corner's models, vdd
* and the cells, so the deck includes none; by hand: signoff sim signoff/dilaro.toml refmon --corner C.
.param tedge=100p
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 2200n {vdd} 2200.1n 0 2820n 0 2820.1n {vdd} 3150n {vdd} 3150.1n 0)
Vra n1 0 pulse(0 {vdd} 1n {tedge} {tedge} {3.2n-tedge} 6.4n 50)
Vrb n2 n1 pulse(0 {-vdd} 900n {tedge} {tedge} {3.2n-tedge} 6.4n 30)
Vrc n3 n2 pulse(0 {vdd} 1700n {tedge} {tedge} {3.2n-tedge} 6.4n 10)
Vrd n4 n3 pulse(0 {vdd} 1764n {tedge} {tedge} {6n-tedge} 10n 20)
Vre n5 n4 pulse(0 {vdd} 1964n {tedge} {tedge} {4n-tedge} 10n 20)
Vrf n6 n5 pulse(0 {vdd} 2164n {tedge} {tedge} {3.2n-tedge} 6.4n 40)
Vh ref n6 pwl(0 0 321n 0 {321n+tedge} {vdd} 1092n {vdd} {1092n+tedge} 0 2420n 0 {2420n+tedge} {vdd})
Xr vdd 0 en ref lost dilaro_refmon
Cl lost 0 20f
* the DC copy: its own supply (outside i(vdd)), en = 1, its reference swept after the transient
Vddm vddm 0 {vdd}
Venm enm 0 {vdd}
Vrefm refm 0 0
Xm vddm 0 enm refm lostm dilaro_refmon
.options method=trap
.tran 20p 3200n 0 50p
.control
run
let vh = vsup/2
let v10 = vsup/10
let v90 = vsup*0.9
* ---- stopped high ----
meas tran tsh when v(ref)=$&vh rise=1 td=320n
meas tran tlh when v(lost)=$&vh rise=1 td=321n
meas tran tl10 when v(lost)=$&v10 rise=1 td=321n
meas tran tl90 when v(lost)=$&v90 rise=1 td=321n
meas tran btr find v(xr.b) when v(lost)=$&vh rise=1 td=321n
* ---- return, first edge falling ----
meas tran trh when v(ref)=$&vh fall=1 td=899n
meas tran tch when v(lost)=$&vh fall=1 td=899n
meas tran tc90 when v(lost)=$&v90 fall=1 td=899n
meas tran tc10 when v(lost)=$&v10 fall=1 td=899n
* ---- stopped low ----
meas tran tsl when v(ref)=$&vh fall=1 td=1091n
meas tran tll when v(lost)=$&vh rise=1 td=1092n
meas tran atr find v(xr.a) when v(lost)=$&vh rise=1 td=1092n
* ---- return, first edge rising ----
meas tran trl when v(ref)=$&vh rise=1 td=1699n
meas tran tcl when v(lost)=$&vh fall=1 td=1699n
* ---- en rising with the reference stopped high, en falling with lost = 1 ----
meas tran tle when v(lost)=$&vh rise=1 td=2820n
meas tran tce when v(lost)=$&vh fall=1 td=3150n
let t_lost_high_ns = (tlh - tsh)*1e9
let t_lost_low_ns = (tll - tsl)*1e9
let t_clear_high_ns = (tch - trh)*1e9
let t_clear_low_ns = (tcl - trl)*1e9
let t_clear_ns = t_clear_high_ns
if t_clear_low_ns gt t_clear_ns
  let t_clear_ns = t_clear_low_ns
end
let t_lost_en_ns = (tle - 2820.05e-9)*1e9
let t_en_clear_ns = (tce - 3150.05e-9)*1e9
let lost_rise_ps = (tl90 - tl10)*1e12
let lost_fall_ps = (tc10 - tc90)*1e12
let b_trip_v = btr
let a_trip_v = atr
* ---- lost while the reference runs ----
meas tran fl1 max v(lost) from=0 to=321n
let w2 = trh + 20e-9
meas tran fl2 max v(lost) from=$&w2 to=1092n
let w3 = trl + 20e-9
meas tran fl3 max v(lost) from=$&w3 to=1764n
meas tran fl4 max v(lost) from=1764n to=2164n
meas tran fl5 max v(lost) from=2164n to=2200n
let false_lost_156_v = fl1
if fl2 gt false_lost_156_v
  let false_lost_156_v = fl2
end
if fl3 gt false_lost_156_v
  let false_lost_156_v = fl3
end
if fl5 gt false_lost_156_v
  let false_lost_156_v = fl5
end
let false_lost_100_v = fl4
let false_lost = (fl1 gt vh) + (fl2 gt vh) + (fl3 gt vh) + (fl4 gt vh) + (fl5 gt vh)
meas tran pa1 max v(xr.a) from=20n to=321n
meas tran pb1 max v(xr.b) from=20n to=321n
meas tran pa2 max v(xr.a) from=1764n to=2164n
meas tran pb2 max v(xr.b) from=1764n to=2164n
let a_peak_156_mv = pa1*1e3
let b_peak_156_mv = pb1*1e3
let a_peak_100_mv = pa2*1e3
let b_peak_100_mv = pb2*1e3
* ---- en = 0 ----
meas tran flo max v(lost) from=2200n to=2820n
let lost_off_max_v = flo
* ---- supply current over whole periods ----
meas tran ir1 avg i(vdd) from=129n to=321n
meas tran ir2 avg i(vdd) from=1774n to=1954n
meas tran ir3 avg i(vdd) from=1974n to=2154n
meas tran io1 avg i(vdd) from=2250n to=2410n
meas tran io2 avg i(vdd) from=2600n to=2800n
let i_run_ua = -ir1*1e6
let i_run_100_ua = -ir2*1e6
let i_run_100b_ua = -ir3*1e6
let i_off_run_ua = -io1*1e6
let i_off_ua = -io2*1e6
* ---- input load on ref ----
meas tran qr integ i(vh) from=256.9n to=258.9n
meas tran qf integ i(vh) from=260.1n to=262.1n
let c_ref_rise_ff = -qr/vsup*1e15
let c_ref_fall_ff = qf/vsup*1e15
* ---- lost's crossings of vdd/2 over the run ----
let lv = v(lost) gt vh
let nl = length(lv)
let m1 = nl - 1
let m2 = nl - 2
let dl = lv[1,$&m1] - lv[0,$&m2]
let ups = dl gt 0
let dns = dl lt 0
let lost_rises = mean(ups)*length(ups)
let lost_falls = mean(dns)*length(dns)
echo "t_lost_high_ns = $&t_lost_high_ns"
echo "t_lost_low_ns = $&t_lost_low_ns"
echo "t_clear_high_ns = $&t_clear_high_ns"
echo "t_clear_low_ns = $&t_clear_low_ns"
echo "t_clear_ns = $&t_clear_ns"
echo "t_lost_en_ns = $&t_lost_en_ns"
echo "t_en_clear_ns = $&t_en_clear_ns"
echo "lost_rise_ps = $&lost_rise_ps"
echo "lost_fall_ps = $&lost_fall_ps"
echo "b_trip_v = $&b_trip_v"
echo "a_trip_v = $&a_trip_v"
echo "false_lost = $&false_lost"
echo "false_lost_156_v = $&false_lost_156_v"
echo "false_lost_100_v = $&false_lost_100_v"
echo "a_peak_156_mv = $&a_peak_156_mv"
echo "b_peak_156_mv = $&b_peak_156_mv"
echo "a_peak_100_mv = $&a_peak_100_mv"
echo "b_peak_100_mv = $&b_peak_100_mv"
echo "lost_off_max_v = $&lost_off_max_v"
echo "i_run_ua = $&i_run_ua"
echo "i_run_100_ua = $&i_run_100_ua"
echo "i_run_100b_ua = $&i_run_100b_ua"
echo "i_off_run_ua = $&i_off_run_ua"
echo "i_off_ua = $&i_off_ua"
echo "c_ref_rise_ff = $&c_ref_rise_ff"
echo "c_ref_fall_ff = $&c_ref_fall_ff"
echo "lost_rises = $&lost_rises"
echo "lost_falls = $&lost_falls"
* ---- the DC copy: the reference's levels between which lost is 0 ----
set vhalf = "$&vh"
dc Vrefm 0 1.8 0.005
meas dc rml when v(lostm)=$vhalf fall=1
meas dc rmh when v(lostm)=$vhalf rise=1
let ref_mid_lo_v = rml
let ref_mid_hi_v = rmh
echo "ref_mid_lo_v = $&ref_mid_lo_v"
echo "ref_mid_hi_v = $&ref_mid_hi_v"
.endc
.end
