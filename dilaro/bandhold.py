"""A band searched at one die temperature, held at another: does it still reach N x fref?

The logic searches the oscillator's band once, at a start (dilaro.bandsearch: the highest code still too
fast at vpreset), and keeps it through both standbys while the die may move anywhere in -40..105 C. The
loop then has to find N x fref with that band inside the control range where the pump still works as
designed. This module holds the arithmetic of that check; benches/bandtemp.py runs the transistor decks.

matched_range(v, currents, v_mid, tol)
    The pump's matched control range: the contiguous run of control voltages around v_mid over which
    every current given (the pump's up and down currents, each gear) stays within tol (a fraction) of its
    own value at v_mid. Each edge is the linear interpolation between the last sample inside and the
    first outside; where a current stays inside to the end of the sweep the edge is that end, and the
    side is marked clipped (the sweep bounds the range; the range is then at least as wide as given).

search_candidates(freq_at_vpreset, target, window)
    The bands the logic's search may return for a target: its result c0 (dilaro.bandsearch.sar on the
    frequencies), and c0 - 1 as well when c0's frequency lies within two counts of the target in the
    logic's window of `window` cycles (the count is within one edge of window x f / target, so such a
    c0 may be counted as not too fast, and the search then keeps c0 - 1, the next faster code).

reach(f_lo, f_hi, target)
    The held band's margins at the range's edges, as fractions of the target: up = f_hi / target - 1
    (how far above the target the band reaches at the top of the range), down = 1 - f_lo / target (how
    far below at the bottom); ok when both are >= 0 (the target lies inside the band's span there; the
    tuning rises with the control voltage).

lock_point(points, target)
    The control voltage at which a band's measured points {v: f} reach the target (linear between the
    two points that bracket it); raises when no pair of points brackets the target.

Every function raises BandHoldError (a ValueError) on an input it cannot judge: never a default.
"""

import math
from typing import NamedTuple

from dilaro import bandsearch


class BandHoldError(ValueError):
    """An input that can't be judged: never a figure."""


class Range(NamedTuple):
    lo: float           # V
    hi: float           # V
    lo_clipped: bool    # the low edge is the sweep's first point (every current still inside there)
    hi_clipped: bool    # the high edge is the sweep's last point


def _finite(xs, what):
    out = []
    for x in xs:
        try:
            y = float(x)
        except (TypeError, ValueError) as e:
            raise BandHoldError(f"{what}: {x!r} is not a number") from e
        if not math.isfinite(y):
            raise BandHoldError(f"{what}: {x!r} is not a finite number")
        out.append(y)
    return out


def matched_range(v, currents, v_mid, tol=0.10):
    """(lo, hi, lo_clipped, hi_clipped) of the run around v_mid where every current of `currents` (a list
    of sequences, each sampled at v) lies within tol of its own value at v_mid (linear interpolation)."""
    v = _finite(v, "control voltages")
    if len(v) < 3:
        raise BandHoldError(f"{len(v)} control voltage(s): a range needs at least 3")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise BandHoldError("control voltages do not strictly increase")
    if not v[0] < v_mid < v[-1]:
        raise BandHoldError(f"v_mid {v_mid} V lies outside the sweep {v[0]}..{v[-1]} V")
    if not 0 < tol < 1:
        raise BandHoldError(f"tolerance {tol} is not a fraction between 0 and 1")
    if not currents:
        raise BandHoldError("no current given")
    devs = []
    for n, i in enumerate(currents):
        i = _finite(i, f"current {n}")
        if len(i) != len(v):
            raise BandHoldError(f"current {n} has {len(i)} samples for {len(v)} control voltages")
        k = next(k for k in range(len(v) - 1) if v[k] <= v_mid <= v[k + 1])
        i_mid = i[k] + (i[k + 1] - i[k]) * (v_mid - v[k]) / (v[k + 1] - v[k])
        if i_mid == 0:
            raise BandHoldError(f"current {n} is zero at v_mid {v_mid} V")
        devs.append([abs(x / i_mid - 1) for x in i])
    worst = [max(d[k] for d in devs) for k in range(len(v))]
    k_mid = next(k for k in range(len(v) - 1) if v[k] <= v_mid <= v[k + 1])
    # the samples either side of v_mid must themselves be inside, else the run around v_mid is empty
    if worst[k_mid] > tol or worst[k_mid + 1] > tol:
        raise BandHoldError(f"the currents leave the {tol:.0%} band right beside v_mid {v_mid} V: no matched range")

    def edge(start, step):
        k = start
        while 0 <= k + step < len(v) and worst[k + step] <= tol:
            k += step
        if not 0 <= k + step < len(v):
            return v[k], True
        # first sample outside is k + step: the crossing of tol between k and k + step, for the worst
        # current there (each current crossed between these samples at or before that point)
        j = k + step
        crossings = []
        for d in devs:
            if d[j] > tol:
                a, b = d[k], d[j]
                crossings.append(v[k] + (v[j] - v[k]) * (tol - a) / (b - a))
        nearest = max(crossings) if step < 0 else min(crossings)
        return nearest, False

    lo, lo_c = edge(k_mid, -1)
    hi, hi_c = edge(k_mid + 1, +1)
    return Range(lo, hi, lo_c, hi_c)


def search_candidates(freq_at_vpreset, target, window=512):
    """The codes the logic's search may keep for target (Hz) from freq_at_vpreset(codes) -> {code: f}
    (called through dilaro.bandsearch.sar, then once more for c0 - 1 where needed): a sorted list,
    c0 first when alone. Raises BandHoldError when the frequencies are missing or not finite."""
    if not (isinstance(window, int) and window > 0):
        raise BandHoldError(f"window {window!r} is not a positive whole number of cycles")
    try:
        c0, seen, _ = bandsearch.sar(freq_at_vpreset, target, ahead=False)
    except ValueError as e:
        raise BandHoldError(str(e)) from e
    f0 = seen.get(c0)
    if f0 is None or not math.isfinite(f0) or f0 <= 0:
        raise BandHoldError(f"no frequency for the search's result {c0}")
    out = [c0]
    if f0 > target and f0 < target * (1 + 2 / window) and c0 > 0:
        got = freq_at_vpreset([c0 - 1])
        f1 = got.get(c0 - 1) if isinstance(got, dict) else None
        if f1 is None or not math.isfinite(f1) or f1 <= 0:
            raise BandHoldError(f"no frequency for code {c0 - 1}")
        out.append(c0 - 1)
    return sorted(out)


class Reach(NamedTuple):
    up: float       # f_hi / target - 1
    down: float     # 1 - f_lo / target
    ok: bool        # up >= 0 and down >= 0


def reach(f_lo, f_hi, target):
    """The held band's margins at the range's edges (fractions of the target) and whether it reaches."""
    f_lo, f_hi, target = _finite((f_lo, f_hi, target), "frequencies")
    if min(f_lo, f_hi, target) <= 0:
        raise BandHoldError(f"frequencies {f_lo}, {f_hi}, {target} must be positive")
    if f_hi <= f_lo:
        raise BandHoldError(f"the band's frequency at the range's top ({f_hi} Hz) is not above its bottom's "
                            f"({f_lo} Hz): the tuning must rise with the control voltage")
    up = f_hi / target - 1
    down = 1 - f_lo / target
    return Reach(up, down, up >= 0 and down >= 0)


def lock_point(points, target):
    """The control voltage where the band's points {v: f} reach target (linear between the bracketing pair)."""
    if not isinstance(points, dict) or len(points) < 2:
        raise BandHoldError("a lock point needs at least two points")
    vs = sorted(_finite(points.keys(), "control voltages"))
    fs = _finite((points[v] for v in sorted(points)), "frequencies")
    target = _finite([target], "target")[0]
    for (v0, f0), (v1, f1) in zip(zip(vs, fs), zip(vs[1:], fs[1:])):
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    raise BandHoldError(f"no pair of points brackets {target} Hz ({min(fs):.6g}..{max(fs):.6g} Hz)")
