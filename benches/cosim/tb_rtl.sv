// tb_rtl: Icarus-only self-checking unit bench of the logic (make rtl-tb).
//
// Directed checks, a few per module, run on dilaro_ctrl (the whole logic) and on its modules where
// a module alone shows a property better. Stimulus:
//   clk_logic: ideal 78.125 MHz (12.8 ns).
//   fb_cnt   : a stand-in for the oscillator and divider, in one of these modes:
//     AUTO   while preset = 1, a free-running clock at clk_logic's rate x ratio(band), with
//            ratio(band) = r0 x (1 - STEP x band) (band 0 fastest, STEP = 0.9 % a band); while
//            preset = 0, a locked loop: fb_cnt rises 3.2 ns after each clk_logic rising edge (the
//            phase a locked loop gives, half a reference period from the sampling edges)
//     FREE   a free-running clock at clk_logic's rate x fb_ratio, whatever the pins
//     LOCKED always the locked phase above
//     WOBBLE exactly clk_logic's rate in the mean, but its rising edges alternate 150 ps before and
//            150 ps after clk_logic's rising edges: the count per window is right, the phase is not
//     STOP   held low (a dead oscillator)
//     EXACT  the locked phase, but in the cycles that exact_kind() names no rising edge (a skip) or
//            two (an extra edge): counts of a window known to the edge (the band search's flags)
//   pd_ok    : a stand-in for the lock detector, set 3.2 ns after each clk_logic rising edge (where
//            the analog block changes it, at the reference's rising edges), in one of these modes:
//     PD_FOLLOW 1 while fb_cnt has the locked phase (LOCKED, or AUTO with preset = 0), else 0
//     PD_ONE / PD_ZERO held at 1 / 0
//     PD_GAP  pd_gap_ones cycles of 1, then one cycle of 0, repeated (runs shorter than K)
//   wsign    : a stand-in for the warm wake's sign flop (1 = fb late), set 3.2 ns after each clk_logic
//            rising edge, from the code on the wcode pins against a threshold ws_thresh (fb late at every
//            code >= ws_thresh: the known answer of the successive approximation is ws_thresh - 1), in
//            one of these modes:
//     WS_THRESH  that sign at every edge
//     WS_WINDOW  that sign only in the cycle that ends at edge D + ws_window (D = div_rst's last fall),
//              its inverse at every other: the logic must read exactly that cycle's level (the trial's
//              decision at D + 6 reads the level of D + 4; the warm loop's step at E + 4 = D + 5, that of
//              D + 3)
// Outputs are sampled 100 ps after every rising clk_logic edge; an edge's number is the count of
// rising edges since time 0, so "rose at edge X" means the flop changed at edge X. Register writes
// are driven at the falling edge before the rising edge that samples them; write() returns that
// edge's number.
// Each check prints PASS or FAIL with its figures; the run ends with "N passed, N failed" and
// $fatal when any failed, so `make rtl-tb` fails. This bench closes no loop: the logic bench
// (cocotb, around the sampled loop model) is separate.
`timescale 1ps / 1ps
module tb_rtl;

    localparam real TCLK = 12800.0;
    localparam real STEP = 0.009;
    localparam int  W    = 512;
    localparam int  SEARCH_CYC = 5 * (16 + 512);    // the search module's five trials
    localparam int  K_RESET = 38;                   // SETTLE's reset value (rtl/dilaro_regs.sv)
    localparam int  M_RESET = 65;                   // MIN_DWELL's reset value (rtl/dilaro_regs.sv)
    localparam int  HM_RESET = 16;                  // HOLD_MAX's reset value (rtl/dilaro_regs.sv)
    localparam int  WK_RESET = 8;                   // WARM_SETTLE's reset value (rtl/dilaro_regs.sv)
    localparam int  RT_RESET = 3;                   // RETRY's reset value (rtl/dilaro_regs.sv)
    localparam int  WW_RESET = 8;                   // WAKE_WAIT's reset value, reference cycles (rtl/dilaro_regs.sv)
    localparam int  WAKE_WAIT = 4;                  // the warm wake's wait in clk_logic cycles at WW_RESET
    // the warm loop's lock with pd_ok and d = 1 from its first edge: at edge max(2^k + WK, 2^(k + 1)) + 1
    // (k = 3 at LOCK_CFG's reset value; WK = 0 acts as 1; rtl/dilaro_lock.sv)
    function automatic integer warm_lock_after(input integer wk);
        integer w;
        w = (wk == 0) ? 1 : wk;
        return ((8 + w > 16) ? 8 + w : 16) + 1;
    endfunction
    integer mdw = M_RESET;                          // MIN_DWELL as the bench last set it
    // locked after entering acquisition (edge 0) with the loop coherent and pd_ok = 1 throughout:
    // coherent at 24 (three windows of 8), settle = K at K, the dwell's count (to_cnt) = M at M,
    // locked at the edge after all three
    function automatic integer lock_after(input integer kk);
        integer a;
        a = (kk + 1 > 25) ? kk + 1 : 25;
        return (mdw + 1 > a) ? mdw + 1 : a;
    endfunction
    // locked after a loss of lock at edge L (lol, locked falling): SETTLE counts again from L + 4
    // (see the relock check), the dwell from L
    function automatic integer relock_after(input integer kk);
        return (mdw + 1 > kk + 5) ? mdw + 1 : kk + 5;
    endfunction

    // ---------------- DUT ----------------
    logic       clk_logic = 1'b0, fb_cnt = 1'b0, rst_n = 1'b1, standby = 1'b0;   // rst_n falls in reset_dut
    logic       pd_ok = 1'b0;
    logic       ref_lost = 1'b0;     // the reference monitor's level (dilaro_refmon in the analog top)
    logic       clk_run = 1'b1;      // 0: the reference (and so clk_logic) stopped, for the loss checks
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic       acq, preset, sel26, en_core, en_cp, en_bias, locked, ref_oob, div_rst;
    logic       wsign = 1'b0;        // the warm wake's sign flop (1 = fb late at the last comparison)
    logic [6:0] wcode;               // the warm wake's delay-line code

    dilaro_ctrl dut (
        .clk_logic (clk_logic), .fb_cnt (fb_cnt), .rst_n (rst_n), .standby (standby), .pd_ok (pd_ok),
        .ref_lost (ref_lost), .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .band (band), .acq (acq), .preset (preset), .sel26 (sel26), .en_core (en_core),
        .en_cp (en_cp), .en_bias (en_bias), .locked (locked), .ref_oob (ref_oob), .div_rst (div_rst),
        .wsign (wsign), .wcode (wcode)
    );

    always #(TCLK / 2.0) if (clk_run) clk_logic = ~clk_logic;

    integer cyc = 0;             // rising clk_logic edges so far (the monitor counts them, 100 ps late)

    // ---------------- fb_cnt stand-in ----------------
    typedef enum int {AUTO, FREE, LOCKED, WOBBLE, STOP, EXACT} fb_mode_t;
    fb_mode_t fb_mode = STOP;
    // EXACT: the search's trial j (0..4) after a restart written at edge exact_base counts the d of
    // edges exact_base + 1 + 528 j + 17 .. + 528 (j + 1) (16 cycles of settling, then 512 counted,
    // three edges late through the crossing); the changed cycles lie 200 edges into each count
    integer   exact_base = -100000;
    integer   exact_n [5];       // per trial: < 0 skips, > 0 extra edges, that many cycles
    function automatic integer exact_kind(input integer edge_no);
        integer off, j, at;
        off = edge_no - exact_base - 1;
        if (off < 0) return 0;
        j = off / 528;
        if (j > 4) return 0;
        at = off - 528 * j - 16 - 200;
        if (exact_n[j] < 0 && at >= 0 && at < -exact_n[j]) return -1;
        if (exact_n[j] > 0 && at >= 0 && at < exact_n[j]) return 1;
        return 0;
    endfunction
    real      r0 = 1.0;          // ratio of band 0 in AUTO
    real      fb_ratio = 1.0;    // ratio in FREE

    function automatic real band_ratio(input logic [3:0] b);
        return r0 * (1.0 - STEP * b);
    endfunction

    logic wob = 1'b0;
    initial begin
        #(1700.0);
        forever begin
            if (fb_mode == STOP) begin
                fb_cnt = 1'b0; #(TCLK / 4.0);
            end else if (fb_mode == LOCKED || (fb_mode == AUTO && preset === 1'b0)) begin
                @(posedge clk_logic);
                #(3200.0) fb_cnt = 1'b1;
                #(6400.0) fb_cnt = 1'b0;
            end else if (fb_mode == EXACT) begin
                integer kind;
                @(posedge clk_logic);
                kind = exact_kind(cyc + 1);              // this edge's number (the monitor counts it 100 ps on)
                if (kind == 0) begin
                    #(3200.0) fb_cnt = 1'b1;
                    #(6400.0) fb_cnt = 1'b0;
                end else if (kind > 0) begin
                    #(1600.0) fb_cnt = 1'b1;
                    #(1600.0) fb_cnt = 1'b0;
                    #(1600.0) fb_cnt = 1'b1;
                    #(3200.0) fb_cnt = 1'b0;
                end
            end else if (fb_mode == WOBBLE) begin
                // rising edges at the clk_logic edges' times, alternately 150 ps after and before
                realtime tc;
                @(posedge clk_logic);
                tc = $realtime;
                for (int k = 1; fb_mode == WOBBLE; k++) begin
                    #((tc + k * TCLK + ((k % 2) ? 150.0 : -150.0)) - $realtime) fb_cnt = 1'b1;
                    #(3000.0) fb_cnt = 1'b0;
                end
            end else begin
                real r;
                r = (fb_mode == FREE) ? fb_ratio : band_ratio(band);
                fb_cnt = 1'b1; #(TCLK / 2.0 / r);
                fb_cnt = 1'b0; #(TCLK / 2.0 / r);
            end
        end
    end

    // ---------------- pd_ok stand-in ----------------
    typedef enum int {PD_FOLLOW, PD_ONE, PD_ZERO, PD_GAP} pd_mode_t;
    pd_mode_t pd_mode = PD_FOLLOW;
    integer   pd_gap_ones = 1;
    integer   pd_gap_pos = 0;
    always @(posedge clk_logic) begin
        #(3200.0);
        case (pd_mode)
            PD_ONE:  pd_ok = 1'b1;
            PD_ZERO: pd_ok = 1'b0;
            PD_GAP: begin
                pd_ok = (pd_gap_pos < pd_gap_ones);
                pd_gap_pos = (pd_gap_pos >= pd_gap_ones) ? 0 : pd_gap_pos + 1;
            end
            default: pd_ok = (fb_mode == LOCKED || (fb_mode == AUTO && preset === 1'b0));
        endcase
    end

    // ---------------- wsign stand-in ----------------
    typedef enum int {WS_THRESH, WS_WINDOW} ws_mode_t;
    ws_mode_t ws_mode = WS_THRESH;
    integer   ws_thresh = 77;
    integer   ws_window = 4;
    integer   d_fall = -1000;    // the edge of div_rst's last fall (the monitor's count)
    always @(posedge clk_logic) begin
        #(3200.0);
        if (ws_mode == WS_WINDOW && cyc != d_fall + ws_window - 1) wsign = !(32'(wcode) >= ws_thresh);
        else                                                       wsign = (32'(wcode) >= ws_thresh);
    end

    // ---------------- monitor ----------------
    localparam int NS = 8;       // 0 en_core, 1 en_cp, 2 preset, 3 acq, 4 locked, 5 ref_oob, 6 div_rst,
                                 // 7 en_bias
    integer t_rise [NS];
    integer t_fall [NS];
    integer n_rise [NS];
    logic   prev   [NS];
    integer n_band_changes;
    logic [3:0] band_prev;
    integer lol_pulses;
    integer bias_bad = 0;        // edges (the whole run) with en_core or en_cp = 1 and en_bias = 0
    integer trial_code [16];     // wcode at each div_rst fall since the records were cleared
    integer n_drst;              // div_rst falls since then
    integer n_code_changes;      // wcode changes since then
    integer t_code;              // the edge of wcode's last change
    logic [6:0] code_prev;
    logic   drst_prev = 1'b1;

    function automatic logic sig(input int i);
        case (i)
            0: return en_core;
            1: return en_cp;
            2: return preset;
            3: return acq;
            4: return locked;
            5: return ref_oob;
            6: return div_rst;
            default: return en_bias;
        endcase
    endfunction

    task automatic clear_records();
        for (int i = 0; i < NS; i++) begin
            t_rise[i] = -1; t_fall[i] = -1; n_rise[i] = 0; prev[i] = sig(i);
        end
        n_band_changes = 0; band_prev = band; lol_pulses = 0;
        n_drst = 0; n_code_changes = 0; t_code = -1; code_prev = wcode;
    endtask

    always @(posedge clk_logic) begin
        #(100);
        cyc = cyc + 1;
        for (int i = 0; i < NS; i++) begin
            if (sig(i) === 1'b1 && prev[i] === 1'b0) begin t_rise[i] = cyc; n_rise[i]++; end
            if (sig(i) === 1'b0 && prev[i] === 1'b1) t_fall[i] = cyc;
            prev[i] = sig(i);
        end
        if (band !== band_prev) n_band_changes++;
        band_prev = band;
        if (div_rst === 1'b0 && drst_prev === 1'b1) begin
            d_fall = cyc;
            if (n_drst < 16) trial_code[n_drst] = wcode;
            n_drst++;
        end
        drst_prev = div_rst;
        if (wcode !== code_prev) begin n_code_changes++; t_code = cyc; end
        code_prev = wcode;
        if (dut.lol === 1'b1) lol_pulses++;
        if ((en_core === 1'b1 || en_cp === 1'b1) && en_bias !== 1'b1) bias_bad++;
    end

`ifndef FUNCTIONAL
    // The main domain's clock gate (dilaro_seq's clk_main_en, a hand-listed set of HOLD's events): at every
    // clk_logic edge that the gate stops (u_cg_main's enable flop 0), the sequencer's next state and timer
    // must equal its state and timer, which is the claim that the gated sequencer behaves edge for edge as
    // on clk_logic (RTL only: the gate netlist has no such names).
    // One exception: the reference's loss, which clears u_rst_ref asynchronously, can raise ref_gone after
    // the falling edge at which the gate sampled clk_main_en; that one edge is stopped and the sequencer
    // moves at the next (ref_gone holds for two edges at least). Such edges are counted apart.
    integer gate_stops = 0, gate_bad = 0, gate_bad_at = -1, gate_async = 0;
    logic   gone_at_fall = 1'b0;
    always @(negedge clk_logic) gone_at_fall = dut.ref_gone;
    always @(posedge clk_logic) begin
        if (rst_n === 1'b1 && dut.u_cg_main.en_q === 1'b0) begin
            gate_stops++;
            if (dut.ref_gone === 1'b1 && gone_at_fall !== 1'b1) begin
                gate_async++;
            end else if (dut.u_seq.st_n !== dut.u_seq.st || dut.u_seq.timer_n !== dut.u_seq.timer) begin
                gate_bad++;
                if (gate_bad_at < 0) begin
                    gate_bad_at = cyc;
                    $display("note: clk_main gate stopped edge %0d: st %0d st_n %0d timer %0d timer_n %0d sleep %0d enable %0d", cyc, dut.u_seq.st, dut.u_seq.st_n, dut.u_seq.timer, dut.u_seq.timer_n, dut.u_seq.sleep, dut.u_seq.enable);
                end
            end
        end
    end
`endif

    // ---------------- checks ----------------
    integer passed = 0, failed = 0;

    task automatic check(input string what, input bit ok);
        if (ok) begin $display("PASS %s", what); passed++; end
        else    begin $display("FAIL %s", what); failed++; end
    endtask

    // register access
    // the host launches the write at a rising edge (1 ns after it, within the constraint's 20 % of the
    // period) and the next rising edge samples it; reg_we is steady at the falling edge between, where
    // the configuration registers' clock gate samples it (rtl/dilaro_cgate.sv)
    // (the same sampling edge as a write driven at the next falling edge: called in a period's first
    // half the write goes out at once and the next rising edge samples it; in its second half, 1 ns
    // after the next rising edge, and the one after samples it)
    realtime t_pos = 0.0;
    always @(posedge clk_logic) t_pos = $realtime;
    task automatic write(input logic [3:0] a, input logic [7:0] v, output integer edge_no);
        if ($realtime - t_pos < 100.0) #(100.0 - ($realtime - t_pos));
        if ($realtime - t_pos > TCLK / 2.0 - 500.0) begin
            @(posedge clk_logic);
            #(1000);
        end
        reg_we = 1'b1; reg_addr = a; reg_wdata = v;
        @(posedge clk_logic);
        #(200);
        edge_no = cyc;
        #(800);
        reg_we = 1'b0;
        if (a == 4'd8) mdw = v;
    endtask

    task automatic wr(input logic [3:0] a, input logic [7:0] v);
        integer e;
        write(a, v, e);
    endtask

    task automatic rd(input logic [3:0] a, output logic [7:0] v);
        reg_addr = a;
        #(10);
        v = reg_rdata;
    endtask

    task automatic run(input integer n);
        repeat (n) @(posedge clk_logic);
        #(200);
    endtask

    // the calibration cases' standby: the pin high for 40 edges (a HOLD or SLEEP entered), the records
    // cleared, the pin low again at the next falling edge (the wake's edges then count from there)
    task automatic standby_for_40();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        run(40);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b0;
    endtask

    // run to 200 ps after edge edge_no (at once when it has passed: the check that follows then fails)
    task automatic run_to(input integer edge_no);
        if (edge_no > cyc) run(edge_no - cyc);
    endtask

    // reset_dut writes CAL_CTRL after the reset once cal_write is set (the registers' own reset checks come
    // before it): cal_dis (1, its reset value too) unless cal_on, 0 with cal_on (a write either way, so that
    // both start on the same edge):
    // modules run with no calibration standby (the first lock shows at once, as before the calibration)
    bit cal_on = 1'b1;
    bit cal_write = 1'b0;
    task automatic reset_dut();
        #(1300);
        rst_n = 1'b0;
        standby = 1'b0;
        pd_mode = PD_FOLLOW;
        reg_we = 1'b0;
        #(1000);
        check("reset: outputs at their reset values while rst_n = 0 (before any clock edge)",
              en_core === 1'b0 && en_cp === 1'b0 && preset === 1'b1 && acq === 1'b0 &&
              locked === 1'b0 && ref_oob === 1'b0 && band === 4'd8 && sel26 === 1'b0 && div_rst === 1'b1 &&
              en_bias === 1'b0);
        repeat (2) @(posedge clk_logic);
        #(3100);
        mdw = M_RESET;
        rst_n = 1'b1;
        run(3);
        ws_mode = WS_THRESH;
        if (cal_write) begin
            reg_we = 1'b1; reg_addr = 4'd14; reg_wdata = cal_on ? 8'h00 : 8'h01;
            @(posedge clk_logic); #(1000) reg_we = 1'b0;
            run(1);
        end
        clear_records();
    endtask

    // wait until cond_idx goes to val (or n cycles), returns the edge number
    task automatic wait_sig(input int i, input logic val, input integer n, output integer at);
        at = -1;
        for (int c = 0; c < n; c++) begin
            if (sig(i) === val) begin at = cyc; return; end
            run(1);
        end
    endtask

    // restart a search with CTRL = ctrl | RESTART and wait for its band (en_cp rising after it)
    task automatic search(input logic [7:0] ctrl, output integer e_wr, output integer at);
        write(3'd0, ctrl | 8'h20, e_wr);
        run(3);
        wait_sig(1, 1'b1, 5 * (16 + 512) + 40, at);
    endtask

    localparam logic [7:0] EN = 8'h01, SB = 8'h02, HOLD = 8'h04, S26 = 8'h08, FORCE = 8'h10,
                           RESTART = 8'h20;

    integer e, at, at2, t0;
    logic [7:0] v;
    logic [3:0] kept;

    // Expected search result from the stand-in's ratios, by the search's own rule (SAR then the
    // nearer of c0 and c0 + 1), with the count taken as W x ratio: used to pick cases, not to judge
    // (each case states its answer).
    initial begin
        $display("tb_rtl: unit bench of rtl/ (dilaro_ctrl and its modules)");

        // ================= dilaro_regs =================
        reset_dut();
        rd(3'd0, v); check($sformatf("regs: CTRL resets to 0x00 (read 0x%02h)", v), v == 8'h00);
        rd(3'd1, v); check($sformatf("regs: BAND_SET resets to 0x08 (read 0x%02h)", v), v == 8'h08);
        rd(3'd2, v); check($sformatf("regs: GEAR_TIME resets to 64 (read %0d)", v), v == 8'd64);
        rd(3'd3, v); check($sformatf("regs: LOCK_CFG resets to 0x53 (k 3, time-out t 5; read 0x%02h)", v), v == 8'h53);
        rd(3'd4, v); check($sformatf("regs: STATUS after reset 0x00 (read 0x%02h)", v), v == 8'h00);
        rd(3'd5, v); check($sformatf("regs: BAND after reset 8 (read %0d)", v), v == 8'd8);
        rd(3'd6, v); check($sformatf("regs: SETTLE resets to %0d (read %0d)", K_RESET, v), v == 8'(K_RESET));
        rd(3'd7, v); check($sformatf("regs: STATUS2 after reset 0x00 (read 0x%02h)", v), v == 8'h00);
        rd(4'd8, v); check($sformatf("regs: MIN_DWELL resets to %0d (read %0d)", M_RESET, v), v == 8'(M_RESET));
        rd(4'd9, v); check($sformatf("regs: HOLD_MAX resets to %0d (read %0d)", HM_RESET, v), v == 8'(HM_RESET));
        rd(4'd10, v); check($sformatf("regs: WARM_SETTLE resets to %0d (read %0d)", WK_RESET, v), v == 8'(WK_RESET));
        rd(4'd11, v); check($sformatf("regs: RETRY resets to %0d (read %0d)", RT_RESET, v), v == 8'(RT_RESET));
        rd(4'd12, v); check($sformatf("regs: WAKE_WAIT resets to %0d (read %0d)", WW_RESET, v), v == 8'(WW_RESET));
        rd(4'd13, v); check($sformatf("regs: CAL_CODE resets to 0x00 (code 0, cal_valid 0; read 0x%02h)", v), v == 8'h00);
        rd(4'd14, v); check($sformatf("regs: CAL_CTRL resets to 0x01 (cal_dis 1, no run request, no range end; read 0x%02h)", v), v == 8'h01);
        check($sformatf("regs: the wcode pins reset to 0 (%0d)", wcode), wcode === 7'd0);
        rd(4'd15, v); check($sformatf("regs: address 15 reads 0 (read 0x%02h)", v), v == 8'h00);
        wr(4'd13, 8'h25); rd(4'd13, v);
        check($sformatf("regs: CAL_CODE write 0x25 sets the code and cal_valid (read 0x%02h, pins %0d)", v, wcode),
              v == 8'hA5 && wcode === 7'h25);
        wr(4'd13, 8'hDA); rd(4'd13, v);
        check($sformatf("regs: CAL_CODE write 0xDA: bit 7 ignored, the code 0x5A (read 0x%02h)", v), v == 8'hDA && wcode === 7'h5A);
        wr(4'd14, 8'hFF); rd(4'd14, v);
        check($sformatf("regs: CAL_CTRL write 0xFF: cal_dis and the run request set, range_end read-only 0, 7:3 read 0 (read 0x%02h)", v),
              v == 8'h03);
        wr(4'd14, 8'h00); rd(4'd14, v);
        check($sformatf("regs: CAL_CTRL write 0x00: cal_dis clear, the run request kept (self-clearing only; read 0x%02h)", v),
              v == 8'h02);
        wr(4'd13, 8'h00);
        wr(3'd1, 8'hF5); rd(3'd1, v); check($sformatf("regs: BAND_SET keeps bits 3:0 (0xF5 -> 0x%02h)", v), v == 8'h05);
        wr(3'd2, 8'hA7); rd(3'd2, v); check($sformatf("regs: GEAR_TIME write/read 0xA7 (0x%02h)", v), v == 8'hA7);
        wr(3'd3, 8'h5C); rd(3'd3, v); check($sformatf("regs: LOCK_CFG write/read 0x5C (0x%02h)", v), v == 8'h5C);
        wr(3'd0, 8'hFC); rd(3'd0, v);
        check($sformatf("regs: CTRL 0xFC reads 0x1C (restart and 7:6 read 0; got 0x%02h)", v), v == 8'h1C);
        check("regs: sel26 pin follows CTRL[3]", sel26 === 1'b1);
        wr(3'd0, 8'h00);
        check("regs: sel26 pin falls with CTRL[3]", sel26 === 1'b0);
        wr(3'd5, 8'h03); rd(3'd5, v); check("regs: BAND ignores writes", v == 8'd8);
        wr(3'd6, 8'hC3); rd(3'd6, v); check($sformatf("regs: SETTLE write/read 0xC3 (0x%02h)", v), v == 8'hC3);
        wr(3'd7, 8'hFF); rd(3'd7, v); check($sformatf("regs: STATUS2 ignores writes (0x%02h)", v), v == 8'h00);
        wr(4'd8, 8'h9C); rd(4'd8, v); check($sformatf("regs: MIN_DWELL write/read 0x9C (0x%02h)", v), v == 8'h9C);
        wr(4'd9, 8'hA3); rd(4'd9, v); check($sformatf("regs: HOLD_MAX write/read 0xA3 (0x%02h)", v), v == 8'hA3);
        wr(4'd10, 8'h5E); rd(4'd10, v); check($sformatf("regs: WARM_SETTLE write/read 0x5E (0x%02h)", v), v == 8'h5E);
        wr(4'd11, 8'hA6); rd(4'd11, v); check($sformatf("regs: RETRY keeps bits 3:0 (0xA6 -> 0x%02h)", v), v == 8'h06);
        wr(4'd12, 8'h5B); rd(4'd12, v); check($sformatf("regs: WAKE_WAIT write/read 0x5B (0x%02h)", v), v == 8'h5B);
        wr(4'd12, 8'(WW_RESET));
        begin
            integer nz;
            nz = 0;
            for (int a = 15; a < 16; a++) begin wr(4'(a), 8'hFF); rd(4'(a), v); if (v != 8'h00) nz++; end
            rd(4'd8, v); at = v; rd(4'd9, v); at2 = v; rd(4'd11, v); t0 = v; rd(4'd10, v);
            check($sformatf("regs: writes to address 15 change nothing and read 0 (%0d did not; MIN_DWELL 0x%02h, HOLD_MAX 0x%02h, WARM_SETTLE 0x%02h, RETRY 0x%02h)",
                  nz, at, at2, v, t0), nz == 0 && at == 8'h9C && at2 == 8'hA3 && v == 8'h5E && t0 == 6);
        end
        check("regs: en_bias = 0 while CTRL.enable = 0", en_bias === 1'b0);
        check("regs: div_rst = 1 (divider held) while CTRL.enable = 0", div_rst === 1'b1);
        check("regs: no analog enable while CTRL.enable = 0", en_core === 1'b0 && en_cp === 1'b0 && preset === 1'b1);

        // ================= dilaro_fbcount (the crossing) =================
        // the run domain (clk_run: clk_logic gated by en_core) stands still while enable = 0: d holds 0
        cal_on = 1'b0;                                     // the calibration's own checks set it again
        cal_write = 1'b1;
        reset_dut();
        fb_mode = LOCKED;
        run(10);
        begin
            integer sum;
            sum = 0;
            for (int c = 0; c < 16; c++) begin run(1); sum += dut.d; end
            check($sformatf("fbcount: with en_core = 0 the run domain's clock stands still: no edge counted (%0d)", sum), sum == 0);
        end
        wr(3'd0, EN | FORCE);
        run(10);
        begin
            integer bad;
            bad = 0;
            for (int c = 0; c < 64; c++) begin run(1); if (dut.d !== 4'd1) bad++; end
            check($sformatf("fbcount: locked phase gives d = 1 in every cycle (%0d of 64 not 1)", bad), bad == 0);
        end
        fb_mode = FREE; fb_ratio = 1.25;
        run(10);
        begin
            integer sum;
            sum = 0;
            for (int c = 0; c < 64; c++) begin run(1); sum += dut.d; end
            check($sformatf("fbcount: 1.25 x clk_logic gives 80 +- 1 edges in 64 cycles (%0d)", sum), sum >= 79 && sum <= 81);
        end
        fb_mode = WOBBLE;
        run(10);
        begin
            integer sum, ones;
            sum = 0; ones = 0;
            for (int c = 0; c < 64; c++) begin run(1); sum += dut.d; if (dut.d == 4'd1) ones++; end
            check($sformatf("fbcount: edges astride the sampling edge: 64 +- 1 edges (%0d), d = 1 in %0d of 64 cycles", sum, ones),
                  sum >= 63 && sum <= 65 && ones < 8);
        end
        fb_mode = STOP;
        run(8);
        begin
            integer sum;
            sum = 0;
            for (int c = 0; c < 32; c++) begin run(1); sum += dut.d; end
            check($sformatf("fbcount: stopped fb_cnt gives no edges (%0d)", sum), sum == 0);
        end

        // ================= dilaro_seq: forced band, start-up order and timing =================
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ONE;
        wr(3'd1, 8'd11);
        write(3'd0, EN | FORCE, e);
        run(112);
        $display("seq: enable at edge %0d; en_core %0d, en_cp %0d, preset fall %0d, acq rise %0d, locked %0d, acq fall %0d; div_rst fell %0d rose %0d (%0d rises)",
                 e, t_rise[0], t_rise[1], t_fall[2], t_rise[3], t_rise[4], t_fall[3], t_fall[6], t_rise[6], n_rise[6]);
        check("seq: en_core rises at E+1", t_rise[0] == e + 1);
        check($sformatf("div_rst: released with en_core, one pulse at E+11..E+12, two edges before the preset's release (rose %0d fell %0d)",
              t_rise[6], t_fall[6]), n_rise[6] == 1 && t_rise[6] == e + 11 && t_fall[6] == e + 12 && div_rst === 1'b0);
        check("seq: en_cp rises at E+9 (BIAS_WAIT = 8)", t_rise[1] == e + 9);
        check("seq: preset falls at E+13 (PUMP_WAIT = 4) and acq rises with it", t_fall[2] == e + 13 && t_rise[3] == e + 13);
        check("seq: band_force puts BAND_SET on the pins, no search (one band change)", band === 4'd11 && n_band_changes == 1);
        rd(3'd4, v);
        check($sformatf("seq: STATUS search_done = 1 with a forced band (STATUS 0x%02h)", v), v[1] == 1'b1);
        check($sformatf("lock: with pd_ok = 1 throughout, locked rises at E+13+%0d (coherent at +24, SETTLE = %0d in a row) (E+%0d)",
              lock_after(K_RESET), K_RESET, t_rise[4] - e), t_rise[4] == e + 13 + lock_after(K_RESET));
        check("gear: acq falls at the edge after locked rises", t_fall[3] == t_rise[4] + 1);
        check("gear: one acquisition only, no lol", n_rise[3] == 1 && lol_pulses == 0);

        // ================= dilaro_lock / dilaro_gear: loss of lock and relock =================
        clear_records();
        fb_mode = FREE; fb_ratio = 1.25;
        wait_sig(4, 1'b0, 40, at);
        fb_mode = LOCKED;                                  // good again from the loss on
        run(2);
        rd(3'd4, v);
        check($sformatf("lock: a 1.25 x step drops locked, one lol, lol_sticky set (STATUS 0x%02h)", v),
              t_fall[4] > 0 && lol_pulses == 1 && v[3] == 1'b1 && v[0] == 1'b0);
        check("gear: acq back to 1 one edge after locked falls", t_rise[3] == t_fall[4] + 1);
        at = t_fall[4];
        run(relock_after(K_RESET) + 7);
        $display("lock: lost at %0d, relocked at %0d, acq fell at %0d", at, t_rise[4], t_fall[3]);
        // fb_cnt's first edge in the locked phase falls in cycle X+2 (the FREE clock ends its period
        // first), which the lock detect sees at X+5 (the crossing's three cycles): SETTLE counts from
        // there, and locked rises at X+4+K+1 (coherence, from the unjudged window, at X+24)
        check($sformatf("lock: relock %0d after the loss (SETTLE counted again from the first coherent cycle, MIN_DWELL from the loss; +%0d)",
              relock_after(K_RESET), t_rise[4] - at), t_rise[4] == at + relock_after(K_RESET));
        check("gear: acq falls at the edge after the relock", t_fall[3] == t_rise[4] + 1);
        wr(3'd4, 8'hF7); rd(3'd4, v);
        check($sformatf("regs: writing STATUS with bit 3 at 0 (0xF7) leaves lol_sticky (STATUS 0x%02h)", v), v[3] == 1'b1);
        wr(3'd4, 8'h08); rd(3'd4, v);
        check($sformatf("regs: writing 1 to STATUS[3] clears lol_sticky (STATUS 0x%02h)", v), v[3] == 1'b0 && v[0] == 1'b1);

        // ================= dilaro_lock: phase coherence, and the window length =================
        clear_records();
        fb_mode = WOBBLE;
        run(200);
        check($sformatf("lock: right count but edges astride the sampling edge: lock lost (lol %0d), never regained",
              lol_pulses), lol_pulses == 1 && locked === 1'b0 && n_rise[4] == 0 && acq === 1'b1);
        fb_mode = LOCKED;
        wr(3'd3, 8'h05);                                   // k = 5: 32-cycle windows
        clear_records();
        run(120);
        check($sformatf("lock: k = 5 relocks after 3 windows of 32 (locked rose at %0d)", t_rise[4]), t_rise[4] > 0);
        begin
            fb_mode = FREE; fb_ratio = 1.0 + 1.0 / 32.0;  // one extra edge in 32 cycles
            run(80);
            check("lock: one slip in a window of 32 (1/32 fast) loses lock", lol_pulses == 1 && locked === 1'b0);
        end

        // ================= dilaro_gear: hold_narrow, GEAR_TIME =================
        reset_dut();
        fb_mode = AUTO; r0 = 1.0;
        wr(3'd1, 8'd4); wr(3'd2, 8'd40);
        write(3'd0, EN | FORCE | HOLD, e);
        run(100);
        check("gear: hold_narrow keeps acq = 0 through start and lock", n_rise[3] == 0 && acq === 1'b0 && locked === 1'b1);
        wr(3'd0, EN | FORCE);
        run(3);
        check("gear: releasing hold_narrow after the dwell keeps tracking (acq = 0)", acq === 1'b0);
        // GEAR_TIME, the longest dwell: the phase never inside the window (pd_ok = 0), the frequency
        // coherent from the release P: coherent at P+24, acq falls at P+24+GEAR_TIME, locked stays 0
        pd_mode = PD_ZERO; fb_mode = LOCKED;
        clear_records();
        write(3'd0, EN | FORCE | RESTART, e);
        run(100);
        rd(3'd7, v);
        check($sformatf("gear: GEAR_TIME = 40 from coherence with pd_ok = 0: acq fell at P+%0d, locked never, STATUS2 0x%02h",
              t_fall[3] - t_fall[2], v), t_fall[3] == t_fall[2] + 24 + 40 && n_rise[4] == 0 && locked === 1'b0 && v == 8'h02);
        check($sformatf("seq: restart with band_force: preset at R+1, released at R+5 (R+%0d, R+%0d), en_core kept",
              t_rise[2] - e, t_fall[2] - e), t_rise[2] == e + 1 && t_fall[2] == e + 5 && t_fall[0] < 0);
        check($sformatf("div_rst: the restart's pulse at R+3..R+4 (rose R+%0d, fell R+%0d), en_core kept",
              t_rise[6] - e, t_fall[6] - e), n_rise[6] == 1 && t_rise[6] == e + 3 && t_fall[6] == e + 4);
        // the phase settles later, in the tracking gear: locked rises, acq stays 0, no lol
        clear_records();
        pd_mode = PD_ONE;
        t0 = cyc;
        run(K_RESET + 8);
        check($sformatf("lock: the phase settling after GEAR_TIME's change: locked at +%0d (pd_ok from +0: SETTLE + 3), acq kept 0, no lol",
              t_rise[4] - t0), t_rise[4] == t0 + K_RESET + 3 && n_rise[3] == 0 && acq === 1'b0 && lol_pulses == 0);
        wr(3'd2, 8'd0);
        pd_mode = PD_ZERO;
        wr(3'd0, EN | FORCE | RESTART);
        clear_records();
        run(60);
        check($sformatf("gear: GEAR_TIME = 0 acts as 1 (acq fell at P+%0d, coherent at P+24)", t_fall[3] - t_fall[2]),
              t_fall[3] == t_fall[2] + 25);
        // a short GEAR_TIME ahead of the phase: acq falls first, locked later
        wr(3'd2, 8'd4);
        pd_mode = PD_ONE;
        wr(3'd0, EN | FORCE | RESTART);
        clear_records();
        run(lock_after(K_RESET) + 10);
        check($sformatf("gear: GEAR_TIME = 4 ends before the phase settles: acq fell at P+%0d (P+28), locked at P+%0d (P+%0d)",
              t_fall[3] - t_fall[2], t_rise[4] - t_fall[2], lock_after(K_RESET)),
              t_fall[3] == t_fall[2] + 28 && t_rise[4] == t_fall[2] + lock_after(K_RESET) && n_rise[3] == 1);
        pd_mode = PD_FOLLOW;
        write(3'd0, EN | FORCE | HOLD, e);
        run(2);
        check("gear: hold_narrow set while acquiring drops acq at the next edge", acq === 1'b0);

        // ================= dilaro_lock: the phase (pd_ok) =================
        // The loop coherent (fb_cnt in the locked phase) throughout; only pd_ok moves. P = the
        // preset's release.
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_GAP; pd_gap_ones = K_RESET - 1;   // runs of K-1, then a 0
        wr(3'd1, 8'd6); wr(3'd2, 8'd255);
        write(3'd0, EN | FORCE, e);
        run(13 + 4 * K_RESET + 30);
        rd(3'd7, v);
        check($sformatf("lock: runs of SETTLE - 1 cycles with pd_ok = 1 never lock (%0d cycles; STATUS2 coherent %0d)",
              4 * K_RESET + 30, v[1]), n_rise[4] == 0 && locked === 1'b0 && v[1] == 1'b1 && acq === 1'b1);
        // exactly SETTLE in a row: locked. Three cycles of 0 first, then the pattern from its first 1.
        pd_mode = PD_ZERO;
        run(4);
        @(negedge clk_logic);
        pd_mode = PD_GAP; pd_gap_ones = K_RESET; pd_gap_pos = 0;
        t0 = cyc;                                    // the pin is 1 from edge t0 + 1 + 3.2 ns
        run(K_RESET + 8);
        check($sformatf("lock: a run of exactly SETTLE = %0d cycles locks (locked at +%0d, expected +%0d)", K_RESET,
              t_rise[4] - t0, K_RESET + 4), t_rise[4] == t0 + K_RESET + 4 && acq === 1'b0 && t_fall[3] == t_rise[4] + 1);
        // pd_ok falling while locked: 31 edges in a row without it drop nothing; the 32nd clears
        // locked (no lol, the tracking gear kept, STATUS2 shows pd_ok 0 and coherent 1); the pin set
        // to 0 just after edge t0 reaches the lock detect at t0 + 3 (the synchroniser), so its 32nd
        // sample is at t0 + 34; back to 1 after edge t1, locked again at t1 + SETTLE + 3
        clear_records();
        pd_mode = PD_ZERO;
        t0 = cyc;
        run(31);
        pd_mode = PD_ONE;
        run(10);
        check($sformatf("lock: 31 edges in a row without pd_ok while locked keep the lock (%0d falls)", (t_fall[4] < 0) ? 0 : 1),
              locked === 1'b1 && t_fall[4] < 0 && lol_pulses == 0);
        clear_records();
        pd_mode = PD_ZERO;
        t0 = cyc;
        run(60);
        rd(3'd7, v);
        check($sformatf("lock: the 32nd edge in a row without pd_ok clears locked (fell at +%0d, expected +34), no lol, acq kept 0 (STATUS2 0x%02h)",
              t_fall[4] - t0, v), t_fall[4] == t0 + 34 && locked === 1'b0 && lol_pulses == 0 && acq === 1'b0 &&
              n_rise[3] == 0 && v == 8'h02);
        pd_mode = PD_ONE;
        t0 = cyc;
        run(K_RESET + 8);
        check($sformatf("lock: the phase back after it: locked again at +%0d (SETTLE + 3 = %0d), acq kept 0, no lol",
              t_rise[4] - t0, K_RESET + 3), t_rise[4] == t0 + K_RESET + 3 && acq === 1'b0 && n_rise[3] == 0 && lol_pulses == 0);
        pd_mode = PD_ZERO;
        run(5);
        // the synchroniser: the pin set just after edge m reaches STATUS2 after edge m + 2
        t0 = cyc;
        pd_mode = PD_ONE;
        run(1);
        rd(3'd7, v); at = v[0];
        run(1);
        rd(3'd7, v);
        check($sformatf("pd_ok: two-flop synchroniser: 0 after the 1st edge, 1 after the 2nd (%0d, %0d)", at, v[0]),
              at == 0 && v[0] == 1'b1);
        // a loss of lock clears the phase count: SETTLE in a row again after the unjudged window
        pd_mode = PD_ONE;
        fb_mode = FREE; fb_ratio = 1.25;
        clear_records();
        wait_sig(4, 1'b0, 40, at);
        fb_mode = LOCKED;
        run(relock_after(K_RESET) + 7);
        check($sformatf("lock: after a loss, locked again at +%0d (expected +%0d as above), acq fell the edge after",
              t_rise[4] - at, relock_after(K_RESET)), lol_pulses == 1 && t_rise[4] == at + relock_after(K_RESET) && t_fall[3] == t_rise[4] + 1);
        // MIN_DWELL: with SETTLE = 0 (acting as 1) and the loop coherent from the release, the dwell
        // sets the edge: locked at P+M+1 (dw_cnt = M after edge P+M); 0 leaves coherence's P+25
        wr(3'd6, 8'd0);
        wr(4'd8, 8'd70);
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        run(80);
        check($sformatf("lock: MIN_DWELL = 70 holds locked to P+71 (P+%0d) and the gear to P+72 (P+%0d)",
              t_rise[4] - t_fall[2], t_fall[3] - t_fall[2]), t_rise[4] == t_fall[2] + 71 && t_fall[3] == t_fall[2] + 72);
        wr(4'd8, 8'd0);
        // SETTLE written: 40 in a row, and 0 acting as 1 (coherence then sets the edge: P+25)
        wr(3'd6, 8'd40);
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        run(60);
        check($sformatf("lock: SETTLE = 40 locks at P+41 (P+%0d)", t_rise[4] - t_fall[2]), t_rise[4] == t_fall[2] + 41);
        wr(3'd6, 8'd0);
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        run(40);
        check($sformatf("lock: SETTLE = 0 acts as 1: locked with coherence at P+25 (P+%0d)", t_rise[4] - t_fall[2]), t_rise[4] == t_fall[2] + 25);
        pd_mode = PD_FOLLOW;

        // ================= dilaro_lock / dilaro_seq: the acquisition time-out (LOCK_CFG[7:4]) =================
        // P = the preset's release; with t = LOCK_CFG[7:4] the time-out fires at P + 2^(t + 5) without
        // lock. A coherent loop (fb_cnt in the locked phase, the phase never inside: pd_ok = 0) is not
        // restarted: STATUS2[4] (to_coh_sticky) is set the edge after, and again at each further
        // 2^(t + 5). A loop that is not coherent (FREE at 1.10: never; at 1.002, 1.02, 1.06: slipping)
        // is restarted at the next edge as CTRL's restart does (band_force: the pump wait with
        // BAND_SET, else the search), STATUS2[2] set, up to RETRY times in a row; the time-out after
        // them parks the sequencer in FAIL (STATUS2[5]; the pins as in OOB).
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ZERO;
        wr(3'd1, 8'd6); wr(3'd2, 8'd255); wr(3'd3, 8'h13);          // t = 1: 64 cycles
        write(3'd0, EN | FORCE, e);
        t0 = e + 13;                                                // P
        run_to(t0 + 64);
        rd(3'd7, v); at = v;
        run(1);
        rd(3'd7, v);
        check($sformatf("timeout: a coherent loop, t = 1: STATUS2[4] set at P+65, STATUS2[2] not (0x%02h at P+64, 0x%02h at P+65; released at E+%0d)",
              at, v, t_fall[2] - e), t_fall[2] == t0 && at == 8'h02 && v == 8'h12);
        run_to(t0 + 200);
        check($sformatf("timeout: ... and no restart: the preset stays released 200 cycles, one acquisition, no lol, no lock (%0d preset rises)", n_rise[2]),
              n_rise[2] == 0 && preset === 1'b0 && n_rise[3] == 1 && lol_pulses == 0 && n_rise[4] == 0 && en_cp === 1'b1);
        wr(3'd7, 8'hEF); rd(3'd7, v); at = v;
        wr(3'd7, 8'h10); rd(3'd7, v); at2 = v;
        check($sformatf("timeout: STATUS2 written 0xEF (bit 4 at 0) leaves to_coh_sticky (0x%02h); written 0x10 clears it (0x%02h)", at, at2),
              at == 8'h12 && at2 == 8'h02);
        run_to(t0 + 256);
        write(3'd7, 8'h10, at);                                     // sampled at P+257, where the next time-out sets it
        rd(3'd7, v);
        check($sformatf("timeout: the next coherent time-out (P+256) sets it again; a clear at the same edge (P+%0d) leaves it set (0x%02h)",
              at - t0, v), at == t0 + 257 && v == 8'h12);
        wr(3'd7, 8'h10);
        // not coherent (1.10 x: never): the restart, RETRY = 3 times in a row, then FAIL
        fb_mode = FREE; fb_ratio = 1.10;
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        t0 = e + 5;                                                 // P
        wr(3'd7, 8'h14);
        run_to(t0 + 64);
        at = preset;
        run(1);
        rd(3'd7, v);
        check($sformatf("timeout: not coherent (1.10 x), t = 1: the preset rises again at P+65 (%0d at P+64, %0d at P+65), STATUS2[2] set, [4] not (0x%02h), no lol",
              at, preset, v), at == 0 && preset === 1'b1 && v[2] == 1'b1 && v[4] == 1'b0 && lol_pulses == 0 && n_rise[4] == 0);
        run_to(t0 + 69);
        check($sformatf("timeout: the restart's release at P+69 (preset fell at P+%0d), band 6 kept, acq up again", t_fall[2] - t0),
              t_fall[2] == t0 + 69 && band === 4'd6 && acq === 1'b1 && div_rst === 1'b0);
        wr(3'd7, 8'hFB); rd(3'd7, v);
        check($sformatf("timeout: STATUS2 written 0xFB (bit 2 at 0) leaves timeout_sticky (0x%02h)", v), v[2] == 1'b1);
        run_to(t0 + 69 + 64);
        write(3'd7, 8'h04, at);                                     // sampled at P+134, where the second time-out sets it
        rd(3'd7, v);
        check($sformatf("timeout: a clear of STATUS2[2] at the edge of the second time-out's set (P+%0d) leaves it set (0x%02h)",
              at - t0, v), at == t0 + 134 && v[2] == 1'b1);
        run_to(t0 + 3 * 69 + 64);
        at = preset;
        run(1);
        rd(3'd7, v);
        check($sformatf("timeout: RETRY = 3: four releases (%0d), the fourth time-out parks in FAIL at P+272 (preset %0d at P+271, %0d at P+272; STATUS2 0x%02h)",
              n_rise[3], at, preset, v), n_rise[3] == 4 && at == 0 && preset === 1'b1 && v == 8'h24);
        run(300);
        rd(3'd7, v); rd(3'd4, at2);
        check($sformatf("timeout: FAIL holds 300 cycles (the preset rose at R+1, three restarts, FAIL): pump off under preset, acq 0, no lock, en_core on, no ref_oob (STATUS2 0x%02h, STATUS 0x%02h)", v, at2),
              n_rise[3] == 4 && n_rise[2] == 5 && preset === 1'b1 && en_cp === 1'b0 && acq === 1'b0 && locked === 1'b0 &&
              en_core === 1'b1 && en_bias === 1'b1 && ref_oob === 1'b0 && v == 8'h24 && at2[2] == 1'b0);
        // a host restart leaves FAIL and counts the retries from zero again
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        run(1);
        rd(3'd7, v);
        run(4 * 69 + 40);
        check($sformatf("timeout: a restart leaves FAIL (STATUS2[5] 0 at R+1: 0x%02h) and gives four releases again (%0d) before FAIL",
              v, n_rise[3]), v[5] == 1'b0 && n_rise[3] == 4 && preset === 1'b1 && en_cp === 1'b0);
        // RETRY = 0: the first time-out parks
        wr(4'd11, 8'd0);
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        run(150);
        rd(3'd7, v);
        check($sformatf("timeout: RETRY = 0: one release, FAIL at P+65 (preset rose P+%0d; STATUS2 0x%02h)", t_rise[2] - (e + 5), v),
              n_rise[3] == 1 && t_rise[2] == e + 5 + 65 && v[5] == 1'b1);
        // RETRY = 1, and a lock between two time-outs ends the row: the next restarts again
        wr(4'd11, 8'd1);
        wr(3'd6, 8'd0); wr(4'd8, 8'd0);                             // SETTLE acting as 1, no dwell: locked at P+25
        write(3'd0, EN | FORCE | RESTART, e);
        t0 = e + 5;
        run_to(t0 + 66);                                            // the first time-out's restart (retry 1 of 1)
        fb_mode = LOCKED; pd_mode = PD_ONE;
        run_to(t0 + 69 + 30);
        check("timeout: (set-up) locked after the restart's release", locked === 1'b1 && preset === 1'b0);
        clear_records();
        fb_mode = FREE; fb_ratio = 1.10; pd_mode = PD_ZERO;
        wait_sig(4, 1'b0, 40, at);
        run_to(at + 70);
        rd(3'd7, v);
        check($sformatf("timeout: after a lock the loss's time-out restarts again (not FAIL): lol %0d, preset rose L+%0d, released L+%0d (STATUS2 0x%02h)",
              lol_pulses, t_rise[2] - at, t_fall[2] - at, v), lol_pulses == 1 && t_rise[2] == at + 65 && t_fall[2] == at + 69 && v[5] == 1'b0);
        run_to(at + 69 + 66);
        rd(3'd7, v);
        check($sformatf("timeout: ... and the one after it parks (RETRY = 1; STATUS2 0x%02h)", v), v[5] == 1'b1 && preset === 1'b1 && en_cp === 1'b0);
        wr(4'd11, 8'(RT_RESET)); wr(3'd6, 8'(K_RESET)); wr(4'd8, 8'(M_RESET));
        // a loop that keeps slipping (coherent between its slips, a loss of lock at each): the time-out
        // at the reset value t = 5 (1024 cycles) restarts it all the same
        wr(3'd3, 8'h53);
        wr(4'd11, 8'd15);
        foreach (exact_n[i]) exact_n[i] = 0;
        begin
            real ratios [3];
            ratios[0] = 1.002; ratios[1] = 1.02; ratios[2] = 1.06;
            for (int i = 0; i < 3; i++) begin
                fb_mode = FREE; fb_ratio = ratios[i];
                write(3'd0, EN | FORCE | RESTART, e);
                clear_records();
                t0 = e + 5;
                wr(3'd7, 8'h14);
                run_to(t0 + 1024);
                at = preset; at2 = n_rise[2];
                run(1);
                rd(3'd7, v);
                check($sformatf("timeout: a loop %0.3f x off (pd_ok 0): restarted at P+1025 (preset %0d at P+1024, %0d at P+1025; %0d lol while coherent), STATUS2[2] set, [4] not (0x%02h)",
                      ratios[i], at, preset, lol_pulses, v),
                      at == 0 && at2 == 0 && preset === 1'b1 && v[2] == 1'b1 && v[4] == 1'b0 && (i == 2 || lol_pulses > 0));
            end
        end
        wr(4'd11, 8'(RT_RESET));
        // t = 0: no time-out
        fb_mode = FREE; fb_ratio = 1.10;
        wr(3'd3, 8'h03);
        write(3'd0, EN | FORCE | RESTART, e);
        wr(3'd7, 8'h14);
        clear_records();
        run(1200);
        rd(3'd7, v);
        check($sformatf("timeout: t = 0 has none: one release in 1200 cycles, no lock (STATUS2 0x%02h)", v),
              n_rise[2] == 0 && n_rise[3] == 1 && preset === 1'b0 && v[2] == 1'b0 && v[4] == 1'b0 && locked === 1'b0);
        // the reset value, t = 5: 1024 cycles
        wr(3'd3, 8'h53);
        write(3'd0, EN | FORCE | RESTART, e);
        clear_records();
        run(1040);
        rd(3'd7, v);
        check($sformatf("timeout: reset value t = 5: preset rises again at P+1025 (P+%0d), STATUS2[2] set (0x%02h)",
              t_rise[2] - (e + 5), v), n_rise[2] == 2 && t_rise[2] == e + 5 + 1025 && v[2] == 1'b1);
        fb_mode = LOCKED;
        // a lock inside the time-out stops it: t = 1 (64 cycles) with the phase inside from the start
        // (MIN_DWELL 40 < 64: a dwell longer than the time-out would let the time-out fire first)
        wr(3'd3, 8'h13);
        wr(4'd8, 8'd40);
        pd_mode = PD_ONE;
        write(3'd0, EN | FORCE | RESTART, e);
        wr(3'd7, 8'h04);
        clear_records();
        run(300);
        rd(3'd7, v);
        check($sformatf("timeout: locked at P+%0d inside the 64 cycles: no time-out, the lock kept 300 cycles (STATUS2 0x%02h)",
              t_rise[4] - (e + 5), v), t_rise[4] == e + 5 + lock_after(K_RESET) && locked === 1'b1 && n_rise[2] == 0 && v[2] == 1'b0);
        // without band_force the time-out restarts from the search
        pd_mode = PD_ZERO;
        write(3'd0, EN | FORCE | RESTART, e);
        run(6);
        fb_mode = FREE; fb_ratio = 1.10;
        wr(3'd0, EN);
        clear_records();
        wait_sig(1, 1'b0, 80, at);
        check($sformatf("timeout: without band_force the search follows (en_cp fell at %0d, band 8 under trial, preset 1)", at),
              at > 0 && band === 4'd8 && preset === 1'b1 && en_core === 1'b1);
        wr(3'd3, 8'h53);

        // ================= dilaro_regs / dilaro_seq: sel26 written while running =================
        // a CTRL write that changes sel26 restarts, as CTRL[5] does; one that keeps it does not
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ONE;
        wr(3'd1, 8'd6);
        write(3'd0, EN | FORCE, e);
        run(13 + lock_after(K_RESET) + 10);
        check("sel26: (set-up) locked at N = 25 in the tracking gear", locked === 1'b1 && acq === 1'b0 && sel26 === 1'b0);
        clear_records();
        write(3'd0, EN | FORCE, e);
        run(20);
        check("sel26: rewriting CTRL with sel26 unchanged keeps the lock (no restart)", locked === 1'b1 && n_rise[2] == 0);
        clear_records();
        write(3'd0, EN | FORCE | S26, e);
        run(3);
        check($sformatf("sel26: set while locked restarts: locked fell at W+%0d, preset at W+%0d, sel26 pin 1",
              t_fall[4] - e, t_rise[2] - e), t_fall[4] == e + 1 && t_rise[2] == e + 1 && sel26 === 1'b1);
        run(lock_after(K_RESET) + 10);
        check($sformatf("sel26: relocked at N = 26 after the restart's release at W+5 (locked at W+%0d)", t_rise[4] - e),
              t_fall[2] == e + 5 && t_rise[4] == e + 5 + lock_after(K_RESET) && locked === 1'b1);
        clear_records();
        write(3'd0, EN, e);
        run(3);
        check($sformatf("sel26: cleared while locked (without band_force): the search follows at W+1 (en_cp fell at W+%0d, band %0d)",
              t_fall[1] - e, band), t_fall[1] == e + 1 && band === 4'd8 && sel26 === 1'b0 && locked === 1'b0);

        // ================= dilaro_band_search =================
        // Case A: target between bands 5 and 6, nearer 5: ratio(5) = 1.003, ratio(6) = 0.994
        reset_dut();
        fb_mode = AUTO; r0 = 1.003 / (1.0 - STEP * 5);
        write(3'd0, EN, e);
        run(9);
        check("search: starts at E+9 from code 8, pump off, preset on",
              band === 4'd8 && en_cp === 1'b0 && preset === 1'b1 && en_core === 1'b1);
        rd(3'd4, v); check("search: search_done = 0 while searching", v[1] == 1'b0);
        wait_sig(1, 1'b1, SEARCH_CYC + 40, at);
        rd(3'd4, v);
        $display("search A: band %0d, en_cp rose at %0d (E+%0d), STATUS 0x%02h", band, at, at - e, v);
        check("search: target nearer band 5 than 6 picks 5", band === 4'd5);
        check("search: band final at E+2650 (E+9 + 5 trials of 528 + 1), en_cp rises with it", at == e + 2650);
        check("search: search_done = 1, ref_oob = 0", v[1] == 1'b1 && v[2] == 1'b0);
        run(lock_after(K_RESET) + 12);
        check("search: preset falls 4 after en_cp, then locked", t_fall[2] == at + 4 && locked === 1'b1);
        check($sformatf("div_rst: 0 through the search, its pulse at en_cp+2..+3 (rose +%0d, fell +%0d, %0d rises)",
              t_rise[6] - at, t_fall[6] - at, n_rise[6]), n_rise[6] == 1 && t_rise[6] == at + 2 && t_fall[6] == at + 3);
        // Case B: the same target nearer 6: ratio(5) = 1.007, ratio(6) = 0.998 (the rule keeps 5: the lock
        // point then lies below vpreset)
        r0 = 1.007 / (1.0 - STEP * 5);
        clear_records();
        write(3'd0, EN | RESTART, e);
        run(3);
        check($sformatf("seq: restart from the loop goes to the search at R+1 (pump off, preset on, code 8; en_cp fell at R+%0d)", t_fall[1] - e),
              en_cp === 1'b0 && preset === 1'b1 && en_core === 1'b1 && band === 4'd8 && locked === 1'b0 &&
              t_fall[1] == e + 1 && t_rise[2] == e + 1 && t_fall[4] == e + 1 && acq === 1'b0);
        wait_sig(1, 1'b1, SEARCH_CYC + 40, at);
        check($sformatf("search: target nearer band 6 than 5 still picks 5, the highest code too fast (band %0d)", band), band === 4'd5);
        check($sformatf("search: after a restart the band and en_cp come at R+2642 (R+%0d)", at - e), at == e + 2642);
        // Case C: end code 0 (band 0 at 0.995: in range, not flagged)
        r0 = 0.995;
        search(EN, e, at);
        rd(3'd4, v);
        check($sformatf("search: end code 0 reachable (band %0d, ref_oob %0d)", band, v[2]), band === 4'd0 && v[2] == 1'b0);
        // Case C2: band 0 at 0.988 (1.2 % slow: count 505.9 against W - 4 = 508): flagged too slow,
        // since the slow corner's band 0 reaches only 1.1 % above its vpreset frequency
        r0 = 0.988;
        write(3'd0, EN | RESTART, e);
        clear_records();
        run(SEARCH_CYC + 40);
        rd(3'd4, v);
        check($sformatf("search: band 0 1.2 %% too slow (beyond the slow corner's reach) flags ref_oob, osc_too_slow (STATUS 0x%02h)", v),
              ref_oob === 1'b1 && v[6] && band === 4'd0 && n_rise[1] == 0);
        // Case D: end code 15 (band 15 at 1.005), with sel26 = 1
        r0 = 1.005 / (1.0 - STEP * 15);
        search(EN | S26, e, at);
        rd(3'd4, v);
        check($sformatf("search: end code 15 reachable with sel26 = 1 (band %0d, ref_oob %0d, sel26 pin %0d)", band, v[2], sel26),
              band === 4'd15 && v[2] == 1'b0 && sel26 === 1'b1);
        // Case E: reference above every band: band 0 at 0.97 (3 % slow; OOB_SLOW 3 counts, 0.59 %)
        r0 = 0.97;
        write(3'd0, EN | RESTART, e);
        clear_records();
        run(SEARCH_CYC + 40);
        rd(3'd4, v);
        check($sformatf("search: oscillator too slow in band 0 flags ref_oob, osc_too_slow (band %0d, STATUS 0x%02h)", band, v),
              ref_oob === 1'b1 && v[2] && v[6] && !v[7] && !v[5] && band === 4'd0 && v[1]);
        check("search: ref_oob keeps the pump off and claims no lock", en_cp === 1'b0 && n_rise[1] == 0 && n_rise[4] == 0 && preset === 1'b1);
        run(3000);
        check("search: parked in ref_oob (no retry, no lock, pump off) 3000 cycles later",
              ref_oob === 1'b1 && en_cp === 1'b0 && n_rise[4] == 0 && n_band_changes <= 6);
        // Case F: reference below every band: band 15 at 1.03
        r0 = 1.03 / (1.0 - STEP * 15);
        wr(3'd0, EN | RESTART);
        run(2);
        check("seq: restart clears ref_oob", ref_oob === 1'b0);
        clear_records();
        run(SEARCH_CYC + 40);
        rd(3'd4, v);
        check($sformatf("search: oscillator too fast in band 15 flags ref_oob, osc_too_fast (band %0d, STATUS 0x%02h)", band, v),
              ref_oob === 1'b1 && v[7] && !v[6] && band === 4'd15 && en_cp === 1'b0 && n_rise[4] == 0);
        // Case G: inside the tolerance at band 15 (1.012: 6 counts over, OOB_FAST 8 counts)
        r0 = 1.012 / (1.0 - STEP * 15);
        search(EN, e, at);
        check($sformatf("search: 1.2 %% beyond band 15 is still band 15, not flagged (band %0d)", band), band === 4'd15 && ref_oob === 1'b0);
        // Case H: a dead oscillator: flagged after the first window
        fb_mode = STOP;
        write(3'd0, EN | RESTART, e);
        clear_records();
        run(16 + 512 + 10);
        rd(3'd4, v);
        check($sformatf("search: dead oscillator flags ref_oob and osc_dead after one window (STATUS 0x%02h)", v),
              ref_oob === 1'b1 && v[5] && t_rise[5] == e + 1 + 528 + 1 && en_cp === 1'b0);
        // Case I: the flags' thresholds to the count. fb_mode EXACT: the locked phase (one fb_cnt edge
        // a cycle, every window's count exactly W = 512) with skips or extra edges put into each
        // trial's count: trials 1-4 at 512 (not too fast: every bit cleared, c0 = 0) and the final
        // count of band 0 at W - 3 = 509 (OOB_SLOW) is let through, at 508 flagged too slow; trials
        // 1-4 at 520 (too fast: c0 = 15) and band 15's final count at W + 8 = 520 (OOB_FAST) let
        // through, at 521 flagged too fast
        begin
            integer trials [4], last [4], want_band [4], want_slow [4], want_fast [4];
            trials[0] = 0; last[0] = -3; want_band[0] = 0;  want_slow[0] = 0; want_fast[0] = 0;
            trials[1] = 0; last[1] = -4; want_band[1] = 0;  want_slow[1] = 1; want_fast[1] = 0;
            trials[2] = 8; last[2] = 8;  want_band[2] = 15; want_slow[2] = 0; want_fast[2] = 0;
            trials[3] = 8; last[3] = 9;  want_band[3] = 15; want_slow[3] = 0; want_fast[3] = 1;
            for (int i = 0; i < 4; i++) begin
                for (int j = 0; j < 4; j++) exact_n[j] = trials[i];
                exact_n[4] = last[i];
                fb_mode = EXACT;
                write(3'd0, EN | RESTART, e);
                exact_base = e;
                clear_records();
                run(SEARCH_CYC + 20);
                rd(3'd4, v);
                check($sformatf("search: band %0d's final count %0d (W %0s %0d): band %0d, ref_oob %0d, osc_too_slow %0d, osc_too_fast %0d (expected %0d, %0d, %0d, %0d)",
                      want_band[i], 512 + last[i], (last[i] < 0) ? "-" : "+", (last[i] < 0) ? -last[i] : last[i], band, v[2], v[6], v[7],
                      want_band[i], want_slow[i] | want_fast[i], want_slow[i], want_fast[i]),
                      band === 4'(want_band[i]) && v[1] == 1'b1 && v[2] == (want_slow[i] | want_fast[i]) &&
                      v[6] == want_slow[i] && v[7] == want_fast[i] && v[5] == 1'b0);
            end
            exact_base = -100000;
        end
        // every band reached from the same search: sweep the target over the bands
        fb_mode = AUTO;
        begin
            integer wrong;
            wrong = 0;
            for (int b = 0; b < 16; b++) begin
                r0 = 1.002 / (1.0 - STEP * b);               // band b is 0.2 % fast: nearest is b
                search(EN, e, at);
                if (band !== 4'(b)) begin wrong++; $display("  target at band %0d: picked %0d", b, band); end
            end
            check($sformatf("search: a target 0.2 %% under each band's frequency picks that band, all 16 (%0d wrong)", wrong), wrong == 0);
        end

        // ================= dilaro_standby: the cold path (HOLD_MAX = 0: every standby cold) =================
        wr(4'd9, 8'd0);
        r0 = 1.003 / (1.0 - STEP * 9);
        search(EN, e, at);
        run(lock_after(K_RESET) + 10);
        kept = band;
        check($sformatf("standby: set-up: band 9 found and locked (band %0d, locked %0d)", band, locked), band === 4'd9 && locked === 1'b1);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(6);
        check($sformatf("standby pin, HOLD_MAX = 0: cold, analog and bias off at the 4th edge after the pin (en_core fell at +%0d, en_bias at +%0d)",
              t_fall[0] - t0, t_fall[7] - t0),
              t_fall[0] == t0 + 4 && t_fall[7] == t0 + 4 && en_core === 1'b0 && en_cp === 1'b0 && preset === 1'b1 &&
              acq === 1'b0 && locked === 1'b0 && en_bias === 1'b0);
        check("standby: band code kept", band === kept);
        check($sformatf("div_rst: rises with en_core's fall in standby (+%0d)", t_rise[6] - t0), t_rise[6] == t0 + 4 && div_rst === 1'b1);
        run(100);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b0;
        t0 = cyc;
        run(108);
        $display("standby: wake at %0d: en_core %0d, en_cp %0d, preset fall %0d, locked %0d; band changes %0d",
                 t0, t_rise[0], t_rise[1], t_fall[2], t_rise[4], n_band_changes);
        check("standby: wake without a search (no band change, en_cp 8 after en_core, preset 4 later)",
              n_band_changes == 0 && band === kept && t_rise[1] == t_rise[0] + 8 && t_fall[2] == t_rise[1] + 4);
        rd(3'd7, v);
        check($sformatf("standby: the cold wake sets STATUS2[3] wake_cold, en_bias rose with en_core (STATUS2 0x%02h, en_bias +%0d)",
              v, t_rise[7] - t_rise[0]), v[3] == 1'b1 && t_rise[7] == t_rise[0] && acq === 1'b0);
        check("standby: relocks after the wake", locked === 1'b1 && acq === 1'b0);
        check($sformatf("div_rst: the wake releases it with en_core and pulses it 2..1 edges before the preset's release (fell %0d, rose %0d, en_core %0d, preset %0d)",
              t_fall[6], t_rise[6], t_rise[0], t_fall[2]),
              n_rise[6] == 1 && t_rise[6] == t_fall[2] - 2 && t_fall[6] == t_fall[2] - 1 && div_rst === 1'b0);
        // the register bit, with a restart during standby: the wake then searches
        write(3'd0, EN | SB, e);
        run(3);
        check("standby bit: CTRL[1] turns the analog off at the 2nd edge after the write", en_core === 1'b0 && t_fall[0] == e + 2);
        wr(3'd0, EN | SB | RESTART);
        clear_records();
        write(3'd0, EN, e);
        run(40);
        check("standby: a restart during standby makes the wake search (band 8 trial)", band === 4'd8 && en_cp === 1'b0 && preset === 1'b1);
        wait_sig(1, 1'b1, SEARCH_CYC + 40, at);
        check($sformatf("standby: the search after the wake finds band 9 again (%0d)", band), band === 4'd9);
        // a restart written on the cold wake's own edge (SLEEP -> BIAS, the 4th edge after the pin
        // falls: the CTRL write sampled at the 3rd): the wake forgets the band and searches
        run(lock_after(K_RESET) + 10);
        @(negedge clk_logic); #(1000) standby = 1'b1;
        run(20);
        check("standby: (set-up) cold standby with band 9 kept", en_core === 1'b0 && en_bias === 1'b0 && band === 4'd9);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b0;
        t0 = cyc;
        run(2);
        write(3'd0, EN | RESTART, e);
        run_to(t0 + 4 + 8 + 2);
        check($sformatf("standby: a restart at the cold wake's edge (written at W+%0d, en_core at W+%0d) makes the wake search (band %0d under trial, en_cp %0d)",
              e - t0, t_rise[0] - t0, band, en_cp), e == t0 + 3 && t_rise[0] == t0 + 4 && band === 4'd8 && en_cp === 1'b0 &&
              preset === 1'b1 && n_rise[1] == 0);
        wait_sig(1, 1'b1, SEARCH_CYC + 40, at);
        check($sformatf("standby: ... and its search finds band 9 (%0d, en_cp at W+%0d)", band, at - t0),
              band === 4'd9 && at == t0 + 4 + 8 + SEARCH_CYC + 1);
        // standby during a search: the wake searches from the start
        wr(3'd0, EN | RESTART);
        run(600);
        check("standby: (set-up) a search under way", en_cp === 1'b0 && preset === 1'b1 && en_core === 1'b1);
        wr(3'd0, EN | SB);
        run(50);
        clear_records();
        wr(3'd0, EN);
        run(12);
        check("standby: standby during a search, the wake searches again", band === 4'd8 && en_cp === 1'b0);
        wait_sig(1, 1'b1, SEARCH_CYC + 40, at);
        check("standby: and finds the band", band === 4'd9);

        // ================= enable = 0 =================
        run(50);
        write(3'd0, 8'h00, e);
        run(2);
        rd(3'd4, v);
        check($sformatf("seq: enable = 0 turns everything off at the next edge, clears search_done (STATUS 0x%02h)", v),
              en_core === 1'b0 && en_cp === 1'b0 && preset === 1'b1 && acq === 1'b0 && locked === 1'b0 && v[1] == 1'b0);
        check("div_rst: enable = 0 holds the divider at the same edge", div_rst === 1'b1);
        clear_records();
        write(3'd0, EN, e);
        run(12);
        check("seq: enable again runs the full start with a search (band 8 under trial at E+9)",
              t_rise[0] == e + 1 && band === 4'd8 && en_cp === 1'b0);

        // ================= reset: asynchronous assert =================
        run(100);
        #(3000);
        rst_n = 1'b0;
        #(500);
        check("reset: rst_n asserted between edges resets the pins at once",
              en_core === 1'b0 && preset === 1'b1 && band === 4'd8 && ref_oob === 1'b0);
        rst_n = 1'b1;
        run(1);
        at = dut.rst_n_logic;
        run(1);
        check("reset: released at the 2nd clk_logic edge after rst_n rises", at === 0 && dut.rst_n_logic === 1'b1);

        // ================= dilaro_seq / dilaro_lock / dilaro_gear: warm standby =================
        // Locked in the tracking gear with a forced band; standby by the pin from there (HOLD_MAX at
        // its reset value) is warm: HOLD. S = the 4th edge after the pin rises (two synchroniser flops,
        // the sleep flop, the state), W = the 4th after it falls (WAKE), E = W + WAKE_WAIT (the warm
        // loop). fb_cnt stands still while en_core = 0 (the oscillator off) and comes back in the
        // locked phase from the divider's release at E-1: its first rise falls in cycle E+1, which the
        // lock detect sees at E+4 (the crossing's three edges); pd_ok = 1 throughout.
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ONE;
        wr(3'd1, 8'd6);
        write(3'd0, EN | FORCE, e);
        run(13 + lock_after(K_RESET) + 10);
        check("warm: (set-up) locked in the tracking gear, band 6, en_bias = 1", locked === 1'b1 && acq === 1'b0 &&
              band === 4'd6 && en_bias === 1'b1);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(5);
        fb_mode = STOP;
        check($sformatf("warm: standby from the locked tracking gear: HOLD at S = +4 (en_core fell +%0d, en_cp +%0d, div_rst rose +%0d, locked fell +%0d)",
              t_fall[0] - t0, t_fall[1] - t0, t_rise[6] - t0, t_fall[4] - t0),
              t_fall[0] == t0 + 4 && t_fall[1] == t0 + 4 && t_rise[6] == t0 + 4 && t_fall[4] == t0 + 4);
        run(300);
        rd(3'd7, v);
        check($sformatf("warm: HOLD keeps en_bias = 1 and preset = 0 (the filter floats), acq 0, band 6, 300 cycles (%0d preset rises, %0d en_bias falls; STATUS2 0x%02h)",
              n_rise[2], (t_fall[7] < 0) ? 0 : 1, v),
              n_rise[2] == 0 && t_fall[7] < 0 && en_bias === 1'b1 && preset === 1'b0 && en_core === 1'b0 &&
              en_cp === 1'b0 && acq === 1'b0 && locked === 1'b0 && div_rst === 1'b1 && band === 4'd6 && n_rise[3] == 0 &&
              v[3] == 1'b0);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b0;
        t0 = cyc;
        wait_sig(6, 1'b0, 12, at);
        fb_mode = LOCKED;
        run(WAKE_WAIT + 2);
        rd(3'd7, v);
        check($sformatf("warm: STATUS2 after the warm loop's start: coherent taken as held, wake_cold 0 (0x%02h)", v),
              v[1] == 1'b1 && v[3] == 1'b0);
        run(WK_RESET + 20);
        $display("warm wake at %0d: en_core %0d, div_rst fell %0d, en_cp %0d, locked %0d", t0, t_rise[0], t_fall[6], t_rise[1], t_rise[4]);
        check($sformatf("warm: WAKE at W = +4: en_core rises, en_bias stays (en_core +%0d)", t_rise[0] - t0),
              t_rise[0] == t0 + 4 && t_fall[7] < 0 && n_rise[7] == 0);
        check($sformatf("warm: div_rst falls at E-1 = W+%0d, en_cp rises at E = W+%0d (W+%0d, W+%0d), no div_rst pulse",
              WAKE_WAIT - 1, WAKE_WAIT, t_fall[6] - t_rise[0], t_rise[1] - t_rise[0]),
              t_fall[6] == t_rise[0] + WAKE_WAIT - 1 && t_rise[1] == t_rise[0] + WAKE_WAIT && n_rise[6] == 0 && div_rst === 1'b0);
        check($sformatf("warm: no preset and no acquisition through the wake and the warm loop (%0d preset rises, %0d acq rises)",
              n_rise[2], n_rise[3]), n_rise[2] == 0 && n_rise[3] == 0 && preset === 1'b0 && acq === 1'b0 && band === 4'd6);
        check($sformatf("warm: locked at E+%0d: WARM_SETTLE cycles of pd_ok inside judged windows and the first judged window good (E+%0d), no MIN_DWELL wait, no lol",
              warm_lock_after(WK_RESET), t_rise[4] - t_rise[1]),
              t_rise[4] == t_rise[1] + warm_lock_after(WK_RESET) && lol_pulses == 0 && locked === 1'b1);
        // the next standby is warm again: HOLD_MAX = 1 (256 cycles) runs out, the standby goes on cold
        wr(4'd9, 8'd1);
        run(10);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(5);
        fb_mode = STOP;
        run(250);
        check($sformatf("warm: a warm loop's lock lets the next standby be warm (HOLD at +%0d, preset still 0 at S+250)", t_fall[0] - t0),
              t_fall[0] == t0 + 4 && preset === 1'b0 && en_bias === 1'b1 && n_rise[2] == 0);
        run(20);
        check($sformatf("warm: HOLD_MAX = 1: SLEEP at S+256 (preset rose S+%0d, en_bias fell S+%0d), band kept",
              t_rise[2] - (t0 + 4), t_fall[7] - (t0 + 4)),
              t_rise[2] == t0 + 4 + 256 && t_fall[7] == t0 + 4 + 256 && preset === 1'b1 && en_bias === 1'b0 && band === 4'd6);
        clear_records();
        fb_mode = LOCKED;
        @(negedge clk_logic); #(1000) standby = 1'b0;
        t0 = cyc;
        run(4 + 8 + 4 + 3);
        rd(3'd7, v);
        check($sformatf("warm: the wake after HOLD_MAX's expiry is cold: en_core +%0d, en_cp +8, the preset's release +4, acq up, STATUS2[3] set (0x%02h)",
              t_rise[0] - t0, v), t_rise[0] == t0 + 4 && t_rise[1] == t0 + 12 && t_fall[2] == t0 + 16 && t_rise[3] == t0 + 16 &&
              v[3] == 1'b1 && band === 4'd6);
        run(lock_after(K_RESET) + 10);
        // after a cold lock the next standby is warm again, and its warm wake clears STATUS2[3]
        check("warm: (set-up) the cold wake locked", locked === 1'b1 && acq === 1'b0);
        wr(4'd9, 8'd16);
        standby = 1'b1;
        run(30);
        fb_mode = STOP;
        run(10);
        check("warm: standby after a cold loop's lock is warm (HOLD: preset 0, en_bias 1)", preset === 1'b0 && en_bias === 1'b1 && en_core === 1'b0);
        standby = 1'b0;
        wait_sig(6, 1'b0, 12, at);
        fb_mode = LOCKED;
        run(10);
        rd(3'd7, v);
        check($sformatf("warm: a warm wake clears STATUS2[3] (0x%02h)", v), v[3] == 1'b0 && preset === 1'b0);
        run(WK_RESET + 10);
        // a loss of lock in a warm loop: as in a cold loop (acquisition, SETTLE, MIN_DWELL from the loss)
        clear_records();
        fb_mode = FREE; fb_ratio = 1.25;
        wait_sig(4, 1'b0, 40, at);
        fb_mode = LOCKED;
        run(relock_after(K_RESET) + 7);
        check($sformatf("warm: a loss of lock in a warm loop: lol, acq back up, relock as a cold loop's at +%0d (+%0d)",
              relock_after(K_RESET), t_rise[4] - at),
              lol_pulses == 1 && t_rise[3] == at + 1 && t_rise[4] == at + relock_after(K_RESET) && t_fall[3] == t_rise[4] + 1);
        // WARM_SETTLE written: 20, and 0 acting as 1 (coherence is held, d = 1 in this stand-in: the
        // tb's LOCKED fb_cnt runs on in HOLD here, so the first d = 1 is at E+1)
        wr(4'd10, 8'd20);
        standby = 1'b1; run(30); standby = 1'b0;
        clear_records();
        run(40);
        check($sformatf("warm: WARM_SETTLE = 20 with d = 1 from E+1: settle counts from E+9 (the first judged window), locked at E+%0d (E+%0d), acq never 1",
              warm_lock_after(20), t_rise[4] - t_rise[1]),
              t_rise[4] == t_rise[1] + warm_lock_after(20) && n_rise[3] == 0 && n_rise[2] == 0);
        wr(4'd10, 8'd0);
        standby = 1'b1; run(30); standby = 1'b0;
        clear_records();
        run(40);
        check($sformatf("warm: WARM_SETTLE = 0 acts as 1: locked at E+%0d, the first judged window's end (E+%0d)",
              warm_lock_after(0), t_rise[4] - t_rise[1]), t_rise[4] == t_rise[1] + warm_lock_after(0));
        wr(4'd10, 8'd8);
        // restart in HOLD forgets the band and goes to SLEEP; the wake then searches
        standby = 1'b1; run(30);
        check("warm: (set-up) in HOLD", preset === 1'b0 && en_bias === 1'b1 && en_core === 1'b0);
        clear_records();
        write(3'd0, EN | RESTART, e);
        run(3);
        check($sformatf("warm: restart in HOLD: SLEEP at R+1 (preset rose R+%0d, en_bias fell R+%0d)", t_rise[2] - e, t_fall[7] - e),
              t_rise[2] == e + 1 && t_fall[7] == e + 1 && en_core === 1'b0);
        standby = 1'b0;
        run(4 + 8 + 3);
        check("warm: after a restart in HOLD the wake searches (band 8 under trial, pump off, preset 1)",
              en_core === 1'b1 && en_cp === 1'b0 && preset === 1'b1 && band === 4'd8);
        // enable = 0 in HOLD: OFF at the next edge, STATUS2[3] cleared
        write(3'd0, EN | FORCE | RESTART, e);
        run(13 + lock_after(K_RESET) + 10);
        standby = 1'b1; run(30);
        check("warm: (set-up) in HOLD again", preset === 1'b0 && en_bias === 1'b1 && en_core === 1'b0 && locked === 1'b0);
        clear_records();
        write(3'd0, 8'h00, e);
        run(2);
        check($sformatf("warm: enable = 0 in HOLD: OFF at W+1 (en_bias fell W+%0d, preset rose W+%0d)", t_fall[7] - e, t_rise[2] - e),
              t_fall[7] == e + 1 && t_rise[2] == e + 1);
        standby = 1'b0;
        // HOLD_MAX = 0: every standby cold, and enable = 0 clears STATUS2[3]
        wr(4'd9, 8'd0);
        write(3'd0, EN | FORCE, e);
        run(13 + lock_after(K_RESET) + 10);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(6);
        check($sformatf("warm: HOLD_MAX = 0: standby from the locked tracking gear is cold (SLEEP at +%0d: preset rose, en_bias fell +%0d)",
              t_rise[2] - t0, t_fall[7] - t0), t_rise[2] == t0 + 4 && t_fall[7] == t0 + 4 && en_core === 1'b0);
        @(negedge clk_logic); #(1000) standby = 1'b0;
        run(20);
        rd(3'd7, v); at = v[3];
        wr(3'd0, 8'h00);
        run(2);
        rd(3'd7, v);
        check($sformatf("warm: STATUS2[3] set by the cold wake (%0d), cleared by enable = 0 (0x%02h)", at, v), at == 1 && v[3] == 1'b0);
        // standby during acquisition (pd_ok = 0: no lock, acq = 1): cold
        wr(4'd9, 8'd16);
        pd_mode = PD_ZERO;
        write(3'd0, EN | FORCE, e);
        run(13 + 30);
        check("warm: (set-up) in acquisition, not locked", acq === 1'b1 && locked === 1'b0 && preset === 1'b0);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(6);
        check($sformatf("warm: standby during acquisition is cold (SLEEP at +%0d: preset rose, en_bias fell +%0d, acq fell +%0d)",
              t_rise[2] - t0, t_fall[7] - t0, t_fall[3] - t0),
              t_rise[2] == t0 + 4 && t_fall[7] == t0 + 4 && t_fall[3] == t0 + 4 && en_bias === 1'b0);
        standby = 1'b0;
        run(30);
        // standby in the tracking gear without lock (GEAR_TIME's change, pd_ok = 0): cold too
        wr(3'd2, 8'd4);
        write(3'd0, EN | FORCE | RESTART, e);
        run(5 + 24 + 4 + 10);
        check("warm: (set-up) the tracking gear by GEAR_TIME, not locked", acq === 1'b0 && locked === 1'b0 && preset === 1'b0);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(6);
        check($sformatf("warm: standby in the tracking gear without lock is cold (preset rose +%0d, en_bias fell +%0d)",
              t_rise[2] - t0, t_fall[7] - t0), t_rise[2] == t0 + 4 && t_fall[7] == t0 + 4);
        standby = 1'b0;
        // hold_narrow's locked state counts as the locked tracking gear: warm
        pd_mode = PD_ONE;
        write(3'd0, EN | FORCE | HOLD | RESTART, e);
        run(5 + lock_after(K_RESET) + 10);
        check("warm: (set-up) hold_narrow, locked", acq === 1'b0 && locked === 1'b1);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b1;
        t0 = cyc;
        run(6);
        check($sformatf("warm: standby from hold_narrow's lock is warm (HOLD at +%0d: preset stays 0, en_bias stays 1)", t_fall[0] - t0),
              t_fall[0] == t0 + 4 && n_rise[2] == 0 && t_fall[7] < 0 && preset === 1'b0);
        // sleep rising again during WAKE: cold
        @(negedge clk_logic); #(1000) standby = 1'b0;
        t0 = cyc;
        run(4);
        check("warm: (set-up) in WAKE (en_core 1, en_cp 0, preset 0)", en_core === 1'b1 && en_cp === 1'b0 && preset === 1'b0);
        standby = 1'b1;
        clear_records();
        run(6);
        check($sformatf("warm: standby again during WAKE is cold (preset rose, en_bias fell; %0d, %0d), en_cp never rose",
              t_rise[2] - t0, t_fall[7] - t0), n_rise[2] == 1 && t_fall[7] > 0 && n_rise[1] == 0 && en_core === 1'b0);
        standby = 1'b0;

        // ================= dilaro_lock: a young warm lock; dilaro_seq: WAKE_WAIT; the reference's loss =================
        // Locked in the tracking gear with a forced band (6). A warm wake's lock that misses pd_ok at
        // one edge within its first 32 falls at that edge (no lol, the gear kept) and rises again
        // WARM_SETTLE edges of pd_ok later; an older lock keeps through the same miss. WAKE_WAIT
        // (reference cycles) sets en_core -> en_cp: 12 -> 6 cycles, 5 -> 3, 0 -> 1. The reference
        // stopped (clk_logic stands still) with ref_lost raised: locked and acq fall with no clock
        // edge; once it is back, the loop goes through the preset (PUMP) with the kept band into
        // acquisition, STATUS2[6] set (write 1 to clear); lost in HOLD: SLEEP, the wake cold.
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ONE;
        wr(3'd1, 8'd6);
        write(3'd0, EN | FORCE, e);
        run(13 + lock_after(K_RESET) + 10);
        check("young: (set-up) locked in the tracking gear, band 6", locked === 1'b1 && acq === 1'b0 && band === 4'd6);
        standby = 1'b1; run(30); fb_mode = STOP;
        standby = 1'b0;
        wait_sig(6, 1'b0, 12, at);
        fb_mode = LOCKED;
        clear_records();
        wait_sig(4, 1'b1, 40, at);
        run(5);
        pd_mode = PD_ZERO; run(1); pd_mode = PD_ONE;
        run(WK_RESET + 10);
        check($sformatf("young: a warm lock (at %0d) missing pd_ok once at its 6th edge falls at once (fell %0d) and rises again (%0d rises, last %0d), no lol, acq 0",
              at, t_fall[4], n_rise[4], t_rise[4]),
              t_fall[4] > at + 5 && t_fall[4] <= at + 9 && n_rise[4] == 2 && t_rise[4] >= t_fall[4] + WK_RESET &&
              lol_pulses == 0 && n_rise[3] == 0 && locked === 1'b1);
        run(40);
        clear_records();
        pd_mode = PD_ZERO; run(1); pd_mode = PD_ONE;
        run(10);
        check($sformatf("young: the same miss past the lock's 32nd edge drops nothing (%0d locked falls)", (t_fall[4] < 0) ? 0 : 1),
              t_fall[4] < 0 && locked === 1'b1);
        begin
            integer ww [3], wc [3];
            ww[0] = 12; wc[0] = 6;
            ww[1] = 5;  wc[1] = 3;
            ww[2] = 0;  wc[2] = 1;
            for (int i = 0; i < 3; i++) begin
                wr(4'd12, 8'(ww[i]));
                standby = 1'b1; run(30); fb_mode = STOP;
                check($sformatf("wake_wait: (set-up) in HOLD before the wake with WAKE_WAIT = %0d", ww[i]),
                      preset === 1'b0 && en_bias === 1'b1 && en_core === 1'b0);
                clear_records();
                standby = 1'b0;
                wait_sig(6, 1'b0, 20, at);
                fb_mode = LOCKED;
                run(45);
                check($sformatf("wake_wait: WAKE_WAIT = %0d reference cycles: en_cp %0d clk_logic cycles after en_core (%0d), div_rst fell one before (%0d), locked again",
                      ww[i], wc[i], t_rise[1] - t_rise[0], t_rise[1] - t_fall[6]),
                      t_rise[1] == t_rise[0] + wc[i] && t_fall[6] == t_rise[1] - 1 && locked === 1'b1 && n_rise[2] == 0);
            end
            wr(4'd12, 8'(WW_RESET));
        end
        // the reference lost in the running loop
        check("ref_lost: (set-up) locked in the tracking gear", locked === 1'b1 && acq === 1'b0);
        clear_records();
        @(negedge clk_logic); #(1000);
        clk_run = 1'b0;
        #(20000) ref_lost = 1'b1;
        #(1000);
        check($sformatf("ref_lost: the reference stopped, ref_lost raised: locked and acq fall with no clock edge (locked %b, acq %b)",
              locked, acq), locked === 1'b0 && acq === 1'b0);
        #(100000) clk_run = 1'b1;
        #(15000) ref_lost = 1'b0;
        t0 = cyc;
        run(4);
        rd(3'd7, v);
        check($sformatf("ref_lost: the reference back: the preset holds the filter again (preset %b, en_cp %b, band %0d), STATUS2[6] set (0x%02h)",
              preset, en_cp, band, v), preset === 1'b1 && en_cp === 1'b1 && en_core === 1'b1 && band === 4'd6 && v[6] == 1'b1);
        run(4 + 4);                     // PUMP_WAIT (4) and the edge after it
        check($sformatf("ref_lost: then the acquisition from the preset's release with the kept band (preset fell %0d, acq rose %0d)",
              t_fall[2], t_rise[3]), t_fall[2] > t0 && t_rise[3] == t_fall[2] && acq === 1'b1 && band === 4'd6);
        run(lock_after(K_RESET) + 10);
        check("ref_lost: locked again after the loss", locked === 1'b1 && acq === 1'b0);
        wr(3'd7, 8'h40);
        rd(3'd7, v);
        check($sformatf("ref_lost: STATUS2[6] cleared by writing 1 (0x%02h)", v), v[6] == 1'b0);
        // the reference lost in HOLD: SLEEP when it is back, the wake cold, the band kept
        standby = 1'b1; run(30); fb_mode = STOP;
        check("ref_lost: (set-up) in HOLD", preset === 1'b0 && en_bias === 1'b1 && en_core === 1'b0);
        clear_records();
        @(negedge clk_logic); #(1000);
        clk_run = 1'b0;
        #(5000) ref_lost = 1'b1;
        #(200000) clk_run = 1'b1;
        #(15000) ref_lost = 1'b0;
        run(5);
        check($sformatf("ref_lost: lost in HOLD: SLEEP once the reference is back (preset %b, en_bias %b, band %0d)", preset, en_bias, band),
              preset === 1'b1 && en_bias === 1'b0 && band === 4'd6 && en_core === 1'b0);
        clear_records();
        fb_mode = LOCKED;
        standby = 1'b0;
        t0 = cyc;
        run(4 + 8 + 4 + 3);
        rd(3'd7, v);
        check($sformatf("ref_lost: the wake after a loss in HOLD is cold: en_core +%0d, en_cp +%0d, the preset's release +%0d, STATUS2 0x%02h (3 and 6 set)",
              t_rise[0] - t0, t_rise[1] - t0, t_fall[2] - t0, v),
              t_rise[0] == t0 + 4 && t_rise[1] == t0 + 12 && t_fall[2] == t0 + 16 && t_rise[3] == t0 + 16 &&
              v[3] == 1'b1 && v[6] == 1'b1 && band === 4'd6);
        run(lock_after(K_RESET) + 10);
        check("ref_lost: locked after the cold wake", locked === 1'b1 && acq === 1'b0);

        // ================= dilaro_seq: HOLD_MAX's count, latched at HOLD's entry =================
        // Locked in the tracking gear with a forced band; standby by the pin (S = the 4th edge after
        // it rises: HOLD); SLEEP (the preset rises, en_bias falls) exactly HOLD_MAX x 256 edges after
        // S, with HOLD_MAX as it stood at S whatever is written during HOLD; the reset value 16 and
        // 0x82 (its top bit) count 4096 and 33280 edges.
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ONE;
        wr(3'd1, 8'd6);
        write(3'd0, EN | FORCE, e);
        run(13 + lock_after(K_RESET) + 10);
        begin
            integer hm [5], wr_at [5], wr_val [5];
            hm[0] = HM_RESET; wr_at[0] = -1;  wr_val[0] = 0;
            hm[1] = 8'h82;    wr_at[1] = -1;  wr_val[1] = 0;
            hm[2] = 2;        wr_at[2] = 100; wr_val[2] = 1;
            hm[3] = 1;        wr_at[3] = 100; wr_val[3] = 3;
            hm[4] = 3;        wr_at[4] = 100; wr_val[4] = 0;
            for (int i = 0; i < 5; i++) begin
                if (i > 0) wr(4'd9, 8'(hm[i]));
                check($sformatf("hold_max: (set-up) locked in the tracking gear before standby %0d", i), locked === 1'b1 && acq === 1'b0);
                clear_records();
                @(negedge clk_logic); #(1000) standby = 1'b1;
                t0 = cyc + 4;                                       // S
                if (wr_at[i] >= 0) begin
                    run_to(t0 + wr_at[i]);
                    wr(4'd9, 8'(wr_val[i]));
                end
                run_to(t0 + 256 * hm[i] + 2);
                if (wr_at[i] >= 0)
                    check($sformatf("hold_max: HOLD_MAX = %0d at HOLD's entry, %0d written at S+%0d: SLEEP at S+%0d (preset rose S+%0d, en_bias fell S+%0d)",
                          hm[i], wr_val[i], wr_at[i], 256 * hm[i], t_rise[2] - t0, t_fall[7] - t0),
                          t_fall[0] == t0 && n_rise[2] == 1 && t_rise[2] == t0 + 256 * hm[i] && t_fall[7] == t0 + 256 * hm[i]);
                else
                    check($sformatf("hold_max: HOLD_MAX = %0d: HOLD at S, SLEEP at S+%0d (preset rose S+%0d, en_bias fell S+%0d)",
                          hm[i], 256 * hm[i], t_rise[2] - t0, t_fall[7] - t0),
                          t_fall[0] == t0 && n_rise[2] == 1 && t_rise[2] == t0 + 256 * hm[i] && t_fall[7] == t0 + 256 * hm[i]);
                @(negedge clk_logic); #(1000) standby = 1'b0;
                run(4 + 8 + 4 + lock_after(K_RESET) + 10);
            end
        end
        wr(4'd9, 8'(HM_RESET));

        // ================= dilaro_wcal / dilaro_seq: the warm wake's calibration =================
        // Forced band 6, fb_cnt locked and pd_ok = 1 throughout (the trial wakes and the warm loop see
        // d = 1 and the phase inside), calibration enabled (reset_dut writes CAL_CTRL = 0). The wsign stand-in: fb late
        // at every code >= ws_thresh. The rule's lock of the cold loop at L = E+13+lock_after(K): the pin
        // stays low, acq falls at L+1, the calibration starts at C = L+2 (en_core falls: the first park);
        // each trial is 2 + W + 5 = 11 cycles (W = WAKE_WAIT = 4): the park from P, the trial wake at
        // P+2, div_rst's fall at D = P+5, the decision at D+6 = P+11, the next park there; after the 7th
        // decision (C+77) the final park and the warm wake: the warm loop's en_cp at C+83, locked by the
        // warm rule warm_lock_after(WK) edges later. Known answer: ws_thresh = 77 gives the trials 64, 96,
        // 80, 72, 76, 78, 77 and the code 76 (the highest code read early).
        cal_on = 1'b1;
        reset_dut();
        fb_mode = LOCKED; pd_mode = PD_ONE; ws_thresh = 77; ws_mode = WS_THRESH;
        wr(3'd1, 8'd6);
        write(3'd0, EN | FORCE, e);
        t0 = e + 13 + lock_after(K_RESET) + 2;                       // C
        run_to(t0 + 83 + warm_lock_after(WK_RESET) + 4);
        rd(4'd13, v);
        $display("cal: C = %0d; en_core rose %0d times (first fall %0d), div_rst fell %0d times, trial codes %0d %0d %0d %0d %0d %0d %0d, then %0d; en_cp rose %0d (C+%0d), locked %0d (C+%0d); CAL_CODE 0x%02h",
                 t0, n_rise[0] + 0, t_fall[0], n_drst, trial_code[2], trial_code[3], trial_code[4], trial_code[5],
                 trial_code[6], trial_code[7], trial_code[8], trial_code[9], n_rise[1], t_rise[1] - t0, n_rise[4], t_rise[4] - t0, v);
        check($sformatf("cal: the first lock's pin stays low through the calibration: locked rises once, at the calibrated warm loop's lock C+83+%0d (C+%0d)",
              warm_lock_after(WK_RESET), t_rise[4] - t0), n_rise[4] == 1 && t_rise[4] == t0 + 83 + warm_lock_after(WK_RESET));
        // (div_rst's first two falls: with en_core at E+1, and the pump wait's pulse at E+12)
        check($sformatf("cal: the trial wakes' div_rst falls carry the codes 64 96 80 72 76 78 77 (MSB first), the final wake's 76 (%0d falls)", n_drst),
              n_drst == 10 && trial_code[2] == 64 && trial_code[3] == 96 && trial_code[4] == 80 && trial_code[5] == 72 &&
              trial_code[6] == 76 && trial_code[7] == 78 && trial_code[8] == 77 && trial_code[9] == 76);
        check($sformatf("cal: threshold 77 (fb late from 77 up): the code ends at 76, cal_valid (CAL_CODE 0x%02h, pins %0d)", v, wcode),
              v == 8'hCC && wcode === 7'd76);
        check($sformatf("cal: the pump stays off through the trials (en_cp rose %0d times, at C+%0d: the warm loop's start C+83), no preset, no acquisition after the lock, en_bias kept",
              n_rise[1], t_rise[1] - t0), n_rise[1] == 2 && t_rise[1] == t0 + 83 && n_rise[2] == 0 && t_fall[7] < 0 && preset === 1'b0 &&
              acq === 1'b0 && locked === 1'b1);
        rd(4'd14, v);
        check($sformatf("cal: CAL_CTRL after the calibration 0x00 (0x%02h)", v), v == 8'h00);

        // the trial's timing: the pin's sign shown only in the cycle that ends at D + 4, the inverse
        // elsewhere; a calibration by the host's run request at the next warm standby's wake
        clear_records();
        wr(4'd14, 8'h02);
        rd(4'd14, v);
        check($sformatf("cal: CAL_CTRL[1] written: the run request pending (0x%02h)", v), v == 8'h02);
        @(negedge clk_logic); #(1000) standby = 1'b1;
        run(40);
        check("cal: (set-up) HOLD from the calibrated warm loop's lock", en_core === 1'b0 && en_bias === 1'b1 && preset === 1'b0);
        ws_mode = WS_WINDOW; ws_window = 4;
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b0;
        t0 = cyc + 4;                                                // the wake's edge: C
        run_to(t0 + 83 + warm_lock_after(WK_RESET) + 4);
        rd(4'd13, v); rd(4'd14, at);
        $display("cal: run request: C = %0d, %0d div_rst falls, trial codes %0d %0d %0d %0d %0d %0d %0d, final %0d; CAL_CODE 0x%02h, CAL_CTRL 0x%02h",
                 t0, n_drst, trial_code[0], trial_code[1], trial_code[2], trial_code[3], trial_code[4], trial_code[5],
                 trial_code[6], trial_code[7], v, at);
        check($sformatf("cal: the warm standby's wake calibrates on the run request (8 div_rst falls, %0d), the request cleared (CAL_CTRL 0x%02h)", n_drst, at),
              n_drst == 8 && at == 0);
        check($sformatf("cal: the decision reads the sign of the cycle ending at D+4 alone (D+6 through the synchroniser): 76 again (CAL_CODE 0x%02h)", v),
              v == 8'hCC && trial_code[0] == 64 && trial_code[6] == 77 && trial_code[7] == 76);
        check($sformatf("cal: locked at the calibrated warm loop's lock (C+%0d)", t_rise[4] - t0),
              n_rise[4] == 1 && t_rise[4] == t0 + 83 + warm_lock_after(WK_RESET));

        // the per-wake step: a plain warm wake reads the sign of the cycle ending at D + 3 (edge E + 4 = D + 5)
        ws_mode = WS_WINDOW; ws_window = 3;
        for (int i = 0; i < 3; i++) begin
            standby_for_40();
            t0 = cyc + 4;                                            // WAKE
            run_to(t0 + WAKE_WAIT + warm_lock_after(WK_RESET) + 4);
            rd(4'd13, v);
            check($sformatf("cal: step %0d: a plain warm wake (one div_rst fall, %0d), the code steps %s at E+4 (E = W+%0d; changed at W+%0d, %0d change): CAL_CODE 0x%02h",
                  i, n_drst, (i % 2 == 0) ? "76 -> 77 (early)" : "77 -> 76 (late)", WAKE_WAIT, t_code - t0, n_code_changes, v),
                  n_drst == 1 && n_code_changes == 1 && t_code == t0 + WAKE_WAIT + 4 && v == ((i % 2 == 0) ? 8'hCD : 8'hCC) &&
                  t_rise[4] == t0 + WAKE_WAIT + warm_lock_after(WK_RESET));
        end

        // saturation at 127: the code written 127, fb early at every code; the step sets range_end, the
        // next standby's wake calibrates (127 again, the flag cleared at its end)
        ws_mode = WS_THRESH; ws_thresh = 200;
        wr(4'd13, 8'd127);
        standby_for_40();
        run(4 + WAKE_WAIT + warm_lock_after(WK_RESET) + 4);
        rd(4'd13, v); rd(4'd14, at);
        check($sformatf("cal: a step past 127 saturates (CAL_CODE 0x%02h, no change: %0d) and sets range_end (CAL_CTRL 0x%02h)", v, n_code_changes, at),
              v == 8'hFF && n_code_changes == 0 && at == 8'h04 && locked === 1'b1);
        standby_for_40();
        t0 = cyc + 4;
        run(4 + 83 + warm_lock_after(WK_RESET) + 4);
        rd(4'd13, v); rd(4'd14, at);
        check($sformatf("cal: with range_end the next warm wake calibrates (%0d div_rst falls): fb early everywhere gives 127, the flag cleared (CAL_CODE 0x%02h, CAL_CTRL 0x%02h), locked at C+%0d",
              n_drst, v, at, t_rise[4] - t0), n_drst == 8 && v == 8'hFF && at == 8'h00 && t_rise[4] == t0 + 83 + warm_lock_after(WK_RESET));
        // saturation at 0: fb late at every code
        ws_thresh = 0;
        wr(4'd13, 8'd0);
        standby_for_40();
        run(4 + WAKE_WAIT + warm_lock_after(WK_RESET) + 4);
        rd(4'd13, v); rd(4'd14, at);
        check($sformatf("cal: a step past 0 saturates (CAL_CODE 0x%02h) and sets range_end (CAL_CTRL 0x%02h)", v, at),
              v == 8'h80 && n_code_changes == 0 && at == 8'h04);
        wr(4'd14, 8'h04); rd(4'd14, at);
        check($sformatf("cal: writing 1 to CAL_CTRL[2] clears range_end (CAL_CTRL 0x%02h)", at), at == 8'h00);
        // a cold standby (HOLD_MAX = 0) and its cold wake keep the code and cal_valid; so does a restart
        wr(4'd13, 8'd40); ws_thresh = 41;
        wr(4'd9, 8'd0);
        @(negedge clk_logic); #(1000) standby = 1'b1;
        run(40);
        check("cal: (set-up) a cold standby with HOLD_MAX = 0", en_bias === 1'b0 && preset === 1'b1);
        clear_records();
        @(negedge clk_logic); #(1000) standby = 1'b0;
        run(4 + 8 + 4 + lock_after(K_RESET) + 20);
        rd(4'd13, v);
        check($sformatf("cal: the cold wake keeps the code and cal_valid, no calibration, no step (CAL_CODE 0x%02h, %0d code changes, %0d div_rst falls), locked as a cold loop",
              v, n_code_changes, n_drst), v == 8'hA8 && n_code_changes == 0 && n_drst == 2 && locked === 1'b1 && n_rise[4] == 1);
        wr(4'd9, 8'(HM_RESET));
        clear_records();
        wr(3'd0, EN | FORCE | RESTART);
        run(4 + 8 + 4 + lock_after(K_RESET) + 20);
        rd(4'd13, v);
        check($sformatf("cal: a restart keeps the code and cal_valid, no calibration (CAL_CODE 0x%02h, %0d code changes), locked", v, n_code_changes),
              v == 8'hA8 && n_code_changes == 0 && locked === 1'b1);
        // cal_dis: no per-wake step, no calibration on a run request or without a valid code
        wr(4'd14, 8'h03);                                            // cal_dis and a run request
        standby_for_40();
        run(4 + WAKE_WAIT + warm_lock_after(WK_RESET) + 4);
        rd(4'd13, v);
        check($sformatf("cal: cal_dis: the warm wake neither calibrates (%0d div_rst falls) nor steps (CAL_CODE 0x%02h, %0d changes)",
              n_drst, v, n_code_changes), n_drst == 1 && n_code_changes == 0 && v == 8'hA8 && locked === 1'b1);
        // enable = 0 clears cal_valid and keeps the code; with cal_dis the next first lock shows at once
        write(3'd0, 8'h00, e);
        run(3);
        rd(4'd13, v);
        check($sformatf("cal: enable = 0 clears cal_valid, the code kept (CAL_CODE 0x%02h, pins %0d)", v, wcode), v == 8'h28 && wcode === 7'd40);
        clear_records();
        write(3'd0, EN | FORCE, e);
        run(13 + lock_after(K_RESET) + 20);
        rd(4'd13, v);
        check($sformatf("cal: cal_dis and no valid code: the first lock shows at E+13+%0d, no calibration (%0d div_rst falls, CAL_CODE 0x%02h)",
              lock_after(K_RESET), n_drst, v), t_rise[4] == e + 13 + lock_after(K_RESET) && n_drst == 2 && v == 8'h28 && locked === 1'b1);
        // clearing cal_dis in the locked tracking loop with no valid code: the pin falls, the calibration runs
        clear_records();
        ws_mode = WS_THRESH; ws_thresh = 77;
        write(4'd14, 8'h00, e);
        run(90 + warm_lock_after(WK_RESET) + 6);
        rd(4'd13, v);
        check($sformatf("cal: cal_dis cleared in the locked loop with no valid code: locked falls (at the write's edge +%0d, 1), the calibration runs (%0d div_rst falls) to 76 (CAL_CODE 0x%02h) and the warm lock shows",
              t_fall[4] - e, n_drst, v), t_fall[4] == e + 1 && n_drst == 8 && v == 8'hCC && locked === 1'b1 && n_rise[4] == 1);

        check($sformatf("en_bias: 1 at every edge of the run where en_core or en_cp is 1 (%0d edges not)", bias_bad),
              bias_bad == 0);
`ifndef FUNCTIONAL
        check($sformatf("clk_main's gate: at each of the %0d edges it stopped, the sequencer's next state and timer equal its own (%0d edges not, the first at edge %0d; %0d edges after a reference loss that began past the gate's sampling edge, apart)",
                        gate_stops, gate_bad, gate_bad_at, gate_async), gate_stops > 1000 && gate_bad == 0);
`endif

        $display("tb_rtl: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_rtl failed");
        $finish;
    end

endmodule
