"""dilaro.jitter on known answers: the band integral, a known white source through a known loop, the
oscillator's 1/f^2 noise through the loop's high pass, the pump's window, the timing conversion, and the
readers of the noise decks (a hand-made raw file; garbled and missing input fail), the whole
estimate on a known loop, and its wiring: the loop deck's lock point, run_decks' blocks, the error
transfer on a type-2 loop (where 1/(1 + G) and 1/(1 - G) differ), a block's two parts adding, the total
holding every source. Relative tolerances only (abs=0, atol=0): the jitters are 1e-13 s and the
densities 1e-22 A^2/Hz, where approx's default abs (1e-12) or allclose's atol (1e-8) would pass anything."""

import math
from pathlib import Path

import numpy as np
import pytest

from dilaro import jitter
from dilaro.jitter import NoiseError

CASES = Path(__file__).parent / "cases"
F = jitter.GRID_HZ
FREF, N = 156.25e6, 25
F0 = N * FREF


def first_order(fc):
    """G = fc / (j f): |T|^2 = fc^2 / (f^2 + fc^2), |E|^2 = f^2 / (f^2 + fc^2)."""
    return lambda f: fc / (1j * np.asarray(f, dtype=float))


def atan_band(fc, f1=1e5, f2=2e7):
    return math.atan(f2 / fc) - math.atan(f1 / fc)


def test_integral_of_power_laws_is_exact():
    k = 3e-3
    assert jitter.integrate(F, k / F ** 2, 1e5, 2e7) == pytest.approx(k * (1 / 1e5 - 1 / 2e7), rel=1e-9, abs=0)
    assert jitter.integrate(F, np.full_like(F, 2e-12), 1e5, 2e7) == pytest.approx(2e-12 * (2e7 - 1e5), rel=1e-9, abs=0)
    assert jitter.integrate(F, 5e-9 / F, 1e5, 2e7) == pytest.approx(5e-9 * math.log(200), rel=1e-9, abs=0)
    # the band's ends between grid points: f^-3 from 1.5e5 to 7.7e6
    assert jitter.integrate(F, 1e-3 / F ** 3, 1.5e5, 7.7e6) == pytest.approx(
        1e-3 / 2 * (1.5e5 ** -2 - 7.7e6 ** -2), rel=1e-9, abs=0)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(NoiseError):
        jitter.integrate(F, 1 / F, 1e3, 2e7)


def test_loglog_interpolation_and_no_level_beyond_the_data():
    f = np.array([1e3, 1e5, 1e9])
    y = np.array([1e-14, 1e-18, 1e-18])
    assert jitter.interp_loglog([1e4], f, y)[0] == pytest.approx(1e-16, rel=1e-9, abs=0)
    assert jitter.interp_loglog([1e9], f, y)[0] == pytest.approx(1e-18, rel=1e-9, abs=0)
    for outside in (1e10, 1e2):
        with pytest.raises(NoiseError):
            jitter.interp_loglog([outside], f, y)
    with pytest.raises(NoiseError):
        jitter.interp_loglog([1e4], f, -y)


def test_white_reference_noise_through_a_first_order_loop():
    fc, sigma = 2e6, 1e-12
    s0 = jitter.timing_to_phase(sigma, FREF, F0)
    assert s0 == pytest.approx((2 * math.pi * F0) ** 2 * 2 * sigma ** 2 / FREF, rel=1e-12, abs=0)
    out = jitter.shape(F, first_order(fc), {"icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}, N, sigma_t=sigma)
    assert set(out) == {"reference"}
    got = jitter.integrate(F, out["reference"], 1e5, 2e7)
    assert got == pytest.approx(s0 * fc * atan_band(fc), rel=1e-3, abs=0)
    # the jitter: sqrt of that over 2 pi f0
    assert jitter.rms_jitter_s(F, out["reference"], F0) == pytest.approx(math.sqrt(got) / (2 * math.pi * F0),
                                                                         rel=1e-9, abs=0)


def test_oscillator_noise_is_high_passed_by_the_loop():
    fc, k = 2e6, 1e2            # S_vco = k / f^2: -110 dBc/Hz at 1 MHz would be 2e-11 * 1e12 = 20
    out = jitter.shape(F, first_order(fc), {"icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}, N, s_vco=k / F ** 2)
    got = jitter.integrate(F, out["oscillator"], 1e5, 2e7)
    assert got == pytest.approx(k / fc * atan_band(fc), rel=1e-3, abs=0)
    # a low-pass by mistake (T in place of E) would give k/fc^2 * ... far more at 100 kHz
    assert out["oscillator"][0] < k / F[0] ** 2 * 1e-3


FS = np.logspace(3, 10, 71)       # noise_loop.sp's frequencies: 1 kHz .. 10 GHz, 10 a decade


def test_pump_window_white_by_duty_flicker_by_duty_squared():
    white, a, d = 1e-22, 1e-17, 0.04
    s = white * (FS / 1e9) ** -0.2 + a / FS        # a density still falling beyond 100 MHz
    got = jitter.windowed(F, FS, s, d)
    w_1g = white + a / 1e9                            # read at WHITE_HZ = 1 GHz, on the deck's frequencies
    want = d * w_1g + d ** 2 * np.maximum(jitter.interp_loglog(F, FS, s) - w_1g, 0)
    np.testing.assert_allclose(got, want, rtol=1e-9, atol=0)
    assert jitter.WHITE_HZ == 1e9
    # read where the shaped grid ends (100 MHz) the white would be 1.58 times higher
    assert jitter.windowed(F, FS, s, d, f_white=1e8)[-1] == pytest.approx(d * (white * 10 ** 0.2 + a / 1e8),
                                                                            rel=1e-6, abs=0)
    # on frequencies that do not reach WHITE_HZ there is no white level: it fails
    with pytest.raises(NoiseError):
        jitter.windowed(F, F, white + a / F, d)
    with pytest.raises(NoiseError):
        jitter.windowed(F, FS, s, 0.0)
    with pytest.raises(NoiseError):
        jitter.windowed(F, FS, s, 1.5)
    with pytest.raises(NoiseError):
        jitter.windowed(F, FS[:-1], s, d)


def test_pump_current_refers_through_two_pi_n_over_icp():
    icp, white = 1e-4, 1e-22
    huge = lambda f: 1e9 / (1j * np.asarray(f, dtype=float))   # T = 1 over the grid
    out = jitter.shape(F, huge, {"icp": icp, "kv": 2e8, "f0": F0, "fref": FREF}, N,
                       pump_on={"pump": (FS, np.full_like(FS, white))}, duty=1.0)
    assert out["pump"][0] == pytest.approx(white * (2 * math.pi * N / icp) ** 2, rel=1e-6, abs=0)
    # a duty of 4 %: the white part 4 %
    out = jitter.shape(F, huge, {"icp": icp, "kv": 2e8, "f0": F0, "fref": FREF}, N,
                       pump_on={"pump": (FS, np.full_like(FS, white))}, duty=0.04)
    assert out["pump"][0] == pytest.approx(0.04 * white * (2 * math.pi * N / icp) ** 2, rel=1e-6, abs=0)


def test_filter_voltage_refers_through_kv_over_f():
    kv, sv = 2e8, 1e-16
    tiny = lambda f: 1e-9 / (1j * np.asarray(f, dtype=float))  # E = 1: open loop
    out = jitter.shape(F, tiny, {"icp": 1e-4, "kv": kv, "f0": F0, "fref": FREF}, N,
                       vc3={"filter": np.full_like(F, sv)})
    k = np.searchsorted(F, 1e6)
    assert out["filter"][k] == pytest.approx(sv * (kv / F[k]) ** 2, rel=1e-6, abs=0)


def test_l_dbc_halves_the_one_sided_density():
    assert jitter.l_dbc(2e-11) == pytest.approx(-110.0, rel=1e-9, abs=0)


def test_raw_reader_and_blocks():
    f, vectors = jitter.read_raw(CASES / "noise_two_devices.txt")
    assert list(f) == [1e3, 1e4, 1e5]
    spectra = jitter.device_spectra(vectors)
    assert set(spectra) == {"x1.xm1.msky130_fd_pr__nfet_01v8", "xf.xr1.rbody"}
    blocks = jitter.by_block(spectra, vectors["onoise_spectrum"])
    assert blocks["pump"][0] == pytest.approx(9e-18, rel=1e-9, abs=0)
    assert blocks["filter"][2] == pytest.approx(64e-18, rel=1e-9, abs=0)
    # the two devices must add up to the total; a wrong total fails
    with pytest.raises(NoiseError):
        jitter.by_block(spectra, vectors["onoise_spectrum"] * 1.5)


def test_unknown_instance_fails():
    with pytest.raises(NoiseError):
        jitter.by_block({"xq.xm1": np.ones(3)})


def test_garbled_and_missing_raw_fail(tmp_path):
    with pytest.raises(NoiseError):
        jitter.read_raw(tmp_path / "none.raw")
    bad = tmp_path / "bad.raw"
    bad.write_text((CASES / "noise_two_devices.txt").read_text().replace("8.0e-09\n\t1.0e-08", "8.0e-09"))
    with pytest.raises(NoiseError):
        jitter.read_raw(bad)
    bad.write_text((CASES / "noise_two_devices.txt").read_text().replace("4.0e-09", "four", 1))
    with pytest.raises(NoiseError):
        jitter.read_raw(bad)


def test_reference_sigma_from_deck_lines():
    text = "NOISE_SR sr_up=2e10 sr_dn=1e10\nNOISE_VN node=up vn=2e-4\nNOISE_VN node=dn vn=3e-4\n"
    assert jitter.ref_sigma_t(text) == pytest.approx(math.hypot(1e-14, 3e-14), rel=1e-9, abs=0)
    with pytest.raises(NoiseError):
        jitter.ref_sigma_t("NOISE_SR sr_up=2e10 sr_dn=1e10\nNOISE_VN node=up vn=2e-4\n")
    with pytest.raises(NoiseError):
        jitter.ref_sigma_t("NOISE_SR sr_up=2e10 sr_dn=\nNOISE_VN node=up vn=2e-4\nNOISE_VN node=dn vn=3e-4\n")


def write_raw(path, freqs, vectors):
    """A noise1 plot in ngspice's ASCII raw format: vectors {name: amplitude density on freqs}."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(freqs)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{i + 1}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines.append("Values:")
    for j, f in enumerate(freqs):
        lines.append(f" {j}\t{f:.15e}")
        lines += [f"\t{vectors[n][j]:.15e}" for n in names]
    path.write_text("\n".join(lines) + "\n")


def loop_raws(folder, freqs, on_pump, on_bias, off_filter):
    folder.mkdir(parents=True, exist_ok=True)
    on = {"onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8": np.sqrt(on_pump),
          "onoise.m.xb.xm3.msky130_fd_pr__nfet_01v8": np.sqrt(on_bias),
          "onoise_r.xf.xr1.rbody": np.sqrt(off_filter) * 1e-3}
    on["onoise_spectrum"] = np.sqrt(sum(v ** 2 for v in on.values()))
    write_raw(folder / "noise_on.raw", freqs, on)
    off = {"onoise_r.xf.xr1.rbody": np.sqrt(off_filter), "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8": np.sqrt(off_filter) / 2}
    off["onoise_spectrum"] = np.sqrt(sum(v ** 2 for v in off.values()))
    write_raw(folder / "noise_off.raw", freqs, off)


def test_read_loop_run_keeps_the_decks_frequencies(tmp_path):
    white, a = 1e-22, 3e-15
    s_pump = white + a / FS
    loop_raws(tmp_path / "run", FS, s_pump, 0.1 * s_pump, np.full_like(FS, 1e-16))
    on, vc3 = jitter.read_loop_run(tmp_path / "run")
    assert set(on) == {"pump", "bias", "filter"} and set(vc3) == {"filter", "pump"}
    f_s, s = on["pump"]
    np.testing.assert_allclose(f_s, FS, rtol=1e-12, atol=0)
    np.testing.assert_allclose(s, s_pump, rtol=1e-9, atol=0)
    np.testing.assert_allclose(vc3["filter"], np.full_like(F, 1e-16), rtol=1e-9, atol=0)
    np.testing.assert_allclose(vc3["pump"], np.full_like(F, 0.25e-16), rtol=1e-9, atol=0)
    # a switched-on run that stops short of WHITE_HZ fails
    short = FS[FS <= 2e8]
    loop_raws(tmp_path / "short", short, white + a / short, 0.1 * (white + a / short), np.full_like(short, 1e-16))
    with pytest.raises(NoiseError):
        jitter.read_loop_run(tmp_path / "short")


def test_estimate_end_to_end_on_a_known_loop(monkeypatch):
    """jitter.estimate on a first-order loop G = fc / (j f) with every source given, against the band
    integrals worked by hand (f1 = 100 kHz, f2 = 20 MHz):
      |T|^2 = fc^2 / (f^2 + fc^2): int = fc (atan(f2/fc) - atan(f1/fc));
      |T|^2 / f: int = ln(f2/f1) - ln((f2^2 + fc^2) / (f1^2 + fc^2)) / 2;
      (Kv / f)^2 |E|^2 = Kv^2 / (f^2 + fc^2): int = Kv^2 / fc (atan ...);
      (k / f^2) |E|^2 = k / (f^2 + fc^2): int = k / fc (atan ...);
    the pump's current white w plus flicker a / f, its white read at 1 GHz: d (w + a/1e9) + d^2 a (1/f - 1/1e9)."""
    fc, icp, kv, t_on = 2e6, 1e-4, 2e8, 0.25e-9
    fig = {"vlock": 0.9, "icp": icp, "kv": kv, "f0": F0, "fref": FREF}
    monkeypatch.setattr(jitter, "loop_transfer", lambda params, band, n: (first_order(fc), dict(fig)))
    white, a = 1e-22, 3e-15           # the flicker lifts the density 1.3 times at 100 MHz
    sv, sigma, k = 1e-16, 1e-14, 1e2
    pump_on = {"pump": (FS, white + a / FS), "bias": (FS, np.full_like(FS, 0.5 * white))}
    out = jitter.estimate(None, 9, N, pump_on, {"filter": np.full_like(F, sv)}, sigma, k / F ** 2, t_on)
    d = t_on * FREF
    assert out["loop"]["duty"] == pytest.approx(d, rel=1e-12, abs=0)
    assert out["loop"]["sigma_t_ref"] == sigma
    assert jitter.BAND_HZ == (100e3, 20e6) and jitter.INBAND_HZ == 200e3 and jitter.WHITE_HZ == 1e9
    f1, f2 = 100e3, 20e6
    i_t = fc * atan_band(fc, f1, f2)
    i_t_over_f = math.log(f2 / f1) - 0.5 * math.log((f2 ** 2 + fc ** 2) / (f1 ** 2 + fc ** 2))
    i_e = atan_band(fc, f1, f2) / fc
    to_phase = (2 * math.pi * N / icp) ** 2
    w1 = white + a / 1e9
    want = {"pump": to_phase * (d * w1 * i_t + d ** 2 * a * (i_t_over_f - i_t / 1e9)),
            "bias": to_phase * d * 0.5 * white * i_t,
            "filter": sv * kv ** 2 * i_e,
            "reference": jitter.timing_to_phase(sigma, FREF, F0) * i_t,
            "oscillator": k * i_e}
    assert set(out["jitter_s"]) == set(want)
    for source, power in want.items():
        assert out["jitter_s"][source] == pytest.approx(math.sqrt(power) / (2 * math.pi * F0), rel=2e-3, abs=0), source
    total = math.sqrt(sum(want.values())) / (2 * math.pi * F0)
    assert out["jitter_rms_s"] == pytest.approx(total, rel=2e-3, abs=0)
    assert 1e-14 < total < 1e-11
    # the in-band floor: L of the total at 200 kHz
    f = 200e3
    t2, e2 = fc ** 2 / (f ** 2 + fc ** 2), f ** 2 / (f ** 2 + fc ** 2)
    s_tot = (to_phase * (d * w1 + d ** 2 * a * (1 / f - 1 / 1e9) + d * 0.5 * white) * t2
             + sv * (kv / f) ** 2 * e2 + jitter.timing_to_phase(sigma, FREF, F0) * t2 + k / f ** 2 * e2)
    assert 10 ** (out["inband_floor_dbc_hz"] / 10) == pytest.approx(s_tot / 2, rel=2e-3, abs=0)


def test_loop_transfer_is_the_tracking_gears_open_loop(monkeypatch):
    """G(f) = Icp Zin H3 Kv / (s N), s = j 2 pi f, with the tracking gear's R and pump gain and the
    varactors' capacitance added to C3 (a stand-in parameter set; the model's own functions give the
    lock point, gain and Kv)."""
    from types import SimpleNamespace
    p = SimpleNamespace(fref=FREF, c1=40e-12, c2=2e-12, r3=2e3, c3=0.5e-12, c_var=0.7e-12,
                        r=lambda gear: {"track": 9e3, "acq": 2.2e3}[gear])
    monkeypatch.setattr(jitter.model, "load_params", lambda params: params)
    monkeypatch.setattr(jitter.model, "lock_point", lambda params, band, n: 0.86 if (band, n) == (9, N) else 0.0)
    monkeypatch.setattr(jitter.model, "pump_gain", lambda params, gear, v: {"track": 1.25e-4, "acq": 1.9e-3}[gear] * (v == 0.86))
    monkeypatch.setattr(jitter.model, "kv_at", lambda params, band, v: 2.0e8 if (band, v) == (9, 0.86) else -1.0)
    g, fig = jitter.loop_transfer(p, 9, N)
    assert fig == {"vlock": 0.86, "icp": 1.25e-4, "kv": 2.0e8, "f0": N * FREF, "fref": FREF}
    f = np.array([3e4, 1e6, 7e6, 5e7])
    s = 2j * math.pi * f
    c3 = 1.2e-12
    zin = 1 / (s * 40e-12 / (1 + s * 9e3 * 40e-12) + s * 2e-12 + s * c3 / (1 + s * 2e3 * c3))
    want = 1.25e-4 * zin / (1 + s * 2e3 * c3) * 2.0e8 / (s * N)
    got = g(f)
    np.testing.assert_allclose(got.real, want.real, rtol=1e-9, atol=0)
    np.testing.assert_allclose(got.imag, want.imag, rtol=1e-9, atol=0)
    # a gain that is not positive fails
    monkeypatch.setattr(jitter.model, "kv_at", lambda params, band, v: -1.0)
    with pytest.raises(NoiseError):
        jitter.loop_transfer(p, 9, N)


# ---- the wiring of the noise decks and the sum of the sources ---------------------------------------

def test_loop_deck_sets_the_lock_point_as_given():
    text = jitter.loop_deck(0.8123)
    assert text.count(".param vlock = ") == 1
    assert ".param vlock = 0.8123\n" in text and ".param vlock = 0.9\n" not in text
    # the deck's sources hold their DC at vlock (the parameter, not a copy of its number)
    assert "Vhold vh 0 dc {vlock} ac 1" in text


def test_run_decks_pump_on_is_the_pump_and_bias_only(tmp_path):
    """run_decks on hand-made raw files: the switched-on current is the pump's and the bias block's (the
    filter's resistors are there too, but reach vc3 as a voltage in the idle run: counted once, there);
    the idle run's blocks on vc3; the reference path's sigma from its deck's lines; the loop deck at vlock."""
    white, a = 1e-22, 3e-15
    s_pump = white + a / FS
    s_bias = 0.3 * white + 0.2 * a / FS
    s_filter = np.full_like(FS, 1e-16)
    seen = {}

    def runner(deck, folder, name):
        seen[name] = (deck, folder)
        if name == "noise_loop":
            loop_raws(folder, FS, s_pump, s_bias, s_filter)
            return ""
        return "NOISE_SR sr_up=2e10 sr_dn=1e10\nNOISE_VN node=up vn=2e-4\nNOISE_VN node=dn vn=3e-4\n"
    pump_on, vc3, sigma = jitter.run_decks(tmp_path, "tt", 0.8123, runner)
    assert set(pump_on) == {"pump", "bias"}
    np.testing.assert_allclose(pump_on["pump"][0], FS, rtol=1e-12, atol=0)
    np.testing.assert_allclose(pump_on["pump"][1], s_pump, rtol=1e-9, atol=0)
    np.testing.assert_allclose(pump_on["bias"][1], s_bias, rtol=1e-9, atol=0)
    assert set(vc3) == {"filter", "pump"}
    np.testing.assert_allclose(vc3["filter"], np.full_like(F, 1e-16), rtol=1e-9, atol=0)
    assert sigma == pytest.approx(math.hypot(1e-14, 3e-14), rel=1e-9, abs=0)
    assert ".param vlock = 0.8123\n" in seen["noise_loop"][0]
    assert seen["noise_loop"][1] == tmp_path / "noise_loop" and seen["noise_ref"][1] == tmp_path / "noise_ref"


def type_two(fc=2e6, fz=1e6):
    """A type-2 open loop, G = -(fc/f)^2 (1 + j f/fz) (two integrators and a zero), with its transfers in
    closed form, a = (fc/f)^2, b = f/fz: |1 + G|^2 = (1 - a)^2 + (a b)^2, |E|^2 = 1 / |1 + G|^2,
    |T|^2 = a^2 (1 + b^2) / |1 + G|^2. (A first-order G = fc/(j f) gives |1 - G| = |1 + G|, so it can't
    tell the error transfer 1/(1 + G) from 1/(1 - G); a type-2 G can.)"""
    def g(f):
        f = np.asarray(f, dtype=float)
        return -(fc / f) ** 2 * (1 + 1j * f / fz)

    def e2_t2(f):
        a, b = (fc / f) ** 2, f / fz
        den = (1 - a) ** 2 + (a * b) ** 2
        return 1 / den, a * a * (1 + b * b) / den
    return g, e2_t2


def test_error_and_closed_loop_transfers_of_a_type_two_loop():
    g, e2_t2 = type_two()
    fig = {"icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}
    sigma = 1e-13
    out = jitter.shape(F, g, fig, N, s_vco=np.ones_like(F), sigma_t=sigma)
    e2, t2 = e2_t2(F)
    np.testing.assert_allclose(out["oscillator"], e2, rtol=1e-9, atol=0)
    np.testing.assert_allclose(out["reference"], jitter.timing_to_phase(sigma, FREF, F0) * t2, rtol=1e-9, atol=0)
    # E = 1 - T, so |E|^2 and |T|^2 of one G obey |E|^2 = |1 - T|^2 with T = G / (1 + G)
    gf = g(F)
    np.testing.assert_allclose(out["oscillator"], np.abs(1 - gf / (1 + gf)) ** 2, rtol=1e-9, atol=0)
    # near fc the two forms differ by far more than the tolerance
    assert np.max(np.abs(1 / np.abs(1 - gf) ** 2 / e2 - 1)) > 0.4


def test_a_blocks_idle_noise_adds_to_its_switched_on_part():
    """The pump is a source twice: its current while both switches conduct (pump_on) and its idle noise on
    vc3 (vc3): the two parts add under the one name, neither replaces the other."""
    g, _ = type_two()
    fig = {"icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}
    on = {"pump": (FS, np.full_like(FS, 1e-22))}
    idle = {"pump": np.full_like(F, 1e-14)}
    part_on = jitter.shape(F, g, fig, N, pump_on=on, duty=0.04)["pump"]
    part_idle = jitter.shape(F, g, fig, N, vc3=idle)["pump"]
    both = jitter.shape(F, g, fig, N, pump_on=on, duty=0.04, vc3=idle)
    np.testing.assert_allclose(both["pump"], part_on + part_idle, rtol=1e-12, atol=0)
    # each part matters somewhere on the grid (else the test could not tell)
    assert (part_on > 0.3 * both["pump"]).any() and (part_idle > 0.3 * both["pump"]).any()


def test_the_total_is_every_source_the_reference_too(monkeypatch):
    fc = 2e6
    fig = {"vlock": 0.9, "icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}
    monkeypatch.setattr(jitter, "loop_transfer", lambda params, band, n: (first_order(fc), dict(fig)))
    pump_on = {"pump": (FS, np.full_like(FS, 1e-22))}
    vc3 = {"filter": np.full_like(F, 1e-16)}
    # the reference path's part about as large as the rest together
    out = jitter.estimate(None, 9, N, pump_on, vc3, 2e-12, 1e2 / F ** 2, 0.25e-9)
    assert set(out["sources"]) == {"pump", "filter", "reference", "oscillator"}
    np.testing.assert_allclose(out["total"], sum(out["sources"].values()), rtol=1e-12, atol=0)
    share = out["jitter_s"]["reference"] ** 2 / sum(v ** 2 for v in out["jitter_s"].values())
    assert 0.2 < share < 0.8
    assert out["jitter_rms_s"] ** 2 == pytest.approx(sum(v ** 2 for v in out["jitter_s"].values()), rel=1e-3, abs=0)
    # the reference alone: the total is it
    alone = jitter.estimate(None, 9, N, {}, {}, 3e-13, None, 0.25e-9)
    np.testing.assert_allclose(alone["total"], alone["sources"]["reference"], rtol=1e-12, atol=0)
    assert alone["jitter_rms_s"] == pytest.approx(alone["jitter_s"]["reference"], rel=1e-12, abs=0)
