* dilaro_refmon: reference-loss detector: lost = 1 when the reference has stopped (stuck high or stuck
* low) for longer than T_lost, 0 while it toggles; a missing-pulse detector of two integrating nodes.
*
* Ports: vdd vss en ref lost
*   en   : the logic's en_bias (1 whenever the loop runs and in the warm standby). en = 0 stops both current
*          sources and holds both nodes low: lost = 0 and the block draws leakage only (below).
*   ref  : the reference clock as it arrives in the IP (156.25 MHz, later 100 MHz; duty 40-60 %). Its load:
*          three minimum gates (the NAND's n 0.42 and p 0.42 um, node a's discharge n 0.42 um, L 0.15),
*          2.59 fF measured at tt as the charge over an edge (2.55 slow, 2.65 fast), the pin's 1 fF
*          wire-load estimate included.
*   lost : CMOS, a Schmitt trigger's output through two inverters, for the logic's asynchronous set input.
*          Rises T_lost after the last reference edge, falls within a few ns of the first returning edge.
*
* Topology:
*   Node a: pulled to vss by XA1 while ref = 1, charged by the current source XA3 while ref = 0, on the
*   capacitor XCA. Node b: the same with refb = NAND(ref, en) (XB1, XB3, XCB). While the reference runs,
*   each node is reset every cycle and climbs only some tens of mV; when the reference stops, one of the
*   two (b when stuck high, a when stuck low) ramps up linearly. x = NOR(a, b) falls as that node passes
*   about 0.89 V; a Schmitt inverter (6 transistors) turns x's slow fall into one fast edge, y, and two
*   inverters drive lost = y.
*   The current sources are long-channel PMOS with their gates on enb = INV(en): at vss when enabled (no
*   bias branch of their own, so no current beyond the two sources), at vdd with en = 0, when they are
*   off. en = 0 also holds a low through XA2 (gate enb) and b low through XB1, since NAND(ref, en) = 1
*   then: the nodes, x, y and lost all sit at rails, and refb stops toggling with the reference (the
*   reason for the NAND in place of a plain inverter: with en = 0 and the reference running the block
*   draws 3 nA at tt).
*   The sources stay on while ref resets their node (their current then flows through XA1 / XB1): a
*   series switch on ref to stop that would add a gate to the reference's load and a node whose charge
*   kicks the capacitor at every edge, for at most half of the sources' 0.87 uA.
* Sizes:
*   Current sources: pfet_01v8_hvt w 0.42 l 20 um (the least width, the kit's longest bin), 0.43 uA at
*     tt, 0.34 slow, 0.64 fast, within 1 % for a drain from 0 to 0.9 V (a DC sweep of the device alone,
*     by-hand run folder dc-*.sp), so the ramp is linear up to the trip level. The standard pfet_01v8
*     of the same size gives 0.82 uA at tt (same sweep): the hvt device halves the current for the same
*     capacitor.
*   Capacitors: cap_mim_m3_1 5 x 5 um (about 53 fF at typical), c1 (the bottom plate) on vss. With the
*     source's current the ramp is 7.7 mV/ns at tt (node b after the reference stopped high, run
*     by-hand run folder enramp/run-tt), so the node reaches the 0.89 V trip 115 ns after the last
*     edge: near 110 ns, the geometric middle of the 40-300 ns window, since the corners move T_lost by
*     about x1.5 up (slow: less current, more capacitance) and /1.7 down (fast).
*   XA1, XB1 (discharge) n 0.42 / 0.15 um: reset the node from its running peak (below 75 mV) within
*     each half period and from vdd in under 1 ns on the return (t_clear below); XA1's gate is one of
*     ref's three.
*   NAND (refb) n 0.42 + 0.42 um in series, p 0.42 um twice in parallel; INV (enb) n 0.42 / p 0.84 um,
*     for the two sources' gates (2 x 8.4 um2 of gate), which move only with en. XA2 n 0.42 um (a's
*     clamp at en = 0).
*   NOR n 0.42 / p 0.84 um (series): the trip level, 0.89 V at tt, 0.90-0.91 slow, 0.89 fast (the
*     charged node's level as lost rises). Schmitt: stacks n 0.42 / p 0.84 um, feedback n 0.42 /
*     p 0.42 um; its input falls over the NOR's transition as the node ramps through it, and its
*     feedback makes one edge of that. Output inverters n 0.42 / p 0.84, then n 0.84 / p 1.68 um for
*     the route and the flop's set pin: lost's 10-90 % edges into 20 fF are 180 ps (rise) and 121 ps
*     (fall) at tt.
*   25 transistors and two 5 x 5 um MIM capacitors (over the devices).
* Junction areas: ad = as = 0.29 um x w, pd = ps = 2 (w + 0.29) um, as in the project's other blocks.
* Cw_* are wire-load estimates until the block is drawn (about 25 x 8 um, the two 20 um long sources
*   setting its length: the pins, enb and lost 1 fF, internal nodes 0.3-0.5 fF); the routes from the
*   reference's buffer and to the logic are the top's.
*
* Figures (benches/blocks/refmon.sp, schematic, reference edges 100 ps, 20 fF on lost; runs
* by-hand run folder refmon-tt, -slow, -fast):
*                                   tt       slow     fast
*   T_lost, stopped high (ns)      115.6    172.8     68.1
*   T_lost, stopped low (ns)       116.7    175.6     68.4
*   lost's fall after return (ns)    0.90     1.33     0.64   (the larger of the two returns)
*   node peaks running (mV)         22/43    16/29    38/74   (156.25 MHz / 100 MHz at 60 and 40 % duty)
*   false lost while running         0        0        0      (lost at most 5 uV; both rates)
*   supply, 156.25 MHz (uA)          1.65     1.45     2.07
*   supply, 100 MHz (uA)             1.37     1.18     1.78
*   supply, en = 0, ref running (nA) 3        6        3
*   supply, en = 0, ref stopped (nA) 0.5      4.0      0.1
*   lost after en's rise, ref stopped high (ns)  150.4  216.3  92.9
*   lost's fall after en's fall (ns)   0.91     1.18     0.65
* T_lost is at least 11 times the longest half period (6 ns: 100 MHz at 60 % duty) at every corner. The
* supply current is the two sources (0.87 uA at tt) and refb's switching (about 5 nA per MHz at tt, from
* the two rates). lost crossed vdd/2 three times up and three times down in each run, once per event.
* With the reference's edges at 50 ps (tt, run by-hand run folder refmon-e50-tt) T_lost moved by under 0.1 %,
* t_clear and the running supply current by under 2 %. Lost after en's rise with the reference already
* stopped is later than T_lost: as the source's channel forms it draws charge from the node, which dips
* to -0.2 V (docs/notes/refmon-design.md).
* Not caught: a reference held still between the rails, from 0.66 to 0.84 V at tt (0.65-0.85 slow,
* 0.67-0.85 fast; the bench's DC sweep of a second copy), where both nodes are held low. Not simulated:
* mismatch, supply noise, the corners' other temperatures.
.subckt dilaro_refmon vdd vss en ref lost
* ---------- enable: enb = INV(en) ----------
XE1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- refb = NAND(ref, en) ----------
XR1 rn1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 refb en rn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 refb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---------- node a: discharged while ref = 1, charged while ref = 0 ----------
XA1 a ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 a enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---------- node b: discharged while refb = 1 ----------
XB1 b refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 b enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---------- x = NOR(a, b) ----------
XN1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 nm1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 x b nm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---------- y = Schmitt INV(x) ----------
XS1 sp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 y x sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3 y x sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 sn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5 sp y vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6 sn y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---------- lost = buffered y ----------
XO1 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3 lost yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO4 lost yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---------- wire-load estimates (until the block is drawn) ----------
Cw_ref ref vss 1f
Cw_en en vss 0.5f
Cw_enb enb vss 1f
Cw_refb refb vss 0.5f
Cw_a a vss 0.5f
Cw_b b vss 0.5f
Cw_x x vss 0.3f
Cw_y y vss 0.3f
Cw_yb yb vss 0.3f
Cw_lost lost vss 1f
.ends dilaro_refmon
