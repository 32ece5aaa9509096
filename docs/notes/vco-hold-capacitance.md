# With the start hold in the top, the fast corner's lock deck failed its lock rule

## Seen

The loop bench at fast ran on the tree with the oscillator's start hold and the fine delay line in the
top, the fixed MIM still 13.5 um (by-hand run build/runs/L20-fast, 2026-12-22, 2950 s).

- **The lock deck failed its lock rule.** Its error drifted -1.59 ps over the last 38 cycles before the
  step, against the 1 ps bound; lock_corners would fail. CI's run of 0516949 drifted -0.267 ps there.
- **Other differences:**
  - the band search picked band 8 (3.916 GHz at the preset) where it had picked 10;
  - the cold release's first error was +329.9 ps where it had been -202.6 ps (the line's 330 ps of base
    delay before the divider's release);
  - the gears' gap was 6.20 ps against 8.68.
- **The error's path** (fb - ref at the reference edges), this run against 0516949's:

  | time | this run | 0516949's |
  |---|---|---|
  | 0.5 us | -26.2 ps | -10.3 ps |
  | 0.8 us | -9.9 | -10.3 |
  | 1.2 us | -6.3 | -3.8 |
  | 1.4 us | -2.8 | -1.5 |
  | 1.6 us | -3.1 | -3.1 |
  | 1.8 us | -4.3 | -4.1 |
  | 1.9 us | -5.5 | -4.2 |

  The tracking gear's tail after the gear change at 1.06 us was still falling at 1.9 us.

## Cause

- **The capacitance.** The clamp (24 x 5 um NMOS across the tank) and the preset's off devices add about
  42 fF of differential capacitance. The model bench's tables by hand (build/runs/m20c-slow) put the top
  band's top at slow at 4.191 GHz, against 4.287 before, so every band sits about 2.3 % lower and the
  search picks another band at every corner.
- **The band.** It sets the oscillator's gain and the lock voltage the tracking gear's tail settles to.
- **The cold start's phase.** It is now set 330-550 ps later by the line's base delay.
- **What the runs below tell apart.** Both changed the acquisition (0.5 us: -26 against -10 ps), and
  which of the two made the tail slower is told by the runs below.

## A fix tried, and two runs that test it

The fixed MIM is cut from 13.5 x 13.5 to 12.7 x 12.7 um (about 42 fF less). The tables then give
3.527-4.294 GHz at slow (3.523-4.287 before the hold; build/runs/m20e-slow), and the bands sit where
they did. Two loop runs at fast with it (2026-12-22):

- **A** (build/runs/L20A-fast, 2950 s): the top as built, the retimer on the line's refw, code 0.
  - Band 10 again, the cold release's first error +302.6 ps, the gears' gap 7.85 ps.
  - Not locked: a drift of **-1.51 ps** over the lock window.
- **B** (a copy of the tree, build/runs/L20B-fast there, 2581 s): the retimer on the reference itself,
  the line not in the top.
  - Band 10, first error -66.1 ps, gap 7.46 ps (the tank's phase at the cold release is now the hold's,
    not the park's, so the first error moved within a tank period).
  - Not locked: a drift of **-1.66 ps**.

The error's path (ps), the three runs against 0516949's:

| time | A | B | 13.5 um, refw (the first run) | 0516949 |
|---|---|---|---|---|
| 0.5 us | -25.5 | -14.3 | -26.2 | -10.3 |
| 1.2 us | -3.1 | -4.7 | -6.3 | -3.8 |
| 1.4 us | -1.7 | -1.5 | -2.8 | -1.5 |
| 1.6 us | -2.5 | -3.0 | -3.1 | -3.1 |
| 1.8 us | -3.4 | -4.5 | -4.3 | -4.1 |
| 1.9 us | -4.0 | -5.4 | -5.5 | -4.2 |

What the runs rule out and what is left:
- **Ruled out.** Neither the band (A and B are back on band 10) nor the line's base delay (B has none)
  alone.
- **Shared by all three failing runs:** the hold on the tank (its off devices; the tank's start 9-15 ns
  after en_core and with it the tank's phase at the cold release) and the retimer's two more
  flip-flops.
- **The rule's margin.** The fast corner's lock rule at 2.0 us is decided by about a picosecond of the
  tracking gear's tail, 0.94 us after the gear change. 0516949's -0.27 ps came from a tail that had
  flattened by 1.8 us; the three failing runs' tails were still moving.

## What landed instead

The start hold and the line are kept out of the top. They are built as blocks and judged in block
benches (benches/wake_start.py):
- dilaro_vcohold: the hold and its two flip-flops, on the tank beside dilaro_vco;
- dilaro_fdel.

The oscillator, the divider's retimer and the top are as before, the fixed MIM at 13.5 um.

Their integration waits for the fast corner's tail to be settled: the gears' gap closed (pump-gear-gap)
or the lock judged later, which is the deck's length (loop-deck-length). Pending row: wake-start-in-top.
