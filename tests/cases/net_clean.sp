* net_clean.sp: a small netlist that obeys dilaro.netcheck's rule (tests/test_netcheck.py changes one
* line of it per refusal): two inverters, an oscillator with a parametrised band bit and its coil, a
* top, and the logic's boundary with kit standard cells and bridges.
.subckt dilaro_inv vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58
+ pd=4.58 ps=4.58
Cw_y y vss 2f
.ends dilaro_inv

.subckt dilaro_vco vdd vss vc ta tb
Xna ta tb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
Xnb tb ta vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
Xpa ta tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
Xpb tb ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
Xva ta vc vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=200
Xvb tb vc vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=200
Xcf ta tb sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
Xk2 vss ta tb dilaro_vco_bit n=4
Xk0 vss ta tb dilaro_vco_bit
Cw_ta ta vss 5f
.ends dilaro_vco

.subckt dilaro_vco_bit vss ta tb n=1
.param wunit=5.1
Xca ta xa sky130_fd_pr__cap_mim_m3_1 w={wunit} l={wunit} m={n}
Xsw xa vss tb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={6*n}
Xra xa tb vss sky130_fd_pr__res_high_po w=0.35 l=30
.ends dilaro_vco_bit

.subckt dilaro_coil a b ct vss
La  a  na  0.46875n
Ra  na ct  1.885
Rb  ct nb  1.885
Lb  nb b   0.46875n
Kab La Lb 0.6
Coxa a   sa  30f
Rsa  sa  vss 50
.ends dilaro_coil

.subckt dilaro_top vdd vss ref outp vc
X1 vdd vss ref m dilaro_inv
X2 vdd vss m outp dilaro_inv
Xvco vdd vss vc ta tb dilaro_vco
Xcoil ta tb ct vss dilaro_coil
XR1 m q vss sky130_fd_pr__res_high_po w=1.41 l=3.06
XC1 q vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=40
Cw_ta ta vss 10f
.ends dilaro_top

.subckt dilaro_loopctl vdd vss clk q
xin clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_1
aadc [clk_b] [d_clk] tb_adc
alogic [d_clk] [d_q] tb_logic
adac [d_q] [q_a] tb_dac
xout q_a vss vss vdd vdd q sky130_fd_sc_hd__buf_2
.model tb_adc adc_bridge in_low=0.9 in_high=0.9
.model tb_logic d_cosim simulation="ivlng" sim_args=[{dilaro_logic_vvp}]
.model tb_dac dac_bridge out_low=0 out_high=1.8
.ends dilaro_loopctl
