* extracted_fingers.spice: a small extraction in Magic's form (tests/test_extracted.py): three fingers of
* one NMOS (the middle one turned round, its ad/as and pd/ps exchanged with its nets), two PMOS fingers
* on other nets, one NMOS of another width on the same nets, a MIM cell and the wiring capacitors.
.subckt blk vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 y vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a y 1.2e-16
Cw1 y vss 3.4e-15
.ends blk
