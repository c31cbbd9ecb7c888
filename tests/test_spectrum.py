"""Tests of the tone measurements (model/spectrum.py) on records with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from model.spectrum import SpectrumError, amplitudes, im3_dbc, read_record, rejection_db

CASES = Path(__file__).parent / "cases"


def record(tones, t_end=60e-9, dt=2e-12, jitter=True):
    """Sum of cosines {f: (amplitude, phase)} on a slightly uneven time grid, as a
    simulator's adaptive steps give it."""
    t = np.arange(0, t_end, dt)
    if jitter:
        t = t + 0.3 * dt * np.sin(np.arange(t.size) * 0.7)
    v = sum(a * np.cos(2 * math.pi * f * t + ph) for f, (a, ph) in tones.items())
    return t, v


def test_known_tone_amplitude():
    t, v = record({200e6: (0.1, 0.3), 2.5e9: (0.004, 1.0)})
    a_pass, a_stop = amplitudes(t, v, [200e6, 2.5e9], t_start=20e-9, periods=2)
    assert a_pass == pytest.approx(0.1, rel=1e-3)
    assert a_stop == pytest.approx(0.004, rel=1e-2)
    rej, _ = rejection_db(t, v, 200e6, 2.5e9, t_start=20e-9)
    assert rej == pytest.approx(20 * math.log10(25), abs=0.05)


def test_known_im3():
    # tones of 0.1 V and 0.08 V; products 2 mV at 720 MHz, 0.5 mV at 840 MHz
    t, v = record({760e6: (0.1, 0.0), 800e6: (0.08, 0.5), 720e6: (0.002, 1.0), 840e6: (5e-4, 2.0)})
    val, parts = im3_dbc(t, v, 760e6, 800e6, t_start=20e-9, periods=1)
    assert parts["im3_lo"] == pytest.approx(0.002, rel=1e-2)
    assert val == pytest.approx(20 * math.log10(0.002 / 0.08), abs=0.05)


@pytest.mark.parametrize("lo,hi", [(0.002, 5e-4), (5e-4, 0.002)])
def test_worse_side_in_both_orders(lo, hi):
    t, v = record({760e6: (0.1, 0.0), 800e6: (0.1, 0.0), 720e6: (lo, 0.0), 840e6: (hi, 0.0)})
    val, _ = im3_dbc(t, v, 760e6, 800e6, t_start=20e-9)
    assert val == pytest.approx(20 * math.log10(0.002 / 0.1), abs=0.05)


def test_window_outside_record_fails():
    t, v = record({760e6: (0.1, 0.0), 800e6: (0.1, 0.0)}, t_end=30e-9)
    with pytest.raises(SpectrumError):
        im3_dbc(t, v, 760e6, 800e6, t_start=20e-9)


def test_garbled_record_fails():
    with pytest.raises(SpectrumError):
        read_record(CASES / "record_garbled.txt")
    with pytest.raises(SpectrumError):
        read_record(CASES / "absent.txt")
    t, v = record({200e6: (0.1, 0.0)})
    v[100] = float("nan")
    with pytest.raises(SpectrumError):
        amplitudes(t, v, [200e6], t_start=20e-9)
    with pytest.raises(SpectrumError):
        amplitudes(t[::-1], v, [200e6], t_start=20e-9)
