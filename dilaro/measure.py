"""Measurements of the closed-loop transistor bench, from ngspice waveforms.

The loop bench writes its waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`:
a text file with one header line of vector names (the first is `time`) and then one row of numbers
per time point. ngspice's time step is variable, so the samples are unevenly spaced; every
measurement here works on the uneven samples as they are, taking the waveform between two samples
as the straight line joining them.

Units are SI throughout: seconds, volts, amperes, hertz, watts. Every function raises MeasureError
on an input it cannot measure (a missing file or column, too few edges or cycles, a window outside
the run); none returns a zero or a default in place of a figure.
"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """An input that can't be measured: never a figure."""


# ---------------------------------------------------------------------------------------------
# Reading a waveform file


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file (wr_singlescale, wr_vecnames) and return (t, [columns]).

    Definition: the first header name must be `time` and the first column is time; each name in
    `names` is looked up in the header (exactly, else ignoring case, as ngspice writes vector names
    in lower case) and its column is returned, in the order of `names`, as a float array.

    Raises MeasureError for a missing or empty file, a header without `time` first, a name given
    twice in the header or absent from it, a row that is short, long or not numeric (nan and inf
    count as not numeric), fewer than 2 rows, or a time column that doesn't strictly increase.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        with path.open() as f:
            header = f.readline().split()
            rows = [(n, line.split()) for n, line in enumerate(f, start=2) if line.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: can't read: {e}") from e
    if not header:
        raise MeasureError(f"{path}: empty file, no header line")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time "
                           "(was it written with wr_singlescale and wr_vecnames?)")
    lower = [h.lower() for h in header]
    for h in set(lower):
        if lower.count(h) > 1:
            raise MeasureError(f"{path}: column {h!r} appears {lower.count(h)} times in the header")
    columns = []
    for name in names:
        if name in header:
            columns.append(header.index(name))
        elif name.lower() in lower:
            columns.append(lower.index(name.lower()))
        else:
            raise MeasureError(f"{path}: no column {name!r}; the header has {' '.join(header)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s); a waveform needs at least 2")
    data = np.empty((len(rows), len(header)))
    for k, (lineno, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, the header has {len(header)}")
        try:
            data[k] = [float(x) for x in fields]
        except ValueError as e:
            raise MeasureError(f"{path}:{lineno}: not a number: {e}") from e
    bad = ~np.isfinite(data)
    if bad.any():
        lineno = rows[int(np.argwhere(bad)[0][0])][0]
        raise MeasureError(f"{path}:{lineno}: nan or inf in the data")
    t = data[:, 0]
    steps = np.diff(t)
    if (steps <= 0).any():
        k = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{rows[k][0]}: time {t[k]:.9g} does not follow {t[k - 1]:.9g}")
    return t, [data[:, c].copy() for c in columns]


# ---------------------------------------------------------------------------------------------
# Helpers on uneven samples


def _waveform(t, v, what="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time and value arrays differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError(f"{what}: {len(t)} sample(s); at least 2 are needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{what}: nan or inf in the samples")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{what}: time doesn't strictly increase")
    return t, v


def _integral_at(t, v, x):
    """Integral of the piecewise-linear v from t[0] to each x (trapezoid, exact for that line)."""
    x = np.asarray(x, dtype=float)
    if (x < t[0]).any() or (x > t[-1]).any():
        raise MeasureError(f"a time in [{x.min():.9g}, {x.max():.9g}] s lies outside the run "
                           f"[{t[0]:.9g}, {t[-1]:.9g}] s")
    cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    vx = np.interp(x, t, v)
    return cum[i] + (x - t[i]) * (v[i] + vx) / 2


def _clip(t, v, t0, t1):
    """The samples of the piecewise-linear v on [t0, t1], with interpolated end points."""
    if not t0 < t1:
        raise MeasureError(f"window [{t0:.9g}, {t1:.9g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.9g}, {t1:.9g}] s lies outside the run "
                           f"[{t[0]:.9g}, {t[-1]:.9g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


def _tail(x, last, what):
    x = np.asarray(x, dtype=float)
    if last < 1:
        raise MeasureError(f"{what}: last = {last}; it must be at least 1")
    if len(x) < last:
        raise MeasureError(f"{what}: {len(x)} value(s); the last {last} are needed")
    tail = x[-last:]
    if not np.isfinite(tail).all():
        raise MeasureError(f"{what}: nan or inf among the last {last}")
    return tail


# ---------------------------------------------------------------------------------------------
# Edges and phase error


def rising_edges(t, v, level):
    """Times at which v crosses `level` upward, linearly interpolated between samples.

    Definition: an edge lies in each sample interval with v[i] < level <= v[i+1]; its time is where
    the straight line between those two samples equals `level`. Falling crossings are not edges.
    Returns a float array, possibly empty.
    """
    t, v = _waveform(t, v, "rising_edges")
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def phase_errors(t_ref_edges, t_fb_edges, tref=None):
    """Phase error at each reference edge: (times, errors) in seconds.

    Definition: for each reference edge t_ref, take the feedback edge t_fb nearest to it;
    error = t_fb - t_ref, positive when the feedback edge lags the reference edge. `times` are the
    reference edge times. The nearest feedback edge must lie within half a reference period
    (|error| < tref/2), else MeasureError: beyond that the loop has slipped a cycle or an edge is
    missing, and no phase error is defined. `tref` defaults to the median spacing of the reference
    edges. Pass only the reference edges that fall within the span of the feedback train.
    """
    ref = np.asarray(t_ref_edges, dtype=float)
    fb = np.asarray(t_fb_edges, dtype=float)
    if len(ref) < 1 or len(fb) < 1:
        raise MeasureError(f"phase_errors: {len(ref)} reference and {len(fb)} feedback edge(s)")
    if (np.diff(ref) <= 0).any() or (np.diff(fb) <= 0).any():
        raise MeasureError("phase_errors: edge times must strictly increase")
    if tref is None:
        if len(ref) < 2:
            raise MeasureError("phase_errors: one reference edge and no tref given")
        tref = float(np.median(np.diff(ref)))
    j = np.clip(np.searchsorted(fb, ref), 1, max(len(fb) - 1, 1))
    if len(fb) == 1:
        nearest = np.zeros(len(ref), dtype=int)
    else:
        nearest = np.where(np.abs(fb[j] - ref) < np.abs(fb[j - 1] - ref), j, j - 1)
    err = fb[nearest] - ref
    far = np.abs(err) >= tref / 2
    if far.any():
        k = int(np.argmax(far))
        raise MeasureError(f"phase_errors: the feedback edge nearest to the reference edge at "
                           f"{ref[k]:.9g} s is {err[k] * 1e12:.1f} ps away, not within half a "
                           f"reference period ({tref / 2 * 1e12:.1f} ps)")
    return ref.copy(), err


def static_phase_error(errors, last=20):
    """Static phase error: the mean of the last `last` phase errors, in seconds.

    Signed as phase_errors: positive when the feedback edge lags the reference. The bench prints
    its magnitude against the specification's limit.
    """
    return float(np.mean(_tail(errors, last, "static_phase_error")))


def locked(errors, vc_cycle_means, kv_hz_per_v, last=20, window=10e-12, drift_hz=2e6):
    """Lock flag: 1 when the loop is locked at the end of the run, else 0.

    Definition: 1 when both hold, else 0:
    - phase: every one of the last `last` phase errors lies within `window` (10 ps) of their mean,
      |e_k - mean(e)| <= window;
    - frequency: the control voltage has stopped moving: the span (max - min) of the last `last`
      per-cycle means of the control voltage, times the oscillator gain kv_hz_per_v, is below
      `drift_hz`.
    The default drift_hz, 2 MHz, is 0.05% of the 4 GHz output, a twentieth of the 1% frequency
    offset that the loop acquires from: a control line that still moves the oscillator by more
    than that over the last cycles is still settling. The span is taken over the per-cycle means,
    so the ripple within a cycle does not count.
    """
    e = _tail(errors, last, "locked: errors")
    m = _tail(vc_cycle_means, last, "locked: control-voltage cycle means")
    if not kv_hz_per_v > 0:
        raise MeasureError(f"locked: oscillator gain {kv_hz_per_v} Hz/V; it must be positive")
    phase_ok = bool(np.all(np.abs(e - e.mean()) <= window))
    drift_ok = bool((m.max() - m.min()) * kv_hz_per_v < drift_hz)
    return int(phase_ok and drift_ok)


def cycle_means(t, v, edges):
    """Mean of v over each interval between consecutive edges.

    Definition: for edges e_0 < e_1 < ... < e_n, the k-th mean is the integral of v from e_k to
    e_{k+1} divided by (e_{k+1} - e_k), with v taken as the straight line between samples
    (trapezoid over the uneven samples, with the edges' values interpolated). Returns n means.
    """
    t, v = _waveform(t, v, "cycle_means")
    e = np.asarray(edges, dtype=float)
    if len(e) < 2:
        raise MeasureError(f"cycle_means: {len(e)} edge(s); at least 2 are needed")
    if (np.diff(e) <= 0).any():
        raise MeasureError("cycle_means: edge times must strictly increase")
    return np.diff(_integral_at(t, v, e)) / np.diff(e)


def gear_kick(err_times, errors, t_switch, before=10):
    """Phase disturbance of the gear change, in seconds (a magnitude, never negative).

    Definition: baseline = the mean of the `before` phase errors just before t_switch (times
    < t_switch); kick = max |error - baseline| over all phase errors at or after t_switch.
    MeasureError when fewer than `before` errors lie on either side of the switch.
    """
    te = np.asarray(err_times, dtype=float)
    e = np.asarray(errors, dtype=float)
    if te.shape != e.shape or te.ndim != 1:
        raise MeasureError(f"gear_kick: times and errors differ in shape: {te.shape} and {e.shape}")
    if before < 1:
        raise MeasureError(f"gear_kick: before = {before}; it must be at least 1")
    if not (np.isfinite(te).all() and np.isfinite(e).all()):
        raise MeasureError("gear_kick: nan or inf in the phase errors")
    pre = e[te < t_switch]
    post = e[te >= t_switch]
    if len(pre) < before or len(post) < before:
        raise MeasureError(f"gear_kick: {len(pre)} error(s) before and {len(post)} after the switch "
                           f"at {t_switch:.9g} s; at least {before} are needed on each side")
    baseline = pre[-before:].mean()
    return float(np.max(np.abs(post - baseline)))


# ---------------------------------------------------------------------------------------------
# Reference spur


class Spur(NamedTuple):
    """Reference spurs from control-line ripple.

    dbc: the spur at fref, in dBc (the figure held to the specification).
    harmonics_dbc: the spurs at fref, 2 fref and 3 fref, in dBc.
    amplitudes_v: the control-line ripple amplitude at fref, 2 fref and 3 fref, in volts.
    """
    dbc: float
    harmonics_dbc: tuple
    amplitudes_v: tuple


def _fourier_amplitude(t, v, f):
    """Amplitude at frequency f of the piecewise-linear v over [t[0], t[-1]], integrated exactly.

    c = (2/T) * integral of v(t) exp(-j 2 pi f t) dt and A = |c|, so A cos(2 pi f t + phi) gives A
    when T holds whole periods of f. On each segment of length h, midpoint m, mean value vbar and
    rise dv, with x = pi f h, the integral is
        h exp(-j 2 pi f m) [vbar sin(x)/x - j (dv/2) (sin x - x cos x)/x^2],
    a form that stays accurate for segments much shorter than the period.
    """
    h = np.diff(t)
    m = (t[1:] + t[:-1]) / 2
    vbar = (v[1:] + v[:-1]) / 2
    dv = np.diff(v)
    x = math.pi * f * h
    small = x < 1e-4
    xs = np.where(small, 1.0, x)
    sinc = np.where(small, 1 - x * x / 6, np.sin(xs) / xs)
    g = np.where(small, x / 3, (np.sin(xs) - xs * np.cos(xs)) / (xs * xs))
    seg = h * np.exp(-2j * math.pi * f * m) * (vbar * sinc - 0.5j * dv * g)
    return float(abs(2 * seg.sum() / (t[-1] - t[0])))


def ref_spur_dbc(t, vc, fref, kv_hz_per_v, periods=16):
    """Reference spur from control-line ripple, in dBc; returns a Spur (its .dbc is the figure).

    Definition: A_k is the amplitude of the control voltage's component at k*fref (k = 1, 2, 3),
    taken over the last `periods` whole reference periods of the run, [t_end - periods/fref, t_end],
    by integrating the piecewise-linear waveform exactly against exp(-j 2 pi k fref t). The ripple
    frequency-modulates the oscillator with index beta_k = kv*A_k/(k*fref); in narrow-band FM each
    sideband is beta_k/2 of the carrier, so
        spur_k = 20*log10(kv*A_k / (2*k*fref)) dBc,
    and the figure is spur_1. Over whole periods the constant part of vc and the other harmonics of
    fref integrate to zero; a slow drift left in the window leaks in only weakly (a ramp of dV over
    the window reads as dV/(periods*pi) at fref), so measure on the settled tail. A zero amplitude
    gives -inf dBc.
    """
    t, vc = _waveform(t, vc, "ref_spur_dbc")
    if not fref > 0 or not kv_hz_per_v > 0:
        raise MeasureError(f"ref_spur_dbc: fref {fref} Hz and kv {kv_hz_per_v} Hz/V must be positive")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"ref_spur_dbc: periods = {periods}; it must be a whole number >= 1")
    t1 = t[-1]
    t0 = t1 - periods / fref
    tw, vw = _clip(t, vc, t0, t1)
    amps = tuple(_fourier_amplitude(tw, vw, k * fref) for k in (1, 2, 3))
    dbc = tuple(20 * math.log10(kv_hz_per_v * a / (2 * k * fref)) if a > 0 else -math.inf
                for k, a in zip((1, 2, 3), amps))
    return Spur(dbc=dbc[0], harmonics_dbc=dbc, amplitudes_v=amps)


# ---------------------------------------------------------------------------------------------
# Power


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1], in watts; positive when the supply delivers.

    Definition: P = -(1/(t1 - t0)) * integral from t0 to t1 of vdd(t) * i_supply(t) dt (trapezoid
    over the uneven samples, with the window's ends interpolated).
    `i_supply` is ngspice's branch current of the supply's voltage source, i(Vdd), as wrdata writes
    it. ngspice counts a source's current as flowing into its positive terminal, through the source,
    and out of its negative one, so i(Vdd) is negative when the source delivers power to the circuit;
    hence the minus sign, which makes the power drawn by the IP positive. A supply that absorbs
    power gives a negative figure; no magnitude is taken. `vdd` is a number or an array on t.
    """
    t, i = _waveform(t, i_supply, "mean_power")
    v = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.isfinite(v).all():
        raise MeasureError("mean_power: nan or inf in vdd")
    tw, pw = _clip(t, v * i, t0, t1)
    return float(-np.sum(np.diff(tw) * (pw[1:] + pw[:-1]) / 2) / (t1 - t0))
