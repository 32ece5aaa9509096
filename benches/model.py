"""Model bench: block runs at one corner, then the sampled loop model fed with them.

A command bench of signoff (cell = every leaf block), reading $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through dilaro.spice, or building the same files when run by hand (`python3 benches/model.py --corner tt`).

1. Block runs (dilaro.blocks.measure, at this corner, in this bench's own run folder): the pump's up and
   down currents against the output voltage in both gears and its leakage, the PFD's minimum pulse and
   the zero-charge offsets of PFD + pump + filter in both gears, the filter's elements as netlisted,
   the oscillator's varactor load on vc3, the charge of the gear switch, the bias block's preset
   voltage, and the oscillator's f(vctrl) in every band over the control window the pump holds at this
   corner (dilaro.blocks.VCTRLS; the deck benches/blocks/vco_tune.sp with its coil and loads).
2. From the oscillator's table (schematic):
       fmin_ghz, fmax_ghz        lowest and highest frequency over every band and control voltage
       band_overlap_min_pct      worst overlap of adjacent bands as a share of their step (dilaro.vco)
3. The model (dilaro.model), for N = 25 and 26, each in the band that the logic's search rule picks
   from the tables at the measured preset voltage (dilaro.bandsearch.sar):
       track_bw_mhz              the -3 dB bandwidth in the tracking gear, the one of the two N farther
                                 (in ratio) from the nominal 2 MHz
       track_peaking_db          the larger peaking of the two N, tracking gear
       acq_bw_mhz                as track_bw_mhz in the acquisition gear, against its nominal 8 MHz
       acq_peaking_db            the larger of the two N, acquisition gear
       lock_time_us              the worst of N = 25 and 26 and of +1 % and -1 % of frequency offset: from
                                 the picked band with the oscillator started that far off, pump on in
                                 the acquisition gear, through the gear change by the logic's rule
                                 (dilaro.model.GearLogic, the twin of rtl/dilaro_lock.sv and
                                 dilaro_gear.sv at their reset values), to within 10 ps and staying there
       gear_residue_ps           the worst, over those four starts, of |e - the acquisition gear's static
                                 point| over the 10 reference periods before the gear change (how far
                                 acquisition still was from settled when the gear changed)
   The figures are the sampled loop's (the pump acts once a reference period), the continuous ones
   are printed beside them (prefix ct_), and each N's own figures too.
Every figure is from the model fed with this corner's block runs, or (step 2) from the schematic.
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dilaro import bandsearch, blocks, model, spice, vco  # noqa: E402

FREF = 156.25e6
NS = (25, 26)


def farthest(values, nominal):
    """The value farthest from nominal in ratio (|log(v / nominal)|): the worst of a two-sided limit."""
    return max(values, key=lambda v: abs(math.log(v / nominal)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None, help="corner name (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/model-CORNER)")
    parser.add_argument("--parallel", type=int, default=max(1, min(4, (os.cpu_count() or 2) // 2)))
    parser.add_argument("--json", default=None, help="also write the parameter dictionary here")
    args = parser.parse_args(argv)
    started = time.time()
    name, corner = spice.corner_from_env(args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"model-{name}")
    spice.prepare(folder, corner)
    raw = blocks.measure(folder / "blocks", name, parallel=args.parallel)
    print(f"note: block runs done in {time.time() - started:.0f} s")
    if args.json:
        import json
        Path(args.json).write_text(json.dumps(raw, indent=1))
    params = model.load_params(raw)

    table = {int(b): dict(zip(t["v"], t["f"])) for b, t in raw["tables"].items()}
    print(f"fmin_ghz = {vco.fmin(table) / 1e9:.5g}")
    print(f"fmax_ghz = {vco.fmax(table) / 1e9:.5g}")
    print(f"band_overlap_min_pct = {vco.band_overlap_min_pct(table):.4g}")
    print(f"vpreset_v = {params.vpreset:.5g}")

    track, acq, track_pk, acq_pk, ct = [], [], [], [], {}
    picked = {}
    for n in NS:
        f_at = {b: model.f_at(params, b, params.vpreset) for b in params.tables}
        band, _, _ = bandsearch.sar(lambda codes: {c: f_at[c] for c in codes}, n * FREF)
        picked[n] = band
        print(f"band_n{n} = {band}")
        for gear, bws, pks, nominal in (("track", track, track_pk, 2e6), ("acq", acq, acq_pk, 8e6)):
            fig = model.linear_figures(params, band, n, gear)
            bws.append(fig["sampled_bw_3db_hz"])
            pks.append(fig["sampled_peaking_db"])
            ct.setdefault(gear, []).append((fig["bw_3db_hz"], fig["peaking_db"]))
            print(f"{gear}_bw_n{n}_mhz = {fig['sampled_bw_3db_hz'] / 1e6:.4g}")
            print(f"{gear}_peaking_n{n}_db = {fig['sampled_peaking_db']:.4g}")
            print(f"{gear}_phase_margin_n{n}_deg = {fig['sampled_phase_margin_deg']:.4g}")
            print(f"{gear}_vlock_n{n}_v = {fig['vlock']:.4g}")
            print(f"{gear}_kv_n{n}_mhz_per_v = {fig['kv'] / 1e6:.4g}")
            print(f"{gear}_icp_n{n}_ua = {fig['icp'] * 1e6:.4g}")
    print(f"track_bw_mhz = {farthest(track, 2e6) / 1e6:.4g}")
    print(f"track_peaking_db = {max(track_pk):.4g}")
    print(f"acq_bw_mhz = {farthest(acq, 8e6) / 1e6:.4g}")
    print(f"acq_peaking_db = {max(acq_pk):.4g}")
    print(f"ct_track_bw_mhz = {farthest([b for b, _ in ct['track']], 2e6) / 1e6:.4g}")
    print(f"ct_track_peaking_db = {max(p for _, p in ct['track']):.4g}")
    print(f"ct_acq_peaking_db = {max(p for _, p in ct['acq']):.4g}")

    worst, residue = 0.0, 0.0
    for n in NS:
        for offset in (+0.01, -0.01):
            run = model.lock_run(params, picked[n], n, offset)
            t_lock = run["lock_time_s"]
            tag = f"n{n}_{'p' if offset > 0 else 'm'}1pct"
            gear = run["t_gear_s"]
            if gear is not None:
                # the acquisition's residue at the gear change: the 10 errors before it against the
                # acquisition gear's static point (the measured zero-charge offset, fb - ref)
                before = run["errors"][run["t_ref"] < gear][-10:]
                res = float(np.max(np.abs(before - params.offset_s["acq"])))
                residue = max(residue, res)
                print(f"gear_residue_{tag}_ps = {res * 1e12:.4g}")
            print(f"lock_time_{tag}_us = {t_lock * 1e6:.4g}" if math.isfinite(t_lock)
                  else f"note: lock_time {tag}: no lock within the run")
            if gear is not None:
                print(f"gear_change_{tag}_us = {gear * 1e6:.4g}")
            worst = max(worst, t_lock)
    print(f"gear_residue_ps = {residue * 1e12:.4g}")
    if math.isfinite(worst):
        print(f"lock_time_us = {worst * 1e6:.4g}")
    else:
        print("note: lock_time_us: not printed: at least one start did not lock within the model's run")
    print(f"note: model bench took {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
