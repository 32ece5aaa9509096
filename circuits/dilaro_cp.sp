* dilaro_cp: current-steering charge pump with replica-trimmed up current, dummy-branch buffer and
* 15 switched acquisition legs.
*
* Ports: vdd vss ibias en acq up upb dn dnb vctrl
*   ibias : the bias block sources 20 uA into this pin; it lands in the diode-connected NFET MNd.
*   en    : 1 = pump on. 0 = every source gate pulled off (vbn to vss, vbp/vbpt to vdd), all switches
*           steered to the dummy node, amplifiers off.
*   acq   : 1 = acquisition gear (16 x 100 uA = 1.6 mA), 0 = tracking (100 uA).
*   up/upb, dn/dnb : complementary CMOS from the PFD.
*
* Topology (after the replica-biased current-steering pump of "A 5 GHz low power, low jitter and fast
* settling phase locked loop architecture for wireline and wireless transceiver", chapter 4, and the
* current-bypass pump of "Frequency synthesis for wireless transceivers", chapter 7):
*   - Unit current cell: NMOS W=5 L=1 (20 uA at Vov ~0.15 V, so the sink holds down to ~0.25 V),
*     PMOS W=20 L=0.5 (20 uA at |Vov| ~0.3 V; the PMOS of this kit is ~5x weaker per um, L=0.5 keeps the
*     area and the gate capacitance of 80 units reasonable).  One leg = 5 units = 100 uA.
*   - Base leg (always on): PMOS source m=5 into node ps0, steered by PMOS switches to vctrl (gate gpo0,
*     on while up=1) or to the dummy node (gate gpd0); NMOS source m=5 from node ns0, steered by NMOS
*     switches from vctrl (gate gno0, on while dn=1) or from dummy (gate gnd0).
*   - Acquisition bank: the same cell with m=75 sources (15 legs x 100 uA) and m=15 switches, nodes
*     ps1/ns1, gates gpo1 gpd1 gno1 gnd1.
*   - Gear change: the acquisition bank's sources stay ON in the tracking gear and its current is
*     steered to the dummy node (its vctrl switches held off, its dummy switches held on).  Reason: with
*     the pump idle (up = dn = 0) every switch of the bank is already in that state, so dropping acq
*     changes no gate, no source node and no bias line at the pump output: the only charge the gear
*     change puts on vctrl is the loop filter's own R/4 switch.  Turning the sources off instead (gates
*     pulled to the rails) would swing 6 pF of source gates on the shared bias lines (kicking the base
*     leg) and leave the bank's source nodes to discharge through the switches.  Cost: 1.5 mA up and
*     1.5 mA down keep flowing into/out of the dummy node (2.7 mW at 1.8 V); the dummy buffer carries only
*     their difference.
*   - Switch drive: one static gate per switch, so en and acq act without glitches and the PFD sees a
*     small load.  PMOS to vctrl: NAND(up,e); PMOS to dummy: NOR(upb,eb); NMOS to vctrl: NOR(dnb,eb);
*     NMOS to dummy: NAND(dn,e).  e = en for the base leg, e = en.acq for the bank.  The bank's gates are
*     15x the base leg's gates with 15x the load, so both see the same fan-out and delay.
*   - Replica and trim: a replica cell (an exact copy of the base leg, 100 uA, both switches always on;
*     a 1/5-scale replica left -0.5 % of systematic mismatch from its narrower switches) has its middle
*     node vrep.  The PMOS gate line vbp is a diode-connected PMOS unit fed with 20 uA from an NMOS unit
*     (so vbp is right to first order and has a low impedance), plus the output current of the trim
*     amplifier (two 5-transistor OTAs in parallel, NMOS-input and PMOS-input, so that it works over
*     vctrl 0.3..1.5 V), which compares vrep with vctrl.  At vrep = vctrl the replica's up current equals
*     its down current at the pump's actual output voltage, which makes the legs' up and down currents
*     match over the whole vctrl range (the sources' finite output resistance would otherwise give a few
*     % of mismatch at the ends).  Trim OTA tails ~5-8 uA (NMOS W=2.5 L=1, PMOS W=10 L=0.5): the trim
*     only moves vbp by tens of mV around the diode's value, so its loop gain stays modest (poles at vbp,
*     ~7 pF of gates on a 1/gm diode, and at vrep); with ~1 uA tails -1.2 % of mismatch was left at 1.4 V.
*   - Dummy buffer: two 5-transistor OTAs in parallel (NMOS- and PMOS-input, 20 uA tails) in unity gain,
*     output on the dummy node, load-compensated by Cdum (1 pF MIM).  It holds the dummy node at vctrl so
*     the source nodes do not move when the current is steered (no charge sharing), and it absorbs the
*     steady difference of the idle up and down currents.
*   - Bias: MNd (unit, diode) takes the 20 uA; vbn feeds every NMOS source. A second PMOS diode unit
*     (vbpt, fed 20 uA) biases the PMOS-input OTA tails, kept apart from the trimmed vbp.
* Supply current (en=1): 1.6 mA of sources + 0.1 mA of replica + ~0.1 mA of bias and amplifiers
*   (1.75 mA at fast, cp_power.sp).  The ibias node carries ~4 pF of gates: allow ~200 ns after the bias
*   starts.
.subckt dilaro_cp vdd vss ibias en acq up upb dn dnb vctrl

* ---- enables: enb, e1 = en.acq, e1b ----
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e1b = NAND(en, acq)
XNa_p1 e1b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_p2 e1b acq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_n1 e1b en na_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_n2 na_m acq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIe1_p e1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIe1_n e1 e1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NMOS bias: diode on ibias = vbn; en=0 pulls it to vss ----
XMNd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNoff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PMOS gate line vbp: diode unit fed by an NMOS unit, trimmed by the replica amplifier ----
XMNf1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS tail bias for the PMOS-input OTAs: vbpt
XMNf2 vbpt ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPt vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPtoff vbpt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- replica cell: an exact copy of the base leg (5 units, same switches), both switches always on ----
XRp ps_r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5
XRps vrep vss ps_r vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRns vrep vdd ns_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRn ns_r ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5

* ---- trim amplifier: vbp += gm*(vrep - vctrl) as an output current into the vbp diode node ----
* NMOS-input OTA: tail W=1 L=1 from vbn (~3 uA); diode side gate vrep, output side gate vctrl.
XTnt tn_t ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTn1 tn_d vrep tn_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn2 vbp vctrl tn_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn3 tn_d tn_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTn4 vbp tn_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS-input OTA: tail W=4 L=0.5 from vbpt (~3 uA); diode side gate vrep, output side gate vctrl
* (in both kinds of 5-transistor OTA the diode side's gate is the non-inverting input).
XTpt tp_t vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTp1 tp_d vrep tp_t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTp2 vbp vctrl tp_t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTp3 tp_d tp_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp4 vbp tp_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- dummy buffer: dummy = vctrl, unity gain, 20 uA tails ----
XBnt bn_t ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBn1 bn_d vctrl bn_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBn2 dum dum bn_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBn3 bn_d bn_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBn4 dum bn_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBpt bp_t vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBp1 bp_d vctrl bp_t vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBp2 dum dum bp_t vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBp3 bp_d bp_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp4 dum bp_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy node load capacitor (compensates the buffer, holds the node through steering events)
XCdum dum vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* ---- base leg (100 uA) ----
XP0 ps0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5
XP0o vctrl gpo0 ps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0d dum gpd0 ps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0o vctrl gno0 ns0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0d dum gnd0 ns0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0 ns0 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5

* ---- acquisition bank (15 x 100 uA) ----
XP1 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=75
XP1o vctrl gpo1 ps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XP1d dum gpd1 ps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XN1o vctrl gno1 ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XN1d dum gnd1 ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XN1 ns1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=75

* ---- switch drivers, base leg (x1): e = en, eb = enb ----
* gpo0 = NAND(up, en)
XD0a_p1 gpo0 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0a_p2 gpo0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0a_n1 gpo0 up d0a_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0a_n2 d0a_m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gpd0 = NOR(upb, enb)
XD0b_p1 d0b_m upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0b_p2 gpd0 enb d0b_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0b_n1 gpd0 upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0b_n2 gpd0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gno0 = NOR(dnb, enb)
XD0c_p1 d0c_m dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0c_p2 gno0 enb d0c_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0c_n1 gno0 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0c_n2 gno0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gnd0 = NAND(dn, en)
XD0d_p1 gnd0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0d_p2 gnd0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0d_n1 gnd0 dn d0d_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0d_n2 d0d_m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- switch drivers, acquisition bank (x15 through m=15): e = e1, eb = e1b ----
XD1a_p1 gpo1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1a_p2 gpo1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1a_n1 gpo1 up d1a_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1a_n2 d1a_m e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1b_p1 d1b_m upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XD1b_p2 gpd1 e1b d1b_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XD1b_n1 gpd1 upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
XD1b_n2 gpd1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
XD1c_p1 d1c_m dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XD1c_p2 gno1 e1b d1c_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XD1c_n1 gno1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
XD1c_n2 gno1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
XD1d_p1 gnd1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1d_p2 gnd1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1d_n1 gnd1 dn d1d_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XD1d_n2 d1d_m e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15

* ---- wire-load estimates (until the block is drawn) ----
Cw_vctrl vctrl vss 10f
Cw_dum dum vss 10f
Cw_vbp vbp vss 20f
Cw_ibias ibias vss 10f
Cw_ps0 ps0 vss 3f
Cw_ns0 ns0 vss 3f
Cw_ps1 ps1 vss 10f
Cw_ns1 ns1 vss 10f
Cw_gpo0 gpo0 vss 2f
Cw_gpd0 gpd0 vss 2f
Cw_gno0 gno0 vss 2f
Cw_gnd0 gnd0 vss 2f
Cw_gpo1 gpo1 vss 15f
Cw_gpd1 gpd1 vss 15f
Cw_gno1 gno1 vss 15f
Cw_gnd1 gnd1 vss 15f
Cw_vrep vrep vss 3f
.ends dilaro_cp
