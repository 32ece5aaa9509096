"""dilaro.jitter on known answers: the band integral, a known white source through a known loop, the
oscillator's 1/f^2 noise through the loop's high pass, the pump's window, the timing conversion, and the
readers of the noise decks (a hand-made raw file; garbled and missing input fail)."""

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
    assert jitter.integrate(F, k / F ** 2, 1e5, 2e7) == pytest.approx(k * (1 / 1e5 - 1 / 2e7), rel=1e-9)
    assert jitter.integrate(F, np.full_like(F, 2e-12), 1e5, 2e7) == pytest.approx(2e-12 * (2e7 - 1e5), rel=1e-9)
    assert jitter.integrate(F, 5e-9 / F, 1e5, 2e7) == pytest.approx(5e-9 * math.log(200), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(NoiseError):
        jitter.integrate(F, 1 / F, 1e3, 2e7)


def test_white_reference_noise_through_a_first_order_loop():
    fc, sigma = 2e6, 1e-12
    s0 = jitter.timing_to_phase(sigma, FREF, F0)
    assert s0 == pytest.approx((2 * math.pi * F0) ** 2 * 2 * sigma ** 2 / FREF)
    out = jitter.shape(F, first_order(fc), {"icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}, N, sigma_t=sigma)
    assert set(out) == {"reference"}
    got = jitter.integrate(F, out["reference"], 1e5, 2e7)
    assert got == pytest.approx(s0 * fc * atan_band(fc), rel=1e-3)
    # the jitter: sqrt of that over 2 pi f0
    assert jitter.rms_jitter_s(F, out["reference"], F0) == pytest.approx(math.sqrt(got) / (2 * math.pi * F0))


def test_oscillator_noise_is_high_passed_by_the_loop():
    fc, k = 2e6, 1e2            # S_vco = k / f^2: -110 dBc/Hz at 1 MHz would be 2e-11 * 1e12 = 20
    out = jitter.shape(F, first_order(fc), {"icp": 1e-4, "kv": 2e8, "f0": F0, "fref": FREF}, N, s_vco=k / F ** 2)
    got = jitter.integrate(F, out["oscillator"], 1e5, 2e7)
    assert got == pytest.approx(k / fc * atan_band(fc), rel=1e-3)
    # a low-pass by mistake (T in place of E) would give k/fc^2 * ... far more at 100 kHz
    assert out["oscillator"][0] < k / F[0] ** 2 * 1e-3


def test_pump_window_white_by_duty_flicker_by_duty_squared():
    white, a, d = 1e-22, 1e-17, 0.04
    s = white + a / F
    got = jitter.windowed(F, s, d, f_white=1e8)
    want = d * (white + a / 1e8) + d ** 2 * np.maximum(a / F - a / 1e8, 0)
    assert np.allclose(got, want, rtol=1e-6)
    with pytest.raises(NoiseError):
        jitter.windowed(F, s, 0.0)


def test_pump_current_refers_through_two_pi_n_over_icp():
    icp, white = 1e-4, 1e-22
    huge = lambda f: 1e9 / (1j * np.asarray(f, dtype=float))   # T = 1 over the grid
    out = jitter.shape(F, huge, {"icp": icp, "kv": 2e8, "f0": F0, "fref": FREF}, N,
                       pump_on={"pump": np.full_like(F, white)}, duty=1.0)
    assert out["pump"][0] == pytest.approx(white * (2 * math.pi * N / icp) ** 2, rel=1e-6)


def test_filter_voltage_refers_through_kv_over_f():
    kv, sv = 2e8, 1e-16
    tiny = lambda f: 1e-9 / (1j * np.asarray(f, dtype=float))  # E = 1: open loop
    out = jitter.shape(F, tiny, {"icp": 1e-4, "kv": kv, "f0": F0, "fref": FREF}, N,
                       vc3={"filter": np.full_like(F, sv)})
    k = np.searchsorted(F, 1e6)
    assert out["filter"][k] == pytest.approx(sv * (kv / F[k]) ** 2, rel=1e-6)


def test_l_dbc_halves_the_one_sided_density():
    assert jitter.l_dbc(2e-11) == pytest.approx(-110.0)


def test_raw_reader_and_blocks():
    f, vectors = jitter.read_raw(CASES / "noise_two_devices.txt")
    assert list(f) == [1e3, 1e4, 1e5]
    spectra = jitter.device_spectra(vectors)
    assert set(spectra) == {"x1.xm1.msky130_fd_pr__nfet_01v8", "xf.xr1.rbody"}
    blocks = jitter.by_block(spectra, vectors["onoise_spectrum"])
    assert blocks["pump"][0] == pytest.approx(9e-18)
    assert blocks["filter"][2] == pytest.approx(64e-18)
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
    assert jitter.ref_sigma_t(text) == pytest.approx(math.hypot(1e-14, 3e-14))
    with pytest.raises(NoiseError):
        jitter.ref_sigma_t("NOISE_SR sr_up=2e10 sr_dn=1e10\nNOISE_VN node=up vn=2e-4\n")
    with pytest.raises(NoiseError):
        jitter.ref_sigma_t("NOISE_SR sr_up=2e10 sr_dn=\nNOISE_VN node=up vn=2e-4\nNOISE_VN node=dn vn=3e-4\n")
