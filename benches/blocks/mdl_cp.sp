mdl_cp: the model's pump figures: output current against vctrl (up on, dn on, both gears), leakage, vpreset
* What it measures (DC, dilaro.blocks reads the MDL_CP lines):
*   the pump's output current with up held on (up sourcing into vctrl) and with dn held on (dn sinking),
*   tracking (acq = 0) and acquisition (acq = 1), at vctrl 0.3 .. 1.5 V in 0.05 V steps;
*   the net output current with up = dn = 0 (leakage, positive into vctrl) in both gears, same steps;
*   the bias block's vpreset and the current it sources into the pump's ibias (ib_cp).
* Blocks: dilaro_bias feeds the pump's ibias from ib_cp through a 0 V ammeter, as in the top.
* Bench stand-ins (not part of the IP): the ideal supply; ideal up/upb/dn/dnb, acq and en levels (the PFD's
* and the logic's outputs held static); an ideal source on vctrl (the loop filter) through a 0 V ammeter;
* diode-connected nfets W=12 L=1 on ib_cml and ib_buf (the prescaler's and buffer's bias diodes).
* Signs: i(vm) is the current from the vctrl source into the pump; the up current printed is -i(vm), the
* dn current +i(vm), the leakage -i(vm) (positive: the pump puts charge on vctrl).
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
* the bias point at vctrl = 0.9 V, pump idle, tracking gear
op
let ibcp = i(vib)
let vpre = v(vpreset)
echo "MDL_BIAS ib_cp=$&ibcp vpreset=$&vpre"
foreach g 0 1
  alter vacq dc = $g*$&vsup
  if $g = 0
    set gname = track
  else
    set gname = acq
  end
* mode 0: up held on; 1: dn held on; 2: up = dn = 0 (leakage)
  foreach m 0 1 2
    if $m = 0
      set mname = up
      alter vup dc = $&vsup
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $&vsup
    end
    if $m = 1
      set mname = dn
      alter vup dc = 0
      alter vupb dc = $&vsup
      alter vdn dc = $&vsup
      alter vdnb dc = 0
    end
    if $m = 2
      set mname = leak
      alter vup dc = 0
      alter vupb dc = $&vsup
      alter vdn dc = 0
      alter vdnb dc = $&vsup
    end
    dc vc 0.3 1.5 0.05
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
      echo "MDL_CP gear=$gname mode=$mname v=$&a i=$&b"
      let k = k + 1
    end
    destroy
  end
end
.endc
.end
