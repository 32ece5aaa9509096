# The pump's bias held through the warm standby (issue 20, item 3): designed on the schematic, not drawn

Status (2026-12-22): a sample-and-hold of the pump's gate lines is designed and simulated on scratch
copies of the pump's and the bias block's schematics (block runs below). The drawn pump and the
schematics in the tree are unchanged, because the layout was not drawn in this session. The keep-alive
and its wake therefore remain (pending row pump-wake-hold). The last section lists what the drawing needs.

## What the wake does today

These are the committed schematics in benches/blocks/cp_wake.sp (en_cp held at 1, so the output current
can be seen). Figures are the current t ns after en_run's rise, less its value at 400 ns:

| corner | up at 50 ns | dn at 50 ns | up - dn at 50 / 100 ns | bias + pump supply in standby |
|---|---|---|---|---|
| tt   | +17.8 % | +9.5 %  | 8.3 / 4.9 % | 104.8 uA |
| slow | +13.7 % | +6.6 %  | 7.1 / 6.9 % | 99.3 uA  |
| fast | +16.9 % | +10.0 % | 6.9 / 2.4 % | 114.4 uA |

Runs: build/runs/cpC-base-wake-{tt,slow,fast}. On the extracted pump at tt (run build/runs/cpC-wake0-tt)
the figures are +17.1 % (up), +9.8 % (dn), 7.3 % (mismatch) and 105.0 uA. Both sets are larger than the
figures in the note on the keep-alive's wake, which were taken on 2026-12-20; the difference was not traced.

## Design

The principle has four parts:
- The run values of the sources' gates stay on the lines' own gate capacitance: about 6.7 pF of PMOS
  gates (80 units of W=20 L=0.5) and 3.4 pF of NMOS gates (80 units of W=5 L=1).
- The generator stops with ib_cp. The generator is the ibias diode, the vbp diode, the replica, the trim
  amplifier and the dummy buffer.
- Every branch on the held lines is opened.
- At the wake the branches close at once. The lines go back to the generator only after a delay that is
  longer than the bias block's own settling.

1. **Held lines.** vbph is the gate line of the 80 PMOS source units (base leg and bank); vbnh is the
   gate line of the 80 NMOS sink units. The replica (XRp, XRn), the vbp diode MPd, the trim amplifier's
   output and Cm stay on the generator's lines (vbp, ibias). The trim loop therefore closes on the
   generator alone while the lines are held. With the replica on the held lines, the loop would be open
   while they are held and would wind up.
2. **Hold switches.** Each is a transmission gate (each device W=1 L=0.15): one between ibias and vbnh,
   one between vbp and vbph. Each has half-size dummies on the held side (W=0.5, source and drain on the
   line, gates on the opposite phases) against charge injection. In the standby the devices are off with
   a reversed gate voltage, because the generator's side collapses away from the held value.
   - Dummies: without them the wake error was 0.71 / 0.53 % at fast; with them 0.52 / 0.45 % (runs
     cpC-h3w1-fast, cpC-h3w1d-fast).
   - Size: W=4 devices gave a faster trim loop but 1.8 % at the wake even with dummies, against 0.5 %
     (runs cpC-h3w4d-fast, cpC-h3w1d-fast).
3. **Cuts** (hc = 1): these follow the switches' opening at the entry and end at once at the wake.
   - The N dummy switches' gates gnd0 and gnd1 are forced low. Each gnd pull-up gets a PMOS header in
     series with it (2 x 12 um for the base slice, 30 x 4 um for the bank: twice the pull-ups' width, to
     keep gnd's rise), plus a 1 um pull-down.
   - The P dummy switches' gates gpd0 and gpd1 are forced high. Each gpd pull-down gets an NMOS footer
     under it (2 x 6 um, 30 x 2 um), plus a 1 um pull-up.
   - The output switches are off anyway, since en_cp = 0 in HOLD.
   - The replica's two switches, whose gates were tied to the rails, are driven by hc and hcb.
   - Both sides are cut. With only the N side cut (run cpC-x1-tt), the P bank charged dum to the supply
     in the standby. After the wake dum was still at 0.54 V at en_cp, and the up current was 30 % off.
4. **Control** (34 devices in the pump), from the new pin hold:
   - hold is buffered to hb1 and h1.
   - The release delay is a node x. A 1 um PMOS precharges x while hold = 1. After hold falls, three
     W=0.42 L=8 NMOS in series discharge it into a MOS capacitor (nfet W=10 L=5). A W=0.42 L=0.5 inverter
     detects the fall. The delay cell alone gives 194 / 297 / 121 ns at tt / slow / fast (runs
     build/runs/cpC-dly-{tt,slow,fast}).
   - hob = NOR(h1, x buffered) and ho = not hob, so the switches open two gates after hold rises.
   - hcb = NAND(h1, ho) and hc = not hcb.
   - Why a delay rather than en_cp: after en_run, ib_cp overshoots and settles slowly. It reads 25.9 uA
     2 ns after the rise, 21.3 uA at 31 ns, 19.8 uA at 50 ns and 18.6 uA at 120 ns, against 18.5 uA at the
     end (run cpC-x3-tt). Most of this comes from the prescaler's and buffer's mirror outputs
     reconnecting and kicking the core's vp: with those two always on (run cpC-x3A-tt) it is 21.0 uA at
     2 ns and 18.84 uA at 50 ns. So a release at en_cp (51 ns) would hand the lines a generator that is
     still 2-7 % high. A release at 30 ns left the lines 6-7 mV off at en_cp, and up and down were 5-15 %
     off (run cpC-x2-tt).
   - Why no latch on en_cp: the pump cannot tell the warm wake from the cold start's BIAS (en_core = 1,
     en_cp = 0 in both) without en_bias as well.
5. **Bias block.**
   - cp_hold = en AND NOT en_run, a NOR of enb and en_run, on a new output pin.
   - The keep-alive XMO1k is removed, so ib_cp = 0 in the standby.
   - XSO1's gate is delayed by two inverters (the second's pull-up W=0.42 L=8). This makes the pump's
     switches open before ib_cp stops at the entry. In a first control, whose switches opened about
     8 ns late, the lines took the generator's collapse: up -1.8 % and dn -4 % while held (run cpC-h1-tt).

**Pins.** dilaro_cp gains `hold` (after vctrl), and dilaro_bias gains `cp_hold` (after vpreset). The top
joins them. No logic pin is needed: en_bias = 1 with en_core = 0 already marks HOLD, and the cold paths
keep cp_hold at 0 (en_bias = 0 in OFF and SLEEP; en_core = 1 in BIAS).

**Known costs.**
- When HOLD ends into SLEEP or OFF, the sources run from the held lines into dum (about 1.7 mA) for the
  delay (0.12-0.3 us) before the lines follow the bias down.
- The standby's entry moves dum by about 70 mV; the buffer restores it before en_cp.

## Results (schematic, block runs of 2026-12-22)

Scratch deck (build/scratch/wake_h.sp, not kept in the tree):
- the operating point is in the run state;
- the standby starts at 20 ns (en_run and en_cp fall);
- the wake is at 1.02 us (en_run rises), and en_cp rises 51 ns later, as in the logic's WAKE;
- the run goes to 2.02 us;
- up is held on in one run and dn in another; the output is held at 0.9 V; tracking gear.

A reference deck is the same with en_run held at 1: the same en_cp step without a standby. It separates
the pump's own enable transient, which cp_enable.sp bounds at 2 % from 50 ns.

Currents are 1 ns averages. With trap, the ideal source's current rings point to point after the wake's
edges: a steady artifact of about ±10 uA at tt and fast that disappears with gear (runs cpC-dbg2-fast, cpC-dbg5-fast; no
device carries it). Single-point values, which the current cp_wake.sp takes, are therefore unreliable at
the 1 % level.

| corner | wake - reference, worst from en_cp + 1 ns (up / dn) | wake less end value, worst from en_cp + 4 ns (up / dn) | reference alone, same window (up / dn) | bias + pump supply in standby |
|---|---|---|---|---|
| tt   | 0.28 / 0.25 % | 0.28 / 0.59 % | 0.18 / 0.55 % | 21.4 uA |
| slow | 0.14 / 0.13 % | 0.39 / 0.36 % | 0.35 / 0.35 % | 20.6 uA |
| fast | 0.52 / 0.45 % | 0.27 / 1.13 % | 0.38 / 1.00 % | 22.4 uA |

Runs: build/runs/cpC-hold-{tt,slow,fast}; references build/runs/cpC-holdref-{tt,slow,fast}. Before en_cp
the output's average current is below 0.01 uA. With rough wire loads added for the check only (30 fF on
each control net, 50 fF on the generator's ibias and vbp; ngspice directly, since the netlist rule refuses
estimates in a drawn block), fast gives 0.58 / 0.49 % against the reference (runs cpC-holdcw-fast,
cpC-holdcwref-fast).

- **The aim** (after the 1 us standby of these runs). Up and down are within 1 % of their end values
  from 4 ns after en_cp's rise at tt and slow. At fast the sink is 1.13 % off 4-9 ns after en_cp; the
  same en_cp step without a standby gives 1.00 % there (the pump's own enable transient). The hold's own
  part is within 0.52 % at every corner. After the reset value's 52 us at slow it is about 1 % for the
  first 10 ns (below).
- **Standby supply.** Bias + pump fall from 99-114 uA to 21-22 uA: the bias block's core. The held
  pump's share is leakage.
- **The reset value's standby at slow** (52 us, the final design, 50 ps steps throughout; run
  build/runs/cpC-hold52-slow, against the 1 us run's reference shifted to its en_cp):
  - up: +1.03 % 4 ns after en_cp, +0.79 % at 9 ns and +0.20 % at 19 ns, so the worst from en_cp + 4 ns
    is 1.01 %; against the reference 0.94 % from en_cp + 1 ns;
  - dn: -1.36 % 1 ns after en_cp and -0.48 % at 4 ns, so the worst from en_cp + 4 ns is 0.39 %; against
    the reference 1.28 % at en_cp + 1 ns and 0.73 % at 4 ns;
  - the longer standby adds about 0.6 % for the first 10 ns after en_cp, against the 1 us standby (0.39 /
    0.36 %): the aim of 1 % from en_cp's rise on is just missed there (up - dn about 1.5 % for a few ns,
    under 0.8 % from 9 ns), against today's 7-8 % for 100 ns;
  - the standby supply of bias + pump after 52 us is 20.9 uA.
  An earlier cut (the switches without dummies and with weaker drivers) gave 0.67 / 0.23 % from
  en_cp + 4 ns after a 10 us standby, against 0.48 / 0.26 % after 1 us (runs cpC-h10-slow, cpC-h2-slow).
- **Droop at 105 C (slow),** the final design's held lines between 2 and 52 us of that run:
  - vbph -0.091 uV/us, vbnh +0.229 uV/us (the NMOS line now rises: its dummies' p+ junctions in the
    n-well leak into it; the earlier cut without dummies gave -0.088 / -0.019 uV/us, run cpC-hl-slow);
  - HOLD_MAX's reset value (16 x 256 cycles of 12.8 ns, 52.4 us): -4.8 / +12 uV;
  - its largest value (255 x 256 cycles, 835.6 us): -76 / +191 uV;
  - at the sources' gm/I of about 6.7 /V (PMOS) and 13 /V (NMOS) that is +0.05 % and +0.25 % of the
    currents at the largest HOLD_MAX (an estimate from gm/I, not a run of 835.6 us). The droop does not
    limit the hold; the wake's first 10 ns do.
- **The pump's other block figures** (schematic, tt unless stated, committed schematic against the hold):
  - cp_window's DC mismatch is unchanged: 0.3027 / 0.4723 / 0.2654 % at tt / slow / fast (runs
    cpC-base-cp_window-C, cpC-fin-cp_window-C).
  - cp_enable's worst |up - dn|: 0.239 -> 0.284 % (tracking) and 0.712 -> 0.754 % (acquisition) (runs
    cpC-base-cp_enable-tt, cpC-fin-cp_enable-tt).
  - PFD + pump + filter (pfd_cp_gears.sp) zero-charge offsets: -5.75 / -8.41 -> -6.06 / -9.13 ps, so the
    gear gap goes from 2.65 to 3.08 ps. Cause: the headers and footers on the dummy switches' gates (runs
    cpC-base-pfd_cp_gears-tt, cpC-fin-pfd_cp_gears-tt). Headers and footers twice as wide again (m = 4 / 60)
    give -5.95 / -8.95 ps, a gap of 3.00 ps (run cpC-finx4-pfd_cp_gears-tt).
  - The trim loop's vbp step (cp_trim.sp, run directly by ngspice since its deck injects into the pump's
    vrep), with vbp now the generator's node and the sources' line behind the switch:
    - overshoot 3.8 -> 0.15 % (tracking) and 0 -> 0.46 % (acquisition);
    - residue 20 ns after the step 4.4 -> 6.1 % and 1.0 -> 7.3 %;
    - 1 % settling 49 -> 46 ns and 21 -> 41 ns (runs cpC-base-cp_trim-tt, cpC-fin-cp_trim-tt).
    - W=4 switches gave 2.4 / 2.5 % residue and 52 / 26 ns (run cpC-holdw4-cp_trim-tt), at the cost of the
      wake above. The acquisition gear's slower trim is a cost to weigh when the layout is drawn.
- **The committed tree's pump bench.** `python3 benches/cp.py --corner tt --out build/runs/cpC-tt`
  (extracted pump, unchanged) gives mismatch_pct 0.3078, the same as a previous CI run of the tree
  (0.3078 / 0.4837 / 0.2679 % at tt / slow / fast).

## The schematic's changes (scratch copies; for the drawing)

In dilaro_cp (`.subckt dilaro_cp vdd vss ibias en acq up upb dn dnb vctrl hold`):

- XP0, XP1 gate vbp -> vbph; XN0, XN1 gate ibias -> vbnh.
- XRp, XRn and XCm stay on vbp and ibias.
- XRps gate vss -> hc; XRns gate vdd -> hcb.
- XGd0_n1/n2 and XGd1_n1/n2 sources vss -> gd0_f and gd1_f. XHd0_p1/p2 and XHd1_p1/p2 sources vdd -> hd0_h
  and hd1_h.

New devices:

```
XHd0_h hd0_h hc vdd vdd pfet w=12 l=0.15 m=2     XHd0_k gnd0 hc vss vss nfet w=1 l=0.15
XHd1_h hd1_h hc vdd vdd pfet w=4 l=0.15 m=30     XHd1_k gnd1 hc vss vss nfet w=1 l=0.15
XGd0_f gd0_f hcb vss vss nfet w=6 l=0.15 m=2     XGd0_k gpd0 hcb vdd vdd pfet w=1 l=0.15
XGd1_f gd1_f hcb vss vss nfet w=2 l=0.15 m=30    XGd1_k gpd1 hcb vdd vdd pfet w=1 l=0.15
XHi1  hb1 = not hold (p 1 / n 0.5 um)            XHi2  h1 = not hb1 (p 1 / n 0.5 um)
XHx_p x hb1 vdd vdd pfet w=1 l=0.15              XHx_n1..n3 x-hx1-hx2-vss, gate hb1, nfet w=0.42 l=8 each
XHx_c vss x vss vss nfet w=10 l=5                XHd1x xb = not x (p/n w=0.42 l=0.5)
XHq   xq = not xb (p 1 / n 0.5 um)               XHob  hob = nor(h1, xq) (p 4+4 series, n 2 // 2 um)
XHo   ho = not hob (p 4 / n 2 um)                XHcb  hcb = nand(h1, ho) (p 2 // 2, n 2+2 series um)
XHc   hc = not hcb (p 4 / n 2 um)
XSn_n ibias hob vbnh vss nfet w=1 l=0.15         XSn_p ibias ho vbnh vdd pfet w=1 l=0.15
XSp_n vbp hob vbph vss nfet w=1 l=0.15           XSp_p vbp ho vbph vdd pfet w=1 l=0.15
XSnd_n vbnh ho vbnh vss nfet w=0.5 l=0.15        XSnd_p vbnh hob vbnh vdd pfet w=0.5 l=0.15
XSpd_n vbph ho vbph vss nfet w=0.5 l=0.15        XSpd_p vbph hob vbph vdd pfet w=0.5 l=0.15
```

In dilaro_bias (`... vpreset cp_hold`):

- XMO1k is removed.
- XSO1 gate enrb -> enrd.
- New devices:

```
XHn   cp_hold = nor(enb, en_run)   (p 2 + 2 series, n 0.5 // 0.5 um)
XDr1  enr2 = not enrb  (p/n w=0.42 l=0.5)        XDr2  enrd = not enr2  (p w=0.42 l=8, n w=0.42 l=0.5)
```

## What drawing it needs (layout/dilaro_cp.tcl)

- **Row A.** The sources' poly bar is split: vbph under the 16 legs, vbp under the replica leg and MPd,
  with three gaps in the bar (bar contacts only inside a segment). Channel AB gets a vbph track: its height
  0.6*7 becomes 0.6*8, so everything below moves down by 0.6 um.
- **Row D.** Strip 1's bar is split (the replica's five fingers stay on ibias), and strip 2's bar goes to
  vbnh. Channel CD gets a vbnh track (0.6*11 becomes 0.6*12).
- **Replica switches.** In rows B and C the replica's switch gates leave the vss and vdd tracks for
  hc and hcb tracks.
- **Driver slices.**
  - The base slice's pair {ub0 eb e d0} becomes two pairs, since its shared vss and vdd regions become
    gd0_f and hd0_h.
  - In the bank's gpd1 and gnd1 ABBA pairs, the vss regions go to gd1_f and the vdd regions of gnd1's
    pull-ups go to hd1_h.
  - New pairs hold the headers, the footers and the 1 um forcing devices.
- **Control block.** The control block (the MOS capacitor included) and the two switches with their
  dummies sit by the array's right end, where vbp and ibias enter the corridor. hold is a metal2 port at
  the left edge.
- **After drawing.** `make layout-cp extract-cp` and `signoff run signoff/dilaro_cp.toml`. On the
  extraction, rerun PFD + pump + filter (the slices' gnd and gpd edges change: pump-gear-gap) and the
  adapted cp_wake at every corner. Change every deck that instantiates dilaro_cp or dilaro_bias (about
  twenty block benches and the top) for the two pins.
- **The adapted cp_wake.sp** needs:
  - the run, standby and wake order above;
  - a reference run with no standby;
  - 1 ns `meas avg` windows;
  - the figures: worst from en_cp + 1 ns against the reference, worst from en_cp + 4 ns against the end
    value, and the standby supply of bias + pump.
