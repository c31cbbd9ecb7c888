"""Tests of the production trim procedure (model/trim.py)."""
from pathlib import Path

import numpy as np
import pytest

from model.trim import (TrimError, TrimReject, choose_code, read_measurements, trim_band,
                        trim_margins, worst_case, write_measurements)

CASES = Path(__file__).parent / "cases"


def butterworth_db(f, f3, gain_db=-1.0):
    return gain_db - 10 * np.log10(1 + (np.asarray(f) / f3) ** 10)


def sweep(band, f3_of_code, codes=range(8)):
    f = np.unique(np.concatenate([np.geomspace(1e6, 4 * band * 1e6, 301), [50e6, band * 1e6]]))
    return {c: (f, butterworth_db(f, f3_of_code(c))) for c in codes}


def test_known_code_from_synthetic_response(tmp_path):
    # bandwidth falls 3.5% per code; code 5 lands exactly on the nominal 850 MHz
    sw = {850: sweep(850, lambda c: 850e6 * (1.175 - 0.035 * c))}
    p = tmp_path / "m.csv"
    write_measurements(p, sw)
    res = trim_band(read_measurements(p)[850], 850)
    assert res.code == 5
    assert res.bw_hz == pytest.approx(850e6, rel=2e-3)
    assert res.gain_db == pytest.approx(-1.0, abs=0.01)
    assert res.peak_db < 0.01


def _two_sided(rel_a, rel_b):
    """Codes 3 and 4 at relative gains rel_a, rel_b at 700 MHz; the others far off."""
    f = np.array([1e6, 50e6, 700e6])
    rel = {0: -0.5, 1: -1.0, 2: -1.5, 3: rel_a, 4: rel_b, 5: -5.0, 6: -6.0, 7: -7.0}
    return {c: (f, np.array([0.0, 0.0, r])) for c, r in rel.items()}


@pytest.mark.parametrize("rel_a,rel_b,want", [(-2.6, -3.5, 3), (-2.4, -3.3, 4)])
def test_unequal_codes_in_both_orders(tmp_path, rel_a, rel_b, want):
    codes = _two_sided(rel_a, rel_b)
    assert choose_code(codes, 700)[0] == want
    # the same measurement written with the codes in the reverse order
    p = tmp_path / "rev.csv"
    with p.open("w") as fh:
        fh.write("band_mhz,code,freq_hz,gain_db\n")
        for c in sorted(codes, reverse=True):
            f, g = codes[c]
            for fi, gi in zip(f[::-1], g[::-1]):
                fh.write(f"700,{c},{fi:.9g},{gi:.6f}\n")
    assert choose_code(read_measurements(p)[700], 700)[0] == want


def test_truncated_measurement_file_fails():
    with pytest.raises(TrimError):
        read_measurements(CASES / "trim_truncated.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        read_measurements(tmp_path / "absent.csv")


def test_garbled_line_fails():
    with pytest.raises(TrimError):
        read_measurements(CASES / "trim_garbled.csv")


def test_untrimmable_part_is_rejected(tmp_path):
    # far too wide: even code 7 gives 1.3 x nominal
    sw = {1000: sweep(1000, lambda c: 1000e6 * (1.545 - 0.035 * c))}
    p = tmp_path / "wide.csv"
    write_measurements(p, sw)
    with pytest.raises(TrimReject, match="too wide"):
        trim_band(read_measurements(p)[1000], 1000)
    # far too narrow: even code 0 gives 0.8 x nominal
    sw = {600: sweep(600, lambda c: 600e6 * (0.8 - 0.035 * c))}
    write_measurements(p, sw)
    with pytest.raises(TrimReject, match="too narrow"):
        trim_band(read_measurements(p)[600], 600)


def test_chosen_code_outside_ten_percent_is_rejected():
    # -3 dB is reachable, but the response is so steep at f_nom that the chosen code's
    # bandwidth is 13% low: the closest code must still be refused
    f = np.unique(np.concatenate([np.geomspace(1e6, 3e9, 301), [50e6, 850e6]]))
    codes = {}
    for c in range(8):
        g = butterworth_db(f, 850e6 * (1.3 - 0.1 * c))
        codes[c] = (f, g)
    # code 3 would give 1.0 x nominal; replace it by a response whose corner is at 740 MHz
    # but which reads exactly -3 dB relative at 850 MHz (a bump there), so the relative-gain
    # pick takes it and the bandwidth check must refuse it
    fn = f.copy()
    g = butterworth_db(fn, 740e6)
    g[np.isclose(fn, 850e6)] = -1.0 - 3.0
    codes[3] = (fn, g)
    with pytest.raises(TrimReject, match="outside"):
        trim_band(codes, 850)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    # (gain, bandwidth, peaking) at three conditions of the 1000 MHz band: the bandwidth
    # farthest from nominal is the low one (-6%) although another is 5% high
    results = [(-1.2, 1050e6, 0.3), (-1.9, 940e6, 0.1), (-0.8, 1001e6, 0.8)][::order]
    gain, bw, peak = worst_case(1000, results)
    assert gain == -1.9
    assert bw == 940e6
    assert peak == 0.8


def test_worst_case_high_side():
    gain, bw, peak = worst_case(600, [(0.0, 590e6, 0.0), (0.1, 655e6, 0.2)])
    assert bw == 655e6


def test_worst_case_of_nothing_fails():
    with pytest.raises(TrimError):
        worst_case(700, [])


def test_trim_margins_known_answer():
    # code 0 at -2.0 dB, code 7 at -4.5 dB: 1.0 dB of margin low, 1.5 dB high
    f = np.array([1e6, 50e6, 700e6])
    rel = {c: -2.0 - 2.5 * c / 7 for c in range(8)}
    m = trim_margins({c: (f, np.array([0.0, 0.1, 0.1 + r])) for c, r in rel.items()}, 700)
    assert (m.rel_lo_db, m.rel_hi_db) == pytest.approx((-2.0, -4.5))
    assert (m.lo_db, m.hi_db) == pytest.approx((1.0, 1.5))


def test_trim_margins_of_a_narrow_range_go_negative():
    # a part too wide to trim: code 7 still reads -2.9 dB, above -3 dB
    sw = sweep(1000, lambda c: 1000e6 * (1.545 - 0.035 * c))
    m = trim_margins(sw, 1000)
    assert m.hi_db < 0 < m.lo_db
    with pytest.raises(TrimReject):
        trim_band(sw, 1000)
