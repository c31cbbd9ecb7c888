"""Tone amplitudes from a transient record: IM3, out-of-band rejection, gain change.

The record is resampled onto a uniform grid over a window that holds a whole number of
periods of every tone of interest, so a rectangular DFT evaluated at each tone's frequency
gives its amplitude with no leakage (coherent sampling).  Used by the im3 and main benches
as their post-processing:

    python3 -m model.spectrum im3 FILE --f1 760e6 --f2 800e6 --t-start 20e-9 --periods 2
    python3 -m model.spectrum reject FILE --f-pass 200e6 --f-stop 2.5e9 --t-start 20e-9
    python3 -m model.spectrum change FILE --f 100e6 --t-before 10e-9 --t-after 5.01e-6 --amplitude 0.05

`change` reads one tone in two windows of the same record (the power-down bench: before
power-down and after wake-up) and gives the gain after against the gain before, in dB.

FILE has two columns, time (s) and differential output (V), as ngspice's wrdata writes them
(wrdata repeats the time column for every vector after the first; extra columns are refused).
"""
from __future__ import annotations

import argparse
import math
import sys
from fractions import Fraction

import numpy as np


class SpectrumError(ValueError):
    """The record cannot give the amplitudes asked for."""


def read_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SpectrumError(f"{path}: {exc}") from None
    if data.shape[1] != 2:
        raise SpectrumError(f"{path}: {data.shape[1]} columns, expected time and value")
    return data[:, 0], data[:, 1]


def base_period(freqs):
    """The shortest time holding a whole number of periods of every frequency (Hz)."""
    fr = [Fraction(f).limit_denominator(1000) for f in freqs]
    num = math.gcd(*[(x * 1000).numerator for x in fr]) if len(fr) > 1 else (fr[0] * 1000).numerator
    g = Fraction(num, 1000)
    if g <= 0:
        raise SpectrumError(f"no common period for {freqs}")
    return float(1 / g)


def amplitudes(t, v, freqs, t_start, periods=1, points_per_period=None):
    """Peak amplitude of each frequency in v(t), over [t_start, t_start + periods*T0).

    T0 is the base period of the frequencies; the window must lie inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise SpectrumError("record needs matching time and value vectors of 16 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpectrumError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SpectrumError("time does not increase")
    if periods < 1 or int(periods) != periods:
        raise SpectrumError("periods must be a whole number of one or more")
    t0 = base_period(freqs)
    t_end = t_start + periods * t0
    if t_start < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise SpectrumError(f"window {t_start:.3g}..{t_end:.3g} s lies outside the record "
                            f"{t[0]:.3g}..{t[-1]:.3g} s")
    fmax = max(freqs)
    n = int(points_per_period or 0) or max(64, int(math.ceil(16 * fmax * t0)))
    n_total = n * int(periods)
    tu = t_start + np.arange(n_total) * (t_end - t_start) / n_total
    inside = (t >= t_start - 1e-15) & (t <= t_end + 1e-15)
    if np.count_nonzero(inside) < 4 * fmax * (t_end - t_start):
        raise SpectrumError("record is too sparse for the highest frequency in the window")
    vu = np.interp(tu, t, v)
    out = []
    for f in freqs:
        ph = np.exp(-2j * math.pi * f * (tu - t_start))
        out.append(2.0 * abs(np.dot(vu, ph)) / n_total)
    return out


def im3_dbc(t, v, f1, f2, t_start, periods=1):
    """The worse third-order product (2f1-f2 or 2f2-f1) relative to the weaker tone, dBc."""
    lo, hi = 2 * f1 - f2, 2 * f2 - f1
    if lo <= 0:
        raise SpectrumError("2*f1 - f2 must be positive")
    a1, a2, p_lo, p_hi = amplitudes(t, v, [f1, f2, lo, hi], t_start, periods)
    ref = min(a1, a2)
    if ref <= 0:
        raise SpectrumError("a fundamental tone is absent")
    worst = max(p_lo, p_hi)
    return 20 * math.log10(max(worst, 1e-30) / ref), {"a1": a1, "a2": a2, "im3_lo": p_lo,
                                                     "im3_hi": p_hi}


def rejection_db(t, v, f_pass, f_stop, t_start, periods=1):
    """How far the stop-band tone lies below the pass-band tone at the output, dB."""
    a_pass, a_stop = amplitudes(t, v, [f_pass, f_stop], t_start, periods)
    if a_pass <= 0:
        raise SpectrumError("the pass-band tone is absent")
    return 20 * math.log10(a_pass / max(a_stop, 1e-30)), {"a_pass": a_pass, "a_stop": a_stop}


def gain_change_db(t, v, f, t_before, t_after, periods=1):
    """The tone at f in the window from t_after against the window from t_before, dB."""
    (a_before,) = amplitudes(t, v, [f], t_before, periods)
    (a_after,) = amplitudes(t, v, [f], t_after, periods)
    if min(a_before, a_after) < 1e-9:       # below a nanovolt: no tone, only rounding
        raise SpectrumError("the tone is absent from a window")
    return 20 * math.log10(a_after / a_before), {"before": a_before, "after": a_after}


def main(argv=None):
    ap = argparse.ArgumentParser(description="tone measurements of a transient record")
    sub = ap.add_subparsers(dest="what", required=True)
    def measurement(name, *times):
        """a sub-command reading a record file, with its required times and frequencies"""
        m = sub.add_parser(name)
        m.add_argument("file")
        for flag in times:
            m.add_argument(flag, type=float, required=True)
        m.add_argument("--periods", type=int, default=1)
        return m

    measurement("im3", "--f1", "--f2", "--t-start")
    measurement("reject", "--f-pass", "--f-stop", "--t-start")
    c = measurement("change", "--f", "--t-before", "--t-after")
    c.add_argument("--amplitude", type=float, help="the tone's input peak (V): gains in dB too")
    args = ap.parse_args(argv)
    try:
        t, v = read_record(args.file)
        if args.what == "im3":
            val, parts = im3_dbc(t, v, args.f1, args.f2, args.t_start, args.periods)
            print(f"tone1_mv = {parts['a1'] * 1e3:.4f}")
            print(f"tone2_mv = {parts['a2'] * 1e3:.4f}")
            print(f"im3_dbc = {val:.2f}")
        elif args.what == "change":
            if args.amplitude is not None and not args.amplitude > 0:
                raise SpectrumError("the input amplitude must be positive")
            val, parts = gain_change_db(t, v, args.f, args.t_before, args.t_after, args.periods)
            print(f"tone_before_mv = {parts['before'] * 1e3:.4f}")
            print(f"tone_after_mv = {parts['after'] * 1e3:.4f}")
            if args.amplitude:
                print(f"gain_before_db = {20 * math.log10(parts['before'] / args.amplitude):.4f}")
                print(f"gain_after_db = {20 * math.log10(parts['after'] / args.amplitude):.4f}")
            print(f"gain_change_db = {val:.4f}")
        else:
            val, parts = rejection_db(t, v, args.f_pass, args.f_stop, args.t_start, args.periods)
            print(f"pass_mv = {parts['a_pass'] * 1e3:.4f}")
            print(f"reject_db = {val:.2f}")
    except SpectrumError as exc:
        print(f"spectrum: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
