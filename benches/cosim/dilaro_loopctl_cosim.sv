// dilaro_loopctl_cosim: the Icarus top that ngspice's d_cosim runs for the transistor loop bench.
//
// d_cosim maps its ports by position, so the logic sees one input vector and one output vector
// (the ngspice known-trap list asks for exactly one of each). The Icarus shim gives the first net of
// the d_cosim input list to the most significant bit of the first vector port, and the first output
// bit to the most significant bit of the output port; the order below is the order of the nets in
// benches/cosim/loopctl.inc.
//
//   din  = {clk_logic, fb_cnt, rst_n, hold_narrow}
//   dout = {acq, locked}
//
// The loop bench's register settings are tied here as parameters (iverilog -P can change them):
//   LOCK_CFG  = 8'h13: window k = 3 (8 clk_logic cycles, 102.4 ns), tolerance 1 edge
//   GEAR_TIME = 8'd24: acquisition dwell of 24 clk_logic cycles (307.2 ns) after lock detect
//
// The time unit is 1 ps: the shim advances Icarus in whole time units, so this sets how finely the
// logic's output events line up with ngspice's time points.
`timescale 1ps / 1ps
module dilaro_loopctl_cosim #(
    parameter logic [7:0] LOCK_CFG  = 8'h13,
    parameter logic [7:0] GEAR_TIME = 8'd24
) (
    input  logic [3:0] din,
    output logic [1:0] dout
);

    // adc_bridge gives x while its input lies between in_low and in_high, and Verilog takes 0 -> x
    // and x -> 1 as two rising edges, so one slow analog edge would clock the logic twice.
    // loopctl.inc sets in_low = in_high, so no x comes; the two clocks keep only a clean 1 as 1 all
    // the same. rst_n and hold_narrow go straight in: the shim sets every input from x to 0 when the
    // run starts, and that falling rst_n is what resets the flops at time 0 (a filtered copy would
    // miss it, and the outputs would stay x until the first clk_logic edge).
    logic clk_logic, fb_cnt;
    assign clk_logic = (din[3] === 1'b1);
    assign fb_cnt    = (din[2] === 1'b1);

    dilaro_loopctl u_loopctl (
        .clk_logic   (clk_logic),
        .fb_cnt      (fb_cnt),
        .rst_n       (din[1]),
        .hold_narrow (din[0]),
        .lock_cfg    (LOCK_CFG),
        .gear_time   (GEAR_TIME),
        .acq         (dout[1]),
        .locked      (dout[0])
    );

endmodule
