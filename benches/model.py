"""Model bench: block runs at one corner, then (later) the sampled loop model fed with them.

A command bench of signoff (cell = every leaf block), reading $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through dilaro.spice, or building the same files when run by hand (`python3 benches/model.py --corner tt`).

Built so far: the oscillator's block runs. Every band of dilaro_vco (with its coil, the prescaler's
estimated input load and the real output buffer, benches/blocks/vco_tune.sp) is run at the corner at
the control voltages VCTRLS, the ends of the range over which the pump keeps its current
(0.3 .. 1.5 V); from that table (dilaro.vco):
    fmin_ghz              lowest frequency: the highest band code at the lowest control voltage
    fmax_ghz              highest frequency: band 0 at the highest control voltage
    band_overlap_min_pct  worst overlap of adjacent bands, as a share of the step between their centres
    kvco_min/max_mhz_per_v the oscillator gain between 0.7 and 1.1 V, over the bands (for the loop design)
Not built yet (no figure is printed for them, so their rows fail and stand in signoff/pending): the
pump, filter and divider runs and the sampled loop model with its bandwidth, peaking, lock time and
jitter.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import spice, vco  # noqa: E402

VCTRLS = (0.3, 0.7, 1.1, 1.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/model-CORNER)")
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args(argv)
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"model-{name}")
    spice.prepare(folder, corner)
    table = vco.tune(folder / "vco", corner, bands=range(16), vctrls=VCTRLS, parallel=args.parallel)
    gains = vco.kvco(table)
    print(f"fmin_ghz = {vco.fmin(table) / 1e9:.5g}")
    print(f"fmax_ghz = {vco.fmax(table) / 1e9:.5g}")
    print(f"band_overlap_min_pct = {vco.band_overlap_min_pct(table):.4g}")
    print(f"kvco_min_mhz_per_v = {min(gains.values()) / 1e6:.4g}")
    print(f"kvco_max_mhz_per_v = {max(gains.values()) / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
