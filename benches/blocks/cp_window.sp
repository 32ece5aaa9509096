cp_window: the pump alone, tracking gear: up and down currents against the output voltage (bench cp)
* What it measures (DC): the output current with up held on (up sourcing into the output) and with dn
* held on (dn sinking), tracking gear (acq = 0), the output held at 0.40 .. 1.30 V in 10 mV steps;
* written to cp_window.txt as v, up (A), dn (A); benches/cp.py reads it (dilaro.measure.pump_mismatch).
* Bench stand-ins (not part of the IP): the ideal supply; an ideal 20 uA into ibias (the bias block's
* mirror output); ideal up/upb/dn/dnb, acq and en levels (the PFD's and the logic's outputs held
* static); an ideal source on the output (the loop filter) through a 0 V ammeter.
* Signs: i(vm) is the current from the output source into the pump: up = -i(vm), dn = +i(vm).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc vc 0 0.9
Vm vc vctrl 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
.control
dc vc 0.4 1.3 0.01
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
dc vc 0.4 1.3 0.01
let vv = dc2.v(vc)
let iup = -dc1.vm#branch
let idn = dc2.vm#branch
set wr_singlescale
set wr_vecnames
wrdata cp_window.txt vv iup idn
echo "cp_window: written"
.endc
.end
