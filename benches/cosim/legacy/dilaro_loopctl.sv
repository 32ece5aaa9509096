// First cut of the loop bench's logic, kept only while the transistor loop bench (benches/loop.py,
// benches/cosim/loopctl.inc) still co-simulates dilaro_loopctl; the IP's logic is rtl/dilaro_ctrl.sv,
// and this folder goes once the loop bench drives dilaro_ctrl (benches/cosim/ctrl.inc). Unchanged from
// the first cut but for the module names (lock and gear renamed so as not to clash with rtl/).
//
// dilaro_loopctl: lock detect and gear timer joined, for the transistor loop bench.
//
// This is the part of the logic that acts during a closed-loop transistor run that starts from
// preset codes: it watches fb_cnt, reports locked, and drives the pump and filter gear (acq). The
// band search, sequencer, standby and registers are not in it; lock_cfg, gear_time and hold_narrow
// are ports here and register bits in the full logic.
//
// rst_n is asynchronous; a two-flop synchroniser asserts the internal reset at once and releases it
// on the second clk_logic edge after rst_n rises, so no flop leaves reset near a clock edge.
module dilaro_loopctl (
    input  logic       clk_logic,
    input  logic       fb_cnt,
    input  logic       rst_n,
    input  logic       hold_narrow,
    input  logic [7:0] lock_cfg,
    input  logic [7:0] gear_time,
    output logic       acq,
    output logic       locked
);

    logic [1:0] rst_sync;
    logic       rst_n_s;
    logic       lol;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n_s = rst_sync[1];

    dilaro_loopctl_lock u_lock (
        .clk_logic (clk_logic),
        .rst_n     (rst_n_s),
        .fb_cnt    (fb_cnt),
        .lock_cfg  (lock_cfg),
        .locked    (locked),
        .lol       (lol)
    );

    dilaro_loopctl_gear u_gear (
        .clk_logic   (clk_logic),
        .rst_n       (rst_n_s),
        .locked      (locked),
        .lol         (lol),
        .hold_narrow (hold_narrow),
        .gear_time   (gear_time),
        .acq         (acq)
    );

endmodule
