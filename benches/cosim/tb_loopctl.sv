// tb_loopctl: Icarus-only self-checking bench of dilaro_loopctl (lock detect + gear timer).
//
// clk_logic is an ideal 78.125 MHz clock; fb_cnt is an ideal clock whose frequency each case sets
// as a ratio to clk_logic (0 stops it), started at a phase unrelated to clk_logic. The outputs are
// sampled 100 ps after every rising clk_logic edge, and cycle numbers count those edges from the
// release of rst_n. Each case prints its figures and PASS or FAIL; the run ends with a count of
// failures and $fatal when there is any, so a failing case fails the make target.
//
// This bench closes no loop: the model-driven logic bench is separate.
`timescale 1ps / 1ps
module tb_loopctl;

    localparam real TCLK = 12800.0;             // ps, 78.125 MHz

    logic       clk_logic = 1'b0;
    logic       fb_cnt    = 1'b0;
    logic       rst_n     = 1'b0;
    logic       hold_narrow = 1'b0;
    logic [7:0] lock_cfg  = 8'h13;
    logic [7:0] gear_time = 8'd24;
    logic       acq, locked;

    dilaro_loopctl dut (
        .clk_logic (clk_logic), .fb_cnt (fb_cnt), .rst_n (rst_n), .hold_narrow (hold_narrow),
        .lock_cfg (lock_cfg), .gear_time (gear_time), .acq (acq), .locked (locked)
    );

    always #(TCLK / 2.0) clk_logic = ~clk_logic;

    // fb_cnt: ratio to clk_logic's frequency; 0 holds it low.
    real fb_ratio = 1.0;
    initial begin
        #(3700.0);                               // phase unrelated to clk_logic
        forever begin
            if (fb_ratio > 0.0) begin
                fb_cnt = 1'b1; #(TCLK / 2.0 / fb_ratio);
                fb_cnt = 1'b0; #(TCLK / 2.0 / fb_ratio);
            end else begin
                fb_cnt = 1'b0; #(TCLK);
            end
        end
    end

    // cycle counter and first-event records, sampled after each edge
    integer cyc = 0;
    integer n_lock, n_acq_fall, n_acq_rise, n_unlock, acq_high_cycles, lol_pulses;
    logic   locked_d, acq_d;

    task automatic clear_records();
        n_lock = -1; n_acq_fall = -1; n_acq_rise = -1; n_unlock = -1;
        acq_high_cycles = 0; lol_pulses = 0;
    endtask

    always @(posedge clk_logic) begin
        #(100);
        cyc = cyc + 1;
        if (locked && !locked_d && n_lock < 0)               n_lock = cyc;
        if (!locked && locked_d && n_unlock < 0)             n_unlock = cyc;
        if (!acq && acq_d && n_acq_fall < 0)                 n_acq_fall = cyc;
        if (acq && !acq_d && n_acq_rise < 0)             n_acq_rise = cyc;
        if (acq) acq_high_cycles = acq_high_cycles + 1;
        if (dut.lol) lol_pulses = lol_pulses + 1;
        locked_d = locked;
        acq_d    = acq;
    end

    integer failures = 0;

    task automatic check(input string what, input bit ok);
        if (ok) $display("PASS %s", what);
        else begin
            $display("FAIL %s", what);
            failures = failures + 1;
        end
    endtask

    task automatic restart(input logic [7:0] cfg, input logic [7:0] gt, input logic hold, input real ratio);
        rst_n = 1'b0;
        lock_cfg = cfg; gear_time = gt; hold_narrow = hold; fb_ratio = ratio;
        repeat (3) @(posedge clk_logic);
        #(2100);                                 // release away from a clock edge
        rst_n = 1'b1;
        cyc = 0; locked_d = 1'b0; acq_d = acq;
        clear_records();
    endtask

    task automatic run_cycles(input integer n);
        repeat (n) @(posedge clk_logic);
        #(200);
    endtask

    initial begin
        // ---- A: exact frequency, loop bench settings ----
        restart(8'h13, 8'd24, 1'b0, 1.0);
        #(200);
        check("A: acq = 1 right after reset", acq === 1'b1 && locked === 1'b0);
        run_cycles(80);
        $display("A: locked rose at cycle %0d, acq fell at cycle %0d", n_lock, n_acq_fall);
        // reset synchroniser (2) + unjudged first window (8) + two good windows (16)
        check("A: locked rises at cycle 26", n_lock == 26);
        check("A: acq falls 24 cycles after locked", n_acq_fall - n_lock == 24);
        check("A: no loss of lock", lol_pulses == 0 && n_unlock < 0);

        // ---- B: loss of lock on a frequency step, then relock ----
        fb_ratio = 1.25;                         // 10 edges a window: outside tolerance 1
        clear_records();
        run_cycles(20);
        $display("B: unlocked at cycle %0d, acq rose at cycle %0d, lol pulses %0d", n_unlock, n_acq_rise, lol_pulses);
        check("B: one lol pulse and locked falls", lol_pulses == 1 && n_unlock > 0);
        check("B: acq back to 1 with lol", acq === 1'b1);
        fb_ratio = 1.0;
        clear_records();
        n_acq_fall = -1;
        run_cycles(80);
        $display("B: relocked at cycle %0d, acq fell at cycle %0d", n_lock, n_acq_fall);
        check("B: relock and acq falls 24 cycles after it", n_lock > 0 && n_acq_fall - n_lock == 24);

        // ---- C: hold_narrow = 1 throughout, with the same lock and loss of lock ----
        restart(8'h13, 8'd24, 1'b1, 1.0);
        #(200);
        check("C: acq = 0 right after reset with hold_narrow", acq === 1'b0);
        run_cycles(80);
        fb_ratio = 1.25;
        run_cycles(20);
        fb_ratio = 1.0;
        run_cycles(60);
        $display("C: cycles with acq = 1: %0d; lol pulses %0d", acq_high_cycles, lol_pulses);
        check("C: acq never 1 with hold_narrow", acq_high_cycles == 0 && acq === 1'b0);
        check("C: lock detect still runs under hold_narrow", lol_pulses == 1 && locked === 1'b1);
        hold_narrow = 1'b0;                      // release while locked past the dwell: stays narrow
        run_cycles(5);
        check("C: release of hold_narrow after the dwell keeps acq = 0", acq === 1'b0);

        // ---- D: too fast and too slow never lock ----
        restart(8'h13, 8'd24, 1'b0, 1.25);
        run_cycles(200);
        check("D: 1.25x (10 edges a window) never locks", n_lock < 0 && acq === 1'b1);
        restart(8'h13, 8'd24, 1'b0, 0.8);
        run_cycles(200);
        check("D: 0.8x (6.4 edges a window) never locks", n_lock < 0 && acq === 1'b1);
        restart(8'h13, 8'd24, 1'b0, 0.0);
        run_cycles(200);
        check("D: stopped fb_cnt never locks", n_lock < 0 && acq === 1'b1);

        // ---- E: the loop bench's 1 % offset is inside tolerance 1 of an 8-cycle window ----
        restart(8'h13, 8'd24, 1'b0, 1.01);
        run_cycles(80);
        $display("E: at +1 %% locked rose at cycle %0d", n_lock);
        check("E: +1 % locks with k = 3, tolerance 1", n_lock == 26);

        // ---- F: a longer window resolves a few per cent: k = 6 (64 cycles), tolerance 2 ----
        restart(8'h26, 8'd24, 1'b0, 1.05);       // 67.2 edges: 3 over
        run_cycles(600);
        check("F: +5 % never locks with k = 6, tolerance 2", n_lock < 0);
        restart(8'h26, 8'd24, 1'b0, 1.02);       // 65.3 edges: 1 or 2 over
        run_cycles(300);
        $display("F: at +2 %% locked rose at cycle %0d", n_lock);
        check("F: +2 % locks with k = 6, tolerance 2", n_lock == 2 + 64 * 3);

        // ---- G: gear_time sets the dwell ----
        restart(8'h13, 8'd100, 1'b0, 1.0);
        run_cycles(160);
        $display("G: gear_time 100: acq fell %0d cycles after locked", n_acq_fall - n_lock);
        check("G: acq falls 100 cycles after locked", n_lock > 0 && n_acq_fall - n_lock == 100);

        $display("tb_loopctl: %0d failure(s)", failures);
        if (failures != 0) $fatal(1, "tb_loopctl failed");
        $finish;
    end

endmodule
