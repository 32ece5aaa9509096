* dilaro_pfd: tri-state phase-frequency detector, two dynamic (TSPC-style) resettable flip-flops with
* D tied high, AND reset through a delay, and edge-aligned complementary outputs.
*
* Ports: vdd vss ref fb up upb dn dnb
*   ref, fb : CMOS 156.25 MHz; only their rising edges act.
*   up/upb, dn/dnb : complementary CMOS for the pump's switch drivers (load: one 12/6 um inverter inside
*                    dilaro_cp per pin, the same in both gears, ~30 fF with the drawn pump's wiring).
*
* Flip-flop (one per input; shown for ref -> up):
*   stage 1  x  : PMOS(gate ref) in series with PMOS(gate rst) from vdd charges x while ref is low and rst
*                 is low; NMOS(gate rst) discharges x.  x is the "armed" state.
*   stage 2  y  : PMOS(gate x) pulls y high whenever x is low (reset, or not yet armed); NMOS(gate ref) in
*                 series with NMOS(gate x) discharges y on the rising edge of ref when armed.  y = /up.
*   After the edge x floats high (ref high holds stage 1 off) until rst; after rst x stays low until ref
*   falls, so a long high ref cannot re-fire.  The dynamic nodes hold for at most one half-cycle (3.2 ns).
* Reset: rst = AND(su, sd) via NAND + inverter; the loop through the flip-flops and the pump's gate
*   load is delay enough (no extra inverters).  Without a reset delay a PFD has a dead zone: the pump's
*   switches need the up and dn pulses to reach full swing before they end.  Measured from this netlist
*   with the pump and filter: minimum (zero-offset) up/dn pulses 245.5 ps at tt, 327.8 ps at slow with
*   the rebuilt pump (a tracking-gear copy of pfd_lin.sp, runs build/runs/pfd2-lin-base-{tt,slow}); 240 /
*   321 ps with the first cut's pump (pfd_pulse.sp); its five loop stages take 40-65 ps each, because su
*   also drives the output tree (a TG into the 12 um output gate).  Shorter pulses (143 and 94 ps at tt)
*   were tried four times and left undone: the pump swallows a pulse of up to 60-140 ps whole and gains
*   1.6-2x its current per ps just above that, so a shorter minimum pulse makes the charge far less linear
*   near zero offset (81-268 % against 18.7 % today; the note on the PFD's reset delay).
* Output alignment: s = INV(y) (static copy of up).  up  = INV(INV(s)) (two inverters);
*   upb = INV(TG(s)) where the always-on transmission gate stands in for one inverter's delay, so that
*   up and upb cross near mid-supply at the same instant; a weak cross-coupled inverter pair between the
*   outputs pulls the remaining skew in.  Same for dn/dnb.
* Sizes: minimum L; core NMOS 1 um, PMOS 2 um (stage-2 stack 2/2 um); output inverters NMOS 4 / PMOS
*   8 um, sized for the first cut's pump (its x1 and x15 switch-driver gates, ~60 fF); the drawn pump
*   loads each output with ~30 fF (its 12/6 um stage A and ~5 fF of wiring), and the sizes stay, since
*   they set the reset loop's delay that the charge's linearity now depends on.
.subckt dilaro_pfd vdd vss ref fb up upb dn dnb

* ---------- flip-flop for ref (up side) ----------
XU1 xu_m ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2 xu rst xu_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3 xu rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4 yu xu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5 yu ref yu_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU6 yu_m xu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* su = INV(yu)
XU7 su yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU8 su yu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* path A: su -> INV -> ua -> INV -> up
XU9 ua su vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU10 ua su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU11 up ua vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU12 up ua vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* path B: su -> TG (always on) -> ub -> INV -> upb
XU13 ub vdd su vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU14 ub vss su vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU15 upb ub vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU16 upb ub vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak cross-coupled aligner between up and upb
XU17 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU18 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU19 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU20 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------- flip-flop for fb (dn side) ----------
XD1 xd_m fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 xd rst xd_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 xd rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 yd fb yd_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6 yd_m xd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7 sd yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD8 sd yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD9 da sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD10 da sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD11 dn da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD12 dn da vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD13 db vdd sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD14 db vss sd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD15 dnb db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD16 dnb db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD17 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD18 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD19 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD20 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------- reset: rst = AND(su, sd) delayed ----------
XR1 rn su vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 rn sd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 rn su r_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 r_m sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* delay: one inverter (rn -> rst), sized to drive the four reset gates. A first cut with three
* inverters gave 280 ps minimum pulses at tt (target 100-150 ps); see docs/notes/pfd-reset-delay.md.
XR9 rst rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR10 rst rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------- wire-load estimates (until the block is drawn) ----------
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_rst rst vss 2f
Cw_xu xu vss 0.5f
Cw_xd xd vss 0.5f
Cw_yu yu vss 0.5f
Cw_yd yd vss 0.5f
.ends dilaro_pfd
