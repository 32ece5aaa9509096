* dilaro_fdel: the wake's fine delay, a digitally controlled delay line from the reference to refw,
* the clock of the wake's two releases (dilaro_vcohold, dilaro_divsync), 6-bit code c5..c0
*
* Ports: vdd vss ref c5 c4 c3 c2 c1 c0 refw.
*
* What it is for: at a warm wake the oscillator's tank starts from its hold (dilaro_vcohold), released on a
* refw edge, and the divider is released on a later refw edge by its retimer (dilaro_divsync on refw), so
* the first fb edge after a wake moves one for one with this delay and the tank and the divider keep a
* fixed relation (no race between the divider's release and a tank edge whatever the code). The code
* is to come from the logic's wake calibration (not built). The range covers a tank period (about 256 ps
* at 3.9 GHz) at the fast corner, the step is fine against the relock band.
* State: built and judged in block benches (benches/wake_start.py), NOT yet in the top: with it and the
* start hold in the top the fast corner's lock deck failed its lock rule (docs/notes/vco-hold-capacitance.md).
*
* Topology: ref -> input inverter -> eight delay stages (an inverter each) -> output inverter -> refw;
* ten inverters, so refw's rising edge follows ref's rising edge. The outputs of stages 1, 3, 5 and 7
* (the nodes that FALL when ref rises) carry switched capacitor units. A unit is an NMOS switch (gate =
* its code line) from the stage's output to a MOS capacitor (an nfet's gate, its source, drain and body
* on vss); with the switch on the unit loads the stage, with it off only the switch's drain junction
* does. Why only the falling nodes: the NMOS switch passes a falling edge fully but a rising one only to
* vdd - Vth, so a unit on a rising node gave about half the step of one on a falling node (a first cut
* with units on all eight nodes stepped 12 and 21 ps a unit by turns, non-monotonic on the falling edge:
* docs/notes/fdel-unit-polarity.md); on falling nodes driven by equal inverters every unit gives nearly
* the same step, whatever node it is on. The code: seven lines t1..t7 of 8 units each, a thermometer
* code of the three upper bits (tk = 1 when 4 c5 + 2 c4 + c3 >= k; t1, t2 on stage 1's node, t3, t4 on
* stage 3's, t5, t6 on stage 5's, t7 on stage 7's), and the three lower bits as 4 + 2 + 1 units on c2,
* c1, c0 (stage 7's node). So a code step adds one unit, and a carry of the lower bits (7 units off, 8
* on) is a net +1 unit: monotonic while the units' steps differ by less than an eighth. The line is
* judged on refw's rising edge (the retimer's clock edge); its falling edge moves far less with the
* code, which nothing uses.
* Decoder (static CMOS, in this block so that the logic sends a binary code): t1 = c5 + c4 + c3,
* t2 = c5 + c4, t3 = c5 + c4 c3, t4 = c5, t5 = c5 (c4 + c3), t6 = c5 c4, t7 = c5 c4 c3, each a
* NOR / NAND / AOI / OAI and an inverter; c2..c0 are buffered by two inverters each. The code is static
* between wakes (the logic changes it only in standby), so the decoder's speed does not matter.
*
* Sizes and their reasons (a by-hand sweep of every code at each corner, the line alone into 5 fF, runs
* build/runs/wk/fd, fd-slow, fd-fast of 2026-12-22, its exploration deck not kept; the figures of
* docs/notes/fdel-unit-polarity.md):
*   Stage inverter n 0.84 / p 1.68 um with a unit of switch nfet 0.42 / 0.15 um and capacitor nfet
*     0.5 / 0.5 um: a step of 6.1-10.0 ps at tt (6.7-11.0 at slow, 5.7-9.0 at fast), the larger ones at
*     the lower bits' carries; the range over the 63 steps 427 / 470 / 398 ps at tt / slow / fast, 1.55
*     tank periods at fast (256 ps at 3.9 GHz), so that the code can always reach a residual of a
*     period and has room for the corners' moves of the line's own delay (code 0: 421 / 552 / 330 ps).
*     The step quantises the residual to about +-5 ps at slow.
*   Input inverter n 0.64 / p 1.26 um (the reference sees about 3 fF, as at dilaro_div2's input);
*     output inverter n 1 / p 2 um into the retimer's clock buffer and the start hold's two flip-flops
*     (about 15 fF) and their route; with that load refw at code 0 comes 442 ps after ref at tt.
* Supply: no static current; it switches at 156.25 MHz all the time (about 20 uW).
* Jitter: refw clocks only the retimer, whose outputs are static while the loop runs: the line's noise
* matters only at the wake's two releases, not to the locked loop.
* Cw_* are wire-load estimates until the block is drawn.
.subckt dilaro_fdel vdd vss ref c5 c4 c3 c2 c1 c0 refw
* ---- input and output inverters ----
Xi0 vdd vss ref d0 dilaro_fdel_inv wn=0.64 wp=1.26
Xo0 vdd vss d8 refw dilaro_fdel_inv wn=1 wp=2
* ---- eight delay stages ----
Xs1 vdd vss d0 d1 dilaro_fdel_inv wn=0.84 wp=1.68
Xs2 vdd vss d1 d2 dilaro_fdel_inv wn=0.84 wp=1.68
Xs3 vdd vss d2 d3 dilaro_fdel_inv wn=0.84 wp=1.68
Xs4 vdd vss d3 d4 dilaro_fdel_inv wn=0.84 wp=1.68
Xs5 vdd vss d4 d5 dilaro_fdel_inv wn=0.84 wp=1.68
Xs6 vdd vss d5 d6 dilaro_fdel_inv wn=0.84 wp=1.68
Xs7 vdd vss d6 d7 dilaro_fdel_inv wn=0.84 wp=1.68
Xs8 vdd vss d7 d8 dilaro_fdel_inv wn=0.84 wp=1.68
* ---- capacitor units: 8 on each thermometer line, 4 + 2 + 1 on the lower bits ----
Xu1 vss d1 t1 dilaro_fdel_unit n=8
Xu2 vss d1 t2 dilaro_fdel_unit n=8
Xu3 vss d3 t3 dilaro_fdel_unit n=8
Xu4 vss d3 t4 dilaro_fdel_unit n=8
Xu5 vss d5 t5 dilaro_fdel_unit n=8
Xu6 vss d5 t6 dilaro_fdel_unit n=8
Xu7 vss d7 t7 dilaro_fdel_unit n=8
Xu72 vss d7 l2 dilaro_fdel_unit n=4
Xu71 vss d7 l1 dilaro_fdel_unit n=2
Xu70 vss d7 l0 dilaro_fdel_unit n=1
* ---- decoder ----
* t1 = not nor3(c5, c4, c3)
XMa1 a1 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 a1 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa3 a1 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa4 a1 c5 ap1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMa5 ap1 c4 ap2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMa6 ap2 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xia1 vdd vss a1 t1 dilaro_fdel_inv wn=0.42 wp=0.84
* t2 = not nor2(c5, c4)
XMb1 b1 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2 b1 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3 b1 c5 bp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4 bp1 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib1 vdd vss b1 t2 dilaro_fdel_inv wn=0.42 wp=0.84
* t3 = not aoi21(c4, c3, c5) = c5 + c4 c3
XMe1 e1 c4 en1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe2 en1 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe3 e1 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe4 ep1 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMe5 ep1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMe6 e1 c5 ep1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xie1 vdd vss e1 t3 dilaro_fdel_inv wn=0.42 wp=0.84
* t4 = c5 through two inverters
Xif1 vdd vss c5 f1 dilaro_fdel_inv wn=0.42 wp=0.84
Xif2 vdd vss f1 t4 dilaro_fdel_inv wn=0.42 wp=0.84
* t5 = not oai21(c4, c3, c5) = c5 (c4 + c3)
XMg1 g1 c5 gn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg2 gn1 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg3 gn1 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg4 g1 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg5 g1 c4 gp1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMg6 gp1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xig1 vdd vss g1 t5 dilaro_fdel_inv wn=0.42 wp=0.84
* t6 = not nand2(c5, c4)
XMh1 h1 c5 hn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMh2 hn1 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMh3 h1 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMh4 h1 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xih1 vdd vss h1 t6 dilaro_fdel_inv wn=0.42 wp=0.84
* t7 = not nand3(c5, c4, c3)
XMk1 k1 c5 kn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMk2 kn1 c4 kn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMk3 kn2 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMk4 k1 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMk5 k1 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMk6 k1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xik1 vdd vss k1 t7 dilaro_fdel_inv wn=0.42 wp=0.84
* lower bits: two inverters each
Xil2a vdd vss c2 l2b dilaro_fdel_inv wn=0.42 wp=0.84
Xil2b vdd vss l2b l2 dilaro_fdel_inv wn=0.42 wp=0.84
Xil1a vdd vss c1 l1b dilaro_fdel_inv wn=0.42 wp=0.84
Xil1b vdd vss l1b l1 dilaro_fdel_inv wn=0.42 wp=0.84
Xil0a vdd vss c0 l0b dilaro_fdel_inv wn=0.42 wp=0.84
Xil0b vdd vss l0b l0 dilaro_fdel_inv wn=0.42 wp=0.84
* wire-load estimates until the block is drawn (the line about 60 um, 1 fF a stage node)
Cw_d0 d0 vss 1f
Cw_d1 d1 vss 1f
Cw_d2 d2 vss 1f
Cw_d3 d3 vss 1f
Cw_d4 d4 vss 1f
Cw_d5 d5 vss 1f
Cw_d6 d6 vss 1f
Cw_d7 d7 vss 1f
Cw_d8 d8 vss 1f
Cw_refw refw vss 3f
.ends dilaro_fdel

* an inverter of the line and the decoder
.subckt dilaro_fdel_inv vdd vss a y wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dilaro_fdel_inv

* n capacitor units in parallel: a switch from the stage node d to u, a MOS capacitor on u
.subckt dilaro_fdel_unit vss d sw n=1
XMs d sw u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
XMc vss u vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={n} mult={n}
.ends dilaro_fdel_unit
