"""The shape of each band against the ideal fifth-order Butterworth magnitude.

The response bench (benches/response.sp) writes each band's differential gain at the mid trim
code as resp_<band>.txt (frequency in Hz, gain in dB, one line a point).  For each band this
prints, as the sign-off reads them:

    shape_<band>_db    the largest deviation, either sign, of the gain relative to DC from the
                       ideal Butterworth magnitude of the band's own -3 dB frequency f3 (relative to the first, DC,
                       point), over 0.05 to 1.5 f3
    stop_<band>_db     the attenuation at 1.5 f3 relative to DC (ideal: 17.66 dB)

    python3 -m model.shape RUN_FOLDER

A missing, short, garbled or unordered file, or a sweep that stops below 1.5 f3, is an error
(exit 1): no figure is printed for a response that was not read whole.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from model.butterworth import ORDER, band_metrics, butterworth_mag_db

BANDS = (600, 700, 850, 1000)
SPAN = 1.5          # deviation and stopband read up to 1.5 f3


class ShapeError(ValueError):
    pass


def read_response(path):
    """(f, y) of one two-column wrdata sweep (the response bench's gain in dB; also the noise
    curve's density): at least ten finite points in rising frequency."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ShapeError(f"{path}: {exc}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise ShapeError(f"{path}: {data.shape} is not a two-column frequency sweep")
    f, g = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(f) > 0) and f[0] > 0):
        raise ShapeError(f"{path}: non-finite values or unordered frequencies")
    return f, g


def half_power(f3):
    """The half-power frequency of the fifth-order Butterworth that falls 3.000 dB at f3."""
    return f3 / (10 ** 0.3 - 1) ** (1 / (2 * ORDER))


def ideal_stop_db(span=SPAN):
    """The ideal's attenuation at span times its 3.000 dB frequency (17.66 dB at 1.5)."""
    return float(-butterworth_mag_db(span, half_power(1.0)))


def deviation(f, g_db, span=SPAN, n=141):
    """(g0, f3, fx, dev): the gain at the first (DC) point, the frequency where the gain has
    fallen 3.000 dB below it, and the deviation dev (dB) of the gain relative to g0 from the
    ideal at fx, 0.05 to span*f3 (n points).

    The ideal is the fifth-order Butterworth magnitude that falls 3.000 dB at that same f3 (its
    half-power frequency lies 0.05% above).  The sweep is taken onto a fine grid by a cubic
    spline in log frequency first, so that neither f3 nor the deviation carries the
    straight-line interpolation error between the simulator's points."""
    from scipy.interpolate import CubicSpline

    f = np.asarray(f, dtype=float)
    lf = np.log(f)
    fine = np.exp(np.linspace(lf[0], lf[-1], 20 * f.size))
    g = CubicSpline(lf, np.asarray(g_db, dtype=float))(np.log(fine))
    try:
        g0, f3, _ = band_metrics(fine, g)
    except ValueError as exc:
        raise ShapeError(str(exc)) from None
    if f[-1] < span * f3:
        raise ShapeError(f"the sweep stops at {f[-1]:.4g} Hz, below {span} x f3 = "
                         f"{span * f3:.4g} Hz")
    fx = np.linspace(0.05, span, n) * f3
    return g0, f3, fx, (np.interp(np.log(fx), np.log(fine), g) - g0
                        - butterworth_mag_db(fx, half_power(f3)))


def shape(f, g_db, span=SPAN):
    """(f3, largest deviation from the ideal in dB with its sign, attenuation at span*f3)."""
    _, f3, fx, dev = deviation(f, g_db, span)
    i = int(np.argmax(np.abs(dev)))
    return f3, float(dev[i]), ideal_stop_db(span) - float(dev[-1])


def compare(f, g_model_db, g_circuit_db, span=SPAN):
    """A model's shape against a circuit's, both sampled at f and read by the same measure:
    (model's largest deviation, circuit's largest deviation, both signed, in dB; and the
    largest difference between the two deviation curves, model minus circuit, with its sign,
    each curve taken against the Butterworth of its own f3 on the same 0.05..span grid)."""
    _, dev_m, _ = shape(f, g_model_db, span)
    _, dev_c, _ = shape(f, g_circuit_db, span)
    _, _, _, curve_m = deviation(f, g_model_db, span)
    _, _, _, curve_c = deviation(f, g_circuit_db, span)
    diff = curve_m - curve_c
    i = int(np.argmax(np.abs(diff)))
    return dev_m, dev_c, float(diff[i])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[0])
    try:
        rows = {b: shape(*read_response(run / f"resp_{b}.txt")) for b in BANDS}
    except ShapeError as exc:
        print(f"shape: {exc}", file=sys.stderr)
        return 1
    for b, (_, dev, stop) in rows.items():
        print(f"shape_{b}_db = {abs(dev):.3f}")
        print(f"stop_{b}_db = {stop:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
