// dilaro_band_search: binary (successive-approximation) search of the oscillator's band code.
//
// Runs while the sequencer holds the filter at vpreset (preset = 1) with the pump off (en_cp = 0), so
// the oscillator sits at its preset control voltage and only the band code moves it. Band 0 is the
// highest frequency (fewest bank capacitors), band 15 the lowest.
//
// Measure: d (fb_cnt edges per clk_logic cycle, from dilaro_fbcount) summed over a window of
// W = 2^LOG2W clk_logic cycles. fb_cnt runs at clk_logic's rate when the oscillator is at the target
// N x fref (for N = 25 and for N = 26 alike, since sel26 sets N in the counters), so the target count
// is W, and count / W is the oscillator's frequency over the target. The count is the number of edges
// in an interval of exactly W cycles, so it is within one edge of W x f / f_target.
// W = 512 (6.55 us): adjacent bands are 0.8-1.0 % apart at about 4 GHz, 4.1-5.1 counts at W = 512
// against a count error under one edge; at W = 256 a band step is only 2.0-2.6 counts, and one edge of
// error at each of two neighbours leaves them as little as one count apart.
//
// Schedule: five trials, each SETTLE cycles with the new code (counts ignored: the code's flop, the
// bank switches, the tank and divider, and the three cycles of the crossing's latency), then W cycles
// of count.
//   trials 1-4: successive approximation from the MSB: trial code = kept bits | this bit. count > W
//     (oscillator too fast at vpreset) keeps the bit (more capacitance, lower frequency); count <= W
//     clears it. After bit 0 the kept code c0 is the highest code still too fast (0 when none was),
//     and c0 + 1 is the code of the last trial that was not too fast.
//   trial 5: c0 is counted again (c0 = 0 may not have been counted at all), for the flags. The result
//     is c0, the highest code still too fast at vpreset, never the nearer of c0 and c0 + 1: the loop
//     then locks with the control voltage 0 to 1 band step BELOW vpreset. Reason (the model bench's
//     tables at the three corners): the oscillator's tuning flattens above about 0.95 V at the slow
//     corner (the varactors deplete once the control line rises past the tank's common mode less
//     their transition), so a lock point above vpreset there would meet a far lower gain than one
//     below it and the loop's bandwidth would spread with it; below vpreset the gain is about
//     160-250 MHz/V at every corner. The bias block puts vpreset at 0.40 of vdd (0.745 V at slow) so
//     that a band kept this way still reaches N x fref after the die has moved to the other end of
//     -40..105 C (benches/bandtemp.py; docs/notes/band-hold-temperature.md).
// Total: 5 x (SETTLE + W) = 2640 cycles = 33.8 us with the defaults.
//
// Flags (with done):
//   dead     : a window with no fb_cnt edge at all (oscillator or divider not running); the search
//              stops there at once, the code stays at the trial code.
//   too_slow : result 0 and count(0) < W - OOB_SLOW: the oscillator is too slow even in its fastest
//              band, the reference lies above every band.
//   too_fast : result 15 and count(15) > W + OOB_FAST: too fast even in the slowest band, the
//              reference lies below every band.
//   oob = dead | too_slow | too_fast.
// The tolerances are the end bands' reach, each on its own side, from the oscillator's block runs
// (schematic, the control window 0.35-1.35 V; the model bench's tables, by-hand runs of 2026-12-25): band 0
// reaches about 0.9 / 2.2 / 3.2 % above its vpreset frequency (slow / tt / fast; band 0 itself is run at
// the window's ends alone, so these are the whole tables' of the nearest bands run whole: 0.76-0.88 % over
// bands 12-4 at slow, rising towards band 0), band 15 about 2.3 / 2.2 / 1.92 % below it (fast: band 15's
// own table). With the count within one edge of W f / f_target, a reference that is not flagged lies at
// most OOB_SLOW + 1 counts above band 0, or OOB_FAST + 1 counts below band 15:
//   OOB_SLOW = 3 counts: at most 4 / 512 = 0.78 % above band 0, inside the slow corner's 0.9 %;
//   OOB_FAST = 8 counts: at most 9 / 512 = 1.76 % below band 15, inside the fast corner's 1.92 %.
// So every reference the search lets through can be reached in its end band at every corner, and
// every other one is flagged: none is left neither locked nor flagged. The price is on band 0's side:
// a reference from 0.4 % above band 0 may be flagged (from 0.8 % it always is), though tt and fast
// reach 2.2-3.2 %. (OOB_SLOW was 4 while vpreset sat at vdd/2 and band 0 reached 1.10 % upward at slow;
// with vpreset at 0.40 vdd it reaches less above it. One tolerance of 8 counts on both sides, 1.56 %,
// had left a gap above the slow corner's band 0.) A loop that still fails to lock is restarted by the
// acquisition time-out (dilaro_lock), RETRY times in a row, and then parked (dilaro_seq's FAIL).
//
// start (one cycle) begins a search from any state; run = 0 stops it at once (standby, restart,
// enable off), leaving done low. code is a flop; the sequencer puts it on the band pins.
module dilaro_band_search #(
    parameter int LOG2W   = 9,     // window W = 2^LOG2W clk_logic cycles
    parameter int SETTLE  = 16,    // cycles after each code change before counting
    parameter int OOB_SLOW = 3,    // counts under W at code 0 that flag the reference above every band
    parameter int OOB_FAST = 8     // counts over W at code 15 that flag the reference below every band
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic [3:0] d,
    output logic [3:0] code,       // code under trial, then the result
    output logic       busy,
    output logic       done,       // one cycle: result in code, flags valid
    output logic       dead,
    output logic       too_slow,
    output logic       too_fast
);

    localparam int W  = 1 << LOG2W;
    localparam int CW = LOG2W + 5;                 // count width: up to 15 x W fits
    localparam int TW = (LOG2W > 5) ? LOG2W + 1 : 6; // timer width: SETTLE and W fit

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;
    phase_t        phase;
    logic [2:0]    trial;                          // 0..3: bits 3..0; 4: the final count of c0
    logic [TW-1:0] timer;
    logic [CW-1:0] acc;
    logic [CW-1:0] total;
    logic [3:0]    c0;

    assign total = acc + CW'(d);

    // decision of this trial (valid at the last counting cycle)
    logic [1:0]    bitpos;
    logic [3:0]    cur;                             // code kept after this trial's decision
    logic          fast;
    assign bitpos = 2'd3 - trial[1:0];
    assign fast   = (total > CW'(W));
    assign cur    = fast ? code : (code & ~(4'd1 << bitpos));

    // the result is c0 (trial 5 counts it again for the flags): the lock point lies below vpreset
    logic [3:0]    result;
    logic [CW-1:0] cnt_result;
    assign result     = c0;
    assign cnt_result = total;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= IDLE;
            trial    <= 3'd0;
            timer    <= '0;
            acc      <= '0;
            c0       <= 4'd0;
            code     <= 4'd8;
            busy     <= 1'b0;
            done     <= 1'b0;
            dead     <= 1'b0;
            too_slow <= 1'b0;
            too_fast <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase    <= SETTLING;
                trial    <= 3'd0;
                timer    <= TW'(SETTLE - 1);
                acc      <= '0;
                c0       <= 4'd0;
                code     <= 4'd8;
                busy     <= 1'b1;
                dead     <= 1'b0;
                too_slow <= 1'b0;
                too_fast <= 1'b0;
            end else if (!run) begin
                phase <= IDLE;
                busy  <= 1'b0;
            end else begin
                case (phase)
                    SETTLING: begin
                        if (timer == '0) begin
                            phase <= COUNTING;
                            timer <= TW'(W - 1);
                            acc   <= '0;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end
                    COUNTING: begin
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                            acc   <= total;
                        end else if (total == '0) begin
                            // no edge in a whole window: a dead oscillator or divider
                            phase <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            dead  <= 1'b1;
                        end else if (trial != 3'd4) begin
                            if (trial == 3'd3) begin
                                c0   <= cur;
                                code <= cur;                      // trial 5 counts c0 again
                            end else begin
                                code <= cur | (4'd1 << (bitpos - 2'd1));
                            end
                            trial <= trial + 3'd1;
                            phase <= SETTLING;
                            timer <= TW'(SETTLE - 1);
                        end else begin
                            code     <= result;
                            phase    <= IDLE;
                            busy     <= 1'b0;
                            done     <= 1'b1;
                            too_slow <= (result == 4'd0)  && (cnt_result + CW'(OOB_SLOW) < CW'(W));
                            too_fast <= (result == 4'd15) && (cnt_result > CW'(W + OOB_FAST));
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
