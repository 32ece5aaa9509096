"""dilaro.isf: the ISF from a kick train, the phase-noise arithmetic, and the decks' lines.

Known answers come from synthetic kick trains: crossing-time shifts made from a known Gamma(theta),
which the arithmetic must give back, and synthetic device noise of known transfers (a current that the
cycle switches from ta to tb, a current into one node, the coil) whose phase noise is worked by hand;
garbled or missing lines and files must raise; the decks' filled lines and what oscillator_noise writes
into them and hands on (frequency, bias points, kick charge) are checked on canned outputs without
ngspice. Relative tolerances only (abs=0): the densities are
1e-22 A^2/Hz and the charges 1e-12 C, where approx's default abs would pass anything."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from dilaro import isf

T = 1 / 3.9e9
Q_MAX = 1.25e-12
Q = 0.01 * Q_MAX


def kappa(n, points):
    """What linear interpolation between `points` equally spaced samples of one cycle leaves of harmonic n
    (the interpolant's n-th Fourier coefficient over the harmonic's): sinc^2(pi n / points)."""
    x = math.pi * n / points
    return (math.sin(x) / x) ** 2


def gamma_true(theta):
    """A known ISF: peak near theta = 0.3 rad, a dc part and a second harmonic."""
    return 0.12 + 0.8 * np.cos(theta - 0.3) + 0.15 * np.sin(2 * theta)


def kick_train(n=32, gamma=gamma_true, q=Q, q_max=Q_MAX, scale3=2.0, edge_spread=1e-16):
    """(leads, windows) as vco_isf.sp prints them for kicks stepping once through a cycle."""
    centroid = isf.KICK_RISE_S + isf.KICK_FLAT_S / 2
    leads = [(j + 0.5) / n * T - centroid for j in range(n)]
    theta = 2 * math.pi * (np.array(leads) + centroid) / T
    dphi = gamma(theta) * q / q_max
    shifts = np.concatenate([[0.0], -np.cumsum(dphi) * T / (2 * math.pi)])
    windows = []
    for j, s in enumerate(shifts):
        w = {"j": j}
        for k, edge in enumerate(("r1", "f1", "r2", "f2")):
            jitter = edge_spread * (k - 1.5)          # edges differ a little; their mean is the shift
            w[f"d2{edge}"] = s + jitter
            w[f"d3{edge}"] = scale3 * s + jitter
        windows.append(w)
    return leads, windows


def test_isf_recovered_from_synthetic_kicks():
    leads, windows = kick_train()
    theta, dphi = isf.phase_steps(leads, windows, T, 2)
    th, g = isf.isf_from_steps(theta, dphi, Q, Q_MAX)
    np.testing.assert_allclose(g, gamma_true(th), rtol=0, atol=0.01)
    rms, dc = isf.gamma_stats(th, g)
    fine = np.linspace(0, 2 * math.pi, 10000, endpoint=False)
    assert rms == pytest.approx(np.sqrt(np.mean(gamma_true(fine) ** 2)), rel=0.02)
    assert dc == pytest.approx(0.12, rel=0.03)
    # the peak sits where Gamma's does (a swapped edge, a half-cycle shift, would move it by pi)
    assert abs(th[np.argmax(g)] - 0.3) < 0.3


def test_sign_and_factor_two():
    leads, windows = kick_train()
    theta, dphi = isf.phase_steps(leads, windows, T, 2)
    _, g = isf.isf_from_steps(theta, dphi, Q, Q_MAX)
    # an advance (crossings earlier) is a positive Gamma: the synthetic shifts are negative where Gamma > 0
    assert isf.gamma_stats(theta, g)[1] > 0.1
    # copy 3 has twice the kick: same Gamma with 2q
    theta3, dphi3 = isf.phase_steps(leads, windows, T, 3)
    _, g3 = isf.isf_from_steps(theta3, dphi3, 2 * Q, Q_MAX)
    np.testing.assert_allclose(g3, g, rtol=1e-9, atol=1e-9 * np.max(np.abs(g)))
    # a Gamma of the other sign gives a negative dc and a peak of the other sign
    neg = kick_train(gamma=lambda th: -gamma_true(th))
    t_n, d_n = isf.phase_steps(*neg, T, 2)
    _, g_n = isf.isf_from_steps(t_n, d_n, Q, Q_MAX)
    assert isf.gamma_stats(t_n, g_n)[1] == pytest.approx(-isf.gamma_stats(theta, g)[1], rel=1e-6, abs=0)


def test_phase_reference_half_cycle_changes_result():
    """Measuring the lead from the falling crossing (half a cycle off) must not give the same ISF."""
    leads, windows = kick_train()
    theta, dphi = isf.phase_steps(leads, windows, T, 2)
    shifted, _ = isf.phase_steps([x + T / 2 for x in leads], windows, T, 2)
    _, g = isf.isf_from_steps(theta, dphi, Q, Q_MAX)
    th_s, g_s = isf.isf_from_steps(shifted, dphi, Q, Q_MAX)
    assert abs(th_s[np.argmax(g_s)] - 0.3) > 2.0


def test_phase_noise_hand_value():
    # Gamma_rms = 1 with i_n^2 = 1e-22 A^2/Hz, q_max = 1 pC, 1 MHz:
    # 10 log10(1e-22 / (2 * 1e-24 * (2 pi 1e6)^2)) = -118.97 dBc/Hz
    assert float(isf.phase_noise_dbc(1e6, 1e-22, 1e-12)) == pytest.approx(-118.97, abs=0.01)
    # 1/f^2: 20 dB a decade; twice q_max: -6.02 dB
    assert float(isf.phase_noise_dbc(1e7, 1e-22, 1e-12)) == pytest.approx(-138.97, abs=0.01)
    assert float(isf.phase_noise_dbc(1e6, 1e-22, 2e-12)) == pytest.approx(-118.97 - 6.02, abs=0.01)


def test_kick_charge():
    # a trapezoid of 1 ps rise and fall and 2 ps flat top carries i * 3 ps
    assert isf.kick_charge(2e-3) == pytest.approx(6e-15, rel=1e-12, abs=0)


def test_q_max():
    # C_tank = 2 / (w^2 L): 4 GHz, 1.5 nH -> 2.111 pF; times 0.6 V
    w = 2 * math.pi * 4e9
    assert isf.q_max_from(4e9, 1.5e-9, 0.6) == pytest.approx(2 / (w * w * 1.5e-9) * 0.6, rel=1e-12, abs=0)
    assert isf.q_max_from(4e9, 1.5e-9, 0.6) == pytest.approx(1.2665e-12, rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        isf.q_max_from(4e9, 0, 0.6)


def test_white_density_correlation():
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s = np.full(16, 1e-22)
    # uncorrelated nodes: S_d = S_a + S_b -> W = <cos^2> S + <cos^2> S = S
    w, _, _ = isf.white_density(th, g, pts, s, s, 2 * s, 0.0)
    assert w == pytest.approx(1e-22, rel=0.01, abs=0)
    # fully anticorrelated (differential) noise: S_d = 4 S -> W = 2 S
    w, _, _ = isf.white_density(th, g, pts, s, s, 4 * s, 0.0)
    assert w == pytest.approx(2e-22, rel=0.01, abs=0)
    # common-mode noise (S_d = 0) into an odd ISF cancels
    w, _, _ = isf.white_density(th, g, pts, s, s, 0 * s, 0.0)
    assert abs(w) < 1e-3 * 1e-22
    # noise into ta alone: <cos^2> S = S / 2 (tb's density is not ta's)
    w, _, _ = isf.white_density(th, g, pts, s, 0 * s, s, 0.0)
    assert w == pytest.approx(0.5e-22, rel=0.01, abs=0)
    # noise into tb alone, over part of the cycle, with an ISF whose two nodes differ (Gb = 0.5 - cos):
    # <(0.5 - cos)^2 (1 + cos)> S = 0.25 S (with Ga in place of Gb: 1.25 S)
    g2 = 0.5 + np.cos(th)
    s_b = 1e-22 * (1 + np.cos(pts))
    w, _, _ = isf.white_density(th, g2, pts, 0 * s, s_b, s_b, 0.0)
    assert w == pytest.approx(0.25e-22, rel=0.03, abs=0)
    # the coil (ta into tb): <(Ga - Gb)^2> S_c = 2 S_c
    w, wd, wc = isf.white_density(th, g, pts, 0 * s, 0 * s, 0 * s, 1e-22)
    assert wc == pytest.approx(2e-22, rel=0.01, abs=0) and wd == 0 and w == pytest.approx(2e-22, rel=0.01, abs=0)


def one_node(s, node):
    """A device's (S_a, S_b, S_d) when its current reaches one node only."""
    zero = 0 * s
    return (s, zero, s) if node == "a" else (zero, s, s)


def test_lf_density_uses_the_dc():
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = 0.1 + np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s = np.full(16, 1e-20)
    # two devices, one into each node (uncorrelated): <Ga>^2 S + <Gb>^2 S = 0.02 S
    f, parts = isf.lf_density(th, g, pts, {"m1": one_node(s, "a"), "m2": one_node(s, "b")})
    assert f == pytest.approx(0.02 * 1e-20, rel=1e-6, abs=0)
    assert parts["m1"] == pytest.approx(0.01 * 1e-20, rel=1e-6, abs=0)
    # one device into both nodes in phase (common): <Ga + Gb>^2 S = 0.04 S
    f, _ = isf.lf_density(th, g, pts, {"m1": (s, s, 0 * s)})
    assert f == pytest.approx(0.04 * 1e-20, rel=1e-6, abs=0)
    # one device from ta into tb (differential): <Ga - Gb> = <2 cos> = 0
    f, _ = isf.lf_density(th, g, pts, {"m1": (s, s, 4 * s)})
    assert f < 1e-6 * 0.04 * 1e-20
    # twice the density, twice F; a device into ta alone: <Ga>^2 S
    f, _ = isf.lf_density(th, g, pts, {"m1": one_node(2 * s, "a")})
    assert f == pytest.approx(0.02 * 1e-20, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        isf.lf_density(th, g, pts, {})
    with pytest.raises(ValueError):
        isf.lf_density(th, g, pts, {"m1": (s[:8], s[:8], s[:8])})
    with pytest.raises(ValueError):
        isf.lf_density(th, g, pts, {"m1": (s, -s, s)})


def switched(s0, pts, split=lambda th: (1 + np.cos(th)) / 2):
    """A tail-like device: its current s0 (A^2/Hz) steered by the cycle, a fraction split(theta) into ta
    and the rest into tb, both drawn the same way: (S_a, S_b, S_d)."""
    x = split(pts)
    return x * x * s0, (1 - x) ** 2 * s0, (2 * x - 1) ** 2 * s0


def test_lf_density_of_a_current_switched_between_ta_and_tb():
    """The tail's current, steered from ta to tb by the pair, drives both nodes in phase at every instant:
    A = < Ga x + Gb (1 - x) >. With Ga = 0.1 + cos, Gb = 0.1 - cos and x = (1 + cos) / 2 that is
    < 0.1 + cos^2 > = 0.6: F = 0.36 S (less what linear interpolation between the 64 ISF points and the
    16 bias points takes off the fundamentals: 0.1 + 0.5 kappa(1, 64) kappa(1, 16)). A cycle-averaged
    correlation of the nodes' totals gives r = 1/3, G_a = G_b = 0.3: 0.24 S."""
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = 0.1 + np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s0 = np.full(16, 3e-21)
    sa, sb, sd = switched(s0, pts)
    k2 = kappa(1, 64) * kappa(1, 16)
    f, _ = isf.lf_density(th, g, pts, {"xtail": (sa, sb, sd)})
    assert f == pytest.approx((0.1 + 0.5 * k2) ** 2 * 3e-21, rel=1e-3, abs=0)
    assert f == pytest.approx(0.36 * 3e-21, rel=0.03, abs=0)
    # the same current switched the other way round (into ta when cos < 0): < 0.1 - cos^2 > = -0.4
    sa2, sb2, sd2 = switched(s0, pts, split=lambda th: (1 - np.cos(th)) / 2)
    f2, _ = isf.lf_density(th, g, pts, {"xtail": (sa2, sb2, sd2)})
    assert f2 == pytest.approx((0.1 - 0.5 * k2) ** 2 * 3e-21, rel=1e-3, abs=0)
    # where one node gets nothing the pair's correlation carries no sign (S_ab = 0 within rounding):
    # a rounding of either sign there must not flip the transfer
    x = (1 + np.cos(pts)) / 2
    dull = np.where(x < 1e-9)[0]
    assert len(dull) == 1
    sd_noisy = sd.copy()
    sd_noisy[dull] *= 1 + 1e-9
    f3, _ = isf.lf_density(th, g, pts, {"xtail": (sa, sb, sd_noisy)})
    assert f3 == pytest.approx(f, rel=1e-6, abs=0)
    # a hard switch (x = 1 where cos > 0): A = 0.1 + < |cos| > = 0.1 + 2 / pi
    sa4, sb4, sd4 = switched(s0, pts, split=lambda th: (np.cos(th) > 1e-9).astype(float))
    f4, _ = isf.lf_density(th, g, pts, {"xtail": (sa4, sb4, sd4)})
    fine = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    want = np.mean(isf.periodic(th, g, isf.GRID) * isf.periodic(fine, (np.cos(fine) > 1e-9).astype(float), isf.GRID)
                   + isf.periodic(th, g, isf.GRID + math.pi) * isf.periodic(fine, (np.cos(fine) <= 1e-9).astype(float), isf.GRID))
    assert f4 == pytest.approx(want ** 2 * 3e-21, rel=1e-6, abs=0)
    assert 0.5 < want < 0.8


def test_device_transfer_signs():
    # in phase, opposite, one node: the relative sign from Re S_ab
    ua, ub = isf.device_transfer([4.0], [1.0], [1.0])
    assert (ua[0], ub[0]) == (2.0, 1.0)
    ua, ub = isf.device_transfer([4.0], [1.0], [9.0])
    assert (ua[0], ub[0]) == (2.0, -1.0)
    # a transfer that turns over the cycle keeps its sign although .noise gives only densities
    u = np.array([[1, 0.2], [0.7, 0.7], [0.2, 1.0], [0, 1.0], [-0.2, 1.0], [-0.7, 0.7]])
    sa, sb = u[:, 0] ** 2, u[:, 1] ** 2
    sd = (u[:, 0] - u[:, 1]) ** 2
    ua, ub = isf.device_transfer(sa, sb, sd)
    np.testing.assert_allclose(np.abs(ua), np.abs(u[:, 0]), rtol=1e-12, atol=1e-12)
    sign = np.sign(ub[0]) * np.sign(u[0, 1])
    np.testing.assert_allclose(sign * ub, u[:, 1], rtol=1e-12, atol=1e-12)
    np.testing.assert_allclose(sign * ua, u[:, 0], rtol=1e-12, atol=1e-12)


def test_effective_isf_with_alpha():
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    # noise only where cos > 0 (alpha = 1 there, 0 elsewhere): Gamma_eff_rms^2 = 1/4, Gamma_eff_dc = 1/pi
    s = np.where(np.cos(pts) > 0, 1.0, 0.0)
    rms, dc = isf.effective_isf(th, g, pts, s, s)
    assert rms == pytest.approx(0.5, rel=0.1)
    assert dc == pytest.approx(1 / math.pi, rel=0.1)
    # a density (1 + cos)^2 / 4: alpha = (1 + cos) / 2, the root of the density's ratio:
    # Gamma_eff_rms^2 = < cos^2 (1 + cos)^2 > / 4 = 7 / 32, Gamma_eff_dc = < cos (1 + cos) > / 2 = 1 / 4
    s = (1 + np.cos(pts)) ** 2 / 4
    rms, dc = isf.effective_isf(th, g, pts, s, s)
    assert rms == pytest.approx(math.sqrt(7 / 32), rel=0.015, abs=0)
    assert dc == pytest.approx(0.25, rel=0.03, abs=0)


def test_linearity_and_coverage_fail():
    leads, windows = kick_train(scale3=2.3)
    noise = synthetic_noise()
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    with pytest.raises(ValueError, match="linearity"):
        isf.estimate(osc, [(leads, windows)], Q, 32, noise, pts)
    with pytest.raises(ValueError, match="gap"):
        isf.check_coverage(np.linspace(0, math.pi, 32), 32)


S_W = 1e-22          # white density into each node (A^2/Hz), uncorrelated nodes
S_C = 4e-23          # the coil's
S_TAIL = 2e-22       # the switched device's low-frequency density at 1 MHz (1/f)
S_ONE = 1e-21        # a device into ta alone, flat


def synthetic_noise(s_tail=S_TAIL, s_one=S_ONE):
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s = np.full(16, S_W)
    lf_devices, lf_totals = {}, {}
    for f in isf.LF_FREQS:
        devs = {"xv.xtail": switched(np.full(16, s_tail * 1e6 / f), pts),
                "xv.xpa": one_node(np.full(16, s_one), "a")}
        lf_devices[f] = devs
        lf_totals[f] = {o: sum(d[i] for d in devs.values()) for i, o in enumerate("abd")}
    return {"coil": S_C, "l_coil": 1.5e-9, "white": {"a": s, "b": s, "d": 2 * s},
            "lf": lf_totals, "lf_devices": lf_devices, "vtl": s}


def test_parse_lf_devices_and_their_sum(tmp_path):
    """The deck's per-device raw files: read back, checked against the printed totals; a missing file,
    a missing device or a total they do not give fails."""
    def write(folder, k, out, devices):
        names = list(devices)
        lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
                 f"No. Variables: {len(names) + 2}", "No. Points: 6", "Variables:", "\t0\tfrequency\tfrequency"]
        lines += [f"\t{i + 1}\tonoise.m.{n}\tvoltage-density" for i, n in enumerate(names)]
        lines += [f"\t{len(names) + 1}\tonoise_spectrum\tvoltage-density", "Values:"]
        for j, f in enumerate((1e4, 1e5, 1e6, 1e7, 1e8, 1e9)):
            vals = [math.sqrt(devices[n] * 1e6 / f) for n in names]
            lines.append(f" {j}\t{f:.15e}")
            lines += [f"\t{v:.15e}" for v in vals + [math.sqrt(sum(x * x for x in vals))]]
        (folder / f"nz_{out}_{k}.raw").write_text("\n".join(lines) + "\n")

    for k in range(16):
        for out, (m1, m2) in {"a": (4e-22, 1e-22), "b": (9e-22, 0.0), "d": (1e-22, 1e-22)}.items():
            write(tmp_path, k, out, {"xv.xtail": m1 * (1 + k), "xv.xpa": m2})
    got = isf.parse_lf_devices(tmp_path, 16)
    sa, sb, sd = got[1e5]["xv.xtail"]
    assert sa[3] == pytest.approx(4e-22 * 4 * 10, rel=1e-9, abs=0)
    assert sb[0] == pytest.approx(9e-22 * 10, rel=1e-9, abs=0)
    assert sd[15] == pytest.approx(1e-22 * 16 * 10, rel=1e-9, abs=0)
    totals = {f: {o: sum(v[i] for v in got[f].values()) for i, o in enumerate("abd")} for f in got}
    isf.check_lf_devices(got, totals)
    totals[1e6]["b"] = totals[1e6]["b"] * 1.05
    with pytest.raises(ValueError, match="add up"):
        isf.check_lf_devices(got, totals)
    (tmp_path / "nz_d_7.raw").unlink()
    with pytest.raises(ValueError):
        isf.parse_lf_devices(tmp_path, 16)
    write(tmp_path, 7, "d", {"xv.xtail": 1e-22})            # a device short
    with pytest.raises(ValueError, match="differ"):
        isf.parse_lf_devices(tmp_path, 16)


def write_noise_raw(path, vectors, freqs=(1e4, 1e5, 1e6, 1e7, 1e8, 1e9)):
    """A noise1 plot in ngspice's ASCII raw format: {vector name: density (A^2/Hz) at 1 MHz, 1/f}."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(freqs)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{i + 1}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines.append("Values:")
    for j, f in enumerate(freqs):
        lines.append(f" {j}\t{f:.15e}")
        lines += [f"\t{math.sqrt(vectors[n] * 1e6 / f):.15e}" for n in names]
    path.write_text("\n".join(lines) + "\n")


def test_noise_sources_are_the_generators():
    dev = "onoise.m.xv.xpa.msky130_fd_pr__pfet_01v8_lvt"
    v = {"inoise_spectrum": np.array([1.0]), dev: np.array([5e-11]), dev + ".id": np.array([3e-11]),
         dev + ".igs": np.array([4e-11]), "onoise_r.xv.xrref.rbody": np.array([2e-11]),
         "onoise_r.xv.xc.rbody": np.array([1e-11]), "onoise_r.xv.xc.rbody_thermal": np.array([1e-11]),
         "onoise_spectrum": np.array([1.0])}
    got = isf.noise_sources(v)
    assert set(got) == {"xv.xpa.msky130_fd_pr__pfet_01v8_lvt.id", "xv.xpa.msky130_fd_pr__pfet_01v8_lvt.igs",
                        "xv.xrref.rbody", "xv.xc.rbody_thermal"}
    assert got["xv.xpa.msky130_fd_pr__pfet_01v8_lvt.igs"][0] == pytest.approx(16e-22, rel=1e-9, abs=0)
    assert got["xv.xrref.rbody"][0] == pytest.approx(4e-22, rel=1e-9, abs=0)
    assert isf.device_of("xv.xpa.msky130_fd_pr__pfet_01v8_lvt.igs") == "xv.xpa.msky130_fd_pr__pfet_01v8_lvt"
    assert isf.device_of("xv.xc.rbody_thermal") == "xv.xc.rbody"
    # generators that do not add up to their device: a garbled plot
    v[dev + ".igs"] = np.array([3e-11])
    with pytest.raises(ValueError, match="add up"):
        isf.noise_sources(v)
    with pytest.raises(ValueError):
        isf.noise_sources({"onoise_spectrum": np.array([1.0])})


def test_one_devices_generators_on_different_paths_are_independent(tmp_path):
    """A pair PMOS: its drain current noise into ta, its gate's into tb (.noise: S_a, S_b both large,
    no correlation). Its generators count as two independent sources: <Ga>^2 S + <Gb>^2 S = 0.02 S with
    Ga = 0.1 + cos; taken as one coherent device it would give (<Ga> + <Gb>)^2 S = 0.04 S."""
    dev = "onoise.m.xv.xpa.msky130_fd_pr__pfet_01v8_lvt"
    s = 1e-21
    for k in range(16):
        for out, (sid, sig) in {"a": (s, 0.0), "b": (0.0, s), "d": (s, s)}.items():
            write_noise_raw(tmp_path / f"nz_{out}_{k}.raw",
                            {dev: sid + sig, dev + ".id": sid, dev + ".igs": sig, "onoise_spectrum": sid + sig})
    got = isf.parse_lf_devices(tmp_path, 16)
    assert set(got[1e6]) == {"xv.xpa.msky130_fd_pr__pfet_01v8_lvt.id", "xv.xpa.msky130_fd_pr__pfet_01v8_lvt.igs"}
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    f, _ = isf.lf_density(th, 0.1 + np.cos(th), pts, got[1e6])
    assert f == pytest.approx(0.02 * s, rel=1e-6, abs=0)
    f, _ = isf.lf_density(th, 0.1 + np.cos(th), pts, got[1e4])
    assert f == pytest.approx(0.02 * s * 100, rel=1e-6, abs=0)


def test_estimate_end_to_end():
    leads, windows = kick_train()
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    r = isf.estimate(osc, [(leads, windows)], Q, 32, synthetic_noise(), pts)
    assert r["linearity"] == pytest.approx(2.0, rel=1e-6, abs=0)
    q_max = isf.q_max_from(1 / T, 1.5e-9, 0.55)
    assert r["q_max_c"] == pytest.approx(q_max, rel=1e-9, abs=0)
    assert r["q_kick_c"] == pytest.approx(Q, rel=1e-12, abs=0)
    assert r["v_swing_v"] == pytest.approx(0.55, rel=1e-12, abs=0)
    # the ISF is normalised to the measured q_max: Gamma scales with it, L does not
    assert r["gamma_rms"] == pytest.approx(np.sqrt(np.mean(gamma_true(np.linspace(0, 6.283, 999)) ** 2))
                                           * q_max / Q_MAX, rel=0.03, abs=0)
    assert r["gamma_dc"] == pytest.approx(0.12 * q_max / Q_MAX, rel=0.03, abs=0)
    assert r["l_dbc_hz_array"].shape == isf.DF_HZ.shape


def test_estimate_phase_noise_known_answer():
    """L(df) worked by hand from the synthetic ISF (Gamma_a = 0.12 + 0.8 cos(theta - 0.3) + 0.15 sin 2theta,
    Gamma_b its half cycle on) and the synthetic noise, q_max = Q_MAX (the kicks' normalisation):
      white, devices: (<Ga^2> + <Gb^2>) S_W, <Ga^2> = <Gb^2> = 0.0144 + 0.32 + 0.01125;
      white, coil: <(Ga - Gb)^2> S_C = 1.28 S_C;
      low frequency: the switched device, x = (1 + cos) / 2: A = 0.12 + 0.4 cos(0.3);
      the device into ta: A = <Ga> = 0.12;
      L = 10 log10( density / (2 Q_MAX^2 (2 pi df)^2) ),
    each harmonic n less what linear interpolation between the 32 kicks (and the 16 bias points) takes
    off it: kappa(n, 32) (kappa(1, 16))."""
    leads, windows = kick_train()
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    r = isf.estimate(osc, [(leads, windows)], Q, 32, synthetic_noise(), pts)
    RTOL = 0.003
    k1, k2 = kappa(1, 32), kappa(2, 32)
    g2 = 0.0144 + 0.32 * k1 ** 2 + 0.01125 * k2 ** 2
    w_dev, w_coil = 2 * g2 * S_W, 1.28 * k1 ** 2 * S_C
    a_tail, a_one = 0.12 + 0.4 * math.cos(0.3) * k1 * kappa(1, 16), 0.12

    def lf(df):
        return a_tail ** 2 * S_TAIL * 1e6 / df + a_one ** 2 * S_ONE

    def lin(db):
        return 10 ** (np.asarray(db) / 10)

    def want(density, df):
        return density / (2 * Q_MAX ** 2 * (2 * math.pi * df) ** 2)
    parts = r["parts_1mhz_dbc_hz"]
    assert lin(parts["devices_white"]) == pytest.approx(want(w_dev, 1e6), rel=RTOL, abs=0)
    assert lin(parts["coil_white"]) == pytest.approx(want(w_coil, 1e6), rel=RTOL, abs=0)
    assert lin(parts["low_frequency"]) == pytest.approx(want(lf(1e6), 1e6), rel=RTOL, abs=0)
    assert r["white_a2_hz"] == pytest.approx((w_dev + w_coil) * (q_max_ratio := r["q_max_c"] / Q_MAX) ** 2,
                                             rel=RTOL, abs=0)
    assert r["lf_a2_hz"][isf.LF_FREQS.index(1e6)] == pytest.approx(lf(1e6) * q_max_ratio ** 2, rel=RTOL, abs=0)
    for df in (1e4, 1e5, 1e6, 1e7, 1e8):
        assert lin(r["l_dbc_hz"](df)) == pytest.approx(want(w_dev + w_coil + lf(df), df), rel=RTOL, abs=0)
    assert lin(r["l_1mhz_dbc_hz"]) == pytest.approx(want(w_dev + w_coil + lf(1e6), 1e6), rel=RTOL, abs=0)
    # the 1/f^3 corner: lf(f) = W
    # the switched device carries its share
    share = dict(r["lf_share_1mhz"])
    assert share["xv.xtail"] == pytest.approx(a_tail ** 2 * S_TAIL / lf(1e6), rel=RTOL, abs=0)
    assert r["lf_share_1mhz"][0][0] == "xv.xtail"
    # twice the tail's density: its part twice (not root 2)
    r2 = isf.estimate(osc, [(leads, windows)], Q, 32, synthetic_noise(s_tail=2 * S_TAIL), pts)
    assert lin(r2["parts_1mhz_dbc_hz"]["low_frequency"]) == pytest.approx(
        want(lf(1e6) + a_tail ** 2 * S_TAIL, 1e6), rel=RTOL, abs=0)
    # between the decade points a power law is followed (a pure 1/f: exact)
    r3 = isf.estimate(osc, [(leads, windows)], Q, 32, synthetic_noise(s_one=1e-40), pts)
    for df in (2e4, 3e5, 5e6):
        assert lin(r3["l_dbc_hz"](df)) == pytest.approx(want(w_dev + w_coil + a_tail ** 2 * S_TAIL * 1e6 / df, df),
                                                        rel=RTOL, abs=0)
    # the 1/f^3 corner, where the low-frequency density meets the white: the next point of 100 a decade
    f_c = a_tail ** 2 * S_TAIL * 1e6 / (w_dev + w_coil)
    assert f_c * (1 - RTOL) <= r3["f_1f3_hz"] <= f_c * 10 ** 0.01 * (1 + RTOL)
    # without the per-device densities, or with totals they do not give, it fails
    noise = synthetic_noise()
    del noise["lf_devices"]
    with pytest.raises(ValueError):
        isf.estimate(osc, [(leads, windows)], Q, 32, noise, pts)
    noise = synthetic_noise()
    noise["lf"][1e5]["a"] = noise["lf"][1e5]["a"] * 2
    with pytest.raises(ValueError, match="add up"):
        isf.estimate(osc, [(leads, windows)], Q, 32, noise, pts)


def noise_text(n=16, drop=None, garble=None):
    lines = ["NOISE_COIL f=3.9E+09 sc=6.7E-12", "COIL_Z f=3.9E+09 l_h=1.54E-09 rs_ohm=4.0"]
    for k in range(n):
        lines.append(f"NOISE_OP k={k} va=1.1 vb=1.1 vtl=0.33 ia=-0.0002")
        for out in "abd":
            for f in (1e4, 1e5, 1e6, 1e7, 1e8, 1e9):
                lines.append(f"NOISE_PT k={k} out={out} f={f:g} s=2E-11")
            lines.append(f"NOISE_W k={k} out={out} f=3.9E+09 s=2E-11")
    if drop is not None:
        lines = [x for x in lines if drop not in x]
    if garble is not None:
        lines = [x.replace(garble[0], garble[1]) for x in lines]
    return "\n".join(lines)


def test_parse_noise_squares_and_checks():
    got = isf.parse_noise(noise_text(), 16)
    assert got["coil"] == pytest.approx(6.7e-12 ** 2, rel=1e-9, abs=0)
    assert got["l_coil"] == pytest.approx(1.54e-9, rel=1e-9, abs=0)
    assert got["white"]["a"][3] == pytest.approx(4e-22, rel=1e-9, abs=0)
    assert got["lf"][1e5]["d"][15] == pytest.approx(4e-22, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(drop="NOISE_W k=7 out=b"), 16)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(garble=("s=2E-11", "s=nan")), 16)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(drop="COIL_Z"), 16)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(garble=("k=3 out=a f=10000 s=2E-11", "k=3 out=a f=10000 s=")), 16)


def kick_text(n=4, drop=None, garble=None, trains=1):
    """A run's printed lines; train c's leads are (j + 100 c) ps and its windows' t1 7.6 + c ns."""
    lines = ["ISF_OSC f_hz=3.9E+09 vta_min=0.47 vta_max=1.64 vtb_min=0.47 vtb_max=1.64"]
    for k in range(16):
        lines.append(f"ISF_BIAS k={k} t=7.0E-09 va=1.1 vb=1.1 vtl=0.41")
    for c in range(trains):
        for j in range(n):
            lines.append(f"ISF_KICK c={c} j={j} tk=8E-09 t0=7.9E-09 lead={(j + 100 * c) * 1e-12:g}")
        for j in range(n + 1):
            d = " ".join(f"d{k}{e}=-1E-14" for k in ((2, 3) if c == 0 else (2,)) for e in ("r1", "f1", "r2", "f2"))
            lines.append(f"ISF_WIN c={c} j={j} tw=7.5E-09 t1={7.6 + c:g}E-09 {d}")
    if drop is not None:
        lines = [x for x in lines if not x.startswith(drop)]
    if garble is not None:
        lines = [x.replace(garble[0], garble[1]) for x in lines]
    return "\n".join(lines)


def test_parse_kick_lines():
    leads, wins = isf.parse_kicks(kick_text(), 4)
    assert len(leads) == 4 and len(wins) == 5
    assert isf.parse_osc(kick_text())["f_hz"] == pytest.approx(3.9e9)
    assert len(isf.parse_bias(kick_text(), 16)[1]) == 16
    with pytest.raises(ValueError):
        isf.parse_kicks(kick_text(drop="ISF_WIN c=0 j=4"), 4)
    with pytest.raises(ValueError):
        isf.parse_kicks(kick_text(drop="ISF_KICK c=0 j=2"), 4)
    with pytest.raises(ValueError):
        isf.parse_kicks(kick_text(garble=("lead=", "lead ")), 4)
    with pytest.raises(ValueError):
        isf.parse_osc(kick_text(drop="ISF_OSC"))
    with pytest.raises(ValueError):
        isf.parse_bias(kick_text(drop="ISF_BIAS k=5"), 16)
    with pytest.raises(ValueError):
        isf.parse_osc(kick_text(garble=("vta_max=1.64", "vta_max=0.5")))   # no swing: not oscillating
    # a window with a missing field
    with pytest.raises(ValueError):
        leads, wins = isf.parse_kicks(kick_text(garble=(" d3f2=-1E-14", "")), 4)
        isf.phase_steps(leads, wins, T, 3)


def test_parse_kicks_picks_its_train():
    """One deck holds the trains' lines interleaved: each train gets its own, in order, whichever comes
    first in the text; a line without its train, or a train short of a kick, fails."""
    text = kick_text(trains=3)
    for c in range(3):
        leads, wins = isf.parse_kicks(text, 4, train=c)
        assert leads == pytest.approx([(j + 100 * c) * 1e-12 for j in range(4)], rel=1e-9)
        assert [w["t1"] for w in wins] == pytest.approx([(7.6 + c) * 1e-9] * 5, rel=1e-9)
        assert all("c" not in w for w in wins)
        assert (c == 0) == all("d3r1" in w for w in wins)
    backwards = "\n".join(reversed(text.splitlines()))
    assert isf.parse_kicks(backwards, 4, train=2)[0] == pytest.approx(isf.parse_kicks(text, 4, train=2)[0], rel=1e-12)
    with pytest.raises(ValueError, match="train 3"):
        isf.parse_kicks(text, 4, train=3)
    with pytest.raises(ValueError, match="train 1"):
        isf.parse_kicks(kick_text(trains=3, drop="ISF_KICK c=1 j=3"), 4, train=1)
    with pytest.raises(ValueError, match="without its train"):
        isf.parse_kicks(kick_text(trains=2, garble=("ISF_WIN c=1 j=2", "ISF_WIN j=2")), 4, train=0)


def test_deck_filling():
    text = isf.isf_deck(9, 0.9, T, 16, 8e-9, 2.06e-9, 4e-3, 5e-9, 50e-9, 7e-9)
    assert ".param bit3=1 bit2=0 bit1=0 bit0=1 vc=0.9" in text
    assert ".tran 1p 5e-08 0 1e-12" in text
    assert "let nk = 16" in text
    text = isf.noise_deck(6, 1.1, 4e9, [1.0] * 16, [1.2] * 16)
    assert ".param bit3=0 bit2=1 bit1=1 bit0=0 vc=1.1" in text
    assert "compose vbs values " + " ".join(["1.200000"] * 16) in text
    with pytest.raises(ValueError):
        isf.noise_deck(6, 1.1, 4e9, [1.0] * 4, [1.2] * 4)


# ---- the tank's two nodes apart, and the wiring of the decks -----------------------------------------

def test_estimate_white_noise_of_nodes_half_a_cycle_apart():
    """The circuit's symmetry gives tb the density of ta half a cycle on: S_b(theta) = S_a(theta + pi), not
    S_a(theta). With Gamma_a = 0.5 + cos, S_a = S0 (1 + cos), S_b = S0 (1 - cos), uncorrelated (S_d = S_a +
    S_b), the devices give W = <(0.5 + cos)^2 (1 + cos)> S0 + <(0.5 - cos)^2 (1 - cos)> S0 = 2.5 S0 (either node's
    weight taken from the other: 2.0 S0), less what linear interpolation between the 32 kicks and the 16 bias
    points takes off the fundamentals: 2 (0.25 + k1^2 / 2 + k1 k16 / 2) S0."""
    gamma = lambda th: 0.5 + np.cos(th)
    leads, windows = kick_train(gamma=gamma)
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    noise = synthetic_noise()
    s0 = 1e-22
    s_a, s_b = s0 * (1 + np.cos(pts)), s0 * (1 - np.cos(pts))
    noise["white"] = {"a": s_a, "b": s_b, "d": s_a + s_b}
    noise["coil"] = 1e-30                   # the coil's part kept out of the way (its L must be finite)
    r = isf.estimate(osc, [(leads, windows)], Q, 32, noise, pts)
    k1, k16 = kappa(1, 32), kappa(1, 16)
    ratio = r["q_max_c"] / Q_MAX            # Gamma is normalised to the measured q_max
    want = 2 * (0.25 + k1 ** 2 / 2 + k1 * k16 / 2) * s0 * ratio ** 2
    assert r["white_devices_a2_hz"] == pytest.approx(want, rel=0.01, abs=0)
    assert r["white_devices_a2_hz"] == pytest.approx(2.5 * s0 * ratio ** 2, rel=0.03, abs=0)
    assert r["white_coil_a2_hz"] < 1e-6 * want


def test_parse_noise_keeps_the_nodes_and_points_apart():
    text = noise_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(("NOISE_W", "NOISE_PT")):
            k = int(line.split("k=")[1].split()[0])
            out = line.split("out=")[1].split()[0]
            s = {"a": 1e-11, "b": 2e-11, "d": 3e-11}[out] * (1 + k)
            line = line.replace("s=2E-11", f"s={s:.6e}")
        lines.append(line)
    got = isf.parse_noise("\n".join(lines), 16)
    for out, s in {"a": 1e-11, "b": 2e-11, "d": 3e-11}.items():
        want = (s * (1 + np.arange(16))) ** 2
        np.testing.assert_allclose(got["white"][out], want, rtol=1e-6, atol=0)
        np.testing.assert_allclose(got["lf"][1e6][out], want, rtol=1e-6, atol=0)


def test_parse_bias_phases_and_columns():
    """ISF_BIAS k, in any order: theta_k = 2 pi k / n (from copy 1's rising crossing, as the deck takes the
    points: none is half a cycle off) and each node's own column."""
    rows = [f"ISF_BIAS k={k} t={7e-9 + k * 16e-12:.6e} va={1.1 + 0.01 * k:.4f} vb={0.9 - 0.01 * k:.4f} "
            f"vtl={0.3 + 0.001 * k:.4f}" for k in range(16)]
    text = "\n".join(rows[8:] + rows[:8])
    theta, va, vb, vtl = isf.parse_bias(text, 16)
    np.testing.assert_allclose(theta, 2 * math.pi * np.arange(16) / 16, rtol=0, atol=1e-15)
    np.testing.assert_allclose(va, 1.1 + 0.01 * np.arange(16), rtol=1e-12, atol=0)
    np.testing.assert_allclose(vb, 0.9 - 0.01 * np.arange(16), rtol=1e-12, atol=0)
    np.testing.assert_allclose(vtl, 0.3 + 0.001 * np.arange(16), rtol=1e-12, atol=0)


def deck_params(text, line_start):
    """{name: number} of the deck's one line that starts with line_start (.param a=1 b=2 ...)."""
    line = next(x for x in text.splitlines() if x.startswith(line_start))
    return {k: float(v) for k, v in (item.split("=") for item in line.split()[1:])}


def test_deck_filling_kick_charge_and_frequency():
    i_kick = 4.2e-3
    text = isf.isf_deck(9, 0.9, T, 16, 8e-9, 2.06e-9, i_kick, 5e-9, 50e-9, 7e-9)
    kick = deck_params(text, ".param nkick=")
    assert kick["ik1"] == pytest.approx(i_kick, rel=1e-9, abs=0)
    # the deck's pulse carries kick_charge's charge, ik1 (kw + kr)
    assert kick["ik1"] * (kick["kw"] + kick["kr"]) == pytest.approx(isf.kick_charge(i_kick), rel=1e-9, abs=0)
    assert deck_params(text, ".param tosc=")["tosc"] == pytest.approx(T, rel=1e-8, abs=0)
    assert f"let tp = {T:.12g}" in text
    text = isf.noise_deck(6, 1.1, 3.913e9, [1.0] * 8 + [1.1] * 8, [1.2] * 8 + [1.3] * 8)
    fosc = [x for x in text.splitlines() if x.startswith("let fosc = ")]
    assert len(fosc) == 1 and float(fosc[0].split("=")[1]) == pytest.approx(3.913e9, rel=1e-9, abs=0)
    assert "compose vas values " + " ".join(["1.000000"] * 8 + ["1.100000"] * 8) in text
    assert "compose vbs values " + " ".join(["1.200000"] * 8 + ["1.300000"] * 8) in text


@pytest.mark.parametrize("f_target", [None, 3.9e9])
def test_oscillator_noise_wires_its_decks(tmp_path, monkeypatch, f_target):
    """oscillator_noise without ngspice: the decks it writes and what it hands to estimate. The noise deck
    runs at the measured frequency and at the measured bias points (ta's voltages as vas, tb's as vbs, in k
    order, at theta_k = 2 pi k / N_BIAS); each kick deck's pulse carries the charge that estimate divides
    by, KICK_FRAC of q_max's estimate (the measured swing; 0.55 V when the settle run is skipped). The kick
    trains are one deck (isf/), its trains dtr = T / N_KICK apart, and estimate gets each train's own
    kicks (train c's leads are (j + 100 c) ps in the faked output)."""
    f_osc = 3.87e9
    bias = "\n".join(f"ISF_BIAS k={k} t=7e-09 va={1.1 + 0.4 * math.sin(2 * math.pi * k / 16):.6f} "
                     f"vb={1.1 - 0.4 * math.sin(2 * math.pi * k / 16):.6f} vtl=0.41" for k in range(16))
    osc_line = f"ISF_OSC f_hz={f_osc:.6e} vta_min=0.45 vta_max=1.65 vtb_min=0.46 vtb_max=1.64"
    decks, handed = {}, {}
    per_train = isf.N_KICK // isf.N_TRAINS

    def run(deck, folder, name, corner):
        decks[Path(folder).name] = deck
        if name == "vco_noise":
            return noise_text()
        if deck_params(deck, ".param nkick=")["nkick"] == 0:
            return osc_line + "\n" + bias
        return osc_line + "\n" + bias + "\n" + kick_text(n=per_train, trains=isf.N_TRAINS).split("\n", 17)[-1]

    def estimate(osc, lw, q, n_kick, noise, theta_pts, linearity=True):
        handed.update(osc=osc, lw=lw, q=q, n_kick=n_kick, theta=theta_pts, linearity=linearity)
        return {}
    monkeypatch.setattr(isf, "_run", run)
    monkeypatch.setattr(isf, "parse_lf_devices", lambda folder, n: {})
    monkeypatch.setattr(isf, "estimate", estimate)
    isf.oscillator_noise(tmp_path, "tt", 9, 0.9, f_target=f_target, parallel=1)
    assert set(decks) == {"noise", "isf"} | ({"settle"} if f_target is None else set())
    noise = decks["noise"]
    fosc = float(next(x for x in noise.splitlines() if x.startswith("let fosc = ")).split("=")[1])
    assert fosc == pytest.approx(f_osc, rel=1e-6, abs=0)
    k = np.arange(16)
    vas = [float(x) for x in next(x for x in noise.splitlines() if x.startswith("compose vas values")).split()[3:]]
    vbs = [float(x) for x in next(x for x in noise.splitlines() if x.startswith("compose vbs values")).split()[3:]]
    np.testing.assert_allclose(vas, 1.1 + 0.4 * np.sin(2 * math.pi * k / 16), rtol=0, atol=2e-6)
    np.testing.assert_allclose(vbs, 1.1 - 0.4 * np.sin(2 * math.pi * k / 16), rtol=0, atol=2e-6)
    np.testing.assert_allclose(handed["theta"], 2 * math.pi * k / 16, rtol=0, atol=1e-15)
    assert handed["osc"]["f_hz"] == pytest.approx(f_osc, rel=1e-6, abs=0)
    f_est = f_osc if f_target is None else f_target
    swing = 0.6 if f_target is None else 0.55
    q = isf.KICK_FRAC * isf.q_max_from(f_est, isf.L_COIL_NOMINAL, swing)
    assert handed["q"] == pytest.approx(q, rel=1e-9, abs=0)
    kick = deck_params(decks["isf"], ".param nkick=")
    assert kick["nkick"] == per_train
    assert kick["dtr"] == pytest.approx(1 / f_est / isf.N_KICK, rel=1e-8, abs=0)
    assert kick["ik1"] * (kick["kw"] + kick["kr"]) == pytest.approx(handed["q"], rel=1e-6, abs=0)
    assert deck_params(decks["isf"], ".param tosc=")["tosc"] == pytest.approx(1 / f_est, rel=1e-8, abs=0)
    assert "foreach c 2 4 5 6" in decks["isf"].splitlines()
    assert len(handed["lw"]) == isf.N_TRAINS
    for c, (leads, wins) in enumerate(handed["lw"]):
        assert leads == pytest.approx([(j + 100 * c) * 1e-12 for j in range(per_train)], rel=1e-9)
        assert len(wins) == per_train + 1
    if f_target is None:
        settle = decks["settle"]
        assert "foreach c 2" in settle.splitlines()
        assert not any(x.startswith(("Xv4 ", "Ik4 ", "Xv6 ")) for x in settle.splitlines())
# ---- the linearity copy (copy 3, 2q) in one deck of the kick train only ----

def deck_pairs(leads, windows, n_dec=4, with_copy3=(0,), scale3=None):
    """Each deck's kicks with a window just before and just after each (so that each deck's steps are
    exactly its kicks' steps), copy 3 only in with_copy3."""
    out = []
    for d in range(n_dec):
        idx = list(range(d, len(leads), n_dec))
        ls, ws = [leads[j] for j in idx], []
        # windows: cumulative shifts of this deck's own kicks only
        shifts2, shifts3 = [0.0], [0.0]
        for j in idx:
            s2 = windows[j + 1]["d2r1"] - windows[j]["d2r1"]
            s3 = windows[j + 1]["d3r1"] - windows[j]["d3r1"]
            shifts2.append(shifts2[-1] + s2)
            shifts3.append(shifts3[-1] + (s3 if scale3 is None else scale3 * s2))
        for k, (a, b) in enumerate(zip(shifts2, shifts3)):
            w = {"j": k}
            for edge in ("r1", "f1", "r2", "f2"):
                w[f"d2{edge}"] = a
                if d in with_copy3:
                    w[f"d3{edge}"] = b
            ws.append(w)
        out.append((ls, ws))
    return out


def test_linearity_from_the_one_deck_with_copy_3():
    leads, windows = kick_train()
    noise = synthetic_noise()
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    whole = isf.estimate(osc, [(leads, windows)], Q, 32, noise, pts)
    split = isf.estimate(osc, deck_pairs(leads, windows), Q, 32, noise, pts)
    # the same ISF (copy 2 in every deck) and the same 2.0 from deck 0's eight kicks
    assert split["linearity"] == pytest.approx(2.0, rel=1e-6, abs=0)
    assert split["gamma_rms"] == pytest.approx(whole["gamma_rms"], rel=1e-6, abs=0)
    assert split["l_1mhz_dbc_hz"] == pytest.approx(whole["l_1mhz_dbc_hz"], rel=1e-9, abs=0)
    # copy 3 off by 15 % in the one deck that has it fails; off in a deck without it cannot be seen
    with pytest.raises(ValueError, match="linearity"):
        isf.estimate(osc, deck_pairs(leads, windows, scale3=2.3), Q, 32, noise, pts)
    # no deck with copy 3: unchecked, which fails, unless the caller checked it on another run
    with pytest.raises(ValueError, match="copy 3"):
        isf.estimate(osc, deck_pairs(leads, windows, with_copy3=()), Q, 32, noise, pts)
    other = isf.estimate(osc, deck_pairs(leads, windows, with_copy3=()), Q, 32, noise, pts, linearity=False)
    assert other["linearity"] is None and other["gamma_rms"] == pytest.approx(whole["gamma_rms"], rel=1e-6, abs=0)
    # copy 3 in a train run without the check: garbled, fails
    with pytest.raises(ValueError, match="copy 3"):
        isf.estimate(osc, deck_pairs(leads, windows), Q, 32, noise, pts, linearity=False)
    # copy 3's fields in some windows of a deck only: garbled, fails
    pairs = deck_pairs(leads, windows)
    ls, ws = pairs[0]
    ws[3] = {k: v for k, v in ws[3].items() if not k.startswith("d3")}
    with pytest.raises(ValueError):
        isf.estimate(osc, pairs, Q, 32, noise, pts)


def test_deck_trains(tmp_path, monkeypatch):
    """The deck's four trains: copies 2, 4, 5, 6 each kicked d x dtr later than train 0; trains False
    leaves copy 2 alone (the settling run); a deck without its markers fails."""
    text = isf.isf_deck(9, 0.9, T, 8, 8e-9, 6.14e-9, 4e-3, 5e-9, 50e-9, 7e-9, dtr=T / 32)
    lines = text.splitlines()
    for d, c in enumerate(isf.TRAIN_COPIES):
        kick = next(x for x in lines if x.startswith(f"Ik{c} "))
        assert f"0 ta{c} pulse(0 {{ik1}}" in kick
        assert ("{tk0}" in kick) if d == 0 else (f"{{tk0+{d}*dtr}}" in kick)
        assert any(x.startswith(f"Xv{c} ") for x in lines)
    assert deck_params(text, ".param nkick=")["dtr"] == pytest.approx(T / 32, rel=1e-8, abs=0)
    assert f"let dtr = {T / 32:.12g}" in lines
    # by default the trains sit a 32nd of a period apart (N_KICK = 32: every phase of the cycle once)
    default = isf.isf_deck(9, 0.9, T, 8, 8e-9, 6.14e-9, 4e-3, 5e-9, 50e-9, 7e-9)
    assert deck_params(default, ".param nkick=")["dtr"] == pytest.approx(T / isf.N_KICK, rel=1e-8, abs=0)
    assert isf.N_KICK == 32 and isf.N_TRAINS == 4
    one = isf.isf_deck(9, 0.9, T, 0, 8e-9, 6.14e-9, 0.0, 5e-9, 9e-9, 7e-9, linearity=False, trains=False)
    assert "foreach c 2" in one.splitlines() and "Xv2 " in one
    assert not any(x.startswith(("Xv4 ", "Xv5 ", "Xv6 ", "Ik5 ")) for x in one.splitlines())
    plain = tmp_path / "vco_isf.sp"
    plain.write_text(re.sub(r"(?m)^\* @trains-(begin|end).*$", "* trains", isf.ISF_DECK.read_text()))
    monkeypatch.setattr(isf, "ISF_DECK", plain)
    with pytest.raises(ValueError, match="trains"):
        isf.isf_deck(9, 0.9, T, 0, 8e-9, 6.14e-9, 0.0, 5e-9, 9e-9, 7e-9, linearity=False, trains=False)


def test_deck_without_copy_3(tmp_path, monkeypatch):
    with_3 = isf.isf_deck(9, 0.9, T, 8, 8e-9, 2.06e-9, 4e-3, 5e-9, 50e-9, 7e-9)
    without = isf.isf_deck(9, 0.9, T, 8, 8e-9, 2.06e-9, 4e-3, 5e-9, 50e-9, 7e-9, linearity=False)
    assert "Xv3 " in with_3 and "Ik3 " in with_3 and "let lin = 1" in with_3
    netlist = [line for line in without.split(".control")[0].splitlines() if not line.startswith("*")]
    assert not any("ta3" in line or "Ik3" in line for line in netlist) and "let lin = 0" in without
    assert "Xv2 " in without and "Ik2 " in without
    # a deck whose markers are gone can't have copy 3 taken out: fails
    plain = tmp_path / "vco_isf.sp"
    plain.write_text(re.sub(r"(?m)^\* @copy3-(begin|end).*$", "* copy 3", isf.ISF_DECK.read_text()))
    monkeypatch.setattr(isf, "ISF_DECK", plain)
    with pytest.raises(ValueError, match="copy3"):
        isf.isf_deck(9, 0.9, T, 8, 8e-9, 2.06e-9, 4e-3, 5e-9, 50e-9, 7e-9, linearity=False)
