"""The free-running oscillator's phase noise from its impulse sensitivity function and its device noise.

Theory: A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators" (the
impulse sensitivity function, the cyclostationary noise-modulating function, the 1/f^2 and 1/f^3
regions). The form used here is the paper's single-sideband phase noise of a white source,

    L(df) = 10 log10( Gamma_rms^2 * (i_n^2/Hz) / (2 * q_max^2 * (2 pi df)^2) )          (1/f^2 region)

with Gamma replaced by the effective ISF Gamma_eff = Gamma * alpha of a cyclostationary source, and the
low-frequency (flicker) noise entering through the ISF's mean, Gamma_eff_dc, in place of Gamma_rms
(the 1/f^3 region: L = 10 log10( Gamma_eff_dc^2 * (i_n^2/Hz)(df) / (2 q_max^2 (2 pi df)^2) ), which is
the paper's c0^2/8 form with c0 = 2 Gamma_dc and i_n^2(df) = i_n^2 * f_1/f / df). S_phi = 2 * 10^(L/10)
in rad^2/Hz.

Measured quantities (schematic runs, dilaro.spice):

  ISF (benches/blocks/vco_isf.sp, transient, trap, max step TMAX_S): copies of the oscillator on one
  time grid in one deck, copy 1 never kicked, N_TRAINS copies each kicked with q into ta by its own
  kick train (the trains interleaved in phase), and copy 3 kicked with 2q at the first train's
  instants. Kick j lands at
  phase theta_j of the cycle (theta = 0 at the rising zero crossing of v(ta) - v(tb), measured on copy 1);
  its time shift is the change of (t_copy - t_copy1) over the zero crossings before and after it, and

      dphi_j = -2 pi * (dt_(j+1) - dt_j) / T          (a later crossing is a phase lag)
      Gamma(theta_j) = dphi_j * q_max / q

  q_max = C_tank * V_swing at the node kicked: C_tank = 2 / (w0^2 L_coil) (a tank node to ground: the
  differential tank's capacitance counted twice, the half coil L_coil/2), L_coil the coil's inductance
  at w0 (vco_noise.sp's AC), V_swing the node's peak swing (half its peak-to-peak). q_max normalises
  Gamma; L(df) does not depend on it (Gamma / q_max = dphi / q).
  Linearity: the 2q copy's steps against the q copy's (rms ratio, LINEARITY_TOL), over the first
  train's kicks (N_KICK / N_TRAINS of them, spread over the cycle).

  Device noise (benches/blocks/vco_noise.sp, .noise, default solver): the tank nodes held at the
  voltages of N_BIAS points theta_k = 2 pi k / N_BIAS of the cycle (copy 1's transient); at each, the
  noise currents into ta and tb, S_a, S_b (A^2/Hz), and of their difference S_d, so that
  Re S_ab = (S_a + S_b - S_d) / 2. White part: at the oscillation frequency, the nodes' totals;
  low-frequency part: at the decade points 1e4 .. 1e8 Hz (flicker and the low-frequency plateau), each
  noise source's own S_a,k, S_b,k, S_d,k (the deck's raw files nz_{a,b,d}_K.raw; a source is one of a
  device's generators, a MOSFET's id, 1overf, igs ..., a resistor's thermal and 1overf, where ngspice
  lists them, else the device; their sum must give the nodes' totals). The coil's loss: its noise current at w0, stationary, from ta into tb
  (S_a = S_b = S_c, S_ab = -S_c).

  By the circuit's symmetry the ISF of tb is ta's half a cycle on: Gamma_b(theta) = Gamma_a(theta + pi).
  Phase-noise densities (A^2/Hz, to be divided by 2 q_max^2 (2 pi df)^2):

      W     = < Gamma_a^2 S_a + Gamma_b^2 S_b + 2 Gamma_a Gamma_b Re S_ab >_theta  (white, devices)
            + < (Gamma_a - Gamma_b)^2 >_theta * S_c                                 (white, coil)
      F(df) = sum over sources k of A_k^2,                                           (low frequency)
              A_k = < Gamma_a u_a,k + Gamma_b u_b,k >_theta,
              u_a,k = sqrt(S_a,k),  u_b,k = sign(Re S_ab,k) sqrt(S_b,k)  (at df, each bias point)

  (< >_theta: the mean over one cycle.) White noise is independent from one instant of the cycle to the
  next, so its densities add over the cycle. A source's low-frequency noise is one slow current,
  i_k(t) = alpha_k(theta) n_k(t), which reaches ta and tb through the transfers c_a,k(theta) and
  c_b,k(theta) of the bias point; its phase drifts at (Gamma_a c_a,k + Gamma_b c_b,k) alpha_k n_k / q_max,
  so the two nodes' parts of one source add as amplitudes, in the sign the source gives them (u_a,k and
  u_b,k are c_a,k alpha_k and c_b,k alpha_k, up to one sign per bias point, chosen so that the transfer
  turns continuously over the cycle: align_signs). Different sources are uncorrelated: their A_k^2 add.
  The sources are the generators, not the devices, because one device's generators reach the nodes
  by different paths (a PMOS of the pair: its drain current into its drain's node, its gate's noise
  into the other node) and are independent of one another.
  The tail mirror's noise, which the pair steers from ta to tb, thus drives both nodes in phase at every
  instant (an average correlation of the nodes' totals over the cycle would count it about half).
  In Hajimiri's terms A_k = Gamma_eff_dc,k * i_n,k and W = Gamma_eff_rms^2 * i_n^2 summed over the
  nodes and the coil.

      L(df) = 10 log10( (W + F(df)) / (2 q_max^2 (2 pi df)^2) )

Reported Gamma_eff_rms, Gamma_eff_dc: node ta's, with alpha normalised to its peak white density
(i_n^2 = max_theta S_a); f_1f3_hz: the offset where F = W (the 1/f^3 corner), if it lies in 1e4..1e8;
lf_share_1mhz: each device's share of F at 1 MHz (its generators' parts summed; the largest first).

oscillator_noise(folder, corner_name, band, vctrl) runs the decks in sub-folders of folder; any run that
fails raises spice.SimError, any printed line that is missing or garbled raises IsfError (a ValueError).
"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dilaro import blocks, spice, vco

ISF_DECK = spice.ROOT / "benches" / "blocks" / "vco_isf.sp"
NOISE_DECK = spice.ROOT / "benches" / "blocks" / "vco_noise.sp"
N_KICK = 32              # kicks over one cycle (20..50)
TRAIN_COPIES = (2, 4, 5, 6)   # vco_isf.sp's copy of each kick train (train 0's kicks are shared by copy 3, 2q:
                              # the linearity is checked on them)
N_TRAINS = len(TRAIN_COPIES)  # the kicks split into this many trains (interleaved in phase), each on its own
                              # copy in one deck; the split sets which kicks follow one another on a copy.
                              # Until 2026-12-21 each train was a deck of its own, with its own copy 1: 9
                              # copies' runs, now 6
SPACE_CYCLES = 24        # whole periods between kicks: a kick's AM-to-PM tail (about 40 % of its step over
                         # some 10 cycles) has died out before the next (with 8 the ISF depended on
                         # which kicks followed one another: docs/notes/isf-kick-spacing.md)
TAIL_CYCLES = 20         # the last window's distance from the last kick (periods)
SETTLE_S = 8e-9          # first kick after the kicked start-up has settled (tuning bench: settled by 6 ns)
KICK_FRAC = 0.01         # kick q against the estimate of q_max (copy 3: twice this)
KICK_RISE_S = 1e-12      # kick pulse: rise and fall
KICK_FLAT_S = 2e-12      # kick pulse: flat top (charge = i * (flat + rise))
TMAX_S = 1e-12           # maximum time step: 250 steps a cycle at 4 GHz (<= 1.25 ps)
N_BIAS = 16              # bias points of the cycle for .noise (>= 8)
L_COIL_NOMINAL = 1.5e-9  # the coil's differential inductance (dilaro_coil), to size the kick before it is measured
LINEARITY_TOL = 0.05     # the 2q steps' rms must be 2 * (q steps' rms) within this fraction
LF_FREQS = (1e4, 1e5, 1e6, 1e7, 1e8)   # the low-frequency decade points read from vco_noise.sp
LF_SUM_RTOL = 0.02                     # the devices' low-frequency densities must add up to the node's total
DF_HZ = np.logspace(4, 8, 41)          # offsets of the returned phase-noise array


class IsfError(ValueError):
    """A deck's printed lines are missing or garbled, or they give no valid figure."""


# ---------------------------------------------------------------------------------------------------
# The ISF from a kick train
# ---------------------------------------------------------------------------------------------------

def kick_charge(i_peak, flat=KICK_FLAT_S, rise=KICK_RISE_S):
    """Charge of a trapezoidal kick (rise, flat, fall): i * (flat + rise)."""
    return i_peak * (flat + rise)


def q_max_from(f_osc, l_coil, v_swing):
    """q_max = C_tank * V_swing with C_tank = 2 / (w0^2 L_coil), a tank node's capacitance to ground."""
    if not (f_osc > 0 and l_coil > 0 and v_swing > 0):
        raise IsfError(f"q_max needs positive f, L and swing, got {f_osc}, {l_coil}, {v_swing}")
    w0 = 2 * math.pi * f_osc
    return 2.0 / (w0 * w0 * l_coil) * v_swing


def window_shift(window, copy):
    """Mean time of copy's crossings less copy 1's over one window (the d{copy}r1.. fields)."""
    names = [f"d{copy}{edge}" for edge in ("r1", "f1", "r2", "f2")]
    return float(np.mean(blocks.need(window, names, "ISF_WIN")))


def phase_steps(leads, windows, period, copy, centroid=KICK_RISE_S + KICK_FLAT_S / 2):
    """(theta_j, dphi_j) of each kick: theta from the kick's centroid after copy 1's rising crossing,
    dphi = -2 pi (dt_(j+1) - dt_j) / T from the windows before and after it (windows: one more than kicks)."""
    if len(windows) != len(leads) + 1:
        raise IsfError(f"{len(leads)} kicks need {len(leads) + 1} crossing windows, got {len(windows)}")
    if not period > 0:
        raise IsfError(f"period {period} is not positive")
    shifts = np.array([window_shift(w, copy) for w in windows])
    if np.any(np.abs(shifts) > period / 4):
        raise IsfError(f"copy {copy}: a crossing moved by more than a quarter period "
                       f"({np.max(np.abs(shifts)) * 1e12:.2f} ps): the kicks are not small")
    dphi = -2 * math.pi * np.diff(shifts) / period
    theta = 2 * math.pi * np.mod((np.asarray(leads, float) + centroid) / period, 1.0)
    return theta, dphi


def isf_from_steps(theta, dphi, q, q_max):
    """Gamma(theta_j) = dphi_j * q_max / q, sorted by theta."""
    if not (q > 0 and q_max > 0):
        raise IsfError(f"kick charge {q} and q_max {q_max} must be positive")
    theta = np.asarray(theta, float)
    order = np.argsort(theta)
    return theta[order], np.asarray(dphi, float)[order] * q_max / q


def check_coverage(theta, n_kick):
    """The kicks must step through one whole cycle: no gap over 2.5 / n_kick of a cycle."""
    th = np.sort(np.mod(theta, 2 * math.pi))
    if len(th) < 8:
        raise IsfError(f"{len(th)} kicks: too few for one cycle")
    gaps = np.diff(np.concatenate([th, [th[0] + 2 * math.pi]]))
    if gaps.max() > 2 * math.pi * 2.5 / n_kick:
        raise IsfError(f"kick phases leave a gap of {gaps.max() / (2 * math.pi):.3f} cycle "
                       "(the frequency estimate that placed them is off)")


def periodic(theta, values, grid):
    """Linear interpolation over one cycle, wrapping at 2 pi."""
    th = np.mod(np.asarray(theta, float), 2 * math.pi)
    order = np.argsort(th)
    th, v = th[order], np.asarray(values, float)[order]
    th_ext = np.concatenate([th[-1:] - 2 * math.pi, th, th[:1] + 2 * math.pi])
    v_ext = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.mod(grid, 2 * math.pi), th_ext, v_ext)


GRID = np.linspace(0, 2 * math.pi, 720, endpoint=False)


def gamma_stats(theta, gamma):
    """(Gamma_rms, Gamma_dc) over one cycle."""
    g = periodic(theta, gamma, GRID)
    return float(np.sqrt(np.mean(g * g))), float(np.mean(g))


# ---------------------------------------------------------------------------------------------------
# Phase noise from the ISF and the bias points' noise
# ---------------------------------------------------------------------------------------------------

def phase_noise_dbc(df, density, q_max):
    """L(df) = 10 log10( density / (2 q_max^2 (2 pi df)^2) ), density = Gamma_eff_rms^2 * i_n^2 (A^2/Hz)."""
    df = np.asarray(df, float)
    if np.any(df <= 0) or not q_max > 0:
        raise IsfError("offsets and q_max must be positive")
    density = np.asarray(density, float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise IsfError("noise density must be positive and finite")
    return 10 * np.log10(density / (2 * q_max ** 2 * (2 * math.pi * df) ** 2))


def white_density(theta_isf, gamma, theta_pts, s_a, s_b, s_d, s_coil):
    """W (A^2/Hz): < Ga^2 Sa + Gb^2 Sb + 2 Ga Gb Re Sab > + < (Ga - Gb)^2 > Sc, Gb(theta) = Ga(theta + pi).
    Returns (W, W_devices, W_coil)."""
    ga = periodic(theta_isf, gamma, GRID)
    gb = periodic(theta_isf, gamma, GRID + math.pi)
    sa = periodic(theta_pts, s_a, GRID)
    sb = periodic(theta_pts, s_b, GRID)
    sab = periodic(theta_pts, (np.asarray(s_a) + np.asarray(s_b) - np.asarray(s_d)) / 2, GRID)
    w_dev = float(np.mean(ga * ga * sa + gb * gb * sb + 2 * ga * gb * sab))
    w_coil = float(np.mean((ga - gb) ** 2) * s_coil)
    return w_dev + w_coil, w_dev, w_coil


def align_signs(u_a, u_b, floor=1e-3):
    """One device's transfer (u_a, u_b) at the bias points, each point's sign flipped where needed so that
    the vector turns continuously over the cycle: from the largest point on, each point is made to
    point the way of the last one above floor times the largest (a transfer's sign is lost in .noise's
    densities; the two nodes' relative sign is kept). Returns the two arrays."""
    u_a, u_b = np.array(u_a, float), np.array(u_b, float)
    norm = np.hypot(u_a, u_b)
    top = float(norm.max()) if norm.size else 0.0
    if not top > 0:
        return u_a, u_b
    start = int(np.argmax(norm))
    ref = (u_a[start], u_b[start])
    n = len(u_a)
    for step in range(1, n):
        k = (start + step) % n
        if u_a[k] * ref[0] + u_b[k] * ref[1] < 0:
            u_a[k], u_b[k] = -u_a[k], -u_b[k]
        if norm[k] >= floor * top:
            ref = (u_a[k], u_b[k])
    return u_a, u_b


def device_transfer(s_a, s_b, s_d):
    """(u_a, u_b) of one device at the bias points from its densities into ta, tb and ta - tb:
    u_a = sqrt(S_a), u_b = sign(Re S_ab) sqrt(S_b), Re S_ab = (S_a + S_b - S_d) / 2, signs aligned."""
    s_a, s_b, s_d = (np.asarray(x, float) for x in (s_a, s_b, s_d))
    if not (s_a.shape == s_b.shape == s_d.shape) or s_a.ndim != 1:
        raise IsfError(f"device densities of unequal shapes {s_a.shape}, {s_b.shape}, {s_d.shape}")
    if np.any(s_a < 0) or np.any(s_b < 0) or np.any(s_d < 0) or not np.all(np.isfinite(s_a + s_b + s_d)):
        raise IsfError("a device's noise density is negative or not finite")
    sab = (s_a + s_b - s_d) / 2
    sign = np.where(sab < 0, -1.0, 1.0)
    return align_signs(np.sqrt(s_a), sign * np.sqrt(s_b))


def lf_density(theta_isf, gamma, theta_pts, devices):
    """F (A^2/Hz) at one offset and each device's part: (F, {device: A_k^2}), A_k = < Gamma_a u_a,k +
    Gamma_b u_b,k >, Gamma_b(theta) = Gamma_a(theta + pi). devices: {name: (S_a, S_b, S_d)} at theta_pts."""
    if not devices:
        raise IsfError("no devices' low-frequency noise")
    ga = periodic(theta_isf, gamma, GRID)
    gb = periodic(theta_isf, gamma, GRID + math.pi)
    parts = {}
    for name, (s_a, s_b, s_d) in devices.items():
        if len(s_a) != len(theta_pts):
            raise IsfError(f"device {name}: {len(s_a)} points for {len(theta_pts)} bias points")
        u_a, u_b = device_transfer(s_a, s_b, s_d)
        amp = float(np.mean(ga * periodic(theta_pts, u_a, GRID) + gb * periodic(theta_pts, u_b, GRID)))
        parts[name] = amp * amp
    return float(sum(parts.values())), parts


def effective_isf(theta_isf, gamma, theta_pts, s_white, s_lf):
    """Node ta's Gamma_eff = Gamma * alpha: (Gamma_eff_rms with alpha = sqrt(S_white / max), Gamma_eff_dc
    with alpha = sqrt(S_lf / max))."""
    g = periodic(theta_isf, gamma, GRID)
    aw = np.sqrt(periodic(theta_pts, np.asarray(s_white) / np.max(s_white), GRID))
    af = np.sqrt(periodic(theta_pts, np.asarray(s_lf) / np.max(s_lf), GRID))
    return float(np.sqrt(np.mean((g * aw) ** 2))), float(np.mean(g * af))


def loglog(f, fs, values):
    """Log-log interpolation of positive values over frequency (clamped at the ends)."""
    return float(np.exp(np.interp(math.log(f), np.log(fs), np.log(np.maximum(values, 1e-300)))))


# ---------------------------------------------------------------------------------------------------
# Decks and their printed lines
# ---------------------------------------------------------------------------------------------------

def _sub(text, old, new):
    if text.count(old) != 1:
        raise IsfError(f"deck lacks exactly one line starting {old!r}")
    return text.replace(old, new)


def _replace_line(text, start, new):
    lines = text.split("\n")
    hits = [i for i, line in enumerate(lines) if line.startswith(start)]
    if len(hits) != 1:
        raise IsfError(f"deck has {len(hits)} lines starting {start!r}, expected one")
    lines[hits[0]] = new
    return "\n".join(lines)


def isf_deck(band, vctrl, period, n_kick, tk0, kper, i_kick, t_tail, t_stop, t_bias, n_bias=N_BIAS, linearity=True,
             dtr=None, trains=True):
    """vco_isf.sp with its FILLED lines for one band, control voltage and the kick trains: n_kick kicks a
    train from tk0, kper apart, train d's dtr x d later (dtr None: period / N_KICK, the interleave that
    puts the trains' N_KICK kicks at every phase of a cycle). linearity False leaves copy 3 (the 2q copy, between the deck's @copy3 markers) out;
    trains False leaves the trains but the first (copies 4, 5, 6, between the @trains markers) out, for
    the settling run."""
    b3, b2, b1, b0 = vco.band_bits(band)
    text = ISF_DECK.read_text()
    if dtr is None:
        dtr = period / N_KICK
    if not linearity:
        text, n = re.subn(r"(?ms)^\* @copy3-begin.*?^\* @copy3-end[^\n]*\n", "", text)
        if n != 1:
            raise IsfError(f"{ISF_DECK} lacks its @copy3 markers")
    if not trains:
        text, n = re.subn(r"(?ms)^\* @trains-begin.*?^\* @trains-end[^\n]*\n", "", text)
        if n != 1:
            raise IsfError(f"{ISF_DECK} lacks its @trains markers")
    copies = TRAIN_COPIES if trains else TRAIN_COPIES[:1]
    text = _replace_line(text, "foreach c ", "foreach c " + " ".join(map(str, copies)))
    text = _replace_line(text, "let lin = ", f"let lin = {1 if linearity else 0}")
    text = _replace_line(text, ".param bit3=", f".param bit3={b3} bit2={b2} bit1={b1} bit0={b0} vc={vctrl:g}")
    text = _replace_line(text, ".param tosc=", f".param tosc={period:.9g} tbias={t_bias:.9g} nbias={n_bias}")
    text = _replace_line(text, ".param nkick=", f".param nkick={n_kick} tk0={tk0:.9g} kper={kper:.9g} "
                         f"kr={KICK_RISE_S:g} kw={KICK_FLAT_S:g} ik1={i_kick:.9g} dtr={dtr:.9g}")
    text = _replace_line(text, ".tran ", f".tran 1p {t_stop:.9g} 0 {TMAX_S:g}")
    for name, value in (("tp", period), ("nk", n_kick), ("nb", n_bias), ("tw0", tk0), ("kper", kper),
                        ("dtr", dtr), ("tb0", t_bias), ("ttail", t_tail)):
        text = _replace_line(text, f"let {name} = ", f"let {name} = {value:.12g}")
    return text


def noise_deck(band, vctrl, f_osc, va, vb):
    """vco_noise.sp with its FILLED lines: band, vctrl, fosc and the points' tank voltages."""
    if len(va) != len(vb) or len(va) < 8:
        raise IsfError(f"noise deck needs at least 8 bias points, got {len(va)}/{len(vb)}")
    b3, b2, b1, b0 = vco.band_bits(band)
    text = NOISE_DECK.read_text()
    text = _replace_line(text, ".param bit3=", f".param bit3={b3} bit2={b2} bit1={b1} bit0={b0} vc={vctrl:g}")
    text = _replace_line(text, "let fosc = ", f"let fosc = {f_osc:.9g}")
    text = _replace_line(text, "compose vas values", "compose vas values " + " ".join(f"{v:.6f}" for v in va))
    text = _replace_line(text, "compose vbs values", "compose vbs values " + " ".join(f"{v:.6f}" for v in vb))
    return text


def _one(text, tag, keys):
    rows = blocks.records(text, tag)
    if len(rows) != 1:
        raise IsfError(f"{tag}: expected one line, found {len(rows)}")
    return dict(zip(keys, blocks.need(rows[0], keys, tag)))


def parse_osc(text):
    """ISF_OSC: f_hz and the tank nodes' extremes; checks a real swing."""
    osc = _one(text, "ISF_OSC", ("f_hz", "vta_min", "vta_max", "vtb_min", "vtb_max"))
    if not 1e9 < osc["f_hz"] < 1e10:
        raise IsfError(f"ISF_OSC: f = {osc['f_hz']:.4g} Hz is no oscillation of this tank")
    if osc["vta_max"] - osc["vta_min"] < 0.1:
        raise IsfError("ISF_OSC: the tank swings less than 0.1 V: not oscillating")
    return osc


def parse_bias(text, n_bias):
    """ISF_BIAS: theta_k = 2 pi k / n and (va, vb, vtl) at each."""
    rows = blocks.records(text, "ISF_BIAS")
    ks = [int(r.get("k", -1)) for r in rows]
    if sorted(ks) != list(range(n_bias)):
        raise IsfError(f"ISF_BIAS: expected points 0..{n_bias - 1}, got {ks}")
    rows = sorted(rows, key=lambda r: r["k"])
    va, vb, vtl = (np.array([blocks.need(r, (key,), "ISF_BIAS")[0] for r in rows]) for key in ("va", "vb", "vtl"))
    return 2 * math.pi * np.arange(n_bias) / n_bias, va, vb, vtl


def parse_kicks(text, n_kick, train=0):
    """One train's ISF_KICK leads (tk - t0) and its n_kick + 1 ISF_WIN records, in order (the records
    whose c is the train; a record without c raises)."""
    def of_train(tag):
        rows = blocks.records(text, tag)
        if any("c" not in r for r in rows):
            raise IsfError(f"{tag}: a line without its train (c)")
        return sorted((r for r in rows if int(r["c"]) == train), key=lambda r: r.get("j", -1))
    kicks = of_train("ISF_KICK")
    wins = of_train("ISF_WIN")
    if [int(r.get("j", -1)) for r in kicks] != list(range(n_kick)):
        raise IsfError(f"ISF_KICK: expected kicks 0..{n_kick - 1} of train {train}, got {len(kicks)} lines")
    if [int(r.get("j", -1)) for r in wins] != list(range(n_kick + 1)):
        raise IsfError(f"ISF_WIN: expected windows 0..{n_kick} of train {train}, got {len(wins)} lines")
    leads = [blocks.need(r, ("lead",), "ISF_KICK")[0] for r in kicks]
    return leads, [{k: v for k, v in w.items() if k != "c"} for w in wins]


def parse_noise(text, n_bias, lf_freqs=LF_FREQS):
    """vco_noise.sp's lines, squared to A^2/Hz: {'coil': S_c, 'l_coil': H, 'white': {a,b,d: array},
    'lf': {f: {a,b,d: array}}, 'vtl': array}."""
    coil = _one(text, "NOISE_COIL", ("f", "sc"))
    z = _one(text, "COIL_Z", ("f", "l_h", "rs_ohm"))
    if not 0.5e-9 < z["l_h"] < 5e-9:
        raise IsfError(f"COIL_Z: L = {z['l_h']:.3g} H is not this coil's")
    ops = sorted(blocks.records(text, "NOISE_OP"), key=lambda r: r.get("k", -1))
    if [int(r.get("k", -1)) for r in ops] != list(range(n_bias)):
        raise IsfError(f"NOISE_OP: expected points 0..{n_bias - 1}, got {len(ops)} lines")
    white = {o: np.full(n_bias, np.nan) for o in "abd"}
    lf = {f: {o: np.full(n_bias, np.nan) for o in "abd"} for f in lf_freqs}
    for tag, table in (("NOISE_W", None), ("NOISE_PT", lf)):
        for row in blocks.records(text, tag, numeric=("k", "f", "s")):
            k, f, s = blocks.need(row, ("k", "f", "s"), tag)
            out = row.get("out")
            if out not in ("a", "b", "d") or not 0 <= k < n_bias:
                raise IsfError(f"{tag}: bad point {row}")
            if s < 0:
                raise IsfError(f"{tag}: negative noise density {row}")
            if table is None:
                white[out][int(k)] = s * s
            else:
                key = next((x for x in lf_freqs if abs(f / x - 1) < 1e-6), None)
                if key is not None:
                    lf[key][out][int(k)] = s * s
    for name, arr in [("NOISE_W", white)] + [(f"NOISE_PT f={f:g}", lf[f]) for f in lf_freqs]:
        for o, v in arr.items():
            if np.isnan(v).any():
                raise IsfError(f"{name} out={o}: missing points {list(np.where(np.isnan(v))[0])}")
    return {"coil": coil["sc"] ** 2, "l_coil": z["l_h"], "white": white, "lf": lf,
            "vtl": np.array([r["vtl"] for r in ops])}


_SOURCE = re.compile(r"onoise(?:\.\w|_\w)\.(.+)$")
_GENERATOR = re.compile(r"^(.+?)(\.(?:1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(?:thermal|1overf))$")
GEN_SUM_RTOL = 1e-6      # a device's generators must add up to its own vector


def noise_sources(vectors):
    """{source: density (A^2/Hz)} from a noise1 plot's per-device vectors (A/rtHz): each device's
    generators (onoise.m.PATH.id, .1overf ..., onoise_r.PATH_thermal ...) where ngspice lists them, else
    the device's own vector; a device whose generators do not add up to it fails."""
    listed = {}
    for name, v in vectors.items():
        m = _SOURCE.match(name)
        if m and not name.startswith("inoise"):
            listed[m.group(1)] = np.asarray(v, dtype=float) ** 2
    gens = {}
    for name in listed:
        m = _GENERATOR.match(name)
        if m and m.group(1) in listed:
            gens.setdefault(m.group(1), []).append(name)
    devices = [n for n in listed if not any(n in g for g in gens.values())]
    if not devices:
        raise IsfError("no per-device noise vectors (run .noise with pts_per_summary)")
    out = {}
    for dev in devices:
        if dev not in gens:
            out[dev] = listed[dev]
            continue
        total = sum(listed[g] for g in gens[dev])
        if np.any(np.abs(total - listed[dev]) > GEN_SUM_RTOL * listed[dev]):
            raise IsfError(f"device {dev}: its generators do not add up to its noise")
        out.update({g: listed[g] for g in gens[dev]})
    return out


def device_of(source):
    """The device a source belongs to (a generator's device, or the device itself)."""
    m = _GENERATOR.match(source)
    return m.group(1) if m else source


def parse_lf_devices(folder, n_bias, lf_freqs=LF_FREQS):
    """vco_noise.sp's raw files nz_{a,b,d}_K.raw in folder: {f: {source: (S_a, S_b, S_d)}} (A^2/Hz,
    arrays over the bias points; noise_sources()). A missing file, point or source fails."""
    from dilaro import jitter
    folder = Path(folder)
    table = {f: {} for f in lf_freqs}
    names = None
    for k in range(n_bias):
        for out in "abd":
            path = folder / f"nz_{out}_{k}.raw"
            try:
                freq, vectors = jitter.read_raw(path)
            except jitter.NoiseError as error:
                raise IsfError(f"vco_noise: {error}") from None
            spectra = noise_sources(vectors)
            if names is None:
                names = sorted(spectra)
            elif sorted(spectra) != names:
                raise IsfError(f"{path}: its noise sources differ from the first file's")
            for f in lf_freqs:
                hit = np.where(np.abs(freq / f - 1) < 1e-6)[0]
                if len(hit) != 1:
                    raise IsfError(f"{path}: no point at {f:g} Hz")
                for name, s in spectra.items():
                    entry = table[f].setdefault(name, {o: np.full(n_bias, np.nan) for o in "abd"})
                    entry[out][k] = s[hit[0]]
    return {f: {name: (e["a"], e["b"], e["d"]) for name, e in devs.items()} for f, devs in table.items()}


def check_lf_devices(lf_devices, lf_totals, rtol=LF_SUM_RTOL):
    """The devices' densities must add up to the nodes' printed totals (NOISE_PT) at every point."""
    for f, devs in lf_devices.items():
        if f not in lf_totals:
            raise IsfError(f"no NOISE_PT totals at {f:g} Hz")
        for i, out in enumerate("abd"):
            whole = sum(np.asarray(v[i], float) for v in devs.values())
            want = np.asarray(lf_totals[f][out], float)
            if np.any(np.abs(whole - want) > rtol * want):
                raise IsfError(f"vco_noise out={out} f={f:g}: the devices' noise does not add up to the total")


# ---------------------------------------------------------------------------------------------------
# The whole estimate
# ---------------------------------------------------------------------------------------------------

def _run(deck, folder, name, corner):
    return blocks._run(deck, folder, name, corner)


def estimate(osc, leads_windows, q, n_kick, noise, theta_pts, linearity=True):
    """The figures from parsed runs. leads_windows: list of (leads, windows) of the kick trains (their
    kicks interleave in phase; parse_kicks() of each train); noise: parse_noise()'s dict with
    'lf_devices' (parse_lf_devices()). linearity False: no train has copy 3 (the kicks' linearity
    checked on another run of the same oscillator and kick fraction; 'linearity' is then None); copy 3's
    fields in a train then fail."""
    period = 1.0 / osc["f_hz"]
    v_swing = (osc["vta_max"] - osc["vta_min"]) / 2
    q_max = q_max_from(osc["f_hz"], noise["l_coil"], v_swing)
    th, d1, l1, l2 = [], [], [], []
    for leads, windows in leads_windows:
        t, s1 = phase_steps(leads, windows, period, 2)
        th.append(t)
        d1.append(s1)
        if all(any(k.startswith("d3") for k in w) for w in windows):
            # a deck with copy 3 (2q): its steps against copy 2's at the same kicks
            l2.append(phase_steps(leads, windows, period, 3)[1])
            l1.append(s1)
        elif any(any(k.startswith("d3") for k in w) for w in windows):
            raise IsfError("copy 3's fields in some of a deck's windows only")
    if linearity and not l2:
        raise IsfError("no deck with copy 3 (2q): the kicks' linearity is unchecked")
    if not linearity and l2:
        raise IsfError("copy 3 (2q) in a kick train run without the linearity check")
    th, d1 = np.concatenate(th), np.concatenate(d1)
    check_coverage(th, n_kick)
    lin = None
    if linearity:
        l1, l2 = np.concatenate(l1), np.concatenate(l2)
        lin = float(np.sqrt(np.mean(l2 * l2)) / np.sqrt(np.mean(l1 * l1)))
        if not abs(lin / 2 - 1) <= LINEARITY_TOL:
            raise IsfError(f"kick linearity: twice the kick gave {lin:.3f} times the steps (limit 2 +- {2 * LINEARITY_TOL:.2f})")
    theta, gamma = isf_from_steps(th, d1, q, q_max)
    g_rms, g_dc = gamma_stats(theta, gamma)
    wt = noise["white"]
    w_all, w_dev, w_coil = white_density(theta, gamma, theta_pts, wt["a"], wt["b"], wt["d"], noise["coil"])
    fs = np.array(LF_FREQS)
    if "lf_devices" not in noise:
        raise IsfError("the noise run's per-device low-frequency densities are missing")
    check_lf_devices(noise["lf_devices"], noise["lf"])
    lf = [lf_density(theta, gamma, theta_pts, noise["lf_devices"][f]) for f in LF_FREQS]
    f_vals = np.array([x[0] for x in lf])
    by_device = {}
    for source, part in lf[LF_FREQS.index(1e6)][1].items():
        by_device[device_of(source)] = by_device.get(device_of(source), 0.0) + part
    lf_share = sorted(((k, v / f_vals[LF_FREQS.index(1e6)]) for k, v in by_device.items()), key=lambda kv: -kv[1])

    def lf_at(df):
        return loglog(df, fs, f_vals) if np.all(f_vals > 0) else float(np.interp(df, fs, f_vals))

    def l_dbc_hz(df):
        df = np.atleast_1d(np.asarray(df, float))
        dens = np.array([w_all + lf_at(x) for x in df])
        out = phase_noise_dbc(df, dens, q_max)
        return out if out.size > 1 else float(out[0])

    grid = np.logspace(4, 8, 401)
    above = [x for x in grid if lf_at(x) <= w_all]
    f_corner = float(above[0]) if above and above[0] > grid[0] else None
    g_eff_rms, g_eff_dc = effective_isf(theta, gamma, theta_pts, wt["a"], noise["lf"][1e5]["a"])
    parts_1mhz = {"devices_white": float(phase_noise_dbc(1e6, w_dev, q_max)),
                  "coil_white": float(phase_noise_dbc(1e6, w_coil, q_max)),
                  "low_frequency": float(phase_noise_dbc(1e6, max(lf_at(1e6), 1e-300), q_max))}
    return {"f_osc_hz": osc["f_hz"], "v_swing_v": v_swing, "q_max_c": q_max, "q_kick_c": q,
            "kick_ratio": q / q_max, "linearity": lin, "l_coil_h": noise["l_coil"],
            "isf": {"theta": theta, "gamma": gamma}, "gamma_rms": g_rms, "gamma_dc": g_dc,
            "gamma_eff_rms": g_eff_rms, "gamma_eff_dc": g_eff_dc,
            "white_a2_hz": w_all, "white_devices_a2_hz": w_dev, "white_coil_a2_hz": w_coil,
            "lf_freqs_hz": fs, "lf_a2_hz": f_vals, "f_1f3_hz": f_corner, "lf_share_1mhz": lf_share,
            "l_dbc_hz": l_dbc_hz, "df_hz": DF_HZ, "l_dbc_hz_array": l_dbc_hz(DF_HZ),
            "l_1mhz_dbc_hz": float(l_dbc_hz(1e6)), "parts_1mhz_dbc_hz": parts_1mhz}


def oscillator_noise(folder, corner_name, band, vctrl, f_target=None, parallel=2, linearity=True):
    """The free-running oscillator's phase noise at one corner, band and control voltage (schematic).

    Runs (sub-folders of folder): settle/ (vco_isf.sp without kicks: f, swing and the bias points; skipped
    when f_target, an estimate of the frequency in Hz, is given: the kicks' phases are measured anyway,
    and a gap in their cover raises), isf/ (one deck of the N_TRAINS kick trains, their kicks interleaved
    in phase, each on its own copy beside the one copy 1, copy 3 on the first train's kicks, or
    none with linearity False: the caller has checked the same oscillator's kicks in another band),
    noise/ (vco_noise.sp); parallel sets how many run at once (the ISF deck and the noise deck). Returns
    the dict of estimate() plus 'runs' and 'seconds'."""
    started = time.time()
    folder = Path(folder)
    table = spice.corners()
    if corner_name not in table:
        raise IsfError(f"unknown corner {corner_name!r}; the limits file has {', '.join(table)}")
    corner = table[corner_name]
    n_tr = N_TRAINS
    if N_KICK % n_tr:
        raise IsfError(f"{N_KICK} kicks do not split into {n_tr} trains")
    runs = {}

    def settle_and_bias(text):
        osc = parse_osc(text)
        theta_pts, va, vb, _ = parse_bias(text, N_BIAS)
        return osc, theta_pts, va, vb

    if f_target is None:
        guess = 4e9
        period = 1 / guess
        t_stop = SETTLE_S + 1e-9
        deck = isf_deck(band, vctrl, period, 0, SETTLE_S, SPACE_CYCLES * period, 0.0,
                        1e-9 - 4 * period + SPACE_CYCLES * period, t_stop, SETTLE_S - 4 * period, linearity=False,
                        trains=False)
        out = _run(deck, folder / "settle", "vco_isf", corner)
        runs["settle"] = str(folder / "settle")
        osc, theta_pts, va, vb = settle_and_bias(out)
        f_est = osc["f_hz"]
    else:
        f_est = float(f_target)
        osc = None
    period = 1.0 / f_est
    q_est = q_max_from(f_est, L_COIL_NOMINAL, 0.55 if osc is None else (osc["vta_max"] - osc["vta_min"]) / 2)
    q = KICK_FRAC * q_est
    i_kick = q / (KICK_FLAT_S + KICK_RISE_S)
    q = kick_charge(i_kick)
    per_train = N_KICK // n_tr
    kper = SPACE_CYCLES * period + n_tr * period / N_KICK
    t_tail = TAIL_CYCLES * period
    t_stop = SETTLE_S + n_tr * period / N_KICK + (per_train - 1) * kper + t_tail + 3.5 * period

    def job():
        deck = isf_deck(band, vctrl, period, per_train, SETTLE_S, kper, i_kick, t_tail, t_stop, SETTLE_S - 4 * period,
                        linearity=linearity)
        return _run(deck, folder / "isf", "vco_isf", corner)

    def noise_job(osc_bias):
        _, _, va_, vb_ = osc_bias
        for old in (folder / "noise").glob("nz_*.raw"):
            old.unlink()                      # a point the run fails to write must not be read from before
        return _run(noise_deck(band, vctrl, osc_bias[0]["f_hz"], va_, vb_), folder / "noise", "vco_noise", corner)

    with ThreadPoolExecutor(max_workers=max(1, int(parallel))) as pool:
        isf_future = pool.submit(job)
        noise_future = pool.submit(noise_job, (osc, theta_pts, va, vb)) if osc is not None else None
        isf_out = isf_future.result()
        if noise_future is None:
            osc, theta_pts, va, vb = settle_and_bias(isf_out)
            noise_out = noise_job((osc, theta_pts, va, vb))
        else:
            noise_out = noise_future.result()
    runs["isf"] = str(folder / "isf")
    runs["noise"] = str(folder / "noise")
    noise = parse_noise(noise_out, N_BIAS)
    noise["lf_devices"] = parse_lf_devices(folder / "noise", N_BIAS)
    lw = [parse_kicks(isf_out, per_train, train=d) for d in range(n_tr)]
    result = estimate(osc, lw, q, N_KICK, noise, theta_pts, linearity=linearity)
    result["runs"] = runs
    result["seconds"] = time.time() - started
    return result


def main(argv=None):
    """python3 -m dilaro.isf --corner tt --band B --vctrl V [--out DIR]: the oscillator's phase noise."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--f-target", type=float, default=None)
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.out or spice.ROOT / "build" / "runs" / f"isf-{args.corner}-b{args.band:02d}-{args.vctrl:g}")
    r = oscillator_noise(folder, args.corner, args.band, args.vctrl, args.f_target, args.parallel)
    print(f"# schematic: the oscillator is not drawn; runs in {folder}")
    print(f"f_osc_hz = {r['f_osc_hz']:.6g}")
    print(f"l_1mhz_dbc_hz = {r['l_1mhz_dbc_hz']:.2f}")
    for df in (1e4, 1e5, 1e6, 1e7, 1e8):
        print(f"l_{df:.0e}_dbc_hz = {r['l_dbc_hz'](df):.2f}".replace("+0", ""))
    print(f"gamma_rms = {r['gamma_rms']:.4f}")
    print(f"gamma_dc = {r['gamma_dc']:.4f}")
    print(f"gamma_eff_rms = {r['gamma_eff_rms']:.4f}")
    print(f"gamma_eff_dc = {r['gamma_eff_dc']:.4f}")
    print(f"q_max_c = {r['q_max_c']:.4g}")
    print(f"q_kick_c = {r['q_kick_c']:.4g}")
    print(f"kick_ratio = {r['kick_ratio']:.4f}")
    print(f"linearity_2q_over_q = {r['linearity']:.4f}")
    print(f"v_swing_v = {r['v_swing_v']:.4f}")
    print(f"l_coil_h = {r['l_coil_h']:.4g}")
    print(f"f_1f3_hz = {r['f_1f3_hz'] if r['f_1f3_hz'] is None else format(r['f_1f3_hz'], '.4g')}")
    for k, v in r["parts_1mhz_dbc_hz"].items():
        print(f"l_1mhz_{k}_dbc_hz = {v:.2f}")
    for name, share in r["lf_share_1mhz"][:5]:
        print(f"# low-frequency share at 1 MHz: {name} {share:.3f}")
    print(f"seconds = {r['seconds']:.1f}")


if __name__ == "__main__":
    main()
