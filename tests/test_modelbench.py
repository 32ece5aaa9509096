"""benches/model.py's own picks: the worst of a set of times (either order; a start that never locked
makes the figure unprinted), the farthest bandwidth from nominal, the oscillator's L(f) to S_phi, and what
noise_figures hands to dilaro.jitter (the lock point, the PFD's reset pulse as the pump's both-on time)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402


@pytest.mark.parametrize("times", [[1.2e-6, 2.5e-6], [2.5e-6, 1.2e-6]])
def test_worst_time_is_the_largest_in_either_order(capsys, times):
    bench.worst_time("relock_time_us", times)
    assert capsys.readouterr().out.strip() == "relock_time_us = 2.5"


@pytest.mark.parametrize("times", [[1e-6, math.inf], [math.inf, 1e-6], [1e-6, math.nan], [math.nan, 1e-6],
                                   [2e-6, math.nan, 1e-6]])
def test_worst_time_without_lock_prints_no_figure(capsys, times):
    # a start that never locked (inf, or nan) is never hidden, whatever its place in the list
    # (max([1e-6, nan]) is 1e-6 and max([nan, 1e-6]) is nan)
    bench.worst_time("fallback_lock_time_us", times)
    out = capsys.readouterr().out
    assert "fallback_lock_time_us =" not in out and out.startswith("note: fallback_lock_time_us")


def test_worst_time_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst_time("relock_time_us", [])


@pytest.mark.parametrize("times, worst", [([0.848e-6, 0.874e-6, 0.851e-6], 1), ([0.874e-6, 0.851e-6, 0.848e-6], 0),
                                          ([0.851e-6, 0.848e-6, 0.874e-6], 2)])
def test_worst_start_phase_is_the_latest_lock_in_any_order(times, worst):
    assert bench.worst_start(times) == worst


@pytest.mark.parametrize("times, worst", [([0.85e-6, math.inf, 0.9e-6], 1), ([math.nan, 0.9e-6], 0),
                                          ([0.9e-6, 0.85e-6, math.nan], 2)])
def test_worst_start_phase_without_lock_is_that_start(times, worst):
    # a phase that never locked is the worst whatever its place (max() would skip a nan after a number)
    assert bench.worst_start(times) == worst


def test_worst_start_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst_start([])


@pytest.mark.parametrize("values", [[1.5e6, 2.3e6], [2.3e6, 1.5e6]])
def test_farthest_in_ratio(values):
    # 1.5 MHz is 1.33x below 2 MHz, 2.3 MHz only 1.15x above
    assert bench.farthest(values, 2e6) == 1.5e6


def test_oscillator_l_to_one_sided_s_phi():
    osc = {"l_dbc_hz": lambda f: np.full(np.shape(f), -110.0)}
    # L = -110 dBc/Hz: S_phi = 2 * 10^-11 rad^2/Hz (a relative tolerance: the default abs of 1e-12 would
    # hold anything within 5 %)
    assert bench.osc_s_phi(osc, np.array([1e6]))[0] == pytest.approx(2e-11, rel=1e-12, abs=0)
    osc = {"l_dbc_hz": lambda f: np.where(np.asarray(f) < 1e6, -100.0, -120.0)}
    np.testing.assert_allclose(bench.osc_s_phi(osc, np.array([1e5, 1e7])), [2e-10, 2e-12], rtol=1e-12, atol=0)


# ---- noise_figures: the oscillator's runs at one N, the other N's only when it could be the worse ----

def fake_noise(monkeypatch, base, l_1mhz):
    """noise_figures without ngspice: each N's pump/filter jitter base[n] (s) plus a part that grows
    with the oscillator spectrum used (l_1mhz[m] dBc/Hz, the oscillator of N = m). Returns the list of
    N whose oscillator runs were made, in order, and the count of runs by deck."""
    from types import SimpleNamespace
    from dilaro import isf, jitter
    made, decks = [], {}

    def run(deck, folder, tag, corner):
        decks[tag] = decks.get(tag, 0) + 1
        return f"{tag} output"

    def run_decks(folder, corner, v, runner):
        assert v == 0.8                                      # this N's lock point, as model.lock_point gives it
        runner("loop deck at %g" % v, folder / "noise_loop", "noise_loop")
        runner("the reference path's deck", folder / "noise_ref", "noise_ref")
        return int(Path(folder).name[1:]), {}, 1e-14       # (the N, as pump_on), vc3, sigma_t

    def oscillator_noise(folder, corner, band, v, f_target=None, parallel=1, linearity=True):
        n = round(f_target / bench.FREF)
        # the 2q linearity copy in the first N's runs alone
        assert linearity == (not made)
        made.append(n)
        return {"l_dbc_hz": lambda f: np.full(np.shape(f), l_1mhz[n]), "l_1mhz_dbc_hz": l_1mhz[n],
                "gamma_rms": 0.4, "gamma_dc": 0.1, "linearity": 2.01 if linearity else None}

    def estimate(params, band, n, pump_on, vc3, sigma_t, s_vco, t_on):
        assert pump_on == n                                  # this N's own pump and filter runs
        assert t_on == pytest.approx(2.4e-10, rel=1e-12, abs=0)   # the PFD's whole reset pulse is the duty's window
        assert sigma_t == 1e-14 and vc3 == {}
        j = base[n] + 1e-3 * float(s_vco[0])
        total = np.full(len(jitter.GRID_HZ), 1e-12)
        return {"jitter_rms_s": j, "jitter_s": {"oscillator": 1e-3 * float(s_vco[0])}, "inband_floor_dbc_hz": -110.0,
                "total": total, "sources": {"oscillator": total}, "loop": {"sigma_t_ref": sigma_t, "duty": 0.04}}

    monkeypatch.setattr(bench.blocks, "_run", run)
    monkeypatch.setattr(bench.model, "lock_point", lambda params, band, n: 0.8)
    monkeypatch.setattr(jitter, "run_decks", run_decks)
    monkeypatch.setattr(jitter, "estimate", estimate)
    monkeypatch.setattr(isf, "oscillator_noise", oscillator_noise)
    return SimpleNamespace(pfd_reset_s=2.4e-10), made, decks


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines()
                                             if " = " in line and not line.startswith("note:"))}


@pytest.mark.parametrize("bw, first", [({25: 1.9e6, 26: 2.2e6}, 25), ({25: 2.2e6, 26: 1.9e6}, 26)])
def test_noise_oscillator_runs_at_the_lower_bandwidths_n_only(tmp_path, monkeypatch, capsys, bw, first):
    other = 51 - first
    # the other N, even with the first's oscillator, 0.02 ps below: no runs of its own
    params, made, decks = fake_noise(monkeypatch, {first: 0.26e-12, other: 0.24e-12}, {25: -110.0, 26: -110.5})
    bench.noise_figures(params, {25: 9, 26: 4}, tmp_path, "tt", 1, bw)
    got = figures(capsys.readouterr().out)
    assert made == [first]
    assert decks == {"noise_loop": 2, "noise_ref": 1}          # the reference path's deck once for both N
    s_first = 2 * 10 ** (-110.0 / 10 if first == 25 else -110.5 / 10)
    assert got["jitter_rms_ps"] == pytest.approx((0.26e-12 + 1e-3 * s_first) * 1e12, rel=1e-3)
    assert f"jitter_n{first}_ps" in got and f"jitter_n{other}_ps" not in got
    # the first N's spectrum referred to the other N's carrier: x (other / first)^2 (1.0816 or 0.9246)
    s_other = s_first * (other / first) ** 2
    assert got[f"jitter_n{other}_osc_of_n{first}_ps"] == pytest.approx((0.24e-12 + 1e-3 * s_other) * 1e12, rel=1e-3)


@pytest.mark.parametrize("first", [25, 26])
def test_noise_other_n_estimate_is_referred_to_its_own_carrier(tmp_path, monkeypatch, capsys, first):
    # the other N's estimate alone (no device noise of its own in the fake: base 0) is the first N's
    # oscillator part times (other / first)^2: a swapped or missing ratio moves it by 8 %
    other = 51 - first
    params, made, decks = fake_noise(monkeypatch, {first: 0.5e-12, other: 0.0}, {25: -110.0, 26: -110.0})
    bw = {first: 1.9e6, other: 2.2e6}
    bench.noise_figures(params, {25: 9, 26: 4}, tmp_path, "tt", 1, bw)
    got = figures(capsys.readouterr().out)
    assert made == [first]
    s = 2 * 10 ** -11.0
    assert got[f"jitter_n{other}_osc_of_n{first}_ps"] == pytest.approx(1e-3 * s * (other / first) ** 2 * 1e12, rel=1e-3)


def test_noise_other_n_gets_its_own_runs_when_it_could_be_the_worse(tmp_path, monkeypatch, capsys):
    # N = 26 with N = 25's oscillator comes out above N = 25: its own runs, and it is the worse N
    params, made, decks = fake_noise(monkeypatch, {25: 0.24e-12, 26: 0.26e-12}, {25: -110.0, 26: -109.0})
    bench.noise_figures(params, {25: 9, 26: 4}, tmp_path, "tt", 1, {25: 1.9e6, 26: 2.2e6})
    got = figures(capsys.readouterr().out)
    assert made == [25, 26]
    assert got["jitter_rms_ps"] == pytest.approx((0.26e-12 + 1e-3 * 2 * 10 ** -10.9) * 1e12, rel=1e-3)
    assert got["l_vco_1mhz_dbc_hz"] == pytest.approx(-109.0, rel=1e-9)
    assert "jitter_n25_ps" in got and "jitter_n26_ps" in got
