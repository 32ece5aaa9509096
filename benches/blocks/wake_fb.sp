* wake_fb: the first fb edge after a wake, from the oscillator's start hold through the divider's release, at
* one fine delay code, one N and one band (benches/wake_start.py's fb runs: the code's move of the first fb
* edge with the divider in, and the residual before any calibration at each corner and N)
* Parameters: c5..c0 (the fine delay's code), sig (the tank's noise current, as in wake_start.sp), v0 (the
* control voltage), bit3..bit0 (the band), sel (sel26: 0 for N = 25, 1 for N = 26).
* Circuit: wake_start.sp's (the fine delay dilaro_fdel from the reference to refw, the start hold
* dilaro_vcohold on refw, the oscillator dilaro_vco with its coil, the CML buffer and 10 fF of wiring a
* side) with the divider's retimer dilaro_divsync on refw too (so that the line moves the tank's start and
* the divider's release together) and the divider as the top wires it in place of the 20 fF estimates: dilaro_presc45 on the tank
* (its bias an ideal 50 uA, as in wake_release.sp), dilaro_cml2cmos, dilaro_counters, dilaro_div2 on fb,
* the PFD's fb input as 10 fF, the routes on drst and prst as 12 fF each.
* Timing (ns), the logic's warm wake (dilaro_seq's WAKE, WAKE_WAIT 4): reference rising edges at 1 + 6.4 k
* through vdd/2 15 ps later; en (en_core) rises at 4.7 (0.5 ns after the falling reference edge at 4.2);
* the hold falls after refw's edge k = 2 (the tank's start); div_rst falls at 43.1 (0.5 ns after the falling
* edge at 42.6, three clk_logic edges after en_core), so the divider is released after refw's edge k = 7
* (45.8 ns plus the line's delay); end 60.
* The control voltage is a bench source: the frequency at v0 is the band's, not exactly N fref, so the
* sweep corrects the first fb edge for it (dilaro: wake_start.fb_error): the count from the tank's start to
* that edge is fixed, so its time moves by (t_fb1 - t_start) (f - N fref) / f.
* Printed (ps from the reference's rising edge k = 7 through vdd/2, the releasing edge):
*   refw_ps    refw's rising edge (the fine delay at this code)
*   hold_ps    hold's fall (the tank's start), negative: 5 reference periods before
*   fb1_ps     the first fb rising edge (vdd/2) after the releasing edge
*   f_ghz      the tank's frequency over 150 cycles from its 20th crossing after the start
* Bench stand-ins (not part of the IP): the ideal supplies, reference, en, div_rst, code, band and sel26
* levels, the control voltage, the buffer's and the prescaler's ideal bias currents, the noise current.
.include header.spice
.include cells.spice
* the two blocks this bench judges, not yet in the top (so not among signoff's cells)
.include $ROOT/circuits/dilaro_fdel.sp
.include $ROOT/circuits/dilaro_vcohold.sp
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 sig=0 v0=0.9 bit3=1 bit2=0 bit1=0 bit0=1 sel=0
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
Ven en 0 pwl(0 0 4.65n 0 4.75n {vdd})
Vdr div_rst 0 pwl(0 {vdd} 43.05n {vdd} 43.15n 0)
Vsel sel26 0 {sel*vdd}
Vbp vddp 0 {vdd}
Ibp vddp ibias 50u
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
Xs vdd 0 refw div_rst drst prst dilaro_divsync
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Xh vdd 0 en refw ta tb dilaro_vcohold
Xl ta tb ct 0 dilaro_coil
Xp vdd 0 ibias ta tb mc outp2 outn2 prst dilaro_presc45
Xc vdd 0 en outp2 outn2 clk dilaro_cml2cmos
Xn vdd 0 clk sel26 mc fb drst dilaro_counters
Xd vdd 0 fb fbcnt div_rst dilaro_div2
Cdr drst 0 12f
Cpr prst 0 12f
Cpfd fb 0 10f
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
.tran 3.5p 60n 0 3.5p
.control
run
let vh = vdd[0] / 2
meas tran trel when v(ref)=$&vh rise=8
meas tran trefw when v(refw)=$&vh rise=8
meas tran thold when v(xh.hold)=$&vh fall=1
let vd = v(ta) - v(tb)
meas tran tz20 when vd=0 rise=20 td=$&thold
meas tran tz170 when vd=0 rise=170 td=$&thold
meas tran tfb1 when v(fb)=$&vh rise=1 td=$&trel
let x = (trefw - trel) * 1e12
echo "refw_ps = $&x"
let x = (thold - trel) * 1e12
echo "hold_ps = $&x"
let x = (tfb1 - trel) * 1e12
echo "fb1_ps = $&x"
let x = 150 / (tz170 - tz20) / 1e9
echo "f_ghz = $&x"
.endc
.end
