"""dilaro.isf: the ISF from a kick train, the phase-noise arithmetic, and the decks' lines.

Known answers come from synthetic kick trains: crossing-time shifts made from a known Gamma(theta),
which the arithmetic must give back; garbled or missing lines must raise."""

import math

import numpy as np
import pytest

from dilaro import isf

T = 1 / 3.9e9
Q_MAX = 1.25e-12
Q = 0.01 * Q_MAX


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
    np.testing.assert_allclose(g3, g, atol=1e-9)
    # a Gamma of the other sign gives a negative dc and a peak of the other sign
    neg = kick_train(gamma=lambda th: -gamma_true(th))
    t_n, d_n = isf.phase_steps(*neg, T, 2)
    _, g_n = isf.isf_from_steps(t_n, d_n, Q, Q_MAX)
    assert isf.gamma_stats(t_n, g_n)[1] == pytest.approx(-isf.gamma_stats(theta, g)[1], rel=1e-6)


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


def test_q_max():
    # C_tank = 2 / (w^2 L): 4 GHz, 1.5 nH -> 2.111 pF; times 0.6 V
    w = 2 * math.pi * 4e9
    assert isf.q_max_from(4e9, 1.5e-9, 0.6) == pytest.approx(2 / (w * w * 1.5e-9) * 0.6, rel=1e-12)
    assert isf.q_max_from(4e9, 1.5e-9, 0.6) == pytest.approx(1.2665e-12, rel=1e-3)
    with pytest.raises(ValueError):
        isf.q_max_from(4e9, 0, 0.6)


def test_white_density_correlation():
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s = np.full(16, 1e-22)
    # uncorrelated nodes: S_d = S_a + S_b -> W = <cos^2> S + <cos^2> S = S
    w, _, _ = isf.white_density(th, g, pts, s, s, 2 * s, 0.0)
    assert w == pytest.approx(1e-22, rel=0.01)
    # fully anticorrelated (differential) noise: S_d = 4 S -> W = 2 S
    w, _, _ = isf.white_density(th, g, pts, s, s, 4 * s, 0.0)
    assert w == pytest.approx(2e-22, rel=0.01)
    # common-mode noise (S_d = 0) into an odd ISF cancels
    w, _, _ = isf.white_density(th, g, pts, s, s, 0 * s, 0.0)
    assert abs(w) < 1e-25
    # the coil (ta into tb): <(Ga - Gb)^2> S_c = 2 S_c
    w, wd, wc = isf.white_density(th, g, pts, 0 * s, 0 * s, 0 * s, 1e-22)
    assert wc == pytest.approx(2e-22, rel=0.01) and wd == 0


def test_lf_density_uses_the_dc():
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = 0.1 + np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s = np.full(16, 1e-20)
    assert isf.lf_density(th, g, pts, s, s, 2 * s) == pytest.approx(0.02 * 1e-20, rel=0.02)   # uncorrelated
    assert isf.lf_density(th, g, pts, s, s, 0 * s) == pytest.approx(0.04 * 1e-20, rel=0.02)   # common
    assert isf.lf_density(th, g, pts, s, s, 4 * s) == pytest.approx(0.0, abs=1e-24)           # differential


def test_effective_isf_with_alpha():
    th = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    g = np.cos(th)
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    # noise only where cos > 0 (alpha = 1 there, 0 elsewhere): Gamma_eff_rms^2 = 1/4, Gamma_eff_dc = 1/pi
    s = np.where(np.cos(pts) > 0, 1.0, 0.0)
    rms, dc = isf.effective_isf(th, g, pts, s, s)
    assert rms == pytest.approx(0.5, rel=0.1)
    assert dc == pytest.approx(1 / math.pi, rel=0.1)


def test_linearity_and_coverage_fail():
    leads, windows = kick_train(scale3=2.3)
    noise = synthetic_noise()
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    with pytest.raises(ValueError, match="linearity"):
        isf.estimate(osc, [(leads, windows)], Q, 32, noise, pts)
    with pytest.raises(ValueError, match="gap"):
        isf.check_coverage(np.linspace(0, math.pi, 32), 32)


def synthetic_noise():
    s = np.full(16, 1e-22)
    return {"coil": 4e-23, "l_coil": 1.5e-9, "white": {"a": s, "b": s, "d": 2 * s},
            "lf": {f: {"a": s * (1 + 1e5 / f), "b": s * (1 + 1e5 / f), "d": 2 * s * (1 + 1e5 / f)}
                   for f in isf.LF_FREQS}, "vtl": s}


def test_estimate_end_to_end():
    leads, windows = kick_train()
    osc = {"f_hz": 1 / T, "vta_min": 0.5, "vta_max": 1.6}
    pts = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    r = isf.estimate(osc, [(leads, windows)], Q, 32, synthetic_noise(), pts)
    assert r["linearity"] == pytest.approx(2.0, rel=1e-6)
    q_max = isf.q_max_from(1 / T, 1.5e-9, 0.55)
    # the ISF is normalised to the measured q_max: Gamma scales with it, L does not
    assert r["gamma_rms"] == pytest.approx(np.sqrt(np.mean(gamma_true(np.linspace(0, 6.283, 999)) ** 2))
                                           * q_max / Q_MAX, rel=0.03)
    l1 = r["l_1mhz_dbc_hz"]
    assert -160 < l1 < -60
    assert r["l_dbc_hz"](1e7) < l1 - 19      # at least 1/f^2 beyond the corner
    assert r["l_dbc_hz_array"].shape == isf.DF_HZ.shape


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
    assert got["coil"] == pytest.approx(6.7e-12 ** 2)
    assert got["white"]["a"][3] == pytest.approx(4e-22)
    assert got["lf"][1e5]["d"][15] == pytest.approx(4e-22)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(drop="NOISE_W k=7 out=b"), 16)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(garble=("s=2E-11", "s=nan")), 16)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(drop="COIL_Z"), 16)
    with pytest.raises(ValueError):
        isf.parse_noise(noise_text(garble=("k=3 out=a f=10000 s=2E-11", "k=3 out=a f=10000 s=")), 16)


def kick_text(n=4, drop=None, garble=None):
    lines = ["ISF_OSC f_hz=3.9E+09 vta_min=0.47 vta_max=1.64 vtb_min=0.47 vtb_max=1.64"]
    for k in range(16):
        lines.append(f"ISF_BIAS k={k} t=7.0E-09 va=1.1 vb=1.1 vtl=0.41")
    for j in range(n):
        lines.append(f"ISF_KICK j={j} tk=8E-09 t0=7.9E-09 lead={j * 1e-12:g}")
    for j in range(n + 1):
        d = " ".join(f"d{c}{e}=-1E-14" for c in (2, 3) for e in ("r1", "f1", "r2", "f2"))
        lines.append(f"ISF_WIN j={j} tw=7.5E-09 t1=7.6E-09 {d}")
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
        isf.parse_kicks(kick_text(drop="ISF_WIN j=4"), 4)
    with pytest.raises(ValueError):
        isf.parse_kicks(kick_text(drop="ISF_KICK j=2"), 4)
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
