* dilaro_cp: current-steering charge pump with replica-trimmed up current, a two-stage dummy-node buffer,
* 15 switched acquisition legs, and switch drivers buffered inside the pump.
*
* Ports: vdd vss ibias en acq up upb dn dnb vctrl
*   ibias : the bias block sources 20 uA into this pin; it lands in the diode-connected NFET MNd.
*   en    : 1 = pump output on. 0 = every output switch steered to the dummy node. The bias lines, trim
*           and dummy buffer stay alive whatever en is (they follow ibias: with the bias block off the
*           pump draws only leakage), so the pump is on the instant en rises (see "Enable" below).
*   acq   : 1 = acquisition gear (16 x 100 uA = 1.6 mA), 0 = tracking (100 uA).
*   up/upb, dn/dnb : complementary CMOS from the PFD; each pin sees one inverter (stage A) of this block.
*
* Topology (after the replica-biased current-steering pump of "A 5 GHz low power, low jitter and fast
* settling phase locked loop architecture for wireline and wireless transceiver", chapter 4, and the
* current-bypass pump of "Frequency synthesis for wireless transceivers", chapter 7):
*   - Unit current cell: NMOS W=2.5 L=1 (20 uA at Vov ~0.21 V at tt, ~0.27 V at slow), PMOS W=20 L=0.5
*     (20 uA at |Vov| ~0.3 V; the PMOS of this kit is ~5x weaker per um, L=0.5 keeps the area and the gate
*     capacitance of 80 units reasonable).  One leg = 5 units = 100 uA.  The NMOS unit was W=5 L=1
*     (Vov ~0.15 V): in the tracking gear the base leg's NMOS source was 56 % of the pump's white noise
*     current while both switches conduct (the reset overlap, 322 ps of every 6.4 ns at slow), and that
*     noise was the largest part of the loop's jitter at slow.  Half the W/L at the same current lowers
*     its gm by about sqrt 2 (square law) and its channel noise with it; the price is
*     ~0.08 V more of the sink's headroom (the matched window's low end 0.29 -> 0.38 V at slow, still
*     below the specification's 0.40 V) and half the gate area on ibias (Vt mismatch per unit up by
*     sqrt 2, the current's spread from it unchanged at the lower gm/Id).
*   - Base leg (always on): PMOS source m=5 into node ps0, steered by PMOS switches (W=4 L=0.15) to vctrl
*     (gate gpo0, on while up=1) or to the dummy node (gate gpd0); NMOS source m=5 from node ns0, steered
*     by NMOS switches (W=2 L=0.15) from vctrl (gate gno0, on while dn=1) or from dum (gate gnd0).
*   - Acquisition bank: the same cell with m=75 sources (15 legs x 100 uA) and m=15 switches, nodes
*     ps1/ns1, gates gpo1 gpd1 gno1 gnd1.
*   - Gear change: the bank's sources stay ON in the tracking gear and their current is steered to the
*     dummy node (vctrl switches off, dummy switches on).  With the pump idle (up = dn = 0) every switch of
*     the bank is already in that state, so dropping acq changes no gate, source node or bias line at the
*     output: the only charge the gear change puts on vctrl is the loop filter's own R/4 switch.  Turning
*     the sources off instead would swing ~4 pF of source gates on the shared bias lines (kicking the
*     base leg).  Cost: 1.5 mA up and 1.5 mA down keep flowing through the dummy node; the dummy buffer
*     carries only their difference (the trimmed mismatch, a few uA).
*   - Enable: en acts only on the switch drivers (e/eb, e1 = en.acq, e1b, all buffered since they fan out
*     to 15 slices); sources, bias lines, trim and dummy buffer run from ibias alone.  Reason: the first
*     cut pulled vbp to vdd and ibias to vss while off, and after en the 4 pF ibias node and the ~4 pF vbp
*     line recharged from single 20 uA units: the sinks were full at ~100 ns and the sources only at
*     180-200 ns (the wrong-way dive at the start of every loop run).  A vbp pre-charge would still leave
*     ibias to recharge; keeping the lines alive costs nothing in operation (the pump draws the same while
*     the preset holds the filter) and standby is the bias block's (ib_cp = 0).  cp_enable.sp: |Iup-Idn|
*     <= 2 % of the gear's current from 50 ns after en (output held at 0.9 V, up and dn held on).
*   - Switch drive: stage A (one inverter per PFD pin, W 12/6 um: the PFD's whole load is ~25 fF a pin, the
*     same in both gears) drives 16 slices, one per leg (base x1, bank as m=15): stage B (an inverter,
*     2.25/1.125 um in a bank slice) then one static gate per switch, so en and acq act without glitches:
*     PMOS to vctrl gpo = NAND(u, e); PMOS to dummy gpd = NOR(ub, eb); NMOS to vctrl gno = NOR(db, eb);
*     NMOS to dummy gnd = NAND(d, e); u/ub/d/db are the stage-B copies of up/upb/dn/dnb.  The static
*     input of each gate sits at the rail side of its series pair, so the switching input does not bounce
*     the enable lines.  Each slice drives only its own switches, so the bank's slices switch at the same
*     instants as the base leg's and the PFD's load does not change with the gear.
*     Make-before-break: each gate turns its switch on fast and off slowly (PMOS-switch gates: NMOS pull-
*     downs 2 um in series / 1 um parallel against 1 um parallel / 2 um series PMOS pull-ups; NMOS-switch
*     gates: PMOS pull-ups 4 um series / 2 um parallel against 0.5 um / 1 um series NMOS pull-downs), so a
*     source node is never left floating between its two switches (the first cut's 0.5 um pull-downs and
*     series 2 um pull-ups left break-before-make gaps of 45-55 ps that dumped 2.4 fC a cycle).  The
*     bank's gno pull-downs are W=0.42 L=0.23 (the base leg's W=0.5 L=0.15): the bank's dn pulse ends a
*     little later, which cancels the 4-8 ps by which the bank's own charge (its switching on a vctrl
*     node that moves 1.6 mA x dt / 1.1 pF, which the dummy buffer follows only within ns) moved the
*     acquisition gear's zero-charge offset from the tracking gear's (pfd_cp_gears.sp with the
*     filter of 1.1 pF C2: gaps 7.6 / 4.1 / 6.5 ps with the base leg's sizes, 3.1 / 0.6 / 1.6 ps with
*     these, tt / slow / fast).
*   - Replica and trim: a replica cell (an exact copy of the base leg, 100 uA, both switches always on;
*     a 1/5-scale replica left -0.5 % of systematic mismatch from its narrower switches) has its middle
*     node vrep.  The PMOS gate line vbp is a diode-connected PMOS unit fed with 20 uA from an NMOS unit
*     (so vbp is right to first order), plus the output current of the trim amplifier (two 5-transistor
*     OTAs in parallel, NMOS-input and PMOS-input, so that it works over vctrl 0.3..1.5 V), which compares
*     vrep with vctrl.  At vrep = vctrl the replica's up current equals its down current at the pump's
*     actual output voltage, which makes the legs' up and down currents match over the control range.
*     Trim OTAs: NMOS-input tail W=1.25 L=1 from vbn (half a unit, as before), pair W=2 L=0.5, PMOS mirror W=4 L=0.5;
*     PMOS-input tail W=10 L=0.5 from vbpt (a few uA, only below vctrl ~0.7 V), pair W=4 L=0.5, NMOS mirror
*     W=1 L=1.  Compensation: the loop has two poles of similar size, vrep (~75 kohm, ~30 fF) and vbp
*     (1/gm of the diode, ~4 pF of gates), and a loop gain of ~25: without compensation it rang at
*     ~100 MHz (56 % overshoot).  Cm = 1.8 pF (MIM 30 x 30 um) from vrep to vbp splits them (Miller on the
*     replica's gain of ~90): cp_trim.sp's vbp step response then overshoots 3.8 % (tracking) / 0 %
*     (acquisition) and is within 4.4 / 1.0 % of its final value 20 ns after the step at tt (0.5 and 1.0 pF left 20 / 10 % overshoot, 3.2 pF settled slower).
*   - Dummy buffer: holds the dummy node at vctrl so the source nodes do not move when the current is
*     steered (no charge sharing).  Two stages: the NMOS- and PMOS-input 5T OTAs (20 uA tails; pairs
*     W=1/2 um L=0.5, small so that their linear range covers the ~100 mV steps the acquisition pulses
*     leave on dum) sum their output currents on bo; bo drives a PMOS common source (W=8 L=0.5 m=10,
*     100 uA) against an NMOS sink (5 units, 100 uA); Cc = 0.4 pF (MIM 14 x 14 um) with Rz = 1 res_high_po
*     unit (~1 kohm, near 1/gm of the output) from bo to dum; Cdum = 4 pF (4 MIM units of
*     22.5 x 22.5 um: the area of one 45 x 45 um plate, within the project's 30 um bound on a plate).
*     Reason: the
*     first cut's one-stage buffers had ~6 kohm of output resistance against the bank's 1.6 mA, so dum
*     moved 1.2 mV per ps of phase offset in acquisition; the two-stage buffer's DC output resistance is
*     ~10-50 ohm, and the PMOS output sources the full 1.6 mA when up is held on.  It sinks only its
*     100 uA standing current beyond the transients that Cdum absorbs (class A).  Still short of the
*     aim: pfd_cp_dummy.sp at tt gives a cycle-average dum - vctrl within 2.8 mV (tracking) and 10.5 mV
*     (acquisition) over +-100 ps of phase offset (aim 2 mV): with the filter's 1.1 pF C2 each
*     acquisition pulse steps vctrl by ~1.5 mV per ps, and the buffer's first stage compresses on those
*     steps (see the note on the dummy buffer).
*   - Bias: MNd (unit, diode) takes the 20 uA; vbn feeds every NMOS source. A second PMOS diode unit
*     (vbpt, fed 20 uA) biases the PMOS-input OTA tails, kept apart from the trimmed vbp.
* Supply (en = 1 or 0, ibias on): 1.6 mA of sources + 0.1 mA of replica + ~0.1 mA of bias diodes and trim
*   + ~0.14 mA of dummy buffer: 3.59 / 3.40 / 3.85 mW at tt / slow / fast (cp_power.sp, schematic).
* Compliance (cp_dc.sp on the extraction, |up - dn| <= 1 %, both gears alike): 0.31-1.47 V at tt,
*   0.38-1.37 V at slow, 0.25-1.54 V at fast; over 0.35-1.35 V at slow the mismatch is -0.74..+1.63 %, and
*   over 0.40-1.30 V (cp_window.sp, the block's row) at most 0.67 % (at 0.40 V, slow).  With the former
*   W=5 NMOS unit the extraction gave 0.29-1.37 V at slow (-0.77..+0.20 % over 0.35-1.35 V).
*   Past the window the up current falls as vctrl rises (slow: 97.8 uA at 1.40 V, 87.7 uA at 1.50 V), so
*   a control line pushed beyond it is pulled back (no run-away).
.subckt dilaro_cp vdd vss ibias en acq up upb dn dnb vctrl

* ---- enables: e = en (buffered), eb; e1 = en.acq, e1b (buffered, they feed 15 slices) ----
XIen1_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIen1_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIeb_p eb e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIeb_n eb e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIe_p e en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIe_n e en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_p1 e1n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_p2 e1n acq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_n1 e1n en na_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa_n2 na_m acq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIe1_p e1 e1n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIe1_n e1 e1n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIe1b_p e1b e1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIe1b_n e1b e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- NMOS bias: diode on ibias = vbn (kept alive whatever en is) ----
XMNd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ---- PMOS gate line vbp: diode unit fed by an NMOS unit, trimmed; vbpt: PMOS tail bias of the OTAs ----
XMNf1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNf2 vbpt ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPt vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- replica cell: an exact copy of the base leg, both switches always on ----
XRp ps_r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5
XRps vrep vss ps_r vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRns vrep vdd ns_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRn ns_r ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=5

* ---- trim amplifier: vbp += gm (vrep - vctrl) into the vbp diode; Miller capacitor Cm (1.8 pF) vrep-vbp ----
XCm vrep vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XTnt tn_t ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XTn1 tn_d vrep tn_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn2 vbp vctrl tn_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn3 tn_d tn_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTn4 vbp tn_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTpt tp_t vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTp1 tp_d vrep tp_t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTp2 vbp vctrl tp_t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTp3 tp_d tp_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp4 vbp tp_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- dummy buffer: stage 1 = NMOS- and PMOS-input 5T OTAs summed on bo (diode-side gate = dum, the
*      non-inverting input; output-side gate = vctrl); stage 2 = PMOS common source on dum (100 uA) with an
*      NMOS sink (5 units); Miller Cc (0.4 pF) + Rz (1 unit, ~1 kohm) bo-dum; Cdum (4 pF) on dum ----
XBnt bn_t ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBn1 bn_d dum bn_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBn2 bo vctrl bn_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBn3 bn_d bn_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBn4 bo bn_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBpt bp_t vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBp1 bp_d dum bp_t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp2 bo vctrl bp_t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp3 bp_d bp_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp4 bo bp_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBo dum bo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10
XBs dum ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=5
XRz bo bz vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XCc bz dum sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
XCdum dum vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=4

* ---- base leg (100 uA) ----
XP0 ps0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5
XP0o vctrl gpo0 ps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0d dum gpd0 ps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0o vctrl gno0 ns0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0d dum gnd0 ns0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0 ns0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=5
* ---- acquisition bank (15 x 100 uA) ----
XP1 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=75
XP1o vctrl gpo1 ps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XP1d dum gpd1 ps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XN1o vctrl gno1 ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XN1d dum gnd1 ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XN1 ns1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=75

* ---- stage A: one inverter per PFD pin (the PFD's only load), driving the 16 slices' stage B ----
XAu_p ua up vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XAu_n ua up vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XAub_p uba upb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XAub_n uba upb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XAd_p da dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XAd_n da dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XAdb_p dba dnb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XAdb_n dba dnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- slice 0 = base leg (x1): stage-B inverters and switch-gate drivers, e = en ----
* Three times a bank slice's widths (stage B 4.5/2.25 um; the gates' devices x3; gno0's series pull-up as
* two parallel stacks of 6 um, the drawn strips' limit): the drawn base slice sits at the drivers' end and
* its lines reach the base leg in the array's middle, so the extraction gives its stage-B outputs ~10 fF
* and its switch gates 21-28 fF of wiring (the schematic's estimates were 1 and 2 fF). With the unit
* slice's sizes the gates never reached the rail within a 240 ps reset pulse: the dummy switches stayed
* on beside the output switches, the dn switch never closed, and PFD + pump + filter gave 0.03 fC/ps
* where 0.11 is right (docs/notes/layout-cp-driver-load.md). Stage A went from 6/3 to 12/6 um for the
* same reason (ua/uba/da/dba run the drivers' length: ~50 fF each).
XBu0_p u0 ua vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XBu0_n u0 ua vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XBub0_p ub0 uba vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XBub0_n ub0 uba vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XBd0_p d0 da vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XBd0_n d0 da vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XBdb0_p db0 dba vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XBdb0_n db0 dba vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XGo0_p1 gpo0 u0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGo0_p2 gpo0 e vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGo0_n1 gpo0 u0 go0_m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGo0_n2 go0_m e vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGd0_p1 gd0_m eb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGd0_p2 gpd0 ub0 gd0_m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGd0_n1 gpd0 ub0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGd0_n2 gpd0 eb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHn0_p1a hn0_ma eb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHn0_p2a gno0 db0 hn0_ma vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHn0_p1b hn0_mb eb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHn0_p2b gno0 db0 hn0_mb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHn0_n1 gno0 db0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHn0_n2 gno0 eb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHd0_p1 gnd0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHd0_p2 gnd0 e vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHd0_n1 gnd0 d0 hd0_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHd0_n2 hd0_m e vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- slice 1 = bank (x15 through m = 15): the same, e = e1, eb = e1b; gno's pull-downs W=0.42 L=0.23 ----
* Stage B 2.25/1.125 um a slice (1.5 times the unit): with the drawn lines (u1 .. db1 ~50 fF each) the
* unit's stage B was late at slow, where PFD + pump + filter gave the acquisition gear 0.91 fC/ps and a
* zero-charge offset of +28 ps against the tracking gear's +3.6 (extracted, model/slow's block run);
* x1.5 and x2 in a copy of the extraction gave +1.4 and -2.5 ps with 1.75 and 1.80 fC/ps at slow, x2
* moved fast's gap to 7 ps; doubling the gates as well made it worse (the stage-B load doubles).
XBu1_p u1 ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=15
XBu1_n u1 ua vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 m=15
XBub1_p ub1 uba vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=15
XBub1_n ub1 uba vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 m=15
XBd1_p d1 da vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=15
XBd1_n d1 da vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 m=15
XBdb1_p db1 dba vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=15
XBdb1_n db1 dba vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 m=15
XGo1_p1 gpo1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XGo1_p2 gpo1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XGo1_n1 gpo1 u1 go1_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XGo1_n2 go1_m e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XGd1_p1 gd1_m e1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XGd1_p2 gpd1 ub1 gd1_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XGd1_n1 gpd1 ub1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XGd1_n2 gpd1 e1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XHn1_p1 hn1_m e1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XHn1_p2 gno1 db1 hn1_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XHn1_n1 gno1 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XHn1_n2 gno1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XHd1_p1 gnd1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XHd1_p2 gnd1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
XHd1_n1 gnd1 d1 hd1_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
XHd1_n2 hd1_m e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15

.ends dilaro_cp
