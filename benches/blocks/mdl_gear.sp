mdl_gear: the model's gear-switch charge: what acq 1 -> 0 puts on the vctrl node and on the C1 node
* Method (transient, trap): the filter dilaro_lpf alone (the pump is left out, as if off), preset = 0,
* in the acquisition gear; vctrl is held at 0.9 V by an ideal source, vc3 is left to the
* filter. acq falls at 2 ns, driven as in the top by a kit-sized buffer (the transistors of
* sky130_fd_sc_hd__buf_2: an inverter n 0.42 / p 0.64 hvt into an inverter n 2 x 0.65 / p 2 x 1.0 hvt, um,
* L 0.15) from an ideal 100 ps step. Every charge the switch moves ends in the vctrl source:
*   q_fast : the charge into the source from 1.5 ns to 12 ns: what lands on vctrl's side of R (the vctrl
*            node and the R units next to it) within a few ns, plus the first few ns of the C1 node's slow
*            drain through R;
*   q_slow : the charge into the source from 12 ns to 32 ns, the C1 node's drain alone: its mean current,
*            taken back to the switching instant t_sw (acq through vdd/2), is the drain's share of q_fast;
*   q_total: the charge into the source from 1.5 ns to 6 us (over 10 R C1 time constants): the fast part
*            plus the part that landed on the C1 node and drains back through R;
* each against a reference run with no step (the same windows), which removes the junction leakage.
* q_gear.vctrl = q_fast - q_slow (12 ns - t_sw) / 20 ns, q_gear.c1 = q_total - q_gear.vctrl (dilaro.blocks);
* both positive when the switch pushes charge onto the node. Only the filter's ports are touched.
* Bench stand-ins (not part of the IP): ideal supply, ideal preset and vpreset levels, the ideal step into
* the buffer (the logic's flop output), the ideal vctrl source (the loop's C2 and pump).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vpre preset 0 0
Vvp vpreset 0 0.9
Vh vctrl 0 0.9
Vst st 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
* acq buffer, transistors of sky130_fd_sc_hd__buf_2
XBa ab st 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBb ab st vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XBc acq ab 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XBd acq ab vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
X1 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.options method=trap
.tran 2p 6u 0 1n
.control
* run 1: the step; run 2: no step (reference)
foreach r 1 2
  if $r = 2
    alter @vst[pwl] = [ 0 $&vsup 6u $&vsup ]
  end
  run
  meas tran qf integ i(vh) from=1.5n to=12n
  meas tran qs integ i(vh) from=12n to=32n
  meas tran qt integ i(vh) from=1.5n to=6u
  meas tran acq_hi find v(acq) at=1.9n
  meas tran acq_lo find v(acq) at=12n
  if $r = 1
    let hv = vsup/2
    meas tran tsw when v(acq)=$&hv fall=1
  else
    let tsw = 0
  end
  echo "MDL_GEAR run=$r q_fast=$&qf q_slow=$&qs q_total=$&qt t_sw=$&tsw fast_end=12e-9 slow_from=12e-9 slow_to=32e-9 acq_before=$&acq_hi acq_after=$&acq_lo"
  destroy
end
.endc
.end
