cp_range: the pump's up and down currents against the control voltage, both gears, rail to rail
* What it measures (DC; benches/bandtemp.py reads the CP_RANGE lines and takes the pump's matched range,
* dilaro.bandhold.matched_range): the pump's output current with up held on (up sourcing into vctrl) and
* with dn held on (dn sinking), tracking (acq = 0) and acquisition (acq = 1), at vctrl from 0.05 V to
* 0.05 V under the supply in 50 mV steps (the sweep's last point is the last step at or under vdd - 0.05 V;
* the range's edges are interpolated between steps: near the rails a step moves the currents by a few %).
* Blocks: dilaro_bias feeds the pump's ibias from ib_cp through a 0 V ammeter, as in the top.
* Bench stand-ins (not part of the IP): the ideal supply; ideal up/upb/dn/dnb, acq and en levels (the PFD's
* and the logic's outputs held static); an ideal source on vctrl (the loop filter) through a 0 V ammeter;
* diode-connected nfets W=12 L=1 on ib_cml and ib_buf (the prescaler's and buffer's bias diodes).
* Signs: i(vm) is the current from the vctrl source into the pump; the up current printed is -i(vm), the
* dn current +i(vm).
* The temperature and the supply are the header's (benches/bandtemp.py writes one header for each).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb vdd 0 en en ib_cp ib_cml ib_buf vpreset dilaro_bias
Vib ib_cp ibias 0
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vacq acq 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc vc 0 0.9
Vm vc vctrl 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
.control
let vtop = floor((vsup - 0.05 - 0.05) / 0.05 + 1e-6) * 0.05 + 0.05
foreach g 0 1
  alter vacq dc = $g*$&vsup
  if $g = 0
    set gname = track
  else
    set gname = acq
  end
* mode 0: up held on; 1: dn held on
  foreach m 0 1
    if $m = 0
      set mname = up
      alter vup dc = $&vsup
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $&vsup
    else
      set mname = dn
      alter vup dc = 0
      alter vupb dc = $&vsup
      alter vdn dc = $&vsup
      alter vdnb dc = 0
    end
    dc vc 0.05 $&vtop 0.05
    let vv = v(vc)
    if $m = 1
      let ii = i(vm)
    else
      let ii = -i(vm)
    end
    let k = 0
    while k < length(vv)
      let a = vv[k]
      let b = ii[k]
      echo "CP_RANGE gear=$gname mode=$mname v=$&a i=$&b"
      let k = k + 1
    end
    destroy
  end
end
.endc
.end
