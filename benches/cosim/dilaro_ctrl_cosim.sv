// dilaro_ctrl_cosim: the Icarus top that ngspice's d_cosim runs for the transistor loop bench: the
// whole logic (rtl/dilaro_ctrl.sv) and a bench-side register driver.
//
// d_cosim maps its ports by position, and the logic sees one input vector and one output vector (the
// known-trap list asks for exactly one of each). The Icarus shim gives the first net of the d_cosim
// input list to the most significant bit of the input port, and the first output bit to the most
// significant bit of the output port; the order below is the order of the nets in
// benches/cosim/ctrl.inc.
//
//   din  = {clk_logic, fb_cnt, rst_n, pd_ok, ref_lost}
//   dout = {band[3:0], acq, preset, sel26, en_core, en_cp, en_bias, locked, ref_oob, div_rst}
// pd_ok is the lock detector's level (dilaro_lockdet in the analog top), ref_lost the reference
// monitor's (dilaro_refmon: 1 while the reference has stopped), div_rst the divider's reset
// (1 while en_core = 0, and one clk_logic cycle ending one cycle before the preset's release; on a
// warm wake it falls one cycle before the warm loop), en_bias the bias core's and the pump's bias
// lines' enable (1 but in OFF and cold standby; alone in warm standby).
// The logic's warm-wake ports are not among the co-simulated pins, since the analog top has neither
// the sign flip-flop nor the fine delay line yet: wsign (the sign flop's level, 1 = fb late) is tied
// to 0 here, and wcode (the line's code) goes to no pin. The co-simulated nets are then exactly those
// of the top's present interface, so the loop decks' netlists do not change with the calibration's
// logic (docs/notes/wake-calibration-logic.md).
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
//   +settle=N       SETTLE (the lock's K), 0..255; -1 (the default) leaves its reset value
//   +min_dwell=N    MIN_DWELL (the shortest acquisition dwell), 0..255; -1 (the default) leaves its
//                   reset value
//   +hold_max=N     HOLD_MAX (warm standby's longest stay, 256 cycles a unit; 0: every standby
//                   cold), 0..255; -1 (the default) leaves its reset value (16)
//   +warm_settle=N  WARM_SETTLE (the warm loop's lock count), 0..255; -1 (the default) leaves its
//                   reset value (8)
//   +standby_on_ns=T, +standby_off_ns=U   the standby pin (bench code standing for the host's pin):
//                   1 from T to U ns, 0 otherwise; -1 (the default for both) keeps it at 0 throughout
//   +standby_after_gear=0|1   1: T and U count from the logic's first gear change (acq's first fall
//                   while locked) instead of from time 0; default 0
//   +standby_after_locked=0|1 1: T and U count from the first rise of locked instead (with
//                   hold_narrow, where acq never falls, the first lock is what a warm standby needs);
//                   default 0; at most one of the two is 1
// A missing +band, or a value out of range, stops the run with $fatal (no default band is guessed).
// Writes, one a clk_logic cycle, driven just after a rising edge so that the next edge samples them:
// CTRL (enable | band_force | sel26 | hold_narrow) at the 3rd rising edge after rst_n rises (the
// logic's reset synchroniser lets go at the 2nd), then BAND_SET, GEAR_TIME, LOCK_CFG, SETTLE, MIN_DWELL,
// HOLD_MAX, WARM_SETTLE (each but CTRL and BAND_SET only when given). CAL_CTRL is not written: its
// reset value (cal_dis = 1) keeps the calibration off, as it must while wsign is tied. CTRL
// goes first to save cycles of transistor time: BAND_SET is read only at the end of the bias wait (8
// cycles after enable), GEAR_TIME, LOCK_CFG and SETTLE only once the preset lets go (12 cycles after
// it).
// reg_rdata is not read.
//
// The standby pin: 0 unless +standby_on_ns is given (then the loop bench's run is the one it was with
// the pin tied to 0). It is set on clk_logic's falling edges from the time then (never on a rising
// edge, where it would race the synchroniser's flop), so it changes at the first falling clk_logic
// edge at or after T (or U), at most 12.8 ns late, and the logic's synchroniser
// (rtl/dilaro_standby.sv) samples it at the next rising edge, 6.4 ns later; each change is printed
// with its time ("dilaro_ctrl_cosim: standby pin 1 at ... ps"), which the loop bench's standby deck
// reads from the ngspice log.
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
    input  logic [4:0]  din,
    output logic [12:0] dout
);

    logic clk_logic, fb_cnt, rst_n, pd_ok, ref_lost, wsign;
    assign clk_logic = (din[4] === 1'b1);
    assign fb_cnt    = (din[3] === 1'b1);
    assign rst_n     = din[2];
    assign pd_ok     = (din[1] === 1'b1);     // a level: x (between the thresholds) reads 0
    assign ref_lost  = (din[0] === 1'b1);     // a level: x reads 0 (no loss claimed)
    assign wsign     = 1'b0;                  // no sign flop in the analog top yet: tied (fb early)

    // ---------------- register driver (bench code: stands for the host) ----------------
    integer     arg_band, arg_sel26, arg_hold, arg_gear, arg_lock, arg_settle, arg_mindw;
    integer     arg_sb_on, arg_sb_off, arg_sb_gear, arg_sb_locked, arg_hold_max, arg_warm_settle;
    logic [7:0] ctrl_word;
    string      gear_txt, lock_txt, settle_txt, mindw_txt, holdmax_txt, warmk_txt;

    initial begin
        if (!$value$plusargs("band=%d", arg_band))
            $fatal(1, "dilaro_ctrl_cosim: no +band=N given (the deck's dilaro_ctrl_band parameter)");
        if (arg_band < 0 || arg_band > 15)
            $fatal(1, "dilaro_ctrl_cosim: +band=%0d is not a band code 0..15", arg_band);
        if (!$value$plusargs("sel26=%d", arg_sel26))       arg_sel26 = 0;
        if (!$value$plusargs("hold_narrow=%d", arg_hold))  arg_hold  = 0;
        if (!$value$plusargs("gear_time=%d", arg_gear))    arg_gear  = -1;
        if (!$value$plusargs("lock_cfg=%d", arg_lock))     arg_lock  = -1;
        if (!$value$plusargs("settle=%d", arg_settle))     arg_settle = -1;
        if (!$value$plusargs("min_dwell=%d", arg_mindw))   arg_mindw  = -1;
        if (!$value$plusargs("standby_on_ns=%d", arg_sb_on))       arg_sb_on   = -1;
        if (!$value$plusargs("standby_off_ns=%d", arg_sb_off))     arg_sb_off  = -1;
        if (!$value$plusargs("standby_after_gear=%d", arg_sb_gear)) arg_sb_gear = 0;
        if (!$value$plusargs("standby_after_locked=%d", arg_sb_locked)) arg_sb_locked = 0;
        if (!$value$plusargs("hold_max=%d", arg_hold_max))         arg_hold_max = -1;
        if (!$value$plusargs("warm_settle=%d", arg_warm_settle))   arg_warm_settle = -1;
        if (arg_sb_locked < 0 || arg_sb_locked > 1 || (arg_sb_locked && arg_sb_gear))
            $fatal(1, "dilaro_ctrl_cosim: +standby_after_locked takes 0 or 1, and not with +standby_after_gear=1");
        if (arg_hold_max < -1 || arg_hold_max > 255 || arg_warm_settle < -1 || arg_warm_settle > 255)
            $fatal(1, "dilaro_ctrl_cosim: +hold_max and +warm_settle take -1 (reset value) or 0..255");
        if (arg_sb_on < -1 || arg_sb_gear < 0 || arg_sb_gear > 1
            || (arg_sb_on >= 0 && arg_sb_off <= arg_sb_on) || (arg_sb_on < 0 && arg_sb_off != -1))
            $fatal(1, "dilaro_ctrl_cosim: +standby_on_ns=T +standby_off_ns=U need 0 <= T < U (or both -1), +standby_after_gear 0 or 1");
        if (arg_sel26 < 0 || arg_sel26 > 1 || arg_hold < 0 || arg_hold > 1)
            $fatal(1, "dilaro_ctrl_cosim: +sel26 and +hold_narrow take 0 or 1");
        if (arg_gear < -1 || arg_gear > 255 || arg_lock < -1 || arg_lock > 255 || arg_settle < -1 || arg_settle > 255
            || arg_mindw < -1 || arg_mindw > 255)
            $fatal(1, "dilaro_ctrl_cosim: +gear_time, +lock_cfg, +settle and +min_dwell take -1 (reset value) or 0..255");
        ctrl_word = 8'h01 | 8'h10 | (arg_sel26 ? 8'h08 : 8'h00) | (arg_hold ? 8'h04 : 8'h00);
        gear_txt = "reset value";
        lock_txt = "reset value";
        if (arg_gear >= 0) gear_txt = $sformatf("%0d", arg_gear);
        if (arg_lock >= 0) lock_txt = $sformatf("0x%02h", arg_lock);
        settle_txt = "reset value";
        if (arg_settle >= 0) settle_txt = $sformatf("%0d", arg_settle);
        mindw_txt = "reset value";
        if (arg_mindw >= 0) mindw_txt = $sformatf("%0d", arg_mindw);
        holdmax_txt = "reset value";
        if (arg_hold_max >= 0) holdmax_txt = $sformatf("%0d", arg_hold_max);
        warmk_txt = "reset value";
        if (arg_warm_settle >= 0) warmk_txt = $sformatf("%0d", arg_warm_settle);
        $display("dilaro_ctrl_cosim: band_force, BAND_SET = %0d, sel26 = %0d, hold_narrow = %0d, GEAR_TIME %s, LOCK_CFG %s, SETTLE %s, MIN_DWELL %s, HOLD_MAX %s, WARM_SETTLE %s",
                 arg_band, arg_sel26, arg_hold, gear_txt, lock_txt, settle_txt, mindw_txt, holdmax_txt, warmk_txt);
        if (arg_sb_on >= 0)
            $display("dilaro_ctrl_cosim: standby pin 1 from %0d to %0d ns%s", arg_sb_on, arg_sb_off,
                     arg_sb_gear ? " after the first gear change"
                                 : (arg_sb_locked ? " after the first rise of locked" : ""));
    end

    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic [3:0] step;               // rising edges since rst_n rose, saturating

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            step      <= 4'd0;
            reg_we    <= 1'b0;
            reg_addr  <= 4'd0;
            reg_wdata <= 8'd0;
        end else begin
            if (step != 4'hf) step <= step + 4'd1;
            reg_we <= 1'b0;
            // driven after edge `step + 1`, sampled by the logic at edge `step + 2`
            case (step)
                4'd1: begin reg_we <= 1'b1; reg_addr <= 4'd0; reg_wdata <= ctrl_word; end
                4'd2: begin reg_we <= 1'b1; reg_addr <= 4'd1; reg_wdata <= 8'(arg_band); end
                4'd3: if (arg_gear >= 0) begin reg_we <= 1'b1; reg_addr <= 4'd2; reg_wdata <= 8'(arg_gear); end
                4'd4: if (arg_lock >= 0) begin reg_we <= 1'b1; reg_addr <= 4'd3; reg_wdata <= 8'(arg_lock); end
                4'd5: if (arg_settle >= 0) begin reg_we <= 1'b1; reg_addr <= 4'd6; reg_wdata <= 8'(arg_settle); end
                4'd6: if (arg_mindw >= 0) begin reg_we <= 1'b1; reg_addr <= 4'd8; reg_wdata <= 8'(arg_mindw); end
                4'd7: if (arg_hold_max >= 0) begin reg_we <= 1'b1; reg_addr <= 4'd9; reg_wdata <= 8'(arg_hold_max); end
                4'd8: if (arg_warm_settle >= 0) begin reg_we <= 1'b1; reg_addr <= 4'd10; reg_wdata <= 8'(arg_warm_settle); end
                default: ;
            endcase
        end
    end

    // ---------------- the logic ----------------
    logic [3:0] band;
    logic       acq, preset, sel26, en_core, en_cp, en_bias, locked, ref_oob, div_rst;
    logic [6:0] wcode;

    // ---------------- the standby pin (bench code: stands for the host's pin) ----------------
    logic standby_pin = 1'b0;
    logic gear_seen   = 1'b0;
    time  t_gear      = 0;
    logic lock_seen   = 1'b0;
    time  t_lock      = 0;
    time  sb_base;

    // the first gear change: acq falls while locked (acq also falls on entering standby, but locked
    // is 0 there)
    always @(negedge acq)
        if (!gear_seen && locked === 1'b1) begin
            gear_seen = 1'b1;
            t_gear    = $time;
            if (arg_sb_on >= 0) $display("dilaro_ctrl_cosim: first gear change at %0t ps", $time);
        end

    // the first rise of locked
    always @(posedge locked)
        if (!lock_seen) begin
            lock_seen = 1'b1;
            t_lock    = $time;
            if (arg_sb_on >= 0) $display("dilaro_ctrl_cosim: first lock at %0t ps", $time);
        end

    always @(negedge clk_logic) begin
        if (arg_sb_on >= 0 && (!arg_sb_gear || gear_seen) && (!arg_sb_locked || lock_seen)) begin
            sb_base = arg_sb_gear ? t_gear : (arg_sb_locked ? t_lock : 0);
            if (standby_pin !== (($time >= sb_base + arg_sb_on * 64'd1000)
                                 && ($time < sb_base + arg_sb_off * 64'd1000))) begin
                standby_pin = !standby_pin;
                $display("dilaro_ctrl_cosim: standby pin %0d at %0t ps", standby_pin, $time);
            end
        end
    end

    dilaro_ctrl u_ctrl (
        .clk_logic (clk_logic), .fb_cnt (fb_cnt), .rst_n (rst_n), .standby (standby_pin), .pd_ok (pd_ok),
        .ref_lost (ref_lost), .wsign (wsign),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .band (band), .acq (acq), .preset (preset), .sel26 (sel26), .en_core (en_core),
        .en_cp (en_cp), .en_bias (en_bias), .locked (locked), .ref_oob (ref_oob), .div_rst (div_rst),
        .wcode (wcode)
    );

    // wcode: to no pin (no delay line in the analog top yet)
    assign dout = {band, acq, preset, sel26, en_core, en_cp, en_bias, locked, ref_oob, div_rst};

endmodule
