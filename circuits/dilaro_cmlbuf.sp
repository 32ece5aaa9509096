* dilaro_cmlbuf: CML output buffer from the oscillator tank to the lane serializer's clock input
*
* Topology: one NMOS differential pair (inp/inn straight from the tank nodes ta/tb, DC coupled) with
* res_high_po loads to vdd, its tail mirrored from ibias. The bias block sources 50 uA into ibias, which
* this buffer sinks in a diode-connected NFET (Xdi); the tail (Xtl) mirrors it 32x.
*
*   vdd --Rl-- outn      vdd --Rl-- outp
*            |                   |
*   inp --| Xia            Xib |-- inn        (outn is the drain driven by inp: outp follows inp)
*            \______ cs ______/
*                     |
*                    Xtl (32 x Xdi) <- ibias (Xdi diode, 50 uA in)
*
* Sizes and their reasons:
*   Tail 32 x 50 uA = 1.6 mA: with Rl = 0.35 kohm the hard-switched pair gives 0.56 V differential peak
*     (square) at low frequency; with the 50 fF serializer load per side and the drain parasitics the
*     output pole is near 6 GHz, leaving well over the 300 mV differential peak at 4.1 GHz, for 2.9 mW.
*   Input pair nfet_01v8_lvt W = 16 um (4 x 4 um), L = 0.15: the tank drives about 1 V differential peak, so
*     the pair switches fully; 8 um left the tail in triode at the balanced point (tail node 0.12 V,
*     1.33 mA instead of 1.6), 16 um gives 0.35 V there at tt and 0.29 V at slow. The cost is the input
*     capacitance, about 20 fF a side at the balanced point (bench cmlbuf_cin, all three corners), about
*     2 % of the tank's capacitance a side.
*   Mirror nfet_01v8 L = 0.5 (unit W = 4 um): long enough for a matched ratio and for output resistance;
*     the diode carries 50 uA at about 0.2 V overdrive, the tail 32 units at about 0.2 V of Vds_sat.
*   Loads res_high_po w = 2.85 um, l = 1.8 um: about 115 ohm head + 235 ohm body = 0.35 kohm at tt; the
*     res corners move it by about +-15 %, the swing with it (the tail is a mirror of the bias current).
*   Output common mode vdd - 0.8 mA * 0.35 kohm = about 1.5 V at tt.
* Wire loads: Cw_* below are wire-load estimates until the block is drawn.
.subckt dilaro_cmlbuf vdd vss ibias inp inn outp outn
Xdi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xtl cs ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
Xia outn inp cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xib outp inn cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xrn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.8
Xrp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.8
* wire-load estimates until the block is drawn
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_cs   cs   vss 2f
Cw_inp  inp  vss 2f
Cw_inn  inn  vss 2f
.ends dilaro_cmlbuf
