# Dilaro blocks and ports

The project's copy of the shared design page, brought in step with the netlists and RTL (they are the
authority): the loop filter has a vdd port, clk_logic comes from the reference's falling edge, the logic
has two more modules and three more STATUS bits, and the blocks' currents and levels are those of their
files' headers. The last section lists every refinement.

Integer-N charge-pump PLL, SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd logic), 1.8 V +-5 %, -40..105 C.
fref = 156.25 MHz (Tref = 6.4 ns). N = 4*6 + S (4/5 prescaler, program count 6, swallow count S = 1 or 2): N = 25 -> 3.90625 GHz, N = 26 -> 4.0625 GHz.
Tracking gear: Icp, R -> 2 MHz. Acquisition gear: 16*Icp, R/4 -> 8 MHz at the same damping.
This page fixes names and ports; sizes, device choices and currents are the designers'. Where the
netlists and RTL have moved on, they are the authority and this page is brought in step in the same change.

```
 ref 156.25M ──┬──────────────► PFD ──up/dn──► CP (+acq legs) ──► LPF (R | R/4) ──vctrl──► VCO ◄── coil (pi, Q 10)
               │                 ▲                 ▲     ▲           ▲   ▲                    │ band[3:0]
               │                 │ fb              │ acq │ en        │ acq│ preset            ▼
               │            counters (TSPC) ◄── mc/out ── 4/5 prescaler (CML) ◄───────────────┤
               │            P=6, S=1|2 (sel26)                                                 └──► CML buffer ──► outp/outn
               ├─► inv ─► div2 (TSPC) ─► clk_logic 78.125M (on ref's falling edges) ─┐
 fb ───────────┴─► div2 (TSPC) ─► fb_cnt  ~78M ──────┴─► dilaro_ctrl (SystemVerilog, sky130_fd_sc_hd)
                                                          band[3:0] acq preset sel26 en_* lock status, registers
 beta-multiplier bias ──► every analog block's reference current
```

## Analog blocks: one subcircuit a file in circuits/ (SPICE or xschem), leaf blocks listed in signoff

| block | subckt | ports (in order) | notes |
|---|---|---|---|
| coil | dilaro_coil | a b ct vss | pi model, Q 10 at 4 GHz; outside every drawn block; in the top deck only |
| oscillator | dilaro_vco | vdd vss en vctrl b3 b2 b1 b0 ta tb | cross-coupled NMOS+PMOS pairs (the PMOS pair behind a header that en closes), MOS varactors on vctrl, 4-bit cap_mim_m3_1 bank (b3 = MSB); ta/tb are the tank nodes the coil and loads hang on; with en = 0 the tank is parked near its running common mode (transmission gates to a switched divider), so that the varactors' charge hardly moves at a stop or a start |
| start hold (not yet in the top) | dilaro_vcohold | vdd vss en ck ta tb | on the oscillator's tank: with en = 1 a clamp across ta-tb and a preset current through the coil until the second rising ck edge after en rises, then both open together, so the tank starts with that edge's phase; off while en = 0 |
| fine delay (not yet in the top) | dilaro_fdel | vdd vss ref c5 c4 c3 c2 c1 c0 refw | the reference delayed by a 6-bit code (inverters loaded by switched MOS capacitors, a thermometer decoder for the upper three bits): the clock of the start hold and of the divider's retimer at a wake |
| prescaler | dilaro_presc45 | vdd vss ibias inp inn mc outp outn | CML 4/5; mc = 1 divides by 5 |
| CML-to-CMOS | dilaro_cml2cmos | vdd vss en inp inn out | between prescaler and TSPC counters (may live in the prescaler file); en (the top's en_core) = 0 parks it with no static current, out high |
| counters | dilaro_counters | vdd vss clk sel26 mc fb | TSPC program counter (6) and swallow counter (1, or 2 when sel26 = 1); fb is the divided clock |
| divide-by-two | dilaro_div2 | vdd vss clk q rst | TSPC; one on ref gives clk_logic (rst tied to vss), one on fb gives fb_cnt (rst = div_rst: q = 0, static, while the divider is held) |
| PFD | dilaro_pfd | vdd vss ref fb up upb dn dnb | tri-state, two resettable flip-flops, AND reset with a delay (dead-zone free) |
| charge pump | dilaro_cp | vdd vss ibias en acq up upb dn dnb vctrl | current steering; dummy branch held at vctrl by a replica-biased unity-gain buffer; 15 switched acquisition legs (16x total) |
| loop filter | dilaro_lpf | vdd vss acq preset vpreset vctrl vc3 | vdd feeds only the inverters of its transmission gates' controls; C1 + R (R/4 when acq = 1), C2 shunt, R3-C3 pole; res_high_po and cap_mim_m3_1; preset ties vctrl to vpreset for band search |
| bias | dilaro_bias | vdd vss en en_run ib_cp ib_cml ib_buf vpreset | beta multiplier with start-up; vpreset is the band-search control voltage; en (the top's en_bias) runs the core and a keep-alive share of ib_cp (0.8 of 20 uA), en_run (the top's en_core) the rest: ib_cp whole, ib_cml, ib_buf, vpreset (the warm standby is en = 1, en_run = 0; vpreset is then held near vdd/2 by a weak divider, about 1 uA) |
| reference monitor | dilaro_refmon | vdd vss en ref lost | on en_bias: lost = 1 while the reference has stopped toggling (high or low) for longer than its detection time; two integrators that each reference level resets, their threshold crossings ORed; the logic's reference-loss reset synchroniser takes lost |
| output buffer | dilaro_cmlbuf | vdd vss ibias inp inn outp outn | CML; drives the lane serializer's clock input (state the load in the deck) |
| top | dilaro_pll | vdd vss ref outp outn + logic pins | includes the blocks; the coil sits here, outside any drawn cell |

Kit devices only: sky130_fd_pr__nfet_01v8 / pfet_01v8 (lvt where stated), cap_mim_m3_1, res_high_po,
MOS varactor (cap_var_lvt or an nfet in an n-well). No ideal source, switch, delay or amplifier inside or
between blocks; benches drive supplies, the reference and register pins only. Schematics are simulated with
junction areas (ad/as/pd/ps) and estimated wire loads; the drawn pump (dilaro_cp) carries no estimates, and
every bench simulates its extraction (capacitance only, its parallel fingers joined).

## Logic: rtl/, one module a file, top dilaro_ctrl, clocked by clk_logic (78.125 MHz)

| module | does |
|---|---|
| dilaro_seq | start-up sequencer: reset -> bias settle (8 cycles) -> band search (preset = 1, pump off) -> pump on under preset (4 cycles) -> acquisition -> tracking; standby and wake, warm (HOLD -> WAKE -> a warm loop) or cold (SLEEP -> the bias wait); parks on ref_oob; the acquisition time-out's restarts, RETRY in a row, then the park FAIL (STATUS2[5]); a restart at the cold wake's own edge makes the wake search; the bias enable en_bias; the divider's reset div_rst |
| dilaro_band_search | binary search of band[3:0]: counts fb_cnt edges over 512 clk_logic cycles against 512; keeps the highest code still too fast at vpreset (the lock point then lies below vpreset); flags ref_oob (too slow in band 0 by more than 3 counts, too fast in band 15 by more than 8, or no fb_cnt edge: a dead oscillator); each tolerance lies inside that end band's reach at every corner (band 0 reaches about 0.9 % upward at slow, band 15 at least 1.92 % downward, at fast), so a reference the search lets through can be locked and every other one is flagged |
| dilaro_gear | the gear: acq falls at the edge after locked rises, or GEAR_TIME cycles after the frequency coherence at the latest; hold_narrow forces acq = 0 throughout |
| dilaro_lock | lock detect: frequency coherence (windows of 2^k cycles in which every cycle counts exactly one fb_cnt edge; two good windows after an unjudged one) and the phase (pd_ok, the lock detector's level, 1 for SETTLE cycles in a row, and at least MIN_DWELL cycles since entering acquisition); a bad window while coherent drops lock, sets lol_sticky and re-enters acquisition; 32 cycles in a row without pd_ok while locked clear locked (no lol, the gear kept; a young warm lock falls at the first); in a warm loop pd_ok counts inside judged windows and the first judged window must end good; the acquisition time-out (no lock within 2^(t+5) cycles, t = LOCK_CFG[7:4], counted through losses of lock) restarts a loop that is not coherent (timeout_sticky) and only flags a coherent one (to_coh_sticky) |
| dilaro_sync2 | two-flop synchroniser of the lock detector's pd_ok (and of wsign, in dilaro_wcal) |
| dilaro_wcal | the warm wake's fine delay-line code wcode[6:0] (CAL_CODE): a successive approximation over trial wakes (the sequencer's CAL_PARK, CAL_WAKE, CAL_RUN), MSB first, on the sign flop's wsign (1 = fb late: the trial bit cleared) read at the 6th edge after div_rst's fall; after the first lock of a cold start (calibration enabled, no valid code; the locked pin held low until the calibrated warm wake's lock) and at a warm standby's wake with range_end or a run request; a step of one at every later warm wake (at the warm loop's edge E + 4), saturating at 0 and 127 with the sticky range_end; a cold wake, a restart and a cold standby keep the code, enable = 0 clears cal_valid |
| dilaro_standby | standby (pin or CTRL[1]), band code kept. Warm (HOLD), entered from the locked tracking gear when HOLD_MAX != 0: en_bias stays 1, en_core = en_cp = 0, preset 0 (the filter floats at its locked voltage), acq 0, div_rst 1; after HOLD_MAX x 256 cycles it goes on cold. Warm wake (WAKE, the WAKE_WAIT register's reference cycles rounded up to clk_logic cycles, 4 at reset): en_core 1, div_rst falls at E-1, en_cp and a warm loop from E: the tracking gear from its first edge, locked by WARM_SETTLE. The reference lost in HOLD (ref_lost): SLEEP once it is back, the wake cold. Cold (SLEEP, from any other state): everything off, en_bias 0, preset 1; the wake skips the search and starts in acquisition with the kept band; STATUS2[3] says which wake ran |
| dilaro_regs | register block |
| dilaro_fbcount | the one crossing of fb_cnt into clk_logic's domain: a Gray counter in fb_cnt's domain, two flops a bit |
| dilaro_rst_sync | reset synchroniser (asynchronous assert, synchronous release), one per clock domain, and one on clk_logic that ref_lost clears (the lock detect's and the gear's reset, and the sequencer's and STATUS2[6]'s view of the loss) |

Top pins: clk_logic, fb_cnt, rst_n, standby (pin, ORed with the register bit), pd_ok (the lock detector
dilaro_lockdet's level: 1 when the PFD's last two reference cycles had fb - ref inside its window; steady at
clk_logic's rising edges, taken through a two-flop synchroniser), ref_lost (the reference monitor
dilaro_refmon's level, asynchronous: 1 while the reference has stopped), wsign (the warm wake's sign flop,
asynchronous: 1 = fb late at the last comparison; no source in the top yet), reg_we, reg_addr[3:0], reg_wdata[7:0]
-> reg_rdata[7:0], band[3:0], acq, preset, sel26, en_core, en_cp, en_bias (1 = the bias block's core and
the pump's bias lines on: in every state but OFF and cold standby, alone in warm standby), locked,
ref_oob, div_rst (active high: holds the divider, prescaler and counters, in reset; 1 while en_core = 0,
and 1 for exactly one clk_logic cycle from edge E-2 to edge E-1 when the preset falls at edge E; the
analog side retimes it onto a reference rising edge and releases the divider there, so the loop starts
in phase with the reference; through the search and the pump wait the divider runs; on a warm wake it
stays 1 through WAKE and falls at edge E-1 before the warm loop's edge E, where en_cp rises: the
divider's first fb edge, a reference period after its release, reaches the PFD before the pump runs),
wcode[6:0] (the warm wake's fine delay-line code, CAL_CODE; to no block of the top yet).

Sequencer states and pins (dilaro_seq; every pin from a flop, set at the edge that enters the state):

| state | en_bias | en_core | en_cp | preset | acq | div_rst | left for |
|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 1 | 0 | 1 | BIAS at enable |
| BIAS | 1 | 1 | 0 | 1 | 0 | 0 | the search point after 8 cycles |
| SEARCH | 1 | 1 | 0 | 1 | 0 | 0 | PUMP with the band, or OOB |
| PUMP | 1 | 1 | 1 | 1 | 0 | 0 (1 for its 3rd cycle) | LOOP after 4 cycles |
| LOOP | 1 | 1 | 1 | 0 | the gear | 0 | HOLD (standby, locked, acq 0, HOLD_MAX != 0), SLEEP (any other standby), the search point at a time-out's restart, FAIL at the time-out after RETRY restarts, CAL_PARK at the lock in the tracking gear with calibration enabled and no valid code |
| OOB | 1 | 1 | 0 | 1 | 0 | 0 | restart, standby, enable = 0 |
| FAIL (no lock: the time-out's retries used up) | 1 | 1 | 0 | 1 | 0 | 0 | restart, standby (the wake searches), enable = 0 |
| SLEEP (cold standby) | 0 | 0 | 0 | 1 | 0 | 1 | BIAS at the wake |
| HOLD (warm standby) | 1 | 0 | 0 | 0 | 0 | 1 | WAKE at the wake (CAL_PARK with calibration enabled and no valid code, range_end or a run request); SLEEP after HOLD_MAX x 256 cycles or at restart |
| WAKE (warm wake) | 1 | 1 | 0 | 0 | 0 | 1 (0 for its last cycle) | a warm LOOP after 4 cycles (WAKE_WAIT) |
| CAL_PARK (calibration: a trial's park, the trial code set) | 1 | 0 | 0 | 0 | 0 | 1 | CAL_WAKE after 2 cycles (WAKE once the code is final) |
| CAL_WAKE (a trial wake) | 1 | 1 | 0 | 0 | 0 | 1 (0 for its last cycle) | CAL_RUN after 4 cycles (WAKE_WAIT) |
| CAL_RUN (the trial runs, the pump off) | 1 | 1 | 0 | 0 | 0 | 0 | CAL_PARK after 5 cycles (the decision at the 6th edge after div_rst's fall) |

enable = 0 goes to OFF from every state.

Registers (8 bits, write synchronous to clk_logic):

| addr | name | bits |
|---|---|---|
| 0 | CTRL (reset 0x00) | 0 enable, 1 standby, 2 hold_narrow (fallback: narrow gear only), 3 sel26, 4 band_force, 5 restart (a one-cycle pulse, reads 0); a write that changes sel26 restarts as bit 5 does (the band and lock found for one N do not hold for the other: the search again, or BAND_SET under band_force; in standby the wake then searches) |
| 1 | BAND_SET (reset 8) | 3:0 band used when band_force = 1 |
| 2 | GEAR_TIME (reset 64) | the longest acquisition dwell, in clk_logic cycles from the frequency coherence (0 acts as 1) |
| 3 | LOCK_CFG (reset 0x53) | 3:0 k: coherence windows of 2^k cycles; 7:4 t: the acquisition time-out, 2^(t+5) cycles in the loop without lock (t = 5: 1024 cycles, 13.1 us): a loop that is not coherent restarts (STATUS2[2], up to RETRY times in a row, then FAIL), a coherent one only sets STATUS2[4]; 0: none |
| 4 | STATUS (read) | 0 locked, 1 search_done, 2 ref_oob, 3 lol_sticky (write 1 to clear), 4 acq, 5 osc_dead, 6 osc_too_slow, 7 osc_too_fast |
| 5 | BAND (read) | 3:0 band in use |
| 6 | SETTLE (reset 38) | K: cycles in a row with pd_ok = 1 (and d = 1) before locked rises (0 acts as 1) |
| 7 | STATUS2 (read) | 0 pd_ok (synchronised), 1 coherent (frequency), 2 timeout_sticky (the acquisition time-out fired with the loop not coherent: a restart, or FAIL; write 1 to clear), 3 wake_cold (read only: set at a wake that took the cold path after a standby, SLEEP -> BIAS; cleared at a warm wake, HOLD -> WAKE, and by enable = 0), 4 to_coh_sticky (the time-out fired with the loop coherent: no restart; write 1 to clear), 5 lock_fail (read only: the sequencer in FAIL), 6 ref_lost_sticky (the reference was lost: the reference monitor's ref_lost through its reset synchroniser; write 1 to clear); 7 reads 0. A write clears a sticky bit only where it writes 1; a set and a clear in the same cycle leave it set |
| 8 | MIN_DWELL (reset 65) | the shortest acquisition dwell: locked (and with it the gear change) waits until this many clk_logic cycles have passed since entering acquisition (the preset's release or a loss of lock); 0: no wait. A value at or above the time-out's 2^(t+5) cycles lets the time-out fire first |
| 9 | HOLD_MAX (reset 16) | warm standby's longest stay, in units of 256 clk_logic cycles (3.2768 us; 16: 52.4 us): after that many cycles in HOLD (HOLD_MAX as it stood at HOLD's entry; a write during HOLD counts from the next standby) the standby goes on cold (SLEEP: bias off, preset on); 0: no warm standby, every standby cold |
| 10 | WARM_SETTLE (reset 8) | WK: cycles in a row with pd_ok = 1 (and d = 1), counted inside judged coherence windows, before locked rises in a warm loop, which waits besides for its first judged window to end good (0 acts as 1) |
| 11 | RETRY (reset 3) | 3:0 the acquisition time-out's restarts in a row (no lock between them) before the sequencer parks in FAIL; 0: the first time-out parks; the count is cleared by locked, a host restart (CTRL), standby and enable = 0 |
| 12 | WAKE_WAIT (reset 8) | the warm wake's wait from en_core to the warm loop (en_cp), in reference cycles, rounded up to whole clk_logic cycles (two reference cycles each), one clk_logic cycle at least: 8 = 4 cycles, 51.2 ns |
| 13 | CAL_CODE (reset 0x00) | the warm wake's fine delay-line code (the wcode pins): read 6:0 the code, 7 cal_valid (a code learned by a calibration or written); write: 6:0 the code and cal_valid = 1 (the host's seed; it ends a calibration under way). enable = 0 clears cal_valid and keeps the code; a restart, a cold standby and a cold wake keep both |
| 14 | CAL_CTRL (reset 0x01) | 0 cal_dis (1: no calibration standby and no per-wake step, the code stays as written; reset 1 while the top holds neither the fine delay line nor the sign flip-flop, so that wsign has no source: a calibration would then walk the code to 127), 1 cal_run (write 1: the next warm standby's wake calibrates; reads 1 until that calibration starts), 2 range_end (read only: a per-wake step went past 0 or 127, sticky; the next warm standby's wake then calibrates; write 1 to clear, and a calibration's end clears it), 7:3 read 0 |
| 15 | (none) | read 0, writes ignored |

The lock and gear rule (rtl/dilaro_lock.sv, dilaro_gear.sv; its twin dilaro.model.GearLogic, edge for
edge), from the preset's release at edge P:
- coherence: windows of 2^k cycles; a window is good when every d (fb_cnt edges a cycle, three edges
  late through the crossing) is 1; the first window is not judged; coherent at the end of the 2nd good
  window in a row (P+24 with k = 3);
- locked: at the edge after one where coherent = 1, pd_ok (two edges late through its synchroniser)
  and d = 1 have held SETTLE cycles in a row, and MIN_DWELL cycles have passed since entering
  acquisition (the dwell's own count, from P or a loss of lock: P+MIN_DWELL+1 at the earliest): locked means the
  phase has stayed inside the lock detector's window for K cycles with the frequency coherent, and the
  acquisition gear has run long enough for its own tail;
- the gear: acq falls at the edge after locked rises, or at P+24+GEAR_TIME if the phase never settles
  (GEAR_TIME the longest dwell); locked may then rise later in the tracking gear;
- loss of lock: a window that fails while coherent clears coherent and locked, pulses lol
  (lol_sticky) and returns to acquisition;
- the phase out of the window while locked: locked falls at the 32nd edge in a row without pd_ok
  (410 ns), with no lol: the frequency is still coherent, the gear stays in tracking, and locked rises
  again after SETTLE (WARM_SETTLE in a warm loop) cycles in a row of pd_ok; a reference phase step in
  the tracking gear that leaves the window for less than that drops nothing; STATUS2 shows pd_ok as it
  stands;
- the warm loop (after a warm wake): the tracking gear (acq = 0) from its first edge; the frequency
  coherence taken as held from before standby (coherent = 1 from the start; the first window is not
  judged, every later one is, and a bad one is a loss of lock); pd_ok counted only inside judged
  windows (from edge 2^k + 1: the first window's pd_ok may judge the cycles in which the divider was
  held, or the detector's state from before standby), and locked at the edge after WARM_SETTLE
  cycles in a row of pd_ok and d = 1 there once the first judged window has ended good, with no
  MIN_DWELL: at edge max(2^k + WARM_SETTLE, 2^(k+1)) + 1 after the warm loop's start at the
  earliest (edge 17, 218 ns, at the reset values). A young warm lock (fewer than 32 edges old) falls
  at the first edge without pd_ok (no lol, the gear kept) and rises again by the same rule: a lock
  declared on a phase that then leaves the window was no relock. What locked claims in a warm loop is
  the phase inside the detector's window (+-31 to +-64 ps over the corners) for WARM_SETTLE cycles
  and the frequency coherent over a judged window, not the 10 ps of the relock rows, which are
  measured on the phase itself (the model's relock and the loop bench's, one definition: within
  10 ps of the settled error and staying, timed from the standby pin's fall). A loss of lock in a
  warm loop makes it a cold one from there;
- the reference's loss (the reference monitor's ref_lost, through the reset synchroniser u_rst_ref):
  the lock detect and the gear reset at once, with no clock edge (locked and acq fall); once the
  reference is back, the sequencer sees it for two edges at least: a warm standby goes to SLEEP (its
  timer stood still while the reference was gone, so the float was not bounded) and its wake is
  cold; a running loop (LOOP, the pump wait, WAKE) with a kept band goes through the preset and the
  pump wait into acquisition with that band; elsewhere the search runs again; STATUS2[6] is set;
- the acquisition time-out: the cycles in the loop with locked = 0 are counted (cleared by locked and
  outside the loop only: a loss of lock leaves the count, so a loop that keeps slipping, coherent
  between its slips, reaches it too); with t = LOCK_CFG[7:4] > 0, at P + 2^(t+5) without lock the
  time-out fires, and again every 2^(t+5) cycles while there is still no lock. With the loop coherent
  (coherent = 1 and no loss of lock since the interval's midpoint, 2^(t+4) cycles: at t = 5 any loop
  0.2 % or more off slips within that) it sets to_coh_sticky (STATUS2[4]) and nothing restarts: the
  loop is locked in all but the detector's window (a static phase error outside it) and may still
  lock. Otherwise (never coherent, or slipping: a reference or forced band out of reach, a fault) it
  sets timeout_sticky (STATUS2[2]) and the sequencer restarts at the next edge as CTRL's restart does
  (the search, or BAND_SET under band_force), RETRY times in a row (3 at reset: four releases of
  13.1 us, with a 33.8 us search before each restart, 154 us in all; under band_force 53 us), then parks in FAIL (STATUS2[5];
  the pump off under preset) until the host restarts, takes standby or disables: a loop that never
  locks does not drive the pump forever, nor restart forever. 1024 cycles at reset is three times the
  slowest lock the model gives (the fallback's 4.1 us at slow). The twin counts it too; the model's
  runs end at a restarting time-out without lock and run on past a coherent one (no lock either).
No count of edges is summed any more (with every d = 1 the count of a window is exact): the count
tolerance and its adder, the logic's critical path into lol, are gone.

SETTLE's reset value is the model's (dilaro.model.lock_run, the lock_time start: preset band, +-1 %,
N = 25 and 26): the window (tens of ps) is far wider than the residue the gear change may leave, since
the tracking gear turns a residue into an excursion about four times as large (its zero R C1 is four
times the acquisition gear's); K is the acquisition gear's settling from the window's edge to about
2.5 ps. The lock detector dilaro_lockdet's window, from its schematic block runs
(build/runs/lockdet-win3-{tt,slow,fast}): +-43.9 ps at tt, +-63.9 ps at slow, +-31.4 ps at fast, judging
the last two reference cycles (its history stage ANDs them: the model's lockdet_cycles = 2). With that
window and the block runs build/runs/lgc-blk-{tt,slow,fast}, the model's lock_time (the worst of N = 25
in band 9 / 7 / 10 and N = 26 in band 4 / 3 / 5 at tt / slow / fast, each from +1 % and -1 %) by K:

| K | 33 | 37 | 38 | 39 | 40 |
|---|---|---|---|---|---|
| slow | 1.37 us | 1.152 us | 0.963 us | 0.976 us | 0.989 us |
| tt | | | 0.861 us | | |
| fast | | | 0.822 us | | |

K = 38 (486 ns) is the reset value. For the model's lock time the slow corner sets it, whose window is
the widest. On the whole transistor loop the slow corner with K alone did not settle before the loop
bench's step: its window is so wide that K's count ends while the acquisition gear's tail still runs.
MIN_DWELL (reset 65, 832 ns from the preset's release) covers that tail at every corner (the design
note "Logic: dropping the gear as the phase entered the lock detector's window made the lock slower",
its last parts): with it the model, from the loop bench's start, drops the gear 848 ns after the
release at every corner and leaves the slow corner's drift before the step at 0.64 ps (2.36 ps
without), while the lock_time start's worst stays 0.963 / 0.861 / 0.848 us at slow / tt / fast. It sits at the
edge of a cliff: one cycle less (37) drops the gear before the slow corner's acquisition has settled
and the lock time jumps to 1.15 us; each cycle more adds about 12.8 ns. 0.963 us leaves 37 ns under
the 1 us row, the best this filter gives: the slow corner's acquisition tail (R_acq C1 = 213 ns) sets
a floor of about 0.95 us there whatever the detector (the design note "Logic: dropping the gear as
the phase entered the lock detector's window made the lock slower" holds the runs).

## Model: a Python package, sampled in time at the reference edges (numpy, scipy, control)

Inputs per corner, from block runs that CI makes at that corner: Icp up and down in each gear (and their
mismatch and leakage), R, C1, C2, R3, C3 as netlisted, f(vctrl) and Kvco for each band, the charge that the
gear switch injects into the filter, the PFD reset pulse width, divider delay, and device noise from .noise.
Outputs: the rows of shared/lock/signoff/dilaro.limits.toml named model.*; it closes the cocotb logic bench.

## Benches named by the limits file

model (command, every block in cell: block runs + model), loop (command: the corner's whole transistor deck
+ comparison with the model), match (short mismatch bench: PFD + pump + filter), logic (cocotb, no_corners),
flow (OpenROAD stock flow, no_corners).

## In step with the first cut (what the netlists and RTL now do)

- Bias currents: dilaro_bias sources ib_cp = 20 uA, ib_cml = 50 uA, ib_buf = 50 uA into diode-connected
  NFETs of the pump, prescaler and output buffer; vpreset is about vdd/2 from a buffered divider.
- The oscillator has no bias pin: its tail mirrors a kit-resistor reference inside it.
- The prescaler takes the tank AC-coupled (100 fF a side) into a replica-biased clock buffer.
- The loop bench's logic is dilaro_ctrl, the whole logic, co-simulated under Icarus (benches/cosim/ctrl.inc):
  pins clk_logic fb_cnt rst_n pd_ok ref_lost -> band[3:0] acq preset sel26 en_core en_cp en_bias locked ref_oob div_rst
  (wsign tied low in the Icarus top, wcode open: the top has no block for them yet), through kit
  sky130_fd_sc_hd buffers; the bench's register writes (CTRL, BAND_SET) are made by a driver in the Icarus
  top, standing for the host.
- clk_logic: the top inverts the reference ahead of its divide-by-two, so clk_logic's rising edges fall
  half a reference period from the PFD's edges (the lock detect's phase-coherence count needs it).
- The band search runs with the pump off; the pump is enabled after it and settles 4 cycles under preset.
- GEAR_TIME resets to 64 (0.82 us), now the longest dwell from the frequency coherence (the gear drops
  when locked rises): with 16 the gear changed before acquisition had settled
  (docs/notes/logic-gear-before-settled.md); with 48 the model left 6.5 ps of acquisition residue at the
  slow corner, 2.1 ps with 64 (docs/notes/logic-gear-time-slow.md).
- The pump's acquisition bank stays on in the tracking gear, its current steered to the dummy node.
