* dilaro_pll: the top of the Dilaro clock IP (not a leaf block: the loop bench .includes it after the cells)
*
* Topology (block table of the design page):
*   ref ─┬─► PFD ─ up/upb dn/dnb ─► charge pump (+15 acquisition legs) ─ vctrl ─► loop filter ─ vc3 ─► VCO varactors
*        │    ▲ fb                                                                                    │ ta/tb
*        │  counters (TSPC, P = 6, S = 1|2) ◄─ cml2cmos ◄─ 4/5 prescaler (CML) ◄── tank ───────────────┤
*        └─► inverter ─► div2 ─► clk_logic (on ref's falling edges)                   CML buffer ◄─────┘─► outp/outn
*   fb ─────► div2 ─► fb_cnt          beta-multiplier bias ─► ib_cp, ib_cml, ib_buf, vpreset
* The coil (a pi model, Q 10) hangs on the tank nodes here, outside every drawn block.
* The prescaler takes the tank through its own coupling capacitors (AC-coupled, its input pair biased by a
* replica); the output buffer takes the tank straight (DC-coupled at the tank's common mode).
* clk_logic is the reference divided by two on the reference's FALLING edges (an inverter of kit
* transistors, Xri, ahead of Xdivr): its rising edges then sit half a reference period (3.2 ns) away from
* the PFD's ref edges, and so, at phase lock, from fb_cnt's edges. The logic's lock detect counts fb_cnt
* edges per clk_logic cycle: with the two edge trains apart by half a period that count is exactly 1 every
* cycle while the loop holds phase, and any slip past half a reference period shows as a 0 or a 2 (the
* phase-coherence part of the lock detect, rtl/dilaro_lock.sv). Sampling fb_cnt with a clock whose edges
* coincide with its own, as a divider on the rising edge gave, leaves the count to chance at lock.
* Inverter Xri: n 0.64 / p 1.26 um, the size of dilaro_div2's own first clock inverter, so the reference
* sees about 3 fF more.
* Divider release (dilaro_divsync): the logic's div_rst (a flop on clk_logic) is retimed onto a
* reference RISING edge; drst holds the counters in their reset state and prst the prescaler (a pulse
* just before the release), so the divider starts counting a fixed delay after that reference edge and
* the first fb edge, hence the loop's starting phase, is set by the design, not by a free-running
* divider. The logic releases the divider one clk_logic cycle before the preset, so that the PFD has
* seen a first fb edge and is back to its idle state before the filter is freed.
* Lock detector (dilaro_lockdet): reads the PFD's four outputs (all four, so the pump's switch drivers
* keep their up/upb and dn/dnb alignment) and gives pd_ok = 1 when the last two reference cycles' phase
* error was inside its window (about +-44 ps at tt); the logic counts it (SETTLE cycles in a row).
* Warm standby (the logic's HOLD): en_bias = 1 keeps the bias block's core and the pump's keep-alive
* current, en_core = 0 stops and parks the oscillator and cuts the prescaler's and buffer's bias, en_cp =
* preset = acq = 0 open every switch on the filter, which floats at its locked voltage, and div_rst holds
* the divider; the wake raises en_core, releases the divider on a reference edge and en_cp one clk_logic
* cycle later (dilaro_seq's WAKE). In the standby en_core = 0 also parks the CML-to-CMOS converter (its
* self-biased inverters at the rails, pclk high), div_rst holds the fb divide-by-two in its reset (fb_cnt
* low; the reference's one, Xdivr, has its rst tied to vss and runs) and the bias block's weak divider holds
* vpreset near vdd/2: no block sits at a trip point or floats (docs/notes/standby-blocks-power.md).
* Reference monitor (dilaro_refmon): on en_bias (so it watches the reference in the warm standby too,
* where the logic's clock is the reference's and stops with it), ref_lost = 1 while the reference has not
* toggled for about a hundred nanoseconds; the logic's reference-loss reset synchroniser takes it
* (rtl/dilaro_ctrl.sv). It was out of the top for a while, first as the suspect of a slowdown of the loop
* bench's decks, which side-by-side runs cleared (+2 % CPU; docs/runs.md, issue 20's third session), then
* because the loop decks' lock rule at fast was drawn by the simulator's phase wander at an 8 ps step, which
* any change of the top re-drew (docs/notes/loop-deck-tank-numerics.md).
* Logic pins (band code, acq, preset, sel26, enables, div_rst) come from dilaro_ctrl through standard
* cells; the logic's inputs clk_logic, fb_cnt, pd_ok and ref_lost leave from here.
*
* Wire loads: estimates for the routes between blocks until the top is drawn (Cw_*): the tank to the
* prescaler and buffer about 100 um of metal 4 (10 fF a side), vctrl and vc3 about 150 um (10 fF), the PFD
* outputs to the pump about 50 um (4 fF), the divider's fb to the PFD and div2 about 100 um (8 fF), the
* reference about 150 um (12 fF), the inverter to its divider about 20 um (2 fF); the retimer's drst to the
* counters and prst to the prescaler about 60 um each (5 fF), div_rst from the logic's pin about 100 um
* (8 fF), pd_ok and ref_lost to the logic's pins about 100 um each (8 fF); the lock detector's taps on the PFD's outputs are
* counted in Cw_up..Cw_dnb (about 4 fF more each: 8 fF).
.subckt dilaro_pll vdd vss ref outp outn b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias clk_logic fb_cnt div_rst pd_ok
+ ref_lost
Xbias  vdd vss en_bias en_core ib_cp ib_cml ib_buf vpreset dilaro_bias
Xvco   vdd vss en_core vc3 b3 b2 b1 b0 ta tb dilaro_vco
Xcoil  ta tb ct vss dilaro_coil
Xdsync vdd vss ref div_rst drst prst dilaro_divsync
Xpre   vdd vss ib_cml ta tb mc pp pn prst dilaro_presc45
Xc2c   vdd vss en_core pp pn pclk dilaro_cml2cmos
Xcnt   vdd vss pclk sel26 mc fb drst dilaro_counters
Xri_n  refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xri_p  refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdivr  vdd vss refb clk_logic vss dilaro_div2
Xdivf  vdd vss fb fb_cnt div_rst dilaro_div2
Xpfd   vdd vss ref fb up upb dn dnb dilaro_pfd
Xlkd   vdd vss up upb dn dnb pd_ok dilaro_lockdet
Xrfm   vdd vss en_bias ref ref_lost dilaro_refmon
Xcp    vdd vss ib_cp en_cp acq up upb dn dnb vctrl dilaro_cp
Xlpf   vdd vss acq preset vpreset vctrl vc3 dilaro_lpf
Xbuf   vdd vss ib_buf ta tb outp outn dilaro_cmlbuf
Cw_ta  ta vss 10f
Cw_tb  tb vss 10f
Cw_vctrl vctrl vss 10f
Cw_vc3 vc3 vss 10f
Cw_up  up vss 8f
Cw_upb upb vss 8f
Cw_dn  dn vss 8f
Cw_dnb dnb vss 8f
Cw_fb  fb vss 8f
Cw_ref ref vss 12f
Cw_refb refb vss 2f
Cw_drst drst vss 5f
Cw_prst prst vss 5f
Cw_divrst div_rst vss 8f
Cw_pdok pd_ok vss 8f
Cw_reflost ref_lost vss 8f
.ends dilaro_pll
