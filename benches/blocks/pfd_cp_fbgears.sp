pfd_cp_fbgears: PFD + pump + filter, both gears, with fb made by the divider's own counters
* What it measures: as pfd_cp_gears.sp (the zero-charge offset of each gear, fb - ref, from the charge
* into the filter over one reference cycle against the phase offset), but fb is the real dilaro_counters
* output, so the PFD sees the divider's own fb edge, and the reference has the loop bench's 30 ps edges.
* Offsets are the measured fb - ref at the PFD's pins (rising vdd/2 crossings in the measured cycle),
* not the set delays; the zero-charge offset per gear is the least-squares line's zero.
* Bench stand-ins (not part of the IP): the ideal supply; ibias an ideal 20 uA; en, acq, preset, sel26
* and vpreset ideal levels; ref an ideal 156.25 MHz clock (30 ps edges); the counters' clock an ideal
* CMOS clock at 6 x 156.25 MHz (60 ps edges), standing for the prescaler's CML-to-CMOS output (the
* counters' mc output is left unloaded; with sel26 = 0 the program counter divides the clock by 6
* whatever the prescaler does). fb carries its loads of the top: dilaro_div2 (fb_cnt) and Cw_fb 8 fF.
* Method: a first run with the counters' clock at delay 0 finds fb's place against ref; each following
* run moves the clock (so fb) by the offset asked, four offsets a gear around the expected zero (a
* move by a whole reference period, 6 clock periods, stands for a negative one).
* The filter starts at 0.9 V (.ic); the 8th reference cycle is measured (the counters settle in 2 clocks).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
.csparam vhalf = {vdd/2}
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Ven en 0 {vdd}
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
Vsel sel26 0 0
Vref ref 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
Vck ck 0 pulse(0 {vdd} 0 60p 60p 0.47333n 1.066667n)
Xcnt vdd 0 ck sel26 mc fb 0 dilaro_counters
Xdivf vdd 0 fb fbcnt 0 dilaro_div2
Cw_fb fb 0 8f
X1 vdd 0 ref fb up upb dn dnb dilaro_pfd
X2 vdd 0 ibias en acq up upb dn dnb vcp dilaro_cp
Vm vcp vctrl 0
X3 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(vcp)=0.9 v(x3.c1t)=0.9 v(vc3)=0.9
.options method=trap
.tran 2p 59n 0 8p
.control
let t0 = 1n + 7*6.4n - 1n
let t1 = t0 + 6.4n
let tref = 6.4n
* where fb falls against ref with the clock at delay 0: fb - ref of the 8th reference edge, wrapped
run
meas tran tr8 when v(ref)=$&vhalf rise=8
meas tran tfb when v(fb)=$&vhalf rise=1 td=$&t0
let place = tfb - tr8
let place = place - tref*floor(place/tref + 0.5)
let placeps = place*1e12
set plc = "$&placeps"
echo "fb - ref with the clock at 0: $plc ps"
destroy
set gears = ( 0 1 )
foreach g $gears
  if $g = 0
    alter vacq dc = 0
    set dts = ( -40 -25 -10 5 )
  else
    alter vacq dc = $&vsup
    set dts = ( -40 -25 -10 5 )
  end
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  foreach dt $dts
    let tck = ($dt - $plc)*1e-12
    let tck = tck - tref*floor(tck/tref)
    alter @vck[pulse] = [ 0 $&vsup $&tck 60p 60p 0.47333n 1.066667n ]
    run
    meas tran q integ i(vm) from=$&t0 to=$&t1
    meas tran tre when v(ref)=$&vhalf rise=8
    meas tran tfe when v(fb)=$&vhalf rise=1 td=$&t0
    let dtm = (tfe - tre)*1e12
    let dtm = dtm - 6400*floor(dtm/6400 + 0.5)
    let qf = q*1e15
    echo "gear $g: fb - ref $&dtm ps: q_fC = $&qf"
    let sx = sx + dtm
    let sy = sy + qf
    let sxx = sxx + dtm*dtm
    let sxy = sxy + dtm*qf
    let n = n + 1
    destroy
  end
  let b = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let a = (sy - b*sx)/n
  let z = -a/b
  echo "g{$g}_q_per_ps_fc = $&b"
  echo "g{$g}_zero_offset_ps = $&z"
end
.endc
.end
