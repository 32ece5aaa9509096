* net_drawn.sp: a drawn block as signoff's extraction writes it (tests/test_netcheck.py): the kit's
* devices with the extractor's parameter order, the fixed-width resistor form, and the extracted wiring
* Cw<n> between any two of the block's nets. dilaro_cp is in dilaro.netcheck.DRAWN.
.subckt dilaro_cp vdd vss ibias en acq up upb dn dnb vctrl
X0 vdd vbp ps1 vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X1 ps1 up vctrl vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 vctrl dn ns1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 ns1 ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 bo bz vss sky130_fd_pr__res_high_po_1p41 l=3.06
X5 bz vctrl sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 acq en 3.13593e-15
Cw1 vctrl vss 9.4e-14
Cw2 vdd vss 9.5015e-13
.ends dilaro_cp
