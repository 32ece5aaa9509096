* dilaro_coil alone: differential inductance and Q at 4 GHz (AC, 1 A differential drive; ct floats, 1 Gohm to ground for DC)
.include header.spice
.include cells.spice
* bench: a differential 1 A AC current into a, out of b; ct floats as in the oscillator
Xl a b ct 0 dilaro_coil
Ia b a dc 0 ac 1
Rdc ct 0 1e9
.ac lin 3 3.9e9 4.1e9
.control
run
let z = v(a)-v(b)
let w = 2*pi*frequency
let lq = imag(z)/real(z)
let lh = imag(z)/w
meas ac coil_q find lq at=4e9
meas ac coil_l_nh find lh at=4e9
let lnh = coil_l_nh*1e9
echo "coil_l_diff_nh = $&lnh"
.endc
.end
