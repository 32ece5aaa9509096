pump_bias: the tracking gear's pump current as the bias block sets it (signoff bench pump)
* What it measures (DC operating points): the bias block (dilaro_bias) feeds the pump's ibias from ib_cp
* through a 0 V ammeter, as in the top; the pump (dilaro_cp, its joined extraction under signoff's netlist)
* in the tracking gear with up held on, then with dn held on, its output held at 0.9 V (the middle of the
* control window). Prints
*   ib_cp_ua      the bias current into the pump's ibias (uA; design 20 uA)
*   icp_up_ua     the output current with up on (uA, sourced into vctrl; design 100 uA)
*   icp_dn_ua     the output current with dn on (uA, sunk from vctrl)
*   icp_track_ua  the smaller of the two: the tracking gear's current, the loop's gain (row pump_current)
* The loop's bandwidth follows this current (the model bench's track_bandwidth); this deck checks it in
* seconds, where the model bench takes minutes. Block runs of the model bench (benches/blocks/mdl_cp.sp,
* the same blocks) gave 96.6 / 96.6 / 98.4 uA at tt / slow / fast (runs build/runs/lgc-blk-C).
* Bench stand-ins (not part of the IP): the ideal supply; ideal up/upb/dn/dnb, acq and en levels (the
* PFD's and the logic's outputs held static); an ideal source on vctrl (the loop filter) through a 0 V
* ammeter; diode-connected nfets W=12 L=1 on ib_cml and ib_buf (the prescaler's and buffer's bias diodes).
* A deck of signoff's (bench pump of signoff/dilaro.toml): signoff supplies the corner's models, vdd and
* the cells (the pump's extraction), so the deck includes none; by hand: signoff sim signoff/dilaro.toml
* pump --corner C.
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb vdd 0 en en ib_cp ib_cml ib_buf vpreset dilaro_bias
Vib ib_cp ibias 0
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vacq acq 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc vc 0 0.9
Vm vc vctrl 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
.control
* up held on (the sources above)
op
let ibcp = i(vib) * 1e6
let iup = -i(vm) * 1e6
echo "ib_cp_ua = $&ibcp"
echo "icp_up_ua = $&iup"
* (each op makes a new plot: the up current is carried in a variable)
set iupv = $&iup
* dn held on
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
op
let idn = i(vm) * 1e6
let iup = $iupv
let itrack = iup
if idn < iup
  let itrack = idn
end
echo "icp_dn_ua = $&idn"
echo "icp_track_ua = $&itrack"
.endc
.end
