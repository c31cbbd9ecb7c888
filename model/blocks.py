"""The block figures of PUFFIN-LADDER's model: element forms fitted to block simulations.

Every block is reduced to a few element values by a fit to its simulated small-signal
admittance, impedance or gain over frequency (differential values throughout: a floating
capacitance between p and n counts as itself, a capacitance C to ground on each side as C/2):

  Shunt(g, c, r_s)         y = g + s c / (1 + s c r_s)            (wire, off units, inputs,
                                                                   node A of the core)
  Switched(c, r_on, g, cp) y = 1 / (r_on + 1/(s c)) + g + s cp    (a unit switched on: its
                                                                   capacitor through the switch,
                                                                   its shunt loss, its parasitic)
  Series(l, r)             z = r + s l                            (a coil, per side)
  ZeroPole(a0, fz, fp, tau)  a = a0 (1 + s/(2 pi fz)) / (1 + s/(2 pi fp)) exp(-s tau)
                                                                  (the core's Gm, with its
                                                                   degeneration's zero; the
                                                                   follower's gain)

The fits are least squares on the complex values, each point weighted by its own magnitude;
the rms relative residual of every fit is kept (`err`), so that a block which the form does
not describe is seen rather than hidden.

The simulations' output is ngspice `wrdata` with `wr_singlescale` and `wr_vecnames`: a header
line of names, then the frequency and, for each complex vector, its real and imaginary parts
under the vector's name twice.  A missing file, a missing vector, a garbled line or a
non-finite value raises BlockError.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class BlockError(ValueError):
    """A block simulation's output cannot be read, or a fit cannot describe it."""


# --- reading ngspice output -------------------------------------------------------------

def read_wrdata(path, names=None):
    """(f, {name: complex array}) from an ngspice wrdata file (single scale, names on); f is
    the scale: frequency, time or a DC sweep's source value.

    A vector that appears under two consecutive columns is complex (real, imaginary); one
    that appears once is real.  names, if given, must all be present."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise BlockError(f"{path}: {exc.strerror or exc}") from None
    if len(lines) < 3:
        raise BlockError(f"{path}: {len(lines)} lines, not a frequency sweep")
    head = lines[0].split()
    if len(head) < 2 or head[0] not in ("frequency", "time", "v-sweep"):
        raise BlockError(f"{path}: no header of vector names (wr_vecnames)")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError:
        raise BlockError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise BlockError(f"{path}: rows do not match the header's {len(head)} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite values")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise BlockError(f"{path}: frequencies are not increasing")
    out, j = {}, 1
    while j < len(head):
        name = head[j]
        if j + 1 < len(head) and head[j + 1] == name:
            out[name] = data[:, j] + 1j * data[:, j + 1]
            j += 2
        else:
            out[name] = data[:, j].astype(complex)
            j += 1
    missing = [n for n in (names or []) if n not in out]
    if missing:
        raise BlockError(f"{path}: lacks {', '.join(missing)}")
    return f, out


# --- element forms ----------------------------------------------------------------------

def _s(f):
    return 2j * math.pi * np.asarray(f, dtype=float)


@dataclass(frozen=True)
class Shunt:
    """A conductance g beside a capacitance c with its own series resistance r_s (a gate's or
    a plate's spreading resistance, an off switch's channel): y = g + s c / (1 + s c r_s).
    r_s < 0 stands for a capacitance whose current rises faster than s c (a follower's
    input, whose real part turns negative with a capacitive load).  An input also has a
    direct part c_d beside it (y + s c_d): the gate-source capacitance beside the Miller
    capacitance, which reaches the gate through node A's own pole."""
    g: float
    c: float
    r_s: float = 0.0
    c_d: float = 0.0
    err: float = 0.0

    def y(self, f):
        sc = _s(f) * self.c
        return self.g + sc / (1.0 + sc * self.r_s) + _s(f) * self.c_d


@dataclass(frozen=True)
class Switched:
    c: float
    r_on: float
    g: float
    cp: float
    err: float = 0.0

    def y(self, f):
        s = _s(f)
        return 1.0 / (self.r_on + 1.0 / (s * self.c)) + self.g + s * self.cp


@dataclass(frozen=True)
class Series:
    l: float
    r: float
    err: float = 0.0

    def z(self, f):
        return self.r + _s(f) * self.l


@dataclass(frozen=True)
class ZeroPole:
    """a = a0 (1 + j f/fz) / (1 + j f/fp) exp(-j 2 pi f tau): a gain with one zero, one pole
    and an excess delay.  fz > 0 is a left-half-plane zero (a slice's degeneration bypassed by
    its gate-source capacitance: the magnitude rises), fz < 0 a right-half-plane one; tau
    holds the phase that the off slices' feed-forward through their gate-drain capacitance
    and the inner nodes add."""
    a0: float
    fz: float
    fp: float
    tau: float = 0.0
    err: float = 0.0

    def a(self, f):
        f = np.asarray(f, dtype=float)
        return (self.a0 * (1.0 + 1j * f / self.fz) / (1.0 + 1j * f / self.fp)
                * np.exp(-2j * math.pi * f * self.tau))


@dataclass(frozen=True)
class Sampled:
    """A block's simulated values themselves, interpolated (real and imaginary parts, on a
    log-frequency axis): the reference the fitted forms are checked against."""
    f: np.ndarray
    v: np.ndarray

    def at(self, f):
        f = np.asarray(f, dtype=float)
        if f.min() < self.f[0] * (1 - 1e-9) or f.max() > self.f[-1] * (1 + 1e-9):
            raise BlockError(f"sampled from {self.f[0]:.3g} to {self.f[-1]:.3g} Hz only")
        x = np.log(f)
        xs = np.log(self.f)
        return np.interp(x, xs, self.v.real) + 1j * np.interp(x, xs, self.v.imag)

    y = a = z = at


def _rel_err(meas, model):
    return float(np.sqrt(np.mean(np.abs(model / meas - 1.0) ** 2)))


def _check(f, y, what):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size < 3 or f.size != y.size or not np.all(np.isfinite(y)) or np.any(y == 0):
        raise BlockError(f"{what}: needs three or more finite, non-zero points")
    return f, y


def fit_shunt(f, y, what="shunt", direct=False):
    """g, c, r_s (and c_d with direct) of Shunt: relative least squares, started from the
    linear fit of g + s c (each point weighted by 1/|y|)."""
    from scipy.optimize import least_squares

    f, y = _check(f, y, what)
    w = 1.0 / np.abs(y)
    om = 2 * math.pi * f
    g0 = float(np.sum(w ** 2 * y.real) / np.sum(w ** 2))
    c0 = float(np.sum(w ** 2 * om * y.imag) / np.sum(w ** 2 * om ** 2))
    if c0 <= 0:
        raise BlockError(f"{what}: no capacitance")
    g_scale = max(float(np.max(np.abs(y))), 1e-12)
    hi = int(np.argmax(f))
    r0 = max((y[hi].real - y[int(np.argmin(f))].real) / (om[hi] * c0) ** 2, 1e-3)
    r_scale = 1.0 / (om[hi] * c0)     # r_s in units of the capacitance's top reactance

    def build(x):
        c_d = x[3] * c0 if direct else 0.0
        return Shunt(x[0] * g_scale, math.exp(x[1]), x[2] * r_scale, c_d)

    def resid(x):
        d = build(x).y(f) / y - 1.0
        return np.concatenate([d.real, d.imag])

    # c_d is a physical capacitance beside c: held between 0 and 2 c0 (unbounded, the two can
    # run off to large values of opposite sign that cancel)
    lo = [-np.inf, -np.inf, -np.inf] + ([0.0] if direct else [])
    hi = [np.inf, np.inf, np.inf] + ([2.0] if direct else [])
    best = None
    for split in ((0.0,) if not direct else (0.3, 0.7)):
        x0 = [g0 / g_scale, math.log(c0 * (1 - split)), min(r0 / r_scale, 0.5)]
        if direct:
            x0.append(split)
        sol = least_squares(resid, x0, xtol=1e-12, ftol=1e-12, bounds=(lo, hi))
        if best is None or sol.cost < best.cost:
            best = sol
    sh = build(best.x)
    return Shunt(sh.g, sh.c, sh.r_s, sh.c_d, _rel_err(y, sh.y(f)))


def fit_series(f, z, what="series"):
    """l and r of z = r + s l: linear least squares on the real and imaginary parts, each
    point weighted by 1/|z|."""
    f, z = _check(f, z, what)
    w = 1.0 / np.abs(z)
    om = 2 * math.pi * f
    r = float(np.sum(w ** 2 * z.real) / np.sum(w ** 2))
    l = float(np.sum(w ** 2 * om * z.imag) / np.sum(w ** 2 * om ** 2))
    se = Series(l, r)
    return Series(l, r, _rel_err(z, se.z(f)))


def fit_zero_pole(f, a, what="gain"):
    """a0, fz, fp, tau of ZeroPole, relative least squares from three
    starts (zero in the left half-plane, in the right, far away); the sign of a0 is that of
    the lowest frequency's real part."""
    from scipy.optimize import least_squares

    f, a = _check(f, a, what)
    lo = int(np.argmin(f))
    sign = 1.0 if a[lo].real >= 0 else -1.0
    top = float(np.max(f))

    def build(x):          # x: log|a0|, top/fz (signed), log(fp/top), tau*top
        kz = x[1] if abs(x[1]) > 1e-9 else 1e-9
        return ZeroPole(sign * math.exp(x[0]), top / kz, top * math.exp(x[2]), x[3] / top)

    def resid(x):
        d = build(x).a(f) / a - 1.0
        return np.concatenate([d.real, d.imag])

    best = None
    for kz0 in (0.3, -0.3, 0.01):
        sol = least_squares(resid, [math.log(abs(a[lo])), kz0, math.log(3.0), 0.0],
                            xtol=1e-12, ftol=1e-12,
                            bounds=([-np.inf, -50, -3, -0.5], [np.inf, 50, 8, 0.5]))
        if best is None or sol.cost < best.cost:
            best = sol
    p = build(best.x)
    return ZeroPole(p.a0, p.fz, p.fp, p.tau, _rel_err(a, p.a(f)))


def fit_switched(f, y, off: Shunt, what="switched unit"):
    """c, r_on, g, cp of a unit switched on.  cp (what stays when the switch is open) starts
    from the unit's off capacitance; the fit is relative least squares on log values."""
    from scipy.optimize import least_squares

    f, y = _check(f, y, what)
    om = 2 * math.pi * f
    lo = int(np.argmin(f))
    g0 = max(float(y[lo].real), 1e-9)
    c0 = max(float(y[lo].imag / om[lo]) - off.c, 1e-16)
    r0 = 100.0
    cp0 = max(off.c, 1e-17)

    def build(x):
        c, r, g, cp = np.exp(x)
        return Switched(c, r, g, cp)

    def resid(x):
        d = build(x).y(f) / y - 1.0
        return np.concatenate([d.real, d.imag])

    sol = least_squares(resid, np.log([c0, r0, g0, cp0]), xtol=1e-12, ftol=1e-12)
    u = build(sol.x)
    return Switched(u.c, u.r_on, u.g, u.cp, _rel_err(y, u.y(f)))


# --- the decoder's function, from the architecture's band and trim rules ----------------

def decoder_levels(band_code, trim, pd=0):
    """Logic level (0 or 1) of every decoder output at a band code (0..3: 600..1000 MHz) and
    trim code (0..7): sl, slb (slices 2..4), sg, sgb (bank segments s1..s3), tc, tcb
    (trim sub-units, index 3*segment + bit; tcb also gates the termination's trim sub-units),
    and the power-down lines pdo (= pd) and pdb; pd = 1 holds sl at 0 (the banks keep band and
    trim)."""
    if band_code not in range(4) or trim not in range(8) or pd not in (0, 1):
        raise ValueError(f"band {band_code} / trim {trim} / pd {pd} out of range")
    from model.design import segments_on, slices_on

    seg_on = [int(x) for x in segments_on(band_code)]
    bit = [trim >> k & 1 for k in range(3)]
    lv = {}
    for i in range(3):
        lv[f"sl{i}"] = int(i + 2 < slices_on(band_code) and not pd)  # slices 0, 1: no enable
        lv[f"slb{i}"] = 1 - lv[f"sl{i}"]
        lv[f"sg{i}"] = seg_on[i + 1]
        lv[f"sgb{i}"] = 1 - seg_on[i + 1]
    for i in range(12):
        s, k = divmod(i, 3)
        lv[f"tc{i}"] = seg_on[s] & bit[k]
        lv[f"tcb{i}"] = 1 - lv[f"tc{i}"]
    lv["pdo"], lv["pdb"] = pd, 1 - pd
    return lv


# --- the elements of a netlist that the model composes ------------------------------------

@dataclass(frozen=True)
class Element:
    """One instance line of a bank or of the core's wiring: its name, the subcircuit it is,
    its pins and parameters, and the net that switches it (None: always on).  A unit with an
    NMOS switch (cap_unit) is on when its gate net is 1; a PMOS-switched one (term_unit) when
    its gate net is 0."""
    name: str
    cell: str
    pins: tuple
    params: dict
    gate: str | None = None
    active_low: bool = False

    def on(self, levels):
        if self.gate is None:
            return True
        return bool(levels[self.gate]) != self.active_low


_INSTANCE = re.compile(r"^\s*(x\S+)\s+(.*?)\s*(?:\$.*)?$", re.I)


def parse_instances(text):
    """(name, pins, cell, params) of every x-instance line (one line each, no continuation)."""
    out = []
    for line in text.splitlines():
        m = _INSTANCE.match(line)
        if not m:
            continue
        toks = m.group(2).split()
        params = {}
        while toks and "=" in toks[-1]:
            k, v = toks.pop().split("=", 1)
            params[k.lower()] = v
        if not toks:
            raise BlockError(f"instance line without a cell: {line.strip()}")
        out.append((m.group(1), tuple(toks[:-1]), toks[-1], params))
    return out


def bank_elements(text, bank):
    """The elements of a generated bank (spice/c1_bank.sp or c2_bank.sp), subcircuit `bank`."""
    m = re.search(rf"^\.subckt\s+{bank}\b.*?^\.ends\s+{bank}\b", text, re.M | re.S | re.I)
    if not m:
        raise BlockError(f"no subcircuit {bank}")
    els = []
    for name, pins, cell, params in parse_instances(m.group(0)):
        if cell == "cap_unit":
            els.append(Element(name, cell, pins, params, gate=pins[2]))
        elif cell == "term_unit":
            els.append(Element(name, cell, pins, params, gate=pins[2], active_low=True))
        elif cell in ("cap_fixed", "term_fixed", "cparasitic"):
            els.append(Element(name, cell, pins, params))
        else:
            raise BlockError(f"{bank}: unknown element {name} ({cell})")
    if not els:
        raise BlockError(f"{bank}: no elements")
    return els


AC_GROUND = ("vss", "vdd", "vbs")   # the rails, and a bias line its diodes hold


def wire_loads(text, nets):
    """The core's wire loads on each of `nets`: every kit parasitic capacitor (cparasitic)
    between the net and a rail or a held bias line (AC_GROUND), summed; one to another signal
    net (the followers' gate strap to their output, 4.5 fF, bootstrapped by the follower) is
    left out.  {net: capacitance value string, in fF}."""
    ff = {"a": 1e-3, "f": 1.0, "p": 1e3, "": 1e15}     # a value with its suffix, in fF
    out = {}
    for name, pins, cell, params in parse_instances(text):
        if cell != "cparasitic" or len(pins) != 2:
            continue
        for a, b in (pins, pins[::-1]):
            if a in nets and b in AC_GROUND:
                m = re.fullmatch(r"([-+0-9.eE]+)([afp]?)", params["c"])
                if not m:
                    raise BlockError(f"{name}: capacitance {params['c']} not read")
                out[a] = out.get(a, 0.0) + float(m.group(1)) * ff[m.group(2)]
    missing = [n for n in nets if n not in out]
    if missing:
        raise BlockError(f"no wire load on {', '.join(missing)}")
    return {n: f"{out[n]:.4g}f" for n in out}
