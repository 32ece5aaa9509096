// tb_hold: the logic's activity in the warm standby (HOLD), for its power (benches/logic_power.py).
//
// A gate netlist of dilaro_ctrl (the synthesis of rtl/rtl.mk's rtl-synth, or the flow's routed
// netlist) with the kit's functional cell models, driven as the analog top drives it: clk_logic at
// 78.125 MHz; fb_cnt in the locked phase (a rising edge a quarter of a clk_logic period after each
// clk_logic edge, as the divider's divide-by-two gives it at lock) while en_core = 1, still while
// en_core = 0 (the oscillator off); pd_ok = 1 (the phase inside the lock detector's window);
// ref_lost = 0; wsign = 0 (fb early: the warm wake's sign, read only while the oscillator runs). The
// register driver writes BAND_SET = 6 and CAL_CODE = 64 (a valid code, as a host's seed; CAL_CTRL keeps
// its reset value, cal_dis = 1, so no calibration standby follows the first lock), then
// CTRL = enable | band_force, as the loop bench's does; the loop locks and drops to the tracking gear by the reset values' rule, then the
// standby pin rises and the logic enters HOLD. From HOLD_SETTLE cycles after HOLD's entry the bench
// dumps every net of the netlist to $DILARO_HOLD_VCD (a VCD file) for HOLD_CYCLES cycles, then
// stops. It fails ($fatal) when the logic is not in HOLD's pins (en_core 0, en_cp 0, en_bias 1,
// preset 0, locked 0, div_rst 1) at the dump's start or end, or when it never locks.
`timescale 1ps / 1ps
module tb_hold;

    localparam real TCLK = 12800.0;
    localparam int  HOLD_SETTLE = 8;
    localparam int  HOLD_CYCLES = 256;        // 3.28 us of HOLD
    localparam int  LOCK_MAX = 400;           // enable -> locked and the tracking gear, cycles

    logic       clk_logic = 1'b0, fb_cnt = 1'b0, rst_n = 1'b0, standby = 1'b0, pd_ok = 1'b1;
    logic       ref_lost = 1'b0, reg_we = 1'b0, wsign = 1'b0;
    logic [6:0] wcode;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic       acq, preset, sel26, en_core, en_cp, en_bias, locked, ref_oob, div_rst;
    string      vcd;

    dilaro_ctrl dut (
        .clk_logic (clk_logic), .fb_cnt (fb_cnt), .rst_n (rst_n), .standby (standby), .pd_ok (pd_ok),
        .ref_lost (ref_lost), .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata), .band (band), .acq (acq), .preset (preset), .sel26 (sel26),
        .en_core (en_core), .en_cp (en_cp), .en_bias (en_bias), .locked (locked), .ref_oob (ref_oob),
        .div_rst (div_rst), .wsign (wsign), .wcode (wcode)
    );

    always #(TCLK / 2.0) clk_logic = ~clk_logic;

    // fb_cnt: the locked phase while the oscillator runs
    always @(posedge clk_logic) begin
        if (en_core === 1'b1) begin
            #(TCLK / 4.0) fb_cnt = 1'b1;
            #(TCLK / 2.0) fb_cnt = 1'b0;
        end
    end

    task automatic write(input logic [3:0] a, input logic [7:0] v);
        @(posedge clk_logic); #(1000);
        reg_we = 1'b1; reg_addr = a; reg_wdata = v;
        @(posedge clk_logic); #(1000);
        reg_we = 1'b0; reg_addr = 4'd4;
    endtask

    task automatic hold_pins(input string when);
        if (!(en_core === 1'b0 && en_cp === 1'b0 && en_bias === 1'b1 && preset === 1'b0 && locked === 1'b0
              && div_rst === 1'b1))
            $fatal(1, "tb_hold: not in HOLD's pins %s (en_core %b en_cp %b en_bias %b preset %b locked %b div_rst %b)",
                   when, en_core, en_cp, en_bias, preset, locked, div_rst);
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "tb_hold: no +vcd=FILE given");
        #(3 * TCLK) rst_n = 1'b1;
        repeat (3) @(posedge clk_logic);
        write(4'd1, 8'd6);
        write(4'd13, 8'd64);
        write(4'd0, 8'h11);
        for (int c = 0; c < LOCK_MAX && !(locked === 1'b1 && acq === 1'b0); c++) @(posedge clk_logic);
        if (!(locked === 1'b1 && acq === 1'b0)) $fatal(1, "tb_hold: no lock in the tracking gear within %0d cycles", LOCK_MAX);
        repeat (20) @(posedge clk_logic);
        @(negedge clk_logic) standby = 1'b1;
        repeat (4 + HOLD_SETTLE) @(posedge clk_logic);
        #(1000);
        hold_pins("at the dump's start");
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (HOLD_CYCLES) @(posedge clk_logic);
        #(1000);
        hold_pins("at the dump's end");
        $dumpflush;
        $display("tb_hold: %0d cycles of HOLD dumped to %s", HOLD_CYCLES, vcd);
        $finish;
    end

endmodule
