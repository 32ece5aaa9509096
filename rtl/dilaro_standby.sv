// dilaro_standby: standby request and the kept band.
//
// sleep = the standby pin (asynchronous: two-flop synchroniser) OR the CTRL standby bit (already in
// clk_logic's domain), from a flop. The sequencer turns the analog enables off while sleep = 1
// (en_core = en_cp = 0, preset = 1, acq = 0, locked = 0) and keeps the band code on the band pins.
//
// band_kept says that the band on the pins is a finished result (a search that ended in band, or
// BAND_SET taken under band_force) which a wake may use again: set by keep, cleared by forget
// (restart, enable = 0, a new search, a search that flagged ref_oob). On wake the sequencer runs the
// same bias and pump waits and then goes straight to acquisition with the kept band when band_kept = 1,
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
