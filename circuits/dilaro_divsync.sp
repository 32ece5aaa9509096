* dilaro_divsync: the divider's reset, retimed in the reference's domain. div_rst (active high, from
* the logic, a flop on clk_logic: it changes 0.3-0.6 ns after a reference FALLING edge) is sampled on
* the reference's RISING edge, so the divider's release falls a fixed delay after a reference rising
* edge. Two outputs:
*   drst  div_rst as sampled: holds dilaro_counters (rst) in its state 100 for as long as div_rst is
*         high, and releases it 0.26 ns (tt) after the releasing reference rising edge.
*   prst  the prescaler's reset (dilaro_presc45 rst): drst AND NOT div_rst, a pulse from div_rst's fall
*         (about 2.7 ns before the releasing edge) to drst's fall, 2.75 ns wide at tt with the logic's
*         timing. The prescaler is held in 100 only
*         for that pulse and runs free while div_rst is high before it, because its output feeds the
*         AC-coupled dilaro_cml2cmos (5.7 ns time constant): an output held static for long would
*         leave the converter's inputs at their trip point, and the first edges after the release,
*         those that return to the held level, would be weak or lost. About 3 ns of hold moves that
*         baseline by under half the swing; the pulse is long enough (about ten input periods) to
*         take the prescaler's three flip-flops to 100 from any state. With the prescaler held by drst
*         instead, over the logic's 12.8 ns pulse (a copy of div_release.sp at tt, phase 0, N = 25, run
*         build/runs/divrel-presc-held-tt), the chain still counted, but the first fb edge came 24 ps
*         earlier and the first periods were 23 ps off N / fin (9 ps with prst), and a hold of
*         microseconds (standby) would leave less still.
* Both outputs fall together (two gate delays each from the flip-flop), so the prescaler and the
* counters are released within a few ps of each other; the counters' first clock edge comes at least
* one prescaler input period plus the prescaler and CML-to-CMOS delays (about 0.55 ns) later.
*
* Topology: ref -> two inverters (the flip-flop's clock; ref sees one inverter gate, about 3 fF, as
* dilaro_div2's input does, since ref is the PFD's timing edge); div_rst -> inverter -> dn; the
* nine-transistor positive-edge TSPC flip-flop (dilaro_counters' cell, sizes as there) on d = dn, so
* that its inverted output qb is div_rst as sampled and sits LOW while the loop runs: the TSPC dip
* (on a held-high output at each rising clock) does not occur in normal operation, so drst and prst
* stay quiet at every reference edge. qb -> inverter -> qa -> inverter (drive) -> drst; a weak
* inverter from qa back to qb (L 1) makes qb static, so that drst and prst hold for any length of
* clock-low time (a stopped reference, a long standby). prst = NOT NAND2(qb, dn).
* Timing: div_rst changes 2.6-2.9 ns before the sampling edge (setup) and 3.5-3.8 ns after the one
* before (hold), against a flip-flop setup and hold of tens of ps: no metastability window is near.
* The release: ref rising at 0.9 V to drst falling at 0.9 V, 263 / 339 / 212 ps at tt / slow / fast
* (benches/blocks/div_release.sp prints it as rel_delay_ps; five gate delays, the last into drst's
* ~25 fF); prst falls within 15 ps of drst, and its pulse is 2.73-2.78 ns wide.
* Sizes: clock inverters n 0.64 / p 1.26, then n 1 / p 2 um (three TSPC clock gates, ~6 fF); input
* inverter n 0.42 / p 0.84 um; keeper n 0.42 / p 0.42 um at L 1 (about 1/15 of stage 3's drive);
* drst's driver n 1.5 / p 3 um against 15-25 fF (the counters' reset gates, ~10 fF, and the route to
* the divider: 5 fF in the top's estimate, 12 fF in the release bench); prst's NAND n 0.84 / p 0.84 um and driver n 1 / p 2 um
* against about 15 fF (the prescaler's reset gate and its route).
* Supply: no static current (CMOS, the keeper in step with qb); clocked at 156.25 MHz.
* Cw_* are wire-load estimates until the block is drawn.
*
.subckt dilaro_divsync vdd vss ref div_rst drst prst
* ---- clock buffer ----
XMc1n ckb ref vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMc1p ckb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- input inverter: dn = not div_rst ----
XMdn dn div_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp dn div_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- TSPC flip-flop, d = dn: qb = div_rst sampled at the rising ck edge ----
XM1 n1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 x dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- staticizer: qa = not qb, weak inverter qa -> qb ----
XMan qa qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMap qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMkn qb qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp qb qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- drst = not qa ----
XMon drst qa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMop drst qa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- prst = qb and dn ----
XMgn1 pn qb gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgn2 gm dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgp1 pn qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgp2 pn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpn prst pn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp prst pn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire-load estimates until the block is drawn
Cw_ref ref vss 1f
Cw_div_rst div_rst vss 1f
Cw_ck ck vss 2f
Cw_dn dn vss 1f
Cw_qb qb vss 1f
Cw_qa qa vss 1f
Cw_pn pn vss 1f
Cw_drst drst vss 2f
Cw_prst prst vss 2f
.ends dilaro_divsync
