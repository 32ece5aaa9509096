"""The loop model of Dilaro: linear analysis (continuous and sampled) and the sampled time-domain loop.

Parameters are the model's parameter dictionary (SI units), measured from block runs at one corner by
dilaro.blocks.measure(); load_params() checks it. Phase in radians for the linear loop, time (s) for
the time-domain loop's errors (fb edge minus ref edge).

Filter (C1 in series with R, C2 the shunt at the pump node vctrl, R3-C3 the pole; C3 carries the
oscillator's varactor load, C3 = c3 + c_var in the loop):

    Zin(s) = 1 / (s C2 + 1/(R + 1/(s C1)) + 1/(R3 + 1/(s C3)))        pump node impedance
    H3(s)  = 1 / (1 + s R3 C3)                                         vctrl -> vc3
    G(s)   = Icp/(2 pi) * Zin(s) * H3(s) * 2 pi Kv / (s N)             continuous open loop
    T(s)   = G / (1 + G)                                               closed loop (fb phase / ref phase)

Sampled loop (the pump runs once per reference period): the pump's charge for a phase error e_k
(radians) at reference edge k, q_k = Icp T e_k / (2 pi), is taken as an impulse of charge at the
edge. With the filter and oscillator as one state-space x' = A x + B i, theta_div = C x (state: C1
node, vctrl, vc3, divided phase), the divided phase at edge k holds the response to the charges of
edges j < k only, so that (Ad = exp(A T))

    G(z) = Icp T/(2 pi) * C (z I - Ad)^-1 Ad B            (the impulse-invariant z-transform of
                                                           Icp/(2 pi) Zin H3 2 pi Kv/(s N) at Tref)
    T(z) = G(z) / (1 + G(z)),  evaluated at z = exp(j 2 pi f / fref), 0 < f < fref/2.

Figures of either loop: crossover_hz where |G| = 1 (the first crossing from low frequency),
phase_margin_deg = 180 + arg G there, wrapped into (-180, 180]; bw_3db_hz the first frequency where
|T| falls 3.01 dB below its low-frequency value; peaking_db = max 20 log|T| above that value (>= 0).
The sampled figures (prefix sampled_) are looked for below fref/2 only; one that has no crossing
there is nan.

The time-domain loop (class Loop), the lock/gear rule (class GearLogic), the cold relock (relock_run)
and the warm standby's relock (warm_relock_run) are described where they are defined.
"""

import argparse
import bisect
import copy
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

GEARS = ("track", "acq")
# the logic's reset values (rtl/dilaro_regs.sv): LOCK_CFG 0x53 (8-cycle coherence windows; the
# acquisition time-out 2^(5 + 5) = 1024 cycles), GEAR_TIME 64 (the longest dwell), SETTLE 38 (pd_ok in
# a row for lock: chosen with this model, the lock and gear rule in the project's blocks page)
LOCK_CFG_RESET = 0x53
GEAR_TIME_RESET = 64
SETTLE_RESET = 38
MIN_DWELL_RESET = 65
# warm standby (rtl/dilaro_regs.sv, dilaro_seq.sv): HOLD_MAX 16 (x 256 clk_logic cycles, 52.4 us: the
# longest warm standby), WARM_SETTLE 8 (pd_ok in a row for lock in a warm loop), WAKE_WAIT 8 reference
# cycles from the warm wake's en_core to the warm loop (the WAKE_WAIT register; the logic counts it in
# clk_logic cycles, rounded up: 4 at the reset value)
HOLD_MAX_RESET = 16
WARM_SETTLE_RESET = 8
WAKE_WAIT_RESET = 8
WAKE_WAIT = (WAKE_WAIT_RESET + 1) // 2 if WAKE_WAIT_RESET > 2 else 1
# the acquisition time-out's restarts in a row before the sequencer parks in FAIL (RETRY, rtl/dilaro_regs.sv)
RETRY_RESET = 3
DB3 = 20 * math.log10(math.sqrt(2))        # 3.0103 dB


class ModelError(ValueError):
    """A parameter missing, zero, negative, non-finite or malformed, or a figure the model can't give."""


# ---------------------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------------------

POSITIVE = ("vdd", "fref", "vpreset", "pfd_reset_s", "r_track", "r_acq", "c1", "c2", "r3", "c3", "c_var")
# the warm standby's figures from the transistors (block runs), optional, 0 when absent (warm_relock_run):
#   hold_leak_a      the net current onto the held filter in standby (A, positive charges the nodes up)
#   entry_dv_v       the step of the held voltage that the standby's entry leaves (V, every node alike)
#   wake_dv_c1_v, wake_dv_vctrl_v, wake_dv_vc3_v   each node's deviation from its held value at the
#                    divider's release, which the oscillator's restart leaves (V)
#   wake_error_s     fb - ref at the first reference edge after the divider's release (s)
WARM_KEYS = ("hold_leak_a", "entry_dv_v", "wake_dv_c1_v", "wake_dv_vctrl_v", "wake_dv_vc3_v", "wake_error_s")


@dataclass
class Params:
    """The parameter dictionary, checked; band keys are ints, tables numpy arrays."""
    corner: str
    vdd: float
    fref: float
    vpreset: float
    icp: dict            # gear -> {"v", "up", "dn"} arrays (A, magnitudes)
    leak: dict           # gear -> A, positive into vctrl
    pfd_reset_s: float
    offset_s: dict       # gear -> s, fb minus ref at zero net charge
    r_track: float
    r_acq: float
    c1: float
    c2: float
    r3: float
    c3: float
    c_var: float
    q_gear: dict         # {"vctrl": C, "c1": C} put on those nodes when acq falls
    tables: dict         # band -> {"v", "f"} arrays (Hz)
    div_delay_s: float = 0.0
    kpd: dict = None     # gear -> A: PFD + pump charge per second of offset near zero (measured), or None
    lockdet_lo_s: float = None   # the lock detector's window, fb - ref (s): pd_ok = 1 inside (lo, hi);
    lockdet_hi_s: float = None   # None when absent (the lock rule's runs then refuse: lockdet_window())
    lockdet_cycles: int = 1      # reference cycles the detector judges before each clk_logic edge (1 or 2)
    warm: dict = field(default_factory=dict)          # WARM_KEYS -> value (0.0 for a key absent)
    warm_defaulted: tuple = ()                         # the WARM_KEYS that were absent (0.0 used)
    extra: dict = field(default_factory=dict)
    _osc: dict = field(default_factory=dict, repr=False, compare=False)

    def r(self, gear):
        return self.r_acq if gear == "acq" else self.r_track

    def to_dict(self):
        d = {k: getattr(self, k) for k in ("corner", "vdd", "fref", "vpreset", "pfd_reset_s", "r_track",
                                            "r_acq", "c1", "c2", "r3", "c3", "c_var", "div_delay_s",
                                            "lockdet_lo_s", "lockdet_hi_s", "lockdet_cycles")}
        d["icp"] = {g: {k: list(map(float, t[k])) for k in ("v", "up", "dn")} for g, t in self.icp.items()}
        d["leak"], d["offset_s"], d["q_gear"] = dict(self.leak), dict(self.offset_s), dict(self.q_gear)
        if self.kpd is not None:
            d["kpd"] = dict(self.kpd)
        d["tables"] = {str(b): {k: list(map(float, t[k])) for k in ("v", "f")} for b, t in self.tables.items()}
        d.update({k: v for k, v in self.warm.items() if k not in self.warm_defaulted})
        return d


def _num(d, key, where, positive):
    if not isinstance(d, dict) or key not in d or d[key] is None:
        raise ModelError(f"parameter {where}{key} is missing")
    try:
        x = float(d[key])
    except (TypeError, ValueError):
        raise ModelError(f"parameter {where}{key} is not a number: {d[key]!r}") from None
    if not math.isfinite(x):
        raise ModelError(f"parameter {where}{key} is not finite: {x}")
    if positive and x <= 0:
        raise ModelError(f"parameter {where}{key} must be positive, got {x:g}")
    return x


def _array(d, key, where, kind):
    if not isinstance(d, dict) or key not in d:
        raise ModelError(f"parameter {where}{key} is missing")
    try:
        a = np.asarray(d[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {where}{key} is not a list of numbers") from None
    if a.ndim != 1 or len(a) < 2:
        raise ModelError(f"parameter {where}{key} needs at least 2 points")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"parameter {where}{key} holds a non-finite value")
    if kind == "increasing" and not np.all(np.diff(a) > 0):
        raise ModelError(f"parameter {where}{key} must be strictly increasing")
    if kind == "positive" and not np.all(a > 0):
        raise ModelError(f"parameter {where}{key} must be positive everywhere")
    if kind == "magnitude" and (np.any(a < 0) or not np.any(a > 0)):
        raise ModelError(f"parameter {where}{key} must be magnitudes (>= 0, not all zero)")
    return a


def load_params(source):
    """Params from a JSON file's path, a dict (the parameter dictionary) or a Params (returned as is).

    Raises ModelError naming the parameter that is missing, zero or negative where it must be positive
    (POSITIVE), or non-finite; leak, offset_s and q_gear are signed (finite only); a table needs >= 2
    points, increasing v, positive f (oscillator) or non-negative magnitudes (pump), equal lengths.
    div_delay_s is informational and optional. The lock detector's window, lockdet_lo_s < 0 <
    lockdet_hi_s (fb - ref in s: the edges where its pd_ok output changes), is optional: a key absent
    (or None) leaves its field None, and only the lock rule's runs need it (lock_run, relock_run, which
    refuse without it, naming the missing keys: lockdet_window()); the phase-step comparison
    (step_response, tracking gear only) and the linear figures do not. An edge that is given is checked
    all the same: lo < 0, hi > 0 (and lo < 0 < hi with both). lockdet_cycles (1 or 2: the reference
    cycles it judges before each clk_logic edge) is optional, 1 when absent. The warm standby's keys
    (WARM_KEYS) are optional: an absent one (or None) is 0.0 and named in .warm_defaulted; one given
    must be a finite number, and wake_error_s must lie within half a reference period. Keys outside the
    dictionary are kept in .extra.
    """
    if isinstance(source, Params):
        return source
    if isinstance(source, (str, Path)):
        try:
            source = json.loads(Path(source).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read parameters from {source}: {error}") from None
    if not isinstance(source, dict):
        raise ModelError("parameters must be a dict or a JSON file of one")
    d = source
    vals = {k: _num(d, k, "", True) for k in POSITIVE}
    icp, leak, offset = {}, {}, {}
    for g in GEARS:
        tab = d.get("icp", {}).get(g) if isinstance(d.get("icp"), dict) else None
        if tab is None:
            raise ModelError(f"parameter icp.{g} is missing")
        v = _array(tab, "v", f"icp.{g}.", "increasing")
        up, dn = _array(tab, "up", f"icp.{g}.", "magnitude"), _array(tab, "dn", f"icp.{g}.", "magnitude")
        if not len(v) == len(up) == len(dn):
            raise ModelError(f"parameter icp.{g}: v, up and dn differ in length")
        icp[g] = {"v": v, "up": up, "dn": dn}
        leak[g] = _num(d.get("leak"), g, "leak.", False)
        offset[g] = _num(d.get("offset_s"), g, "offset_s.", False)
    q_gear = {k: _num(d.get("q_gear"), k, "q_gear.", False) for k in ("vctrl", "c1")}
    if not isinstance(d.get("tables"), dict) or not d["tables"]:
        raise ModelError("parameter tables is missing")
    tables = {}
    for key, tab in d["tables"].items():
        try:
            band = int(key)
        except ValueError:
            raise ModelError(f"parameter tables: band key {key!r} is not an integer") from None
        if not 0 <= band <= 15:
            raise ModelError(f"parameter tables: band {band} outside 0..15")
        v = _array(tab, "v", f"tables.{key}.", "increasing")
        f = _array(tab, "f", f"tables.{key}.", "positive")
        if len(v) != len(f):
            raise ModelError(f"parameter tables.{key}: v and f differ in length")
        tables[band] = {"v": v, "f": f}
    div_delay = _num(d, "div_delay_s", "", False) if "div_delay_s" in d else 0.0
    kpd = {g: _num(d.get("kpd"), g, "kpd.", True) for g in GEARS} if "kpd" in d else None
    lo, hi = (_num(d, k, "", False) if d.get(k) is not None else None for k in ("lockdet_lo_s", "lockdet_hi_s"))
    if not ((lo is None or lo < 0) and (hi is None or hi > 0)):
        raise ModelError(f"parameters lockdet_lo_s = {lo} and lockdet_hi_s = {hi} must hold lo < 0 < hi")
    cycles = d.get("lockdet_cycles", 1)
    if cycles not in (1, 2) or isinstance(cycles, bool):
        raise ModelError(f"parameter lockdet_cycles must be 1 or 2, got {cycles!r}")
    warm, defaulted = {}, []
    for k in WARM_KEYS:
        if d.get(k) is None:
            warm[k] = 0.0
            defaulted.append(k)
        else:
            warm[k] = _num(d, k, "", False)
    if abs(warm["wake_error_s"]) >= 0.5 / vals["fref"]:
        raise ModelError(f"parameter wake_error_s = {warm['wake_error_s']:g} s lies beyond half a reference period")
    known = set(POSITIVE) | set(WARM_KEYS) | {"corner", "icp", "leak", "offset_s", "q_gear", "tables", "div_delay_s", "kpd",
                             "lockdet_lo_s", "lockdet_hi_s", "lockdet_cycles"}
    return Params(corner=str(d.get("corner", "")), icp=icp, leak=leak, offset_s=offset, q_gear=q_gear,
                  tables=dict(sorted(tables.items())), div_delay_s=div_delay, kpd=kpd,
                  lockdet_lo_s=lo, lockdet_hi_s=hi, lockdet_cycles=int(cycles),
                  warm=warm, warm_defaulted=tuple(defaulted), extra={k: v for k, v in d.items() if k not in known}, **vals)


# ---------------------------------------------------------------------------------------------------
# Oscillator and pump tables
# ---------------------------------------------------------------------------------------------------

def _osc(params, band):
    """(pchip of f(v), v0, v1, f0, f1, slope0, slope1) for a band, cached on params."""
    if band not in params.tables:
        raise ModelError(f"band {band} has no oscillator table")
    if band not in params._osc:
        t = params.tables[band]
        p = PchipInterpolator(t["v"], t["f"])
        dp = p.derivative()
        v0, v1 = float(t["v"][0]), float(t["v"][-1])
        params._osc[band] = (p, dp, v0, v1, float(t["f"][0]), float(t["f"][-1]), float(dp(v0)), float(dp(v1)))
    return params._osc[band]


def f_at(params, band, v):
    """Oscillator frequency (Hz): monotone cubic (PCHIP) through the band's table, straight lines with
    the end slopes beyond it."""
    p, _, v0, v1, f0, f1, s0, s1 = _osc(params, band)
    if v < v0:
        return f0 + s0 * (v - v0)
    if v > v1:
        return f1 + s1 * (v - v1)
    return float(p(v))


def kv_at(params, band, v):
    """Local oscillator gain df/dv (Hz/V) of the same interpolation."""
    _, dp, v0, v1, _, _, s0, s1 = _osc(params, band)
    if v < v0:
        return s0
    if v > v1:
        return s1
    return float(dp(v))


def vlock(params, band, f_target):
    """Control voltage where the band's f(v) = f_target, inside the band's table (else ModelError)."""
    p, _, v0, v1, f0, f1, _, _ = _osc(params, band)
    g0, g1 = f0 - f_target, f1 - f_target
    if g0 == 0:
        return v0
    if g0 * g1 > 0:
        raise ModelError(f"band {band} does not reach {f_target / 1e9:.6g} GHz inside its table "
                         f"({min(f0, f1) / 1e9:.6g}-{max(f0, f1) / 1e9:.6g} GHz)")
    return brentq(lambda v: float(p(v)) - f_target, v0, v1, xtol=1e-12)


def pick_band(params, n):
    """The band whose lock point for n * fref lies nearest vpreset (a stand-in for the band search)."""
    best = None
    for band in params.tables:
        try:
            v = vlock(params, band, n * params.fref)
        except ModelError:
            continue
        if best is None or abs(v - params.vpreset) < abs(best[1] - params.vpreset):
            best = (band, v)
    if best is None:
        raise ModelError(f"no band reaches {n * params.fref / 1e9:.6g} GHz")
    return best[0]


def pump_gain(params, gear, v):
    """The pump's small-signal gain (A: charge per second of phase offset) in a gear at output voltage v:
    the measured PFD + pump charge gain near zero offset (kpd) where the dictionary has it (it includes
    the extra charge of the switches' edges, which makes the gain near zero up to 20 % above the DC
    current), else the mean of the DC up and dn currents at v."""
    if params.kpd is not None:
        return params.kpd[gear]
    return sum(icp_at(params, gear, v)) / 2


def gain_scale(params, gear):
    """pump_gain / the mean DC current at vpreset: the time-domain loop's currents are scaled by it, so
    that its small-signal gain is the measured one (1 without kpd). Said plainly: one factor over all
    offsets, while the circuit's extra gain is near zero only."""
    if params.kpd is None:
        return 1.0
    return params.kpd[gear] / (sum(icp_at(params, gear, params.vpreset)) / 2)


def icp_at(params, gear, v):
    """(up, dn) pump currents (A, magnitudes) at output voltage v, interpolated in the gear's table.
    Beyond the table the up current falls linearly to 0 at vdd and the dn current to 0 at 0 V (the
    pump's compliance), so that the control line cannot run past a rail."""
    t = params.icp[gear]
    v_tab, up, dn = t["v"], t["up"], t["dn"]
    if v > v_tab[-1]:
        frac = max(0.0, (params.vdd - v) / (params.vdd - v_tab[-1])) if params.vdd > v_tab[-1] else 0.0
        return float(up[-1]) * min(1.0, frac), float(dn[-1])
    if v < v_tab[0]:
        frac = max(0.0, v / v_tab[0]) if v_tab[0] > 0 else 0.0
        return float(up[0]), float(dn[0]) * min(1.0, frac)
    return float(np.interp(v, v_tab, up)), float(np.interp(v, v_tab, dn))


# ---------------------------------------------------------------------------------------------------
# Linear analysis
# ---------------------------------------------------------------------------------------------------

def zin(s, r, c1, c2, r3=None, c3=None):
    """Pump-node impedance; without R3/C3 the pole branch is absent."""
    y = s * c2 + 1.0 / (r + 1.0 / (s * c1))
    if r3 is not None:
        y = y + 1.0 / (r3 + 1.0 / (s * c3))
    return 1.0 / y


def open_loop(s, icp, kv, n, r, c1, c2, r3=None, c3=None):
    """G(s) = Icp/(2 pi) Zin H3 2 pi Kv / (s N)."""
    h3 = 1.0 if r3 is None else 1.0 / (1.0 + s * r3 * c3)
    return icp / (2 * np.pi) * zin(s, r, c1, c2, r3, c3) * h3 * 2 * np.pi * kv / (s * n)


def loop_state_space(kv, n, r, c1, c2, r3=None, c3=None):
    """(A, B, C) of filter + oscillator + divider: state [v_C1, v_ctrl, (v_c3,) theta_div], input the
    pump current into vctrl, output theta_div (rad) with theta_div' = 2 pi Kv v_osc / N."""
    if r3 is None:
        a = [[-1 / (r * c1), 1 / (r * c1), 0],
             [1 / (r * c2), -1 / (r * c2), 0],
             [0, 2 * np.pi * kv / n, 0]]
        b = [0, 1 / c2, 0]
    else:
        a = [[-1 / (r * c1), 1 / (r * c1), 0, 0],
             [1 / (r * c2), -(1 / r + 1 / r3) / c2, 1 / (r3 * c2), 0],
             [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
             [0, 0, 2 * np.pi * kv / n, 0]]
        b = [0, 1 / c2, 0, 0]
    a, b = np.array(a, dtype=float), np.array(b, dtype=float)
    c = np.zeros(len(b))
    c[-1] = 1.0
    return a, b, c


def sampled_open_loop(f, icp, kv, n, fref, r, c1, c2, r3=None, c3=None):
    """G(z) = Icp T/(2 pi) C (zI - Ad)^-1 Ad B at z = exp(j 2 pi f T) (see the module's docstring)."""
    a, b, c = loop_state_space(kv, n, r, c1, c2, r3, c3)
    tref = 1.0 / fref
    ad = expm(a * tref)
    adb = ad @ b
    z = np.exp(2j * np.pi * np.atleast_1d(f) * tref)
    eye = np.eye(len(b))
    out = np.linalg.solve(z[:, None, None] * eye - ad, np.broadcast_to(adb, (len(z), len(b)))[..., None])[..., 0] @ c
    return icp * tref / (2 * np.pi) * out


def wrap_deg(x):
    """Angle into (-180, 180]."""
    y = math.fmod(x, 360.0)
    if y <= -180:
        y += 360
    elif y > 180:
        y -= 360
    return y


def _figures(g_of_f, fmin, fmax, points=3000):
    """crossover, phase margin, -3 dB bandwidth and peaking of a loop given G(f) on [fmin, fmax]."""
    f = np.logspace(math.log10(fmin), math.log10(fmax), points)
    g = g_of_f(f)
    mag = np.abs(g)
    t_db = 20 * np.log10(np.abs(g / (1 + g)))
    out = {"crossover_hz": math.nan, "phase_margin_deg": math.nan, "bw_3db_hz": math.nan, "peaking_db": math.nan}

    def refine(fun, k):
        return brentq(lambda lf: fun(10 ** lf), math.log10(f[k - 1]), math.log10(f[k]), xtol=1e-12)

    below = np.nonzero(mag < 1)[0]
    if len(below) and below[0] > 0:
        lf = refine(lambda x: math.log(abs(g_of_f(np.array([x]))[0])), below[0])
        fc = 10 ** lf
        out["crossover_hz"] = fc
        out["phase_margin_deg"] = wrap_deg(180 + math.degrees(np.angle(g_of_f(np.array([fc]))[0])))

    def tdb(x):
        gx = g_of_f(np.array([x]))[0]
        return 20 * math.log10(abs(gx / (1 + gx)))

    t0 = t_db[0]
    k = int(np.argmax(t_db))
    if 0 < k < len(f) - 1:
        res = minimize_scalar(lambda lf: -tdb(10 ** lf), bounds=(math.log10(f[k - 1]), math.log10(f[k + 1])),
                              method="bounded", options={"xatol": 1e-9})
        top = max(t_db[k], -res.fun)
    else:
        top = t_db[k]
    out["peaking_db"] = max(0.0, float(top - t0))
    drop = np.nonzero(t_db < t0 - DB3)[0]
    if len(drop) and drop[0] > 0:
        out["bw_3db_hz"] = 10 ** refine(lambda x: tdb(x) - (t0 - DB3), drop[0])
    return out


def analyse(icp, kv, n, fref, r, c1, c2, r3=None, c3=None):
    """The four figures of the continuous loop and of the sampled loop (prefix sampled_), as a dict."""
    for name, x in (("icp", icp), ("kv", kv), ("n", n), ("fref", fref), ("r", r), ("c1", c1), ("c2", c2)):
        _num({name: x}, name, "", True)
    if (r3 is None) != (c3 is None):
        raise ModelError("give both r3 and c3, or neither")
    if r3 is not None:
        _num({"r3": r3}, "r3", "", True)
        _num({"c3": c3}, "c3", "", True)
    cont = _figures(lambda f: open_loop(2j * np.pi * f, icp, kv, n, r, c1, c2, r3, c3), 1e3, 1e11)
    samp = _figures(lambda f: sampled_open_loop(f, icp, kv, n, fref, r, c1, c2, r3, c3),
                    1e3, fref / 2 * (1 - 1e-9))
    cont.update({"sampled_" + k: v for k, v in samp.items()})
    return cont


def lock_point(params, band, n):
    """Control voltage (V) where the band gives n * fref."""
    return vlock(params, band, n * params.fref)


def linear_figures(params, band, n, gear):
    """analyse() at the band's lock point: Icp = pump_gain() (the measured kpd, else the mean of the gear's
    up and dn currents there), Kv the
    local slope there, R the gear's resistance, C3 = c3 + c_var."""
    params = load_params(params)
    if gear not in GEARS:
        raise ModelError(f"gear must be one of {GEARS}, got {gear!r}")
    v = lock_point(params, band, n)
    icp = pump_gain(params, gear, v)
    kv = kv_at(params, band, v)
    if kv <= 0:
        raise ModelError(f"band {band}: oscillator gain {kv:g} Hz/V at {v:.3f} V is not positive")
    out = analyse(icp, kv, n, params.fref, params.r(gear), params.c1, params.c2, params.r3,
                  params.c3 + params.c_var)
    out.update({"vlock": v, "icp": icp, "kv": kv})
    return out


def closed_loop_sampled(icp, kv, n, fref, r, c1, c2, r3=None, c3=None):
    """The sampled closed loop T(z) as a python-control discrete state-space system (dt = Tref)."""
    import control
    a, b, c = loop_state_space(kv, n, r, c1, c2, r3, c3)
    tref = 1.0 / fref
    ad = expm(a * tref)
    g = control.ss(ad, (ad @ b * icp * tref / (2 * np.pi)).reshape(-1, 1), c.reshape(1, -1), 0, tref)
    return control.feedback(g, 1)


def closed_loop_continuous(icp, kv, n, r, c1, c2, r3=None, c3=None):
    """T(s) as a python-control state-space system."""
    import control
    a, b, c = loop_state_space(kv, n, r, c1, c2, r3, c3)
    g = control.ss(a, (b * icp / (2 * np.pi)).reshape(-1, 1), c.reshape(1, -1), 0)
    return control.feedback(g, 1)


# ---------------------------------------------------------------------------------------------------
# Time-domain loop
# ---------------------------------------------------------------------------------------------------

def _phi1(x):
    return 1.0 + x / 2 + x * x / 6 if abs(x) < 1e-5 else math.expm1(x) / x


def _phi2(x):
    return 0.5 + x / 6 + x * x / 24 if abs(x) < 1e-4 else (math.expm1(x) - x) / (x * x)


class _Modes:
    """Exact solution of x' = A x + b i (i constant) by A's eigenvectors: y = V^-1 x,
    y_j(h) = e^(l_j h) y_j + beta_j i h phi1(l_j h),  int_0^h y_j = y_j h phi1 + beta_j i h^2 phi2,
    phi1(x) = (e^x - 1)/x, phi2(x) = (e^x - 1 - x)/x^2 (both finite at the zero eigenvalue)."""

    def __init__(self, a, b, v=None):
        if v is None:
            lam, v = np.linalg.eig(a)
            if np.max(np.abs(lam.imag)) > 1e-9 * np.max(np.abs(lam)):
                raise ModelError("filter matrix has complex eigenvalues (not an RC network)")
            lam, v = lam.real, v.real
        else:
            v = np.asarray(v, dtype=float)
            lam = np.diag(np.linalg.solve(v, a @ v))
        vi = np.linalg.inv(v)
        self.lam = [float(x) for x in lam]
        self.v = v.tolist()
        self.vi = vi.tolist()
        self.beta = (vi @ b).tolist()

    def run(self, x, i, h):
        """(x(h), integral of x[2] over [0, h])."""
        vi, v, lam, beta = self.vi, self.v, self.lam, self.beta
        ynew, yint = [], []
        for j in range(3):
            y = vi[j][0] * x[0] + vi[j][1] * x[1] + vi[j][2] * x[2]
            lh = lam[j] * h
            p1, p2 = _phi1(lh), _phi2(lh)
            ynew.append(math.exp(lh) * y + beta[j] * i * h * p1)
            yint.append(y * h * p1 + beta[j] * i * h * h * p2)
        xn = [v[k][0] * ynew[0] + v[k][1] * ynew[1] + v[k][2] * ynew[2] for k in range(3)]
        return xn, v[2][0] * yint[0] + v[2][1] * yint[1] + v[2][2] * yint[2]


def _filter_modes(r, c1, c2, r3, c3t, preset):
    """Modes of the filter, state [v_C1, v_ctrl, v_c3]; with the preset, v_C1 and v_ctrl are tied
    (held) and only v_c3 relaxes to v_ctrl through R3."""
    if preset:
        a = np.array([[0, 0, 0], [0, 0, 0], [0, 1 / (r3 * c3t), -1 / (r3 * c3t)]], dtype=float)
        return _Modes(a, np.zeros(3), v=[[1, 0, 0], [0, 1, 0], [0, 1, 1]])
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                  [1 / (r * c2), -(1 / r + 1 / r3) / c2, 1 / (r3 * c2)],
                  [0, 1 / (r3 * c3t), -1 / (r3 * c3t)]], dtype=float)
    return _Modes(a, np.array([0, 1 / c2, 0], dtype=float))


def model_offset_s(params, gear, v):
    """fb - ref (s) at which the pump's tables, reset pulse and leak give zero net charge per period
    at control voltage v: Iup (tau + tr) - Idn tr + leak T = 0 for fb late (tau >= 0), else
    Iup tr - Idn (tr - tau) + leak T = 0."""
    up, dn = icp_at(params, gear, v)
    tr, tref, leak = params.pfd_reset_s, 1 / params.fref, params.leak[gear]
    tau = (dn * tr - leak * tref) / up - tr
    if tau < 0:
        tau = tr - (up * tr + leak * tref) / dn
    return tau


class Loop:
    """The sampled loop in time, exact between events.

    State: v_C1 (C1 node), v_ctrl (C2, the pump node), v_c3 (C3 + c_var), the oscillator's phase phi
    (cycles since the last fb edge) and the time t. Between events the pump current i is constant
    (taken from the gear's tables at v_ctrl at the interval's start; up, dn, both or neither, plus the
    gear's leak; none with en_cp off), and the oscillator's frequency is linearised about v_c3 at the
    interval's start with the band's local Kv, f = f(v0) + Kv (v_c3 - v0); the filter is then linear
    and solved exactly (its eigenvectors; the same as the matrix exponential of the state augmented
    with phi and a constant). While a pump switch is on, intervals are at most max_step_s (the tables
    follow v_ctrl), otherwise at most max_idle_s (the Kv linearisation follows v_c3).

    Events: reference edges at k/fref + ref_delay (k >= 1; t = 0 counts as a ref and an fb edge
    together), moved later by step_ref_phase(); an fb edge each time phi reaches n (solved by Newton
    on the exact phase); the tri-state PFD: a ref edge sets UP, an fb edge sets DN, and once both are
    set both stay on pfd_reset_s, then reset (edges while a flag is already set change nothing).

    Pump current: up * Iup(v) - dn * Idn(v) + leak; the tables are taken as the switched currents
    (a leak of nA against 0.1-1.6 mA makes the difference negligible). The pulse-width dependence of
    the pump's charge (the PFD's gain bump near zero phase) is not modelled: the charge of a pulse is
    its current times its width.

    Zero-charge offset: the gear's measured offset_s (fb - ref at zero net charge) is modelled as a
    delay of the reference edge at the PFD by offset_s - model_offset_s(), the part that the tables,
    reset pulse and leak do not already give, taken at the band's lock point (or at vctrl0 when the
    band can't reach n * fref). The phase errors reported are against the true reference edges.
    The divider's latency (div_delay_s) is a constant phase shift of the oscillator and not modelled.

    Controls held over one advance(): band, acq (gear: r_acq and the acq tables, else r_track and the
    track tables), en_cp (off: no pump current, no leak), preset (v_C1 and v_ctrl tied to vpreset),
    osc_on (off: the oscillator is dead: no phase advance, no fb edges), fref. When acq falls the
    gear switch's charges q_gear land: v_ctrl += q_gear.vctrl / C2, v_C1 += q_gear.c1 / C1.
    """

    def __init__(self, params, band, n, vctrl0, ref_delay=0.0, max_step_s=50e-12, max_idle_s=None,
                 offset_model=True, acq=True, en_cp=True, preset=False, osc_on=True):
        self.p = p = load_params(params)
        self.n = int(n)
        if self.n <= 0:
            raise ModelError(f"n must be positive, got {n}")
        _osc(p, band)
        self.band, self.acq, self.en_cp, self.preset, self.osc_on = band, bool(acq), bool(en_cp), bool(preset), bool(osc_on)
        self.fref = p.fref
        self.x = [float(vctrl0)] * 3
        self.phi = 0.0
        self.t = 0.0
        self.up = self.dn = False
        self.reset_at = math.inf
        self.next_ref = 1.0 / self.fref + ref_delay
        self.max_step = max_step_s
        self.max_idle = max_idle_s if max_idle_s is not None else 0.25 / self.fref
        self.offset_model = offset_model
        self._modes = {}
        self._extra = {}
        self._ref, self._fb, self._vc3, self._vctrl = [], [], [], []

    # --- helpers ---------------------------------------------------------------------------------
    def _gear(self):
        return "acq" if self.acq else "track"

    def _modes_for(self, gear, preset):
        key = (gear, preset)
        if key not in self._modes:
            p = self.p
            self._modes[key] = _filter_modes(p.r(gear), p.c1, p.c2, p.r3, p.c3 + p.c_var, preset)
        return self._modes[key]

    def pfd_extra(self, gear=None):
        """Delay of the reference at the PFD (s) that makes the gear's static fb - ref = offset_s."""
        gear = gear or self._gear()
        if not self.offset_model:
            return 0.0
        key = (self.band, gear)
        if key not in self._extra:
            try:
                v = lock_point(self.p, self.band, self.n)
            except ModelError:
                v = self.x[1]
            self._extra[key] = self.p.offset_s[gear] - model_offset_s(self.p, gear, v)
        return self._extra[key]

    # --- the run -----------------------------------------------------------------------------------
    def step_ref_phase(self, dt):
        """From now on the reference edges come dt later (a phase step of the reference)."""
        self.next_ref += dt

    def advance(self, t_until, band=None, acq=None, en_cp=None, preset=None, osc_on=None, fref=None):
        """Run from self.t to t_until with the controls held (None keeps the present one); returns the
        fb edge times (s) in (t_prev, t_until] as an array."""
        p = self.p
        if band is not None and band != self.band:
            _osc(p, band)
            self.band = band
        if acq is not None:
            if self.acq and not acq:
                self.x[1] += p.q_gear["vctrl"] / p.c2
                self.x[0] += p.q_gear["c1"] / p.c1
            self.acq = bool(acq)
        if en_cp is not None:
            self.en_cp = bool(en_cp)
        if preset is not None:
            self.preset = bool(preset)
        if osc_on is not None:
            self.osc_on = bool(osc_on)
        if fref is not None and fref != self.fref:
            if not (fref > 0 and math.isfinite(fref)):
                raise ModelError(f"fref must be positive, got {fref}")
            last = self._ref[-1] if self._ref else 0.0
            pending = self.next_ref - (last + 1.0 / self.fref)      # a phase step not yet reached
            self.next_ref = max(self.t, last + 1.0 / fref + pending)
            self.fref = fref
        gear = self._gear()
        modes = self._modes_for(gear, self.preset)
        extra = self.pfd_extra(gear)
        band, n, tr = self.band, self.n, p.pfd_reset_s
        fbs = []
        while self.t < t_until:
            if self.preset:
                self.x[0] = self.x[1] = p.vpreset
            x, t = self.x, self.t
            t_pfd_ref = self.next_ref + extra
            pumping = self.en_cp and (self.up or self.dn)
            t_next = min(t_until, max(t_pfd_ref, t), self.reset_at, t + (self.max_step if pumping else self.max_idle))
            h = t_next - t
            i = 0.0
            if self.en_cp and not self.preset:
                iu, idn = icp_at(p, gear, x[1])
                g = gain_scale(p, gear)
                i = g * ((iu if self.up else 0.0) - (idn if self.dn else 0.0)) + p.leak[gear]
            v30 = x[2]
            f0 = f_at(p, band, v30) if self.osc_on else 0.0
            kv = kv_at(p, band, v30) if self.osc_on else 0.0
            xn, iv3 = modes.run(x, i, h)
            dphi = f0 * h + kv * (iv3 - v30 * h)
            fb = False
            if self.osc_on and self.phi + dphi >= n:
                h = self._crossing(modes, x, i, f0, kv, v30, n - self.phi, h)
                xn, iv3 = modes.run(x, i, h)
                fb, t_next = True, t + h
            else:
                self.phi += dphi
            self.x, self.t = xn, t_next
            if fb:
                self.phi = 0.0
                self._fb.append(t_next)
                fbs.append(t_next)
                if not self.dn:
                    self.dn = True
                    if self.up:
                        self.reset_at = t_next + tr
            if t_next >= t_pfd_ref:
                self._ref.append(self.next_ref)
                self._vctrl.append(xn[1])
                self._vc3.append(xn[2])
                self.next_ref += 1.0 / self.fref
                t_pfd_ref = self.next_ref + extra
                if not self.up:
                    self.up = True
                    if self.dn:
                        self.reset_at = t_next + tr
            if t_next >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = math.inf
        return np.array(fbs)

    @staticmethod
    def _crossing(modes, x, i, f0, kv, v30, target, h_max):
        """Time h in (0, h_max] where the phase advanced by target cycles (Newton, bisection guard)."""
        lo, hi = 0.0, h_max
        h = min(h_max, max(0.0, target / f0)) if f0 > 0 else h_max / 2
        for _ in range(60):
            xn, iv3 = modes.run(x, i, h)
            g = f0 * h + kv * (iv3 - v30 * h) - target
            if g >= 0:
                hi = h
            else:
                lo = h
            if abs(g) < 1e-9 or hi - lo < 1e-18:
                return h
            df = f0 + kv * (xn[2] - v30)
            hn = h - g / df if df > 0 else (lo + hi) / 2
            h = hn if lo < hn < hi else (lo + hi) / 2
        return hi

    # --- histories -----------------------------------------------------------------------------------
    @property
    def ref_edges(self):
        return np.array(self._ref)

    @property
    def fb_edges(self):
        return np.array(self._fb)

    @property
    def vc3(self):
        """v_c3 at each reference edge (V)."""
        return np.array(self._vc3)

    @property
    def vctrl(self):
        """v_ctrl at each reference edge (V)."""
        return np.array(self._vctrl)

    def phase_errors(self):
        """(t_ref, fb - ref) with the k-th fb edge paired to the k-th reference edge (k >= 1; both
        start together at t = 0), as many pairs as both have: a cycle slip shows as an error growing
        past a period, never wrapped."""
        k = min(len(self._ref), len(self._fb))
        ref = np.array(self._ref[:k])
        return ref, np.array(self._fb[:k]) - ref

    @property
    def errors(self):
        return self.phase_errors()[1]


# ---------------------------------------------------------------------------------------------------
# The logic's lock and gear rule
# ---------------------------------------------------------------------------------------------------

class GearLogic:
    """Python twin of the lock detect and gear timer, edge for edge as rtl/dilaro_lock.sv and
    rtl/dilaro_gear.sv run them (the logic's lock and gear rule).

    Clocks: clk_logic's rising edges are the reference's falling edges of every other period: with
    reference rising edges r_k (r_0 = 0 at the start), clk_logic rises at r_2m + Tref/2, m = 0, 1, ...
    (clock_edges()). cycle m is (edge m - 1, edge m]. fb_cnt rises at the 1st, 3rd, 5th ... fb edge
    after the start. The inputs reach the rule through the logic's flops:
      d   the fb_cnt rising edges of cycle m - 3 at edge m (dilaro_fbcount: two synchroniser flops and
          the d flop);
      ok  the lock detector's pd_ok pin as it stood at edge m - 2 (the two-flop synchroniser in
          dilaro_ctrl); the pin at edge m judges the reference cycle(s) before that edge
          (lockdet_ok()).
    cycle(fb_edges, pd_ok) takes the fb edges of cycle m and the pin at edge m and runs the
    pipelines; step(d, ok) is one edge with the values the rule sees (synthetic tests).

    Rule, per clk_logic edge, from the edge after the preset's release (the twin's first step):
      coherence (frequency): windows of 2^k cycles (k = LOCK_CFG[3:0]); a window is good when every
        d in it is 1; the first window after entering acquisition is not judged; coherent rises at
        the end of the 2nd good window in a row;
      phase: settle counts the cycles in a row with ok = 1 and d = 1 (saturating at 255; any other
        cycle clears it); locked rises at the edge after one where coherent = 1, settle >= K
        (K = the SETTLE register, 0 acts as 1) and dw_cnt >= MIN_DWELL (0: no wait; dw_cnt counts
        the edges since entering acquisition, the twin's first step or a loss, saturating at 255):
        the phase has stayed inside the detector's window for K cycles in a row, with the frequency
        coherent, and the loop has been in acquisition for the shortest dwell;
      the phase leaving the window: locked falls at the PD_LOSS-th (32nd) edge in a row with ok = 0
        while locked (no lol, the gear stays; settle counts again and locked rises again by the same
        rule);
      loss: a window that is not good while coherent clears coherent, locked and settle, pulses lol
        (lol_sticky) and re-enters acquisition (the next window not judged);
      gear: acq = 1 from the release; it falls at the edge after locked rises, or GEAR_TIME edges
        after coherent rose (the longest dwell: coherent rises at edge C, acq falls at C + GEAR_TIME
        at the latest, even if the phase never settled; GEAR_TIME 0 acts as 1); acq returns to 1 at
        the edge after lol; hold_narrow forces acq = 0;
      time-out: to_cnt counts the edges with locked = 0 (cleared while locked or about to lock, and
        at the time-out; a loss of lock does not clear it); with t = LOCK_CFG[7:4] != 0 the time-out
        fires at the edge where to_cnt has reached 2^(t + 5) - 1 (edge 2^(t + 5) after the release
        without lock), of one of two kinds: with the loop coherent (coherent = 1, no loss at this
        edge, and none since to_cnt passed the midpoint 2^(t + 4) - 1: the flag slip)
        timeout_coherent pulses and timeout_coherent_sticky (STATUS2[4]) is set, nothing restarts
        and the twin runs on; otherwise timeout pulses and timeout_sticky (STATUS2[2]) is set, and
        the logic then restarts the loop (or parks in FAIL), which the twin does not follow (its flags
        stand as they were; lock_run and relock_run end the run there without lock).
    The warm loop (warm=True: the loop that the logic's warm wake starts, the filter kept at its
    locked voltage through standby and the divider released in phase): from the first step
      acq = 0 (the tracking gear from the loop's first edge, no acquisition dwell) until a loss;
      coherent = 1 from the start (the coherence taken as held from before standby): the first
        window is not judged, as ever, and any later window that is not good is a loss of lock;
      settle counts only inside judged windows (from the (2^k + 1)-th step on: the first window's
        pd_ok may judge the cycles in which the divider was held);
      locked rises at the edge after one where settle >= WK (WK = warm_settle, the WARM_SETTLE
        register, 0 acts as 1) and the first judged window has ended good (good_once); MIN_DWELL
        does not apply;
      a young warm lock (fewer than PD_LOSS edges since locked rose) falls at the first edge with
        ok = 0 (no lol, the gear kept), and rises again by the same rule;
      a loss of lock ends the warm rule: from there the twin runs the cold rule above (acq = 1 at the
        edge after lol, K = settle, MIN_DWELL from the loss, coherence from two good windows).
    With d = 1 and ok = 1 from the first step (or the wake's first three d = 0, the cycles in which
    the divider was still held, through the crossing), locked rises at edge max(2^k + WK, 2^(k + 1))
    + 1 after the loop's start (17 at the reset values).
    step()/cycle() return (acq, locked) as they stand after the edge.
    """

    SETTLE_MAX = 255
    PD_LOSS = 32

    def __init__(self, lock_cfg=LOCK_CFG_RESET, gear_time=GEAR_TIME_RESET, hold_narrow=False, settle=SETTLE_RESET,
                 min_dwell=MIN_DWELL_RESET, warm=False, warm_settle=WARM_SETTLE_RESET):
        lock_cfg, gear_time, settle, min_dwell = int(lock_cfg), int(gear_time), int(settle), int(min_dwell)
        warm_settle = int(warm_settle)
        for name, x in (("LOCK_CFG", lock_cfg), ("GEAR_TIME", gear_time), ("SETTLE", settle),
                        ("MIN_DWELL", min_dwell), ("WARM_SETTLE", warm_settle)):
            if not 0 <= x <= 255:
                raise ModelError(f"{name} is an 8-bit register, got {x}")
        self.k = lock_cfg & 0xF
        self.timeout_t = (lock_cfg >> 4) & 0xF
        self.timeout_last = 2 ** (self.timeout_t + 5) - 1
        self.timeout_half = self.timeout_last >> 1
        self.timeout, self.timeout_sticky, self.to_cnt = False, False, 0
        self.timeout_coherent, self.timeout_coherent_sticky = False, False
        self.dw_cnt, self.slip, self.miss, self.age = 0, False, 0, 0
        self.settle_k = max(1, settle)
        self.warm_settle_k = max(1, warm_settle)
        self.min_dwell = min_dwell
        self.window = 2 ** self.k
        self.gear_time = max(1, gear_time)
        self.hold_narrow = bool(hold_narrow)
        self.lol_sticky = False
        self.cycles = 0
        self._fb_count = 0
        self._d_pipe = [0, 0, 0]          # fb_cnt rises of cycles m-3, m-2, m-1
        self._ok_pipe = [False, False]    # the pin at edges m-2, m-1
        # dilaro_lock's flops (as after the release edge; a warm loop's first edge sets warm and coherent)
        self.warm = bool(warm)
        self.win_cyc, self.all_one, self.primed, self.good_once = 0, True, False, False
        self.coherent, self.locked, self.lol, self.settle = self.warm, False, False, 0
        # dilaro_gear's flops (a warm loop's first edge: the tracking gear)
        self.track, self.dwell, self._acq = self.warm, 0, not self.warm

    @property
    def acq(self):
        return self._acq

    def step(self, d, ok):
        """One clk_logic edge with the d and ok that the rule sees at it (after the pipelines)."""
        self.cycles += 1
        # ---- dilaro_gear: from the lock's flops as they stand before this edge ----
        dwell_next = min(self.dwell + 1, 255)
        if self.lol:
            track_next = False
        elif self.warm:
            track_next = True
        elif not self.coherent:
            track_next = False
        elif self.track or self.locked:
            track_next = True
        else:
            track_next = dwell_next >= self.gear_time
        dwell = dwell_next if (self.coherent and not self.lol) else 0
        acq = not self.hold_narrow and not track_next
        # ---- dilaro_lock ----
        lose = False
        win_cyc, all_one, primed, good_once = self.win_cyc, self.all_one, self.primed, self.good_once
        coherent, locked = self.coherent, self.locked
        ones = self.all_one and d == 1
        if self.win_cyc >= self.window - 1:
            win_cyc, all_one = 0, True
            if not self.primed:
                primed = True
            elif ones:
                good_once = True
                coherent = coherent or self.good_once
            else:
                good_once = False
                lose = self.coherent
        else:
            win_cyc, all_one = self.win_cyc + 1, ones
        in_window = ok and d == 1 and (self.primed or not self.warm)
        settle = min(self.settle + 1, self.SETTLE_MAX) if in_window else 0
        if self.warm:
            lock_now = self.coherent and self.settle >= self.warm_settle_k and self.good_once
        else:
            lock_now = self.coherent and self.settle >= self.settle_k and self.dw_cnt >= self.min_dwell
        unlock = self.locked and not ok and (self.miss == self.PD_LOSS - 1
                                             or (self.warm and self.age != self.PD_LOSS - 1))
        if unlock:
            locked = False
        elif lock_now:
            locked = True
        # the acquisition time-out, and its kind
        to_hit = (self.timeout_t != 0 and not self.locked and not lock_now
                  and self.to_cnt >= self.timeout_last)
        coh_now = self.coherent and not self.slip and not lose
        self.timeout = to_hit and not coh_now
        self.timeout_coherent = to_hit and coh_now
        self.timeout_sticky = self.timeout_sticky or self.timeout
        self.timeout_coherent_sticky = self.timeout_coherent_sticky or self.timeout_coherent
        if lose:
            self.slip = True
        elif self.to_cnt == self.timeout_half:
            self.slip = False
        self.miss = 0 if (not self.locked or ok or unlock) else self.miss + 1
        self.age = 0 if (not self.locked or unlock) else min(self.age + 1, self.PD_LOSS - 1)
        self.to_cnt = 0 if (self.locked or lock_now or to_hit) else min(self.to_cnt + 1, 0xFFFFF)
        self.dw_cnt = 0 if lose else min(self.dw_cnt + 1, 255)
        if lose:
            coherent = locked = primed = good_once = False
            settle = 0
            self.lol_sticky = True
            self.warm = False
        self.win_cyc, self.all_one, self.primed, self.good_once = win_cyc, all_one, primed, good_once
        self.coherent, self.locked, self.lol, self.settle = coherent, locked, lose, settle
        self.track, self.dwell, self._acq = track_next, dwell, acq
        return self._acq, self.locked

    def cycle(self, fb_edges, pd_ok):
        """One clk_logic cycle: the fb edges (times) since the previous clk_logic edge, and the lock
        detector's pin at this edge."""
        rises = 0
        for _ in range(len(fb_edges)):
            self._fb_count += 1
            if self._fb_count % 2 == 1:
                rises += 1
        d = self._d_pipe.pop(0)
        self._d_pipe.append(rises)
        ok = self._ok_pipe.pop(0)
        self._ok_pipe.append(bool(pd_ok))
        return self.step(d, ok)

    def run(self, ds, oks):
        """(acq, locked) arrays for sequences of d and ok as the rule sees them (synthetic tests)."""
        if len(ds) != len(oks):
            raise ModelError("run(): ds and oks differ in length")
        out = [self.step(d, ok) for d, ok in zip(ds, oks)]
        return np.array([a for a, _ in out]), np.array([lk for _, lk in out])

    @staticmethod
    def clock_edges(fref, count, ref_delay=0.0):
        """The first `count` clk_logic rising edges: (2m + 1/2)/fref + ref_delay."""
        return (2 * np.arange(count) + 0.5) / fref + ref_delay



CAL_CODE_MAX = 127          # the warm wake's delay-line code: 7 bits (rtl/dilaro_wcal.sv)
CAL_MSB = 64


class WakeCal:
    """Python twin of the warm wake's calibration decisions, line for line as rtl/dilaro_wcal.sv takes
    them (the delay line's code wcode: a successive approximation over trial wakes, a step of one at every
    later warm wake, saturation and the range-end flag, the host's writes).

    State (the module's flops): code (0..127, the wcode pins), cal_valid, busy (the SAR runs), bit (the
    trial bit, one-hot, 0 outside a calibration), range_end (sticky), run_req (the host's request), and
    cal_dis (CAL_CTRL[0], a register of dilaro_regs that a CAL_CTRL write sets, at the same edge).
    edge() is one clk_main edge with the module's inputs: sign (the synchronised wsign, 1 = fb late),
    the host's writes (code_we: CAL_CODE, ctrl_we: CAL_CTRL, wdata) and the sequencer's strobes (clear:
    the edge entering OFF; cal_start; cal_decide: a trial's decision; wake_step: a warm loop's E + 4);
    every output is computed from the state before the edge, as the flops see it.
    calibrate(late) runs a whole calibration (the start and seven decisions) on a sign function of the
    code (late(code) -> bool: fb late at that trial code) and returns the trial codes; wake(late) one
    plain warm wake's step. want_first / want_wake are the sequencer's conditions (a locked tracking
    loop calibrates / a warm standby's wake calibrates). Known answer: fb late from a threshold T up
    (1 <= T <= 127) gives T - 1; never late 127; always late 0.
    cal_dis starts as given (False: the calibration's own rule); the logic's reset value is 1
    (rtl/dilaro_regs.sv: the top holds no delay line or sign flop yet), which the host clears.
    """

    def __init__(self, cal_dis=False):
        self.code = 0
        self.cal_valid = False
        self.busy = False
        self.bit = 0
        self.range_end = False
        self.run_req = False
        self.cal_dis = bool(cal_dis)

    @property
    def want_first(self):
        return not self.cal_dis and not self.cal_valid

    @property
    def want_wake(self):
        return not self.cal_dis and (not self.cal_valid or self.range_end or self.run_req)

    def edge(self, sign=False, code_we=False, ctrl_we=False, wdata=0, clear=False, cal_start=False,
             cal_decide=False, wake_step=False):
        """One clk_main edge (see the class's text); returns (code, cal_valid)."""
        sign = bool(sign)
        decide = cal_decide and self.busy
        cal_end = decide and bool(self.bit & 1)
        code_dec = ((self.code & ~self.bit) if sign else self.code) | (self.bit >> 1)
        step = wake_step and self.cal_valid and not self.cal_dis
        sat = (self.code == 0) if sign else (self.code == CAL_CODE_MAX)
        code_step = self.code if sat else (self.code - 1 if sign else self.code + 1)

        code, cal_valid, busy, bit = self.code, self.cal_valid, self.busy, self.bit
        range_end, run_req = self.range_end, self.run_req
        if code_we:                                  # the host's seed: a valid code, no calibration
            code, cal_valid, busy, bit = wdata & CAL_CODE_MAX, True, False, 0
        elif clear:                                  # enable = 0: the code kept, not valid
            cal_valid, busy, bit = False, False, 0
        elif cal_start:                              # the MSB's trial
            code, cal_valid, busy, bit = CAL_MSB, False, True, CAL_MSB
        elif decide:                                 # late clears the trial bit; the next bit's trial
            code, bit = code_dec, self.bit >> 1
            if self.bit & 1:
                busy, cal_valid = False, True
        elif step:                                   # late: down one, early: up one, saturating
            code = code_step

        if step and sat and not code_we:
            range_end = True
        elif ctrl_we and wdata & 4:
            range_end = False
        elif cal_end and not code_we:
            range_end = False

        if ctrl_we and wdata & 2:
            run_req = True
        elif cal_start:
            run_req = False
        cal_dis = bool(wdata & 1) if ctrl_we else self.cal_dis   # dilaro_regs' CAL_CTRL[0]

        self.code, self.cal_valid, self.busy, self.bit = code, cal_valid, busy, bit
        self.range_end, self.run_req, self.cal_dis = range_end, run_req, cal_dis
        return self.code, self.cal_valid

    def calibrate(self, late):
        """A whole calibration on late(code) (fb late at that trial code): the start, then seven decisions
        on the trial codes; returns the trial codes (the code ends in self.code, cal_valid set)."""
        self.edge(cal_start=True)
        trials = []
        while self.busy:
            trials.append(self.code)
            self.edge(sign=bool(late(self.code)), cal_decide=True)
        return trials

    def wake(self, late):
        """A plain warm wake's step on late(code) at the code in use; returns the code after it."""
        self.edge(sign=bool(late(self.code)), wake_step=True)
        return self.code


def lockdet_window(params):
    """(lo_s, hi_s, cycles) of the lock detector for the lock rule's runs; ModelError naming the
    window's keys that the parameters lack (load_params() leaves them None when absent)."""
    p = load_params(params)
    missing = [k for k in ("lockdet_lo_s", "lockdet_hi_s") if getattr(p, k) is None]
    if missing:
        raise ModelError(f"the lock rule needs the lock detector's window: parameter "
                         f"{' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} missing")
    return p.lockdet_lo_s, p.lockdet_hi_s, p.lockdet_cycles


def lockdet_ok(ref, fb, t_clk, lo_s, hi_s, cycles=1):
    """The lock detector's pd_ok at a clk_logic edge t_clk: 1 when, for each of the last `cycles`
    reference edges at or before t_clk, its fb edge (the k-th fb edge paired with the k-th reference
    edge, as the tri-state PFD pairs them) has arrived by t_clk and fb - ref lies inside (lo_s, hi_s).
    ref, fb: the loop's edge times (s), in order. A window edge of None (absent from the parameters)
    raises ModelError."""
    if lo_s is None or hi_s is None:
        raise ModelError("lockdet_ok: the lock detector's window (lockdet_lo_s, lockdet_hi_s) is missing")
    i = bisect.bisect_right(ref, t_clk)
    if i < cycles:
        return False
    for j in range(i - cycles, i):
        if j >= len(fb) or fb[j] > t_clk:
            return False
        e = fb[j] - ref[j]
        if not lo_s < e < hi_s:
            return False
    return True


# ---------------------------------------------------------------------------------------------------
# Figures of the time-domain loop
# ---------------------------------------------------------------------------------------------------

def lock_run(params, band, n, offset=0.01, lock_cfg=LOCK_CFG_RESET, gear_time=GEAR_TIME_RESET, hold_narrow=False, tol_s=10e-12,
             t_min=3e-6, t_after=1.5e-6, t_max=10e-6, settle=SETTLE_RESET, min_dwell=MIN_DWELL_RESET, phi0=0.0,
             **loop_kw):
    """Acquisition from a frequency offset through the logic's gear change.

    Start: the filter's three nodes at the voltage where the band gives (1 + offset) n fref, the
    oscillator's phase and the reference aligned at t = 0 (the divider released on a reference
    edge) but for phi0, the oscillator's cycles (0 <= phi0 < 1) already run at t = 0 (the start's
    phase over one tank period: the divider counts from the first tank edge after its release, so its
    first fb edge comes up to a tank period early), pump on, preset off, acquisition gear; the GearLogic twin, fed with the fb edges per
    clk_logic cycle and the lock detector's pd_ok (lockdet_ok() on the loop's edges against the
    parameters' window), sets acq from then on. The run lasts max(t_min, gear change + t_after), at
    most t_max (with hold_narrow, which never changes gear, it lasts t_max). The settled value is the
    mean of the last 20 errors; lock is the first reference edge from which every error stays within
    tol_s of it to the end, and not before the gear change: lock_time = max(that edge, the gear
    change), inf if the gear never changed or the final in-tolerance stretch is shorter than
    t_after / 2, or if the logic's acquisition time-out (LOCK_CFG[7:4]) fired first: with the loop
    not coherent the run ends there (the logic would restart the loop; timed_out), with the loop
    coherent it runs on (the logic only sets STATUS2[4]; timed_out_coherent). The parameters must hold the lock
    detector's window (ModelError naming the missing
    keys otherwise, lockdet_window()).
    """
    p = load_params(params)
    lockdet_window(p)
    if not 0.0 <= phi0 < 1.0:
        raise ModelError(f"phi0 must lie in [0, 1), got {phi0}")
    v0 = vlock(p, band, (1 + offset) * n * p.fref)
    loop = Loop(p, band, n, v0, acq=True, **loop_kw)
    loop.phi = phi0
    logic = GearLogic(lock_cfg, gear_time, hold_narrow, settle, min_dwell)
    run = _closed_run(p, loop, logic, 0.5 / p.fref, t_max if hold_narrow else t_min, t_after, t_max, tol_s)
    run["v0"] = v0
    return run


def _closed_run(p, loop, logic, t_clk, t_min, t_after, t_max, tol_s, pump_from=None):
    """The loop closed through the GearLogic twin from clk_logic's edge t_clk on (lock_run, relock_run,
    warm_relock_run): at each edge the loop runs to it with the gear the logic set, then the twin takes
    that cycle's fb edges and the lock detector's pin at the edge. The pump is on throughout, or, with
    pump_from, from that time on (the intervals ending at or before it run with en_cp off). The returned
    dict holds the loop itself ("loop") and the first reference edge of the final in-tolerance stretch
    ("t_settled_s", inf without one)."""
    lo_s, hi_s, cycles = lockdet_window(p)
    acq, t_gear, t_lock, t_end = logic.acq, None, None, t_min
    acqs, lockeds, clks, oks = [], [], [], []
    while t_clk <= t_end:
        en_cp = pump_from is None or t_clk > pump_from
        fbs = loop.advance(t_clk, acq=acq, en_cp=en_cp, preset=False)
        ok = lockdet_ok(loop._ref, loop._fb, t_clk, lo_s, hi_s, cycles)
        acq, locked = logic.cycle(fbs, ok)
        clks.append(t_clk)
        acqs.append(acq)
        lockeds.append(locked)
        oks.append(ok)
        if t_lock is None and locked:
            t_lock = t_clk
        if t_gear is None and not acq and not logic.hold_narrow:
            t_gear = t_clk
            t_end = min(t_max, max(t_min, t_gear + t_after))
        t_clk += 2 / p.fref
        if logic.timeout:
            break                      # the logic restarts (or parks): no lock in this run
    if logic.hold_narrow:
        t_gear = 0.0
    t_ref, err = loop.phase_errors()
    settled = float(np.mean(err[-20:]))
    bad = np.nonzero(np.abs(err - settled) > tol_s)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    lock = t_settled = math.inf
    if first_good < len(t_ref) and t_ref[-1] - t_ref[first_good] >= t_after / 2:
        t_settled = float(t_ref[first_good])
    if (t_gear is not None and not logic.timeout_sticky and not logic.timeout_coherent_sticky
            and math.isfinite(t_settled)):
        lock = max(t_settled, t_gear)
    return {"lock_time_s": lock, "t_gear_s": t_gear, "t_locked_s": t_lock, "settled_s": settled,
            "t_settled_s": t_settled, "loop": loop,
            "t_ref": t_ref, "errors": err, "vctrl": loop.vctrl[:len(t_ref)], "t_clk": np.array(clks),
            "acq": np.array(acqs), "locked": np.array(lockeds), "pd_ok": np.array(oks),
            "lol_sticky": logic.lol_sticky, "timed_out": logic.timeout_sticky,
            "timed_out_coherent": logic.timeout_coherent_sticky}


# The wake from standby as rtl/dilaro_standby.sv and dilaro_seq.sv run it, in clk_logic edges from the
# standby pin's fall: en_core (bias, oscillator, divider) at the 4th edge (two synchroniser flops, the
# sleep flop, the state flop), en_cp BIAS_WAIT = 8 edges later, the preset's release PUMP_WAIT = 4 edges
# after that (the logic bench's case standby_keeps_band checks these counts on the RTL).
WAKE_EDGES_TO_EN_CORE = 4
BIAS_WAIT = 8
PUMP_WAIT = 4
WAKE_EDGES = WAKE_EDGES_TO_EN_CORE + BIAS_WAIT + PUMP_WAIT


def relock_run(params, band, n, phase0=0.0, lock_cfg=LOCK_CFG_RESET, gear_time=GEAR_TIME_RESET, tol_s=10e-12,
               t_min=3e-6, t_after=1.5e-6, t_max=10e-6, settle=SETTLE_RESET, min_dwell=MIN_DWELL_RESET, **loop_kw):
    """Relock from a cold standby with the kept band code (the warm hold expired, HOLD_MAX: the cold
    relock; warm_relock_run is the warm one).

    In standby and through the wake's bias and pump waits the preset holds the filter's C1 and C2 at
    the bias block's preset voltage (C3 follows through R3, so the standby's length does not matter
    once it is long against R3 C3, 0.3 us or less); the band pins keep the band. So at the preset's
    release every filter node sits at vpreset, the oscillator runs in the kept band at f(vpreset)
    (started at en_core, 12 clk_logic cycles before), and only its phase against the reference is
    unknown: phase0 is the fraction of an fb period (0..1) already run at the release. The release
    falls on a clk_logic edge (a reference falling edge): the reference rises half a period later. The
    loop then acquires in the acquisition gear (acq = 1 from the release), lock detect runs from its
    reset state, and the gear drops by the rule as in lock_run.

    relock_time_s = WAKE_EDGES clk_logic periods (the pin falling just after an edge, the longest case,
    204.8 ns) + the time from the release to lock as lock_run defines it (within tol_s of the settled
    error, to the end, and not before the gear change); inf without lock. The parameters must hold
    the lock detector's window (ModelError naming the missing keys otherwise, lockdet_window()).
    """
    p = load_params(params)
    lockdet_window(p)
    if not 0.0 <= phase0 < 1.0:
        raise ModelError(f"phase0 must lie in [0, 1), got {phase0}")
    loop = Loop(p, band, n, p.vpreset, ref_delay=-0.5 / p.fref, acq=True, **loop_kw)
    loop.phi = phase0 * loop.n
    logic = GearLogic(lock_cfg, gear_time, False, settle, min_dwell)
    run = _closed_run(p, loop, logic, 2 / p.fref, t_min, t_after, t_max, tol_s)
    run["t_wake_s"] = WAKE_EDGES * 2 / p.fref
    run["relock_time_s"] = run["t_wake_s"] + run["lock_time_s"]
    run["f_release_hz"] = f_at(p, band, p.vpreset)
    return run


# The warm standby as the logic runs it (states HOLD and WAKE), in clk_logic cycles (2 / fref, 12.8 ns):
# standby is entered from the locked tracking gear; in HOLD the pump is off, the preset open, the gear
# tracking, the oscillator and the divider stopped (the divider in reset): the filter floats. The pin's
# fall reaches the logic through two synchroniser flops and the sleep flop, so WAKE starts at the 3rd
# clk_logic rising edge after it (WARM_SYNC_CYCLES whole cycles when the pin falls just after an edge,
# the longest case, used here). WAKE lasts WAKE_WAIT cycles with the oscillator on; the divider's reset
# falls one cycle before LOOP and is retimed onto the next reference rising edge (half a reference
# period later), where the divider starts; en_cp rises with LOOP (edge E), after the PFD has seen the
# first fb edge; the loop then runs in the tracking gear by the warm lock rule (GearLogic, warm=True).
WARM_SYNC_CYCLES = 3
STANDBY_S = 10e-6


def warm_wake_times(fref):
    """(t_wake, t_release, t_en_cp): WAKE's first edge, the divider's release and LOOP's edge E (en_cp
    rising), in s from the standby pin's fall, the longest case:
        t_wake = WARM_SYNC_CYCLES Tclk,  t_release = t_wake + (WAKE_WAIT - 1) Tclk + Tref / 2,
        t_en_cp = t_wake + WAKE_WAIT Tclk               (Tclk = 2 Tref; 38.4, 80.0 and 89.6 ns)."""
    t_clk = 2 / fref
    t_wake = WARM_SYNC_CYCLES * t_clk
    return t_wake, t_wake + (WAKE_WAIT - 1) * t_clk + 0.5 / fref, t_wake + WAKE_WAIT * t_clk


def hold_max_s(fref, hold_max=HOLD_MAX_RESET):
    """The longest warm hold (s): HOLD_MAX units of 256 clk_logic cycles (16: 52.4 us)."""
    return hold_max * 256 * 2 / fref


def warm_hold(params, loop, t_float):
    """The filter at the divider's release after a warm standby, from the locked loop `loop` (changed:
    it runs on through the hold). [v_C1, v_ctrl, v_c3] (V):
      the float: Loop.advance over t_float with the oscillator off, the pump off and the preset open
        (no current: the filter's solution is exact over any step, so the idle step is the whole float
        and only the reference's edges cut it, about 1600 steps for 10 us);
      the leak, spread over the nodes in proportion to their capacitance (every node moves alike, by
        hold_leak_a t_float / (C1 + C2 + C3 + c_var): such a common shift drives no current through R
        or R3, so it adds exactly to the float's solution), and the entry's step entry_dv_v on every
        node alike;
      the oscillator's restart: each node moved by its wake_dv_*_v."""
    p = load_params(params)
    w = p.warm
    loop.max_idle = max(loop.max_idle, t_float)
    loop.advance(loop.t + t_float, acq=False, en_cp=False, preset=False, osc_on=False)
    shift = w["entry_dv_v"] + w["hold_leak_a"] * t_float / (p.c1 + p.c2 + p.c3 + p.c_var)
    return [loop.x[0] + shift + w["wake_dv_c1_v"], loop.x[1] + shift + w["wake_dv_vctrl_v"],
            loop.x[2] + shift + w["wake_dv_vc3_v"]]


def wake_loop(params, band, n, x, residual_s, acq=False, **loop_kw):
    """The loop at the divider's release (t = 0, a reference rising edge), the pump off: the filter at x
    ([v_C1, v_ctrl, v_c3]), the PFD's UP flag set (the reference's edges through standby with the
    divider stopped; the first fb edge clears it, and the PFD is clear by edge E for any residual
    within half a period, since its reset, pfd_reset_s, outlasts an fb lead of a few hundred ps), and
    the divider's phase such that the first fb edge comes residual_s after the first reference edge
    (1 / fref + residual_s; found by Newton on a copy of the loop run to that edge)."""
    p = load_params(params)
    loop = Loop(p, band, n, x[1], acq=acq, en_cp=False, preset=False, **loop_kw)
    loop.x = [float(v) for v in x]
    loop.up = True
    target = 1 / p.fref + residual_s
    f0 = f_at(p, band, loop.x[2])
    loop.phi = n - f0 * target
    for _ in range(20):
        trial = copy.deepcopy(loop)
        fbs = trial.advance(target + 0.25 / p.fref, en_cp=False)
        miss = (fbs[0] if len(fbs) else trial.t + (n - trial.phi) / f0) - target
        if abs(miss) < 1e-16:
            return loop
        loop.phi += f0 * miss
    raise ModelError(f"wake_loop: the first fb edge could not be placed {residual_s:g} s from the reference")


class _DwellThenTrack:
    """The model's alternative to the warm rule, for the choice of the wake's gear (not the logic): the
    warm rule (GearLogic, warm=True) with the acquisition gear forced for the first `cycles` clk_logic
    cycles of LOOP (acq = 1 through the intervals after the twin's steps 1..cycles, 0 from step
    cycles + 1 on, where the gear switch's charge lands), and locked not before that step."""

    def __init__(self, logic, cycles):
        self.logic, self.cycles, self.steps = logic, int(cycles), 0

    def __getattr__(self, name):
        return getattr(self.logic, name)

    @property
    def acq(self):
        return self.steps <= self.cycles

    def cycle(self, fb_edges, pd_ok):
        _, locked = self.logic.cycle(fb_edges, pd_ok)
        self.steps += 1
        return self.acq, locked and self.steps > self.cycles


def warm_relock_run(params, band, n, residual_s=None, dwell=0, standby_s=STANDBY_S, start=None,
                    lock_cfg=LOCK_CFG_RESET, gear_time=GEAR_TIME_RESET, tol_s=10e-12, t_min=3e-6, t_after=1.5e-6,
                    t_max=10e-6, settle=SETTLE_RESET, min_dwell=MIN_DWELL_RESET, warm_settle=WARM_SETTLE_RESET,
                    hold_max=HOLD_MAX_RESET, **loop_kw):
    """Relock from a warm standby: lock, a standby that keeps the filter, the wake, relock.

    The lock: lock_run (+1 % start) to its end, the locked tracking gear settled (or `start`, a
    lock_run result to start from: its loop is copied, not changed). The standby: the pin rises at the
    lock run's end and falls standby_s later; the filter floats from the pin's rise to the divider's
    release (standby_s + t_release: the entry's synchroniser delay, like the wake's, is taken as part of
    the float), with the leak and the entry's step, and at the release each node is moved by the
    oscillator's restart (warm_hold()). The wake (warm_wake_times(), from the pin's fall): the divider
    starts at t_release with its first fb edge residual_s after the first reference edge (default: the
    parameters' wake_error_s; wake_loop()); the pump comes on at edge E; the twin runs from edge E on by
    the warm rule (GearLogic warm=True, WARM_SETTLE = warm_settle), its pipelines empty at E (no fb
    edge and no pd_ok before it); with dwell > 0, the acquisition gear for the first `dwell` cycles
    instead (_DwellThenTrack, a study of the model, not the logic).

    relock_time_s = t_release + the time from the release to the first reference edge from which the
    error stays within tol_s of its settled value (the mean of the run's last 20 errors) to the end of
    the run (at least t_min from the release, t_after after the gear, as lock_run), and not before the
    dwell's gear change; inf without. It is the phase's relock alone, timed from the standby pin's
    fall, the definition of the transistor loop bench's relock_time_us (benches/loop.py, the standby
    deck): locked's rise (t_locked_s) is not part of it and is returned beside it (locked_after_settled_s). A standby longer than the warm hold's
    limit (hold_max_s()) is a cold wake (relock_run): ModelError. The parameters must hold the lock
    detector's window (lockdet_window()). Returns the closed run's dict (_closed_run: its times, t_ref,
    t_clk, t_gear_s, t_locked_s, t_settled_s, count from the divider's release) with relock_time_s,
    t_wake_s, t_release_s and t_en_cp_s from the pin's fall, release_to_relock_s, locked_after_settled_s
    (locked's rise minus the phase's settling: positive when locked is the later), residual_s and
    x_release (the filter at the release); without a locked tracking gear to start from, relock_time_s
    is inf and the run's keys are absent.
    """
    p = load_params(params)
    lockdet_window(p)
    if not 0 < standby_s <= hold_max_s(p.fref, hold_max):
        raise ModelError(f"a standby of {standby_s * 1e6:.4g} us is not a warm one (0 to HOLD_MAX "
                         f"{hold_max_s(p.fref, hold_max) * 1e6:.4g} us); beyond it the wake is cold (relock_run)")
    residual = p.warm["wake_error_s"] if residual_s is None else float(residual_s)
    if not abs(residual) < 0.5 / p.fref:
        raise ModelError(f"residual_s = {residual:g} s lies beyond half a reference period")
    if start is None:
        start = lock_run(p, band, n, 0.01, lock_cfg=lock_cfg, gear_time=gear_time, tol_s=tol_s, settle=settle,
                         min_dwell=min_dwell, **loop_kw)
    t_wake, t_release, t_en_cp = warm_wake_times(p.fref)
    out = {"t_wake_s": t_wake, "t_release_s": t_release, "t_en_cp_s": t_en_cp, "residual_s": residual,
           "start_lock_time_s": start["lock_time_s"], "relock_time_s": math.inf}
    if not (math.isfinite(start["lock_time_s"]) and start["locked"][-1] and not start["acq"][-1]):
        return out                     # no locked tracking gear to enter standby from
    held = copy.deepcopy(start["loop"])
    x = warm_hold(p, held, standby_s + t_release)
    loop = wake_loop(p, band, n, x, residual, acq=dwell > 0, **loop_kw)
    logic = GearLogic(lock_cfg, gear_time, False, settle, min_dwell, warm=True, warm_settle=warm_settle)
    if dwell > 0:
        logic = _DwellThenTrack(logic, dwell)
    e = t_en_cp - t_release
    run = _closed_run(p, loop, logic, e, t_min, t_after, t_max, tol_s, pump_from=e)
    t_locked = math.inf if run["t_locked_s"] is None else run["t_locked_s"]
    out.update(run)
    out["x_release"] = x
    out["relock_time_s"] = t_release + run["lock_time_s"]
    out["release_to_relock_s"] = out["relock_time_s"] - t_release
    out["locked_after_settled_s"] = t_locked - run["t_settled_s"]
    return out


def lock_time(params, band, n, offset=0.01, **kw):
    """Seconds from the start to lock (see lock_run), inf when there is none."""
    return lock_run(params, band, n, offset, **kw)["lock_time_s"]


def step_response(params, band, n, step_s=100e-12, t_settle=1e-6, t_after=2e-6, gear="track", **loop_kw):
    """Phase-error response to a reference phase step from the settled loop.

    Start: the filter at the band's lock point, the reference placed so that fb - ref = offset_s of
    the gear (the static point), in the given gear, for t_settle; then the reference steps step_s
    later. Returns (t, e): t of each reference edge after the step, measured from the first stepped
    edge; e = fb - ref minus the mean of the 10 errors before the step (it starts at about -step_s).
    """
    p = load_params(params)
    loop = Loop(p, band, n, lock_point(p, band, n), ref_delay=-p.offset_s[gear], acq=(gear == "acq"), **loop_kw)
    loop.advance(t_settle)
    t0, e0 = loop.phase_errors()
    before = float(np.mean(e0[-10:]))
    t_step = loop.next_ref
    loop.step_ref_phase(step_s)
    loop.advance(t_settle + t_after)
    t, e = loop.phase_errors()
    keep = t >= t_step
    return t[keep] - t[keep][0], e[keep] - before


# ---------------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------------

def plot_bode(params, band, n, path):
    """A small PNG: |T| (dB) and arg G (deg) in both gears, continuous (solid) and sampled (dashed)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = load_params(params)
    v = lock_point(p, band, n)
    kv = kv_at(p, band, v)
    f = np.logspace(5, math.log10(p.fref / 2 * 0.999), 600)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for gear, colour in (("track", "C0"), ("acq", "C3")):
        icp = pump_gain(p, gear, v)
        args = (icp, kv, n, p.r(gear), p.c1, p.c2, p.r3, p.c3 + p.c_var)
        gc = open_loop(2j * np.pi * f, *args)
        gs = sampled_open_loop(f, icp, kv, n, p.fref, *args[3:])
        for g, style, kind in ((gc, "-", "continuous"), (gs, "--", "sampled")):
            ax1.semilogx(f, 20 * np.log10(np.abs(g / (1 + g))), style, color=colour, label=f"{gear}, {kind}")
            ax2.semilogx(f, np.degrees(np.unwrap(np.angle(g))), style, color=colour)
    ax1.set_ylabel("|T| (dB)")
    ax1.set_ylim(-20, 6)
    ax1.grid(True, which="both", alpha=0.3)
    ax1.legend(fontsize=7)
    ax2.set_ylabel("arg G (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.grid(True, which="both", alpha=0.3)
    fig.suptitle(f"Dilaro loop, model, corner {p.corner}, band {band}, N = {n}", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------------

def warm_table(source, ns, residuals_ps, dwells, no_gear_charge=False):
    """Print the warm relock (warm_relock_run, us from the standby pin's fall) for each N, residual and
    dwell, in the band that the logic's search rule picks at vpreset (dilaro.bandsearch.sar on the
    tables), from one lock_run (+1 %) per N; the defaulted warm keys are named."""
    from dilaro import bandsearch
    p = load_params(source)
    if no_gear_charge:
        p = load_params(dict(p.to_dict(), q_gear={"vctrl": 0.0, "c1": 0.0}))
    for key in p.warm_defaulted:
        print(f"note: parameter {key} absent: 0 used")
    print(f"note: model, corner {p.corner}, q_gear {'0' if no_gear_charge else 'as measured'}; "
          f"relock / locked's rise / the settle, us from the pin's fall; dwell in clk_logic cycles")
    f_pre = {b: f_at(p, b, p.vpreset) for b in p.tables}
    for n in ns:
        band = bandsearch.sar(lambda codes: {c: f_pre[c] for c in codes if c in f_pre}, n * p.fref)[0]
        start = lock_run(p, band, n, 0.01)
        for residual in residuals_ps:
            cells = []
            for dwell in dwells:
                run = warm_relock_run(p, band, n, residual * 1e-12, dwell=dwell, start=start)
                t_locked = run["t_locked_s"]
                locked = math.inf if t_locked is None else t_locked + run["t_release_s"]
                cells.append(f"dwell {dwell}: {run['relock_time_s'] * 1e6:.4f} / {locked * 1e6:.4f} / "
                             f"{run['t_settled_s'] * 1e6 + run['t_release_s'] * 1e6:.4f}")
            print(f"N {n} band {band} residual {residual:+g} ps: " + "; ".join(cells))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilaro.model", description="Dilaro loop model")
    sub = parser.add_subparsers(dest="command", required=True)
    a = sub.add_parser("analyse", help="figures of the continuous and sampled linear loop")
    for name, unit in (("icp", "A"), ("kv", "Hz/V"), ("n", ""), ("fref", "Hz"), ("r", "ohm"), ("c1", "F"),
                       ("c2", "F")):
        a.add_argument("--" + name, type=float, required=True, help=unit)
    a.add_argument("--r3", type=float, help="ohm (with --c3)")
    a.add_argument("--c3", type=float, help="F (with --r3)")
    fg = sub.add_parser("figures", help="linear figures and lock time from a parameter dictionary (JSON)")
    fg.add_argument("params", help="the parameter dictionary, JSON")
    fg.add_argument("--n", type=int, required=True)
    fg.add_argument("--band", type=int, default=None, help="default: pick_band() (lock point nearest vpreset)")
    fg.add_argument("--bode", default=None, help="also write plot_bode() to this PNG")
    wm = sub.add_parser("warm", help="the warm standby's relock over residual phases, straight to the tracking "
                                     "gear and with acquisition dwells (warm_relock_run)")
    wm.add_argument("params", help="the parameter dictionary, JSON")
    wm.add_argument("--n", type=int, action="append", help="N (repeat; default 25 and 26)")
    wm.add_argument("--residuals-ps", default="0,50,-50,110,-110", help="fb - ref at the first edge (ps), comma-separated")
    wm.add_argument("--dwells", default="0,4,8,16", help="acquisition dwells (clk_logic cycles, 0: straight to tracking)")
    wm.add_argument("--no-gear-charge", action="store_true", help="the gear switch's charge (q_gear) set to 0")
    args = parser.parse_args(argv)
    if args.command == "warm":
        try:
            return warm_table(args.params, args.n or [25, 26], [float(x) for x in args.residuals_ps.split(",")],
                              [int(x) for x in args.dwells.split(",")], args.no_gear_charge)
        except (ModelError, ValueError) as error:
            print(f"dilaro.model: {error}", file=sys.stderr)
            return 2
    if args.command == "figures":
        try:
            p = load_params(args.params)
            band = pick_band(p, args.n) if args.band is None else args.band
            print(f"band = {band}")
            for gear in GEARS:
                figs = linear_figures(p, band, args.n, gear)
                for key in ("crossover_hz", "phase_margin_deg", "bw_3db_hz", "peaking_db"):
                    for prefix in ("", "sampled_"):
                        print(f"{gear}_{prefix}{key} = {figs[prefix + key]:.6g}")
            for offset in (0.01, -0.01):
                print(f"lock_time_s_{'plus' if offset > 0 else 'minus'}1pct = {lock_time(p, band, args.n, offset):.6g}")
            if args.bode:
                plot_bode(p, band, args.n, args.bode)
        except ModelError as error:
            print(f"dilaro.model: {error}", file=sys.stderr)
            return 2
        return 0
    try:
        figs = analyse(args.icp, args.kv, args.n, args.fref, args.r, args.c1, args.c2, args.r3, args.c3)
    except ModelError as error:
        print(f"dilaro.model: {error}", file=sys.stderr)
        return 2
    for prefix in ("", "sampled_"):
        for key in ("crossover_hz", "phase_margin_deg", "bw_3db_hz", "peaking_db"):
            print(f"{prefix}{key} = {figs[prefix + key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
