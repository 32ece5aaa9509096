// First cut of the loop bench's logic, kept only while the transistor loop bench (benches/loop.py,
// benches/cosim/loopctl.inc) still co-simulates dilaro_loopctl; the IP's logic is rtl/dilaro_ctrl.sv,
// and this folder goes once the loop bench drives dilaro_ctrl (benches/cosim/ctrl.inc). Unchanged from
// the first cut but for the module names (lock and gear renamed so as not to clash with rtl/).
//
// dilaro_loopctl_gear: gear timer gated by lock detect.
//
// The loop starts in the acquisition gear (acq = 1: sixteen times the pump current, a quarter of the
// zero resistor, 8 MHz) and drops to the tracking gear (acq = 0, 2 MHz) once lock has held for
// gear_time clk_logic cycles in a row. The dwell lets the wide loop finish settling its phase before
// the gear change kicks the control line. A loss of lock (lol) goes back to acquisition and restarts
// the dwell; locked falling for any reason also restarts it.
//
// Timing: acq falls at the gear_time-th clk_logic edge after the edge at which locked rose
// (gear_time = 0 acts as 1). The dwell counter saturates, so gear_time = 255 is the longest dwell.
//
// hold_narrow (the fallback register bit) forces acq = 0 at once and for as long as it is set,
// reset included; the timer keeps running underneath, so on release acq follows the state of the
// lock (still in acquisition when not yet locked long enough, tracking when it has).
module dilaro_loopctl_gear (
    input  logic       clk_logic,
    input  logic       rst_n,       // asynchronous active-low, released in step with clk_logic
    input  logic       locked,
    input  logic       lol,
    input  logic       hold_narrow,
    input  logic [7:0] gear_time,   // dwell after lock detect, in clk_logic cycles
    output logic       acq
);

    logic       acq_q;
    logic [7:0] dwell;              // cycles that lock has held, after the edge where it rose
    logic [8:0] dwell_next;

    assign dwell_next = {1'b0, dwell} + 9'd1;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            acq_q <= 1'b1;
            dwell <= 8'd0;
        end else if (lol || !locked) begin
            acq_q <= acq_q | lol;
            dwell <= 8'd0;
        end else begin
            if (dwell != 8'hff) dwell <= dwell_next[7:0];
            if (dwell_next >= {1'b0, gear_time}) acq_q <= 1'b0;
        end
    end

    // Both terms come from flops in the clk_logic domain (hold_narrow from the register block).
    assign acq = acq_q & ~hold_narrow;

endmodule
