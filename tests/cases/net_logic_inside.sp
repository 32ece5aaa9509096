* net_logic_inside.sp: a hole that the second review found (its repair R3; tests/test_netcheck.py):
* a subcircuit named like the logic's boundary (dilaro_loopctl), instantiated inside a block between
* a phase detector's output and a pump's input. Taken as the logic, it passed: its adc_bridge, d_cosim
* and dac_bridge are an ideal path (any delay, any function) with kit cells at both ends. The logic
* stands on the top's pins at deck level only, so the check refuses the instance Xideal.
.subckt dilaro_inv vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_y y vss 2f
.ends dilaro_inv

.subckt dilaro_top vdd vss ref out
Xpfd vdd vss ref up dilaro_inv
Xideal vdd vss up up_late dilaro_loopctl
Xcp vdd vss up_late out dilaro_inv
.ends dilaro_top

.subckt dilaro_loopctl vdd vss clk q
xin clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_1
aadc [clk_b] [d_clk] tb_adc
alogic [d_clk] [d_q] tb_logic
adac [d_q] [q_a] tb_dac
xout q_a vss vss vdd vdd q sky130_fd_sc_hd__buf_2
.model tb_adc adc_bridge in_low=0.9 in_high=0.9
.model tb_logic d_cosim simulation="ivlng" sim_args=["ideal_delay.vvp"]
.model tb_dac dac_bridge out_low=0 out_high=1.8
.ends dilaro_loopctl
