bias_dc: bias outputs into diode-connected NFET loads, vpreset, supply current; start-up and preset transient
* Loads (bench, standing for the receiving blocks): a diode-connected nfet W=5 L=1 on ib_cp (the pump's
* MNd), nfet W=12 L=1 diodes on ib_cml and ib_buf (stand-ins for the prescaler's and buffer's diodes), each
* through a 0 V ammeter. vpreset drives the real loop filter (dilaro_lpf) through its preset switches.
* Transient: supply ramps 0 -> vdd in 1 us with en = 1 (start-up), preset = 1 at 4 us with the filter at 0 V.
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd})
Vpre preset 0 pwl(0 0 4u 0 4.01u {vdd})
Vacq acq 0 0
X1 vdd 0 en en ib_cp ib_cml ib_buf vpreset dilaro_bias
Va1 ib_cp l1 0
Va2 ib_cml l2 0
Va3 ib_buf l3 0
XL1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 l3 l3 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
X2 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.tran 0.2n 4.2u
.control
run
meas tran ib_cp_a avg i(va1) from=3.5u to=3.9u
meas tran ib_cml_a avg i(va2) from=3.5u to=3.9u
meas tran ib_buf_a avg i(va3) from=3.5u to=3.9u
meas tran vpreset_v avg v(vpreset) from=3.5u to=3.9u
meas tran idd_a avg i(vdd) from=3.5u to=3.9u
meas tran vctrl_end find v(vctrl) at=4.2u
let p = -idd_a*$&vsup*1e3
echo "bias_power_mw = $&p"
let a = ib_cp_a*1e6
let b = ib_cml_a*1e6
let c = ib_buf_a*1e6
echo "ib_cp_uA = $&a"
echo "ib_cml_uA = $&b"
echo "ib_buf_uA = $&c"
let e = abs(v(vctrl) - vpreset_v) - 0.01*vpreset_v
meas tran t_settle when e=0 cross=last
let ts = (t_settle - 4.01e-6)*1e9
echo "preset_settle_1pct_ns = $&ts"
let e1 = abs(v(x2.c1t) - vpreset_v) - 0.01*vpreset_v
meas tran t_settle1 when e1=0 cross=last
let ts1 = (t_settle1 - 4.01e-6)*1e9
echo "preset_settle_c1_1pct_ns = $&ts1"
wrdata bias_tran.txt v(vpreset) v(vctrl) v(x2.c1t)
.endc
.end
