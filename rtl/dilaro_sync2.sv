// dilaro_sync2: a two-flop synchroniser of one asynchronous level into clk's domain.
//
// Used for the lock detector's pd_ok (dilaro_ctrl): the analog block holds the level steady at
// clk_logic's rising edge (it changes at the reference's rising edges, 3.2 ns away), so the first
// flop normally resolves at once; the second stands guard for the edge that a slow PFD pulse at a
// corner may bring near the sampling instant. Latency: a level present at edge m reaches q at edge
// m + 1 and the logic that reads q acts at edge m + 2. Reset (asynchronous, the domain's
// synchronised reset) clears both flops: q = 0.
module dilaro_sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic [1:0] sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], d};
    end

    assign q = sync[1];

endmodule
