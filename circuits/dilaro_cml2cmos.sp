* dilaro_cml2cmos: CML (prescaler output, about 0.4 V single-ended swing below vdd) to full-swing
* CMOS clock for the TSPC counters, about 0.8-1 GHz. out rises when inp - inn goes positive.
*
* Topology: each input is AC-coupled (cap_mim_m3_1, 98 fF) into a CMOS inverter that a large
* res_high_po (about 50 kohm) biases at the trip point of a replica inverter (input tied to output),
* so the converter needs no bias pin and sits at the inverter threshold at every corner. The two
* first inverters (one per input side) are tied by a weak cross-coupled inverter pair that keeps
* them complementary; the inn side then drives two inverters to out, the inp side an identical
* dummy, so both inputs see the same load. The high-pass corner (about 60 MHz, R times Cc plus the
* gate) lies well below the 156 MHz fb rate, so the 4/5 duty pattern moves the baseline by a few mV
* only: a fixed sub-picosecond offset that repeats every fb period.
* Sizes:
*   First inverters n 2 / p 4 um (the kit's pfet is about 2.3x weaker than its nfet per um, so
*   the trip point is near 0.88 V); gate plus Miller about 16 fF, so the 98 fF coupling passes
*   about 0.85 of the prescaler output buffer's 0.8 V swing, and that buffer sees about 14 fF.
*   A first cut with n 1 / p 2 um inverters and 50 fF behind a 0.4 V swing slewed at 7 mV/ps and
*   took 350 ps; this one takes about 200 ps (input crossing to out at 0.9 V, tt).
*   Replica n 0.5 / p 1 um (same ratio, so the same trip point), about 15 uA at tt.
*   Cross-coupled keepers n 0.42 / p 0.84 um, L 0.3: weak against the first inverters.
*   Output: n 1 / p 2 then n 2 / p 4 um, to drive the three TSPC clocks of dilaro_counters (about
*   20 fF) with edges near 50 ps.
* Enable (en, the top's en_core; the prescaler is off whenever en is 0): with the prescaler's outputs
* static, the self-biased inverters sat at their trip point and drew 139 / 137 / 211 uA (tt / slow / fast)
* of crowbar current in the warm standby (docs/notes/standby-blocks-power.md). en = 0 opens the replica's
* loop (XSr, from its output vrd to its input vtr) and pulls vtr to vss (XPr): the replica's NMOS is
* off and its PMOS holds vrd high, with no path on. Both bias resistors then park gp and gn at vss,
* carrying no current (vtr and the gates alike at vss), the first inverters' PMOS hold ap and an high,
* the keepers' NMOS (on with ap = an = 1) are cut at their sources (XFk), b and bd sit low and out
* high (the counters, held in reset in the standby, take either clock level). Every gate node sits at a
* rail (kn, between the keepers' NMOS and the off XFk, floats near vdd less a threshold, on no gate).
* Where the switches sit: where nothing on the signal path sees them. XSr carries no DC current while on
* (the replica's output onto its own gate), so vtr is the trip point it was; XFk is in the weak keepers'
* NMOS sources, the side that moved the edges least. gp, gn, the first inverters and the output path
* carry the loads they had, so the prescaler sees the same input load. Attempts (scratch copies of
* this block, docs/notes/standby-blocks-power.md): a switch in the replica's NMOS source lifted vtr by
* 3.4 mV and moved the edges by +4.9 / -3.6 ps (tt); switches in the bias resistors' vtr ends (the
* gates parked at opposite rails) needed 16 um to stay within 0.33 ps at slow and put the loop deck over
* its junction budget; a header on the keepers' PMOS (w 2 um) moved them by +2.7 / -1.6 ps at slow.
* Sizes: XFk nfet 2 um (the delays within 0.42 ps of the block without it at every corner, 0.2 ps at
* slow; 4 um 0.07 ps at slow); XSr, XPr 0.42 um (no current while on); enable inverter n 0.42 / p 0.84 um.
* At en's rise the replica brings vtr back (72 fF at tens of uA: about a nanosecond, estimated) and
* the gates with the coupling's time constant (about 6 ns, from vss less the prescaler's common-mode
* step), within the logic's wake wait (38 ns from en_core to the divider's release).
* Cw_* are wire-load estimates until the block is drawn.
*
.subckt dilaro_cml2cmos vdd vss en inp inn out
* ---- enable inverter ----
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- replica inverter: trip-point bias (its output vrd closes onto its input vtr through XSr) ----
XMrn vrd vtr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrp vrd vtr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr vtr en vrd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr vtr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCvt vtr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* ---- AC coupling and bias ----
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRbp vtr gp vss sky130_fd_pr__res_high_po w=0.35 l=50
XRbn vtr gn vss sky130_fd_pr__res_high_po w=0.35 l=50
* ---- first inverters ----
XMap_n ap gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap_p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMan_n an gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan_p an gn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- weak cross-coupled keepers (their NMOS sources through XFk) ----
XMk1n an ap kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1p an ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMk2n ap an kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2p ap an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFk kn en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- output path (an side) and its dummy (ap side) ----
XMbn b an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp b an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn bd ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp bd ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire-load estimates until the block is drawn
Cw_gp gp vss 2f
Cw_gn gn vss 2f
Cw_ap ap vss 2f
Cw_an an vss 2f
Cw_b b vss 2f
Cw_bd bd vss 2f
Cw_out out vss 4f
.ends dilaro_cml2cmos
