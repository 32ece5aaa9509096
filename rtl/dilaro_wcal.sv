// dilaro_wcal: the warm wake's calibration: the fine delay line's code (wcode), learned by a successive
// approximation over trial wakes and stepped by one at every later warm wake.
//
// What it calibrates: at a warm wake the tank restarts from its start hold (dilaro_vcohold), released on
// a reference edge delayed by the fine delay line dilaro_fdel; the line's 7-bit code moves the first fb
// edge after the wake one for one, monotonic, about 6 to 7.5 ps a step (more code = more delay = fb
// later). The first fb edge's error against the reference is brought within +-10 ps (within one step)
// by the code learned here. The sign of that error comes from wsign, a flop of the analog top clocked by
// the PFD's dn rising edge (the fb edge) that samples up: 1 = the reference came first at the last
// comparison (fb late: the code should go down), 0 = fb early (the code should go up). wsign is
// asynchronous to clk_logic and enters through a two-flop synchroniser (dilaro_sync2, on clk_run as
// pd_ok's: it is read only while the oscillator runs), sign_s below.
//
// The rule (its twin dilaro.model.WakeCal, line for line):
//   - a calibration (cal_start, the sequencer's edge entering its state CAL_PARK from outside the
//     calibration): code = 64 (the MSB's trial), the trial bit bit = 64, busy = 1, cal_valid = 0, the
//     run request cleared (a request and a start at one edge leave the request set, as the project's
//     sticky bits do).
//   - each trial's decision (cal_decide, the sequencer's CAL_RUN at its last edge; only while busy):
//     late (sign_s = 1) at the trial code clears the trial bit, early keeps it; the next lower bit is
//     then set for the next trial (bit >>= 1); after the decision on bit 0 the code is final: busy = 0,
//     cal_valid = 1, the range-end flag cleared (the calibration has ended). MSB first, 7 trials.
//     The result is the highest code at which the trial read early: with fb late at every code from a
//     threshold T up (T in 1..127), the SAR ends at T - 1; early everywhere: 127; late everywhere: 0.
//   - the per-wake step (wake_step, the sequencer's 4th edge of a warm loop woken from HOLD; only with
//     cal_valid = 1 and cal_dis = 0): late -> code - 1, early -> code + 1; a step past 0 or 127 leaves
//     the code at its end and sets the sticky range-end flag (range_end; with it set the next warm
//     standby's wake calibrates again, dilaro_seq, and the calibration's end clears it).
//   - the host: a write of CAL_CODE sets the code (reg_wdata[6:0]) and cal_valid, and ends a calibration
//     under way (busy = 0: the sequencer's park then leads to the warm wake with the written code); it
//     wins over the logic's own change at the same edge. A write of CAL_CTRL with bit 1 sets the run
//     request (run_req: the next warm standby's wake calibrates), cleared by the calibration's start;
//     with bit 2 it clears range_end (a set at the same edge wins).
//   - clear (the sequencer's edge entering OFF: enable = 0): cal_valid = 0, busy = 0; the code is kept.
//     A restart, a cold standby and a cold wake change nothing here (the cold acquisition does not use
//     the code; the next warm wake does).
// cal_dis (CAL_CTRL[0], a configuration register of dilaro_regs) stops the per-wake steps here; the
// sequencer reads it for its calibration standbys (want_first, want_wake below).
//
// Lengths (dilaro_seq): a trial is a park of 2 cycles, a wake of W (WAKE_WAIT rounded up to clk_logic
// cycles, 4 at reset) and a run of 5: 11 cycles, 140.8 ns; the seven trials 77 cycles (985.6 ns), and
// with the final park and wake the warm loop starts 83 cycles (1.062 us) after the calibration's first
// edge, its lock (the warm rule, edge 17) about 100 cycles (1.28 us) after it.
// Timing (clk_logic edges; dilaro_seq holds the trial's timer, its pins and the sample's edge): the
// trial's decision reads sign_s at the 6th edge after div_rst's fall, D + 6: the synchroniser's q there
// is wsign's level at D + 4, 8 reference periods after D; the divider starts on the reference rising
// edge half a period after D and its fb edges come at D + 1.5, 2.5, ... reference periods, so that level
// has seen the comparisons of the 2nd to the 7th fb edge. The first comparison is not a sign: the
// reference edges of the park (the divider held) have left the PFD's up flag set, so the first fb edge's
// dn samples up = 1 whatever its phase; the second fb edge's comparison (at D + 2.5 periods) reaches the
// logic at D + 4 at the earliest, and the two edges beyond that are margin for a tank slow to start (its
// first edges later by up to a reference period, the delay line's 0.95 ns of range) and for a flop of
// wsign that resolved late on an error near zero. With the pump off through the trial (en_cp = 0) and the
// filter floating at its locked voltage, the phase error stays what the wake left: a later comparison
// reads the same sign. The warm loop's step reads sign_s at its edge E + 4 (E the loop's first edge,
// D + 1): wsign's level at E + 2, the comparisons of the 2nd to the 5th fb edge, with one edge of margin
// over the earliest; there the pump runs from E, so the sign is read early, before the tracking gear
// has pulled the wake's error in (a few percent of it in those 4 cycles).
//
// Clocks: every flop here but the synchroniser runs on clk_main (clk_logic gated in HOLD's standing
// cycles, dilaro_seq's clk_main_en): in HOLD they stand still, and they change only at the edges of the
// strobes above and of a host write, which clk_main passes in HOLD too (reg_we): no new HOLD activity.
// The synchroniser runs on clk_run (clk_logic while en_core), so it stands still in every park and in
// HOLD, and is flushed by the second edge after a wake's en_core (long before the sample).
// Outputs: code (wcode, to the delay line) and the flags are flops.
module dilaro_wcal (
    input  logic       clk_main,     // clk_logic gated in HOLD's standing cycles (dilaro_ctrl)
    input  logic       clk_run,      // clk_logic while en_core (dilaro_ctrl): wsign's synchroniser
    input  logic       rst_n,        // the logic domain's synchronised reset
    input  logic       wsign,        // asynchronous: 1 = fb late at the last comparison
    input  logic       cal_dis,      // CAL_CTRL[0]
    input  logic       code_we,      // the host writes CAL_CODE at this edge
    input  logic       ctrl_we,      // the host writes CAL_CTRL at this edge
    input  logic [7:0] wdata,
    input  logic       clear,        // the sequencer enters OFF (enable = 0)
    input  logic       cal_start,    // the sequencer enters the calibration
    input  logic       cal_decide,   // a trial's decision edge (CAL_RUN's last)
    input  logic       wake_step,    // the warm loop's step edge (E + 4 of a plain warm wake)
    output logic [6:0] code,         // wcode
    output logic       cal_valid,
    output logic       busy,         // the SAR runs: the next park leads to a trial wake
    output logic       range_end,    // sticky: a step past 0 or 127
    output logic       run_req,      // the host's request: the next warm standby's wake calibrates
    output logic       want_first,   // a locked tracking loop with no valid code calibrates
    output logic       want_wake     // a warm standby's wake calibrates (else a plain warm wake)
);

    logic sign_s;                    // wsign synchronised: 1 = fb late
    dilaro_sync2 u_wsign_sync (.clk(clk_run), .rst_n(rst_n), .d(wsign), .q(sign_s));

    logic [6:0] bit_q;               // the trial bit (one-hot; 0 outside a calibration)
    logic [6:0] code_dec;            // the code after a trial's decision
    logic [6:0] code_step;           // the code after a per-wake step
    logic       decide, step, sat, cal_end;

    assign decide    = cal_decide && busy;
    assign cal_end   = decide && bit_q[0];
    assign code_dec  = (sign_s ? (code & ~bit_q) : code) | (bit_q >> 1);
    assign step      = wake_step && cal_valid && !cal_dis;
    assign sat       = sign_s ? (code == 7'd0) : (code == 7'd127);
    assign code_step = sat ? code : (sign_s ? code - 7'd1 : code + 7'd1);

    assign want_first = !cal_dis && !cal_valid;
    assign want_wake  = !cal_dis && (!cal_valid || range_end || run_req);

    always_ff @(posedge clk_main or negedge rst_n) begin
        if (!rst_n) begin
            code      <= 7'd0;
            cal_valid <= 1'b0;
            busy      <= 1'b0;
            bit_q     <= 7'd0;
            range_end <= 1'b0;
            run_req   <= 1'b0;
        end else begin
            if (code_we) begin                       // the host's seed: a valid code, no calibration
                code      <= wdata[6:0];
                cal_valid <= 1'b1;
                busy      <= 1'b0;
                bit_q     <= 7'd0;
            end else if (clear) begin                // enable = 0: the code kept, not valid
                cal_valid <= 1'b0;
                busy      <= 1'b0;
                bit_q     <= 7'd0;
            end else if (cal_start) begin            // the MSB's trial
                code      <= 7'h40;
                cal_valid <= 1'b0;
                busy      <= 1'b1;
                bit_q     <= 7'h40;
            end else if (decide) begin               // late clears the trial bit; the next bit's trial
                code  <= code_dec;
                bit_q <= bit_q >> 1;
                if (bit_q[0]) begin
                    busy      <= 1'b0;
                    cal_valid <= 1'b1;
                end
            end else if (step) begin                 // late: down one, early: up one, saturating
                code <= code_step;
            end

            if (step && sat && !code_we)             range_end <= 1'b1;
            else if (ctrl_we && wdata[2])            range_end <= 1'b0;
            else if (cal_end && !code_we)            range_end <= 1'b0;

            if (ctrl_we && wdata[1])                 run_req <= 1'b1;
            else if (cal_start)                      run_req <= 1'b0;
        end
    end

endmodule
