// dilaro_regs: the register block. Writes are synchronous to clk_logic (reg_we, reg_addr, reg_wdata
// sampled at its rising edge); reads are combinational from the addressed register (reg_rdata goes
// to the host, not to an analog block).
//
//   addr  name       bits                                                       reset
//   0     CTRL       0 enable, 1 standby, 2 hold_narrow, 3 sel26, 4 band_force,  0x00
//                    5 restart (write 1: one-cycle pulse, reads 0), 7:6 read 0
//   1     BAND_SET   3:0 band used when band_force = 1; 7:4 read 0               0x08
//   2     GEAR_TIME  acquisition dwell after lock detect, clk_logic cycles       0x40 (64)
//   3     LOCK_CFG   3:0 k (window of 2^k cycles), 7:4 tolerance                 0x03
//   4     STATUS     read: 0 locked, 1 search_done, 2 ref_oob, 3 lol_sticky,
//                    4 acq, 5 osc_dead, 6 osc_too_slow, 7 osc_too_fast;
//                    write: 1 in bit 3 clears lol_sticky (other bits ignored)
//   5     BAND       read: 3:0 band in use (the band pins); writes ignored
//   6, 7  -          read 0; writes ignored
// lol_sticky is set by lol (one cycle, from the lock detect); a set and a clear in the same cycle
// leave it set. The outputs named after CTRL bits are the register's flops themselves.
module dilaro_regs (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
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
    // status in
    input  logic       locked,
    input  logic       search_done,
    input  logic       ref_oob,
    input  logic       lol,
    input  logic       acq,
    input  logic       osc_dead,
    input  logic       osc_too_slow,
    input  logic       osc_too_fast,
    input  logic [3:0] band
);

    localparam logic [2:0] A_CTRL = 3'd0, A_BAND_SET = 3'd1, A_GEAR_TIME = 3'd2, A_LOCK_CFG = 3'd3,
                           A_STATUS = 3'd4, A_BAND = 3'd5;

    logic lol_sticky;
    logic wr_ctrl, wr_status;
    assign wr_ctrl   = reg_we && (reg_addr == A_CTRL);
    assign wr_status = reg_we && (reg_addr == A_STATUS);

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            standby     <= 1'b0;
            hold_narrow <= 1'b0;
            sel26       <= 1'b0;
            band_force  <= 1'b0;
            restart     <= 1'b0;
            band_set    <= 4'd8;
            gear_time   <= 8'd64;
            lock_cfg    <= 8'h03;
            lol_sticky  <= 1'b0;
        end else begin
            restart <= wr_ctrl && reg_wdata[5];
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
            if (lol)                               lol_sticky <= 1'b1;
            else if (wr_status && reg_wdata[3])    lol_sticky <= 1'b0;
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
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
