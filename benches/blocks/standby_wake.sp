* standby_wake: the warm standby's wake and entry on the analog top, the logic's pins scripted
* (run by hand, dilaro.blocks.measure_wake_top: keys wake_error_s, wake_dv_*_v, entry_dv_v; the model
* bench takes them from two cheaper block runs instead, benches/blocks/standby_start.sp and
* wake_release.sp, dilaro.blocks.measure_wake)
* Parameters: v0 (the held voltage), bit3..bit0 (the band), sel (sel26: 0 for N = 25, 1 for N = 26).
* Circuit: the whole analog top (circuits/dilaro_pll.sp: bias, oscillator with its park, coil, divider,
* retimer, PFD, lock detector, pump, filter, output buffer) with the logic's pins driven by the bench as
* dilaro_seq drives them through a warm standby (state HOLD: en_bias = 1, en_core = en_cp = preset = acq =
* 0, div_rst = 1) and its wake (state WAKE, WAKE_WAIT = 4 clk_logic cycles, then LOOP in the tracking gear).
* The operating point is the standby's, the filter's three nodes at v0 (.ic: the lock voltage of the band
* at this corner, which the model bench gives), the tank parked.
* Timing (ns; clk_logic's rising edges are the reference's falling edges, every other one: about 4.2 +
* 12.8 k; each pin changes 0.5 ns after its edge, as the logic's flops and kit buffers give it):
*   30.3   en_core rises (edge W: the wake's first edge): bias en_run, oscillator, prescaler, buffer on
*   68.7   div_rst falls (edge W+3); the retimer releases the divider on the next reference rising edge
*          (71.4 ns)
*   145.5  en_core falls (edge W+9): the standby's entry, the tank running
* en_cp stays 0 throughout (the logic raises it at W+4, LOOP): with the loop closed, the PFD's pulses on
* whatever the first error is would move the filter in the windows that the entry's step is read from
* (a -434 ps start at fast, N = 26, read as +9 mV of entry, CI's run of commit daef65e); with the PFD idle
* at the entry, as in a locked loop, the pump's en acts only on the dummy side's gates, so leaving it at 0
* leaves out no charge onto the filter
*   300    end
* Which of the reference's falling edges clk_logic's rising edges are depends on the divider's start;
* the release is on a reference rising edge whatever it is.
* Printed:
*   wake_release_ns       the retimer's release (drst falling through vdd/2)
*   wake_error_ps         fb - ref at the first reference rising edge after the release, the nearest fb
*                         edge: the residual phase the loop starts from
*   wake_dv_c1_mv, wake_dv_vctrl_mv, wake_dv_vc3_mv   each filter node at the release (mean over the
*                         2 ns before it) less its held value (mean over 20-29 ns): what the oscillator's
*                         start left on the filter by then
*   entry_dv_c1_mv, entry_dv_vctrl_mv, entry_dv_vc3_mv   each node at 290-300 ns less at 135-145 ns: what
*                         the standby's entry (the tank stopping and parking) moves; the
*                         nodes have not shared their charge yet by 300 ns (R C1 is 0.62 us), so the
*                         held voltage's step is their charge-weighted mean (dilaro.blocks.parse_wake)
*   wake_swing_v          the tank's differential peak over 60-68 ns (at the release: full swing?)
*   wake_f_ghz            the tank's frequency over 24 cycles from 45 ns (the held voltage's: a held
*                         voltage off the lock point moves the first fb edge by the tank's cycles from its
*                         start to that edge times the period's error, which dilaro.blocks.parse_wake
*                         takes out)
* Bench stand-ins (not part of the IP): the ideal supply, the ideal 156.25 MHz reference (30 ps edges),
* the logic's pins as ideal levels with 100 ps edges, the output buffer's 50 fF loads.
.include header.spice
.include cells.spice
.include $ROOT/circuits/dilaro_pll.sp
.param v0=0.9 bit3=1 bit2=0 bit1=0 bit0=1 sel=0
.csparam v0c = {v0}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Vacq acq 0 0
Vpre preset 0 0
Vsel sel26 0 {sel*vdd}
Vbias en_bias 0 {vdd}
Vcore en_core 0 pwl(0 0 30.25n 0 30.35n {vdd} 145.45n {vdd} 145.55n 0)
Vcp en_cp 0 0
Vdr div_rst 0 pwl(0 {vdd} 68.65n {vdd} 68.75n 0)
Xpll vdd vss ref outp outn b3 b2 b1 b0 acq preset sel26 en_core en_cp en_bias clk_logic fb_cnt div_rst pd_ok ref_lost dilaro_pll
Cloadp outp 0 50f
Cloadn outn 0 50f
.ic v(xpll.vctrl)={v0} v(xpll.vc3)={v0} v(xpll.xlpf.c1t)={v0}
.options method=trap bypass=0
.tran 8p 300n 0 8p
.control
run
let vh = 0.9
meas tran trel when v(xpll.drst)=vh fall=1
meas tran c1h avg v(xpll.xlpf.c1t) from=20n to=29n
meas tran vch avg v(xpll.vctrl) from=20n to=29n
meas tran v3h avg v(xpll.vc3) from=20n to=29n
let t0 = trel - 2n
meas tran c1w avg v(xpll.xlpf.c1t) from=$&t0 to=$&trel
meas tran vcw avg v(xpll.vctrl) from=$&t0 to=$&trel
meas tran v3w avg v(xpll.vc3) from=$&t0 to=$&trel
meas tran c1a avg v(xpll.xlpf.c1t) from=135n to=145n
meas tran c1b avg v(xpll.xlpf.c1t) from=290n to=300n
meas tran vca avg v(xpll.vctrl) from=135n to=145n
meas tran vcb avg v(xpll.vctrl) from=290n to=300n
meas tran v3a avg v(xpll.vc3) from=135n to=145n
meas tran v3b avg v(xpll.vc3) from=290n to=300n
let vd = v(xpll.ta) - v(xpll.tb)
meas tran swmax max vd from=60n to=68n
meas tran tz1 when vd=0 rise=1 td=45n
meas tran tz25 when vd=0 rise=25 td=45n
let x = trel * 1e9
echo "wake_release_ns = $&x"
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
set wr_singlescale
set wr_vecnames
wrdata wake_edges.txt v(ref) v(xpll.fb) v(xpll.drst)
.endc
.end
