* standby_blocks: the warm standby's supply current block by block (run by hand; docs/notes/standby-blocks-power.md)
* Circuit: every block of the analog top wired as circuits/dilaro_pll.sp wires it (bias, oscillator with its
* coil, retimer, prescaler, CML-to-CMOS converter, counters, the reference's inverter and divide-by-two, the
* fb divide-by-two, PFD, lock detector, pump, filter, output buffer, the top's route estimates), each block on
* its own ideal supply (Vi_*, each at vdd), in the logic's warm standby (state HOLD of
* dilaro_seq): en_bias = 1, en_core = en_cp = preset = acq = 0, div_rst = 1, band 9, sel26 = 0, and the
* reference running at 156.25 MHz. The reference's inverter Xri (the top's, not a block) is counted with the
* reference's divide-by-two (hold_i_divr_ua). The bias block's mirror outputs are counted in its own supply.
* The operating point is the standby's, the filter's three nodes at 0.88 V (.ic, near the lock points, as
* benches/blocks/standby_hold.sp): it gives every node that nothing drives in standby (the held divider, the
* parked converter, the stopped fb divide-by-two) its leaked DC level, which the transient keeps, while the
* blocks that the reference clocks (retimer, PFD, the reference's divide-by-two) run into their periodic state.
* Run: 20 reference periods (128 ns); every figure is read over the last ten (64-128 ns).
* Printed: hold_i_BLOCK_ua (each block's mean supply current, uA), hold_i_total_ua and hold_p_total_uw (the
* sum, and its power at the corner's vdd), and the standby's levels at the end (V): hold_fb_cnt_v (the logic's
* fb_cnt input), hold_pclk_v (the counters' clock), hold_vpreset_v, hold_fb_v.
* Bench stand-ins (not part of the IP): the ideal supply, the ideal 156.25 MHz reference (30 ps edges), the
* logic's pins as ideal levels, the output buffer's 50 fF loads, 5 fF for each of the logic's input pins on
* clk_logic, fb_cnt and pd_ok.
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vref ref 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 {vdd}
Vacq acq 0 0
Vpre preset 0 0
Vsel sel26 0 0
Vbias en_bias 0 {vdd}
Vcore en_core 0 0
Vcp en_cp 0 0
Vdr div_rst 0 {vdd}
* ---- one supply a block (the project's netlist rule takes a supply only as a source from ground at vdd,
* so each block has its own ideal supply, as benches/blocks/div_chain.sp does, not a 0 V ammeter off one) ----
Vi_bias v_bias 0 {vdd}
Vi_vco v_vco 0 {vdd}
Vi_dsync v_dsync 0 {vdd}
Vi_pre v_pre 0 {vdd}
Vi_c2c v_c2c 0 {vdd}
Vi_cnt v_cnt 0 {vdd}
Vi_divr v_divr 0 {vdd}
Vi_divf v_divf 0 {vdd}
Vi_pfd v_pfd 0 {vdd}
Vi_lkd v_lkd 0 {vdd}
Vi_cp v_cp 0 {vdd}
Vi_lpf v_lpf 0 {vdd}
Vi_buf v_buf 0 {vdd}
* ---- the top's blocks, as circuits/dilaro_pll.sp wires them ----
Xbias  v_bias 0 en_bias en_core ib_cp ib_cml ib_buf vpreset dilaro_bias
Xvco   v_vco 0 en_core vc3 b3 b2 b1 b0 ta tb dilaro_vco
Xcoil  ta tb ct 0 dilaro_coil
Xdsync v_dsync 0 ref div_rst drst prst dilaro_divsync
Xpre   v_pre 0 ib_cml ta tb mc pp pn prst dilaro_presc45
Xc2c   v_c2c 0 en_core pp pn pclk dilaro_cml2cmos
Xcnt   v_cnt 0 pclk sel26 mc fb drst dilaro_counters
Xri_n  refb ref 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xri_p  refb ref v_divr v_divr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdivr  v_divr 0 refb clk_logic 0 dilaro_div2
Xdivf  v_divf 0 fb fb_cnt div_rst dilaro_div2
Xpfd   v_pfd 0 ref fb up upb dn dnb dilaro_pfd
Xlkd   v_lkd 0 up upb dn dnb pd_ok dilaro_lockdet
Xcp    v_cp 0 ib_cp en_cp acq up upb dn dnb vctrl dilaro_cp
Xlpf   v_lpf 0 acq preset vpreset vctrl vc3 dilaro_lpf
Xbuf   v_buf 0 ib_buf ta tb outp outn dilaro_cmlbuf
Cw_ta  ta 0 10f
Cw_tb  tb 0 10f
Cw_vctrl vctrl 0 10f
Cw_vc3 vc3 0 10f
Cw_up  up 0 8f
Cw_upb upb 0 8f
Cw_dn  dn 0 8f
Cw_dnb dnb 0 8f
Cw_fb  fb 0 8f
Cw_ref ref 0 12f
Cw_refb refb 0 2f
Cw_drst drst 0 5f
Cw_prst prst 0 5f
Cw_divrst div_rst 0 8f
Cw_pdok pd_ok 0 8f
* ---- bench loads ----
Cloadp outp 0 50f
Cloadn outn 0 50f
Cl_clk clk_logic 0 5f
Cl_fbc fb_cnt 0 5f
Cl_pdok pd_ok 0 5f
.ic v(vctrl)=0.88 v(vc3)=0.88 v(xlpf.c1t)=0.88
* the tank near its parked level: without it the operating point failed at slow (gmin and source stepping,
* "singular matrix: check node xvco.xva.p2") and ngspice's fallback, a transient op, left the pump's bias
* lines unsettled (its current 6 uA low); with it source stepping completes at every corner (the run's log
* must say so: a run whose log shows "Transient op started" is no figure)
.nodeset v(ta)=1.1 v(tb)=1.1
.options method=trap bypass=0
.tran 10p 128n 0 10p
.control
run
foreach blk bias vco dsync pre c2c cnt divr divf pfd lkd cp lpf buf
  meas tran i_{$blk} avg i(vi_{$blk}) from=64n to=128n
  let i_{$blk} = -i_{$blk}
end
let itot = i_bias + i_vco + i_dsync + i_pre + i_c2c + i_cnt + i_divr + i_divf + i_pfd + i_lkd + i_cp + i_lpf + i_buf
foreach blk bias vco dsync pre c2c cnt divr divf pfd lkd cp lpf buf
  let x = i_{$blk} * 1e6
  echo "hold_i_{$blk}_ua = $&x"
end
let x = itot * 1e6
echo "hold_i_total_ua = $&x"
let x = itot * $&vsup * 1e6
echo "hold_p_total_uw = $&x"
meas tran fbc find v(fb_cnt) at=128n
meas tran pck find v(pclk) at=128n
meas tran vpr find v(vpreset) at=128n
meas tran vfb find v(fb) at=128n
echo "hold_fb_cnt_v = $&fbc"
echo "hold_pclk_v = $&pck"
echo "hold_vpreset_v = $&vpr"
echo "hold_fb_v = $&vfb"
.endc
.end
