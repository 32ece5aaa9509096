"""Loop design of Dilaro: the filter values from the measured oscillator gain.

A continuous-time (s-domain) calculation of the third-order charge-pump loop; the sampled model
(later) checks it in time. Phase in radians, the pump's current per radian of phase error Icp/(2 pi):

    Zin(s)  = 1 / (s C2 + 1/(R + 1/(s C1)) + 1/(R3 + 1/(s C3)))     impedance at the pump node
    H3(s)   = 1 / (1 + s R3 C3)                                     pump node -> varactor node
    G(s)    = Icp/(2 pi) * Zin(s) * H3(s) * 2 pi Kv / s / N         open loop, Kv in Hz/V
    T(s)    = G / (1 + G)                                            closed loop (output phase / N ref)

Sizing (the usual b-ratio design, C2 << C1): the zero 1/(R C1) lies a factor b below the crossover
wc and the pole (C1 + C2)/(R C1 C2) a factor b above it, so that the phase margin peaks at wc:

    R  = wc N / (Icp Kv)            (|G(j wc)| = 1 with |Zin| ~ R between zero and pole)
    C1 = b / (wc R)
    C2 = 1 / (b wc R)

wc is then scaled until T's -3 dB bandwidth is the target. The acquisition gear multiplies Icp by 16
and switches R to r_acq: with r_acq = R/4 exactly, wc, the zero and the pole all move up by 4 and the
damping stays; a measured r_acq (the netlisted switch gives R/3.66..R/3.90 over the corners) moves
them by R/r_acq instead and the damping changes. r_acq is an argument; only when it is not given is
R/4 assumed (and the printout says so). R3 C3 and the sampling rate stay where they were, and R3 C3
sits well above the acquisition gear's pole. Phase margins are wrapped into (-180, 180] degrees.
The sampled loop and the time-domain loop are in dilaro.model.
"""

import argparse

import numpy as np

FREF = 156.25e6
N_MID = 25.5


def wrap_deg(x):
    """An angle in degrees into (-180, 180]: a margin of -3.6 deg reads -3.6, not 356.4."""
    y = (x + 180.0) % 360.0 - 180.0
    return 180.0 if y == -180.0 else y


def zin(s, r, c1, c2, r3, c3):
    return 1.0 / (s * c2 + 1.0 / (r + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3)))


def open_loop(f, icp, kv, n, r, c1, c2, r3, c3):
    s = 2j * np.pi * f
    return icp / (2 * np.pi) * zin(s, r, c1, c2, r3, c3) / (1 + s * r3 * c3) * 2 * np.pi * kv / s / n


def closed_loop_figures(icp, kv, n, r, c1, c2, r3, c3, fmin=1e4, fmax=1e9, points=4000):
    """-3 dB bandwidth (Hz), peaking (dB), crossover (Hz) and phase margin (deg) of T = G/(1+G)."""
    f = np.logspace(np.log10(fmin), np.log10(fmax), points)
    g = open_loop(f, icp, kv, n, r, c1, c2, r3, c3)
    t = np.abs(g / (1 + g))
    db = 20 * np.log10(t)
    below = np.nonzero(db < -3.0103)[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls 3 dB below DC in the swept range")
    k = below[0]
    f3 = np.interp(-3.0103, [db[k], db[k - 1]], [f[k], f[k - 1]])
    kc = np.argmin(np.abs(np.abs(g) - 1))
    pm = wrap_deg(180 + np.degrees(np.angle(g[kc])))
    return {"bw_hz": f3, "peaking_db": max(0.0, db.max()), "fc_hz": f[kc], "pm_deg": pm}


def design(kv, icp=100e-6, n=N_MID, bw=2.0e6, b=4.0, f3_over_facq=4.0, r3_over_r=1.0 / 3, acq_ratio=4.0):
    """Filter values for a tracking-gear -3 dB bandwidth `bw`, given the oscillator gain kv (Hz/V).

    R3 = R * r3_over_r, and R3 C3 is placed f3_over_facq times above the acquisition gear's pole,
    which sits acq_ratio = R / r_acq times above the tracking gear's (4 unless given).
    """
    wc = 2 * np.pi * bw / 1.3  # a first guess; the loop below scales it
    for _ in range(40):
        r = wc * n / (icp * kv)
        c1, c2 = b / (wc * r), 1 / (b * wc * r)
        pole_acq = acq_ratio * b * wc / (2 * np.pi)
        r3 = r * r3_over_r
        c3 = 1 / (2 * np.pi * f3_over_facq * pole_acq * r3)
        got = closed_loop_figures(icp, kv, n, r, c1, c2, r3, c3)["bw_hz"]
        if abs(got / bw - 1) < 1e-4:
            break
        wc *= bw / got
    return {"icp": icp, "r": r, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


def report(kv, values, n=N_MID, r_acq=None, acq_gain=16):
    """(tracking, acquisition) figures; the acquisition gear has acq_gain x Icp and r_acq (ohm), R/4
    only when r_acq is not given."""
    r_acq = values["r"] / 4 if r_acq is None else r_acq
    track = closed_loop_figures(values["icp"], kv, n, values["r"], values["c1"], values["c2"], values["r3"], values["c3"])
    acq = closed_loop_figures(acq_gain * values["icp"], kv, n, r_acq, values["c1"], values["c2"], values["r3"], values["c3"])
    return track, acq


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dilaro loop filter from the measured oscillator gain")
    parser.add_argument("--kv", type=float, required=True, help="oscillator gain, MHz/V")
    parser.add_argument("--icp", type=float, default=100, help="tracking pump current, uA")
    parser.add_argument("--bw", type=float, default=2.0, help="tracking -3 dB bandwidth, MHz")
    parser.add_argument("--r-acq", type=float, default=None,
                        help="acquisition-gear resistance, kohm (default: R/4 of the design)")
    args = parser.parse_args(argv)
    for name in ("kv", "icp", "bw", "r_acq"):
        value = getattr(args, name)
        if value is not None and not (np.isfinite(value) and value > 0):
            parser.error(f"--{name.replace('_', '-')} must be positive and finite, got {value}")
    kv = args.kv * 1e6
    v0 = design(kv, icp=args.icp * 1e-6, bw=args.bw * 1e6)
    ratio = 4.0 if args.r_acq is None else v0["r"] / (args.r_acq * 1e3)
    v = design(kv, icp=args.icp * 1e-6, bw=args.bw * 1e6, acq_ratio=ratio)
    r_acq = v["r"] / 4 if args.r_acq is None else args.r_acq * 1e3
    print(f"design (continuous-time, Kv = {args.kv:g} MHz/V, Icp = {args.icp:g} uA, N = {N_MID}):")
    told = "R/4, assumed: no --r-acq given" if args.r_acq is None else "as given"
    print(f"  R = {v['r']/1e3:.2f} kohm (acquisition {r_acq/1e3:.2f} kohm, {told})   C1 = {v['c1']*1e12:.2f} pF"
          f"   C2 = {v['c2']*1e12:.3f} pF   R3 = {v['r3']/1e3:.2f} kohm   C3 = {v['c3']*1e12:.3f} pF")
    for name, fig in zip(("tracking", "acquisition"), report(kv, v, r_acq=r_acq)):
        print(f"  {name:12s} bw = {fig['bw_hz']/1e6:.2f} MHz  peaking = {fig['peaking_db']:.2f} dB"
              f"  crossover = {fig['fc_hz']/1e6:.2f} MHz  phase margin = {fig['pm_deg']:.1f} deg")


if __name__ == "__main__":
    main()
