"""Integrated jitter of the locked loop, estimated from simulated device noise and sensitivities.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is
an estimate: small-signal .noise of the blocks at their operating points, the oscillator's impulse
sensitivity function (dilaro.isf), each shaped through the loop's linear transfer in the tracking gear
and integrated. Conventions: S_phi(f) is the one-sided spectral density of the output phase (rad^2/Hz,
at the oscillator, f0 = N fref), L(f) = 10 log10(S_phi / 2) in dBc/Hz, and the rms jitter over a band is

    sigma_t = sqrt( integral_{f1}^{f2} S_phi(f) df ) / (2 pi f0).

The loop (dilaro.model's continuous-time open loop in the tracking gear at the band's lock point):

    G(f) = Icp / (2 pi) * Zin * H3 * 2 pi Kv / (j 2 pi f N),   T = G / (1 + G),   E = 1 / (1 + G),

with Icp the measured charge gain near zero offset, Kv the band's slope there, Zin and H3 the filter
(R, C1, C2, R3, C3 + the varactors) as the model bench measured them. The sampled nature of the pump is
left out (the band ends at 20 MHz, an eighth of fref).

Sources and their transfers to the output phase:
  pump, bias (current into the control line): the noise current that the pump's output gives with up and
      dn both on (benches/blocks/noise_loop.sp, noise_on), which reaches the filter only while both
      switches conduct: over a reference period the reset overlap t_on (the PFD's minimum pulse, measured
      by the model bench), so its white part counts with the duty d = t_on fref and its low-frequency
      excess (flicker) with d^2 (the window's mean squared):
          S_i,eff(f) = d S_white + d^2 (S_i(f) - S_white),   S_white = S_i at WHITE_HZ
      (read on the deck's own frequencies, which reach 10 GHz: the shaped grid ends at 100 MHz, where
      the flicker still lifts the density);
      then S_phi = S_i,eff (2 pi N / Icp)^2 |T|^2. The idle pump's and bias block's own noise on vc3
      (noise_off) is added as a voltage, below.
  filter (voltage on vc3, open loop: the pump idle, noise_off): S_phi = S_v (Kv / f)^2 |E|^2; every
      device of the filter (its resistors and switches) counts, and so do the idle pump's and the bias
      block's contributions to the same node (to pump and bias).
  reference path (the PFD's edges, benches/blocks/noise_ref.sp): a white timing noise sigma_t per
      reference period at the PFD's input, S_t = 2 sigma_t^2 / fref (one-sided, up to fref / 2), so
      S_phi = (2 pi f0)^2 S_t |T|^2.
  oscillator (dilaro.isf, free-running S_phi,vco): S_phi = S_phi,vco |E|^2.
"""

import math
import re
from pathlib import Path

import numpy as np

from . import model

BAND_HZ = (100e3, 20e6)            # the specification's integration band
GRID_HZ = np.logspace(4, 8, 401)   # the shaped spectra, 10 kHz .. 100 MHz
WHITE_HZ = 1e9                     # where a current noise's white level is read (above every flicker corner)
INBAND_HZ = 200e3                  # the in-band floor is read here: a tenth of the tracking bandwidth
# Which block a device belongs to, by the first instance of its path in the noise decks.
BLOCK_OF = {"x1": "pump", "xb": "bias", "xl2": "bias", "xl3": "bias", "xf": "filter", "xp": "reference"}


class NoiseError(ValueError):
    """A noise deck's output that can't be read, or a figure that can't be formed."""


# ---------------------------------------------------------------------------------------------------
# Reading ngspice's output
# ---------------------------------------------------------------------------------------------------

def read_raw(path):
    """An ASCII raw file of a noise1 plot: (frequency array, {vector name: array})."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(ln.split(":", 1)[1] for ln in lines if ln.startswith("No. Variables:")))
        npts = int(next(ln.split(":", 1)[1] for ln in lines if ln.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file ({error})") from None
    names = [ln.split()[1] for ln in lines[start:start + nvar]]
    if len(names) != nvar or names[0] != "frequency":
        raise NoiseError(f"{path}: expected {nvar} variables starting with frequency")
    numbers = []
    for ln in lines[values_at:]:
        parts = ln.split()
        if not parts:
            continue
        try:
            numbers.append(float(parts[-1]))
        except ValueError:
            raise NoiseError(f"{path}: unreadable value line {ln!r}") from None
    if len(numbers) != nvar * npts or npts < 2:
        raise NoiseError(f"{path}: {len(numbers)} values for {nvar} variables x {npts} points")
    data = np.array(numbers).reshape(npts, nvar)
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


_GENERATOR = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$")


def device_spectra(vectors):
    """{device path: noise power density (unit^2/Hz)} from a noise1 plot's per-device vectors
    (ngspice's onoise.m.PATH for a MOSFET, onoise_r.PATH for a resistor, in unit/sqrt(Hz); their
    generators' parts are left out, since the device's own vector is their sum)."""
    out = {}
    for name, v in vectors.items():
        if name in ("onoise_spectrum", "inoise_spectrum") or name.startswith("inoise") or _GENERATOR.search(name):
            continue
        m = re.match(r"onoise(?:\.\w|_\w)\.(.+)$", name)
        if not m:
            continue
        out[m.group(1)] = np.asarray(v, dtype=float) ** 2
    if not out:
        raise NoiseError("no per-device noise vectors (run .noise with pts_per_summary)")
    return out


def by_block(spectra, total=None, rtol=0.02):
    """{block: summed power density} (BLOCK_OF, by the path's first instance); an unknown instance is
    an error. With total (the deck's onoise_spectrum, unit/sqrt(Hz)) the blocks must add up to it."""
    out = {}
    for path, s in spectra.items():
        head = path.split(".", 1)[0]
        if head not in BLOCK_OF:
            raise NoiseError(f"device {path}: instance {head!r} belongs to no block")
        block = BLOCK_OF[head]
        out[block] = out.get(block, 0.0) + s
    if total is not None:
        whole = sum(out.values())
        want = np.asarray(total, dtype=float) ** 2
        if np.any(np.abs(whole - want) > rtol * want + 1e-60):
            raise NoiseError("the devices' contributions do not add up to the deck's total noise")
    return out


def records(text, tag):
    """Every line TAG key=value ... of a deck's output, as dicts of floats (a missing value fails)."""
    found = []
    for ln in text.splitlines():
        if not ln.startswith(tag + " "):
            continue
        rec = {}
        for key, value in re.findall(r"(\w+)=(\S*)", ln):
            try:
                rec[key] = float(value)
            except ValueError:
                if key in ("node", "state"):
                    rec[key] = value
                else:
                    raise NoiseError(f"{tag}: {key} has no number in {ln!r}") from None
        found.append(rec)
    return found


# ---------------------------------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------------------------------

def interp_loglog(f_new, f, y):
    """y(f) at f_new, linear in log-log between points (y > 0); a point outside f fails (no end value is
    held: a level read beyond the data is no level)."""
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=float)
    if np.any(y <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("log-log interpolation needs rising frequencies and positive values")
    f_new = np.asarray(f_new, dtype=float)
    if np.any(f_new < f[0] * (1 - 1e-9)) or np.any(f_new > f[-1] * (1 + 1e-9)):
        raise NoiseError(f"log-log interpolation: {np.min(f_new):g}..{np.max(f_new):g} Hz lies outside "
                         f"the data's {f[0]:g}..{f[-1]:g} Hz")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


def windowed(f, f_s, s, duty, f_white=WHITE_HZ):
    """A noise current that reaches its load only a fraction duty of each period, on f: white part x duty,
    the excess over white (flicker) x duty^2 (see the module's docstring). s: its density on its own
    frequencies f_s, which must reach f_white (where the white level is read) and cover f."""
    if not 0 < duty <= 1:
        raise NoiseError(f"duty must lie in (0, 1], got {duty}")
    f_s, s = np.asarray(f_s, dtype=float), np.asarray(s, dtype=float)
    if f_s.shape != s.shape:
        raise NoiseError(f"a current density of {s.shape} points on {f_s.shape} frequencies")
    white = float(interp_loglog([f_white], f_s, s)[0])
    return duty * white + duty ** 2 * np.maximum(interp_loglog(f, f_s, s) - white, 0.0)


def timing_to_phase(sigma_t, fref, f0):
    """S_phi at the output (rad^2/Hz, before the loop's shaping) of a white timing noise sigma_t (s rms
    per reference edge) at the PFD's input: (2 pi f0)^2 * 2 sigma_t^2 / fref."""
    return (2 * math.pi * f0) ** 2 * 2 * sigma_t ** 2 / fref


def integrate(f, s, f1, f2):
    """The integral of s over [f1, f2], s taken as a power law between the grid's points (exact for
    s = K f^k between points)."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise NoiseError(f"band {f1:g}..{f2:g} Hz lies outside the spectrum's {f[0]:g}..{f[-1]:g} Hz")
    inside = (f > f1) & (f < f2)
    fg = np.concatenate([[f1], f[inside], [f2]])
    sg = interp_loglog(fg, f, s)
    fa, fb, sa, sb = fg[:-1], fg[1:], sg[:-1], sg[1:]
    k = np.log(sb / sa) / np.log(fb / fa)
    ratio = fb / fa
    with np.errstate(divide="ignore", invalid="ignore"):
        seg = np.where(np.abs(k + 1) < 1e-9, sa * fa * np.log(ratio), sa * fa / (k + 1) * (ratio ** (k + 1) - 1))
    return float(np.sum(seg))


def rms_jitter_s(f, s_phi, f0, band=BAND_HZ):
    """sigma_t (s) of the output phase density s_phi over the band."""
    return math.sqrt(integrate(f, s_phi, *band)) / (2 * math.pi * f0)


def l_dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# ---------------------------------------------------------------------------------------------------
# The loop
# ---------------------------------------------------------------------------------------------------

def loop_transfer(params, band, n, gear="track"):
    """(G(f) callable, figures) of the locked loop at the band's lock point (see the docstring)."""
    p = model.load_params(params)
    v = model.lock_point(p, band, n)
    icp = model.pump_gain(p, gear, v)
    kv = model.kv_at(p, band, v)
    if icp <= 0 or kv <= 0:
        raise NoiseError(f"band {band}, N = {n}: the pump's gain {icp:g} A and Kv {kv:g} Hz/V must be positive")
    r, c3 = p.r(gear), p.c3 + p.c_var

    def g(f):
        return model.open_loop(2j * math.pi * np.asarray(f, dtype=float), icp, kv, n, r, p.c1, p.c2, p.r3, c3)
    return g, {"vlock": v, "icp": icp, "kv": kv, "f0": n * p.fref, "fref": p.fref}


def shape(f, g, loopfig, n, pump_on=None, duty=None, vc3=None, sigma_t=None, s_vco=None):
    """{source: S_phi at the output on f} from the sources given:
    pump_on: {block: (f_s, S_i)}, the current density (A^2/Hz) with both switches on, on the deck's own
        frequencies f_s (reaching WHITE_HZ), windowed by duty;
    vc3: {block: S_v (V^2/Hz) on f} on the varactors' node, open loop;
    sigma_t: the reference path's timing noise (s rms per edge);
    s_vco: the free-running oscillator's S_phi on f."""
    f = np.asarray(f, dtype=float)
    gf = g(f)
    t2 = np.abs(gf / (1 + gf)) ** 2
    e2 = np.abs(1 / (1 + gf)) ** 2
    icp, kv, f0, fref = loopfig["icp"], loopfig["kv"], loopfig["f0"], loopfig["fref"]
    out = {}

    def add(name, s):
        out[name] = out.get(name, 0.0) + s
    for block, (f_s, s) in (pump_on or {}).items():
        add(block, windowed(f, f_s, s, duty) * (2 * math.pi * n / icp) ** 2 * t2)
    for block, s in (vc3 or {}).items():
        add(block, np.asarray(s) * (kv / f) ** 2 * e2)
    if sigma_t is not None:
        add("reference", timing_to_phase(sigma_t, fref, f0) * t2)
    if s_vco is not None:
        add("oscillator", np.asarray(s_vco) * e2)
    return out


# ---------------------------------------------------------------------------------------------------
# The decks
# ---------------------------------------------------------------------------------------------------

DECKS = {name: Path(__file__).resolve().parent.parent / "benches" / "blocks" / f"noise_{name}.sp"
         for name in ("loop", "ref")}


def loop_deck(vlock):
    """noise_loop.sp with its lock point set."""
    text = DECKS["loop"].read_text()
    new, count = re.subn(r"(?m)^\.param vlock = \S+$", f".param vlock = {vlock:.6g}", text)
    if count != 1:
        raise NoiseError("noise_loop.sp: no .param vlock line")
    return new


def read_loop_run(folder, f=GRID_HZ):
    """The two raw files of a noise_loop run: ({block: (f_s, S_i)} with the switches on, on the deck's own
    frequencies, which must reach WHITE_HZ; {block: S_v on f} on vc3 with the pump idle); each checked
    against the deck's own total."""
    folder = Path(folder)
    out = []
    for name in ("noise_on.raw", "noise_off.raw"):
        freq, vectors = read_raw(folder / name)
        if "onoise_spectrum" not in vectors:
            raise NoiseError(f"{folder / name}: no onoise_spectrum")
        blocks = by_block(device_spectra(vectors), vectors["onoise_spectrum"])
        if name == "noise_on.raw":
            if not freq[0] <= WHITE_HZ <= freq[-1]:
                raise NoiseError(f"{folder / name}: {freq[0]:g}..{freq[-1]:g} Hz does not reach WHITE_HZ")
            out.append({b: (freq, np.maximum(s, 1e-60)) for b, s in blocks.items()})
        else:
            out.append({b: interp_loglog(f, freq, np.maximum(s, 1e-60)) for b, s in blocks.items()})
    return out[0], out[1]


def ref_sigma_t(text):
    """sigma_t (s) of the reference path from noise_ref's lines: (vn_up / sr_up)^2 + (vn_dn / sr_dn)^2."""
    sr = records(text, "NOISE_SR")
    vn = {r.get("node"): r.get("vn") for r in records(text, "NOISE_VN")}
    if len(sr) != 1 or set(vn) != {"up", "dn"}:
        raise NoiseError("noise_ref: expected one NOISE_SR line and NOISE_VN lines for up and dn")
    sr_up, sr_dn = sr[0].get("sr_up"), sr[0].get("sr_dn")
    if not (sr_up and sr_dn and sr_up > 0 and sr_dn > 0 and vn["up"] > 0 and vn["dn"] > 0):
        raise NoiseError(f"noise_ref: slopes and noise must be positive ({sr[0]}, {vn})")
    return math.sqrt((vn["up"] / sr_up) ** 2 + (vn["dn"] / sr_dn) ** 2)


def run_decks(folder, corner_name, vlock, runner):
    """Run noise_loop (at vlock) and noise_ref in sub-folders of folder with runner(deck_text, folder,
    name) (dilaro.blocks' run of one deck); returns (pump_on, vc3, sigma_t): the pump's and bias
    block's noise current with the switches on ({block: (f_s, S_i)} on the deck's frequencies), every
    block's open-loop noise on vc3 ({block: S_v on GRID_HZ}), and the reference path's timing noise
    (s rms)."""
    folder = Path(folder)
    runner(loop_deck(vlock), folder / "noise_loop", "noise_loop")
    on, vc3 = read_loop_run(folder / "noise_loop")
    pump_on = {b: s for b, s in on.items() if b in ("pump", "bias")}
    text = runner(DECKS["ref"].read_text(), folder / "noise_ref", "noise_ref")
    return pump_on, vc3, ref_sigma_t(text)


def estimate(params, band, n, pump_on, vc3, sigma_t, s_vco, t_on, f=GRID_HZ, band_hz=BAND_HZ):
    """The jitter estimate at one lock point: {"sources": {source: S_phi on f}, "total": S_phi,
    "jitter_s": {source: sigma_t over the band}, "jitter_rms_s": of the total, "inband_floor_dbc_hz":
    L of the total at INBAND_HZ, "loop": the loop's figures}. t_on: the switches' both-on time a
    reference period (the PFD's minimum pulse)."""
    g, fig = loop_transfer(params, band, n)
    duty = t_on * fig["fref"]
    sources = shape(f, g, fig, n, pump_on=pump_on, duty=duty, vc3=vc3, sigma_t=sigma_t, s_vco=s_vco)
    total = sum(sources.values())
    out = {"sources": sources, "total": total, "loop": dict(fig, duty=duty, sigma_t_ref=sigma_t),
           "jitter_s": {k: rms_jitter_s(f, s, fig["f0"], band_hz) for k, s in sources.items()},
           "jitter_rms_s": rms_jitter_s(f, total, fig["f0"], band_hz),
           "inband_floor_dbc_hz": float(l_dbc(interp_loglog([INBAND_HZ], f, total))[0])}
    return out
