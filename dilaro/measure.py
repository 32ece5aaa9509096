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


def read_wrdata(path, names, scale="time"):
    """Read an ngspice `wrdata` file (wr_singlescale, wr_vecnames) and return (t, [columns]).

    Definition: lines that start with # before the header are comments (ngspice writes none; the
    project's generated test waveforms say there what generated them); the first header name must be
    `scale` (`time` by default; a DC sweep's is `v-sweep`) and the first column is that scale; each name in `names` is looked up in the header (exactly,
    else ignoring case, as ngspice writes vector names in lower case) and its column is returned, in
    the order of `names`, as a float array.

    Raises MeasureError for a missing or empty file, a header without `time` first, a name given
    twice in the header or absent from it, a row that is short, long or not numeric (nan and inf
    count as not numeric), fewer than 2 rows, or a time column that doesn't strictly increase.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        with path.open() as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: can't read: {e}") from e
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    header = lines[first].split() if first < len(lines) else []
    rows = [(n, line.split()) for n, line in enumerate(lines[first + 1:], start=first + 2) if line.strip()]
    if not header:
        raise MeasureError(f"{path}: empty file, no header line")
    if header[0].lower() != scale:
        raise MeasureError(f"{path}: first column is {header[0]!r}, not {scale} "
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
        raise MeasureError(f"{path}:{rows[k][0]}: {scale} {t[k]:.9g} does not follow {t[k - 1]:.9g}")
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

    Definition: each reference edge r_k owns the interval centred on it, from the midpoint with the
    reference edge before it to the midpoint with the one after it, [(r_{k-1} + r_k)/2,
    (r_k + r_{k+1})/2); the first and last edges own half a reference period (tref/2) on their outer
    side. Every feedback edge is assigned to the interval it falls in, so a feedback edge within half
    a period of a reference edge pairs with that edge. Each interval must hold exactly one feedback
    edge, f_k; then error_k = f_k - r_k, positive when the feedback edge lags the reference edge, and
    `times` are the reference edge times. An interval with no feedback edge or with two or more is a
    cycle slip (or a missing or extra edge, or a feedback train at another rate: 1.25 or 2 times the
    reference gives intervals with two): MeasureError naming the first such reference edge, its
    count of feedback edges, and how many intervals are wrong; no error is wrapped into the next
    period. Feedback edges before the first interval or after the last are not looked at: pass the
    reference edges whose intervals lie within the feedback train (dilaro.loopwave chooses them).
    `tref` defaults to the median spacing of the reference edges.
    """
    ref = np.asarray(t_ref_edges, dtype=float)
    fb = np.asarray(t_fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1 or len(ref) < 1 or len(fb) < 1:
        raise MeasureError(f"phase_errors: {ref.size} reference and {fb.size} feedback edge(s)")
    if not (np.isfinite(ref).all() and np.isfinite(fb).all()):
        raise MeasureError("phase_errors: nan or inf among the edge times")
    if (np.diff(ref) <= 0).any() or (np.diff(fb) <= 0).any():
        raise MeasureError("phase_errors: edge times must strictly increase")
    if tref is None:
        if len(ref) < 2:
            raise MeasureError("phase_errors: one reference edge and no tref given")
        tref = float(np.median(np.diff(ref)))
    if not tref > 0:
        raise MeasureError(f"phase_errors: reference period {tref} s; it must be positive")
    bounds = np.concatenate(([ref[0] - tref / 2], (ref[1:] + ref[:-1]) / 2, [ref[-1] + tref / 2]))
    first = np.searchsorted(fb, bounds[:-1], side="left")
    after = np.searchsorted(fb, bounds[1:], side="left")
    count = after - first
    wrong = np.nonzero(count != 1)[0]
    if len(wrong):
        k = int(wrong[0])
        what = "no feedback edge" if count[k] == 0 else f"{count[k]} feedback edges"
        raise MeasureError(
            f"phase_errors: cycle slip: {what} within half a reference period of the reference edge at "
            f"{ref[k]:.9g} s (interval [{bounds[k]:.9g}, {bounds[k + 1]:.9g}) s), where exactly one "
            f"is needed; {len(wrong)} of {len(ref)} reference edges are so")
    return ref.copy(), fb[first] - ref


def static_phase_error(errors, last=10):
    """Static phase error: the mean of the last `last` phase errors (the settled value), in seconds.

    Signed as phase_errors: positive when the feedback edge lags the reference. The default, the
    last 10, is the settled value that `locked` judges against. The bench prints its magnitude
    against the specification's limit, and only from a run that `locked` finds locked.
    """
    return float(np.mean(_tail(errors, last, "static_phase_error")))


# The lock rule's bounds (dilaro.loopwave judges them over the last 38 reference cycles, 243 ns, three
# of the tracking gear's 80 ns time constants; the reasons are in locked's text)
LOCK_DRIFT = 1e-12      # the fitted line's movement over the window, at most
LOCK_SPREAD = 0.8e-12   # every error's distance from that line, at most


class Lock(NamedTuple):
    """The lock flag and, when it is 0, why (an empty reason when locked); the figures it was judged on.

    drift: the least-squares line's movement from the window's first error to its last (s, signed as
    the errors); spread: the largest |error - line| (s); cycles: how many reference cycles were judged.
    """
    locked: int
    reason: str
    drift: float = math.nan
    spread: float = math.nan
    cycles: int = 0


def line_fit(times, values):
    """Least-squares straight line through (times, values): (a, b, residuals), the line a + b (t - tm)
    with tm the mean of the times, so a is the mean of the values and b = sum((t - tm) v) / sum((t - tm)^2)."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise MeasureError(f"line_fit: {t.shape} times and {v.shape} values; at least 3 pairs are needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()) or (np.diff(t) <= 0).any():
        raise MeasureError("line_fit: nan or inf, or times that don't strictly increase")
    tau = t - t.mean()
    a = float(v.mean())
    b = float(np.sum(tau * (v - a)) / np.sum(tau * tau))
    return a, b, v - (a + b * tau)


def locked(times, errors, tracking, pin_high, last, drift=LOCK_DRIFT, spread=LOCK_SPREAD):
    """Lock at the end of the run: a Lock(locked = 1 or 0, reason, drift, spread, cycles).

    Definition, on the last `last` reference cycles (times t_k, phase errors e_k; tracking[k] true when
    acq stayed low through cycle k, the tracking gear; pin_high[k] true when the IP's own locked output
    stayed high through it; the last cycle runs from the last edge to the window's end). locked = 1
    when all four hold, else 0 with every failed condition in `reason`:
    - the loop is in the tracking gear through every one of those cycles;
    - the IP's locked pin is high through every one of them;
    - no drift: the least-squares line through (t_k, e_k) moves by at most `drift` (1 ps) from the
      first of those edges to the last. Its slope is fb's fractional period error against the
      reference, so over 37 periods (236.8 ns) 1 ps is 4.2 ppm: a 14 ppm drift moves 3.3 ps, and the
      tracking gear's slow mode (the tail of its zero, about 320 ns) moves 1.1 times what is left of it
      at the end, so it reads locked only with under 0.9 ps left. The bound is the first cut's 1 ps
      (between two 10-cycle means, 64 ns apart) over a window 3.7 times as long; it keeps the static
      error within 1 ps of its final value and moves the model comparison's baseline by about 1 % of
      the 100 ps step;
    - settled about that line: every |e_k - line_k| <= `spread` (0.8 ps). Why 0.8 ps: an error that
      alternates +-A from cycle to cycle is a phase modulation of the output at fref/2 of index
      2 pi f_out A, whose sidebands are pi f_out A of the carrier: -40 dBc, the reference spur's
      limit, at A = 0.8 ps at 3.9 GHz; the settled errors of the extracted loop's runs span
      0.13-0.44 ps (the 10 before the gear change; Dilaro, Results), so the bound holds twice that.
    Raises MeasureError for fewer than `last` errors (at least 3), flags of another shape, nan or inf.
    """
    if int(last) != last or last < 3:
        raise MeasureError(f"locked: last = {last}; it must be a whole number >= 3")
    last = int(last)
    e = _tail(errors, last, "locked: errors")
    te = _tail(times, last, "locked: times")
    if np.shape(times) != np.shape(errors):
        raise MeasureError(f"locked: {np.shape(times)} times for {np.shape(errors)} errors")
    flags = {}
    for what, f in (("gear", tracking), ("pin", pin_high)):
        a = np.asarray(f)
        if a.shape != np.shape(errors) or a.dtype != bool:
            raise MeasureError(f"locked: the {what} flags are {a.shape} {a.dtype} for {np.shape(errors)} errors; "
                               "one bool a cycle is needed")
        flags[what] = a[-last:]
    _, b, residual = line_fit(te, e)
    moved = b * (te[-1] - te[0])
    worst = int(np.argmax(np.abs(residual)))
    reasons = []
    if not flags["gear"].all():
        reasons.append(f"acq was high in {int((~flags['gear']).sum())} of the last {last} reference cycles "
                       "(not in the tracking gear)")
    if not flags["pin"].all():
        reasons.append(f"the IP's locked pin was low in {int((~flags['pin']).sum())} of the last {last} "
                       "reference cycles")
    if abs(moved) > drift:
        reasons.append(f"the errors drift: their fitted line moves {moved * 1e12:+.2f} ps over the last {last} "
                       f"cycles ({b * 1e6:+.2f} ppm), more than {drift * 1e12:g} ps: still settling or off "
                       "frequency")
    if abs(residual[worst]) > spread:
        reasons.append(f"the error {e[worst] * 1e12:.2f} ps ({last - worst} counted back from the last) lies "
                       f"{residual[worst] * 1e12:+.2f} ps from the fitted line (more than {spread * 1e12:g} ps)")
    return Lock(0 if reasons else 1, "; ".join(reasons), float(moved), float(abs(residual[worst])), last)


def rising_edges_hysteresis(t, v, level, band):
    """Rising edges of v with hysteresis: the times at which v crosses `level` upward on its way from
    at or below level - band to at or above level + band.

    Definition: each sample at or above level + band that follows (with none of either kind between)
    a sample at or below level - band marks a transition; its edge is the last upward crossing of
    `level` (rising_edges) at or before that sample. Wiggles that stay inside level +- band make no
    edge, nor do repeated crossings within one transition. Returns a float array, possibly empty.
    """
    t, v = _waveform(t, v, "rising_edges_hysteresis")
    if not band > 0:
        raise MeasureError(f"rising_edges_hysteresis: band {band}; it must be positive")
    state = np.where(v >= level + band, 1, np.where(v <= level - band, -1, 0))
    idx = np.nonzero(state)[0]
    s = state[idx]
    up = idx[1:][(s[:-1] == -1) & (s[1:] == 1)]
    crossings = rising_edges(t, v, level)
    return crossings[np.searchsorted(crossings, t[up], side="right") - 1]


class Divide(NamedTuple):
    """Output edges counted against fb: counts (one per fb cycle), the output's mean period (s) over
    the counted edges, and the cycle bounds (s) the counts were taken in."""
    counts: np.ndarray
    out_period: float
    bounds: np.ndarray


def divide_counts(out_edges, fb_edges):
    """The output's rising edges in each fb cycle: a Divide.

    Definition: T_out is the median spacing of the output edges. Each fb edge f_k is given a bound
    b_k = f_k + phi, with phi in [-T_out, 0) chosen so that the bounds lie half an output period from
    the output edges' mean position after the fb edges (a circular mean over the fb edges): an output
    edge close to an fb edge can't fall on either side of a bound from one cycle to the next. counts[k]
    is the number of output edges in [b_k, b_k+1), for the len(fb_edges) - 1 cycles; out_period is
    (last - first) / (count - 1) of the output edges in [b_0, b_last). MeasureError for fewer than 2 fb
    edges, fewer than 2 output edges, or a bound outside the output edges' span.
    """
    o = np.asarray(out_edges, dtype=float)
    f = np.asarray(fb_edges, dtype=float)
    if f.ndim != 1 or len(f) < 2 or o.ndim != 1 or len(o) < 2:
        raise MeasureError(f"divide_counts: {f.size} fb edge(s) and {o.size} output edge(s); at least 2 of each")
    if (np.diff(f) <= 0).any() or (np.diff(o) <= 0).any():
        raise MeasureError("divide_counts: edge times must strictly increase")
    t_out = float(np.median(np.diff(o)))
    if f[0] - t_out < o[0] or f[-1] > o[-1]:
        raise MeasureError(f"divide_counts: the output's edges ({o[0]:.9g} to {o[-1]:.9g} s) don't span the fb "
                           f"edges ({f[0]:.9g} to {f[-1]:.9g} s)")
    nxt = o[np.searchsorted(o, f, side="left")] - f
    mean = t_out / (2 * math.pi) * float(np.angle(np.mean(np.exp(2j * math.pi * nxt / t_out))))
    phi = (mean - t_out / 2) % t_out - t_out
    bounds = f + phi
    counts = np.diff(np.searchsorted(o, bounds, side="left"))
    inside = o[(o >= bounds[0]) & (o < bounds[-1])]
    if len(inside) < 2:
        raise MeasureError(f"divide_counts: {len(inside)} output edge(s) between the first and last fb edge")
    return Divide(counts=counts, out_period=float((inside[-1] - inside[0]) / (len(inside) - 1)), bounds=bounds)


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


class GearKick(NamedTuple):
    """The gear change's disturbance (seconds): kick (a magnitude), step (signed), and what they came from.

    kick: max |e - before| over the window after the switch (the figure held to the specification: it
    holds the gap between the gears' static points as well as the transient);
    step: settled after minus before (the gap between the two gears' lock points), signed as the errors;
    before: mean of the errors just before the switch; before_span: their max - min;
    window: (time of the first, time of the last) error of the window after the switch;
    less_gap: the kick with the gap taken out: how far the window's errors leave the span between the
    two static points, [min(before, after), max(before, after)] with after = before + step (0 for an
    error that moves from one to the other without overshoot); gap: |step|.
    """
    kick: float
    step: float
    before: float
    before_span: float
    window: tuple
    less_gap: float = math.nan
    gap: float = math.nan


def gear_kick(err_times, errors, t_switch, before=10, after=40, settled_span=3e-12, settle=10):
    """Phase disturbance of the gear change: a GearKick (kick and step in seconds).

    Definition: the `before` (10) errors at the reference edges just before t_switch (times
    < t_switch) must span (max - min) at most `settled_span` (3 ps): acquisition had settled when
    the gear changed; otherwise MeasureError, since a residue of acquisition that is still moving
    would be read as kick. e_before = their mean. The window after the switch is the `after` (40)
    reference cycles from it: the errors at the first 40 reference edges at or after t_switch
    (256 ns at 156.25 MHz). kick = max |e - e_before| over the window; step = (mean of the last
    `settle` (10) errors of the window) - e_before, the settled change of the lock point; with e_after
    = e_before + step, less_gap = max(0, max(e) - max(e_before, e_after), min(e_before, e_after) -
    min(e)) over the window (the excursion beyond the two static points) and gap = |step|. Fewer than
    `before` errors before the switch or `after` after it: MeasureError.
    """
    te = np.asarray(err_times, dtype=float)
    e = np.asarray(errors, dtype=float)
    if te.shape != e.shape or te.ndim != 1:
        raise MeasureError(f"gear_kick: times and errors differ in shape: {te.shape} and {e.shape}")
    if before < 1 or after < 1 or not 1 <= settle <= after:
        raise MeasureError(f"gear_kick: before = {before}, after = {after}, settle = {settle}: "
                           "each at least 1, settle at most after")
    if not (np.isfinite(te).all() and np.isfinite(e).all()):
        raise MeasureError("gear_kick: nan or inf in the phase errors")
    if not np.isfinite(t_switch):
        raise MeasureError(f"gear_kick: switch time {t_switch}")
    pre = e[te < t_switch]
    post = e[te >= t_switch]
    if len(pre) < before or len(post) < after:
        raise MeasureError(f"gear_kick: {len(pre)} error(s) before and {len(post)} after the switch "
                           f"at {t_switch:.9g} s; {before} before and {after} after are needed")
    pre = pre[-before:]
    span = float(pre.max() - pre.min())
    if span > settled_span:
        raise MeasureError(
            f"gear_kick: acquisition had not settled at the switch ({t_switch:.9g} s): the {before} errors "
            f"before it span {span * 1e12:.2f} ps ({pre.min() * 1e12:.2f} to {pre.max() * 1e12:.2f} ps), "
            f"more than {settled_span * 1e12:g} ps")
    base = float(pre.mean())
    win = post[:after]
    times = te[te >= t_switch][:after]
    step = float(win[-settle:].mean() - base)
    lo, hi = min(base, base + step), max(base, base + step)
    less_gap = max(0.0, float(win.max()) - hi, lo - float(win.min()))
    return GearKick(kick=float(np.max(np.abs(win - base))), step=step, before=base, before_span=span,
                    window=(float(times[0]), float(times[-1])), less_gap=less_gap, gap=abs(step))


# ---------------------------------------------------------------------------------------------
# Reference spur


class Spur(NamedTuple):
    """Reference spurs from control-line ripple.

    dbc: the spur at fref, in dBc (the figure held to the specification).
    harmonics_dbc: the spurs at fref, 2 fref and 3 fref, in dBc.
    amplitudes_v: the control-line ripple amplitude at fref, 2 fref and 3 fref, in volts.
    half_dbc, half_amplitude_v: the same at fref/2, the rate of the logic's divided clocks.
    """
    dbc: float
    harmonics_dbc: tuple
    amplitudes_v: tuple
    half_dbc: float
    half_amplitude_v: float


def _fourier(t, v, f):
    """c = integral over [t[0], t[-1]] of the piecewise-linear v(t) exp(-j 2 pi f (t - t[0])) dt, exactly.

    On each segment of length h, midpoint m, mean value vbar and rise dv, with x = pi f h, the
    integral is h exp(-j 2 pi f (m - t[0])) [vbar sin(x)/x - j (dv/2) (sin x - x cos x)/x^2], a form
    that stays accurate for segments much shorter than the period. Time is counted from t[0], which
    keeps the phase 2 pi f (t - t[0]) small enough for double precision over a long run.
    """
    h = np.diff(t)
    m = (t[1:] + t[:-1]) / 2 - t[0]
    vbar = (v[1:] + v[:-1]) / 2
    dv = np.diff(v)
    x = math.pi * abs(f) * h
    small = x < 1e-4
    xs = np.where(small, 1.0, x)
    sinc = np.where(small, 1 - x * x / 6, np.sin(xs) / xs)
    g = np.where(small, x / 3, (np.sin(xs) - xs * np.cos(xs)) / (xs * xs)) * np.sign(f)
    return complex((h * np.exp(-2j * math.pi * f * m) * (vbar * sinc - 0.5j * dv * g)).sum())


def _detrend(t, v):
    """v less its least-squares straight line over [t[0], t[-1]], the line fitted to the continuous
    piecewise-linear v: minimise the integral of (v - a - b (t - tm))^2, tm the window's middle. Then
    a = mean of v and b = integral of (t - tm) v dt / (T^3/12), both integrals exact (trapezoid for v,
    Simpson's rule for the quadratic (t - tm) v on each segment). The result is piecewise linear on
    the same samples."""
    T = t[-1] - t[0]
    tau = t - (t[0] + T / 2)
    h = np.diff(t)
    a = np.sum(h * (v[1:] + v[:-1]) / 2) / T
    mid_tau, mid_v = (tau[1:] + tau[:-1]) / 2, (v[1:] + v[:-1]) / 2
    first = np.sum(h / 6 * (tau[:-1] * v[:-1] + 4 * mid_tau * mid_v + tau[1:] * v[1:]))
    b = first / (T ** 3 / 12)
    return v - a - b * tau


def _hann_amplitude(t, v, f):
    """Amplitude at f of v over the window [t[0], t[-1]] of length T, Hann-weighted, exactly.

    With w = (1 - cos(2 pi (t - t[0]) / T)) / 2 = 1/2 - e^{+j..}/4 - e^{-j..}/4, the weighted
    integral is W = c(f)/2 - c(f - 1/T)/4 - c(f + 1/T)/4 (c of _fourier), and A = 4 |W| / T: a
    cosine of amplitude A at a whole number k >= 1 of periods in T reads A exactly (c(f -+ 1/T) of it
    vanish), while a component off that grid leaks into f only through the window's side lobes,
    which fall as the cube of the distance (in 1/T) instead of its first power.
    """
    T = t[-1] - t[0]
    w = _fourier(t, v, f) / 2 - _fourier(t, v, f - 1 / T) / 4 - _fourier(t, v, f + 1 / T) / 4
    return 4 * abs(w) / T


def ref_spur_dbc(t, vc, fref, kv_hz_per_v, periods=16, t_end=None):
    """Reference spur from control-line ripple, in dBc; returns a Spur (its .dbc is the figure).

    Definition: the window is the last `periods` (16, an even number) whole reference periods that
    end at t_end (default: the run's end), [t_end - periods/fref, t_end]. On it the control voltage
    (piecewise linear between samples) has its least-squares straight line removed (_detrend: the
    level and any linear drift), is weighted by a Hann window, and A_k, the amplitude of its
    component at k*fref (k = 1/2, 1, 2, 3), is its exact Fourier integral against
    exp(-j 2 pi k fref t), scaled by the Hann window's coherent gain (_hann_amplitude). The ripple
    frequency-modulates the oscillator with index beta_k = kv*A_k/(k*fref); in narrow-band FM each
    sideband is beta_k/2 of the carrier, so
        spur_k = 20*log10(kv*A_k / (2*k*fref)) dBc,
    and the figure is spur_1; spur_1/2 (half_dbc) is the spur of the logic's divided clocks at
    fref/2. Why detrend and window: components at whole multiples of fref/2 over the window are
    read exactly either way, but a slow drift (a 1 mV ramp leaks about 1 mV/(16 pi) into fref
    through a plain rectangular window) and a strong ripple off that grid (the varactors' 2 f0, tens
    of mV, 0.3 % off a multiple of fref) would leak in at levels comparable to the fref ripple itself;
    the line removes the drift and the Hann window's side lobes make the rest negligible. A zero
    amplitude gives -inf dBc.
    """
    t, vc = _waveform(t, vc, "ref_spur_dbc")
    if not fref > 0 or not kv_hz_per_v > 0:
        raise MeasureError(f"ref_spur_dbc: fref {fref} Hz and kv {kv_hz_per_v} Hz/V must be positive")
    if periods < 2 or int(periods) != periods or int(periods) % 2:
        raise MeasureError(f"ref_spur_dbc: periods = {periods}; it must be an even whole number >= 2 "
                           "(whole periods of fref/2 too)")
    t1 = t[-1] if t_end is None else float(t_end)
    t0 = t1 - periods / fref
    tw, vw = _clip(t, vc, t0, t1)
    vw = _detrend(tw, vw)
    ks = (0.5, 1, 2, 3)
    amps = [_hann_amplitude(tw, vw, k * fref) for k in ks]
    dbc = [20 * math.log10(kv_hz_per_v * a / (2 * k * fref)) if a > 0 else -math.inf
           for k, a in zip(ks, amps)]
    return Spur(dbc=dbc[1], harmonics_dbc=tuple(dbc[1:]), amplitudes_v=tuple(amps[1:]),
                half_dbc=dbc[0], half_amplitude_v=amps[0])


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


# ---------------------------------------------------------------------------------------------
# The pump alone


class Mismatch(NamedTuple):
    pct: float          # worst |Iup - Idn| / ((Iup + Idn) / 2) over the window, in %
    at_v: float         # the output voltage where it is worst
    signed_pct: float   # the same point's 100 (Iup - Idn) / mean, with its sign (up stronger > 0)


def pump_mismatch(v, i_up, i_dn, v_lo=0.4, v_hi=1.3):
    """The pump's worst up/down mismatch over the output window [v_lo, v_hi] (V).

    Definition: at every swept output voltage v in the window, m(v) = 100 (Iup - Idn) / ((Iup + Idn) / 2),
    with Iup the current the up side sources and Idn the current the down side sinks, both positive
    magnitudes in A; the figure is max |m| over the window's points, with the voltage where it occurs.
    The sweep must cover the window (its first point at or below v_lo, its last at or above v_hi, within
    1 mV) and strictly increase; both currents must be finite and positive. Anything else raises
    MeasureError: never a figure.
    """
    v, up, dn = (np.asarray(x, dtype=float) for x in (v, i_up, i_dn))
    if not (v.ndim == up.ndim == dn.ndim == 1 and len(v) == len(up) == len(dn)):
        raise MeasureError("pump_mismatch: v, i_up and i_dn must be 1-D and of one length")
    if len(v) < 2:
        raise MeasureError(f"pump_mismatch: {len(v)} point(s); a sweep needs at least 2")
    if not (np.isfinite(v).all() and np.isfinite(up).all() and np.isfinite(dn).all()):
        raise MeasureError("pump_mismatch: nan or inf in the sweep")
    if (np.diff(v) <= 0).any():
        raise MeasureError("pump_mismatch: the output voltage does not strictly increase")
    if v[0] > v_lo + 1e-3 or v[-1] < v_hi - 1e-3:
        raise MeasureError(f"pump_mismatch: the sweep {v[0]:.4g}..{v[-1]:.4g} V does not cover "
                           f"the window {v_lo:.4g}..{v_hi:.4g} V")
    keep = (v >= v_lo - 1e-3) & (v <= v_hi + 1e-3)
    v, up, dn = v[keep], up[keep], dn[keep]
    if (up <= 0).any() or (dn <= 0).any():
        k = int(np.argmax((up <= 0) | (dn <= 0)))
        raise MeasureError(f"pump_mismatch: a current is not positive at {v[k]:.4g} V "
                           f"(up {up[k]:.4g} A, dn {dn[k]:.4g} A): a sign or a column swapped?")
    m = 100 * (up - dn) / ((up + dn) / 2)
    k = int(np.argmax(np.abs(m)))
    return Mismatch(pct=float(abs(m[k])), at_v=float(v[k]), signed_pct=float(m[k]))
