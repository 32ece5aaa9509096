"""Plots for the datasheet, from a loop bench's or a model bench's run folder.

    python3 -m dilaro.plots lock    build/runs/loop-tt docs/lock_transient_tt.png
    python3 -m dilaro.plots overlay build/runs/loop-tt docs/model_overlay_tt.png
    python3 -m dilaro.plots bode    build/runs/loop-tt docs/bode_tt.png
    python3 -m dilaro.plots phase-noise build/runs/model-tt docs/phase_noise_tt.png
    python3 -m dilaro.plots standby build/runs/loop-tt docs/standby_wake_tt.png

lock: the phase error at the PFD's inputs (fb edge minus ref edge, per reference cycle, from the
preset's release on) and the varactors' control voltage against time, with the gear change and the
reference's phase step marked, from the waveforms that benches/loop.py wrote in that folder (the
drawn pump's extraction with the other blocks' schematics, at the corner of that run).
overlay: the transistor loop's response to the reference's phase step against the model's, both
relative to their mean of the 10 errors before the step (benches/loop.py writes both: loop_waves.txt
and model_step.txt), with the worst difference that gives model_error_pct.
bode: the model's |T| and the open loop's phase in both gears, continuous and sampled
(dilaro.model.plot_bode), from the parameter dictionary that the loop bench measured at that corner
(model_params.json in its folder) in the band it ran.
phase-noise: the locked loop's phase noise by source and the total, and the free-running oscillator's,
from a model bench's run folder (noise/noise.json, written by benches/model.py): an estimate from
simulated sensitivities and device noise (dilaro.jitter), not a noise simulation of the loop.
standby: the loop bench's standby deck (its folder standby/: loop_waves.txt and the Icarus top's lines in
loop.log): the phase error per reference cycle, vc3, and the logic's pins (en_core, en_bias, en_cp,
locked) through the quick lock, the warm standby and the wake, with the standby pin's rise and fall and
the relock (dilaro.standby.relock, timed to the lock deck's static error in the bench's loop_info.json)
marked.
"""

import argparse
import json
from pathlib import Path

import numpy as np

from dilaro import loopwave, measure, model

FREF = 156.25e6


def _errors(folder):
    """The lock deck's phase errors from the preset's release (+10 ns) to its end, with the bench's own
    checks that ref is the ideal reference and fb is not (dilaro.loopwave), over the edges before the
    phase step when the run has one (loop_info.json). The lock deck holds no standby (the standby deck's
    waves are standby_wake's). A run without a preset column counts from 30 ns."""
    folder = Path(folder)
    columns = dict(loopwave.LOOP_COLUMNS)
    header = (folder / "loop_waves.txt").read_text().split("\n", 3)
    has_preset = any("v(preset)" in line for line in header[:3])
    if has_preset:
        columns["preset"] = "v(preset)"
    t, waves = loopwave.read_loop_waves(folder / "loop_waves.txt", columns)
    half = 0.5 * np.max(waves["ref"])
    if has_preset:
        release = measure.rising_edges(t, -waves["preset"], -half)
        if len(release) == 0:
            raise measure.MeasureError("the preset was never released in this run")
        start = float(release[0])
    else:
        start = 20e-9
    ref = measure.rising_edges(t, waves["ref"], half)
    fb = measure.rising_edges(t, waves["fb"], half)
    info = _info(folder)
    chosen = ref[(ref >= start + 10e-9) & (ref + 0.5 / FREF <= t[-1])]
    t_step = info.get("t_step_s")
    before = chosen if t_step is None else chosen[chosen < t_step]
    loopwave.check_reference(before, FREF)
    loopwave.check_feedback(fb[(fb >= chosen[0] - 0.5 / FREF) & (fb < chosen[-1] + 0.5 / FREF)], FREF)
    times, errors = measure.phase_errors(chosen, fb, tref=1 / FREF)
    _, switch, _ = loopwave.gear_change(t, waves["acq"], half, t_start=start)
    return t, waves, times, errors, switch, start


def _marks(axes, marks, label_y):
    """Dashed vertical lines at each mark (t_s, label, colour) on every axis, the labels on the first."""
    for ax in axes:
        for x, _, c in marks:
            ax.axvline(x * 1e9, color=c, ls="--", lw=0.8)
        ax.grid(alpha=0.3)
    for x, label, c in marks:
        axes[0].annotate(label, (x * 1e9, label_y), xycoords=("data", "axes fraction"), color=c, fontsize=7,
                         xytext=(3, 0), textcoords="offset points", rotation=90, va="top")


def lock_transient(folder, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, waves, times, errors, switch, release = _errors(folder)
    info = _info(folder)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    a1.plot(times * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    a1.set_ylabel("phase error (ps, symlog)\nfb edge - ref edge")
    a1.axhspan(-10, 10, color="0.9")
    a1.set_yscale("symlog", linthresh=20)   # linear within +-20 ps, logarithmic beyond
    a2.plot(t * 1e9, waves["vc3"], lw=0.6)
    a2.set_ylabel("vc3 (V)")
    a2.set_xlabel("time (ns)")
    marks = [(release, "preset released", "g")] + [(s, "gear change", "r") for s in switch[:1]]
    if info.get("t_step_s"):
        marks.append((info["t_step_s"], f"reference steps {info.get('step_ps', 0):g} ps", "m"))
    _marks((a1, a2), marks, 0.85)
    a1.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def _info(folder):
    path = Path(folder) / "loop_info.json"
    return json.loads(path.read_text()) if path.exists() else {}


def overlay(folder, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    info = _info(folder)
    if "t_step_s" not in info:
        raise measure.MeasureError(f"{folder}: no loop_info.json with the step's time (a run without the step?)")
    m = np.loadtxt(Path(folder) / "model_step.txt", ndmin=2)
    _, _, times, errors, _, _ = _errors(folder)
    t_step = info["t_step_s"]
    before = errors[times < t_step][-10:].mean()
    after = times >= t_step
    k = min(len(m), int(after.sum()), info.get("periods", len(m)))
    tr = (errors[after][:k] - before) * 1e12
    x = (times[after][:k] - times[after][0]) * 1e9
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.plot(x, tr, "o-", ms=3, lw=0.8, label="transistors (pump extracted, benches/loop.py)")
    ax.plot(m[:k, 0] * 1e9, m[:k, 1] * 1e12, "s--", ms=3, lw=0.8, label="model (dilaro.model, this corner's block runs)")
    ax.set_xlabel("time after the reference's phase step (ns)")
    ax.set_ylabel("phase error less its value before (ps)")
    if "model_error_pct" in info:
        ax.set_title(f"{title}: worst difference {info['model_error_pct']:.3g} % of the step", fontsize=9)
    else:
        ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def bode(folder, png):
    info = _info(folder)
    params = json.loads((Path(folder) / "model_params.json").read_text())
    model.plot_bode(params, info["band"], info.get("n", 25), png)


def phase_noise(folder, png, title):
    """L(f) by source, the total and the free-running oscillator (dilaro.jitter's estimate)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from dilaro import jitter
    data = json.loads((Path(folder) / "noise" / "noise.json").read_text())
    f = np.array(data["f_hz"])
    fig, ax = plt.subplots(figsize=(7, 4))
    for source, s in sorted(data["sources"].items()):
        ax.semilogx(f, jitter.l_dbc(np.maximum(s, 1e-30)),
                    label=f"{source} ({data['jitter_ps'][source] * 1e3:.0f} fs)")
    ax.semilogx(f, jitter.l_dbc(data["total"]), "k", lw=2, label=f"total ({data['jitter_rms_ps']:.3f} ps rms)")
    ax.semilogx(f, data["l_vco_free"], "k--", lw=1, label="oscillator, free-running")
    for edge in jitter.BAND_HZ:
        ax.axvline(edge, color="0.6", lw=0.8, ls=":")
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title or f"Dilaro phase noise by source, {data['corner']}, N = {data['n']} (estimate: .noise + ISF)",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def standby_wake(folder, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from dilaro import standby
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import loop
    folder = Path(folder)
    sfolder = folder / loop.STBY_FOLDER
    t, w = loopwave.read_loop_waves(sfolder / "loop_waves.txt", loop.STBY_COLUMNS)
    ev = standby.log_events((sfolder / "loop.log").read_text())
    half = 0.5 * np.max(w["ref"])
    ref = measure.rising_edges(t, w["ref"], half)
    fb = measure.rising_edges(t, w["fb"], half)
    release = measure.rising_edges(t, -w["preset"], -half)
    # two stretches with fb edges: the quick lock up to the entry (en_core's fall), and the wake from the
    # first reference edge after the retimer's release (the divider is held in between)
    t_off = standby.first_crossing(t, w["en_core"], half, ev["rise"], rising=False, what="en_core")
    t_on = standby.first_crossing(t, w["en_core"], half, ev["fall"], what="en_core")
    rel = standby.wake_release(t, w["div_rst"], ref, t_on, half)
    first = ref[(ref >= release[0] + 10e-9) & (ref < t_off - 1e-9)]
    second = ref[(ref > rel + 0.5 / FREF) & (ref + 0.5 / FREF <= t[-1])]
    t1, e1 = measure.phase_errors(first, fb, tref=1 / FREF)
    t2, e2 = measure.phase_errors(second, fb, tref=1 / FREF)
    times, errors = np.concatenate([t1, t2]), np.concatenate([e1, e2])
    keep = np.ones(len(times), dtype=bool)
    marks = [(ev["rise"], "standby pin rises", "m"), (ev["fall"], "standby pin falls", "g")]
    try:
        settled = _info(folder).get("static_error_ps")
        rt, _, t_settle = standby.relock(t2, e2, ev["fall"], t[-1],
                                         settled_s=None if settled is None else settled * 1e-12)
        marks.append((t_settle, f"relocked ({rt * 1e6:.3g} us)", "r"))
    except measure.MeasureError:
        pass
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True,
                                     gridspec_kw={"height_ratios": [2, 1.3, 1.3]})
    a1.plot(times[keep] * 1e9, errors[keep] * 1e12, ".", ms=2.5)
    a1.set_ylabel("phase error (ps, symlog)\nfb edge - ref edge")
    a1.axhspan(-10, 10, color="0.9")
    a1.set_yscale("symlog", linthresh=20)
    a2.plot(t * 1e9, w["vc3"], lw=0.6, label="vc3")
    a2.plot(t * 1e9, w["c1"], lw=0.6, label="C1 node")
    a2.set_ylabel("filter (V)")
    a2.legend(fontsize=7, loc="lower left")
    vdd = 2 * half
    for k, (name, col) in enumerate((("en_core", "en_core"), ("en_bias", "en_bias"), ("en_cp", "en_cp"),
                                     ("locked", "locked"), ("acq", "acq"))):
        a3.plot(t * 1e9, w[col] / vdd * 0.8 + 1.1 * k, lw=0.7)
        a3.annotate(name, (t[0] * 1e9, 1.1 * k + 0.2), fontsize=7)
    a3.set_yticks([])
    a3.set_xlabel("time (ns)")
    _marks((a1, a2, a3), marks, 0.95)
    a1.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["lock", "overlay", "bode", "phase-noise", "standby"])
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--title", default=None)
    args = parser.parse_args(argv)
    if args.what == "lock":
        lock_transient(args.folder, args.png, args.title or
                       "Dilaro lock transient, whole transistor loop (pump extracted), benches/loop.py")
    elif args.what == "overlay":
        overlay(args.folder, args.png, args.title or "Phase-step response: transistors and model")
    elif args.what == "phase-noise":
        phase_noise(args.folder, args.png, args.title)
    elif args.what == "standby":
        standby_wake(args.folder, args.png, args.title or
                     "Dilaro warm standby and wake, whole transistor loop (pump extracted), benches/loop.py")
    else:
        bode(args.folder, args.png)


if __name__ == "__main__":
    main()
