// dilaro_ctrl_cosim: the Icarus top that ngspice's d_cosim runs for the transistor loop bench: the
// whole logic (rtl/dilaro_ctrl.sv) and a bench-side register driver.
//
// d_cosim maps its ports by position, and the logic sees one input vector and one output vector (the
// known-trap list asks for exactly one of each). The Icarus shim gives the first net of the d_cosim
// input list to the most significant bit of the input port, and the first output bit to the most
// significant bit of the output port; the order below is the order of the nets in
// benches/cosim/ctrl.inc.
//
//   din  = {clk_logic, fb_cnt, rst_n}
//   dout = {band[3:0], acq, preset, sel26, en_core, en_cp, locked, ref_oob}
//
// The register driver is bench code standing for the host, not part of the IP. It takes its settings
// at run time as vvp plusargs: ngspice's ivlng passes every sim_args string after the .vvp's path to
// vvp as an extended argument (checked with ngspice 45: sim_args=["x.vvp" "+band=5"] gives
// $value$plusargs("band=%d") = 5), so the band the loop bench picks at run time needs no rebuild and
// no extra input pins. ctrl.inc passes them from string parameters of the deck:
//   +band=N         required, 0..15: written to BAND_SET, with CTRL.band_force = 1 (no band search
//                   in the transistor loop; the search runs in the logic bench and the model)
//   +sel26=0|1      CTRL.sel26 (N = 26 when 1); default 0
//   +hold_narrow=0|1 CTRL.hold_narrow (the narrow-gear fallback); default 0
//   +gear_time=N    GEAR_TIME, 0..255; -1 (the default) leaves its reset value
//   +lock_cfg=N     LOCK_CFG, 0..255; -1 (the default) leaves its reset value
// A missing +band, or a value out of range, stops the run with $fatal (no default band is guessed).
// Writes, one a clk_logic cycle, driven just after a rising edge so that the next edge samples them:
// CTRL (enable | band_force | sel26 | hold_narrow) at the 3rd rising edge after rst_n rises (the
// logic's reset synchroniser lets go at the 2nd), then BAND_SET, GEAR_TIME, LOCK_CFG. CTRL goes first
// to save three cycles of transistor time: BAND_SET is read only at the end of the bias wait (8
// cycles after enable), GEAR_TIME and LOCK_CFG only once the preset lets go (12 cycles after it).
// The standby pin is tied to 0; reg_rdata is not read.
//
// Inputs: adc_bridge gives x while its input lies between in_low and in_high, and Verilog takes
// 0 -> x and x -> 1 as two rising edges; ctrl.inc sets in_low = in_high, and the two clocks keep only
// a clean 1 as 1 all the same. rst_n goes straight in: the shim sets every input from x to 0 as the
// run starts, and that falling rst_n is what resets the flops at time 0 (docs/notes: "d_cosim: an
// adc_bridge x band clocks the Verilog twice").
//
// The time unit is 1 ps: the shim advances Icarus in whole time units, so this sets how finely the
// logic's output events line up with ngspice's time points.
`timescale 1ps / 1ps
module dilaro_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

    logic clk_logic, fb_cnt, rst_n;
    assign clk_logic = (din[2] === 1'b1);
    assign fb_cnt    = (din[1] === 1'b1);
    assign rst_n     = din[0];

    // ---------------- register driver (bench code: stands for the host) ----------------
    integer     arg_band, arg_sel26, arg_hold, arg_gear, arg_lock;
    logic [7:0] ctrl_word;
    string      gear_txt, lock_txt;

    initial begin
        if (!$value$plusargs("band=%d", arg_band))
            $fatal(1, "dilaro_ctrl_cosim: no +band=N given (the deck's dilaro_ctrl_band parameter)");
        if (arg_band < 0 || arg_band > 15)
            $fatal(1, "dilaro_ctrl_cosim: +band=%0d is not a band code 0..15", arg_band);
        if (!$value$plusargs("sel26=%d", arg_sel26))       arg_sel26 = 0;
        if (!$value$plusargs("hold_narrow=%d", arg_hold))  arg_hold  = 0;
        if (!$value$plusargs("gear_time=%d", arg_gear))    arg_gear  = -1;
        if (!$value$plusargs("lock_cfg=%d", arg_lock))     arg_lock  = -1;
        if (arg_sel26 < 0 || arg_sel26 > 1 || arg_hold < 0 || arg_hold > 1)
            $fatal(1, "dilaro_ctrl_cosim: +sel26 and +hold_narrow take 0 or 1");
        if (arg_gear < -1 || arg_gear > 255 || arg_lock < -1 || arg_lock > 255)
            $fatal(1, "dilaro_ctrl_cosim: +gear_time and +lock_cfg take -1 (reset value) or 0..255");
        ctrl_word = 8'h01 | 8'h10 | (arg_sel26 ? 8'h08 : 8'h00) | (arg_hold ? 8'h04 : 8'h00);
        gear_txt = "reset value";
        lock_txt = "reset value";
        if (arg_gear >= 0) gear_txt = $sformatf("%0d", arg_gear);
        if (arg_lock >= 0) lock_txt = $sformatf("0x%02h", arg_lock);
        $display("dilaro_ctrl_cosim: band_force, BAND_SET = %0d, sel26 = %0d, hold_narrow = %0d, GEAR_TIME %s, LOCK_CFG %s",
                 arg_band, arg_sel26, arg_hold, gear_txt, lock_txt);
    end

    logic       reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic [3:0] step;               // rising edges since rst_n rose, saturating

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            step      <= 4'd0;
            reg_we    <= 1'b0;
            reg_addr  <= 3'd0;
            reg_wdata <= 8'd0;
        end else begin
            if (step != 4'hf) step <= step + 4'd1;
            reg_we <= 1'b0;
            // driven after edge `step + 1`, sampled by the logic at edge `step + 2`
            case (step)
                4'd1: begin reg_we <= 1'b1; reg_addr <= 3'd0; reg_wdata <= ctrl_word; end
                4'd2: begin reg_we <= 1'b1; reg_addr <= 3'd1; reg_wdata <= 8'(arg_band); end
                4'd3: if (arg_gear >= 0) begin reg_we <= 1'b1; reg_addr <= 3'd2; reg_wdata <= 8'(arg_gear); end
                4'd4: if (arg_lock >= 0) begin reg_we <= 1'b1; reg_addr <= 3'd3; reg_wdata <= 8'(arg_lock); end
                default: ;
            endcase
        end
    end

    // ---------------- the logic ----------------
    logic [3:0] band;
    logic       acq, preset, sel26, en_core, en_cp, locked, ref_oob;

    dilaro_ctrl u_ctrl (
        .clk_logic (clk_logic), .fb_cnt (fb_cnt), .rst_n (rst_n), .standby (1'b0),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .band (band), .acq (acq), .preset (preset), .sel26 (sel26), .en_core (en_core),
        .en_cp (en_cp), .locked (locked), .ref_oob (ref_oob)
    );

    assign dout = {band, acq, preset, sel26, en_core, en_cp, locked, ref_oob};

endmodule
