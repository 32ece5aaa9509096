* dilaro_vco disabled: supply current at the DC operating point with en = 0 (band 15, vctrl 0.3 V;
* the coil on the tank; the bank bits at vdd so that every bit inverter and switch is in its on state)
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Ven en 0 0
Vc vctrl 0 0.3
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
.control
op
let ioff = -i(vdd)*1e9
let vta = v(ta)
echo "vco_idd_en0_op_na = $&ioff"
echo "vco_ta_en0_v = $&vta"
.endc
.end
