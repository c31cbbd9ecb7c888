"""Tests of the tone measurements (model/spectrum.py) on records with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from model.spectrum import (SpectrumError, amplitudes, base_period, gain_change_db, im3_dbc,
                            main, read_record, rejection_db)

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


# The lower bands' IM3 benches (im3_600, im3_700, im3_850): tones at 0.76 and 0.80 of nominal,
# read over one period of their 0.04 f spacing, a window that is not the 1 GHz bench's 25 ns.
LOWER_BANDS = [(456e6, 480e6, 41.667e-9), (532e6, 560e6, 35.714e-9), (646e6, 680e6, 29.412e-9)]


@pytest.mark.parametrize("f1,f2,window", LOWER_BANDS)
def test_lower_band_window_is_one_spacing_period(f1, f2, window):
    assert base_period([f1, f2, 2 * f1 - f2, 2 * f2 - f1]) == pytest.approx(window, rel=1e-4)
    assert base_period([f1, f2, 2 * f1 - f2, 2 * f2 - f1]) == pytest.approx(1 / (f2 - f1), rel=1e-9)


@pytest.mark.parametrize("lo,hi", [(0.002, 5e-4), (5e-4, 0.002)])
def test_known_im3_850_band_tones(lo, hi):
    # 646 / 680 MHz, tones 0.1 V and 0.08 V, products at 612 / 714 MHz; the record stops just
    # past 20 ns + 29.41 ns with the bench's own step (11.8 ps), as the im3_850 deck writes it,
    # and a 3 GHz tone that leaks into every bin unless the window holds whole periods
    t, v = record({646e6: (0.1, 0.0), 680e6: (0.08, 0.5), 612e6: (lo, 1.0), 714e6: (hi, 2.0),
                   3.06e9: (0.01, 0.3)}, t_end=49.5e-9, dt=11.8e-12)
    val, parts = im3_dbc(t, v, 646e6, 680e6, t_start=20e-9, periods=1)
    assert parts["a1"] == pytest.approx(0.1, rel=2e-3)
    assert parts["a2"] == pytest.approx(0.08, rel=2e-3)
    assert parts["im3_lo"] == pytest.approx(lo, rel=2e-2)
    assert parts["im3_hi"] == pytest.approx(hi, rel=2e-2)
    assert val == pytest.approx(20 * math.log10(0.002 / 0.08), abs=0.05)


def test_known_im3_600_band_tones():
    # 456 / 480 MHz over the 41.67 ns window: a product 46 dB below equal tones
    t, v = record({456e6: (0.1, 0.2), 480e6: (0.1, 0.0), 504e6: (0.1 * 10 ** (-46 / 20), 0.7)},
                  t_end=61.7e-9, dt=16.7e-12)
    val, parts = im3_dbc(t, v, 456e6, 480e6, t_start=20e-9)
    assert val == pytest.approx(-46.0, abs=0.05)
    assert parts["im3_lo"] < 1e-6


def test_lower_band_window_past_record_fails():
    # the 600 MHz band's window ends at 61.67 ns: a record stopped at the 1 GHz bench's 45 ns
    # or just short of the end is refused, not read over a shorter window
    for t_end in (45e-9, 61.5e-9):
        t, v = record({456e6: (0.1, 0.0), 480e6: (0.1, 0.0)}, t_end=t_end, dt=16.7e-12)
        with pytest.raises(SpectrumError):
            im3_dbc(t, v, 456e6, 480e6, t_start=20e-9)


# The power-down bench's gain change: one tone read in two windows of one record.
def two_window_record(a_before, a_after, f=100e6, dt=20e-12):
    t1 = np.arange(0, 30e-9 + dt / 2, dt)
    t2 = 5e-6 + np.arange(0, 30e-9 + dt / 2, dt)
    t = np.concatenate([t1, [1e-6, 3e-6], t2])
    v = np.concatenate([a_before * np.sin(2 * math.pi * f * t1) + 0.002, [0.0, 0.0],
                        a_after * np.sin(2 * math.pi * f * t2) + 0.002])
    return t, v


def test_gain_change_of_known_tones():
    t, v = two_window_record(0.030, 0.030 * 10 ** (-0.05 / 20))
    val, parts = gain_change_db(t, v, 100e6, 10e-9, 5.01e-6, periods=2)
    assert val == pytest.approx(-0.05, abs=1e-3)
    assert parts["before"] == pytest.approx(0.030, rel=1e-3)


def test_gain_change_command(tmp_path, capsys):
    t, v = two_window_record(0.030, 0.031)
    f = tmp_path / "pd.txt"
    np.savetxt(f, np.column_stack([t, v]))
    assert main(["change", str(f), "--f", "100e6", "--t-before", "10e-9", "--t-after", "5.01e-6",
                 "--periods", "2", "--amplitude", "0.05"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(out["gain_change_db"]) == pytest.approx(20 * math.log10(31 / 30), abs=1e-3)
    assert float(out["gain_before_db"]) == pytest.approx(20 * math.log10(0.6), abs=1e-3)


def test_gain_change_fails_without_the_tone():
    t, v = two_window_record(0.030, 0.0)
    with pytest.raises(SpectrumError):
        gain_change_db(t, v, 100e6, 10e-9, 5.01e-6, periods=2)
    with pytest.raises(SpectrumError):      # the after window past the record's end
        gain_change_db(t, v, 100e6, 10e-9, 5.02e-6, periods=2)
