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
* TSPC flip-flop (dilaro_counters_tspch / _tspcl: the nine-transistor true single-phase clock
* flip-flop, each with its reset devices, see Reset below):
* stage 1 p-latch (x = not d while clk low), stage 2 precharged n-stage (y = d while clk high),
* stage 3 (qb = not y while clk high, held while clk low). NMOS 0.84-1 um, PMOS 1.26-2 um, L 0.15:
* about 100 ps clk-to-q at tt, ample for a 1.25 ns clock. Stage-3 NMOS stack is kept at W 1 against
* stage 2's W 1.5 so that the known TSPC dip on a held-high qb at the rising clock stays shallow.
* sel26 is a static register pin; a change of it disturbs at most one fb period.
*
* Reset (rst, active high, from dilaro_divsync's drst: released a fixed delay after a reference rising
* edge, together with the prescaler, which dilaro_divsync's prst holds in its state 100 just before):
* while rst = 1 the counter is held, statically and at either level of its clock (which runs while
* the prescaler runs), in the state Q1 Q2 Q3 = 100, with mc = 1 and fb high. 100 is the state the
* counter enters at its fb rising edge, so the release acts as that edge and the first fb rising edge
* after it comes one program-counter cycle later, at the sixth counter clock edge: the 22nd prescaler
* input edge after E1, the first that the prescaler takes after the release (one input period from
* the prescaler's held 100 to its first output edge, then prescaler cycles of 5 4 4 4 4, at N = 25 and
* at N = 26; see dilaro_presc45's reset). With the release latency (dilaro_divsync's 0.26 ns at tt,
* the wait for E1, 0-1 input period, and the divider's ~0.5 ns from E22 to fb) that is N input
* periods after the releasing reference edge within about one input period, so the first fb edge
* lands on the next reference rising edge. Measured (benches/blocks/div_release.sp, the chain with
* dilaro_divsync, ideal 3.90625 / 4.0625 GHz sine, eight phases of it over one input period), first fb
* edge less the next reference edge, N = 25 / N = 26: tt -7..+215 / -245..-31 ps, slow +193..+416 /
* -45..+168 ps, fast -180..+44 / -384..-169 ps (runs build/runs/divrel2-tt, divrel3-slow,
* divrel2-fast); the spread over the phases is the input period's quantisation (213-224 ps, 7/8 of a
* period); every case counts N from the first edge on, the first three periods within 7.5-12.6 ps of
* N / fin (the CML-to-CMOS converter's coupling settling after the prescaler's hold).
* Why fb is high while held: fb = Q1 is low in only three consecutive states of six (011 001 000), so a
* held state with fb low gives the first fb rising edge after at most three counter clocks, 10 input
* periods after the prescaler starts (about 3.4 ns after the releasing edge, half a reference period
* off, the PFD's worst phase). fb holds high as a static CMOS level; its falling edge after the
* release (third counter clock) does nothing in the PFD, which acts on rising edges only.
* Held state, per flip-flop (qb outputs q1b q2b q3b = 0 1 1):
*   Xf2, Xf3 (dilaro_counters_tspch, qb forced high): a PMOS (gate rst) in series with the stage-2
*   precharge PMOS and an NMOS (gate rst) from y to vss hold y low, so qb is pulled high by stage 3's
*   PMOS and its NMOS stack is off: static, with no contention, whatever clk and x do. Xf2 is the one
*   flip-flop whose input disagrees with the held state (d2 = 1 in 100).
*   Xf1 (dilaro_counters_tspcl, qb forced low): an NMOS (gate rst) pulls qb low and a PMOS (gate rstb)
*   holds y high. Contention-free because the held state makes d1 = Q3b = 1, so stage 1's NMOS holds x
*   low and stage 2's evaluate stack is off whatever clk does: no series device enters the clk-to-q
*   path.
*   The self-correcting D2 and the swallow decode are unchanged.
* Reset devices: NMOS 0.42 um (minimum), PMOS 0.42 um on y of Xf1, series precharge PMOS 2 um (the
* precharge has the clock's whole low phase, at least two prescaler input periods, to finish), rstb
* from one local inverter (n 0.42 / p 0.84 um), so the block needs rst only. They add about 0.5 fF of
* junction to y and qb each; the clk-to-q path (the evaluate stack and stage 3) is unchanged.
* Load on rst: two 2 um PMOS gates, three 0.42 um NMOS gates and the rstb inverter, about 8 fF, plus
* Cw_rst. Timing: the prescaler's first output edge (counters' clk rising) comes at least one input
* period plus the prescaler and CML-to-CMOS delays (about 0.55 ns) after rst falls, with clk low since
* the prescaler's hold (its outp low): the reset devices are off within about 50 ps of rst's fall,
* and y precharges through the series PMOS in the rest of that low phase.
* With rst tied to vss the block is the counter it was (the reset devices off, their drains as loads).
* Cw_* are wire-load estimates until the block is drawn.
*
.subckt dilaro_counters vdd vss clk sel26 mc fb rst
* ---- program counter: three TSPC flip-flops (outputs are the inverted states) ----
Xf1 vdd vss clk q3b q1b rst rstb dilaro_counters_tspcl
Xf2 vdd vss clk d2 q2b rst dilaro_counters_tspch
Xf3 vdd vss clk q2 q3b rst dilaro_counters_tspch
* ---- local complement of the reset ----
XMrn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
Cw_rst rst vss 2f
Cw_rstb rstb vss 1f
.ends dilaro_counters

* Positive-edge TSPC flip-flop, qb = not d sampled at the rising clk edge; rst = 1 holds qb high
* (y held low: series PMOS in the precharge, NMOS from y to vss).
.subckt dilaro_counters_tspch vdd vss clk d qb rst
XM1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr1 n4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 y clk n4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMr2 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dilaro_counters_tspch

* Positive-edge TSPC flip-flop, qb = not d sampled at the rising clk edge; rst = 1 (rstb = 0) holds
* qb low (NMOS from qb to vss, PMOS from vdd to y). Contention-free only where the held state has
* d = 1 (stage 1 then holds x low, so the evaluate stack is off): the counter's Xf1 in state 100.
.subckt dilaro_counters_tspcl vdd vss clk d qb rst rstb
XM1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMr1 y rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 qb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dilaro_counters_tspcl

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
