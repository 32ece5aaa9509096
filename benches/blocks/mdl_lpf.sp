mdl_lpf: the model's filter figures: admittances at the filter's ports (AC), both gears
* What it measures (AC, small signal about vctrl = vc3 = 0.9 V, preset = 0; dilaro.blocks reads the MDL_Y lines
* and solves for the elements, see dilaro.blocks.filter_elements):
*   port vctrl, vc3 held at AC ground: Y11 = jw C2 + 1/R3 + 1/(R + 1/(jw C1)), with acq = 0 (R) and
*     acq = 1 (the acquisition resistance), at 1 kHz and 5 MHz;
*   port vc3, vctrl held at AC ground: Y33 = 1/R3 + jw C3, at 1 MHz.
* Only the filter's ports are touched, so the deck holds whatever dilaro_lpf holds inside.
* Bench stand-ins (not part of the IP): ideal supply, ideal acq, preset and vpreset levels, ideal sources on
* vctrl and vc3 (the pump and the varactors).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vc vctrl 0 dc 0.9 ac 1
Vc3 vc3 0 dc 0.9 ac 0
X1 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.control
foreach g 0 1
  alter vacq dc = $g*$&vsup
  alter vc ac = 1
  alter vc3 ac = 0
  foreach f 1e3 5e6
    ac lin 1 $f $f
    let yr = real(-i(vc))
    let yi = imag(-i(vc))
    echo "MDL_Y port=vctrl acq=$g f=$f yr=$&yr yi=$&yi"
    destroy
  end
end
alter vacq dc = 0
alter vc ac = 0
alter vc3 ac = 1
ac lin 1 1e6 1e6
let yr = real(-i(vc3))
let yi = imag(-i(vc3))
echo "MDL_Y port=vc3 acq=0 f=1e6 yr=$&yr yi=$&yi"
.endc
.end
