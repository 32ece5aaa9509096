// dilaro_regs: the register block. Writes are synchronous to clk_logic (reg_we, reg_addr, reg_wdata
// sampled at its rising edge; the host launches them at a rising edge and they settle within the
// first 20 % of the period, flow/constraint.sdc, so reg_we is steady at the falling edge where the
// configuration registers' clock gate samples it); reads are combinational from the addressed
// register (reg_rdata goes to the host, not to an analog block). The configuration registers (CTRL's
// bits, BAND_SET, GEAR_TIME, LOCK_CFG, SETTLE, MIN_DWELL, HOLD_MAX, WARM_SETTLE, RETRY, WAKE_WAIT,
// CAL_CTRL's cal_dis) run on clk_cfg, which passes only a write's sampling edge; restart and the sticky
// flags on clk_logic. CAL_CODE and CAL_CTRL's run request and range-end flag are flops of dilaro_wcal
// (the logic changes them too): this block decodes their writes (cal_code_we, cal_ctrl_we) and reads
// them back.
//
//   addr  name       bits                                                       reset
//   0     CTRL       0 enable, 1 standby, 2 hold_narrow, 3 sel26, 4 band_force,  0x00
//                    5 restart (write 1: one-cycle pulse, reads 0), 7:6 read 0;
//                    a write that changes sel26 restarts too (the band and lock
//                    found for one N do not hold for the other)
//   1     BAND_SET   3:0 band used when band_force = 1; 7:4 read 0               0x08
//   2     GEAR_TIME  the longest acquisition dwell, clk_logic cycles from        0x40 (64)
//                    frequency coherence (0 acts as 1)
//   3     LOCK_CFG   3:0 k (coherence windows of 2^k cycles);                   0x53
//                    7:4 t, the acquisition time-out: after 2^(t + 5) cycles in
//                    the loop without lock (t = 5: 1024 cycles, 13.1 us) a loop
//                    that is not coherent (never, or slipping) restarts from the
//                    search (STATUS2[2], up to RETRY times), a coherent one only
//                    sets STATUS2[4]; t = 0: no time-out
//   4     STATUS     read: 0 locked, 1 search_done, 2 ref_oob, 3 lol_sticky,
//                    4 acq, 5 osc_dead, 6 osc_too_slow, 7 osc_too_fast;
//                    write: 1 in bit 3 clears lol_sticky (other bits ignored)
//   5     BAND       read: 3:0 band in use (the band pins); writes ignored
//   6     SETTLE     K: cycles in a row with the phase inside the lock           0x26 (38)
//                    detector's window before locked rises (0 acts as 1)
//   7     STATUS2    read: 0 pd_ok (synchronised), 1 coherent (frequency),
//                    2 timeout_sticky (the acquisition time-out fired with the
//                    loop not coherent and restarted it, or parked it in FAIL),
//                    3 wake_cold (the last wake after a standby took the cold
//                    path: set at SLEEP -> BIAS, cleared at a warm wake and by
//                    enable = 0; read only), 4 to_coh_sticky (the time-out fired
//                    with the loop coherent: no restart), 5 lock_fail (the
//                    sequencer parked in FAIL, the time-out's RETRY restarts
//                    used up; read only), 6 ref_lost_sticky (the reference
//                    was lost: the reference monitor's ref_lost, through its
//                    reset synchroniser, dilaro_ctrl); 7 reads 0;
//                    write: 1 in bit 2 clears timeout_sticky, 1 in bit 4
//                    to_coh_sticky, 1 in bit 6 ref_lost_sticky (other bits
//                    ignored)
//   8     MIN_DWELL  the shortest acquisition dwell: cycles from entering        0x41 (65)
//                    acquisition before locked may rise (0: none); a value at
//                    or above the time-out's 2^(t + 5) cycles lets it fire first
//   9     HOLD_MAX   warm standby's longest stay, in units of 256 clk_logic     0x10 (16)
//                    cycles (3.2768 us; 16: 52.4 us): a standby longer than
//                    that goes on cold (SLEEP); 0: no warm standby (every
//                    standby is cold)
//   10    WARM_SETTLE WK: cycles in a row with the phase inside the lock         0x08 (8)
//                    detector's window before locked rises in a warm loop (0
//                    acts as 1)
//   11    RETRY      3:0 the acquisition time-out's restarts in a row (no lock    0x03
//                    between them) before the sequencer parks in FAIL (0: the
//                    first time-out parks); 7:4 read 0
//   12    WAKE_WAIT  the warm wake's wait from en_core to the warm loop (en_cp), 0x08 (8)
//                    in reference cycles (6.4 ns each at 156.25 MHz); the logic
//                    counts clk_logic cycles (two reference cycles each), so
//                    the wait is the value rounded up to an even count, two at
//                    least (0, 1 and 2 all give one clk_logic cycle); the reset
//                    value 8 is 4 clk_logic cycles, 51.2 ns (dilaro_seq)
//   13    CAL_CODE   the warm wake's delay-line code (dilaro_wcal): read 6:0 the  0x00
//                    code (the wcode pins), 7 cal_valid (a learned or written
//                    code); write: 6:0 the code and cal_valid = 1 (the host's
//                    seed; bit 7 ignored; it ends a calibration under way)
//   14    CAL_CTRL   0 cal_dis (1: no calibration standby and no per-wake step:   0x01
//                    the code stays as written), 1 cal_run (write 1: the next
//                    warm standby's wake calibrates; reads 1 until that
//                    calibration starts), 2 range_end (read: a per-wake step
//                    went past 0 or 127, sticky; write 1 to clear; a
//                    calibration's end clears it too), 7:3 read 0. cal_dis resets
//                    to 1 while the analog top holds neither the fine delay line
//                    nor the sign flip-flop (wsign tied low there: a calibration
//                    would read fb early at every trial and walk the code to 127
//                    and its range end); the host writes 0 to calibrate, and the
//                    reset becomes 0 once both are in the top
//   15    (none)     read 0, writes ignored
// lol_sticky is set by lol (one cycle, from the lock detect), timeout_sticky by timeout and
// to_coh_sticky by to_coh (one cycle each, from the lock detect), ref_lost_sticky at every edge
// where ref_gone is 1 (two edges at least after the reference returns); for each, a set and a clear
// in the same cycle leave it set. The outputs named after CTRL bits are the register's flops themselves.
module dilaro_regs (
    input  logic       clk_logic,
    input  logic       clk_cfg,       // clk_logic gated by reg_we (the configuration registers)
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    // register fields
    output logic       enable,
    output logic       standby,
    output logic       hold_narrow,
    output logic       sel26,
    output logic       band_force,
    output logic       restart,       // one cycle, the edge after the write
    output logic [3:0] band_set,
    output logic [7:0] gear_time,
    output logic [7:0] lock_cfg,
    output logic [7:0] settle_k,
    output logic [7:0] min_dwell,
    output logic [7:0] hold_max,
    output logic [7:0] warm_settle,
    output logic [3:0] retry_max,
    output logic [7:0] wake_wait,
    output logic       cal_dis,       // CAL_CTRL[0]
    output logic       cal_code_we,   // a write of CAL_CODE (dilaro_wcal's flops)
    output logic       cal_ctrl_we,   // a write of CAL_CTRL (its run request and flag clear)
    // status in
    input  logic       locked,
    input  logic       search_done,
    input  logic       ref_oob,
    input  logic       lol,
    input  logic       acq,
    input  logic       osc_dead,
    input  logic       osc_too_slow,
    input  logic       osc_too_fast,
    input  logic [3:0] band,
    input  logic       pd_ok,
    input  logic       coherent,
    input  logic       timeout,
    input  logic       to_coh,
    input  logic       wake_cold,
    input  logic       lock_fail,
    input  logic       ref_gone,
    input  logic [6:0] cal_code,
    input  logic       cal_valid,
    input  logic       cal_run_req,
    input  logic       cal_range_end
);

    localparam logic [3:0] A_CTRL = 4'd0, A_BAND_SET = 4'd1, A_GEAR_TIME = 4'd2, A_LOCK_CFG = 4'd3,
                           A_STATUS = 4'd4, A_BAND = 4'd5, A_SETTLE = 4'd6, A_STATUS2 = 4'd7,
                           A_MIN_DWELL = 4'd8, A_HOLD_MAX = 4'd9, A_WARM_SETTLE = 4'd10,
                           A_RETRY = 4'd11, A_WAKE_WAIT = 4'd12, A_CAL_CODE = 4'd13, A_CAL_CTRL = 4'd14;
    // SETTLE's reset value: chosen with the model (docs/blocks.md, the lock and gear rule), the twin's
    // dilaro.model.SETTLE_RESET
    localparam logic [7:0] SETTLE_RESET = 8'd38;
    // MIN_DWELL's reset value: likewise the model's (dilaro.model.MIN_DWELL_RESET)
    localparam logic [7:0] MIN_DWELL_RESET = 8'd65;
    // HOLD_MAX's and WARM_SETTLE's reset values: the twin's dilaro.model.HOLD_MAX_RESET and
    // WARM_SETTLE_RESET
    localparam logic [7:0] HOLD_MAX_RESET = 8'd16;
    localparam logic [7:0] WARM_SETTLE_RESET = 8'd8;
    // RETRY's reset value: four releases (13.1 us each) before a loop that never locks is parked
    localparam logic [3:0] RETRY_RESET = 4'd3;
    // WAKE_WAIT's reset value: 8 reference cycles = 4 clk_logic cycles (51.2 ns), the wake's wait of
    // the first warm standby (the tank's start to full swing and the pump's bias lines); the twin's
    // dilaro.model.WAKE_WAIT_RESET
    localparam logic [7:0] WAKE_WAIT_RESET = 8'd8;

    logic lol_sticky, timeout_sticky, to_coh_sticky, ref_lost_sticky;
    logic wr_ctrl, wr_status, wr_status2;
    assign wr_ctrl    = reg_we && (reg_addr == A_CTRL);
    assign wr_status  = reg_we && (reg_addr == A_STATUS);
    assign wr_status2 = reg_we && (reg_addr == A_STATUS2);
    assign cal_code_we = reg_we && (reg_addr == A_CAL_CODE);
    assign cal_ctrl_we = reg_we && (reg_addr == A_CAL_CTRL);

    // the configuration registers: written only by the host, so clocked only by a write (clk_cfg,
    // clk_logic gated by reg_we in dilaro_ctrl: a write's own sampling edge passes, no other)
    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            standby     <= 1'b0;
            hold_narrow <= 1'b0;
            sel26       <= 1'b0;
            band_force  <= 1'b0;
            band_set    <= 4'd8;
            gear_time   <= 8'd64;
            lock_cfg    <= 8'h53;
            settle_k    <= SETTLE_RESET;
            min_dwell   <= MIN_DWELL_RESET;
            hold_max    <= HOLD_MAX_RESET;
            warm_settle <= WARM_SETTLE_RESET;
            retry_max   <= RETRY_RESET;
            wake_wait   <= WAKE_WAIT_RESET;
            cal_dis     <= 1'b1;   // see CAL_CTRL's reset above
        end else begin
            if (wr_ctrl) begin
                enable      <= reg_wdata[0];
                standby     <= reg_wdata[1];
                hold_narrow <= reg_wdata[2];
                sel26       <= reg_wdata[3];
                band_force  <= reg_wdata[4];
            end
            if (reg_we && reg_addr == A_BAND_SET)  band_set  <= reg_wdata[3:0];
            if (reg_we && reg_addr == A_GEAR_TIME) gear_time <= reg_wdata;
            if (reg_we && reg_addr == A_LOCK_CFG)  lock_cfg  <= reg_wdata;
            if (reg_we && reg_addr == A_SETTLE)    settle_k  <= reg_wdata;
            if (reg_we && reg_addr == A_MIN_DWELL) min_dwell <= reg_wdata;
            if (reg_we && reg_addr == A_HOLD_MAX)  hold_max  <= reg_wdata;
            if (reg_we && reg_addr == A_WARM_SETTLE) warm_settle <= reg_wdata;
            if (reg_we && reg_addr == A_RETRY)     retry_max <= reg_wdata[3:0];
            if (reg_we && reg_addr == A_WAKE_WAIT) wake_wait <= reg_wdata;
            if (cal_ctrl_we)                       cal_dis   <= reg_wdata[0];
        end
    end

    // restart's pulse and the sticky flags, set by the loop's status: on clk_logic
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            restart     <= 1'b0;
            lol_sticky  <= 1'b0;
            ref_lost_sticky <= 1'b0;
            timeout_sticky <= 1'b0;
            to_coh_sticky  <= 1'b0;
        end else begin
            restart <= wr_ctrl && (reg_wdata[5] || (reg_wdata[3] != sel26));
            if (lol)                               lol_sticky <= 1'b1;
            else if (wr_status && reg_wdata[3])    lol_sticky <= 1'b0;
            if (timeout)                           timeout_sticky <= 1'b1;
            else if (wr_status2 && reg_wdata[2])   timeout_sticky <= 1'b0;
            if (to_coh)                            to_coh_sticky <= 1'b1;
            else if (wr_status2 && reg_wdata[4])   to_coh_sticky <= 1'b0;
            if (ref_gone)                          ref_lost_sticky <= 1'b1;
            else if (wr_status2 && reg_wdata[6])   ref_lost_sticky <= 1'b0;
        end
    end

    always_comb begin
        case (reg_addr)
            A_CTRL:      reg_rdata = {3'b000, band_force, sel26, hold_narrow, standby, enable};
            A_BAND_SET:  reg_rdata = {4'b0000, band_set};
            A_GEAR_TIME: reg_rdata = gear_time;
            A_LOCK_CFG:  reg_rdata = lock_cfg;
            A_STATUS:    reg_rdata = {osc_too_fast, osc_too_slow, osc_dead, acq, lol_sticky, ref_oob,
                                      search_done, locked};
            A_BAND:      reg_rdata = {4'b0000, band};
            A_SETTLE:    reg_rdata = settle_k;
            A_STATUS2:   reg_rdata = {1'b0, ref_lost_sticky, lock_fail, to_coh_sticky, wake_cold, timeout_sticky, coherent,
                                      pd_ok};
            A_MIN_DWELL: reg_rdata = min_dwell;
            A_HOLD_MAX:  reg_rdata = hold_max;
            A_WARM_SETTLE: reg_rdata = warm_settle;
            A_RETRY:     reg_rdata = {4'b0000, retry_max};
            A_WAKE_WAIT: reg_rdata = wake_wait;
            A_CAL_CODE:  reg_rdata = {cal_valid, cal_code};
            A_CAL_CTRL:  reg_rdata = {5'b00000, cal_range_end, cal_run_req, cal_dis};
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
