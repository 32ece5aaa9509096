"""Plots for the datasheet, from a loop bench's run folder.

    python3 -m dilaro.plots lock build/runs/loop-tt docs/lock_transient_tt.png

draws the phase error at the PFD's inputs (fb edge minus ref edge, per reference cycle) and the
varactors' control voltage against time, with the gear change marked, from the waveforms that
benches/loop.py wrote in that folder (the schematic, at the corner of that run).
"""

import argparse
from pathlib import Path

import numpy as np

from dilaro import loopwave

FREF = 156.25e6


def lock_transient(folder, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, waves = loopwave.read_loop_waves(Path(folder) / "loop_waves.txt",
                                        {k: loopwave.LOOP_COLUMNS[k] for k in ("ref", "fb", "vc3", "acq")})
    vc3 = waves["vc3"]
    half = 0.5 * np.max(waves["ref"])
    # the reference edges as the loop bench chooses them, from 30 ns (10 ns after its 20 ns preset)
    times, errors, _, _ = loopwave.phase_error_train(t, waves, FREF, half, t_start=30e-9)
    _, switch, _ = loopwave.gear_change(t, waves["acq"], half, t_start=30e-9)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    a1.plot(times * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    a1.set_ylabel("phase error (ps, symlog)\nfb edge - ref edge")
    a1.axhspan(-10, 10, color="0.9")
    a1.set_yscale("symlog", linthresh=20)   # linear within +-20 ps, logarithmic beyond: pull-in and settling both show
    lim = 1.3 * np.max(np.abs(errors * 1e12))
    a2.plot(t * 1e9, vc3, lw=0.6)
    a2.set_ylabel("vc3 (V)")
    a2.set_xlabel("time (ns)")
    for ax in (a1, a2):
        for s in switch[:1]:
            ax.axvline(s * 1e9, color="r", ls="--", lw=0.8)
        ax.grid(alpha=0.3)
    if len(switch):
        a1.annotate("gear change (acq 1 -> 0)", (switch[0] * 1e9, lim * 0.3), color="r", fontsize=8,
                    xytext=(5, 0), textcoords="offset points")
    a1.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["lock"])
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="Dilaro lock transient, whole transistor loop (schematic), benches/loop.py")
    args = parser.parse_args(argv)
    lock_transient(args.folder, args.png, args.title)


if __name__ == "__main__":
    main()
