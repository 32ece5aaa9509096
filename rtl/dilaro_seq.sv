// dilaro_seq: start-up sequencer, standby and wake, restart, and the parked state of a reference out
// of band.
//
// States and what the analog pins see in each (every pin from a flop, set at the edge that enters
// the state):
//   OFF     enable = 0 (and after reset): en_core = en_cp = en_bias = 0, preset = 1, acq = 0.
//   BIAS    en_core = 1 (bias, oscillator, divider on), preset = 1, pump off, for BIAS_WAIT cycles:
//           the bias block's preset voltage settles in 30-90 ns over the corners (bias bench:
//           55 / 89 / 29 ns at tt / slow / fast), so BIAS_WAIT = 8 cycles = 102.4 ns.
//   SEARCH  the band search (dilaro_band_search) with preset = 1 and the pump off (en_cp = 0): the
//           pump's pulses would fight the preset switch and move the control voltage the search
//           measures at. The band pins show the code under trial.
//   PUMP    en_cp = 1 with preset = 1 still holding the filter, for PUMP_WAIT cycles: the pump needs
//           about 50 ns after en to bring its sources and sinks up together, so PUMP_WAIT = 4
//           cycles = 51.2 ns. The pump waits in the tracking gear (acq = 0), whose pulses disturb
//           the held control line a sixteenth as much as the acquisition gear's.
//   LOOP    preset = 0: the closed loop; acq = 1 from this edge (dilaro_gear), lock detect runs
//           (dilaro_lock), the gear drops to tracking by the rule.
//   OOB     the search flagged the reference outside every band, or a dead oscillator: ref_oob = 1,
//           en_cp = 0, preset = 1, no lock detect (locked = 0); en_core stays 1. Parked until
//           restart, enable = 0 or standby (the wake then searches again).
//   FAIL    the acquisition time-out (dilaro_lock's timeout: no lock, the loop not coherent) came
//           once more after RETRY time-out restarts in a row: lock_fail = 1 (STATUS2[5]), the pins
//           as in OOB (en_cp = 0, preset = 1, acq = 0, locked = 0, en_core 1), the band forgotten.
//           Parked until restart, enable = 0 or standby (the wake then searches again).
//   SLEEP   cold standby: en_core = en_cp = en_bias = 0, preset = 1, acq = 0, band pins kept; the
//           wake runs the cold path (BIAS, the kept band, PUMP, acquisition).
//   HOLD    warm standby: en_bias = 1 (the bias block's core and the pump's bias lines stay on),
//           en_core = en_cp = 0 (oscillator, divider and pump off), preset = 0 (the filter floats at
//           its locked voltage), acq = 0, div_rst = 1, band pins kept. Entered only from LOOP when
//           sleep rises with locked = 1 and acq = 0 (the locked tracking gear; with hold_narrow the
//           locked state counts too) and HOLD_MAX != 0; sleep from any other state goes to SLEEP.
//           A standby timer counts the cycles in HOLD: after HOLD_MAX x 256 of them (HOLD_MAX as it
//           stood at the entry) the state goes to SLEEP: HOLD_MAX bounds how long the floating
//           filter's leak may act before a warm relock, and past it the bias is turned off too.
//           restart in HOLD forgets the band and goes to SLEEP; enable = 0 goes to OFF. The
//           reference's loss (ref_gone, below) in HOLD goes to SLEEP keeping the band: the timer
//           stood still while the reference was gone, so HOLD_MAX no longer bounds the float, and
//           the wake is the cold one.
//   The reference's loss (ref_gone: 1 from the reference monitor's ref_lost until the second edge
//   after it falls, dilaro_ctrl; the lock detect and the gear are reset by it at once): in HOLD, to
//   SLEEP (above); in LOOP, PUMP or WAKE with a kept band, to PUMP with it (the preset holds the
//   filter again, which the pump ran on fb alone while the reference was gone, then the acquisition
//   by the cold rule; from WAKE wake_cold is set, since the wake took the cold path); in BIAS the
//   bias wait runs on; otherwise (SEARCH, OOB, FAIL, or no kept band) the search again, as a restart
//   (the band forgotten). ref_gone holds for two edges at least: the second edge repeats the first's
//   step (PUMP's wait starts again, the search restarts), so the wait counts from the last.
//   WAKE    warm wake (sleep fell in HOLD): en_core = en_bias = 1, en_cp = 0, preset = 0, acq = 0,
//           div_rst = 1, for W cycles, W = the WAKE_WAIT register (reference cycles) rounded up to
//           whole clk_logic cycles, at least 1 (reset value 8 reference cycles: W = 4, 51.2 ns: the
//           tank's start to full swing, and the pump's bias lines), then LOOP as a warm loop (loop_warm): acq = 0 from its
//           first edge (the tracking gear, no acquisition dwell), no preset; the lock rule of a warm
//           loop is dilaro_lock's (WARM_SETTLE, no MIN_DWELL, the coherence taken as held).
//           div_rst falls one cycle before LOOP, as on the cold path: with LOOP entered at edge E,
//           div_rst falls at edge E-1 and en_cp rises at E. The analog top retimes div_rst's fall
//           onto the next reference rising edge (half a reference period later) and releases the
//           divider there; its first fb edge comes about one reference period after that, 9.6 ns
//           after edge E-1, before edge E (12.8 ns): the pump starts after the PFD has seen it, so
//           no lone reference edge pumps the held filter up.
//   CAL_PARK, CAL_WAKE, CAL_RUN   the calibration standby of the warm wake's delay line (the code wcode,
//           dilaro_wcal): the filter floats as in HOLD (preset = 0, en_cp = 0, en_bias = 1, acq = 0),
//           locked = 0 (the lock detect and the gear are cleared out of LOOP, and dilaro_ctrl's locked
//           pin shows no lock while a calibration is due, so the host sees locked only once the
//           calibrated warm wake has relocked), and a successive approximation over the
//           code's 7 bits, MSB first, one trial wake a bit:
//             CAL_PARK  en_core = 0, div_rst = 1 (the tank parks on its start hold, the divider held)
//                       for CAL_PARK_WAIT = 2 cycles; the trial code is on wcode from the park's first
//                       edge (the line's code changes only with en_core = 0); then CAL_WAKE while the
//                       SAR runs (dilaro_wcal's busy), else (the code final) WAKE: the warm wake with
//                       the calibrated code, its warm LOOP and the warm lock rule;
//             CAL_WAKE  as WAKE: en_core = 1, en_cp = 0, preset = 0, div_rst = 1 for W cycles but the
//                       last (the same wake_last as WAKE's), div_rst falling at edge D, one edge before
//                       CAL_RUN (the divider released on the next reference rising edge, as on a warm
//                       wake's entry to LOOP);
//             CAL_RUN   en_core = 1, div_rst = 0, en_cp = 0: the PFD runs, the pump does not, so the
//                       phase error stays what the wake left; wsign (synchronised) is read at the 6th
//                       edge after div_rst's fall, D + 6 = CAL_RUN's 5th edge (dilaro_wcal says why
//                       6), where the trial's decision (cal_decide) clears or keeps the trial bit and
//                       the state goes to the next park.
//           A trial is 2 + W + 5 cycles: 11 at WAKE_WAIT's reset (W = 4), 140.8 ns; the seven trials
//           77 cycles (985.6 ns); the final park and wake 2 + W more, so the warm loop starts 83 cycles
//           (1.062 us) after the calibration's first edge and its lock comes by the warm rule (edge 17
//           of the warm loop with the phase inside the detector's window: about 100 cycles, 1.28 us,
//           after the calibration's start).
//           Entered (cal_start, the code set to the MSB's trial there) from the locked tracking loop
//           (locked = 1, acq = 0) with calibration enabled (CAL_CTRL[0] = 0) and no valid code: the first
//           lock of a cold start calibrates before locked shows, and the first burst after it is
//           calibrated; and from HOLD at the wake (in place of WAKE) when the wake calibrates
//           (dilaro_wcal's want_wake: calibration enabled and no valid code, the range-end flag, or the
//           host's run request CAL_CTRL[1]). Left as the states of the running loop are: enable = 0 to
//           OFF, sleep to SLEEP (a cold standby: the loop is not locked), restart to the search, the
//           reference's loss to PUMP with the kept band (wake_cold set, as from WAKE). A calibration
//           left before its end leaves cal_valid = 0 (cleared at its start): the next lock of the
//           tracking loop calibrates again.
//   The per-wake step: a warm loop woken from HOLD by a plain WAKE (not the one that ends a calibration)
//   reads wsign once, at its edge E + 4 (E the loop's first edge; dilaro_wcal), and steps the code by one
//   (wake_step; step_arm and the timer, which the loop does not use otherwise, time it).
// Clocks: every flop here runs on clk_main (clk_logic gated, dilaro_ctrl) but the HOLD timer's
// prescaler, on clk_logic, and its count, on clk_tmr (one edge in 16 in HOLD): in HOLD clk_main stands
// still except at the edges that clk_main_en passes (below), so that the warm standby clocks a few flops
// only at the full rate (the prescaler, the standby pin's synchroniser, the reset synchronisers and the
// gates' own flops); the state machine behaves edge for edge as if it ran
// on clk_logic throughout, since in HOLD its next state equals its state at every edge the gate stops,
// but for the reference's loss: ref_gone comes from a reset synchroniser cleared asynchronously, and when
// it rises after the falling edge at which the gate sampled clk_main_en, that one edge is stopped and
// HOLD goes to SLEEP one edge later (ref_gone holds for two edges at least, so the step is taken). tb_rtl
// checks this at every stopped edge (RTL).
// Short waits are deliberate: in the transistor loop bench every ns of simulated time costs about a
// second, so each wait is what its analog block needs and little more: BIAS_WAIT 102.4 ns against the
// slow corner's 89 ns of preset settling (15 % margin), PUMP_WAIT 51.2 ns against the 50 ns after en
// within which the pump's up and down currents must match (the pump's own requirement).
//
// Order from enable (or wake): BIAS -> at its end the search point:
//   band_force = 1   -> BAND_SET onto the band pins, straight to PUMP (no search);
//   band kept        -> (wake after standby, band from an earlier search or force) straight to PUMP;
//   otherwise        -> SEARCH; its end: PUMP with the result, or OOB.
// PUMP -> LOOP after PUMP_WAIT. restart (CTRL[5] or a CTRL write that changes sel26, dilaro_regs; and
// a time-out restart, below) from BIAS, SEARCH, PUMP, LOOP, OOB, FAIL or WAKE forgets the kept band
// and goes to the search point at once (from BIAS: at the end of the bias wait; in SLEEP or HOLD it
// forgets the band, so the wake searches; at the cold wake's own edge, OFF or SLEEP -> BIAS, it
// forgets it too, so the bias wait ends in the search); enable = 0
// goes to OFF from anywhere and forgets the band; sleep goes to HOLD from the locked tracking loop
// (HOLD_MAX != 0) and to SLEEP from anywhere else while enabled. The wake from HOLD is WAKE -> LOOP
// (warm); the wake from SLEEP (also after HOLD's timer ran out) is the cold path above.
//
// The time-out's restarts: to_restart (dilaro_lock's timeout, one cycle, in LOOP only) restarts as
// restart does while retries < retry_max (RETRY[3:0]) and counts one in retries; the one after
// retry_max restarts in a row goes to FAIL instead (retry_max = 0: the first goes to FAIL). retries is
// cleared by locked (a lock ends the row), by a restart of the host (CTRL), by standby (sleep) and by
// enable = 0. With the reset value 3 a loop that never locks is released four times (13.1 us each,
// with a search before each restart unless band_force is set) and then parked.
//
// en_bias (a flop): 1 in every state but OFF and SLEEP: the bias block's core and the pump's bias
// lines. en_core = 1 implies en_bias = 1, and so does en_cp = 1.
// wake_cold (STATUS2[3], a flop): set at a wake that takes the cold path after a standby (SLEEP ->
// BIAS, and the reference's loss in WAKE or a calibration state, to PUMP), cleared at a warm wake (HOLD
// -> WAKE, or HOLD -> CAL_PARK: a wake that calibrates first) and by enable = 0.
//
// div_rst (a flop, active high): holds the divider (prescaler and counters) in reset. 1 while
// en_core = 0 (OFF, SLEEP, HOLD, and from reset) and through WAKE but its last cycle (above), 0
// through bias, search, the pump wait and the loop, and
// 1 again for exactly one clk_logic cycle that ends one cycle before the preset's release: with the
// preset falling at edge E, div_rst rises at edge E-2 and falls at edge E-1 (the edge at which the
// pump wait's timer reaches 1). The analog side retimes that pulse onto a reference rising edge and
// releases the divider there, so the loop starts from the phase the design sets, not from the phase
// the divider had run to through the search and the pump wait. The pulse comes wherever PUMP leads
// to the loop: after a search, with band_force, on a wake with the kept band, after a restart.
// PUMP_WAIT must be at least 2 for it to fall inside the wait.
//
// lock_fail (STATUS2[5], a flop): 1 in FAIL.
//
// Flags (flops): search_done rises when the band is final (the search's end, with or without
// ref_oob, or BAND_SET taken under band_force), falls at a search's start and with enable = 0, and
// is kept through standby. ref_oob and the three causes (dead, too slow, too fast) rise with OOB and
// fall at the next search's start, restart or enable = 0.
module dilaro_seq #(
    parameter int BIAS_WAIT = 8,   // clk_logic cycles from en_core to the search point (102.4 ns)
    parameter int PUMP_WAIT = 4    // clk_logic cycles from en_cp to the preset's release (51.2 ns)
) (
    input  logic       clk_logic,      // free-running: the HOLD timer
    input  logic       clk_main,       // clk_logic gated by clk_main_en (dilaro_ctrl): every other flop
    input  logic       clk_tmr,        // clk_logic gated by clk_tmr_en (dilaro_ctrl): the HOLD timer's count
    input  logic       rst_n,
    input  logic       reg_we,         // the host's write strobe (an event the gate must pass in HOLD)
    output logic       clk_main_en,    // the main domain's clock enable (see the module's text)
    output logic       clk_tmr_en,     // the HOLD timer count's clock enable
    // registers
    input  logic       enable,
    input  logic       band_force,
    input  logic [3:0] band_set,
    input  logic       restart,        // one cycle: the host's (CTRL[5], a change of sel26)
    input  logic       to_restart,     // one cycle: the acquisition time-out, not coherent (dilaro_lock)
    input  logic [3:0] retry_max,      // RETRY: time-out restarts in a row before FAIL
    input  logic [7:0] hold_max,       // HOLD_MAX: warm standby's longest stay, 256 cycles a unit
    input  logic [7:0] wake_wait,      // WAKE_WAIT: the warm wake's wait, reference cycles
    input  logic       ref_gone,       // the reference was lost (level, dilaro_ctrl's u_rst_ref)
    // the loop's state (flops of dilaro_lock and dilaro_gear)
    input  logic       locked,         // the rule's (dilaro_lock)
    input  logic       locked_pin,     // the locked pin (the rule's, masked while a calibration is due)
    input  logic       acq,
    // standby
    input  logic       sleep,
    input  logic       band_kept,
    output logic       keep,
    output logic       forget,
    // band search
    output logic       search_start,
    output logic       search_run,
    input  logic       search_done,    // one cycle
    input  logic [3:0] search_code,
    input  logic       search_dead,
    input  logic       search_too_slow,
    input  logic       search_too_fast,
    // lock detect and gear
    output logic       loop_next,      // the closed loop runs from this edge on
    output logic       loop_warm,      // with loop_next: this edge starts a warm loop (WAKE -> LOOP)
    // pins (flops)
    output logic [3:0] band,
    output logic       preset,
    output logic       en_core,
    output logic       en_cp,
    output logic       en_bias,
    output logic       div_rst,
    // status (flops)
    output logic       band_final,     // STATUS search_done
    output logic       ref_oob,
    output logic       osc_dead,
    output logic       osc_too_slow,
    output logic       osc_too_fast,
    output logic       wake_cold,      // STATUS2[3]
    output logic       lock_fail,      // STATUS2[5]: in FAIL
    // the warm wake's calibration (dilaro_wcal)
    input  logic       cal_busy,       // the SAR runs: the park leads to a trial wake
    input  logic       cal_want_first, // calibration enabled, no valid code
    input  logic       cal_want_wake,  // the warm standby's wake calibrates
    output logic       cal_start,      // this edge enters the calibration
    output logic       cal_decide,     // this edge takes a trial's decision
    output logic       wake_step,      // this edge takes the warm loop's step
    output logic       off_enter       // this edge enters OFF (enable = 0)
);

    typedef enum logic [3:0] {OFF, BIAS, SEARCH, PUMP, LOOP, OOB, SLEEP, HOLD, WAKE, FAIL,
                              CAL_PARK, CAL_WAKE, CAL_RUN} state_t;
    state_t     st, st_n;
    logic [7:0] timer, timer_n;
    logic [3:0]  presc;                // the HOLD timer's prescaler (clk_logic)
    logic [11:0] hold_ticks;           // its wraps left, minus one (clk_tmr)
    logic        hold_load;            // this edge enters HOLD: the timer loads
    logic        hold_enter;           // the condition of that entry (from flops)
    logic        hold_done;            // the HOLD timer has run out (HOLD_MAX x 256 edges)
    logic       running_n;             // en_core in the next state
    logic       load_force;            // BAND_SET onto the band pins at this edge
    logic       oob_now;               // the search ends flagged at this edge
    logic [3:0] retries;               // time-out restarts in a row
    logic       fail_now;              // a time-out with the retries used up: FAIL
    logic       restart_in;            // the host's restart or a time-out's (not FAIL)

    localparam logic [7:0] BIAS_LAST = 8'(BIAS_WAIT - 1);
    localparam logic [7:0] PUMP_LAST = 8'(PUMP_WAIT - 1);
    // the calibration's park: en_core = 0 for 2 cycles (the tank back on its start hold, the new code
    // settled in the delay line: 25.6 ns against the line's few ns)
    localparam int         CAL_PARK_WAIT = 2;
    localparam logic [7:0] CAL_PARK_LAST = 8'(CAL_PARK_WAIT - 1);
    // CAL_RUN's decision at its 5th edge: D + 6, D = div_rst's fall (the edge before CAL_RUN)
    localparam int         CAL_RUN_EDGES = 5;
    localparam logic [7:0] CAL_RUN_LAST  = 8'(CAL_RUN_EDGES - 1);
    // the warm loop's step at its edge E + 4 (timer loaded with 3 at E, 0 as seen at E + 4)
    localparam int         STEP_EDGE = 4;
    localparam logic [7:0] STEP_LAST = 8'(STEP_EDGE - 1);
    logic       step_arm;              // a warm loop from a plain wake: its step not yet taken
    logic       in_cal, in_cal_n;      // in a calibration state (now, next)
    // the warm wake's last timer value: ceil(WAKE_WAIT / 2) clk_logic cycles, at least 1
    logic [7:0] wake_last;
    assign wake_last = (wake_wait <= 8'd2) ? 8'd0 : ({1'b0, wake_wait[7:1]} + {7'd0, wake_wait[0]} - 8'd1);

    assign oob_now    = search_done && (search_dead || search_too_slow || search_too_fast);
    // the warm standby's entry: sleep in the locked tracking loop with HOLD_MAX != 0 (and no restart)
    assign hold_enter = enable && sleep && (st == LOOP) && locked_pin && !acq && (hold_max != 8'd0) && !restart_in;
    assign fail_now   = to_restart && !restart && (retries >= retry_max);
    assign restart_in = restart || (to_restart && !fail_now);

    always_comb begin
        st_n         = st;
        timer_n      = (timer == 8'd0) ? 8'd0 : timer - 8'd1;
        keep         = 1'b0;
        forget       = 1'b0;
        search_start = 1'b0;
        load_force   = 1'b0;
        cal_start    = 1'b0;

        if (!enable) begin
            st_n   = OFF;
            forget = 1'b1;
        end else if (sleep) begin
            if (hold_enter) begin
                st_n         = HOLD;                      // warm standby from the locked tracking loop
            end else if (st == HOLD && !restart_in && !ref_gone && !hold_done) begin
                st_n = HOLD;
            end else begin
                st_n = SLEEP;                             // cold: from elsewhere, HOLD's time out, restart
                if (restart_in || fail_now) forget = 1'b1;
            end
        end else begin
            case (st)
                OFF, SLEEP: begin
                    st_n    = BIAS;
                    timer_n = BIAS_LAST;
                    if (restart_in) forget = 1'b1;        // a restart at the wake's edge: search
                end
                HOLD: begin
                    if (restart_in) begin                 // (restart and wake in one cycle: cold)
                        st_n = SLEEP; forget = 1'b1;
                    end else if (ref_gone) begin          // the reference was lost in HOLD: cold
                        st_n = SLEEP;
                    end else if (cal_want_wake) begin     // the wake calibrates first
                        st_n = CAL_PARK; timer_n = CAL_PARK_LAST; cal_start = 1'b1;
                    end else begin
                        st_n = WAKE; timer_n = wake_last;
                    end
                end
                BIAS: begin
                    if (restart_in) forget = 1'b1;
                    if (timer == 8'd0) begin
                        if (band_force) begin
                            st_n = PUMP; timer_n = PUMP_LAST; load_force = 1'b1; keep = 1'b1;
                        end else if (band_kept && !restart_in) begin
                            st_n = PUMP; timer_n = PUMP_LAST;
                        end else begin
                            st_n = SEARCH; search_start = 1'b1; forget = 1'b1;
                        end
                    end
                end
                default: begin   // SEARCH, PUMP, LOOP, OOB, WAKE, FAIL, CAL_PARK, CAL_WAKE, CAL_RUN
                    if (fail_now) begin
                        st_n = FAIL; forget = 1'b1;       // the time-out's retries used up
                    end else if (restart_in) begin
                        forget = 1'b1;
                        if (band_force) begin
                            st_n = PUMP; timer_n = PUMP_LAST; load_force = 1'b1; keep = 1'b1;
                        end else begin
                            st_n = SEARCH; search_start = 1'b1;
                        end
                    end else if (ref_gone) begin          // the reference was lost
                        if ((st == LOOP || st == PUMP || st == WAKE || in_cal) && band_kept) begin
                            st_n = PUMP; timer_n = PUMP_LAST;
                        end else begin
                            st_n = SEARCH; search_start = 1'b1; forget = 1'b1;
                        end
                    end else if (st == SEARCH) begin
                        if (search_done) begin
                            if (oob_now) begin
                                st_n = OOB;
                            end else begin
                                st_n = PUMP; timer_n = PUMP_LAST; keep = 1'b1;
                            end
                        end
                    end else if (st == PUMP || st == WAKE) begin
                        if (timer == 8'd0) begin
                            st_n = LOOP;
                            if (st == WAKE) timer_n = STEP_LAST;   // the warm loop's step at E + 4
                        end
                    end else if (st == LOOP) begin
                        if (locked && !acq && cal_want_first) begin   // the first lock calibrates
                            st_n = CAL_PARK; timer_n = CAL_PARK_LAST; cal_start = 1'b1;
                        end
                    end else if (st == CAL_PARK) begin
                        if (timer == 8'd0) begin
                            timer_n = wake_last;
                            if (cal_busy) st_n = CAL_WAKE;
                            else          st_n = WAKE;      // the code final: the calibrated warm wake
                        end
                    end else if (st == CAL_WAKE) begin
                        if (timer == 8'd0) begin st_n = CAL_RUN; timer_n = CAL_RUN_LAST; end
                    end else if (st == CAL_RUN) begin
                        if (timer == 8'd0) begin st_n = CAL_PARK; timer_n = CAL_PARK_LAST; end
                    end
                end
            endcase
        end
    end

    assign loop_next  = (st_n == LOOP);
    assign loop_warm  = (st == WAKE) && (st_n == LOOP);
    assign search_run = (st_n == SEARCH);
    assign running_n  = (st_n == BIAS) || (st_n == SEARCH) || (st_n == PUMP) || (st_n == LOOP)
                        || (st_n == OOB) || (st_n == WAKE) || (st_n == FAIL)
                        || (st_n == CAL_WAKE) || (st_n == CAL_RUN);
    assign in_cal     = (st == CAL_PARK) || (st == CAL_WAKE) || (st == CAL_RUN);
    assign in_cal_n   = (st_n == CAL_PARK) || (st_n == CAL_WAKE) || (st_n == CAL_RUN);
    // the calibration's strobes to dilaro_wcal (from flops: st, timer, step_arm; off_enter and the
    // decision also hold when the same edge leaves the state)
    assign cal_decide = (st == CAL_RUN) && (timer == 8'd0);
    assign wake_step  = (st == LOOP) && step_arm && (timer == 8'd0);
    assign off_enter  = !enable && (st != OFF);

    // The HOLD timer, in two parts so that few flops see every edge of HOLD: a 4-bit prescaler on the
    // free-running clk_logic (cleared at the edge that enters HOLD, the main domain still running
    // there, then counting every edge), and the count of its wraps, hold_ticks, on clk_tmr (clk_logic
    // gated by clk_tmr_en: the entry's edge, where it loads HOLD_MAX x 16 - 1, and one edge in 16,
    // after the prescaler's 15). hold_done, the timer's end, is hold_ticks = 0 with the prescaler at 15:
    // with HOLD entered at edge H it holds through the cycle ending at edge H + HOLD_MAX x 256, where the
    // state goes to SLEEP, as a plain count of every edge from HOLD_MAX x 256 - 1 to 0 did.
    // (the entry's condition itself, not st_n == HOLD through the whole next-state logic: clk_tmr_en
    // must settle within half a period, at the slow corner too)
    assign hold_load  = hold_enter;
    assign hold_done  = (hold_ticks == 12'd0) && (presc == 4'd15);
    assign clk_tmr_en = hold_load || ((st == HOLD) && (presc == 4'd15));
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n)           presc <= 4'd0;
        else if (hold_load)   presc <= 4'd0;
        else if (st == HOLD)  presc <= presc + 4'd1;
    end
    always_ff @(posedge clk_tmr or negedge rst_n) begin
        if (!rst_n)                   hold_ticks <= 12'd0;
        else if (hold_load)           hold_ticks <= {hold_max, 4'd0} - 12'd1;
        else if (hold_ticks != 12'd0) hold_ticks <= hold_ticks - 12'd1;
    end

    // The main domain's clock enable (sampled by dilaro_ctrl's gate at clk_logic's falling edge, so each
    // term comes from a flop, or is the host's reg_we, steady by then): 1 outside HOLD; in HOLD only for
    // the edge after a flop that the next state reads has moved it out of HOLD's standing state: the
    // wake (sleep 0), enable 0, a host restart (the pulse, and the write that makes it: reg_we), the
    // reference's loss (ref_gone) and the timer's end (hold_done). A write's own edge passes too
    // (reg_we), so the registers' status part (the restart pulse, the sticky clears) sees every write.
    assign clk_main_en = (st != HOLD) || !sleep || !enable || reg_we || restart || ref_gone || hold_done;

    always_ff @(posedge clk_main or negedge rst_n) begin
        if (!rst_n) begin
            st           <= OFF;
            timer        <= 8'd0;
            en_bias      <= 1'b0;
            step_arm     <= 1'b0;
            wake_cold    <= 1'b0;
            lock_fail    <= 1'b0;
            retries      <= 4'd0;
            band         <= 4'd8;
            preset       <= 1'b1;
            en_core      <= 1'b0;
            en_cp        <= 1'b0;
            div_rst      <= 1'b1;
            band_final   <= 1'b0;
            ref_oob      <= 1'b0;
            osc_dead     <= 1'b0;
            osc_too_slow <= 1'b0;
            osc_too_fast <= 1'b0;
        end else begin
            st         <= st_n;
            timer      <= timer_n;
            preset     <= !((st_n == LOOP) || (st_n == HOLD) || (st_n == WAKE) || in_cal_n);
            en_core    <= running_n;
            en_bias    <= (st_n != OFF) && (st_n != SLEEP);
            en_cp      <= (st_n == PUMP) || (st_n == LOOP);
            div_rst    <= !running_n
                          || ((st_n == PUMP) && (timer_n == 8'd1))
                          || (((st_n == WAKE) || (st_n == CAL_WAKE)) && (timer_n != 8'd0));
            // the warm loop's step: armed by a plain warm wake (HOLD -> WAKE), taken at E + 4
            if (st == HOLD && st_n == WAKE)                   step_arm <= 1'b1;
            else if (wake_step || !(st_n == WAKE || st_n == LOOP)) step_arm <= 1'b0;

            lock_fail  <= (st_n == FAIL);
            if (!enable || sleep || restart || locked) retries <= 4'd0;
            else if (to_restart && !fail_now)           retries <= retries + 4'd1;

            if (!enable)                         wake_cold <= 1'b0;
            else if (st == SLEEP && st_n == BIAS) wake_cold <= 1'b1;
            else if (st == HOLD && (st_n == WAKE || st_n == CAL_PARK)) wake_cold <= 1'b0;
            else if ((st == WAKE || in_cal) && st_n == PUMP) wake_cold <= 1'b1;   // the reference lost in a wake

            if (load_force)                      band <= band_set;
            else if (search_start)               band <= 4'd8;
            else if (st == SEARCH)               band <= search_code;

            if (!enable || search_start) begin
                band_final <= 1'b0;
            end else if (load_force || (st == SEARCH && (st_n == PUMP || st_n == OOB))) begin
                band_final <= 1'b1;
            end

            if (!enable || forget || search_start) begin
                ref_oob      <= 1'b0;
                osc_dead     <= 1'b0;
                osc_too_slow <= 1'b0;
                osc_too_fast <= 1'b0;
            end else if (st == SEARCH && st_n == OOB) begin
                ref_oob      <= 1'b1;
                osc_dead     <= search_dead;
                osc_too_slow <= search_too_slow;
                osc_too_fast <= search_too_fast;
            end
        end
    end

endmodule
