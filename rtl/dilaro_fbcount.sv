// dilaro_fbcount: the one crossing of fb_cnt into clk_logic's domain, shared by the band search and
// the lock detect.
//
// fb_cnt is the divided feedback divided by two; at lock it runs at exactly clk_logic's rate with no
// fixed phase to it, so a sampled copy of fb_cnt shows only the beat between the two clocks, not its
// edges (docs/notes: "Lock detect: sampling fb_cnt with clk_logic sees only the beat"). Instead a
// 4-bit Gray counter clocked by fb_cnt counts its rising edges in fb_cnt's own domain, and two flops
// a bit carry the count into clk_logic's domain. A Gray code changes one bit a count, so each sample
// is the count before or after the edge nearest the sampling instant, never a mix of the two.
//
// Output, per clk_logic cycle: d = the increase of the carried count since the previous cycle
// (modulo 16), from a flop. At lock with fb_cnt's edges half a reference period (3.2 ns) away from
// clk_logic's rising edges, d = 1 every cycle; an edge that crosses a sampling instant gives a 0 and
// a 2 (a slip). Latency from an fb_cnt edge to d: two synchroniser flops and the d flop, three
// clk_logic edges. Up to 15 edges a cycle are counted right (the oscillator at vpreset gives at most
// about 1.3 a cycle).
//
// Resets: rst_n_fb is the reset synchronised to fb_cnt (asynchronous assert, release on fb_cnt's
// edges), rst_n_logic the one synchronised to clk_logic. Only increments are used, so the instant
// at which either domain leaves reset does not matter.
module dilaro_fbcount (
    input  logic       fb_cnt,
    input  logic       rst_n_fb,
    input  logic       clk_logic,
    input  logic       rst_n_logic,
    output logic [3:0] d
);

    function automatic logic [3:0] bin2gray(input logic [3:0] b);
        return b ^ (b >> 1);
    endfunction

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        b[2] = b[3] ^ g[2];
        b[1] = b[2] ^ g[1];
        b[0] = b[1] ^ g[0];
        return b;
    endfunction

    // ---- fb_cnt domain: Gray counter of rising edges (a flop per bit, no logic after it) ----
    logic [3:0] fb_gray;

    always_ff @(posedge fb_cnt or negedge rst_n_fb) begin
        if (!rst_n_fb) fb_gray <= 4'd0;
        else           fb_gray <= bin2gray(gray2bin(fb_gray) + 4'd1);
    end

    // ---- clk_logic domain: two flops a bit, then the increase per cycle ----
    logic [3:0] gray_s1, gray_s2;
    logic [3:0] bin_prev;
    logic [3:0] bin_now;

    assign bin_now = gray2bin(gray_s2);

    always_ff @(posedge clk_logic or negedge rst_n_logic) begin
        if (!rst_n_logic) begin
            gray_s1  <= 4'd0;
            gray_s2  <= 4'd0;
            bin_prev <= 4'd0;
            d        <= 4'd0;
        end else begin
            gray_s1  <= fb_gray;
            gray_s2  <= gray_s1;
            bin_prev <= bin_now;
            d        <= bin_now - bin_prev;     // modulo 16
        end
    end

endmodule
