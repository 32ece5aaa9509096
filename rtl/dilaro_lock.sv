// dilaro_lock: lock detect on frequency and phase together, and loss of lock.
//
// Input d (from dilaro_fbcount): the number of fb_cnt rising edges counted in fb_cnt's own domain in
// each clk_logic cycle. clk_logic is the reference divided by two, clocked on the reference's falling
// edge, so its rising edges fall half a reference period (3.2 ns) away from the PFD's reference
// edges; at lock, fb_cnt's rising edges fall on reference edges, 3.2 ns from the nearest sampling
// instant. d = 1 in every cycle therefore says that fb stayed within half a reference period of
// phase against the sampling instants for the whole window (no slip): a phase-coherence test, far
// finer than the count alone (one cycle slip at 4 GHz is a 0 and a 2 among the 1s).
//
// The rule (the logic's lock and gear rule, shared with the model and the logic bench):
//   - a window is 2^k clk_logic cycles, k = lock_cfg[3:0]; tol = lock_cfg[7:4];
//   - a window is good when |sum(d) - 2^k| <= tol AND every d in it equals 1;
//   - the first window after entering acquisition is not judged (the preset's release or the gear's
//     return to acquisition has just moved the loop);
//   - locked rises at the end of the second consecutive good window;
//   - while locked, a window that is not good drops locked and pulses lol for one cycle (the parent
//     sets the sticky flag and the gear returns to acquisition); the window after it is again the
//     first after entering acquisition and is not judged.
// (With every d = 1 the sum is exactly 2^k; the count test is kept as the rule states it, and covers
// a window whose d are all 1 but whose length was changed by a write of lock_cfg.)
//
// Timing: run_next is the sequencer's next-state "in the closed loop" (preset released). The cycle
// at whose edge run_next first reaches the flops is edge 0; windows are counted from the d of edge 1,
// window n ends at edge (n + 1) x 2^k, so locked rises at edge 3 x 2^k after the preset's release
// (24 with the reset value k = 3) when the loop is coherent from the start. run_next = 0 clears the
// detector at once (locked falls with the leaving edge, without lol).
module dilaro_lock (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       run_next,   // the closed loop runs from this edge on
    input  logic [3:0] d,
    input  logic [7:0] lock_cfg,   // [3:0] k: window of 2^k clk_logic cycles; [7:4] count tolerance
    output logic       locked,
    output logic       lol         // one clk_logic cycle: a window missed while locked
);

    logic [3:0]  k, tol;
    logic [15:0] win_last;          // 2^k - 1
    logic [19:0] target;            // 2^k
    assign k        = lock_cfg[3:0];
    assign tol      = lock_cfg[7:4];
    assign win_last = (16'd1 << k) - 16'd1;
    assign target   = 20'd1 << k;

    logic        running;           // run_next seen at the previous edge: d now belongs to the loop
    logic [15:0] win_cyc;           // cycle within the window
    logic [19:0] acc;               // edges so far in the window (2^15 cycles x 15 fits)
    logic        all_one;           // every d so far in the window was 1
    logic        primed;            // the unjudged first window has passed
    logic        good_once;         // the previous judged window was good

    logic [19:0] total, diff;
    logic        ones, win_end, win_good;
    assign total    = acc + {16'd0, d};
    assign ones     = all_one && (d == 4'd1);
    assign win_end  = (win_cyc >= win_last);
    assign diff     = (total >= target) ? total - target : target - total;
    assign win_good = ones && (diff <= {16'd0, tol});

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            win_cyc   <= 16'd0;
            acc       <= 20'd0;
            all_one   <= 1'b1;
            primed    <= 1'b0;
            good_once <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
        end else if (!run_next) begin
            running   <= 1'b0;
            win_cyc   <= 16'd0;
            acc       <= 20'd0;
            all_one   <= 1'b1;
            primed    <= 1'b0;
            good_once <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
        end else begin
            running <= 1'b1;
            lol     <= 1'b0;
            if (running) begin
                if (win_end) begin
                    win_cyc <= 16'd0;
                    acc     <= 20'd0;
                    all_one <= 1'b1;
                    if (!primed) begin
                        primed <= 1'b1;              // first window after entering: not judged
                    end else if (win_good) begin
                        good_once <= 1'b1;
                        if (good_once) locked <= 1'b1;
                    end else begin
                        good_once <= 1'b0;
                        if (locked) begin
                            locked <= 1'b0;
                            lol    <= 1'b1;
                            primed <= 1'b0;          // back in acquisition: next window not judged
                        end
                    end
                end else begin
                    win_cyc <= win_cyc + 16'd1;
                    acc     <= total;
                    all_one <= ones;
                end
            end
        end
    end

endmodule
