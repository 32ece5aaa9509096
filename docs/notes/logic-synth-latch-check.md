# rtl-synth: the latch check selected every cell

**Seen.** The first `make rtl-synth` (rtl/rtl.mk) stopped with "Assertion failed: selection is not
empty" and listed cell after cell of dilaro_ctrl (flops and gates), although the RTL has no latch; the yosys log showed the
command as `select -assert-none t: t: t: t:* t:* t:sky130_fd_sc_hd__dlx* ...`.

**Cause.** The recipe passes the yosys script in double quotes. Make turns `$$dlatch` into
`$dlatch`, and the shell then expands `$dlatch` (an unset variable) to nothing, so `t:$dlatch` became
`t:` and `t:$_DLATCH_*` became `t:*`, which selects every cell.

**Fix.** The cell-type patterns are written `t:\$$dlatch` in rtl.mk (make gives `\$dlatch`, the
shell gives `$dlatch` to yosys). Checked both ways: the RTL passes (1147 cells, no latch), and a
scratch copy of the RTL with an `always_latch` added to dilaro_regs fails the same target, the log naming
the latch cell ($auto$ff.cc:337:slice$4022). The check runs twice: on yosys's own latch cells before mapping, and on
the kit's latch and latch-based clock-gate cells (dlx*, dlr*, dlclkp*, sdlclkp*) after it; a third
`select -assert-none t:\$$*` fails on any cell left unmapped.
