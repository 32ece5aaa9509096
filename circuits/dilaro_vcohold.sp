* dilaro_vcohold: the oscillator's start hold, a clamp across the tank and a preset current in its coil,
* released on a clock edge, so that the tank starts with the phase of that edge
*
* Ports: vdd vss en ck ta tb. en is the oscillator's enable (the logic's en_core), ck the release clock
* (refw: the reference through the fine delay line dilaro_fdel), ta/tb the oscillator's tank nodes.
* State: a block built and judged in block benches (benches/wake_start.py), NOT yet in the top
* (circuits/dilaro_pll.sp): with it and the line in the top, the fast corner's lock deck failed its lock
* rule (docs/notes/vco-hold-capacitance.md); it sits beside dilaro_vco on its tank there once that is mended.
*
* Why: the oscillator restarts from a park that holds both tank nodes at one voltage, so nothing
* differential exists at its start and its phase comes from noise (uniform over a tank period; the issue
* on the wake measured a circular spread of 72 ps over 8 seeds). This block gives the tank a defined
* state and releases it on a clock edge.
*
* Topology:
*   Release: en sampled at two rising ck edges by two of dilaro_counters' TSPC cells (the set kind, then
*   the reset kind, both reset by enb, so that hold = 1 at once while en = 0; the second's reset is
*   contention-free since its held d, the first's qb, is 1), a weak keeper on the second's output (as
*   dilaro_divsync's qb, for a stopped clock), and an inverter: hold falls 0.26 ns (tt) after the second
*   ck edge after en rises, 1 to 2 reference periods after en, so the oscillator's tail bias has about
*   9 ns to settle under the clamp (the tail mirror's gate within 1 mV of its final value then).
*   Hold: pre = en AND hold (a NAND and an inverter), preb its inverse. The clamp Xcl (NMOS across ta-tb,
*   gate pre) holds the tank's difference near zero while the oscillator's pairs bias up; the preset (PMOS
*   Xprp from vdd into ta, gate preb; NMOS Xprn from tb to vss, gate pre) drives a current through the
*   coil, ta to tb (the clamp carries a part of it by its resistance against the coil's 3.8 ohm).
*   hold's fall opens the clamp and the preset together, and the coil's current flows into the tank's
*   capacitance: the oscillation starts from tens of mV with the phase of that edge, against the tank's
*   kT/C noise of about 60 uV (benches/wake_start.py: 0.25 / 0.45 / 0.12 ps rms over 8 noise seeds at
*   tt / slow / fast, one for one with the release; docs/notes/wake-start-phase.md). With en = 0, pre is
*   0: no clamp and no preset current in standby (the oscillator's park holds the tank then). Dummies
*   Xdpp (PMOS on tb) and Xdpn (NMOS on ta), off, give both tank nodes the same junctions.
*
* Sizes and their reasons (tt unless stated; block runs of the start bench, build/runs/wk, 2026-12-22):
*   Clamp Xcl nfet_01v8_lvt 24 x 5 um / 0.15 um (about 18 ohm at tt: 5.5 mV across it, 0.3 mA of the
*     preset's 1.8 mA, the rest in the coil). With the pairs biased it must out-conduct their negative
*     conductance (about 12 mS differential less the tank's loss) at every corner: 8 fingers let the held
*     tank oscillate at 117 mV at tt, 16 held tt and fast but left a growing 0.5 mV at slow, 24 settle at
*     every corner. Its price is its off capacitance: with the preset's about 42 fF differential on the
*     tank, -2.3 % of the oscillator's frequency (the top band's top at slow 4.191 GHz against 4.287, the
*     model bench's tables by hand, build/runs/m20c-slow); the oscillator's fixed MIM at 12.7 um in place
*     of 13.5 gave the bands back (3.527-4.294 GHz at slow, build/runs/m20e-slow) in the tree with this
*     block in the top, and is to be cut so when it goes in.
*   Preset Xprp pfet_01v8 8 um and Xprn nfet_01v8 4 um: about 1.8 mA from vdd at tt (the supply 4.61 mA
*     held against 2.84 running), of which about 1.5 mA in the coil (5.5 mV across its 3.8 ohm); it flows
*     only while en = 1 and hold = 1, the 9-15 ns from en to the release.
*   Drivers: the NAND n 2 / p 2 um, its hold input's PMOS 6 um; the inverter to pre n 4 x 4 / p 8 um, so
*     that pre falls (the release) within about 60 ps at slow into the clamp's gate (about 0.2 pF): with
*     n 4 um it took 250 ps at slow, the coil's current decayed in the still-conducting clamp, the start
*     grew from about 7 mV and its phase spread 2.1 ps rms over 8 noise seeds. Four fingers of 4 um, not
*     one of 16: the kit's 16 um bin gave a NaN noise density at Vds = 0 (the device on, pre at vss) in
*     the oscillator's .noise (the model bench's fast run build/runs/m20c-fast). hold's driver n 1 / p 2 um
*     into the NAND (about 8 fF).
*   The flip-flops: dilaro_counters' cells as they are (clocked at 156.25 MHz, setup and hold of tens of
*     ps against en's change 0.3-0.6 ns after a falling reference edge); keeper n 0.42 / p 0.42 um at L 1.
*   mult = m on the multi-finger devices: the kit draws one mismatch sample an instance and scales it by
*     1/sqrt(w l mult), so without it an instance of m fingers had the mismatch of one.
* Supply: no static current (CMOS; the preset only while held with en = 1).
* Cw_* are wire-load estimates until the block is drawn.
.subckt dilaro_vcohold vdd vss en ck ta tb
* ---- release: en sampled at two rising ck edges; hold = 1 at once while en = 0 ----
Xhe vdd vss en enb dilaro_counters_inv
Xha vdd vss ck en qha enb dilaro_counters_tspch
Xhb vdd vss ck qha qhb enb en dilaro_counters_tspcl
XMhan hqa qhb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMhap hqa qhb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMhkn qhb hqa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhkp qhb hqa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhdp hold qhb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhdn hold qhb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- hold: pre = en AND hold ----
Xhnp1 preb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhnp2 preb hold vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xhnn1 preb en hx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhnn2 hx hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhip pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhin pre preb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* ---- the clamp, the preset and their dummies on the tank ----
Xcl ta pre tb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
Xprp ta preb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xprn tb pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdpp tb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdpn ta vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire-load estimates until the block is drawn
Cw_en en vss 1f
Cw_ck ck vss 2f
Cw_qha qha vss 1f
Cw_qhb qhb vss 1f
Cw_hold hold vss 2f
Cw_pre pre vss 3f
Cw_preb preb vss 2f
.ends dilaro_vcohold
