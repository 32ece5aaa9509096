// dilaro_gear: the gear (acq) of the pump and filter, timed by lock detect.
//
// acq = 1 is the acquisition gear (sixteen times the pump current, a quarter of the zero resistor),
// acq = 0 the tracking gear. The rule (the logic's lock and gear rule):
//   - acq = 1 on entering acquisition: at the edge where the preset is released (run_next rises),
//     and one cycle after a loss of lock (lol);
//   - acq falls at the edge after locked rises (dilaro_lock: the phase has stayed inside the lock
//     detector's window for SETTLE cycles in a row, with the frequency coherent, and the loop has
//     been in acquisition for MIN_DWELL cycles): the phase has settled, and the tracking gear takes
//     over from a residue of a few ps;
//   - GEAR_TIME is the longest dwell: counted from the cycle where coherent rose (the frequency
//     coherent), acq falls GEAR_TIME edges later even if the phase never settled (coherent rises at
//     edge C, acq falls at edge C + gear_time at the latest; gear_time = 0 acts as 1): a loop whose
//     static phase error lies outside the detector's window still reaches the tracking gear, and
//     locked then rises whenever the phase does settle;
//   - hold_narrow forces acq = 0 always (from the edge after the register write); the timer keeps
//     running underneath, so on release acq follows the lock's state;
//   - a warm loop (dilaro_seq's warm wake, dilaro_lock's warm): the tracking gear from its first
//     edge (run_warm with run_next's first edge, then warm) until a loss of lock: acq = 0
//     throughout, no acquisition dwell; after a loss of lock acq = 1 as in any loop;
//   - outside the closed loop (run_next = 0: reset, off, bias and pump waits, search, standby,
//     ref_oob) acq = 0, so the pump and filter wait under the preset in the tracking gear, where the
//     pump's pulses (a sixteenth of the acquisition current) disturb the held control line least.
// acq is a flop: it drives the pump's and filter's gear switches.
module dilaro_gear (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       run_next,     // the closed loop runs from this edge on
    input  logic       run_warm,     // with run_next's first edge: a warm loop (dilaro_seq loop_warm)
    input  logic       warm,         // the loop is a warm one (dilaro_lock)
    input  logic       coherent,
    input  logic       locked,
    input  logic       lol,
    input  logic       hold_narrow,
    input  logic [7:0] gear_time,    // longest dwell after frequency coherence, in clk_logic cycles
    output logic       acq
);

    logic       track;               // tracking gear
    logic [7:0] dwell;               // cycles that coherence has held, from the cycle where it rose
    logic [7:0] dwell_next;
    logic [7:0] gt;
    logic       track_next;

    assign gt         = (gear_time == 8'd0) ? 8'd1 : gear_time;
    assign dwell_next = (dwell == 8'hff) ? dwell : dwell + 8'd1;

    always_comb begin
        if (!run_next || lol)      track_next = 1'b0;
        else if (run_warm || warm) track_next = 1'b1;
        else if (!coherent)        track_next = 1'b0;
        else if (track || locked)  track_next = 1'b1;
        else                       track_next = (dwell_next >= gt);
    end

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            track <= 1'b0;
            dwell <= 8'd0;
            acq   <= 1'b0;
        end else begin
            track <= track_next;
            dwell <= (run_next && !lol && coherent) ? dwell_next : 8'd0;
            acq   <= run_next && !hold_narrow && !track_next;
        end
    end

endmodule
