"""The match bench (signoff's bench `match` of signoff/dilaro.toml): the static phase error of the
tracking gear under the kit's device mismatch, one fixed-seed sample a run.

The loop settles where the pump's net charge over a reference cycle is zero, so its static phase
error is the zero-charge offset (fb minus ref) of PFD + pump + filter. The bench runs the model's own
deck for it, benches/blocks/mdl_pfd.sp in the tracking gear (dilaro.blocks.run_pfd): the PFD, the pump
(its extraction under `signoff run`) fed by the bias block as in the top, and the filter, with the
oscillator and divider replaced by the reference and a delayed copy of it (ideal 50 ps edges: the
bench's stand-ins, listed in the deck's header); five offsets, each held two cycles and the second
measured; the zero of the least-squares line of charge against offset (dilaro.blocks.zero_offset).

signoff runs it once for each sample, with the sample's seed and the kit's mismatch switched on in
$SIGNOFF_HEADER; the bench reads that header as it is and switches nothing off. By hand (no
$SIGNOFF_HEADER) it runs the corner's nominal header, mismatch off, and says so. Prints:
    static_phase_error_ps         |zero-charge offset|, ps
    static_phase_error_signed_ps  the same with its sign (fb minus ref; > 0: fb lags)
    charge_gain_fc_per_ps         the slope of the line (fC per ps of offset)
    reset_pulse_ps                the PFD's both-on pulse at zero offset
Exits non-zero when the run or the fit fails.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilaro import blocks, spice                            # noqa: E402

TRACK = 0


def mismatch_state(header_text):
    """'on' or 'off' as the header sets the kit's mismatch switch (MC_MM_SWITCH); raises if it sets
    none, or sets it to anything but 0 or 1."""
    found = re.findall(r"(?im)^\s*\.param\s+.*?\bmc_mm_switch\s*=\s*([^\s]+)", header_text)
    if not found:
        raise blocks.BlockError("the header sets no MC_MM_SWITCH: mismatch on or off is not known")
    value = found[-1].strip("{}'\"")
    if value not in ("0", "1"):
        raise blocks.BlockError(f"the header sets MC_MM_SWITCH={value}, neither 0 nor 1")
    return "on" if value == "1" else "off"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/match-CORNER)")
    args = parser.parse_args(argv)
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"match-{name}")
    spice.prepare(folder, corner)
    state = mismatch_state((folder / "header.spice").read_text())
    seed = os.environ.get("SIGNOFF_SEED", "none")
    out, offsets = blocks.run_pfd(folder, corner, TRACK)
    width, dt0, gain, points = blocks.parse_pfd(out, TRACK, n_offsets=len(offsets))
    print(f"note: match at {name}: mismatch {state} (seed {seed}), tracking gear, offsets "
          f"{', '.join(f'{d:g}' for d in offsets)} ps, run in {folder}")
    for dt, q in points:
        print(f"note: fb - ref {dt * 1e12:.2f} ps: {q * 1e15:.4f} fC a cycle")
    print(f"static_phase_error_ps = {abs(dt0) * 1e12:.4g}")
    print(f"static_phase_error_signed_ps = {dt0 * 1e12:.4g}")
    print(f"charge_gain_fc_per_ps = {gain * 1e15 * 1e-12:.4g}")
    print(f"reset_pulse_ps = {width * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, spice.SimError) as e:
        print(f"match: {e}", file=sys.stderr)
        sys.exit(1)
