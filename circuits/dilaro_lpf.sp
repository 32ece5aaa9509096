* dilaro_lpf: third-order passive loop filter with a switched zero resistor and a preset switch.
*
* Ports: vdd vss acq preset vpreset vctrl vc3
*   vdd    : only for the two inverters that make acqb and presetb.
*   acq    : 1 = acquisition gear: a transmission gate shorts 9 of the 12 units of R, leaving R/4.
*   preset : 1 = vctrl AND the C1 node are tied to vpreset (band search holds the control voltage).
*            Tying the C1 node as well lets the 40 pF charge in ~10 ns through the switch instead of
*            through R (11.8 kohm x 40 pF = 470 ns), and leaves no voltage across R when preset drops.
*   vctrl  : pump output (C2 node).   vc3 : drives the oscillator's varactors (C3 node).
*
* Network: vctrl -R- c1t -C1- vss;  C2 vctrl-vss;  R3 vctrl-vc3;  C3 vc3-vss.
* Values: from dilaro.loopcalc for the oscillator gain measured at tt (Kv about 200 MHz/V in the bands
* that hold the targets, 126..242 MHz/V over the corners), designed at Kv = 185 MHz/V, Icp = 100 uA,
* N = 25.5 for a 2 MHz tracking bandwidth: R = 11.77 kohm, C1 = 39.8 pF, C2 = 2.49 pF, R3 = 3.92 kohm,
* C3 = 0.47 pF. Every element is built from a unit so that a rescale is a change of series count or of m:
*   unit resistor RU : res_high_po w=1.41 l=3.06 (0.98 kohm at tt incl. head; w=1.41 rather than 0.35
*                      for matching and 1/f noise).  R = 12 RU in series = 11.8 kohm; R3 = 4 RU = 3.9 kohm.
*   unit capacitors  : CU1 = cap_mim_m3_1 22.2 x 22.2 um (1.0 pF), CU2 = 6.9 x 6.9 um (0.1 pF).
*                      C1 = 40 CU1 = 40 pF, C2 = 25 CU2 = 2.5 pF, C3 = 5 CU2 = 0.5 pF (CU2 measures
*                      ~0.095 pF; the switch junctions and wiring on vctrl add ~0.1 pF to C2).
*   MIM orientation : c1 (the bottom plate, metal3, which carries the plate's substrate parasitic) on
*                      vss, c0 (the top plate) on the signal node, for every capacitor.
*   acq switch      : TG nfet_01v8_lvt 20/0.15 + pfet 40/0.15 across the 9 units at the C1 end (~150 ohm
*                      on at 0.9 V, against R/4 = 2.9 kohm; the low-Vt NMOS because a standard-Vt
*                      10/20 um gate measured ~720 ohm at mid-supply; the DC bench reports R/4 as netlisted).  Its
*                      terminals sit at the slow C1 voltage, so its turn-off charge lands on 40 pF.
*                      NMOS and PMOS switch together from complementary gates so their channel charges
*                      (opposite signs) largely cancel.
*   preset switches : vctrl TG 4/0.15 + 8/0.15 (3 pF behind it); C1-node TG 20/0.15 + 40/0.15 (40 pF).
.subckt dilaro_lpf vdd vss acq preset vpreset vctrl vc3

* ---- control inverters ----
XIa_p acqb acq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa_n acqb acq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIp_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIp_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- R: 12 unit resistors, vctrl -> n1 ... n11 -> c1t ----
XR1 vctrl n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR12 n11 c1t vss sky130_fd_pr__res_high_po w=1.41 l=3.06
* acq = 1 shorts R4..R12 (9 of 12 units): R -> R/4
XSa_n n3 acq c1t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSa_p n3 acqb c1t vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- C1 = 40 x 1 pF unit, C2 = 25 x 0.1 pF unit (bottom plate c1 on vss) ----
XC1 c1t vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=40
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=25

* ---- R3 = 4 unit resistors, C3 = 5 x 0.1 pF unit ----
XR3a vctrl m1 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR3b m1 m2 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR3c m2 m3 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XR3d m3 vc3 vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XC3 vc3 vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=5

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
.ends dilaro_lpf
