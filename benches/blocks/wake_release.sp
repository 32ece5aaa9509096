* wake_release: the divider's release after a warm wake, one N and one tank phase: the first fb edge
* against the next reference edge (a block run of the model bench: dilaro.blocks.measure_wake, key
* wake_error_s; the tank's phase and swing come from benches/blocks/standby_start.sp)
* Parameters: fin (N fref), sel (sel26: 0 for N = 25, 1 for N = 26), ph (the tank's phase, degrees, set
* by dilaro.blocks.release_phase_deg so that the tank's last rising zero crossing before the releasing
* edge leads it as in the start run), amp (each side's peak, half the start run's differential swing).
* Circuit, as the top wires it and as benches/blocks/div_release.sp runs it (its header gives the
* chain): dilaro_divsync samples div_rst on the reference's rising edge and drives drst and prst; the
* chain dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters, dilaro_div2 on fb, the PFD's fb input as
* 10 fF. div_rst is high from the start (the standby's hold: the counters held, the prescaler free but for
* prst's pulse) and falls 0.5 ns after the reference falling edge at 17.015 ns (the logic's edge W+3 of
* the wake); the releasing edge is the reference rising edge after it, at 20.215 ns (through vdd/2), eight
* reference periods before standby_start.sp's (the same phase of every tank cycle: N fref x 8 periods is a
* whole number of cycles). The hold before it is two reference periods and a half (six and a half
* before: 60.5 ns of run where 34.9 now, 35 s of CPU where 20.5): the chain's state at the release is set
* by prst's pulse and the tank more than by the hold's length: fb1 - next_ref at tt +153.00 / -141.20 ps
* (N = 25 / 26) with six periods, +153.01 / -140.41 ps with two (runs build/runs/rel2-tt, on CI's decks
* of commit cfb79dc). div_release.sp's hold = 1 copy (N = 25, tt, run build/runs/divrel3-hold1-tt)
* released within 1 ps of the logic's 12.8 ns pulse.
* Printed:
*   rel_ref_ns     the releasing reference edge (vdd/2)
*   drst_fall_ns   drst falling through vdd/2 (the retimer's release)
*   next_ref_ns    the next reference rising edge (vdd/2)
*   fb1_ns, fb2_ns the first two fb rising edges (vdd/2) after the releasing edge
*   (dilaro.blocks.parse_release: wake_error_s = fb1 - next_ref, with fb2 - fb1 within a quarter input
*   period of N / fin: N counted)
* Bench stand-ins (not part of the IP): the tank as an ideal differential sine at fin (the held voltage's
* frequency error is taken out of the phase, dilaro.blocks.release_phase_deg), 0.9 V common mode, the
* bias as an ideal 50 uA into ibias, sel26 an ideal level, the reference an ideal 156.25 MHz clock
* (30 ps edges), div_rst an ideal level with 100 ps edges; the routes on drst and prst as 12 fF each, the
* PFD's fb input as 10 fF (div_release.sp's).
.include header.spice
.include cells.spice
.param fin=3.90625e9 amp=0.5 sel=0 ph=0
.param tref=1n tper=6.4n
.csparam vh = {vdd/2}
Vdd vdd 0 {vdd}
Vb vddb 0 {vdd}
Ib vddb ibias 50u
Vinp inp 0 sin(0.9 {amp} {fin} 0 0 {ph})
Vinn inn 0 sin(0.9 {amp} {fin} 0 0 {ph+180})
Vsel sel26 0 {sel*vdd}
Vref ref 0 pulse(0 {vdd} {tref} 30p 30p 3.17n {tper})
* div_rst: high from the start, down 0.5 ns after the reference falling edge at tref + 30 ps + 3.17 ns + 2
* periods (100 ps edges centred there)
.param tf0={tref+0.03n+3.17n+0.015n+2*tper+0.5n-0.05n}
Vdr div_rst 0 pwl(0 {vdd} {tf0} {vdd} {tf0+0.1n} 0)
Xs vdd 0 ref div_rst drst prst dilaro_divsync
Xp vdd 0 ibias inp inn mc outp outn prst dilaro_presc45
Xc vdd 0 vdd outp outn clk dilaro_cml2cmos
Xn vdd 0 clk sel26 mc fb drst dilaro_counters
Xd vdd 0 fb fbcnt div_rst dilaro_div2
Cdr drst 0 12f
Cpr prst 0 12f
Cpfd fb 0 10f
* maximum step 3.5 ps (div_release.sp's: at 4 ps ngspice stopped at a reference edge with a 5e-24 s step);
* the end: the second fb edge after the release (at most 2 periods and half a tank period on) and 1 ns
.options method=trap
.tran 2p 34.9n 0 3.5p
.control
run
let tfdr = 1n + 0.03n + 3.17n + 0.015n + 2 * 6.4n + 0.5n
meas tran trel when v(ref)=$&vh rise=1 td=$&tfdr
meas tran tdrf when v(drst)=$&vh fall=1 td=$&tfdr
meas tran tnext when v(ref)=$&vh rise=2 td=$&tfdr
meas tran tfb1 when v(fb)=$&vh rise=1 td=$&trel
meas tran tfb2 when v(fb)=$&vh rise=2 td=$&trel
let x = trel * 1e9
echo "rel_ref_ns = $&x"
let x = tdrf * 1e9
echo "drst_fall_ns = $&x"
let x = tnext * 1e9
echo "next_ref_ns = $&x"
let x = tfb1 * 1e9
echo "fb1_ns = $&x"
let x = tfb2 * 1e9
echo "fb2_ns = $&x"
let x = (tfb1 - tnext) * 1e12
echo "fb1_vs_next_ref_ps = $&x"
.endc
.end
