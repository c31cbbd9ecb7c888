"""Tests of the shape measurement (model/shape.py) on responses with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from model.shape import BANDS, ShapeError, main, read_response, shape

CASES = Path(__file__).parent / "cases"


def butterworth_db(f, f3, order, dc_db=0.0):
    return dc_db - 10 * np.log10(1 + (np.asarray(f) / f3) ** (2 * order))


def sweep(f3, order, dc_db=-3.7, f_stop=5e9):
    f = np.geomspace(1e6, f_stop, 400)
    return f, butterworth_db(f, f3, order, dc_db)


def atten(order, x=1.5):
    """Attenuation (dB) of an order-n Butterworth at x times its 3.000 dB frequency."""
    k = (10 ** 0.3 - 1) ** (1 / (2 * order))      # the 3.000 dB point over the half-power one
    return 10 * math.log10(1 + (x * k) ** (2 * order))


def write(path, f, g):
    np.savetxt(path, np.column_stack([f, g]))


def test_ideal_fifth_order_has_no_shape_error():
    f3, dev, stop = shape(*sweep(987e6, 5))
    # f3 is the 3.000 dB point: 0.05% below the half-power frequency
    assert f3 == pytest.approx(987e6 * (10 ** 0.3 - 1) ** 0.1, rel=1e-5)
    assert abs(dev) < 0.01
    assert stop == pytest.approx(17.66, abs=0.01)
    assert stop == pytest.approx(atten(5), abs=0.005)


def test_third_order_lies_above_by_known_amount():
    # a third-order lowpass of the same -3 dB frequency at 1.5 f3: 10.91 dB against the fifth
    # order's 17.66: +6.75 dB, the largest deviation over 0.05..1.5 f3
    f3, dev, stop = shape(*sweep(600e6, 3))
    assert dev == pytest.approx(6.75, abs=0.01)
    assert stop == pytest.approx(10.91, abs=0.01)


def test_seventh_order_lies_below_with_the_sign_kept():
    _, dev, stop = shape(*sweep(850e6, 7))
    assert dev == pytest.approx(-(atten(7) - atten(5)), abs=0.01)     # -6.98 dB
    assert dev == pytest.approx(-6.98, abs=0.01)
    assert stop == pytest.approx(atten(7), abs=0.01)


def test_main_prints_every_band_in_the_order_of_bands(tmp_path, capsys):
    orders = {600: 5, 700: 4, 850: 5, 1000: 7}
    for b in BANDS:
        write(tmp_path / f"resp_{b}.txt", *sweep(b * 1e6, orders[b]))
    assert main([str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["shape_600_db"]) < 0.01
    assert float(out["shape_700_db"]) == pytest.approx(atten(5) - atten(4), abs=0.01)
    assert float(out["shape_1000_db"]) == pytest.approx(atten(7) - atten(5), abs=0.01)
    assert float(out["stop_850_db"]) == pytest.approx(17.66, abs=0.01)


def test_garbled_file_fails():
    with pytest.raises(ShapeError):
        read_response(CASES / "response_garbled.txt")


def test_missing_band_fails(tmp_path, capsys):
    for b in BANDS[:-1]:
        write(tmp_path / f"resp_{b}.txt", *sweep(b * 1e6, 5))
    assert main([str(tmp_path)]) == 1
    assert "shape_600_db" not in capsys.readouterr().out


def test_sweep_short_of_one_and_a_half_f3_fails():
    with pytest.raises(ShapeError):
        shape(*sweep(1000e6, 5, f_stop=1.3e9))
