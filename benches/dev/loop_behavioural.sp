* Dilaro development deck: the loop closed on behavioural stand-ins (development only, never signed off)
* Every block here is an ideal stand-in, so that the loop's dynamics, the gear change and the loop bench's
* measurements can be tried before the transistors exist: a phase-integrating VCO (Kv about the gain the
* first-cut oscillator is designed for), a divider taken as the VCO phase over N, an XSPICE tri-state PFD
* with a 120 ps reset delay, an ideal pump (Icp, 16 Icp in acquisition), and the loop filter of
* dilaro.loopcalc for that gain (ideal R and C, the zero resistor switched by an ideal switch).
* Outputs the same nets the transistor loop bench reads: ref, fb (at the PFD inputs) and vc3.
.param vdd=1.8
.param kv=150e6 f0=3.98e6*1000 n=25 fref=156.25e6
.param icp=100e-6 rz=14.52e3 c1=32.25p c2=2.016p r3=4.84e3 c3=0.378p
.param tph=0.3n tacq=0.6u
Vdd vdd 0 {vdd}
* reference with a phase error: its first edge late by tph
Vref ref 0 pulse(0 {vdd} {tph} 20p 20p {0.5/fref-20p} {1/fref})
* VCO: phase in radians on a 1 F capacitor, started 1 % above the target frequency
Bphi 0 phi i={2*3.14159265*(f0 + kv*(v(vc3)-0.9))}
Cphi phi 0 1
.ic v(phi)=0 v(vctrl)=0.9 v(vc3)=0.9 v(vz)=0.9
* divider: fb rises when phase/N passes a whole turn
Bfb fb 0 v={vdd/2*(1+tanh(20*sin(v(phi)/{n})))}
* PFD (XSPICE stand-in)
Aadc [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
Aone one_src pfdone
.model pfdone d_pullup
Aup one_src dref null drst dup nup dff1
Adn one_src dfb null drst ddn ndn dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Aand [dup ddn] drst0 and1
.model and1 d_and(rise_delay=120p fall_delay=10p)
Abuf drst0 drst buf1
.model buf1 d_buffer(rise_delay=1p fall_delay=1p)
Adac [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
* acquisition gear until tacq
Vacq acq 0 pwl(0 1.8 {tacq} 1.8 {tacq+1n} 0)
* pump: Icp each way, 16 Icp in acquisition
Bcp 0 vctrl i={icp*(1+15*(v(acq)>0.9))*(v(up)-v(dn))/1.8}
* filter: C1 + R (R/4 in acquisition), C2, R3-C3
C1 vz 0 {c1}
Rz1 vctrl vq {rz/4}
Rz2 vq vz {3*rz/4}
Sacq vq vz acq 0 sw1
.model sw1 sw(vt=0.9 vh=0.05 ron=1 roff=1e12)
C2 vctrl 0 {c2}
R3 vctrl vc3 {r3}
C3 vc3 0 {c3}
.tran 20p 2u 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_waves.txt v(ref) v(fb) v(vc3) v(vctrl) v(acq)
.endc
.end
