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
and divides R by 4: wc, the zero and the pole all move up by 4, so the damping stays; only R3 C3 and
the sampling rate stay where they were, and R3 C3 sits well above the acquisition gear's pole.
"""

import argparse

import numpy as np

FREF = 156.25e6
N_MID = 25.5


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
    pm = 180 + np.degrees(np.angle(g[kc]))
    return {"bw_hz": f3, "peaking_db": max(0.0, db.max()), "fc_hz": f[kc], "pm_deg": pm}


def design(kv, icp=100e-6, n=N_MID, bw=2.0e6, b=4.0, f3_over_facq=4.0, r3_over_r=1.0 / 3):
    """Filter values for a tracking-gear -3 dB bandwidth `bw`, given the oscillator gain kv (Hz/V).

    R3 = R * r3_over_r, and R3 C3 is placed f3_over_facq times above the acquisition gear's pole.
    """
    wc = 2 * np.pi * bw / 1.3  # a first guess; the loop below scales it
    for _ in range(40):
        r = wc * n / (icp * kv)
        c1, c2 = b / (wc * r), 1 / (b * wc * r)
        pole_acq = 4 * b * wc / (2 * np.pi)
        r3 = r * r3_over_r
        c3 = 1 / (2 * np.pi * f3_over_facq * pole_acq * r3)
        got = closed_loop_figures(icp, kv, n, r, c1, c2, r3, c3)["bw_hz"]
        if abs(got / bw - 1) < 1e-4:
            break
        wc *= bw / got
    return {"icp": icp, "r": r, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


def report(kv, values, n=N_MID):
    track = closed_loop_figures(values["icp"], kv, n, values["r"], values["c1"], values["c2"], values["r3"], values["c3"])
    acq = closed_loop_figures(16 * values["icp"], kv, n, values["r"] / 4, values["c1"], values["c2"], values["r3"], values["c3"])
    return track, acq


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dilaro loop filter from the measured oscillator gain")
    parser.add_argument("--kv", type=float, required=True, help="oscillator gain, MHz/V")
    parser.add_argument("--icp", type=float, default=100, help="tracking pump current, uA")
    parser.add_argument("--bw", type=float, default=2.0, help="tracking -3 dB bandwidth, MHz")
    args = parser.parse_args(argv)
    kv = args.kv * 1e6
    v = design(kv, icp=args.icp * 1e-6, bw=args.bw * 1e6)
    print(f"design (continuous-time, Kv = {args.kv:g} MHz/V, Icp = {args.icp:g} uA, N = {N_MID}):")
    print(f"  R = {v['r']/1e3:.2f} kohm (acquisition R/4 = {v['r']/4e3:.2f} kohm)   C1 = {v['c1']*1e12:.2f} pF"
          f"   C2 = {v['c2']*1e12:.3f} pF   R3 = {v['r3']/1e3:.2f} kohm   C3 = {v['c3']*1e12:.3f} pF")
    for name, fig in zip(("tracking", "acquisition"), report(kv, v)):
        print(f"  {name:12s} bw = {fig['bw_hz']/1e6:.2f} MHz  peaking = {fig['peaking_db']:.2f} dB"
              f"  crossover = {fig['fc_hz']/1e6:.2f} MHz  phase margin = {fig['pm_deg']:.1f} deg")


if __name__ == "__main__":
    main()
