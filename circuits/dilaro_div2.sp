* dilaro_div2: TSPC divide-by-two (one on the 156.25 MHz reference gives clk_logic at 78.125 MHz,
* one on fb gives fb_cnt). q toggles one clk-to-q after each rising clk edge.
*
* Topology: the nine-transistor positive-edge TSPC flip-flop (stage 1 p-latch, stage 2 precharged
* n-stage, stage 3 clocked output) with its inverted output qb fed back to d, then an output
* inverter q = not qb. A divide-by-two has no wrong state, only an unknown phase, which the logic and
* band search do not depend on; while clk runs, qb is a dynamic node for at most half a clk period
* (3.2 ns at 156.25 MHz): leakage at 105 C droops it by far less than a threshold in that time.
* Reset (rst, active high): the fb one stops with fb in the warm standby (the counters hold fb high),
* and with no reset its dynamic nodes took whatever level leakage left there: its inverters drew up to
* 28 / 43 uA at tt / fast and fb_cnt into the logic sat at no defined level (the note on the standby's
* blocks, docs/notes/standby-blocks-power.md). The top drives that rst from div_rst (the logic's pin,
* 1 in standby); the reference's one ties rst to vss. The reset is dilaro_counters' qb-high one
* (dilaro_counters_tspch): a PMOS (gate rst) in series with the stage-2 precharge PMOS and an NMOS
* (gate rst) from y to vss hold y low, so stage 3's PMOS holds qb high (q = 0) and stage 1's NMOS x
* low (d = qb = 1): static at either clk level, with no contention.
* div_rst falls 2.7 ns before the divider's release, with fb still held high: y stays low (the
* precharge PMOS is off while clk is high) and qb high, and the first fb rising edge after the
* release sets q. Reset devices: NMOS 0.42 um, series PMOS 2 um (the precharge has clk's whole low
* phase); they add about 0.5 fF of junction to y, behind the clock buffer (not on clk).
* The clock enters through two inverters (n 0.64 / p 1.26, then n 1 / p 2 um): the TSPC's clock
* gates load the clock with a capacitance that depends on the flip-flop's state, and the divider on
* fb would otherwise pull every other fb edge by about 2.6 ps (seen at tt in the chain bench, see
* docs/notes/div-fb-load.md); an inverter gate is a load of one value whatever the state.
* Sizes: as the TSPC cell of dilaro_counters (NMOS 0.84-1.5 um, PMOS 1.26-2 um, L 0.15); output
* inverter 1/2 um so that q drives the logic's input pin and a few tens of fF of route with
* edges of about 100 ps. Input load on clk: one inverter gate, about 3 fF. Load on rst: a 2 um PMOS
* and a 0.42 um NMOS gate, about 4 fF.
* Cw_* are wire-load estimates until the block is drawn.
*
.subckt dilaro_div2 vdd vss clk q rst
* ---- clock buffer ----
XMc1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMc1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- TSPC flip-flop, d = qb ----
XM1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr1 n4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 y ck n4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMr2 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire-load estimates until the block is drawn
Cw_clk clk vss 3f
Cw_ck ck vss 2f
Cw_qb qb vss 1f
Cw_q q vss 3f
.ends dilaro_div2
