* dilaro_lockdet: phase lock detector on the PFD's outputs: two flip-flops, each clocked by one pulse's
* rising edge and sampling the other pulse through a short delay, and a two-cycle history.
*
* Ports: vdd vss up upb dn dnb pd_ok
*   up, upb, dn, dnb : the PFD's four outputs (dilaro_pfd), which also drive the pump. Each pin sees one
*            inverter of n 0.42 / p 0.84 um (about 2 fF of gate; 1 fF of wiring is estimated here), against
*            the ~30 fF of the pump's stage A and wiring. All four pins carry the same load on purpose:
*            the PFD aligns up with upb and dn with dnb for the pump's steering switches, and a first cut
*            that loaded only up and dn moved the PFD + pump + filter zero-charge offset (tracking gear,
*            tt) from -1.44 to -12.07 ps (docs/notes/lockdet-pfd-load.md).
*   pd_ok  : CMOS. 1 when the phase error (fb minus ref, the difference of the up and dn rising edges)
*            was inside the window in each of the last two reference cycles, else 0. It is low while up
*            or dn is high (the PFD's pulses about the reference's rising edge) and is settled 1.5 ns
*            after that edge (at every corner, fb - ref within +-150 ps), so at the logic's sampling instant (the reference's falling edge, 3.2 ns
*            after its rising edge) it holds the judgement of the cycle just begun and of the one before.
*            The logic samples every second falling edge (clk_logic = ref / 2), and each of its samples
*            covers the two cycles since the last one: every reference cycle is judged.
*
* Topology:
*   Input buffers: up -> INV (ub1) -> INV (uck), dn -> INV (db1) -> INV (dck); upb -> INV (ua1), dnb ->
*   INV (da1) (the same first inverter: the pins' equal load, and ua1/da1 are copies of up/dn for pck).
*   Late flop (fb late by more than the window: ref leads): a TSPC positive-edge flip-flop clocked by
*   dck that samples dly_u, uck delayed by two inverters (L = 0.16 um); late_n = 0 when dly_u was high
*   at dn's rising edge, i.e. when up rose more than (delay - aperture) before dn.
*   Early flop (fb early): the same, clocked by uck, sampling dly_d (dck through the matched delay).
*   Window: a TSPC takes its input as high when it rises up to an aperture of ~20-30 ps (tt) after its
*   clock (the second stage is still discharging), so each half width is the delay (~65 ps at tt) less
*   that aperture. The two sides are copies, so the window is symmetric by construction (the PFD's up
*   and dn rising edges agree within 0.4 ps at coincident inputs).
*   bad = NAND(late_n, early_n), as two half-width stacks of swapped order, so that both flops see the
*   same load (likewise pck's NOR below, for ua1 and da1).
*   History: pck = NOR(ua1, da1) rises when the PFD's reset ends both pulses, pckb = INV(pck). HA (a
*   static transmission-gate master-slave flip-flop on rising pck) stores bad as bad1; HB (the same on
*   falling pck, as the next cycle's first pulse starts) copies bad1 into bad2 before HA updates, so
*   that between the pulses bad1 holds this cycle's judgement and bad2 the last one's. HA and HB act on
*   opposite edges: the shift has no hold race.
*   pd_ok = NOR(bad1, bad2, pckb). pckb in it makes a PFD that stops resetting (fb or ref missing, up or
*   dn held high across the sampling instant) read as outside the window instead of leaving the last
*   judgement standing.
* Dynamic nodes: the TSPC outputs (late_n, early_n) carry no keeper. With a weak keeper (n, p 0.42/1 um)
*   each edge moved toward the previous cycle's judgement (at tt up to 10 ps, with the sweep's
*   direction); without it the edges moved by less than the 2.5 ps step between an inward and an
*   outward sweep (docs/notes/lockdet-keeper-hysteresis.md). HA reads them at the end of the same cycle's pulses,
*   within ~0.4 ns of their writing, and they are rewritten every cycle, so their droop over the rest
*   of the cycle never reaches pd_ok. HA, HB and the output gate are static.
* Sizes: minimum L for the logic. TSPC: stage-1 PMOS 0.84 / NMOS 0.42 um, stage 2 n 0.84 / p 0.84 um,
*   stage 3 p 1.26 / n 0.84 um (the second stage's discharge against stage 1's is the race that sets the
*   aperture). Input inverters n 0.42 / p 0.84 um: the smallest load on the PFD. Clock buffers n 0.84 /
*   p 1.68 um: each drives a flop's clock and a delay, ~8 fF. Delay inverters n 0.42 / p 0.84 um at
*   L = 0.16 um: the delay sets the window, ~5 ps a side per 0.01 um of L (drafts at tt with ideal
*   30 fF pump loads: 0.15 gave +-34 ps, 0.17 +-44, 0.18 +-49); 0.16 puts tt at +-44 ps with the pump's
*   input loads (below), well above the loop's static error (5-17 ps with mismatch at tt) at every
*   corner and small against the 6.4 ns period. History flops and gates n 0.42 / p 0.84 um (nothing there is timed closer than
*   ~0.2 ns). Output NOR3 n 0.84 / p 2.52 um (series), for the route to the logic's synchroniser.
*   90 transistors; the loop's other leaf blocks hold ~410 instances, so the loop deck grows by ~20 %
*   in devices (a TSPC data path and two history flops is the least that gives both properties).
* Junction areas: ad = as = 0.29 um x w, pd = ps = 2 (w + 0.29) um, as in the project's other blocks.
* Cw_* are wire-load estimates until the block is drawn (about 15 x 12 um: the pins, clocks and output
*   1 fF, internal nodes 0.3-0.5 fF); the routes from the PFD and to the logic are the top's.
*
* Window (fb minus ref where pd_ok changes; benches/blocks/lockdet_window.sp: the PFD driving this
* block and stand-ins for the pump's input, schematic; 2.5 ps steps, so +-1.25 ps):
*   tt    -43.88 / +43.88 ps   (run build/runs/lockdet-win3-tt)
*   slow  -63.88 / +63.88 ps   (build/runs/lockdet-win3-slow)
*   fast  -31.38 / +31.38 ps   (build/runs/lockdet-win3-fast)
* symmetric to within the step at each corner; with the extracted pump, the bias block and the filter
* in place of the stand-ins: -46.38 / +41.38 ps at tt (run build/runs/lockdet-pump-tt, fewer offsets); in every run pd_ok sat at a rail at 1.5, 3.2 and 6.0 ns
* after each reference edge, and each of the 119 cycles away from an edge read the AND of its own and the
* previous cycle's judgement (lone late and early cycles among cycles at zero offset included).
* Load on the PFD: the PFD + pump + filter zero-charge offset (mdl_pfd.sp, tracking gear, tt) is -1.44 ps
* without this block and -0.83 ps with it on all four outputs and 4 fF of route on each (runs
* build/runs/lockdet-offset-base-tt, build/runs/lockdet-offset-with-tt); the reset pulse 241.2 / 240.2 ps.
.subckt dilaro_lockdet vdd vss up upb dn dnb pd_ok
* ---------- input buffers ----------
XIU1 ub1 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIU2 ub1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIU3 uck ub1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIU4 uck ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XID1 db1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2 db1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID3 dck db1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID4 dck db1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIUB1 ua1 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIUB2 ua1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDB1 da1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDB2 da1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- matched delays: dly_u = uck, dly_d = dck, each through two inverters ----------
XDU1 ud1 uck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDU2 ud1 uck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD1 dd1 dck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDD2 dd1 dck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDU3 dly_u ud1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDU4 dly_u ud1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD3 dly_d dd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDD4 dly_d dd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- late flop: TSPC, clock dck, data dly_u -> late_n (0: fb late) ----------
XLT1 lt_n1 dly_u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT2 lt_x dck lt_n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT3 lt_x dly_u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT4 lt_y dck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT5 lt_y lt_x lt_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT6 lt_n2 dck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT7 late_n lt_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XLT8 late_n dck lt_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT9 lt_n3 lt_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- early flop: TSPC, clock uck, data dly_d -> early_n (0: fb early) ----------
XER1 er_n1 dly_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XER2 er_x uck er_n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XER3 er_x dly_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XER4 er_y uck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XER5 er_y er_x er_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XER6 er_n2 uck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XER7 early_n er_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XER8 early_n uck er_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XER9 er_n3 er_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- bad = NAND(late_n, early_n), two stacks of swapped order ----------
XN1 bad late_n n_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n_m1 early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 bad early_n n_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6 n_m2 late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 bad late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 bad early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- pck = NOR(ua1, da1) (two stacks of swapped order), pckb = INV(pck) ----------
XC1 pck ua1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 pck da1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 c_m1 ua1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4 pck da1 c_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC7 c_m2 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC8 pck ua1 c_m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5 pckb pck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6 pckb pck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- HA: bad1 = bad at pck rising (transmission-gate master-slave, static) ----------
XHA1 bad pckb ha_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA2 bad pck ha_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA3 ha_mb ha_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA4 ha_mb ha_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA5 ha_m pck ha_f5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA6 ha_f5 ha_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA7 ha_m pckb ha_f7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA8 ha_f7 ha_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA9 ha_mb pck ha_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA10 ha_mb pckb ha_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA11 bad1 ha_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA12 bad1 ha_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA13 ha_s pckb ha_f13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA14 ha_f13 bad1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHA15 ha_s pck ha_f15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHA16 ha_f15 bad1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- HB: bad2 = bad1 at pck falling ----------
XHB1 bad1 pck hb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB2 bad1 pckb hb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB3 hb_mb hb_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB4 hb_mb hb_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB5 hb_m pckb hb_f5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB6 hb_f5 hb_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB7 hb_m pck hb_f7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB8 hb_f7 hb_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB9 hb_mb pckb hb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB10 hb_mb pck hb_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB11 bad2 hb_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB12 bad2 hb_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB13 hb_s pck hb_f13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB14 hb_f13 bad2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB15 hb_s pckb hb_f15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHB16 hb_f15 bad2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- pd_ok = NOR(bad1, bad2, pckb) ----------
XO1 pd_ok bad1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2 pd_ok bad2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3 pd_ok pckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO4 o_m1 bad1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XO5 o_m2 bad2 o_m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XO6 pd_ok pckb o_m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* ---------- wire-load estimates (until the block is drawn) ----------
Cw_up up vss 1f
Cw_upb upb vss 1f
Cw_dn dn vss 1f
Cw_dnb dnb vss 1f
Cw_uck uck vss 1f
Cw_dck dck vss 1f
Cw_dlyu dly_u vss 0.5f
Cw_dlyd dly_d vss 0.5f
Cw_latn late_n vss 0.3f
Cw_earn early_n vss 0.3f
Cw_bad bad vss 0.5f
Cw_pck pck vss 1f
Cw_pckb pckb vss 1f
Cw_bad1 bad1 vss 0.5f
Cw_bad2 bad2 vss 0.5f
Cw_pdok pd_ok vss 1f
.ends dilaro_lockdet
