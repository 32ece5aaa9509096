// dilaro_ctrl: the calibration and control logic of the PLL (top), clocked by clk_logic.
//
// clk_logic is the reference (156.25 MHz) divided by two on its falling edge, 78.125 MHz; fb_cnt is
// the divided feedback divided by two (78.125 MHz at lock). Both come from TSPC dividers of the
// analog top. Everything here runs on clk_logic except the Gray counter of fb_cnt's edges.
//
//   dilaro_rst_sync  x2   reset synchronisers: one for clk_logic's domain, one for fb_cnt's
//                         (asynchronous assert, release on the domain's own second edge)
//   dilaro_fbcount        the one crossing of fb_cnt into clk_logic's domain (Gray counter, two
//                         flops a bit), d = fb_cnt edges per clk_logic cycle, for search and lock
//   dilaro_regs           CTRL, BAND_SET, GEAR_TIME, LOCK_CFG, STATUS, BAND
//   dilaro_standby        standby pin (synchronised) OR CTRL[1]; the kept band for a wake
//   dilaro_seq            start-up sequence, search point, standby/wake, restart, ref_oob park
//   dilaro_band_search    successive-approximation band search against clk_logic
//   dilaro_lock           frequency and phase lock detect, loss of lock
//   dilaro_gear           gear timer gated by lock detect, hold_narrow
//
// Every output to the analog blocks comes straight from a flop: band and preset, en_core, en_cp from
// dilaro_seq, acq from dilaro_gear, sel26 from CTRL's flop; so do locked (dilaro_lock) and ref_oob
// (dilaro_seq). reg_rdata is the combinational read of the addressed register.
module dilaro_ctrl (
    input  logic       clk_logic,
    input  logic       fb_cnt,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic       acq,
    output logic       preset,
    output logic       sel26,
    output logic       en_core,
    output logic       en_cp,
    output logic       locked,
    output logic       ref_oob
);

    // ---- resets, one synchroniser per clock domain ----
    logic rst_n_logic, rst_n_fb;
    dilaro_rst_sync u_rst_logic (.clk(clk_logic), .rst_n(rst_n), .rst_n_s(rst_n_logic));
    dilaro_rst_sync u_rst_fb    (.clk(fb_cnt),    .rst_n(rst_n), .rst_n_s(rst_n_fb));

    // ---- fb_cnt edges per clk_logic cycle ----
    logic [3:0] d;
    dilaro_fbcount u_fbcount (
        .fb_cnt (fb_cnt), .rst_n_fb (rst_n_fb), .clk_logic (clk_logic), .rst_n_logic (rst_n_logic),
        .d (d)
    );

    // ---- registers ----
    logic       enable, standby_reg, hold_narrow, band_force, restart;
    logic [3:0] band_set;
    logic [7:0] gear_time, lock_cfg;
    logic       lol, band_final, osc_dead, osc_too_slow, osc_too_fast;

    dilaro_regs u_regs (
        .clk_logic (clk_logic), .rst_n (rst_n_logic),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .enable (enable), .standby (standby_reg), .hold_narrow (hold_narrow), .sel26 (sel26),
        .band_force (band_force), .restart (restart), .band_set (band_set),
        .gear_time (gear_time), .lock_cfg (lock_cfg),
        .locked (locked), .search_done (band_final), .ref_oob (ref_oob), .lol (lol), .acq (acq),
        .osc_dead (osc_dead), .osc_too_slow (osc_too_slow), .osc_too_fast (osc_too_fast),
        .band (band)
    );

    // ---- standby ----
    logic sleep, band_kept, keep, forget;
    dilaro_standby u_standby (
        .clk_logic (clk_logic), .rst_n (rst_n_logic), .standby_pin (standby), .standby_reg (standby_reg),
        .keep (keep), .forget (forget), .sleep (sleep), .band_kept (band_kept)
    );

    // ---- band search ----
    logic       search_start, search_run, search_done;
    logic [3:0] search_code;
    logic       search_dead, search_too_slow, search_too_fast, search_busy;
    dilaro_band_search u_search (
        .clk_logic (clk_logic), .rst_n (rst_n_logic), .start (search_start), .run (search_run),
        .d (d), .code (search_code), .busy (search_busy), .done (search_done),
        .dead (search_dead), .too_slow (search_too_slow), .too_fast (search_too_fast)
    );

    // ---- sequencer ----
    logic loop_next;
    dilaro_seq u_seq (
        .clk_logic (clk_logic), .rst_n (rst_n_logic),
        .enable (enable), .band_force (band_force), .band_set (band_set), .restart (restart),
        .sleep (sleep), .band_kept (band_kept), .keep (keep), .forget (forget),
        .search_start (search_start), .search_run (search_run), .search_done (search_done),
        .search_code (search_code), .search_dead (search_dead),
        .search_too_slow (search_too_slow), .search_too_fast (search_too_fast),
        .loop_next (loop_next),
        .band (band), .preset (preset), .en_core (en_core), .en_cp (en_cp),
        .band_final (band_final), .ref_oob (ref_oob),
        .osc_dead (osc_dead), .osc_too_slow (osc_too_slow), .osc_too_fast (osc_too_fast)
    );

    // ---- lock detect and gear ----
    dilaro_lock u_lock (
        .clk_logic (clk_logic), .rst_n (rst_n_logic), .run_next (loop_next), .d (d),
        .lock_cfg (lock_cfg), .locked (locked), .lol (lol)
    );

    dilaro_gear u_gear (
        .clk_logic (clk_logic), .rst_n (rst_n_logic), .run_next (loop_next), .locked (locked),
        .lol (lol), .hold_narrow (hold_narrow), .gear_time (gear_time), .acq (acq)
    );

endmodule
