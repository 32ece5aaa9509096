* standby_start: the oscillator's own start and stop with the filter floating, on the warm wake's timing
* (a block run of the model bench: dilaro.blocks.measure_wake, keys wake_dv_*_v, entry_dv_v, and the
* tank's phase at the divider's release, which benches/blocks/wake_release.sp turns into wake_error_s)
* Parameters: v0 (the held voltage), bit3..bit0 (the band).
* Circuit: the oscillator dilaro_vco with its coil and the tuning bench's loads (benches/blocks/vco_tune.sp:
* 20 fF a side for the prescaler's input, the CML buffer dilaro_cmlbuf with its bench bias 50 uA and 50 fF
* per output), the top's 10 fF of wiring on ta, tb, vctrl and vc3, and its varactors on the loop filter
* dilaro_lpf's vc3 as in the top (circuits/dilaro_pll.sp). The filter floats, as in the warm standby and
* the wake's first cycles: preset = 0, acq = 0 (tracking gear), the pump left out (en_cp = 0 throughout
* the wake until the loop: its switches open; its leak over the 10 us standby is standby_hold.sp's). The
* operating point is the standby's: the tank parked (en = 0), the filter's three nodes at v0 (.ic: the
* lock voltage of the band at this corner, which the model bench gives).
* Timing (ns), the warm wake's of benches/blocks/standby_wake.sp (the analog top with the logic's pins
* scripted, which this deck and wake_release.sp replace in the model bench), on the same reference grid
* (rising edges at 1 + 6.4 k ns, through vdd/2 15 ps later):
*   30.3   en rises (the logic's edge W: en_core)
*   71.415 the releasing reference edge (k = 11): the retimer releases the divider here (drst falls about
*          0.26 ns later); no divider is simulated here, the deck reads the tank's phase at this edge
*   145.5  en falls (edge W+9): the standby's entry, the tank running
*   300    end
* Printed:
*   wake_dv_c1_mv, wake_dv_vctrl_mv, wake_dv_vc3_mv   each filter node at the release (mean over the
*                         2 ns before the releasing edge) less its held value (mean over 20-29 ns): what
*                         the oscillator's start left on the filter by then
*   entry_dv_c1_mv, entry_dv_vctrl_mv, entry_dv_vc3_mv   each node at 290-300 ns less at 135-145 ns: what
*                         the standby's entry (the tank stopping and parking) moves; the nodes have not
*                         shared their charge yet by 300 ns (R C1 is 0.62 us), so the held voltage's step
*                         is their charge-weighted mean (dilaro.blocks.parse_start)
*   wake_swing_v          the tank's differential peak over 60-68 ns (the release's input to the divider)
*   wake_f_ghz            the tank's frequency over 24 cycles from 45 ns
*   start_lead_ps         how long before the releasing edge the tank's last rising zero crossing of
*                         v(ta) - v(tb) came: with wake_f_ghz, the tank's phase there
*                         (dilaro.blocks.release_phase_deg)
*   release_edge_ns       the releasing reference edge's time in this deck (71.415)
* Bench stand-ins (not part of the IP): the ideal supplies, the ideal en, preset, acq, vpreset and band
* levels (vpreset at v0: the open preset switch with no voltage across it, its leak standby_hold.sp's),
* the buffer's ideal bias current, the 20 fF prescaler-input estimates.
.include header.spice
.include cells.spice
.param v0=0.9 bit3=1 bit2=0 bit1=0 bit0=1
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 30.25n 0 30.35n {vdd} 145.45n {vdd} 145.55n 0)
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 {v0}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Xv vdd 0 en vc3 b3 b2 b1 b0 ta tb dilaro_vco
Xl ta tb ct 0 dilaro_coil
Cpa ta 0 20f
Cpb tb 0 20f
Cwa ta 0 10f
Cwb tb 0 10f
Vddb vddb 0 {vdd}
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
Xlpf vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
Cwv vctrl 0 10f
Cw3 vc3 0 10f
.ic v(vctrl)={v0} v(vc3)={v0} v(xlpf.c1t)={v0}
.options method=trap bypass=0
.tran 8p 300n 0 8p
.control
run
let trel = 71.415e-9
let t0 = trel - 2n
meas tran c1h avg v(xlpf.c1t) from=20n to=29n
meas tran vch avg v(vctrl) from=20n to=29n
meas tran v3h avg v(vc3) from=20n to=29n
meas tran c1w avg v(xlpf.c1t) from=$&t0 to=$&trel
meas tran vcw avg v(vctrl) from=$&t0 to=$&trel
meas tran v3w avg v(vc3) from=$&t0 to=$&trel
meas tran c1a avg v(xlpf.c1t) from=135n to=145n
meas tran c1b avg v(xlpf.c1t) from=290n to=300n
meas tran vca avg v(vctrl) from=135n to=145n
meas tran vcb avg v(vctrl) from=290n to=300n
meas tran v3a avg v(vc3) from=135n to=145n
meas tran v3b avg v(vc3) from=290n to=300n
let vd = v(ta) - v(tb)
meas tran swmax max vd from=60n to=68n
meas tran tz1 when vd=0 rise=1 td=45n
meas tran tz25 when vd=0 rise=25 td=45n
* the last rising crossing before the releasing edge: the first one after a period before it
let tq = trel - 1 / (24 / (tz25 - tz1))
meas tran tzr when vd=0 rise=1 td=$&tq
let x = (c1w - c1h) * 1e3
echo "wake_dv_c1_mv = $&x"
let x = (vcw - vch) * 1e3
echo "wake_dv_vctrl_mv = $&x"
let x = (v3w - v3h) * 1e3
echo "wake_dv_vc3_mv = $&x"
let x = (c1b - c1a) * 1e3
echo "entry_dv_c1_mv = $&x"
let x = (vcb - vca) * 1e3
echo "entry_dv_vctrl_mv = $&x"
let x = (v3b - v3a) * 1e3
echo "entry_dv_vc3_mv = $&x"
echo "wake_swing_v = $&swmax"
let x = 24 / (tz25 - tz1) / 1e9
echo "wake_f_ghz = $&x"
let x = (trel - tzr) * 1e12
echo "start_lead_ps = $&x"
let x = trel * 1e9
echo "release_edge_ns = $&x"
.endc
.end
