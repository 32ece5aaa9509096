* dilaro_lpf: third-order passive loop filter with a switched zero resistor and a preset switch.
*
* Ports: vdd vss acq preset vpreset vctrl vc3
*   vdd    : only for the acq and preset drivers.
*   acq    : 1 = acquisition gear: a transmission gate shorts 9 of the 12 units of R and the always-on
*            gate, leaving R/4 (ratio exactly 4, see "acq switch" below).
*   preset : 1 = vctrl AND the C1 node are tied to vpreset (band search holds the control voltage).
*            Tying the C1 node as well lets the 54 pF charge in ~10 ns through the switch instead of
*            through R (9.1 kohm x 54 pF = 490 ns), and leaves no voltage across R when preset drops.
*   vctrl  : pump output (C2 node).   vc3 : drives the oscillator's varactors (C3 node).
*
* Network: vctrl -R- c1t -C1- vss;  C2 vctrl-vss;  R3 vctrl-vc3;  C3 vc3-vss.
*   R = 12 RU in series (vctrl, n1 .. n12), then the always-on TG (n12 - c1t).
* Values: redesigned from the measured values of the three corners (the model bench's block runs: the
* PFD + pump's charge gain near zero 113-121 uA / 1.67-1.69 mA, the oscillator's gain at the lock points
* 197-234 MHz/V once the band search keeps the lock point below vpreset, the varactors' 0.58-0.86 pF on
* vc3, R as netlisted: 8.7 / 10.6 / 12.9 kohm for the same units at fast / tt / slow), with dilaro.model's
* sampled analysis at N = 25 and 26 (docs/notes/loop-filter-redesign.md):
*   R = 9.1 kohm (R/4 = 2.28 kohm), C1 = 54 pF, C2 = 1.1 pF, R3 = 0.70 kohm, C3 = 0.1 pF + the varactors.
*   The resistor's own corner spread (+22 / -18 %) is the larger part of the bandwidth's spread over the
*   corners; R is set so that the spread lies centred in the specification's window.
*   The first cut (11.8 kohm, 40 pF, 2.5 pF, 3.9 kohm, 0.5 pF, designed at 185 MHz/V with C3 taken
*   without the varactors' load) gave 2.6-2.97 dB of peaking in the acquisition gear at slow and fast:
*   its C2 pole and the R3-C3 pole (33 MHz with the varactors) sat too near the 9-10 MHz acquisition
*   bandwidth. A larger C1/C2 ratio (47 against 16) moves the C2 pole up, and R3-C3 now only isolates
*   vctrl from the varactors' charge at 2 f0 (a pole near 200 MHz); the sampled loop then gives
*   1.65-2.38 MHz of tracking bandwidth and under 1.9 dB of peaking in both gears over the corners
*   (model, before these values were netlisted; the model bench's figures on this netlist are in the
*   README). The larger C1 slows acquisition's last settling (R/4 C1 = 155 ns): the gear timer's dwell
*   (GEAR_TIME 64) allows for it.
*   C1 then came down from 68 to 54 pF (x 0.79; docs/notes/loop-c1-settling.md): the loop's slow mode,
*   the zero R C1 of either gear, leaves a tail of a few ps after the acquisition, the gears' change and
*   the step, and the resistor and the MIM both grow at slow, so R C1 spreads 1.9:1 over the corners;
*   at slow the tail decided how soon the loop is settled (R C1 0.86 us with 68 pF). With 54 pF the
*   filter's block runs (lpf_rc.sp, by-hand runs build/runs/c1b-lpf_rc-C) give R C1 = 0.357 / 0.493 /
*   0.680 us and R/4 C1 = 89 / 123 / 170 ns at fast / tt / slow; the model keeps the peaking at most
*   1.97 dB (acquisition gear, fast; row 2.5 dB) and the tracking bandwidth at 1.89-2.13 MHz; 48 pF
*   would leave only 0.3 dB of the peaking row at fast. 14 units of 1 pF less MIM area.
* Every element is built from a unit so that a rescale is a change of series count or of m:
*   unit resistor RU : res_high_po w=1.41 l=1.85 (0.70 kohm at tt incl. head; w=1.41 rather than 0.35
*                      for matching and 1/f noise).  R = 12 RU + the always-on TG: 9.1 kohm at tt
*                      (c1t at 0.9 V; the TG adds 0.2-1.2 kohm, most near mid-supply); R3 = 1 RU.
*   unit capacitors  : CU1 = cap_mim_m3_1 22.2 x 22.2 um (1.0 pF), CU2 = 6.9 x 6.9 um (0.1 pF).
*                      C1 = 54 CU1 = 54 pF, C2 = 10 CU2 = 1.0 pF, C3 = 1 CU2 = 0.1 pF (lpf_rc.sp at tt,
*                      run build/runs/c1b-lpf_rc-tt: R 9.11 kohm, R/4 2.28 kohm, C1 54.1 pF, C2 1.12 pF
*                      with the switch junctions and wiring on vctrl, R3 0.70 kohm, C3 0.10 pF).
*   MIM orientation : c1 (the bottom plate, metal3, which carries the plate's substrate parasitic) on
*                      vss, c0 (the top plate) on the signal node, for every capacitor.
*   TG unit u       : nfet_01v8_lvt 2.5/0.15 + pfet_01v8 5/0.15 (low-Vt NMOS: at mid-supply a standard-Vt
*                      gate has too little drive; see the note on the acquisition switch).
*   acq switch      : 8 u in parallel across n3 .. c1t (~150 ohm at 0.9 V, tt).  The ratio: R_track =
*                      12 RU + a with the always-on gate a = 2 u in series with the 9 shorted units;
*                      R_acq = 3 RU + b with b = 8 u, so a = 4 b and R_track / R_acq = 4 whatever the
*                      switch's on-resistance (both gates sit at the same DC voltage, the C1 node's, and
*                      have the same gate drive).  lpf_rc.sp: ratio 4.00 at tt, slow and fast (the first
*                      cut's single switch gave 3.66-3.90, its ~150 ohm added to 3 RU).
*                      The switch sits at the C1 end of R, so its terminals are at the slow C1 voltage.
*   gear-switch charge: NMOS and PMOS switch together from complementary lines ga/gb (equal loads: each
*                      line drives 20 um of NMOS and 40 um of PMOS gate) so their overlap kicks cancel,
*                      and dummy TG units of the same unit device (8 u, drain = source = the node, gates
*                      swapped) take back the channel charge: the total the gear change leaves in the
*                      filter is ~0 by construction (same devices, same gate drive, swapped states).  The
*                      split 5 u on the C1 node / 3 u on n3 (rather than 4/4) follows the charge split
*                      of the main switch, which puts more on the C1 side (40 pF there against n3's
*                      ~2.2 kohm to vctrl and C1): 4/4 left a +0.8 fC / -0.8 fC pair on vctrl / C1
*                      at tt.  lpf_gear.sp: q on vctrl / C1 below 0.5 fC at every corner (with C1 at
*                      54 pF: +0.013 / -0.012 fC at tt, +0.29 / -0.29 at slow, +0.42 / -0.42 at fast,
*                      by-hand runs build/runs/c1b-lpf_gear-C); the
*                      dummies must be whole units (a single 12 um device in place of 5 x 2.5 um fell in
*                      another model bin and left 0.9 fC of total).  A rescale of R keeps the 8 u / 2 u
*                      pair; the 5/3 split may then need a new look (it depends on the impedance at n3).
*   preset switches : vctrl TG 4/0.15 + 8/0.15 (3 pF behind it); C1-node TG 20/0.15 + 40/0.15 (40 pF).
.subckt dilaro_lpf vdd vss acq preset vpreset vctrl vc3

* ---- acq drivers: p1 = INV(acq); gb = INV(INV(p1)) (acqb polarity), ga = INV(TG(p1)) (acq polarity);
*      a weak cross-coupled pair (Gx) between ga and gb pulls their crossings together ----
XIa_p p1 acq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa_n p1 acq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGb1_p q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGb1_n q1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGb2_p gb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGb2_n gb q1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGaT_n q2 vdd p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGaT_p q2 vss p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGa2_p ga q2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGa2_n ga q2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGx1_p ga gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGx1_n ga gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGx2_p gb ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGx2_n gb ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIp_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- R: 12 unit resistors, vctrl -> n1 ... n11 -> n12, then the always-on TG unit -> c1t ----
XR1 vctrl n1 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
* always-on TG: 2 TG units (gates at the rails) in series with the 9 units that acq shorts
XSo_n n12 vdd c1t vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
XSo_p n12 vss c1t vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
* acq switch: 8 TG units in parallel across n3 .. c1t (shorts R4..R12 and the always-on TG)
XSa_n n3 ga c1t vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=8
XSa_p n3 gb c1t vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
* dummies: 8 TG units' worth (as many as the acq switch), drain and source on the node, gates swapped:
* 5 units on the C1 node, 3 on n3
XDn_n3 n3 gb n3 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
XDp_n3 n3 ga n3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3
XDn_c1 c1t gb c1t vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=5
XDp_c1 c1t ga c1t vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5

* ---- C1 = 54 x 1 pF unit, C2 = 10 x 0.1 pF unit (bottom plate c1 on vss) ----
XC1 c1t vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=54
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=10

* ---- R3 = 1 unit resistor, C3 = 1 x 0.1 pF unit (the varactors' ~0.7 pF is the pole's capacitance) ----
XR3a vctrl vc3 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XC3 vc3 vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=1

* ---- preset switches ----
XSp1_n vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp1_p vctrl presetb vpreset vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp2_n c1t preset vpreset vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSp2_p c1t presetb vpreset vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- wire-load estimates (until the block is drawn) ----
Cw_vctrl vctrl vss 5f
Cw_c1t c1t vss 10f
Cw_vc3 vc3 vss 3f
Cw_n3 n3 vss 2f
Cw_n12 n12 vss 1f
Cw_ga ga vss 5f
Cw_gb gb vss 5f
.ends dilaro_lpf
