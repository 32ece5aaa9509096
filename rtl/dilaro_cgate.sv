// dilaro_cgate: a clock gate for the logic's run domain, built of a flop and an AND (no latch).
//
// gclk = clk AND en_q, en_q a flop on clk's FALLING edge that samples en. en_q changes only while clk
// is low, so the AND's output cannot glitch: a rising edge of clk passes whole or not at all. en must
// be steady at clk's falling edge: here it is a flop on clk's rising edge (dilaro_seq's en_core), half
// a period before. With en rising at edge W, gclk's first edge is W + 1; with en falling at edge H,
// edge H still passes (the domain sees that edge's inputs, e.g. the lock detect's clear on leaving
// the loop) and none after it. en_q resets to 1, so the gated domain sees the same edges as clk until
// the first falling edge after the reset's release.
// Why a flop and not the kit's latch-based gate (sky130_fd_sc_hd__dlclkp): the logic's synthesis
// check refuses every latch (rtl/rtl.mk, docs/notes/logic-synth-latch-check.md); the falling-edge flop
// is the latch's edge-triggered equivalent for an enable that settles in the first half period.
module dilaro_cgate (
    input  logic clk,
    input  logic rst_n,     // the domain's synchronised reset
    input  logic en,        // from a flop on clk's rising edge
    output logic gclk
);

    logic en_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) en_q <= 1'b1;
        else        en_q <= en;
    end

    assign gclk = clk & en_q;

endmodule
