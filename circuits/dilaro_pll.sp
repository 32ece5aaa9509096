* dilaro_pll: the top of the Dilaro clock IP (not a leaf block: the loop bench .includes it after the cells)
*
* Topology (block table of the design page):
*   ref ─┬─► PFD ─ up/upb dn/dnb ─► charge pump (+15 acquisition legs) ─ vctrl ─► loop filter ─ vc3 ─► VCO varactors
*        │    ▲ fb                                                                                    │ ta/tb
*        │  counters (TSPC, P = 6, S = 1|2) ◄─ cml2cmos ◄─ 4/5 prescaler (CML) ◄── tank ───────────────┤
*        └─► div2 ─► clk_logic                                                       CML buffer ◄─────┘─► outp/outn
*   fb ─────► div2 ─► fb_cnt          beta-multiplier bias ─► ib_cp, ib_cml, ib_buf, vpreset
* The coil (a pi model, Q 10) hangs on the tank nodes here, outside every drawn block.
* The prescaler takes the tank straight (DC-coupled at the tank's common mode), as does the output buffer.
* Logic pins (band code, acq, preset, sel26, enables) come from dilaro_ctrl through standard cells;
* the logic's inputs clk_logic and fb_cnt leave from here.
*
* Wire loads: estimates for the routes between blocks until the top is drawn (Cw_*): the tank to the
* prescaler and buffer about 100 um of metal 4 (10 fF a side), vctrl and vc3 about 150 um (10 fF), the PFD
* outputs to the pump about 50 um (4 fF), the divider's fb to the PFD and div2 about 100 um (8 fF), the
* reference about 150 um (12 fF).
.subckt dilaro_pll vdd vss ref outp outn b3 b2 b1 b0 acq preset sel26 en_core en_cp clk_logic fb_cnt
Xbias  vdd vss en_core ib_cp ib_cml ib_buf vpreset dilaro_bias
Xvco   vdd vss en_core vc3 b3 b2 b1 b0 ta tb dilaro_vco
Xcoil  ta tb ct vss dilaro_coil
Xpre   vdd vss ib_cml ta tb mc pp pn dilaro_presc45
Xc2c   vdd vss pp pn pclk dilaro_cml2cmos
Xcnt   vdd vss pclk sel26 mc fb dilaro_counters
Xdivr  vdd vss ref clk_logic dilaro_div2
Xdivf  vdd vss fb fb_cnt dilaro_div2
Xpfd   vdd vss ref fb up upb dn dnb dilaro_pfd
Xcp    vdd vss ib_cp en_cp acq up upb dn dnb vctrl dilaro_cp
Xlpf   vdd vss acq preset vpreset vctrl vc3 dilaro_lpf
Xbuf   vdd vss ib_buf ta tb outp outn dilaro_cmlbuf
Cw_ta  ta vss 10f
Cw_tb  tb vss 10f
Cw_vctrl vctrl vss 10f
Cw_vc3 vc3 vss 10f
Cw_up  up vss 4f
Cw_upb upb vss 4f
Cw_dn  dn vss 4f
Cw_dnb dnb vss 4f
Cw_fb  fb vss 8f
Cw_ref ref vss 12f
.ends dilaro_pll
