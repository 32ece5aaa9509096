* dilaro_counters: TSPC program counter (P = 6) and swallow count (S = 1, or 2 when sel26 = 1)
* of the pulse-swallow divider; clk is the CMOS prescaler output (rising at the prescaler edge
* where mc is read), mc goes to dilaro_presc45, fb is the divided clock (its rising edge is the
* PFD's timing edge).
*
* Division: per fb period the program counter counts six prescaler cycles; mc = 1 during S of its
* six states, and each such state makes the following prescaler cycle a divide-by-5, so
* N = 4 (6 - S) + 5 S = 24 + S: 25 (sel26 = 0) or 26 (sel26 = 1). This is the pulse-swallow rule
* D = M P + S of "Frequency Synthesis for Wireless Transceivers" (ETH dissertation, section 4.2),
* with the program count fixed at six. With P fixed and S at most 2, the swallow counter reduces to
* a decode of the program counter's state (the first S of its six states), which needs no preset
* load, keeps mc glitch-free and gives one fixed latency.
*
* Program counter: a three-bit Johnson (twisted-ring) counter of positive-edge TSPC flip-flops,
* states Q1 Q2 Q3 = 000 100 110 111 011 001. A plain Johnson counter has a parasitic loop
* (010 <-> 101); the D input of the second stage is D2 = Q1 (Q2 + Q3b) instead of Q1, which leaves
* the six main states unchanged and sends 101 to 000 and 010 to 101 to 000: the counter falls into
* its count from any power-up state within two clocks (checked with .ic start states in
* benches/blocks/div_start.sp).
*   D1 = Q3b, D2 = AOI21(Q2b, Q3; Q1b), D3 = Q2
* Swallow decode (a single complex gate, each state bit entering once, so glitch-free on the
* Johnson code's one-bit steps):
*   mc = Q2b (Q1 + sel26 Q3b) = AOI21(Q1b, NAND2(sel26, Q3b); Q2)
*   sel26 = 0: mc = 1 in state 100 only (S = 1); sel26 = 1: in 000 and 100 (S = 2).
* fb = Q1 through two inverters (drive, and to keep the TSPC output's clock-edge dip away from the
* PFD): fb rises one TSPC clk-to-q plus three inverters after the clk edge that enters state 100.
* The two are tapered, 1.5/3 um then 6/12 um (NMOS/PMOS), against fb's ~30 fF (the PFD's input, the
* fb_cnt divider's input inverter, wiring). Reason: the PFD's flip-flops clock on an NMOS gate and
* read a slow edge late. With the first cut's single 1/2 um stage fb rose in ~145 ps (10-90 %) at tt
* against the reference's 30 ps, and the static offset of PFD + pump + filter moved from -8.4 ps (both
* edges ideal, 50 ps) to -28.9 ps (tt) and -40 ps (slow); with this taper -12.4 ps at slow (PFD + pump +
* filter bench with a copy of this stage, note on the fb edge).
* Timing: clk rises one input period before the prescaler edge that reads mc; mc must move after
* that edge and settle before the next one, four or five input periods later (see dilaro_presc45).
* clk to mc here is one TSPC clk-to-q plus one inverter and the AOI, about 200 ps at tt.
*
* TSPC flip-flop (dilaro_counters_tspc, the nine-transistor true single-phase clock flip-flop):
* stage 1 p-latch (x = not d while clk low), stage 2 precharged n-stage (y = d while clk high),
* stage 3 (qb = not y while clk high, held while clk low). NMOS 0.84-1 um, PMOS 1.26-2 um, L 0.15:
* about 100 ps clk-to-q at tt, ample for a 1.25 ns clock. Stage-3 NMOS stack is kept at W 1 against
* stage 2's W 1.5 so that the known TSPC dip on a held-high qb at the rising clock stays shallow.
* sel26 is a static register pin; a change of it disturbs at most one fb period.
* Cw_* are wire-load estimates until the block is drawn.
*
.subckt dilaro_counters vdd vss clk sel26 mc fb
* ---- program counter: three TSPC flip-flops (outputs are the inverted states) ----
Xf1 vdd vss clk q3b q1b dilaro_counters_tspc
Xf2 vdd vss clk d2 q2b dilaro_counters_tspc
Xf3 vdd vss clk q2 q3b dilaro_counters_tspc
* ---- true states ----
Xi1 vdd vss q1b q1 dilaro_counters_inv
Xi2 vdd vss q2b q2 dilaro_counters_inv
Xi3 vdd vss q3b q3 dilaro_counters_inv
* ---- D2 = not(Q1b or (Q2b and Q3)) ----
Xg2 vdd vss q2b q3 q1b d2 dilaro_counters_aoi21
* ---- swallow decode: mc = not((Q1b and t) or Q2), t = not(sel26 and Q3b) ----
Xgt vdd vss sel26 q3b t dilaro_counters_nand2
Xgm vdd vss q1b t q2 mc dilaro_counters_aoi21
* ---- fb: Q1 through two inverters, tapered (fan-out ~4 each) ----
XMan fbn q1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMap fbn q1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbn fb fbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbp fb fbn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_fbn fbn vss 2f
* wire-load estimates until the block is drawn
Cw_clk clk vss 4f
Cw_q1b q1b vss 1f
Cw_q2b q2b vss 1f
Cw_q3b q3b vss 1f
Cw_d2 d2 vss 1f
Cw_mc mc vss 3f
Cw_fb fb vss 3f
.ends dilaro_counters

* Positive-edge TSPC flip-flop, qb = not d sampled at the rising clk edge.
.subckt dilaro_counters_tspc vdd vss clk d qb
XM1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dilaro_counters_tspc

.subckt dilaro_counters_inv vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dilaro_counters_inv

* y = not(a and b)
.subckt dilaro_counters_nand2 vdd vss a b y
XMna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dilaro_counters_nand2

* y = not((a1 and a2) or b)
.subckt dilaro_counters_aoi21 vdd vss a1 a2 b y
XMn1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 y b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dilaro_counters_aoi21
