# Warm standby: the logic's clock ran at full rate, and its power was not counted

**Seen.** The issue on the wake in phase found that loop.standby_power_mw counted the transistor top
only (the logic is a co-simulation in the loop deck and draws nothing there), while every flop of
dilaro_ctrl stayed clocked at 78 MHz in HOLD. Measured here (dilaro.logicpower: benches/logic/tb_hold.sv
on the gate netlist, 256 cycles of HOLD dumped to a VCD, OpenSTA report_power with the kit's
ff 1.95 V -40 C view, by-hand runs of 2026-12-22): 1.08 mW at fast on the synthesised netlist of
commit 560acdd (283 flops, no clock gate), against the row's 1 mW with the transistors' 0.8 mW beside it.

**Cause.** One clock for every flop; in HOLD almost none of them change, but each flop's clock pin
draws about 4-5 uW at 78 MHz at fast (sky130_fd_sc_hd's dfrtp), and on the routed netlist the clock
tree adds its own buffers.

**Fix, in steps (each measured the same way, synthesised netlist at fast):**
1. the run domain (band search, lock detect, gear, pd_ok's synchroniser, fb_cnt's crossing) on a
   clock gated by en_core, and the configuration registers on one gated by reg_we (a write's edge
   only): 0.30 mW. On the routed netlist (the flow bench, by-hand run flow2): 0.86 mW, of which the
   clock tree's buffers 0.56 mW: the tree of the still free-running sequencer and registers (two
   levels of clk_logic, eight leaves of its register net) toggled at full rate.
2. the sequencer and the registers' status part on a third gate that HOLD's standing cycles stop
   (it passes the wake, a write, enable 0, restart, the reference's loss and the timer's end; the
   state machine behaves edge for edge as before, tb_rtl and the logic bench unchanged but for the
   hosts' write timing below): 0.147 mW;
3. the HOLD timer's 16-bit count replaced by a 4-bit prescaler on the free clock and a 12-bit count
   of its wraps on a fourth gate (one edge in 16), still exact to the edge (HOLD_MAX x 256): 0.111 mW
   (tt 0.096, slow 0.085; the prescaler, the standby pin's synchroniser, the reset synchronisers and
   the gates' own flops are what still runs at full rate).
The gates are a falling-edge flop and an AND (rtl/dilaro_cgate.sv), not the kit's latch-based gate,
which the logic's synthesis check refuses. reg_we must be steady at the falling edge: the constraint
already gives the host 20 % of the period after the rising edge; the unit bench's and the logic
bench's hosts, which drove the pins at the falling edge, now launch them 1 ns after the rising edge
with the same sampling edge. The loop bench adds the synthesised netlist's HOLD power at its corner
to the deck's (standby_power_logic_mw, an estimate before placement); the flow bench prints the routed
netlist's (hold_power_fast_mw, with its OpenRCX wires and clock tree) beside it.
