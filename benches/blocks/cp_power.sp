cp_power: supply power of bias, PFD, pump and filter, locked-like operation in the tracking gear
* Bench: the four blocks wired as in the loop (bias ib_cp -> pump ibias, bias vpreset -> filter), each on
* its own ideal vdd source; ref and fb are ideal 156.25 MHz CMOS clocks at zero offset (the locked
* state); acq = 0, preset = 0, en = 1. ib_cml and ib_buf feed bench diode NFETs (W=12 L=1) that stand
* for the prescaler's and the buffer's bias inputs (their current is the bias block's output, counted in
* the bias supply). The filter starts at 0.9 V (.ic). Power = average over the 4th and 5th cycles.
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdb vdb 0 {vdd}
Vdp vdp 0 {vdd}
Vdc vdc 0 {vdd}
Vdl vdl 0 {vdd}
Ven en 0 {vdd}
Vacq acq 0 0
Vpre preset 0 0
Vref ref 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Vfb fb 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
XB vdb 0 en en ibcp ibcml ibbuf vpreset dilaro_bias
XL2 ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
X1 vdp 0 ref fb up upb dn dnb dilaro_pfd
X2 vdc 0 ibcp en acq up upb dn dnb vctrl dilaro_cp
X3 vdl 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(x3.c1t)=0.9 v(vc3)=0.9
.control
tran 2p 33n
meas tran ib avg i(vdb) from=20.2n to=33n
meas tran ip avg i(vdp) from=20.2n to=33n
meas tran ic avg i(vdc) from=20.2n to=33n
meas tran il avg i(vdl) from=20.2n to=33n
let pb = -ib*vsup*1e3
let pp = -ip*vsup*1e3
let pc = -ic*vsup*1e3
let pl = -il*vsup*1e3
let pt = pb + pp + pc + pl
echo "power_bias_mw = $&pb"
echo "power_pfd_mw = $&pp"
echo "power_cp_mw = $&pc"
echo "power_lpf_mw = $&pl"
echo "power_four_mw = $&pt"
.endc
.end
