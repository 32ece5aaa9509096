// dilaro_rst_sync: reset synchroniser for one clock domain.
//
// Asserts at once and asynchronously with rst_n (active low), and releases on the second rising edge
// of clk after rst_n rises, so that no flop of the domain leaves reset near one of its clock edges.
// One instance per clock domain: clk_logic's, and fb_cnt's (where the release waits for two edges of
// fb_cnt; a stopped oscillator keeps that domain in reset, which only stops a counter that is then
// not counting anyway).
module dilaro_rst_sync (
    input  logic clk,
    input  logic rst_n,     // asynchronous, active low, from the pin
    output logic rst_n_s    // asserted with rst_n, released in step with clk
);

    logic [1:0] sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign rst_n_s = sync[1];

endmodule
