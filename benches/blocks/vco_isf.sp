* dilaro_vco impulse sensitivity bench: phase step per small charge kick at phases covering one cycle
* (transient, trap, schematic). dilaro/isf.py fills in every .param of the block marked FILLED and the
* .tran line; as written it runs band 9 at vctrl 0.9 V (tt, f about 3.913 GHz).
*
* Six copies of the oscillator with the tuning bench's loads (benches/blocks/vco_tune.sp: the coil
* dilaro_coil, the prescaler input estimate 20 fF a side, the CML buffer dilaro_cmlbuf with its bench bias
* 50 uA and 50 fF per output), started alike from the same .ic kick, so that all run on one time grid
* and stay identical until their first charge kick:
*   copy 1 (ta1/tb1) the reference, never kicked;
*   copies 2, 4, 5, 6 the four kick trains 0..3, each kicked with charge q = ik1 * (kw + kr) into its ta
*   (to ground), train d's kicks dtr = tosc / (4 nkick) x d later than train 0's, so that the four trains'
*   kicks interleave in phase (train d's kick j at phase (d + 4 j) / (4 nkick) of a cycle, before the
*   frequency's own drift: dilaro/isf.py measures each kick's phase on copy 1 anyway); copies 4, 5, 6 sit
*   between the @trains markers, which dilaro/isf.py removes for the settling run (nkick = 0);
*   copy 3 (ta3/tb3) kicked with 2q at train 0's instants (the linearity check: twice the step); its
*   lines sit between the @copy3 markers, which dilaro/isf.py removes (with lin = 0) where the linearity
*   is not checked.
* Why one deck of six copies and not four decks of two (the former split): the trains share copy 1 and
* the time grid, so the run holds 6 copies where four decks held 9 (copy 1 in each, copy 3 in one), and
* a kicked copy against copy 1 on one grid is the same comparison in either.
* The kicks are bench current pulses (Ik2, Ik4, Ik5, Ik6, Ik3): a measuring stimulus outside the IP. A pulse rises in kr,
* stays kw, falls in kr (charge ik*(kw+kr), centroid tk + kr + kw/2). Kick j starts at tk0 + j*kper with
* kper = kspace + tosc/nkick (filled in): one kick every kspace (a whole number of periods, long enough for the
* amplitude to recover) plus 1/nkick of a cycle, so that nkick kicks step once through one whole cycle.
* The kick is small against q_max = C_tank * V_swing (dilaro/isf.py prints the ratio; 0.5 % and 1 % as
* filled in by default).
* Vctrl and vdd are ideal sources shared by the copies (an ideal source has no impedance: no coupling);
* each copy's buffer has its own supply source, as in the tuning bench.
*
* Printed lines (tagged, key=value):
*   ISF_OSC  f_hz, vta_min, vta_max, vtb_min, vtb_max (copy 1 over the settled cycles before tk0)
*   ISF_BIAS k, t, va, vb, vtl: copy 1's tank nodes (and tail node) at nbias points of one cycle,
*            starting at the rising zero crossing of v(ta1)-v(tb1) after tbias; theta_k = 2 pi k / nbias
*   ISF_KICK c (the train, 0..3), j, tk (the kick's start), t0 (copy 1's rising crossing before it),
*            lead = tk - t0
*   ISF_WIN  c, j, tw, t1 and d2r1 d2f1 d2r2 d2f2 d3r1 ... d3f2 (d2..: the train's copy; d3..: copy 3, in
*            train 0's windows only): in the window from tw = tk0 + c*dtr + j*kper - 2.25
*            periods (before kick j; window nkick starts ttail after the last kick, so that its amplitude
*            has recovered) copy 1's first rising zero
*            crossing of v(ta)-v(tb) (t1), its next falling, rising and falling ones, and each one's
*            time in the train's copy (d2..) and copy 3 (d3..) less copy 1's (the nearest crossing of the same
*            sense, searched from a quarter period before copy 1's). Printed as differences, so that
*            the 6 digits of echo resolve the fs; window j+1 less window j is kick j's time shift.
*            Without copy 3 (lin = 0) the d3.. fields are left out.
* With nkick = 0 the deck only settles and prints ISF_OSC and ISF_BIAS (the first run of dilaro/isf.py).
.include header.spice
.include cells.spice
* ---- FILLED by dilaro/isf.py (and the let lines at the top of .control) ----
.param bit3=1 bit2=0 bit1=0 bit0=1 vc=0.9
.param tosc=255.5p tbias=7n nbias=16
.param nkick=8 tk0=8n kper=6.1639n kr=1p kw=2p ik1=2.1m dtr=7.98p
* ---- end FILLED ----
.param ik2={2*ik1}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 {vc}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
* copy 1: reference
Xv1 vdd 0 en vctrl b3 b2 b1 b0 ta1 tb1 dilaro_vco
Xl1 ta1 tb1 ct1 0 dilaro_coil
Cpa1 ta1 0 20f
Cpb1 tb1 0 20f
Vddb1 vddb1 0 {vdd}
Ibb1 vddb1 ibb1 dc 50u
Xbuf1 vddb1 0 ibb1 ta1 tb1 outp1 outn1 dilaro_cmlbuf
Clp1 outp1 0 50f
Cln1 outn1 0 50f
* copy 2: train 0, kicked with q
Xv2 vdd 0 en vctrl b3 b2 b1 b0 ta2 tb2 dilaro_vco
Xl2 ta2 tb2 ct2 0 dilaro_coil
Cpa2 ta2 0 20f
Cpb2 tb2 0 20f
Vddb2 vddb2 0 {vdd}
Ibb2 vddb2 ibb2 dc 50u
Xbuf2 vddb2 0 ibb2 ta2 tb2 outp2 outn2 dilaro_cmlbuf
Clp2 outp2 0 50f
Cln2 outn2 0 50f
* @copy3-begin: kicked with 2q
Xv3 vdd 0 en vctrl b3 b2 b1 b0 ta3 tb3 dilaro_vco
Xl3 ta3 tb3 ct3 0 dilaro_coil
Cpa3 ta3 0 20f
Cpb3 tb3 0 20f
Vddb3 vddb3 0 {vdd}
Ibb3 vddb3 ibb3 dc 50u
Xbuf3 vddb3 0 ibb3 ta3 tb3 outp3 outn3 dilaro_cmlbuf
Clp3 outp3 0 50f
Cln3 outn3 0 50f
Ik3 0 ta3 pulse(0 {ik2} {tk0} {kr} {kr} {kw} {kper})
.ic v(ta3)=1.2 v(tb3)=0.8
* @copy3-end
* @trains-begin: trains 1..3 (copies 4, 5, 6), each kicked with q, dtr apart
Xv4 vdd 0 en vctrl b3 b2 b1 b0 ta4 tb4 dilaro_vco
Xl4 ta4 tb4 ct4 0 dilaro_coil
Cpa4 ta4 0 20f
Cpb4 tb4 0 20f
Vddb4 vddb4 0 {vdd}
Ibb4 vddb4 ibb4 dc 50u
Xbuf4 vddb4 0 ibb4 ta4 tb4 outp4 outn4 dilaro_cmlbuf
Clp4 outp4 0 50f
Cln4 outn4 0 50f
Ik4 0 ta4 pulse(0 {ik1} {tk0+1*dtr} {kr} {kr} {kw} {kper})
.ic v(ta4)=1.2 v(tb4)=0.8
Xv5 vdd 0 en vctrl b3 b2 b1 b0 ta5 tb5 dilaro_vco
Xl5 ta5 tb5 ct5 0 dilaro_coil
Cpa5 ta5 0 20f
Cpb5 tb5 0 20f
Vddb5 vddb5 0 {vdd}
Ibb5 vddb5 ibb5 dc 50u
Xbuf5 vddb5 0 ibb5 ta5 tb5 outp5 outn5 dilaro_cmlbuf
Clp5 outp5 0 50f
Cln5 outn5 0 50f
Ik5 0 ta5 pulse(0 {ik1} {tk0+2*dtr} {kr} {kr} {kw} {kper})
.ic v(ta5)=1.2 v(tb5)=0.8
Xv6 vdd 0 en vctrl b3 b2 b1 b0 ta6 tb6 dilaro_vco
Xl6 ta6 tb6 ct6 0 dilaro_coil
Cpa6 ta6 0 20f
Cpb6 tb6 0 20f
Vddb6 vddb6 0 {vdd}
Ibb6 vddb6 ibb6 dc 50u
Xbuf6 vddb6 0 ibb6 ta6 tb6 outp6 outn6 dilaro_cmlbuf
Clp6 outp6 0 50f
Cln6 outn6 0 50f
Ik6 0 ta6 pulse(0 {ik1} {tk0+3*dtr} {kr} {kr} {kw} {kper})
.ic v(ta6)=1.2 v(tb6)=0.8
* @trains-end
* bench kick sources (measuring stimulus): current into ta2 (train 0; the other trains' and ta3's
* are above) from ground
Ik2 0 ta2 pulse(0 {ik1} {tk0} {kr} {kr} {kw} {kper})
.ic v(ta1)=1.2 v(tb1)=0.8 v(ta2)=1.2 v(tb2)=0.8
.options method=trap
* FILLED: .tran 1p tstop 0 tmax (tmax <= 1.25 ps: 200 steps a cycle at 4 GHz)
.tran 1p 75n 0 1.25p
.control
run
let vd1 = v(ta1)-v(tb1)
* FILLED: 1 with copy 3 (the linearity check), 0 without
let lin = 1
if lin
  let vd3 = v(ta3)-v(tb3)
end
* FILLED by dilaro/isf.py: the same figures as the .param lines, for the measurements
let tp = 255.5e-12
let nk = 8
let nb = 16
let tw0 = 8e-9
let kper = 6.1639e-9
let dtr = 7.98e-12
let tb0 = 7e-9
let ttail = 5.1e-9
* ---- oscillator: frequency over 8 periods and swing, copy 1, before the first kick ----
let tf0 = tw0 - 10*tp
meas tran fa when vd1=0 rise=1 td=$&tf0
meas tran fb when vd1=0 rise=9 td=$&tf0
let fhz = 8/(fb-fa)
meas tran vamin min v(ta1) from=$&fa to=$&fb
meas tran vamax max v(ta1) from=$&fa to=$&fb
meas tran vbmin min v(tb1) from=$&fa to=$&fb
meas tran vbmax max v(tb1) from=$&fa to=$&fb
echo "ISF_OSC f_hz=$&fhz vta_min=$&vamin vta_max=$&vamax vtb_min=$&vbmin vtb_max=$&vbmax"
* ---- bias points: nbias points of one cycle from a rising crossing of copy 1 ----
meas tran tz when vd1=0 rise=1 td=$&tb0
let k = 0
while k < nb
  let tq = tz + k*tp/nb
  meas tran va find v(ta1) at=$&tq
  meas tran vb find v(tb1) at=$&tq
  meas tran vt find v(xv1.tl) at=$&tq
  echo "ISF_BIAS k=$&k t=$&tq va=$&va vb=$&vb vtl=$&vt"
  let k = k + 1
end
* ---- kicks, train by train (FILLED: the trains' copies; 2 alone in the settling run): copy 1's
*      crossing before each kick, and the crossing windows of copy 1, the train's copy and copy 3 ----
let k = 0
foreach c 2 4 5 6
let vd2 = v(ta$c)-v(tb$c)
let tw0c = tw0 + k*dtr
let j = 0
while j < nk
  let tkj = tw0c + j*kper
  let tkb = tkj - tp
  meas tran t0 when vd1=0 rise=1 td=$&tkb
  let lead = tkj - t0
  echo "ISF_KICK c=$&k j=$&j tk=$&tkj t0=$&t0 lead=$&lead"
  let j = j + 1
end
let j = 0
while j <= nk
  let tws = tw0c + j*kper - 2.25*tp
  if j eq nk
    let tws = tw0c + (nk-1)*kper + ttail
  end
  meas tran c1r1 when vd1=0 rise=1 td=$&tws
  let tq = c1r1 + tp/4
  meas tran c1f1 when vd1=0 fall=1 td=$&tq
  let tq = c1f1 + tp/4
  meas tran c1r2 when vd1=0 rise=1 td=$&tq
  let tq = c1r2 + tp/4
  meas tran c1f2 when vd1=0 fall=1 td=$&tq
  let tq = c1r1 - tp/4
  meas tran c2r1 when vd2=0 rise=1 td=$&tq
  let tq = c1f1 - tp/4
  meas tran c2f1 when vd2=0 fall=1 td=$&tq
  let tq = c1r2 - tp/4
  meas tran c2r2 when vd2=0 rise=1 td=$&tq
  let tq = c1f2 - tp/4
  meas tran c2f2 when vd2=0 fall=1 td=$&tq
  let d2r1 = c2r1 - c1r1
  let d2f1 = c2f1 - c1f1
  let d2r2 = c2r2 - c1r2
  let d2f2 = c2f2 - c1f2
  let l3 = 0
  if lin
    if k eq 0
      let l3 = 1
    end
  end
  if l3
    let tq = c1r1 - tp/4
    meas tran c3r1 when vd3=0 rise=1 td=$&tq
    let tq = c1f1 - tp/4
    meas tran c3f1 when vd3=0 fall=1 td=$&tq
    let tq = c1r2 - tp/4
    meas tran c3r2 when vd3=0 rise=1 td=$&tq
    let tq = c1f2 - tp/4
    meas tran c3f2 when vd3=0 fall=1 td=$&tq
    let d3r1 = c3r1 - c1r1
    let d3f1 = c3f1 - c1f1
    let d3r2 = c3r2 - c1r2
    let d3f2 = c3f2 - c1f2
    echo "ISF_WIN c=$&k j=$&j tw=$&tws t1=$&c1r1 d2r1=$&d2r1 d2f1=$&d2f1 d2r2=$&d2r2 d2f2=$&d2f2 d3r1=$&d3r1 d3f1=$&d3f1 d3r2=$&d3r2 d3f2=$&d3f2"
  else
    echo "ISF_WIN c=$&k j=$&j tw=$&tws t1=$&c1r1 d2r1=$&d2r1 d2f1=$&d2f1 d2r2=$&d2r2 d2f2=$&d2f2"
  end
  let j = j + 1
end
let k = k + 1
end
.endc
.end
