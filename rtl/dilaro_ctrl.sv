// dilaro_ctrl: the calibration and control logic of the PLL (top), clocked by clk_logic.
//
// clk_logic is the reference (156.25 MHz) divided by two on its falling edge, 78.125 MHz; fb_cnt is
// the divided feedback divided by two (78.125 MHz at lock). Both come from TSPC dividers of the
// analog top. Everything here runs on clk_logic except the Gray counter of fb_cnt's edges. pd_ok
// comes from the lock detector (dilaro_lockdet): 1 when the PFD's last two reference cycles had
// fb - ref inside its window; it is a level, steady at clk_logic's rising edges, asynchronous to the logic
// all the same, and enters through a two-flop synchroniser.
//
//   dilaro_rst_sync  x3   reset synchronisers: one for clk_logic's domain, one for fb_cnt's
//                         (asynchronous assert, release on the domain's own second edge), and the
//                         reference's loss (below)
//   dilaro_fbcount        the one crossing of fb_cnt into clk_logic's domain (Gray counter, two
//                         flops a bit), d = fb_cnt edges per clk_logic cycle, for search and lock
//   dilaro_sync2          pd_ok's two-flop synchroniser
//   dilaro_cgate  x4      clock gates: the run domain's (clk_run = clk_logic while en_core, below), the
//                         main domain's (clk_main: clk_logic but in HOLD's standing cycles, dilaro_seq),
//                         the HOLD timer count's (clk_tmr: one edge in 16 of HOLD, dilaro_seq) and the
//                         configuration registers' (clk_cfg: a write's sampling edge, dilaro_regs)
//   dilaro_regs           CTRL, BAND_SET, GEAR_TIME, LOCK_CFG, STATUS, BAND, SETTLE, STATUS2, MIN_DWELL,
//                         HOLD_MAX, WARM_SETTLE, RETRY, WAKE_WAIT, CAL_CODE, CAL_CTRL
//   dilaro_wcal           the warm wake's calibration: the delay line's code wcode (a successive
//                         approximation over trial wakes in the sequencer's calibration states, a step
//                         of one at every later warm wake), from the sign flop's wsign through its own
//                         two-flop synchroniser (on clk_run)
//   dilaro_standby        standby pin (synchronised) OR CTRL[1]; the kept band for a wake
//   dilaro_seq            start-up sequence, search point, standby (warm: HOLD, cold: SLEEP) and
//                         wake (warm: WAKE, cold: the bias wait), restart, ref_oob park, the
//                         time-out's restarts (RETRY, then the FAIL park), the bias enable
//                         (en_bias), the divider's reset (div_rst), the calibration standby (CAL_PARK,
//                         CAL_WAKE, CAL_RUN: the trial wakes) and the warm loop's step edge
//   dilaro_band_search    successive-approximation band search against clk_logic
//   dilaro_lock           frequency coherence, phase settled (pd_ok K cycles in a row, and MIN_DWELL
//                         cycles since entering acquisition; in a warm loop WK cycles within judged
//                         windows and one judged window good, no MIN_DWELL; locked falls after 32
//                         cycles in a row without pd_ok, a young warm lock at the first), loss of lock, the acquisition time-out (not coherent: a
//                         restart, STATUS2[2]; coherent: STATUS2[4] alone)
//   dilaro_gear           the gear: tracking when locked, GEAR_TIME the longest dwell, hold_narrow;
//                         tracking from the first edge of a warm loop
//
// The reference's loss: every flop here runs on clk_logic = ref / 2, so a reference that stops stops
// the logic with it, and no flop can see the loss while it lasts. ref_lost comes from the reference
// monitor of the analog top (dilaro_refmon: 1 while the reference has not toggled for about 100 ns,
// its own integrators running on the bias, not on any clock) and clears, asynchronously, a third
// reset synchroniser on clk_logic (u_rst_ref, its input rst_n AND NOT ref_lost); its output,
// rst_n_ref, resets the lock detect and the gear at once (locked and acq fall with no clock edge)
// and stays low until the second clk_logic edge after ref_lost falls again, so the sequencer and the
// registers, which it does not reset, see ref_gone = NOT rst_n_ref for at least two edges once the
// reference is back, however briefly it was gone: a loss in the warm standby (the HOLD timer stood
// still, HOLD_MAX was not enforced) makes the wake cold, a loss in the running loop sends it back
// through the preset and the acquisition with the kept band (dilaro_seq), and STATUS2[6] keeps it
// for the host (write 1 to clear).
// The run domain: the band search, the lock detect, the gear, pd_ok's synchroniser and fb_cnt's
// crossing (its clk_logic side) run on clk_run, clk_logic gated by en_core (dilaro_cgate: a flop on
// the falling edge and an AND), so they stand still in OFF, cold standby and the warm standby (HOLD),
// where each holds the state it took at the standby's own edge (the lock detect and the gear cleared
// there, the search idle), and run again from the edge after en_core rises. The sequencer and the
// registers' status part run on clk_main, which in HOLD passes only the edges where something moves
// (the wake, a write, enable 0, restart, the reference's loss, the timer's end: dilaro_seq's
// clk_main_en); the configuration registers on clk_cfg (a write's edge only); the HOLD timer's count
// on clk_tmr (one edge in 16); its 4-bit prescaler, the standby pin's synchroniser and the reset
// synchronisers on clk_logic itself. In HOLD STATUS2[0]
// (pd_ok synchronised) shows the level it had at the standby's entry.
// Every output to the analog blocks comes straight from a flop: band and preset, en_core, en_cp,
// en_bias, div_rst from dilaro_seq, acq from dilaro_gear, sel26 from CTRL's flop, wcode from dilaro_wcal's
// code register; so do locked (the rule's lock, dilaro_lock, through its pin flop below) and ref_oob
// (dilaro_seq). reg_rdata is the combinational read
// of the addressed register.
// wsign: the warm wake's sign flop of the analog top (clocked by the PFD's dn rising edge, sampling up:
// 1 = fb late at the last comparison), asynchronous, through dilaro_wcal's two-flop synchroniser on
// clk_run; wcode[6:0]: the fine delay line's code (more code = more delay = fb later), changed only
// while en_core = 0 (a trial's park) or at a warm loop's step edge, static while a trial runs.
// en_bias: 1 = the bias block's core and the pump's bias lines on; 0 only in OFF and cold standby
// (SLEEP), so it is 1 whenever en_core or en_cp is, and alone (en_core = en_cp = 0) in warm standby
// (HOLD), where it keeps the pump's bias lines up while the filter floats at its locked voltage.
module dilaro_ctrl (
    input  logic       clk_logic,
    input  logic       fb_cnt,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       pd_ok,
    input  logic       ref_lost,
    input  logic       wsign,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic       acq,
    output logic       preset,
    output logic       sel26,
    output logic       en_core,
    output logic       en_cp,
    output logic       en_bias,
    output logic       locked,
    output logic       ref_oob,
    output logic       div_rst,
    output logic [6:0] wcode
);

    // ---- resets, one synchroniser per clock domain ----
    logic rst_n_logic, rst_n_fb;
    dilaro_rst_sync u_rst_logic (.clk(clk_logic), .rst_n(rst_n), .rst_n_s(rst_n_logic));
    dilaro_rst_sync u_rst_fb    (.clk(fb_cnt),    .rst_n(rst_n), .rst_n_s(rst_n_fb));
    // the reference's loss: asserted with ref_lost (no clock needed), released on clk_logic's second
    // edge after it falls
    logic rst_n_ref, ref_gone;
    dilaro_rst_sync u_rst_ref   (.clk(clk_logic), .rst_n(rst_n & ~ref_lost), .rst_n_s(rst_n_ref));
    assign ref_gone = ~rst_n_ref;

    // ---- the run domain's clock ----
    logic clk_run;
    dilaro_cgate u_cg_run (.clk(clk_logic), .rst_n(rst_n_logic), .en(en_core), .gclk(clk_run));
    // ---- the main domain's clock: clk_logic but in HOLD's standing cycles (dilaro_seq) ----
    logic clk_main, clk_main_en;
    dilaro_cgate u_cg_main (.clk(clk_logic), .rst_n(rst_n_logic), .en(clk_main_en), .gclk(clk_main));
    // ---- the HOLD timer count's clock: its load and one edge in 16 of HOLD (dilaro_seq) ----
    logic clk_tmr, clk_tmr_en;
    dilaro_cgate u_cg_tmr (.clk(clk_logic), .rst_n(rst_n_logic), .en(clk_tmr_en), .gclk(clk_tmr));
    // ---- the configuration registers' clock: a write's sampling edge only ----
    logic clk_cfg;
    dilaro_cgate u_cg_cfg (.clk(clk_logic), .rst_n(rst_n_logic), .en(reg_we), .gclk(clk_cfg));

    // ---- fb_cnt edges per clk_logic cycle ----
    logic [3:0] d;
    dilaro_fbcount u_fbcount (
        .fb_cnt (fb_cnt), .rst_n_fb (rst_n_fb), .clk_logic (clk_run), .rst_n_logic (rst_n_logic),
        .d (d)
    );

    // ---- the lock detector's level ----
    logic pd_ok_s;
    dilaro_sync2 u_pd_ok_sync (.clk(clk_run), .rst_n(rst_n_logic), .d(pd_ok), .q(pd_ok_s));

    // ---- registers ----
    logic       enable, standby_reg, hold_narrow, band_force, restart;
    logic [3:0] band_set;
    logic [7:0] gear_time, lock_cfg, settle_k, min_dwell, hold_max, warm_settle;
    logic [3:0] retry_max;
    logic [7:0] wake_wait;
    logic       lol, coherent, band_final, osc_dead, osc_too_slow, osc_too_fast;
    logic       timeout, to_coh, wake_cold, warm, lock_fail;
    logic       cal_dis, cal_code_we, cal_ctrl_we, cal_valid, cal_busy, cal_range_end, cal_run_req;
    logic       cal_want_first, cal_want_wake, cal_start, cal_decide, wake_step, off_enter;
    logic       lock_rule, lock_rule_next;

    dilaro_regs u_regs (
        .clk_logic (clk_main), .clk_cfg (clk_cfg), .rst_n (rst_n_logic),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .enable (enable), .standby (standby_reg), .hold_narrow (hold_narrow), .sel26 (sel26),
        .band_force (band_force), .restart (restart), .band_set (band_set),
        .gear_time (gear_time), .lock_cfg (lock_cfg), .settle_k (settle_k), .min_dwell (min_dwell),
        .hold_max (hold_max), .warm_settle (warm_settle), .retry_max (retry_max), .wake_wait (wake_wait),
        .locked (locked), .search_done (band_final), .ref_oob (ref_oob), .lol (lol), .acq (acq),
        .osc_dead (osc_dead), .osc_too_slow (osc_too_slow), .osc_too_fast (osc_too_fast),
        .band (band), .pd_ok (pd_ok_s), .coherent (coherent), .timeout (timeout), .to_coh (to_coh),
        .wake_cold (wake_cold), .lock_fail (lock_fail), .ref_gone (ref_gone),
        .cal_dis (cal_dis), .cal_code_we (cal_code_we), .cal_ctrl_we (cal_ctrl_we),
        .cal_code (wcode), .cal_valid (cal_valid), .cal_run_req (cal_run_req), .cal_range_end (cal_range_end)
    );

    // ---- the warm wake's calibration ----
    dilaro_wcal u_wcal (
        .clk_main (clk_main), .clk_run (clk_run), .rst_n (rst_n_logic), .wsign (wsign),
        .cal_dis (cal_dis), .code_we (cal_code_we), .ctrl_we (cal_ctrl_we), .wdata (reg_wdata),
        .clear (off_enter), .cal_start (cal_start), .cal_decide (cal_decide), .wake_step (wake_step),
        .code (wcode), .cal_valid (cal_valid), .busy (cal_busy), .range_end (cal_range_end),
        .run_req (cal_run_req), .want_first (cal_want_first), .want_wake (cal_want_wake)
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
        .clk_logic (clk_run), .rst_n (rst_n_logic), .start (search_start), .run (search_run),
        .d (d), .code (search_code), .busy (search_busy), .done (search_done),
        .dead (search_dead), .too_slow (search_too_slow), .too_fast (search_too_fast)
    );

    // ---- sequencer ----
    // restart: CTRL[5] or a CTRL write that changes sel26 (dilaro_regs); to_restart: the acquisition
    // time-out of a loop that is not coherent (restarts up to RETRY times in a row, then FAIL)
    logic loop_next, loop_warm;
    dilaro_seq u_seq (
        .clk_logic (clk_logic), .clk_main (clk_main), .rst_n (rst_n_logic), .reg_we (reg_we),
        .clk_main_en (clk_main_en), .clk_tmr (clk_tmr), .clk_tmr_en (clk_tmr_en),
        .enable (enable), .band_force (band_force), .band_set (band_set), .restart (restart),
        .to_restart (timeout), .retry_max (retry_max), .hold_max (hold_max), .wake_wait (wake_wait),
        .ref_gone (ref_gone), .locked (lock_rule), .locked_pin (locked), .acq (acq),
        .sleep (sleep), .band_kept (band_kept), .keep (keep), .forget (forget),
        .search_start (search_start), .search_run (search_run), .search_done (search_done),
        .search_code (search_code), .search_dead (search_dead),
        .search_too_slow (search_too_slow), .search_too_fast (search_too_fast),
        .loop_next (loop_next), .loop_warm (loop_warm),
        .band (band), .preset (preset), .en_core (en_core), .en_cp (en_cp), .en_bias (en_bias),
        .div_rst (div_rst),
        .band_final (band_final), .ref_oob (ref_oob),
        .osc_dead (osc_dead), .osc_too_slow (osc_too_slow), .osc_too_fast (osc_too_fast),
        .wake_cold (wake_cold), .lock_fail (lock_fail),
        .cal_busy (cal_busy), .cal_want_first (cal_want_first), .cal_want_wake (cal_want_wake),
        .cal_start (cal_start), .cal_decide (cal_decide), .wake_step (wake_step), .off_enter (off_enter)
    );

    // ---- lock detect and gear ----
    // lock_rule: the lock and gear rule's locked (dilaro_lock), which the gear, the sequencer and the rule
    // itself read; the locked pin (a flop on the same clock and reset) shows it but while the warm wake's
    // calibration is due (cal_want_first: calibration enabled, no valid code): the first lock of a cold
    // start then leads the sequencer into the calibration with the pin low throughout, and the host sees
    // locked first when the calibrated warm wake has relocked.
    always_ff @(posedge clk_run or negedge rst_n_ref) begin
        if (!rst_n_ref) locked <= 1'b0;
        else            locked <= lock_rule_next && !cal_want_first;
    end
    dilaro_lock u_lock (
        .clk_logic (clk_run), .rst_n (rst_n_ref), .run_next (loop_next), .run_warm (loop_warm),
        .d (d), .pd_ok (pd_ok_s),
        .win_k (lock_cfg[3:0]), .settle_k (settle_k), .to_k (lock_cfg[7:4]), .min_dwell (min_dwell),
        .warm_settle (warm_settle), .warm (warm), .coherent (coherent),
        .locked (lock_rule), .locked_next (lock_rule_next), .lol (lol), .timeout (timeout), .to_coh (to_coh)
    );

    dilaro_gear u_gear (
        .clk_logic (clk_run), .rst_n (rst_n_ref), .run_next (loop_next), .run_warm (loop_warm),
        .warm (warm), .coherent (coherent),
        .locked (lock_rule), .lol (lol), .hold_narrow (hold_narrow), .gear_time (gear_time), .acq (acq)
    );

endmodule
