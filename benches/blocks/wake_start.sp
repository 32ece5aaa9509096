* wake_start: the oscillator's start from its hold, released by the reference through the fine delay and
* the retimer, with the tank's thermal noise as a seeded transient current (benches/wake_start.py runs it:
* seeds, codes and mismatch samples at each corner; `make wake-start`)
* Parameters: c5..c0 (the fine delay's code, 0 or 1 each), sig (the noise current's standard deviation
* per TS sample, A: from wake_start_noise.sp's density, sigma = in / sqrt(2 TS)), v0 (the control voltage),
* bit3..bit0 (the band).
* Circuit: the fine delay dilaro_fdel from the reference to refw, the start hold dilaro_vcohold on the
* tank, clocked by refw (its en is the logic's en_core, which the oscillator's en is too), the oscillator
* dilaro_vco with its coil and the tuning bench's loads (20 fF a side for the prescaler's input, the CML
* buffer with its bench bias 50 uA and 50 fF per output, the top's 10 fF of wiring a side). The line and
* the hold are not yet in the top (docs/notes/vco-hold-capacitance.md): this deck includes their files. The control line is a bench source at v0 (the loop's filter left out: this deck asks where the
* tank's phase starts, not how the filter moves).
* Noise: Inz, a current across the tank, Gaussian, a new value every TS = 5 ps (trrandom type 2), seeded
* by .option seed in the header that the sweep writes (ngspice's trnoise can't be seeded). Its density
* stands for the tank's own devices' (the pairs' channel noise, the coil's and the varactors' loss, the
* clamp's while it holds) as wake_start_noise.sp's .noise gives them referred to a current across the
* tank. A bench stand-in, not part of the IP.
* Timing (ns): reference rising edges at 1 + 6.4 k through vdd/2 15 ps later; en rises at 4.7 (0.5 ns
* after the falling reference edge at 4.2, as the logic's en_core does); the hold samples en at refw's
* edges k = 1 and 2, so hold falls after refw's edge k = 2 (13.8 ns plus the line's delay); end 24.
* Printed (ps, from the reference's rising edge k = 2 through vdd/2):
*   refw_ps    refw's rising edge (the fine delay at this code)
*   hold_ps    hold's fall through vdd/2 inside dilaro_vcohold (the line, the hold's flip-flops, its driver)
*   start_ps   the 20th rising zero crossing of v(ta) - v(tb) after hold's fall: the tank's phase, five
*              nanoseconds on, against the reference
*   first_ps   the first rising zero crossing of v(ta) - v(tb) after hold's fall, less hold's fall: the
*              start's own phase (the difference starts at the coil's few mV and first falls)
*   period_ps  the tank's period over the 20th to 30th crossings (grown, at this control voltage)
*   lead_ps    the 20th crossing less 20 periods less hold's fall: the start's phase referred back to the
*              release with the tank's own grown period, so that a sample whose frequency differs (the
*              kit's mismatch, with the control voltage fixed here and not by a loop) is compared at its
*              start and not by its frequency
*   swing_v    the tank's differential peak over 23-24 ns (the start has grown to full swing)
*   nbias_v    the tail mirror's gate at hold's fall and at the end: nbias_rel_v, nbias_end_v
* Bench stand-ins (not part of the IP): the ideal supplies, reference, en, code and band levels,
* the control voltage, the buffer's bias current, the 20 fF prescaler-input estimates, the noise current.
.include header.spice
.include cells.spice
* the two blocks this bench judges, not yet in the top (so not among signoff's cells)
.include $ROOT/circuits/dilaro_fdel.sp
.include $ROOT/circuits/dilaro_vcohold.sp
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 sig=0 v0=0.9 bit3=1 bit2=0 bit1=0 bit0=1
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
Ven en 0 pwl(0 0 4.65n 0 4.75n {vdd})
Vc5 c5 0 {c5*vdd}
Vc4 c4 0 {c4*vdd}
Vc3 c3 0 {c3*vdd}
Vc2 c2 0 {c2*vdd}
Vc1 c1 0 {c1*vdd}
Vc0 c0 0 {c0*vdd}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Vct vctrl 0 {v0}
Xf vdd 0 ref c5 c4 c3 c2 c1 c0 refw dilaro_fdel
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xh vdd 0 en refw ta tb dilaro_vcohold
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
Inz ta tb dc 0 trrandom(2 5p 0 {sig} 0)
.nodeset v(ta)=1.1 v(tb)=1.1 v(vctrl)={v0}
.csparam vdd={vdd}
.options method=trap bypass=0
.tran 4p 24n 0 4p
.control
run
let vh = vdd[0] / 2
meas tran tref when v(ref)=$&vh rise=3
meas tran trefw when v(refw)=$&vh rise=3
meas tran thold when v(xh.hold)=$&vh fall=1
let vd = v(ta) - v(tb)
meas tran tz1 when vd=0 rise=1 td=$&thold
meas tran tz when vd=0 rise=20 td=$&thold
meas tran tz30 when vd=0 rise=30 td=$&thold
meas tran swing max vd from=23n to=24n
meas tran nbr find v(xv.nbias) at=$&thold
meas tran nbe avg v(xv.nbias) from=23n to=24n
let x = (trefw - tref) * 1e12
echo "refw_ps = $&x"
let x = (thold - tref) * 1e12
echo "hold_ps = $&x"
let x = (tz - tref) * 1e12
echo "start_ps = $&x"
let x = (tz1 - thold) * 1e12
echo "first_ps = $&x"
echo "swing_v = $&swing"
let x = (tz30 - tz) / 10 * 1e12
echo "period_ps = $&x"
let x = (tz - 20 * (tz30 - tz) / 10 - thold) * 1e12
echo "lead_ps = $&x"
echo "nbias_rel_v = $&nbr"
echo "nbias_end_v = $&nbe"
.endc
.end
