* dilaro_presc45: CML 4/5 dual-modulus prescaler (mc = 1 divides by 5, mc = 0 by 4)
*
* Topology: a synchronous three-flip-flop counter in current-mode logic, the synchronous 4/5 core of
* the synchronous-counter dual-modulus prescaler ("Frequency Synthesis for Wireless Transceivers",
* ETH dissertation, section 4.3.1, and the 4 GHz prescaler of section 4.6.1). Every flip-flop is a
* master-slave pair of CML latches, positive-edge on inp - inn.
*   FF1 (A): A' = NOR(B, C)   the NOR is merged into FF1's master latch
*   FF2 (B): B' = A
*   FF3 (C): C' = B AND mc    the AND is merged into FF3's master latch
* mc = 0: C stays 0 and (A, B) is a two-bit Johnson counter, 00 10 11 01: divide by 4.
* mc = 1: 000 100 110 011 001 (A B C): divide by 5. Every one of the eight states reaches the loop
* within two clocks under either mc, so the prescaler needs no reset.
*
* Modulus timing: mc is read only at the clock edge E that leaves the state A = 0, B = 1 (there
* C' = B & mc decides whether the extra state 001 follows); B falls at E, and A fell one input
* period earlier. The output is taken from A (outp = A-bar), so outp rises one input period T
* before E; the counters clock on it and change mc a loop delay t_loop later (prescaler clk-to-q,
* output buffer, CML-to-CMOS, TSPC, decode gate, the two mc inverters here: about 480 ps at tt in the
* first cut; not re-measured since the latches went to 150 uA, but the chain counts 25 and 26
* exactly from 3.51 to 4.36 GHz at every corner with the real tank, benches/blocks/div_tank.sp).
* mc must then move after E (hold) and settle before the next E, 4T or 5T after it, less the AND
* latch's setup: T < t_loop < 5T - setup, 260-1200 ps at 3.85-4.15 GHz. Taking the output from A
* rather than B centres t_loop in that window over the corners, and it unloads B (the most loaded
* node: NOR, AND and hold pairs). This is the "feedback need not settle within one input period"
* argument of the same section 4.3.1.
*
* Input: the tank (about 1 V common mode; 0.36-0.78 V peak each side over bands, control voltage
* and corners) is AC-coupled through 100 fF cap_mim_m3_1 into one nfet_01v8_lvt pair (W 10) whose gates a replica biases: an lvt diode
* (W 1, at the pair's current density) on a 7.1 kohm res_high_po, fed 50 uA by a PMOS mirror, so
* that the pair's tail node sits near 0.36 V (40 kohm res_high_po from the replica to each gate:
* high-pass corner near 40 MHz). A DC-coupled clock pair at 0.9 V leaves no headroom in this kit
* (see docs/notes/div-presc-headroom.md). The pair (1.0 mA tail) drives the six latches' clock
* pairs through 513 ohm loads on a common 299 ohm resistor, which sets their common mode to about
* 1.27 V at tt (1.09 V at slow) with about 0.5 V peak-to-peak each side; the tank sees one small
* pair through the series capacitor, 18.1 fF a side at tt (benches/blocks/div_chain.sp).
* The common load node vtop is decoupled to vdd by about 1 pF (cap_mim_m3_1 22 x 22 um, 20 ohm at
* 8 GHz). Reason: the pair's common source follows the higher gate, so a large input swings it at
* twice the input frequency, and its capacitance draws that current through the loads; through the
* 299 ohm common resistor as well, the bus common mode moved 0.41 V peak-to-peak at 0.7 V a side
* (fast), the latches' tail nodes followed, their junction capacitance starved the hold pairs, and
* the prescaler divided by 3/4 (docs/notes/div-presc-overdrive.md). The differential clock does not
* pass through vtop, so the decoupling leaves the gain as it was.
* Input window (ideal sine, benches/blocks/div_window.sp, N = 25 and 26 at 3.90625 and 4.0625 GHz,
* the worst of the four cases): the chain counts exactly over the whole grid
* swept, 0.10-1.5 V peak a side, at tt, slow and fast (no fail found at either end; the grid stops at
* 0.10 V and at 1.5 V). The real tank gives 0.52-0.68 V (tt), 0.36-0.57 V (slow) and 0.66-0.78 V
* (fast) a side over bands 0, 7, 15 and the bands that hold 3.90625/4.0625 GHz at 0.9 V (tt 9/5,
* slow 7/4, fast 10/5 and 6, and fast 11), at vctrl
* 0.35, 0.9 and 1.35 V, and the chain counts 25 and 26 exactly at every one of those points
* (benches/blocks/div_tank.sp): at least 3.5x below the smallest swing (slow) and 1.9x above the
* largest (fast).
* Latches: tail current source, lvt clock pair (W 3), lvt sampling pair (W 2), cross-coupled lvt
* hold pair (W 2), res_high_po loads (w 0.69, l 3.9: about 2.6 kohm).
*   Tail 150 uA (3 x the 50 uA ibias) -> single-ended swing about 0.39 V at tt, more at slow
*   (res high, 105 C). Per the ETH dissertation's section 4.4.2 the swing is set at a few hundred
*   mV with the switch overdrive near the swing. Output node about 15 fF: R C about 40 ps against
*   the 120 ps half period at 4.15 GHz. The first cut ran 250 uA into 1.61 kohm (the same swing):
*   at slow it failed below 0.3 V a side even with the bus decoupled, while 150 uA counts down to
*   0.10 V (likely because the clock pairs steer fully with less clock swing at less current; not
*   separated by runs, see docs/notes/div-presc-overdrive.md).
*   Headroom, the binding constraint at 1.8 V in this kit: the on sampling transistor's source
*   sits one Vgs (about 1.0 V at this density) below vdd, and the clock pair and the tail need
*   about 0.2 V each below it, so the clock common mode must sit near 1.1-1.3 V.
*   Merged gates: the NOR's set branch stacks bn and cn (W 4 each, so that the two-high stack beats
*   the parallel pair of low inputs); the AND's set branch is bp (W 2) in series with the mcd
*   switch (nfet W 4, full-swing gate), its clear branch bn in parallel with mcb (W 2, full swing),
*   so mc = 0 forces C' = 0 outright and mc = 1 leaves a plain B-sampling latch: no third stacked
*   CML level is needed.
*   Tail W 4 / L 0.5, m 6 (unit: the ibias diode is 2 x W 4 / L 0.5 at 50 uA; about 0.2 V of
*   Vds keeps the tails in saturation).
* mc (CMOS 0/1.8 V from the counters) is buffered by two inverters into mcb and mcd.
* Outputs outp/outn: A-bar and A through one lvt CML pair (W 2, 300 uA, 2.74 kohm loads): high about
* vdd - 0.1 V, low about vdd - 0.75 V at tt, into dilaro_cml2cmos (AC-coupled there).
* Bias: the 50 uA into ibias is sunk by a diode-connected NFET; its gate is mirrored into all tails
* and decoupled by a 200 fF cap_mim_m3_1 against the tails' 2 fin ripple.
* Supply current: the divider chain (this block, dilaro_cml2cmos, dilaro_counters, dilaro_div2 and the
* 50 uA bias) draws 2.50-2.55 mA at tt, 2.45-2.50 mA at slow, 2.58-2.62 mA at fast
* (benches/blocks/div_tank.sp); this block alone 2.24 mA at tt with 0.5 V a side
* (benches/blocks/div_chain.sp; 2.81 mA in the first cut, with 250 uA latches).
* Reset (rst, active high, CMOS, from dilaro_divsync's prst): two NMOS (W 1, L 0.15, gate rst), one from
* FF1's master output m1n to vss (that latch forced to 1) and one from FF2's master output m2p to vss
* (forced to 0). Each forces its latch in both phases (transparent: it pulls its node below the other
* output, which the latch's own branch holds one swing below vdd; holding: the hold pair then
* regenerates the forced state). A = 1 and B = 0 follow at the next input rising edge, then C = 0
* (C' = B AND mc), and the prescaler rests in 100 with outp low. After rst falls, FF2's master takes
* A = 1, so B rises at the first input rising edge E1 after the release (the release's place in the
* input period decides which edge that is: a one-input-period step, the quantisation of a release
* that the tank does not time), and A falls at E2 (110 left: NOR(B, C) = 0): the first output edge,
* outp rising, the counters' first clock, one input period after the first edge the prescaler takes.
* That first clock edge leaves the held output level, the direction in which the AC-coupled
* dilaro_cml2cmos switches cleanly after a hold; mc (held at 1 by the counters) is read at E3, so the
* first prescaler cycle is a divide-by-5, as the counters' held state 100 asks.
* Why 100 and not 000 (one forcing device, on m1p): from 000 the first output edge comes at E3, and
* the first fb edge one input period later, 0.25-0.48 ns after the next reference edge at N = 25 (tt,
* benches/blocks/div_release.sp, runs build/runs/divrel-tt); from 100 it comes one period earlier,
* which centres the first fb edge on the next reference edge over N = 25 and 26.
* rst is only a short pulse, about 3 ns before the release, so that dilaro_cml2cmos keeps the baseline
* of a running output (a static output for more than a few of its 5.7 ns time constants would leave
* its input at the trip point; see dilaro_divsync).
* Size: W 1 sinks about 0.4 mA at vdd - 0.9 V, so that the forced node sits well below the other one
* (vdd - 0.39 V) at slow; off (rst = 0), each adds about 0.5 fF of junction and overlap to its latch
* output's ~15 fF: benches/blocks/div_fmax.sp at slow, 0.25 / 0.5 V a side, gives fmax 5.766 / 5.781
* GHz with the two devices (rst tied low), against 5.781 / 5.797 GHz without them (runs
* build/runs/divrel2-fmax-slow and divrel-base-fmax-slow; one step of the search's 15.6 MHz
* bisection), far above the 4.15 GHz that the range asks. Static current while forced: about 0.4 mA a
* device through the node's load, for the ~3 ns of the pulse.
* Cw_* are wire-load estimates until the block is drawn (Cw_gp/gn include the coupling
* capacitors' bottom-plate parasitic).
*
.subckt dilaro_presc45 vdd vss ibias inp inn mc outp outn rst
* ---- bias: diode-connected NFET sinking the 50 uA reference ----
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XCb ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- input buffer: the tank is AC-coupled into one lvt pair, whose outputs clock the six latches ----
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XRgp vbin gp vss sky130_fd_pr__res_high_po w=0.35 l=40
XRgn vbin gn vss sky130_fd_pr__res_high_po w=0.35 l=40
XMbp ckn gp tb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbn ckp gn tb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbt tb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40
XRbp vtop ckn vss sky130_fd_pr__res_high_po w=1.41 l=1.02
XRbn vtop ckp vss sky130_fd_pr__res_high_po w=1.41 l=1.02
XRcm vdd vtop vss sky130_fd_pr__res_high_po w=2.85 l=1.37
* common-mode decoupling of the clock bus (see the header: a large input must not move the bus common mode)
XCtop vtop vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ---- gate bias of the buffer: replica lvt diode on a resistor, fed 50 uA by a PMOS mirror ----
XMrn pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMrp pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMrq vbin pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMr vbin vbin vr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRsh vr vss vss sky130_fd_pr__res_high_po w=0.69 l=14
XCvb vbin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- mc buffer: mc -> mcb -> mcd (CMOS levels) ----
XMi1p mcb mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi1n mcb mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p mcd mcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMi2n mcd mcb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- FF1: A' = NOR(B, C); master transparent while inp low, slave while inp high ----
XL1m vdd vss ibias ckn ckp bp bn cp cn m1p m1n dilaro_presc45_norlat
XL1s vdd vss ibias ckp ckn m1p m1n ap an dilaro_presc45_lat
* ---- reset: forces FF1's master to 1 and FF2's to 0 while rst = 1 (prescaler to 100) ----
XMrs1 m1n rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrs2 m2p rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- FF2: B' = A ----
XL2m vdd vss ibias ckn ckp ap an m2p m2n dilaro_presc45_lat
XL2s vdd vss ibias ckp ckn m2p m2n bp bn dilaro_presc45_lat
* ---- FF3: C' = B AND mc ----
XL3m vdd vss ibias ckn ckp bp bn mcd mcb m3p m3n dilaro_presc45_andlat
XL3s vdd vss ibias ckp ckn m3p m3n cp cn dilaro_presc45_lat
* ---- output buffer: one CML pair on A, outp = A-bar (rises one input period before the edge where mc is read) ----
XMo1 outp ap to vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2 outn an to vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMot to ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
XRop vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=4.7
XRon vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=4.7
* wire-load estimates until the block is drawn
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_gp gp vss 4f
Cw_gn gn vss 4f
Cw_ckp ckp vss 5f
Cw_ckn ckn vss 5f
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_mcd mcd vss 2f
Cw_mcb mcb vss 2f
Cw_ibias ibias vss 5f
Cw_rst rst vss 2f
.ends dilaro_presc45

* CML D-latch: transparent (sampling d) while ckp > ckn, holding while ckp < ckn.
.subckt dilaro_presc45_lat vdd vss nb ckp ckn dp dn qp qn
XRp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=3.9
XRn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=3.9
XMd1 qn dp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 qp dn s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1 qn qp s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 qp qn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 s1 ckp t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc2 s2 ckn t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
* wire-load estimates until the block is drawn
Cw_qp qp vss 2f
Cw_qn qn vss 2f
Cw_t t vss 1f
.ends dilaro_presc45_lat

* CML NOR latch: q = NOR(b, c) sampled while ckp > ckn.
* Set branch (pulls qn low, q = 1): bn and cn in series (W 4 each). Clear branch (pulls qp low):
* bp and cp in parallel (W 2 each).
.subckt dilaro_presc45_norlat vdd vss nb ckp ckn bp bn cp cn qp qn
XRp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=3.9
XRn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=3.9
XMa1 qn bn x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2 x cn s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1 qp bp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 qp cp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1 qn qp s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 qp qn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 s1 ckp t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc2 s2 ckn t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
* wire-load estimates until the block is drawn
Cw_qp qp vss 2f
Cw_qn qn vss 2f
Cw_t t vss 1f
.ends dilaro_presc45_norlat

* CML AND latch with a CMOS-level modulus input: q = b AND mc sampled while ckp > ckn.
* Set branch (pulls qn low, q = 1): bp (W 2) in series with the mcd switch (W 4, gate at full
* swing). Clear branch (pulls qp low): bn (W 2) in parallel with mcb (W 2, full swing), so mc = 0
* takes the whole sampling current into the clear side whatever b is.
.subckt dilaro_presc45_andlat vdd vss nb ckp ckn bp bn mcd mcb qp qn
XRp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=3.9
XRn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=3.9
XMa1 qn bp x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 x mcd s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1 qp bn s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 qp mcb s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1 qn qp s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 qp qn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 s1 ckp t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc2 s2 ckn t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
* wire-load estimates until the block is drawn
Cw_qp qp vss 2f
Cw_qn qn vss 2f
Cw_t t vss 1f
.ends dilaro_presc45_andlat

