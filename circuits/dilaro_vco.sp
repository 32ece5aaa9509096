* dilaro_vco: complementary cross-coupled LC oscillator core with MOS varactors and a 4-bit MIM band bank
*
* Ports: vdd vss en vctrl b3 b2 b1 b0 ta tb. ta/tb are the tank nodes: the coil (dilaro_coil, 1.5 nH
* differential, Q 10) and the loads (prescaler, CML buffer) hang on them outside this file.
*
* Topology
*   PMOS pair Xpa/Xpb (sources on vp, the header's node) and NMOS pair Xna/Xnb (sources on the tail node
*   tl), cross-coupled on ta/tb. Tail Xtail (NMOS, bottom) mirrors a kit-resistor reference: vdd - Xrsw
*   (PMOS switch, on when en = 1) - Xrref (res_high_po) - Xdia (diode NFET). The header Xhd (PMOS, on when
*   en = 1) joins vp to vdd. en = 0 opens Xrsw and Xhd and Xoff pulls the mirror gate to vss: no tail
*   current, no reference current, the PMOS pair cut off vdd, the oscillator stops; the park (below) then
*   holds ta and tb near their running common mode; the rest is static CMOS.
*   Park (en = 0): transmission gates Xpua/Xppa and Xpub/Xppb tie ta and tb to pk, which a divider
*   Xpks (PMOS switch, on when en = 0) - Xpkra - pk - Xpkrb sets from vdd. Why: the varactors sit between
*   the tank and the control line, so their charge follows the tank's voltage; with the tank held at vdd
*   while off (the former pull-ups), its start pulled that charge out of the loop filter's vc3 (a 293 mV
*   dip at tt, -8.0 mV left on C1 for good, about 400 ppm of frequency) and its stop put it back. Parked
*   where the varactors' charge equals their mean over a running cycle, the start left +0.14 / -0.17 /
*   +0.21 mV on C1 and vc3 dipped 64 / 30 / 99 mV while the swing built (tt / slow / fast; benches/blocks/
*   vco_wake.sp, the filter floating from 0.885 V, band 9; docs/notes/standby-hold-and-wake-kick.md), with
*   the PMOS pair at 100 um and the park at 38 / 72 um; that bench has not been run on today's core. A
*   park alone cannot hold the tank below vdd: the PMOS pair, its gates at the park voltage, stays on and
*   outpulls it; hence the header.
*   Varactors Xva/Xvb (cap_var_lvt, gate c0 on the tank, n-well c1 on vctrl): a higher vctrl depletes them,
*   less capacitance, higher frequency (Kvco > 0).
*   Fixed differential MIM Xcf between ta and tb sets the band centre.
*   Band bank: four dilaro_vco_bit cells, binary weighted (b3 = 8 units ... b0 = 1 unit). A unit is
*   ta - MIM - xa - NMOS switch - xb - MIM - tb; the switch's gate is the bit. Each switch drain/source
*   node has a res_high_po to the bit's inverse bb: with the bit at 0 the nodes sit at vdd, reverse-biasing
*   the junctions of the off switch (small off capacitance); with the bit at 1 they sit at vss and the
*   switch is on with Vgs = vdd. A higher code adds capacitance: lower frequency.
*
* Sizes and their reasons (figures from the schematic benches named, tt unless stated)
*   Coil 1.5 nH (see dilaro_coil): tank capacitance about 0.9..1.3 pF differential over the range.
*   Tail current: Iref = (vdd - Vgs(Xdia) - Vds(Xrsw)) / Rref = (1.8 - 0.69 - 0.04) V / 1.07 kohm = 1.0 mA,
*     mirrored 3x (Xdia 20 units, Xtail 60 units of 5/0.5 um lvt) = 2.75 mA at tt (the tail node at 0.28 V,
*     the tail near its triode edge, so the ratio is 2.76, not 3). The current-limited swing
*     (4/pi)*Itail*Rp with Rp = Q*w*L = 377 ohm at 4 GHz is about 1.3 V differential peak (less at the low
*     bands, since the coil's Rp falls as f^2). Corner spread of the tail (benches vco_tune_*): the
*     reference follows vdd/R, so it falls at slow (vdd -5 %, res high +14 %, +4 % at 105 C) and rises at fast
*     (about -20..+30 %); the tail was sized so that the weakest band still oscillates with margin at slow.
*     L = 0.5 um for mirror accuracy and output resistance; 300 um total width keeps Vds_sat near 0.2 V
*     under the NMOS pair, whose sources sit at 0.25..0.35 V.
*   Mirror ratio 3 (it was 30: Xdia 2 units, Rref 1.41 x 45 um, 100 uA): the tail's low-frequency current
*     noise moves the frequency (about -33 MHz/mA) and so reaches the phase through the ISF's DC part. With
*     the ratio at 30 the diode's channel noise, mirrored 30 times, was 92 % of that low-frequency part at
*     1 MHz and that part lay 12 dB above the white one (tt, N = 26's lock point: L(1 MHz) -106.0 dBc/Hz,
*     the oscillator 0.327 of the loop's 0.369 ps). At a fixed tail current the diode's noise at the tail
*     goes as the ratio (its gm falls as 1/ratio, its gain rises as ratio^2), and so does the reference
*     resistor's; the tail's own noise does not move. Ratio 3: the low-frequency part 8.7 dB lower at tt
*     (the diode 68 %, the tail 29 % of it), L(1 MHz) -113.0 dBc/Hz at tt and -114.6 at slow (schematic,
*     dilaro.isf by hand, docs/notes/vco-tail-mirror-noise.md). Its price: 0.9 / 0.7 / 1.1 mA more from
*     vdd while running (tt / slow / fast), none in standby (Xrsw opens the reference). A lower ratio buys
*     little more (at slow the low-frequency part now equals the devices' white one); an RC on the tail's
*     gate would need a corner well under the tracking gear's 2 MHz with R C^2 large, which is a start of
*     microseconds against the few nanoseconds a wake allows. Rref res_high_po 5.73 x 17.5 um (the kit's
*     widest standard width: 0.17 mA/um), Xrsw 20 x 4 um (40 mV at 1 mA).
*   Cross-coupled pairs: start-up needs (gmn + gmp)/2 > 1/Rp_diff; at the lowest band Rp_diff is about
*     230 ohm (coil plus varactor and switch losses), so gmn + gmp > 9 mS. NMOS nfet_01v8_lvt 50 um / 0.15 um,
*     PMOS pfet_01v8_lvt 60 um / 0.35 um (12 fingers of 5 um; lvt, because Vsg_p + Vgs_n + Vds_tail must fit
*     in 1.71 V at slow; standard-Vt devices would leave the tail no headroom).
*     The PMOS pair's size is set by the frequency's temperature drift, not by its gm: its gate capacitance
*     (35 um2 of gate a device at 100 um, the lvt PMOS's least length being 0.35 um; five times the NMOS
*     pair's) is a MOS varactor across the tank whose threshold falls as the die warms, so that it spends
*     more of each cycle in inversion: at 100 um the tank's frequency at a fixed code and control voltage
*     fell 1.6-1.7 % from -40 to 105 C at ss, 1.71 V (band 7, 0.85 V; without the varactors, the bank or
*     the fixed MIM's own coefficient it fell as much: the kit's varactor model has no temperature term in
*     its charge), and a band searched cold no longer reached N x fref hot (docs/notes/
*     band-hold-temperature.md). At 60 um it falls 0.9-1.0 % (ss, 1.71 V) and 0.3-0.75 % elsewhere. A smaller
*     PMOS pair lowers the tank's common mode (vdd less its Vsg at the tail current: 0.94 V at tt, 1.05 V
*     with 100 um, in the tuning bench at 0.9 V), and the varactors' tuning curve with it, since their gates sit on the tank: at 40 um
*     the drift fell to 0.5 % but the curve's steep part slid to 0.1-0.85 V at slow, below the pump's
*     matched range, and a band could no longer reach +-1 % of its target inside the tables' 0.35-1.35 V
*     (the model's lock_time start). 60 um is where both hold (benches/bandtemp.py, benches/model.py).
*   Varactors: 200 fingers of w = 1 um, l = 0.18 um per side. The kit model's well resistance makes long
*     fingers lossy (Q about 2 at l = 0.5 um, w = 5 um in accumulation; 9..23 at l = 0.18, w = 1, at 4 GHz):
*     the shortest, narrowest finger keeps the tank Q. 200 fingers give 250 fF of swing per side and a Kvco
*     of about 160..250 MHz/V between 0.35 and 0.9 V, where the loop locks, over the bands and corners; the
*     curve flattens above about 0.95 V at slow (the model bench's tables, CI's clean-clone run c28b).
*   Fixed MIM 15.2 x 15.2 um (about 460 fF differential): the PMOS pair's and the bank's capacitance given
*     up (see above and below) put back, so that the bands span 3.67-4.26 GHz at slow (the model bench's
*     tables).
*   Bank unit: MIM 4.2 x 4.2 um (35 fF) per side, so a unit adds about 15 fF differential (about 0.75 % a
*     step at 4 GHz); switch nfet_01v8_lvt 20 um / 0.15 um per unit (4 x 5 um): Ron about 18 ohm, so a
*     unit's series Q is 1/(w*Ron*C/2) > 60 at 4 GHz even at the slow corner's higher Ron; its off
*     capacitance (about 7 fF a side in series with the MIM) is the price. The switch width and the MIM
*     scale together with the bit, so the on/off ratio and the Q are the same for every bit and the steps
*     stay binary. The step is a band's share of the drift budget: a band searched at one temperature is
*     too fast by 0 to 1 step at vpreset (the search keeps the highest code still too fast), so its control
*     range must hold a step more than the drift on one side; with 5.1 um units (1.1 % a step at slow) it did
*     not (docs/notes/band-hold-temperature.md). The range that 16 smaller steps leave still covers
*     3.89-4.08 GHz at every corner.
*   Bit pull resistors res_high_po 0.35 x 30 um (about 28 kohm), one per node and not scaled with the bit:
*     far above the off node's reactance, so their loss on the tank is negligible.
*   Header Xhd pfet_01v8 500 um / 0.15 um (100 x 5 um): about 6.7 ohm on, 19 mV of the PMOS pair's
*     supply at tt (18 mV at slow) at the running current; against the same oscillator without it (band 9,
*     vctrl 0.9 V) the swing falls 0.4 % (0.2 % at slow), the frequency rises 0.10 % (0.08 %), the common
*     mode falls 19 mV. Standard Vt, since an lvt PMOS has no 0.15 um length; its gate (about 1 pF) is the
*     reason the enable inverter is 8 / 4 um (both edges within about 2 ns). Xcvp (MIM 15 x 15 um, about
*     0.45 pF) holds vp at twice the oscillation frequency against the header's resistance.
*   Park switches: transmission gates of n 1 / p 1 um, since an NMOS alone could not pass 1.1 V at slow
*     (vdd 1.71 V); off while running (gates at the rails, the tank within them) they add about 2 fF a
*     side, as the former pull-ups did. Park divider: res_high_po 0.35 x 48 um over 0.35 x 62 um through a
*     1 um PMOS switch, 13-19 uA in standby only. The rule: pk about 0.08-0.09 V above the running common
*     mode, where the varactors' charge equals their mean over a running cycle of about 1.2 V of swing; a
*     divider of vdd follows the common mode over the corners within a few tens of mV. With the PMOS pair
*     at 100 um, 38 / 72 um gave pk = 1.136 / 1.079 / 1.192 V at tt / slow / fast against a common mode of
*     1.054 / 1.007 / 1.095 V. At 60 um the common mode is 0.94 V at tt (the tuning bench, 0.9 V, build/
*     runs/vco_tune-tt-p40), and 48 / 62 um give about 0.98 V by the former divider's ratio to vdd: about
*     0.04 V above it, under the rule's 0.08 V; neither pk nor the wake's kick has been measured again.
*   mult = m on the multi-finger devices (not the varactors, whose model has neither mismatch nor mult):
*     the kit draws one mismatch sample an instance and scales it by 1/sqrt(w l mult), so without it an
*     instance of m fingers had the mismatch of one (benches/wake_start.py's mismatch samples).
* Wire loads: every Cw_* below is a wire-load estimate until the block is drawn.
.subckt dilaro_vco vdd vss en vctrl b3 b2 b1 b0 ta tb
* ---- enable inverter ----
Xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xein enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- tail reference: vdd - PMOS switch - Rref - diode NFET, mirrored 3x into the tail ----
Xrsw rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
Xrref rt nbias vss sky130_fd_pr__res_high_po w=5.73 l=17.5
Xdia nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
Xoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail tl nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60 mult=60
* tail capacitor: shorts the tail node at twice the oscillation frequency (about 45 ohm at 8 GHz)
Xct tl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* header: the PMOS pair's sources on vp, joined to vdd while en = 1
Xhd vp enb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=100 mult=100
Xcvp vp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* park: with en = 0 the transmission gates tie ta/tb to pk (no DC path: the tail and the header are
* off), set by the divider, which draws only while en = 0; with en = 1 all of it is off
Xpua ta enb pk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xppa ta en pk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpub tb enb pk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xppb tb en pk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpks pkt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpkra pkt pk vss sky130_fd_pr__res_high_po w=0.35 l=48
Xpkrb pk vss vss sky130_fd_pr__res_high_po w=0.35 l=62
* ---- cross-coupled pairs ----
Xna ta tb tl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
Xnb tb ta tl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
Xpa ta tb vp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
Xpb tb ta vp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
* ---- fixed tank capacitance (differential) ----
Xcf ta tb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
* ---- varactors: gate on the tank, n-well on vctrl ----
Xva ta vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=200
Xvb tb vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=200
* ---- band bank, binary weighted, b3 = MSB ----
Xk3 vdd vss b3 ta tb dilaro_vco_bit n=8
Xk2 vdd vss b2 ta tb dilaro_vco_bit n=4
Xk1 vdd vss b1 ta tb dilaro_vco_bit n=2
Xk0 vdd vss b0 ta tb dilaro_vco_bit n=1
* wire-load estimates until the block is drawn
Cw_ta ta vss 5f
Cw_tb tb vss 5f
Cw_tl tl vss 3f
Cw_vctrl vctrl vss 5f
Cw_vp vp vss 10f
Cw_pk pk vss 2f
.ends dilaro_vco

* one band bit of n units (n = 1, 2, 4, 8): n x (MIM pair + 30 um switch), inverter for the drain pulls
.subckt dilaro_vco_bit vdd vss b ta tb n=1
Xip bb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin bb b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xca ta xa sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m={n} mult={n}
Xcb tb xb sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m={n} mult={n}
Xsw xa b xb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={4*n} mult={4*n}
Xra xa bb vss sky130_fd_pr__res_high_po w=0.35 l=30
Xrb xb bb vss sky130_fd_pr__res_high_po w=0.35 l=30
* wire-load estimates until the block is drawn
Cw_xa xa vss 1f
Cw_xb xb vss 1f
.ends dilaro_vco_bit
