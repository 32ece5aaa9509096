* dilaro_vco noise at the cycle's bias points: the noise current that the oscillator's devices inject
* into each tank node, with the tank nodes held (.noise, default solver, schematic). dilaro/isf.py fills in
* the block marked FILLED (band code, vctrl, the oscillation frequency and the tank voltages of nbias
* points of one cycle, read from the transient of benches/blocks/vco_isf.sp); as written it holds band 9
* at vctrl 0.9 V at four points of the tt cycle.
*
* The oscillator and its loads as in the tuning bench (benches/blocks/vco_tune.sp: prescaler input
* estimate 20 fF a side, the CML buffer dilaro_cmlbuf with its bench bias 50 uA and 50 fF per output),
* without the coil on the tank: the tank nodes ta/tb are held by the bench sources Va/Vb (noiseless
* measuring elements; Va carries the .noise input's ac 1, unused). At each point the operating point is
* the oscillator's with ta/tb at that instant's voltages (quasi-static: the other nodes, the tail node
* among them, take their DC values), and
*   I(Va), I(Vb)          the noise current pushed into ta and into tb (short-circuit, A/rtHz),
*   I(Va) - I(Vb)         their difference, which gives the two nodes' cross-spectrum:
*                          Re S_ab = (S_a + S_b - S_(a-b)) / 2,
* are read through CCVSs of 1 V/A (Ha, Hb, Hm/Hd: noiseless; no resistor senses the current). ngspice's
* onoise_spectrum is a density in V/rtHz: dilaro/isf.py squares it.
* The coil dilaro_coil sits on its own held pair ca/cb (Vca/Vcb, CCVS Hc): its loss's noise current at the
* oscillation frequency (a stationary source, the same at every point) and its impedance at that frequency
* (AC, Vca's ac 1 with cb held: L_coil = Im(Z)/w, for C_tank = 2 / (w^2 L_coil) at a tank node).
*
* Printed lines (tagged, key=value):
*   NOISE_COIL f, sc: the coil's noise current (A/rtHz) at the oscillation frequency
*   COIL_Z     f, l_h (H), rs_ohm: the coil's impedance from ca with cb held, L = Im(Z)/w and Re(Z)
*   NOISE_OP   k, va, vb, vtl (the tail node), ia (DC current of Va) of bias point k
*   NOISE_PT   k, out (a: ta, b: tb, d: ta - tb), f, s (A/rtHz) at the decade points 1e4..1e9 Hz
*   NOISE_W    k, out, f, s at the oscillation frequency (the white part the tank's fundamental picks up)
* Files (ASCII raw, in the run folder): nz_a_K.raw, nz_b_K.raw, nz_d_K.raw, the decade points' noise1 plot
* of bias point K (0 .. nbias-1) for out a, b and d with each device's contribution and its generators'
* (pts_per_summary = 1: onoise.m.PATH, onoise.m.PATH.id, .1overf ..., onoise_r.PATH_thermal ...), so that
* dilaro/isf.py combines the low-frequency noise per source: one generator's slow noise current reaches
* both tank nodes through one transfer that the cycle modulates (the tail mirror's, which the pair steers
* between ta and tb, drives both in phase). The same analyses as the NOISE_PT lines: no run is added.
.include header.spice
.include cells.spice
* ---- FILLED by dilaro/isf.py (and the compose / let lines at the top of .control) ----
.param bit3=1 bit2=0 bit1=0 bit0=1 vc=0.9
* ---- end FILLED ----
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 {vc}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Xv vdd 0 en vctrl b3 b2 b1 b0 ta tb dilaro_vco
Cpa ta 0 20f
Cpb tb 0 20f
Vddb vddb 0 {vdd}
Ibb vddb ibb dc 50u
Xbuf vddb 0 ibb ta tb outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
* bench holding sources on the tank nodes and their current sensors (measuring elements)
Va ta 0 dc 1.1 ac 1
Vb tb 0 dc 1.1
Ha oa 0 Va 1
Hb ob 0 Vb 1
Hm 0 om Vb 1
Hd od om Va 1
* the coil on its own held pair
Vca ca 0 dc 0 ac 1
Vcb cb 0 dc 0
Xl ca cb ct 0 dilaro_coil
Hc oc 0 Vca 1
.control
set filetype=ascii
* FILLED: oscillation frequency and the points' tank voltages
let fosc = 3.913e9
compose vas values 1.1037 1.6374 1.1031 0.4748
compose vbs values 1.1037 0.4742 1.1050 1.6376
let nb = length(vas)
let fosc2 = 1.01*fosc
* Each analysis makes its own plot; its figures are printed while it is the current plot (setplot
* previous after noise: the spectrum, not the integrated plot); the loop counters live in const.
* ---- the coil: noise current and impedance at fosc ----
noise v(oc) Vca lin 2 $&fosc $&fosc2
setplot previous
let sc = onoise_spectrum[0]
let fc = frequency[0]
echo "NOISE_COIL f=$&fc sc=$&sc"
* (ac gives one point here: its vectors are scalars)
ac lin 2 $&fosc $&fosc2
let z = -1/i(vca)
let lh = imag(z)/(2*pi*real(frequency))
let rs = real(z)
let fz = real(frequency)
echo "COIL_Z f=$&fz l_h=$&lh rs_ohm=$&rs"
setplot const
* ---- the bias points ----
let k = 0
while k < nb
  let va0 = vas[k]
  let vb0 = vbs[k]
  alter Va dc = $&va0
  alter Vb dc = $&vb0
  op
  let vt = v(xv.tl)
  let ia = i(va)
  echo "NOISE_OP k=$&k va=$&va0 vb=$&vb0 vtl=$&vt ia=$&ia"
  setplot const
* decade points 1e4..1e9 Hz, then the oscillation frequency, for ta (a), tb (b) and ta - tb (d)
  noise v(oa) Va dec 1 1e4 1e9 1
  setplot previous
  write nz_a_{$&k}.raw
  let n = 0
  while n < length(frequency)
    let f0 = frequency[n]
    let s0 = onoise_spectrum[n]
    echo "NOISE_PT k=$&k out=a f=$&f0 s=$&s0"
    let n = n + 1
  end
  setplot const
  noise v(ob) Va dec 1 1e4 1e9 1
  setplot previous
  write nz_b_{$&k}.raw
  let n = 0
  while n < length(frequency)
    let f0 = frequency[n]
    let s0 = onoise_spectrum[n]
    echo "NOISE_PT k=$&k out=b f=$&f0 s=$&s0"
    let n = n + 1
  end
  setplot const
  noise v(od) Va dec 1 1e4 1e9 1
  setplot previous
  write nz_d_{$&k}.raw
  let n = 0
  while n < length(frequency)
    let f0 = frequency[n]
    let s0 = onoise_spectrum[n]
    echo "NOISE_PT k=$&k out=d f=$&f0 s=$&s0"
    let n = n + 1
  end
  setplot const
  noise v(oa) Va lin 2 $&fosc $&fosc2
  setplot previous
  let f0 = frequency[0]
  let s0 = onoise_spectrum[0]
  echo "NOISE_W k=$&k out=a f=$&f0 s=$&s0"
  setplot const
  noise v(ob) Va lin 2 $&fosc $&fosc2
  setplot previous
  let f0 = frequency[0]
  let s0 = onoise_spectrum[0]
  echo "NOISE_W k=$&k out=b f=$&f0 s=$&s0"
  setplot const
  noise v(od) Va lin 2 $&fosc $&fosc2
  setplot previous
  let f0 = frequency[0]
  let s0 = onoise_spectrum[0]
  echo "NOISE_W k=$&k out=d f=$&f0 s=$&s0"
  setplot const
  let k = k + 1
end
.endc
.end
