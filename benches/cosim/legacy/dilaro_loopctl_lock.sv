// First cut of the loop bench's logic, kept only while the transistor loop bench (benches/loop.py,
// benches/cosim/loopctl.inc) still co-simulates dilaro_loopctl; the IP's logic is rtl/dilaro_ctrl.sv,
// and this folder goes once the loop bench drives dilaro_ctrl (benches/cosim/ctrl.inc). Unchanged from
// the first cut but for the module names (lock and gear renamed so as not to clash with rtl/).
//
// dilaro_loopctl_lock: lock detect and loss-of-lock by frequency count.
//
// clk_logic is the reference divided by two (78.125 MHz). fb_cnt is the divided VCO clock divided by
// two: at lock it runs at the same 78.125 MHz, with no fixed phase to clk_logic. A window of 2^k
// clk_logic cycles (k = lock_cfg[3:0]) should then hold 2^k rising edges of fb_cnt. The detector is
// locked after two windows in a row whose count lies within the tolerance (lock_cfg[7:4]) of 2^k, and
// a window outside it after lock drops locked and pulses lol for one cycle.
//
// Crossing into clk_logic: fb_cnt itself is not sampled. At lock its rate equals the sampling rate, so
// a sampled copy of it shows the beat between the two clocks (almost no edges), not its edges. Instead
// a 4-bit Gray counter clocked by fb_cnt counts the edges in fb_cnt's own domain, and its value is
// carried over by two flops a bit. A Gray code changes one bit a count, so each sample is the count
// before or after the edge nearest the sampling instant, never a mix; the count's increase each
// clk_logic cycle (modulo 16, at most 2 at lock) is summed over the window. The window count is exact
// to one edge either way at the window's ends, which the tolerance has to cover.
//
// The first window after reset is not judged: the fb_cnt counter leaves reset with the rest, and its
// first edges reach the window two or three cycles late, so that window is short of edges.
//
// rst_n: asynchronous active-low reset. The parent releases it in step with clk_logic (a reset
// synchroniser); the fb_cnt-domain counter takes the same reset, and only its increments are used,
// so the instant it leaves reset does not matter.
module dilaro_loopctl_lock (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       fb_cnt,
    input  logic [7:0] lock_cfg,   // [3:0] k: window of 2^k clk_logic cycles; [7:4] count tolerance
    output logic       locked,
    output logic       lol         // one clk_logic cycle: a window missed while locked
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

    // ---- fb_cnt domain: Gray counter of rising edges ----
    logic [3:0] fb_gray;

    always_ff @(posedge fb_cnt or negedge rst_n) begin
        if (!rst_n) fb_gray <= 4'd0;
        else        fb_gray <= bin2gray(gray2bin(fb_gray) + 4'd1);
    end

    // ---- clk_logic domain: two-flop synchroniser, one per bit ----
    logic [3:0] gray_s1, gray_s2;
    logic [3:0] bin_prev;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            gray_s1 <= 4'd0;
            gray_s2 <= 4'd0;
        end else begin
            gray_s1 <= fb_gray;
            gray_s2 <= gray_s1;
        end
    end

    logic [3:0] bin_now, delta;
    assign bin_now = gray2bin(gray_s2);
    assign delta   = bin_now - bin_prev;          // edges seen this cycle, modulo 16

    // ---- window of 2^k cycles and its count ----
    logic [3:0]  k;
    logic [3:0]  tol;
    logic [15:0] win_last;                          // 2^k - 1
    logic [16:0] target;                            // 2^k
    assign k        = lock_cfg[3:0];
    assign tol      = lock_cfg[7:4];
    assign win_last = (16'd1 << k) - 16'd1;
    assign target   = 17'd1 << k;

    logic [15:0] win_cyc;                           // cycle within the window
    logic [19:0] acc;                               // edges so far in the window (2^15 cycles x 15 fits)
    logic [19:0] total;                             // count including this cycle
    logic        win_end, win_good;
    logic        good_once;                         // the previous window was good
    logic        primed;                            // the first window after reset has passed

    assign total   = acc + {16'd0, delta};
    assign win_end = (win_cyc >= win_last);

    // |total - 2^k| <= tol
    logic [19:0] diff;
    assign diff     = (total >= {3'd0, target}) ? total - {3'd0, target} : {3'd0, target} - total;
    assign win_good = (diff <= {16'd0, tol});

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            bin_prev  <= 4'd0;
            win_cyc   <= 16'd0;
            acc       <= 20'd0;
            good_once <= 1'b0;
            primed    <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
        end else begin
            bin_prev <= bin_now;
            lol      <= 1'b0;
            if (win_end) begin
                win_cyc <= 16'd0;
                acc     <= 20'd0;
                primed  <= 1'b1;
                if (!primed) begin
                    // the first window after reset is short by the synchroniser's latency: not judged
                end else if (win_good) begin
                    good_once <= 1'b1;
                    if (good_once) locked <= 1'b1;
                end else begin
                    good_once <= 1'b0;
                    locked    <= 1'b0;
                    lol       <= locked;
                end
            end else begin
                win_cyc <= win_cyc + 16'd1;
                acc     <= total;
            end
        end
    end

endmodule
