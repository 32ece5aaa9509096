# Hold bench: a failed operating point fell back and measured the wrong node

**Seen.** benches/blocks/standby_hold.sp, the model bench's block run of the warm standby's leak, floats
the filter's three nodes from an .ic of 0.88 V with gmin at 1e-16 S. Its operating point failed at tt and
fast, and the run still printed figures. In the run build/runs/m20-fast/standby/hold (2026-12-22):
- dynamic and true gmin stepping failed, then source stepping, with "singular matrix: check node
  xv.xvb.p2";
- ngspice's fallback ("Transient op started ... finished successfully") dropped the .ic;
- vc3 read 21.9 mV at 0.1 ms, so the leak printed was another node's slope. The issue on the wake had
  read 35 / 90 pA from such runs; converged runs give 60-82 pA at slow and 105 C.

On the tree with the oscillator's start hold in the deck the same run stopped instead, on the varactor
model's "out of range for cosh" errors in gmin stepping. A .nodeset of the tank nodes removed those
errors but not the failure.

**Cause.** With every switch on the filter open and gmin at 1e-16 S, the filter's nodes and a varactor's
internal node have almost no DC path, so the operating point's matrix goes singular. ngspice then falls
back to a transient op that does not keep the initial conditions.

**Fix.**
- The deck starts from its initial conditions (`.tran ... uic`): the three nodes at 0.88 V, every other
  node at 0. The bias, the park and the pump's keep-alive settle within microseconds and lift the held
  nodes by about 12 mV, long before the slope is read from 0.1 ms on.
- It prints hold_start_v (vc3 at 0.1 ms), and dilaro.blocks.parse_hold refuses a run whose held node is
  not within 50 mV of the .ic (tests/test_blocks_standby.py).
- The leak is now 0.016 / 65.6 / 0.008 pA at tt / slow / fast (build/runs/hold2-{tt,slow,fast}). At tt
  and fast the drift is under the run's resolution.
- CI's printed figures did not change: values.csv of the run of 94b38a6 equals 0516949's.
