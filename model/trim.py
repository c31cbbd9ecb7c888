"""Production trim of PUFFIN-LADDER: pick each band's trim code from measured gain.

The procedure, band by band (specification, "The product"; design review finding 6):
  1. for every code 0..7, the gain at the band's nominal corner frequency relative to 50 MHz;
  2. the code whose relative gain is nearest -3 dB is chosen;
  3. the part is rejected, and says so, when even the end code stays on the wrong side of
     -3 dB (code 7 still above: too wide; code 0 already below: too narrow), or when the chosen
     code's -3 dB bandwidth lies outside +-10% of nominal.

Measurements are a CSV file with the header `band_mhz,code,freq_hz,gain_db`: one row per
frequency point, every code of a band with a point at 50 MHz, one at the nominal frequency,
and a sweep from which the bandwidth, DC gain and peaking of the chosen code are read.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.butterworth import band_metrics

F_REF = 50e6          # the reference frequency of the relative gain
TARGET_DB = -3.0
TOLERANCE = 0.10      # the bandwidth row: within +-10% of nominal after trim
CODES = tuple(range(8))
HEADER = ["band_mhz", "code", "freq_hz", "gain_db"]


class TrimError(ValueError):
    """The measurement cannot be read or is incomplete: no trim is possible."""


class TrimReject(Exception):
    """The part cannot be trimmed into its limits: it is rejected."""


@dataclass(frozen=True)
class TrimResult:
    band: int            # MHz
    code: int
    rel_db: float        # chosen code's gain at nominal relative to 50 MHz
    bw_hz: float
    gain_db: float
    peak_db: float


def read_measurements(path):
    """{band_mhz: {code: (freq array, gain_db array)}}; any flaw raises TrimError."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no measurement file")
    rows = {}
    with path.open(newline="") as fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head != HEADER:
            raise TrimError(f"{path}: header is {head}, expected {HEADER}")
        for n, row in enumerate(reader, start=2):
            if len(row) != 4:
                raise TrimError(f"{path}:{n}: {len(row)} fields, expected 4")
            try:
                band, code = int(row[0]), int(row[1])
                freq, gain = float(row[2]), float(row[3])
            except ValueError as exc:
                raise TrimError(f"{path}:{n}: {exc}") from None
            if code not in CODES or not (math.isfinite(freq) and math.isfinite(gain)) or freq <= 0:
                raise TrimError(f"{path}:{n}: code {code}, frequency {freq}, gain {gain} out of range")
            rows.setdefault(band, {}).setdefault(code, []).append((freq, gain))
    if not rows:
        raise TrimError(f"{path}: no measurement rows")
    out = {}
    for band, codes in rows.items():
        missing = [c for c in CODES if c not in codes]
        if missing:
            raise TrimError(f"{path}: band {band} lacks codes {missing}")
        out[band] = {}
        for code, pts in codes.items():
            pts.sort()
            f = np.array([p[0] for p in pts])
            g = np.array([p[1] for p in pts])
            if np.any(np.diff(f) <= 0):
                raise TrimError(f"{path}: band {band} code {code} repeats a frequency")
            for need in (F_REF, band * 1e6):
                if not np.any(np.isclose(f, need, rtol=1e-9)):
                    raise TrimError(f"{path}: band {band} code {code} has no point at {need:.0f} Hz")
            out[band][code] = (f, g)
    return out


def _gain_at(f, g, freq):
    i = int(np.argmin(np.abs(f - freq)))
    return float(g[i])


def relative_gain(f, g, band):
    """Gain at the nominal corner frequency relative to 50 MHz, dB."""
    return _gain_at(f, g, band * 1e6) - _gain_at(f, g, F_REF)


def choose_code(codes, band):
    """The code whose relative gain is nearest -3 dB; TrimReject when no code can reach it.

    codes: {code: (f, g)}.  A higher code adds capacitance, so the relative gain falls with
    the code; the end codes decide whether -3 dB is reachable at all."""
    rel = {c: relative_gain(*codes[c], band) for c in CODES}
    if rel[max(CODES)] > TARGET_DB:
        raise TrimReject(f"band {band}: even code {max(CODES)} is {rel[max(CODES)]:+.2f} dB at "
                         f"{band} MHz, above -3 dB: bandwidth too wide to trim")
    if rel[min(CODES)] < TARGET_DB:
        raise TrimReject(f"band {band}: even code {min(CODES)} is {rel[min(CODES)]:+.2f} dB at "
                         f"{band} MHz, below -3 dB: bandwidth too narrow to trim")
    best = min(CODES, key=lambda c: (abs(rel[c] - TARGET_DB), c))
    return best, rel[best]


@dataclass(frozen=True)
class TrimMargins:
    rel_lo_db: float     # code 0's relative gain (the least capacitance: the widest)
    rel_hi_db: float     # code 7's relative gain (the most capacitance: the narrowest)
    lo_db: float         # how far code 0 reads above -3 dB
    hi_db: float         # how far code 7 reads below -3 dB


def trim_margins(codes, band):
    """The trim range's margins at the production condition: a higher code adds capacitance,
    so code 0 must read above -3 dB (lo_db = rel0 - (-3)) and code 7 below it
    (hi_db = -3 - rel7).  A negative margin is a part that cannot be trimmed on that side."""
    lo = relative_gain(*codes[min(CODES)], band)
    hi = relative_gain(*codes[max(CODES)], band)
    return TrimMargins(rel_lo_db=lo, rel_hi_db=hi, lo_db=lo - TARGET_DB, hi_db=TARGET_DB - hi)


def trim_band(codes, band):
    """Choose the code, read its bandwidth, gain and peaking, and reject out-of-limit parts."""
    code, rel = choose_code(codes, band)
    f, g = codes[code]
    gain, bw, peak = band_metrics(f, g)
    if abs(bw / (band * 1e6) - 1.0) > TOLERANCE:
        raise TrimReject(f"band {band}: code {code} gives {bw / 1e6:.1f} MHz, outside +-10% of "
                         f"{band} MHz")
    return TrimResult(band=band, code=code, rel_db=rel, bw_hz=bw, gain_db=gain, peak_db=peak)


def worst_case(band, results):
    """The worst of a trimmed band over conditions: results is a list of (gain_db, bw_hz,
    peak_db), one per supply, temperature and input common mode.  Returns the bandwidth
    farthest from nominal (either side), the lowest gain and the highest peaking."""
    if not results:
        raise TrimError(f"band {band}: no condition was measured")
    nominal = band * 1e6
    bw = max((r[1] for r in results), key=lambda b: abs(b - nominal))
    return min(r[0] for r in results), bw, max(r[2] for r in results)


def write_measurements(path, sweeps):
    """Write {band: {code: (f, g)}} in the measurement format."""
    with Path(path).open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(HEADER)
        for band in sorted(sweeps):
            for code in sorted(sweeps[band]):
                f, g = sweeps[band][code]
                for fi, gi in zip(f, g):
                    w.writerow([band, code, f"{fi:.9g}", f"{gi:.6f}"])
