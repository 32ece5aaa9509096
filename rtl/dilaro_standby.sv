// dilaro_standby: standby request and the kept band.
//
// sleep = the standby pin (asynchronous: two-flop synchroniser) OR the CTRL standby bit (already in
// clk_logic's domain), from a flop. The sequencer (dilaro_seq) turns the analog enables off while
// sleep = 1 and keeps the band code on the band pins, in one of two ways:
//   warm (HOLD), when sleep rises in the locked tracking loop and HOLD_MAX != 0: en_core = en_cp = 0,
//     acq = 0, locked = 0, but en_bias = 1 and preset = 0, so the filter holds its locked voltage;
//     the wake (WAKE, the WAKE_WAIT register's wait) restarts the oscillator and releases the divider in phase,
//     and the loop starts straight in the tracking gear (a warm loop). After HOLD_MAX x 256 cycles
//     in HOLD the standby goes on cold;
//   cold (SLEEP), from any other state, or after HOLD's timer: en_core = en_cp = en_bias = 0,
//     preset = 1, acq = 0, locked = 0; the wake is the cold path below.
// STATUS2[3] (wake_cold) tells the host which way the last wake went.
//
// band_kept says that the band on the pins is a finished result (a search that ended in band, or
// BAND_SET taken under band_force) which a wake may use again: set by keep, cleared by forget
// (restart, enable = 0, a new search, a search that flagged ref_oob). On a cold wake the sequencer
// runs the same bias and pump waits and then goes straight to acquisition with the kept band when band_kept = 1,
// and searches when it is 0 (standby came during a search, or after a restart).
// Latency: the pin reaches sleep at the third clk_logic edge after it changes (two synchroniser
// flops and the sleep flop), the register bit at the second edge after its write.
module dilaro_standby (
    input  logic clk_logic,
    input  logic rst_n,
    input  logic standby_pin,
    input  logic standby_reg,
    input  logic keep,
    input  logic forget,
    output logic sleep,
    output logic band_kept
);

    logic [1:0] pin_sync;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            pin_sync  <= 2'b00;
            sleep     <= 1'b0;
            band_kept <= 1'b0;
        end else begin
            pin_sync <= {pin_sync[0], standby_pin};
            sleep    <= pin_sync[1] | standby_reg;
            if (forget)    band_kept <= 1'b0;
            else if (keep) band_kept <= 1'b1;
        end
    end

endmodule
