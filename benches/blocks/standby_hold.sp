* standby_hold: how fast the loop filter's held voltage leaks in the warm standby, every switch on it open
* (a block run of the model bench, dilaro.blocks key hold)
* What it measures (transient, trap): the bias block (dilaro_bias, en = 1, en_run = 0: its core and the
* pump's keep-alive), the pump (dilaro_cp, its joined extraction, en = 0, acq = 0, the PFD's outputs idle:
* up = dn = 0), the filter (dilaro_lpf, preset = 0, acq = 0) and the oscillator (dilaro_vco, en = 0: parked,
* band 9, with its coil) as the top connects them in the logic's warm standby (state HOLD of dilaro_seq:
* en_bias = 1, en_core = en_cp = preset = acq = 0): the filter's three nodes start at V0
* (.ic, 0.88 V, near the lock points) and float for 1 ms, so that the drift is far above the transient's
* resolution. After the first microseconds (the nodes' charge shared through R and R3) every
* node moves together, so the net current onto the held nodes is (C1 + C2 + C3 + the varactors' C) dV/dt:
*   hold_dvdt_mv_per_ms   the mean slope of vc3 from 0.1 to 1 ms (mV/ms; negative: a net leak to vss)
*   hold_leak_pa          that slope times 55.9 pF (C1 54 pF, C2 1.1 pF, C3 0.1 pF, the varactors'
*                         about 0.7 pF at this voltage), pA
*   hold_drift_10us_uv    the drift of a 10 us standby at that slope (uV)
*   hold_vctrl_minus_vc3_mv, hold_c1_minus_vc3_mv  the nodes' spread at 1 ms (mV)
*   hold_start_v          vc3 at 0.1 ms (V): the held voltage the slope starts from
* gmin: ngspice's default 1e-12 S sits across every junction and adds its own current on a node at 0.9 V
* (tens of pA over the devices on the filter's nodes), more than the devices' own at low temperature;
* this deck sets gmin = 1e-16 (the kit's junction and subthreshold currents then dominate).
* Bench stand-ins (not part of the IP): the ideal supply, the ideal static levels on en_bias, en, acq, preset and
* the PFD's four outputs (the logic's and the PFD's outputs held), the band bits.
.include header.spice
.include cells.spice
.options gmin=1e-16 bypass=0 reltol=1e-6 vntol=1e-10
* bypass=0: ngspice's device bypass skips a device whose voltages moved less than the tolerances, and a
* drift of uV per step is just that (the loop deck's reason, the note on the loop's C1 charge).
* reltol=1e-6, vntol=1e-10: a step of 1 us moves the held nodes by about 0.5 uV, far inside the default
* tolerances (reltol 1e-3 of 0.88 V), and with them the nodes did not move at all at tt (0 pA against
* 35 pA here; slow's 60 pA showed, since it is larger than the tolerance a step)
Vdd vdd 0 {vdd}
Vbe en_bias 0 {vdd}
Ven en 0 0
Vacq acq 0 0
Vpre preset 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 {vdd}
Xb vdd 0 en_bias en ib_cp ib_cml ib_buf vpreset dilaro_bias
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcp vdd 0 ib_cp en acq up upb dn dnb vctrl dilaro_cp
Xlpf vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
Xv vdd 0 en vc3 b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
.ic v(vctrl)=0.88 v(vc3)=0.88 v(xlpf.c1t)=0.88
* uic: the run starts from its initial conditions (the filter's three nodes at 0.88 V by the .ic line, every
* other node at 0) instead of an operating point. With the filter's nodes floating and gmin at 1e-16 the
* operating point failed at tt and fast (gmin and source stepping: "singular matrix: check node
* xv.xvb.p2"), and ngspice's fallback, a transient op, dropped the .ic: the figures then were a filter
* node's near 20 mV (the issue of 2026-12-21 on the wake; runs build/runs/m20-fast/standby/hold of
* 2026-12-22). From 0 the bias, the park and the pump's keep-alive settle within microseconds and lift the
* held nodes by about 12 mV at fast (hold_start_v), long before the slope is read from 0.1 ms on; the model
* bench refuses a run whose held node at 0.1 ms is not within 50 mV of the .ic (dilaro.blocks.parse_hold).
.tran 100n 1m 0 1u uic
.control
run
meas tran v2 find v(vc3) at=0.1m
meas tran v12 find v(vc3) at=1m
meas tran vc12 find v(vctrl) at=1m
meas tran c112 find v(xlpf.c1t) at=1m
meas tran idd find i(vdd) at=1m
let slope = (v12 - v2) / 0.9 * 1e3
let leak = slope * 1e-3 / 1e-3 * 55.9e-12 * 1e12
let drift = slope * 1e-3 / 1e-3 * 10e-6 * 1e6
let sp1 = (vc12 - v12) * 1e3
let sp2 = (c112 - v12) * 1e3
echo "hold_start_v = $&v2"
echo "hold_dvdt_mv_per_ms = $&slope"
echo "hold_leak_pa = $&leak"
echo "hold_drift_10us_uv = $&drift"
echo "hold_vctrl_minus_vc3_mv = $&sp1"
echo "hold_c1_minus_vc3_mv = $&sp2"
let iu = -idd * 1e6
echo "hold_supply_ua = $&iu"
.endc
.end
