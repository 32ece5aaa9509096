cp_wake: the pump's currents after a warm standby's wake (the bias block's keep-alive back to full)
* Blocks: dilaro_bias (en = 1 throughout: its core and the pump's keep-alive current; en_run low through
* the standby, rising at 10 ns: the wake) feeding the pump's ibias from ib_cp through a 0 V ammeter, as in
* the top; dilaro_cp in the tracking gear (acq = 0) with en = 1 so that its output current can be seen
* (in the product en_cp stays 0 until the loop starts: the same sources then steer to the dummy node).
* Bench stand-ins (not part of the IP): the ideal supply and logic levels; up/upb/dn/dnb held static (the
* PFD's outputs held); the output held at 0.9 V by an ideal source through a 0 V ammeter (the filter); the
* prescaler's and buffer's bias diodes as diode-connected nfets W=12 L=1 (as pump_bias.sp has them).
* The operating point is the standby's (en_run = 0). Two runs: up held on alone (the source current),
* dn held on alone (the sink current). Figures (ngspice meas, A and %):
*   ibcp_standby_ua           ib_cp in standby (the keep-alive; design 2 uA)
*   iup_standby_ua, idn_standby_ua   the pump's output current in standby (up on / dn on)
*   iup_end, idn_end          the currents at 400 ns (the wake settled)
*   iup_err_pct_<t>, idn_err_pct_<t>   the current t ns after the wake, less its end value, % of it
*   mis_pct_<t>               (iup - idn) at t ns after the wake, % of the end's mean: the pump's
*                             mismatch when the loop would start (t = 40, 50, 60, 80, 100)
*   vdd_ua_standby            the supply current of bias + pump in standby (the keep-alive's cost)
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrun en_run 0 pwl(0 0 10n 0 10.1n {vdd})
Xb vdd 0 en en_run ib_cp ib_cml ib_buf vpreset dilaro_bias
Vib ib_cp ibias 0
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vcpen cpen 0 {vdd}
Vacq acq 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc vc 0 0.9
Vm vc vctrl 0
X1 vdd 0 ibias cpen acq up upb dn dnb vctrl dilaro_cp
.options method=trap
.control
* up alone
alter vup dc = $&vsup
alter vupb dc = 0
tran 50p 400n
meas tran ib0 find i(vib) at=9n
meas tran vddi0 find i(vdd) at=9n
meas tran u0 find i(vm) at=9n
meas tran uend find i(vm) at=400n
meas tran u40 find i(vm) at=50n
meas tran u50 find i(vm) at=60n
meas tran u60 find i(vm) at=70n
meas tran u80 find i(vm) at=90n
meas tran u100 find i(vm) at=110n
set su0 = "$&u0"
set suend = "$&uend"
set su40 = "$&u40"
set su50 = "$&u50"
set su60 = "$&u60"
set su80 = "$&u80"
set su100 = "$&u100"
set sib0 = "$&ib0"
set svdd0 = "$&vddi0"
* dn alone
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
tran 50p 400n
meas tran d0 find i(vm) at=9n
meas tran dend find i(vm) at=400n
meas tran d40 find i(vm) at=50n
meas tran d50 find i(vm) at=60n
meas tran d60 find i(vm) at=70n
meas tran d80 find i(vm) at=90n
meas tran d100 find i(vm) at=110n
let ue = -$suend
let ib0 = $sib0
let vdd0 = -$svdd0
let iu0 = -$su0
let x = ib0*1e6
echo "ibcp_standby_ua = $&x"
let x = iu0*1e6
echo "iup_standby_ua = $&x"
let x = d0*1e6
echo "idn_standby_ua = $&x"
let x = vdd0*1e6
echo "vdd_ua_standby = $&x"
echo "iup_end = $&ue"
echo "idn_end = $&dend"
let mean = (ue + dend)/2
let u = -$su40
let x = 100*(u - ue)/ue
echo "iup_err_pct_40 = $&x"
let x = 100*(d40 - dend)/dend
echo "idn_err_pct_40 = $&x"
let x = 100*(u - d40)/mean
echo "mis_pct_40 = $&x"
let u = -$su50
let x = 100*(u - ue)/ue
echo "iup_err_pct_50 = $&x"
let x = 100*(d50 - dend)/dend
echo "idn_err_pct_50 = $&x"
let x = 100*(u - d50)/mean
echo "mis_pct_50 = $&x"
let u = -$su60
let x = 100*(u - ue)/ue
echo "iup_err_pct_60 = $&x"
let x = 100*(d60 - dend)/dend
echo "idn_err_pct_60 = $&x"
let x = 100*(u - d60)/mean
echo "mis_pct_60 = $&x"
let u = -$su80
let x = 100*(u - ue)/ue
echo "iup_err_pct_80 = $&x"
let x = 100*(d80 - dend)/dend
echo "idn_err_pct_80 = $&x"
let x = 100*(u - d80)/mean
echo "mis_pct_80 = $&x"
let u = -$su100
let x = 100*(u - ue)/ue
echo "iup_err_pct_100 = $&x"
let x = 100*(d100 - dend)/dend
echo "idn_err_pct_100 = $&x"
let x = 100*(u - d100)/mean
echo "mis_pct_100 = $&x"
.endc
.end
