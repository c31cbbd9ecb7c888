"""The ideal fifth-order Butterworth lowpass and the band metrics of a sampled magnitude.

The ladder's synthesis (model.ladder) and the shape measure (model.shape) both read these; this
module reads neither, so the data flows one way: butterworth -> shape -> ladder.
"""
from __future__ import annotations

import math

import numpy as np

ORDER = 5


def butterworth_mag_db(f, f0):
    """|B(j w)| in dB of the n-th order Butterworth lowpass with -3 dB frequency f0."""
    x = np.asarray(f, dtype=float) / f0
    return -10.0 * np.log10(1.0 + x ** (2 * ORDER))


def butterworth_poles(w0=1.0):
    k = np.arange(1, ORDER + 1)
    return w0 * np.exp(1j * math.pi * (2 * k + ORDER - 1) / (2 * ORDER))


def band_metrics(f, mag_db):
    """Gain, -3 dB frequency and peaking of a sampled lowpass magnitude (dB).

    The reference is the first point (taken as DC); the -3 dB frequency is interpolated on a
    log-frequency axis at the first downward crossing of gain - 3 dB."""
    f = np.asarray(f, dtype=float)
    mag_db = np.asarray(mag_db, dtype=float)
    if f.size < 3 or f.size != mag_db.size or not np.all(np.isfinite(mag_db)):
        raise ValueError("response needs three or more finite points")
    g0 = mag_db[0]
    below = np.nonzero(mag_db < g0 - 3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("response never falls 3 dB below its first point")
    i = below[0]
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = mag_db[i - 1] - (g0 - 3.0), mag_db[i] - (g0 - 3.0)
    f3 = math.exp(x0 + (x1 - x0) * y0 / (y0 - y1))
    peak = float(np.max(mag_db[: i + 1]) - g0)
    return float(g0), f3, max(peak, 0.0)
