# Warm standby: three blocks drew current or floated in HOLD

**Seen.** benches/blocks/standby_blocks.sp (every block of the top as circuits/dilaro_pll.sp wires it, each on
its own supply, in the logic's HOLD: en_core = en_cp = 0, en_bias = 1, div_rst = 1, the reference running)
with the blocks as they were: the CML-to-CMOS converter drew 139 / 137 / 211 uA at tt / slow / fast, almost
half the standby's current; the fb divide-by-two's dynamic nodes had no defined level (42.6 uA at fast; at
tt 28.0 uA in one operating point and 0.0007 uA in another that differed only in a nodeset on the tank,
runs base-standby_blocks-tt and b4-standby_blocks-tt), so fb_cnt into the logic was undefined; vpreset
floated (0.60 / 0.10 / 0.63 V).

**Cause.** (a) dilaro_cml2cmos biases its AC-coupled first inverters at a replica's trip point: with the
prescaler off its outputs are static and every inverter of the converter sits at its trip point. (b)
dilaro_div2 had no reset: with fb held high by the counters' reset its TSPC nodes are held by leakage only.
(c) dilaro_bias turns its vpreset divider and buffer off with en_run, and nothing else drives vpreset.

**Fix.** (a) dilaro_cml2cmos gets en (the top's en_core): en = 0 opens the replica's loop and pulls vtr and,
through the bias resistors, both gates to vss, and cuts the keepers' NMOS sources, so every node sits at a
rail and out is high (the counters, held in reset, take either clock level). (b) dilaro_div2 gets rst,
dilaro_counters' qb-high reset; the top drives the fb one from div_rst (fb_cnt = 0 in HOLD) and ties the
reference's one to vss. One cell with a port rather than a second cell: the reference's copy with rst at
vss is the divider it was (its clk-to-q 0.66 ps shorter, below), and no new leaf block is listed. (c) a weak
res_high_po divider (2 x 0.9 Mohm, switched with en) holds vpreset at vdd/2, within 1.4 mV: 0.90 / 0.74 / 1.10 uA at
tt / slow / fast (the bias block's supply in the table), 1.6 / 1.3 / 2.1 uW.

## HOLD current by block (uA), standby_blocks.sp, before / after

Runs b4-standby_blocks-C (before: the same deck with the old instance lines) and n4-standby_blocks-C (after).

| block | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bias (dilaro_bias) | 20.78 | 21.68 | 20.68 | 21.42 | 21.38 | 22.48 |
| oscillator (parked) | 15.64 | 15.64 | 12.92 | 12.92 | 19.15 | 19.15 |
| retimer (dilaro_divsync, clocked) | 7.66 | 7.66 | 7.52 | 7.52 | 7.83 | 7.83 |
| prescaler | 0.014 | 0.014 | 0.120 | 0.122 | 0.002 | 0.002 |
| CML-to-CMOS | 138.97 | 0.0009 | 136.66 | 0.0062 | 210.76 | 0.0002 |
| counters | 0.005 | 0.002 | 0.022 | 0.022 | 0.0004 | 0.0003 |
| ref divide-by-two with Xri (clocked) | 11.65 | 11.70 | 11.33 | 11.39 | 11.94 | 11.99 |
| fb divide-by-two | 0.0007 (28.0, see Seen) | 0.0008 | 0.005 | 0.006 | 42.64 | 0.0002 |
| PFD | 0.035 | 0.025 | 0.153 | 0.134 | 0.004 | 0.004 |
| lock detector | 0.005 | 0.005 | 0.023 | 0.029 | 0.003 | 0.002 |
| pump (keep-alive) | 79.07 | 79.07 | 73.97 | 73.98 | 87.41 | 87.41 |
| filter | 0.002 | 0.002 | 0.011 | 0.011 | 0.0004 | 0.0004 |
| output buffer | 0.009 | 0.009 | 0.080 | 0.080 | 0.001 | 0.001 |
| total | 273.8 | 135.8 | 263.5 | 127.6 | 401.1 | 148.9 |
| power (uW) | 492.9 | 244.5 | 450.6 | 218.2 | 758.1 | 281.4 |
| fb_cnt / pclk / vpreset (V) | 1.8 / 0 / 0.596 | 0 / 1.8 / 0.899 | 1.71 / 0 / 0.102 | 0 / 1.71 / 0.854 | 1.89 / 0 / 0.634 | 0 / 1.89 / 0.944 |

After the change every gate node of the converter and of the fb divide-by-two is at a rail (a scratch copy of
the deck printing them, runs scr-standby_nodes3-C); the divide-by-two's three series-stack nodes (between
two off devices, no gate on them) sit at 0.5-1.7 V, as any stack does, and draw nothing.

## Running state, before / after

- Divider chain (benches/blocks/div_chain.sp, four cases a corner; runs base-div_chain-C, new3-div_chain-C):
  the fb period equal to N / fin and within 0.07 ps of it in every case before and after; the
  prescaler's latency (its output load, the converter's input) within 0.03 ps; the prescaler's input
  capacitance unchanged (18.09 / 18.97 / 17.31 fF); the converter's latency at most -0.3 / -0.3 / -0.5 ps
  (215.5 -> 215.2 ps at tt, 273.1 -> 272.9 at slow, 163.8 -> 163.4 at fast, f3906 N = 25); the counters'
  within 0.1 ps; the divide-by-two's supply +0.05 uA (its reset devices' junctions).
- The converter alone (a scratch deck, not a project bench: ideal CML levels vdd to vdd - 0.4 V, 781 MHz,
  20 fF; runs base-c2cprobe-C, new3-c2cprobe-C): delay rising / falling at tt 217.43 / 176.56 ->
  217.10 / 176.52 ps, slow 285.93 / 216.62 -> 285.74 / 216.56, fast 158.74 / 141.17 -> 158.32 / 141.12;
  out's 10-90 % edges within 0.02 ps; vtr within 0.04 mV; the input current's fundamental within 0.1 %.
- vpreset (benches/blocks/bias_dc.sp, which the project's netlist rule refuses for its supply ramp: run
  with ngspice on a folder that dilaro.spice prepared; runs base-bias_dc-C, new-bias_dc-C): 0.883478 ->
  0.883485 V (tt), 0.842651 -> 0.842656 (slow), 0.898916 -> 0.898938 (fast); the preset's settling to 1 %
  unchanged within 0.01 ns (89.4 / 139.9 / 49.6 ns at vctrl).
- The held filter's leak (benches/blocks/standby_hold.sp; runs base-standby_hold-C, new-standby_hold-C):
  slow 65.57 -> 65.60 pA; tt 0.016 and fast 0.008 pA both before and after.
- The reference's divide-by-two (benches/blocks/div_div2.sp, tt; runs base-div_div2-tt, new-div_div2-tt):
  period 12.8 ns, clk-to-q 211.07 -> 210.41 ps, duty 0.5009 -> 0.5011.
- The wake (tt): wake_release.sp, first fb edge less the next reference edge -6.67 -> -6.95 ps (runs
  base-wake_release-tt, new3-wake_release-tt); wake_fb.sp (the start hold fixes the tank's phase)
  fb1 7220.49 -> 7220.20 ps (runs base-wake_fb-tt, new3-wake_fb-tt); standby_wake.sp (the whole top, the
  tank's start free) wake error +16.2 -> +19.7 ps after the frequency correction, the filter's steps
  within 0.07 mV (runs base-standby_wake-tt, new3-standby_wake-tt). The whole top's figure moves with the
  free tank's start phase, which any change to the circuit perturbs; not separated by runs.

## Attempts that failed (the converter; scratch copies of the block in the probe deck above)

1. A switch in the replica's NMOS source (2 um): its drop lifted vtr by 3.4 mV and moved the delays by
   +4.9 / -3.6 ps at tt (run new-c2cprobe-tt). Fix: the switch between the replica's output and its input,
   where no DC current flows.
2. Switches in the bias resistors' vtr ends with the gates parked at opposite rails (the keepers then agree):
   the switch's nonlinear resistance between the gate's swing and vtr shifts the gate's mean. 1 um moved the
   rising delay +3.6 ps at tt (new2-c2cprobe-tt), 4 um +0.34 (scr-c2cA-tt), 8 um +0.79 at slow
   (scr-c2cD-slow), 16 um within 0.33 ps at every corner (scr-c2cE-C); transmission gates of 1 / 1 and
   1 / 2 um +6.6 and +3.8 ps at slow, an LVT 2 um +1.75, LVT 8 um +0.34, 1 um with 72 fF on the far end
   +19.6 ps (scr-c2cT11-slow, -T12-, -L2-, -L8-, -C1-). The 16 um switches, with the other additions, put
   the loop deck's junction area at 4114.8 um2, over the 4100 that tests/test_netcheck.py allows it (half of
   the netlist rule's 8000 um2, plus 100): test_the_loop_decks_areas_lie_under_their_bounds failed.
3. Both gates parked at vdd through vtr, the keepers' PMOS cut by a header (their fight otherwise): 2 um
   moved the delays +2.7 / -1.6 ps at slow, 4 um +1.4 / -0.9 (scr-c2cH2-slow, scr-c2cH4-slow).
   Fix taken: both gates at vss, the keepers' NMOS cut by a 2 um footer: within 0.2 ps at slow (4 um:
   0.07 ps; scr-c2cF2-slow, scr-c2cF4-slow), within 0.42 ps at every corner; the loop deck's junction area
   4096.5 um2.
4. The bench: at slow, with the converter parked at vss, the operating point failed (gmin and source
   stepping, "singular matrix: check node xvco.xva.p2") and ngspice's transient op gave the pump 67.8 uA
   instead of its settled 74.0 (run new3-standby_blocks-slow; standby_hold.sp's 1 ms run, bias, pump and
   oscillator together, 107.5 uA, agrees with 74).
   Fix: a nodeset on the tank (1.1 V); the operating point then completes by source stepping at every corner.
