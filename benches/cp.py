"""The pump alone (signoff's bench `cp` of signoff/dilaro_cp.toml): up and down currents against the
output voltage in the tracking gear, and their worst mismatch over 0.4-1.3 V.

Runs benches/blocks/cp_window.sp (DC sweeps with up held on and with dn held on, the output held by
an ideal source of the bench; its header says what else the bench stands in for) at the corner that
signoff gives ($SIGNOFF_CORNER, its header $SIGNOFF_HEADER and netlist $SIGNOFF_NETLIST: the pump's
extraction under `signoff run`, whose parallel fingers the bench joins first with dilaro.extracted, the
step that `make extract-cp` makes for every other bench; by hand, the corner's models and
signoff/dilaro.toml's cells, the pump as its joined extraction from `make layout-cp extract-cp`), in
$SIGNOFF_DIR (else build/runs/cp-CORNER).
Prints:
    mismatch_pct        worst |Iup - Idn| / ((Iup + Idn) / 2), % (dilaro.measure.pump_mismatch)
    mismatch_at_v       the output voltage where it is worst (V)
    mismatch_signed_pct the same with its sign (up stronger > 0)
    iup_0p9_ua, idn_0p9_ua  the currents at 0.9 V (uA)
Exits non-zero when the run or the measurement fails.
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np                                          # noqa: E402

from dilaro import extracted, measure, spice                # noqa: E402

DECK = ROOT / "benches" / "blocks" / "cp_window.sp"
V_LO, V_HI = 0.4, 1.3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/cp-CORNER)")
    args = parser.parse_args(argv)
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"cp-{name}")
    spice.prepare(folder, corner)
    if os.environ.get("SIGNOFF_NETLIST"):
        # signoff's extraction lists every finger as a device: join the parallel ones (exact for the
        # nominal circuit; dilaro.extracted), as the loop's benches simulate it
        cells = folder / "cells.spice"
        joined = extracted.merge_parallel(cells.read_text())
        cells.unlink()
        cells.write_text("* signoff's netlist with its parallel fingers joined by benches/cp.py (dilaro.extracted)\n"
                         + joined)
    spice.run(DECK.read_text(), folder, "cp_window")
    v, (up, dn) = measure.read_wrdata(folder / "cp_window.txt", ["iup", "idn"], scale="v-sweep")
    mm = measure.pump_mismatch(v, up, dn, V_LO, V_HI)
    k = int(np.argmin(np.abs(v - 0.9)))
    print(f"note: cp at {name}: tracking gear, output held at {V_LO}-{V_HI} V, run in {folder}")
    print(f"mismatch_pct = {mm.pct:.4g}")
    print(f"mismatch_at_v = {mm.at_v:.4g}")
    print(f"mismatch_signed_pct = {mm.signed_pct:.4g}")
    print(f"iup_0p9_ua = {up[k] * 1e6:.5g}")
    print(f"idn_0p9_ua = {dn[k] * 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimError, extracted.ExtractionError) as e:
        print(f"cp: {e}", file=sys.stderr)
        sys.exit(1)
