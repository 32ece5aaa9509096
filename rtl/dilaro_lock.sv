// dilaro_lock: lock detect on phase and frequency, and loss of lock.
//
// Inputs, per clk_logic cycle:
//   d     (from dilaro_fbcount) the number of fb_cnt rising edges counted in fb_cnt's own domain in a
//         cycle. clk_logic is the reference divided by two, clocked on the reference's falling edge,
//         so its rising edges fall half a reference period (3.2 ns) away from the PFD's reference
//         edges; a coherent loop's fb_cnt edges fall on reference edges, 3.2 ns from the nearest
//         sampling instant. d = 1 in every cycle says that fb stayed within half a reference period
//         of phase against the sampling instants (no slip): the frequency coherence.
//   pd_ok (the lock detector dilaro_lockdet through the two-flop synchroniser in dilaro_ctrl) 1 when
//         the PFD's last two reference cycles had fb - ref inside the detector's window
//         (schematic block runs: +-43.9 ps at tt, +-63.9 at slow, +-31.4 at fast): the phase.
//
// The rule (the logic's lock and gear rule, shared with the model's twin dilaro.model.GearLogic and
// the logic bench):
//   - coherence: windows of 2^k clk_logic cycles, k = lock_cfg[3:0]; a window is good when every d
//     in it equals 1; the first window after entering acquisition is not judged (the preset's
//     release or the gear's return to acquisition has just moved the loop); coherent rises at the
//     end of the second consecutive good window;
//   - phase: settle counts the cycles in a row with pd_ok = 1 and d = 1 (saturating at 255; any other
//     cycle clears it); locked rises at the edge after one where coherent = 1 and settle >= K
//     (K = settle_k, the SETTLE register; 0 acts as 1): the phase has stayed inside the detector's
//     window for K cycles in a row with the frequency coherent. The window (tens of ps) is far
//     wider than the residue the gear change may leave (a few ps: the tracking gear settles a larger
//     one slowly), so K is the acquisition gear's settling from the window's edge to that residue,
//     chosen with the model (the register's reset value, dilaro_regs);
//   - the shortest dwell: locked (and with it the gear change) waits besides until dw_cnt, the cycles
//     since entering acquisition, has reached min_dwell (MIN_DWELL; 0: no wait): the lock detector's
//     window is widest at the slow corner (two inverter delays: +-63.9 ps there against +-31.4 at
//     fast), so there the phase enters it, and K runs out, while the acquisition gear's own tail
//     (R/4 C1, about 213 ns at slow) still runs, and the tracking gear's four times slower zero then
//     drains what is left over microseconds (docs/notes/logic-gear-at-window-entry.md); the dwell
//     covers that tail at every corner, K the phase's settling wherever the window is narrow;
//   - loss of lock: while coherent, a window that is not good clears coherent, locked and settle and
//     pulses lol for one cycle (the parent sets the sticky flag and the gear returns to
//     acquisition); the window after it is again the first after entering acquisition and is not
//     judged.
//   - the phase leaving the window while locked: locked falls at the PD_LOSS-th edge in a row (32)
//     at which pd_ok = 1 is missing while locked (without lol: the frequency is still coherent, the
//     gear stays in tracking, settle counts again and locked rises again after K, or WK in a warm
//     loop, cycles in a row of pd_ok). A reference phase step in the tracking gear that leaves the
//     window for less than 32 cycles (410 ns) drops nothing; STATUS2 shows pd_ok as it stands.
//   - the shortest dwell's count dw_cnt: the cycles since entering acquisition (edge 0, or a loss of
//     lock), saturating at 255.
//   - acquisition time-out: to_cnt counts the cycles in the closed loop with locked = 0 (cleared
//     by locked and outside the loop only: a loss of lock does not clear it, so a loop that keeps
//     slipping, coherent between its slips, still reaches it); when it reaches 2^(t + 5) - 1,
//     t = to_k (LOCK_CFG[7:4]; 0: no time-out), the time-out fires (to_cnt starts again from 0) and
//     is one of two kinds:
//       * the loop coherent (coherent = 1, no loss of lock at this edge, and none since the time-out
//         interval's midpoint, to_cnt = 2^(t + 4) - 1: the flag slip): to_coh pulses for one cycle
//         (the parent sets the sticky STATUS2[4]) and nothing restarts: the loop is locked in all but
//         the detector's window (a static phase error outside it); it keeps running and may still
//         lock, and the next time-out judges it again;
//       * otherwise (never coherent, or slipping: at t = 5 a loop 0.2 % or more off slips within
//         any 512 cycles): timeout pulses for one cycle (the parent sets the sticky STATUS2[2] and
//         the sequencer restarts the loop as CTRL's restart does, up to RETRY times, then parks in
//         its state FAIL): a loop that never locks (a reference the search let through that the
//         band can't reach, a forced band out of reach, a fault) does not drive the pump forever.
//     With the release at edge 0 and no lock, the time-out fires at edge 2^(t + 5) (1024 at the
//     reset value t = 5: 13.1 us, three times the slowest lock the model gives, the fallback's
//     4.1 us at slow), a restart leaving the loop at the next edge; a coherent one again at each
//     further 2^(t + 5) edges without lock.
//   - the warm loop (the loop that a warm wake starts, dilaro_seq WAKE -> LOOP: the filter kept its
//     locked voltage through standby, the oscillator is back at that voltage's frequency and the
//     divider was released in phase on a reference edge): warm = 1 from the loop's first edge (edge
//     0), and then
//       * the frequency coherence is taken as held from before standby: coherent = 1 from edge 0
//         (it is not a precondition of the lock), and the running windows re-verify it as in any
//         loop: the first window (edges 1 to 2^k) is not judged (its first d are 0: the cycles in
//         which the divider was still held, three edges late through the crossing), and any later
//         window that is not good is a loss of lock;
//       * phase: in a warm loop settle counts only inside judged windows (from edge 2^k + 1: the
//         unjudged first window's pd_ok may still judge the cycles in which the divider was held,
//         and the detector's own state from before standby), and locked rises at the edge after
//         one where settle >= WK (WK = warm_settle, the WARM_SETTLE register; 0 acts as 1) and the
//         first judged window has ended good (good_once: every d of edges 2^k + 1 to 2^(k + 1) was
//         1, the frequency re-verified rather than taken as held): with pd_ok and d = 1 from the
//         start, locked rises at edge max(2^k + WK, 2^(k + 1)) + 1 (edge 17 at the reset values);
//       * a young warm lock: for its first PD_LOSS edges (age < 31) locked falls at the first edge
//         without pd_ok (no lol, the gear kept, warm kept; settle counts again and locked rises
//         again by the same rule): a lock declared on a phase that then leaves the detector's
//         window was not a relock, and is withdrawn at once rather than 32 edges later;
//       * MIN_DWELL does not apply (there is no acquisition whose tail it would wait out);
//       * a loss of lock clears warm: from there the loop is a cold one (acquisition, K, MIN_DWELL,
//         coherence from two good windows), whatever lol does in a cold loop.
//     Why: the lock a warm loop declares claims a relock, and the wake's residual phase (the first
//     fb edge against the reference) may lie outside the detector's window or leave it again while
//     the tracking gear pulls it in: the first rule (locked at edge WK + 4, pd_ok counted from the
//     divider's release, 32 edges of grace) declared such a wake locked before its first judged
//     window had ended. What the lock claims is the phase inside the detector's window (tens of
//     ps: +-31 to +-64 ps over the corners) for WK cycles in a row within judged windows, and the
//     frequency coherent over one judged window; the relock figure itself (within 10 ps) is the
//     phase's, measured from the phase errors, not from locked. Waiting for two judged windows (edge
//     3 x 2^k = 24, 307 ns) as a cold loop does would add a window the warm loop does not need: the
//     coherence is re-verified by the first, and the running windows still catch a slip.
// With every d = 1 required, the count of a window is exactly 2^k: no sum of d is kept (the count
// test and its tolerance field are gone, and with them the adder that was the logic's critical path
// into lol).
//
// Timing: run_next is the sequencer's next-state "in the closed loop" (preset released). The cycle
// at whose edge run_next first reaches the flops is edge 0; windows are counted from the d of edge 1,
// window n ends at edge (n + 1) x 2^k, so coherent rises at edge 3 x 2^k after the preset's release
// (24 with k = 3) when the loop is coherent from the start; locked at the edge after
// max(that edge, the K-th cycle in a row of pd_ok, edge min_dwell). run_next = 0 clears the detector
// at once (locked falls with the leaving edge, without lol).
// locked_next: the value locked takes at the next edge (a view of the flop's own next-state logic, no
// flop of its own), for the logic's locked pin (dilaro_ctrl), which shows the rule's lock but while the
// warm wake's calibration is due (the pin masked; the rule and this module's own state unchanged).
module dilaro_lock (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       run_next,   // the closed loop runs from this edge on
    input  logic       run_warm,   // with run_next's first edge: a warm loop (dilaro_seq loop_warm)
    input  logic [3:0] d,
    input  logic       pd_ok,      // synchronised
    input  logic [3:0] win_k,      // k: windows of 2^k clk_logic cycles
    input  logic [7:0] settle_k,   // K: cycles in a row of pd_ok for lock (0 acts as 1)
    input  logic [3:0] to_k,       // t: acquisition time-out 2^(t + 5) cycles; 0: none
    input  logic [7:0] min_dwell,  // the shortest acquisition dwell before lock, cycles (MIN_DWELL)
    input  logic [7:0] warm_settle,// WK: cycles in a row of pd_ok for lock in a warm loop (0 acts as 1)
    output logic       warm,       // the loop is a warm one (until a loss of lock)
    output logic       coherent,
    output logic       locked,
    output logic       locked_next,// locked's value at the next edge
    output logic       lol,        // one clk_logic cycle: a window missed while coherent
    output logic       timeout,    // one clk_logic cycle: no lock within the time-out, not coherent: restart
    output logic       to_coh      // one clk_logic cycle: no lock within the time-out, coherent: status only
);

    localparam int PD_LOSS = 32;    // edges in a row without pd_ok that clear locked

    logic [15:0] win_last;          // 2^k - 1
    assign win_last = (16'd1 << win_k) - 16'd1;

    logic        running;           // run_next seen at the previous edge: d now belongs to the loop
    logic [15:0] win_cyc;           // cycle within the window
    logic        all_one;           // every d so far in the window was 1
    logic        primed;            // the unjudged first window has passed
    logic        good_once;         // the previous judged window was good
    logic [7:0]  settle;            // cycles in a row with pd_ok = 1 and d = 1

    logic [19:0] to_cnt;            // cycles in the loop without lock
    logic [20:0] to_last;           // 2^(t + 5) - 1
    logic [20:0] to_half;           // 2^(t + 4) - 1: the time-out interval's midpoint
    logic [7:0]  dw_cnt;            // cycles since entering acquisition (MIN_DWELL's count)
    logic        slip;              // a loss of lock since the time-out interval's midpoint
    logic [4:0]  miss;              // edges in a row without pd_ok while locked
    logic [4:0]  age;               // edges since locked rose (saturating at PD_LOSS - 1)
    logic        lock_now, to_hit, coh_now, unlock;

    logic        ones, win_end, lose, in_window;
    logic [7:0]  kk, kk_cold, kk_warm;
    assign ones      = all_one && (d == 4'd1);
    assign win_end   = (win_cyc >= win_last);
    assign lose      = running && win_end && primed && !ones && coherent;
    assign in_window = pd_ok && (d == 4'd1) && (primed || !warm);
    assign kk_cold   = (settle_k == 8'd0) ? 8'd1 : settle_k;
    assign kk_warm   = (warm_settle == 8'd0) ? 8'd1 : warm_settle;
    assign kk        = warm ? kk_warm : kk_cold;
    assign lock_now  = coherent && (settle >= kk) && (warm ? good_once : (dw_cnt >= min_dwell));
    assign to_last   = (21'd1 << ({1'b0, to_k} + 5'd5)) - 21'd1;
    assign to_half   = to_last >> 1;
    assign to_hit    = running && (to_k != 4'd0) && !locked && !lock_now
                       && ({1'b0, to_cnt} >= to_last);
    assign coh_now   = coherent && !slip && !lose;
    assign unlock    = running && locked && !pd_ok
                       && ((miss == 5'(PD_LOSS - 1)) || (warm && (age != 5'(PD_LOSS - 1))));
    assign locked_next = !run_next ? 1'b0
                       : !running  ? locked
                       : (lose || unlock) ? 1'b0
                       : lock_now  ? 1'b1 : locked;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            warm      <= 1'b0;
            win_cyc   <= 16'd0;
            all_one   <= 1'b1;
            primed    <= 1'b0;
            good_once <= 1'b0;
            coherent  <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            settle    <= 8'd0;
            to_cnt    <= 20'd0;
            dw_cnt    <= 8'd0;
            slip      <= 1'b0;
            miss      <= 5'd0;
            age       <= 5'd0;
            timeout   <= 1'b0;
            to_coh    <= 1'b0;
        end else if (!run_next) begin
            running   <= 1'b0;
            warm      <= 1'b0;
            win_cyc   <= 16'd0;
            all_one   <= 1'b1;
            primed    <= 1'b0;
            good_once <= 1'b0;
            coherent  <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            settle    <= 8'd0;
            to_cnt    <= 20'd0;
            dw_cnt    <= 8'd0;
            slip      <= 1'b0;
            miss      <= 5'd0;
            age       <= 5'd0;
            timeout   <= 1'b0;
            to_coh    <= 1'b0;
        end else begin
            running <= 1'b1;
            lol     <= lose;
            if (!running) begin
                warm     <= run_warm;                // edge 0: a warm loop takes coherence as held
                coherent <= run_warm;
            end
            timeout <= to_hit && !coh_now;
            to_coh  <= to_hit && coh_now;
            if (!running || locked || lock_now || to_hit) to_cnt <= 20'd0;
            else if (to_cnt != 20'hfffff)                 to_cnt <= to_cnt + 20'd1;
            if (!running || lose)     dw_cnt <= 8'd0;
            else if (dw_cnt != 8'hff) dw_cnt <= dw_cnt + 8'd1;
            if (!running)                          slip <= 1'b0;
            else if (lose)                         slip <= 1'b1;
            else if ({1'b0, to_cnt} == to_half)    slip <= 1'b0;
            if (!running || !locked || pd_ok || unlock) miss <= 5'd0;
            else                                        miss <= miss + 5'd1;
            if (!running || !locked || unlock)          age <= 5'd0;
            else if (age != 5'(PD_LOSS - 1))            age <= age + 5'd1;
            if (running) begin
                if (win_end) begin
                    win_cyc <= 16'd0;
                    all_one <= 1'b1;
                    if (!primed) begin
                        primed <= 1'b1;              // first window after entering: not judged
                    end else if (ones) begin
                        good_once <= 1'b1;
                        if (good_once) coherent <= 1'b1;
                    end else begin
                        good_once <= 1'b0;
                    end
                end else begin
                    win_cyc <= win_cyc + 16'd1;
                    all_one <= ones;
                end
                if (in_window) begin
                    if (settle != 8'hff) settle <= settle + 8'd1;
                end else begin
                    settle <= 8'd0;
                end
                if (unlock)        locked <= 1'b0;   // PD_LOSS edges in a row without pd_ok (a young
                else if (lock_now) locked <= 1'b1;   // warm lock: one edge)
                if (lose) begin
                    warm      <= 1'b0;               // a loss of lock: a cold loop from here
                    coherent  <= 1'b0;
                    locked    <= 1'b0;
                    primed    <= 1'b0;               // back in acquisition: next window not judged
                    good_once <= 1'b0;
                    settle    <= 8'd0;
                end
            end
        end
    end

endmodule
