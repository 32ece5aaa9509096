cp_trim: replica trim loop step response, both gears
* Bench: ideal 20 uA into ibias (stands for the bias block's ib_cp); the output is held by an ideal 0.9 V
* source through a 0 V ammeter (stands for the loop filter); up and dn held on together (ideal static
* levels), so the net output current is i_up - i_dn; acq held per gear; en = 1 (operating point settled).
* Probe (a bench stand-in, not part of the pump): an ideal current source steps 0 -> 1 uA (1 ns ramp) at
* 50 ns into the replica's middle node vrep, the trim loop's own disturbance: the loop answers by moving
* vbp until the replica again balances at vrep = vctrl (a settled change of about 1 uA / gm of the replica's
* PMOS sources), so vbp's step response shows the loop's damping.
* Figures per gear (g0 tracking, g1 acquisition):
*   g<k>_vbp_step_mv      : settled change of the trimmed PMOS gate line vbp (mV), at 540 ns
*   g<k>_vbp_overshoot_pct: largest excursion of vbp beyond its settled value, % of that change
*   g<k>_vbp_ring_pct     : largest |vbp - settled| from 20 ns after the step to 540 ns, % of the change
*   g<k>_t1pct_ns         : time from the step until |vbp - settled| stays below 1 % of the change (ns)
*   g<k>_mis_pct_before, g<k>_mis_pct_after : net output current (i_up - i_dn) before the step and settled
*                           after it, % of the gear's current (100 uA / 1.6 mA)
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vc vc 0 0.9
Iinj 0 x1.vrep pwl(0 0 50n 0 51n 1u)
Vm vc vctrl 0
X1 vdd 0 ibias en acq up upb dn dnb vctrl dilaro_cp
.control
set gears = ( 0 1 )
foreach g $gears
  if $g = 0
    alter vacq dc = 0
    let inom = 100e-6
  else
    alter vacq dc = $&vsup
    let inom = 1.6e-3
  end
  tran 100p 600n
  meas tran v0 find v(x1.vbp) at=49n
  meas tran v1 find v(x1.vbp) at=540n
  meas tran i0 find i(vm) at=49n
  meas tran i1 find i(vm) at=540n
  meas tran vmx max v(x1.vbp) from=50n to=540n
  meas tran vmn min v(x1.vbp) from=50n to=540n
  meas tran rmx max v(x1.vbp) from=71n to=540n
  meas tran rmn min v(x1.vbp) from=71n to=540n
  let dv = v1 - v0
  let ov = 0
  if dv > 0
    let ov = 100*(vmx - v1)/dv
  else
    let ov = 100*(v1 - vmn)/abs(dv)
  end
  let rg = 100*abs(rmx - v1)/abs(dv)
  if abs(rmn - v1) > abs(rmx - v1)
    let rg = 100*abs(rmn - v1)/abs(dv)
  end
* settling to 1 %: the last time in 50..540 ns that |vbp - settled| exceeds 1 % of the change
  let lim = 0.01*abs(dv)
  let dev = abs(v(x1.vbp) - v1)
  let tv = time
  let np = length(tv)
  let ts = 50e-9
  let i = 0
  while i < np
    if tv[i] > 540e-9
      break
    end
    if tv[i] >= 50e-9
      if dev[i] > lim
        let ts = tv[i]
      end
    end
    let i = i + 1
  end
  let tsn = (ts - 50e-9)*1e9
  let dvm = dv*1e3
  let m0 = -100*i0/inom
  let m1 = -100*i1/inom
  echo "g{$g}_vbp_step_mv = $&dvm"
  echo "g{$g}_vbp_overshoot_pct = $&ov"
  echo "g{$g}_vbp_ring_pct = $&rg"
  echo "g{$g}_t1pct_ns = $&tsn"
  echo "g{$g}_mis_pct_before = $&m0"
  echo "g{$g}_mis_pct_after = $&m1"
  wrdata cp_trim_g{$g}.txt v(x1.vbp) v(x1.vrep) i(vm)
  destroy all
end
.endc
.end
