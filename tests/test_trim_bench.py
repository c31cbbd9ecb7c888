"""Tests of the trim bench's own measurement steps (benches/trim_bench.py)."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "trim_bench", Path(__file__).resolve().parents[1] / "benches" / "trim_bench.py")
tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tb)

HEADER = "* slow_cold\n.lib x.lib mos_ss\n.option seed=1\n.temp -20\n.param vdd=1.14\n"


def test_header_moves_to_the_production_condition():
    out = tb.header_at(HEADER, 27.0, 1.2)
    assert ".temp 27\n" in out and ".param vdd=1.2\n" in out
    assert "-20" not in out and "1.14" not in out
    assert ".lib x.lib mos_ss" in out


def test_header_without_temperature_fails():
    with pytest.raises(tb.BenchError):
        tb.header_at("* tt\n.param vdd=1.2\n", 27.0, 1.2)


def test_production_points_are_read_on_the_sweep(tmp_path):
    f = np.geomspace(1e6, 5e9, 500)
    g = -1.0 - 10 * np.log10(1 + (f / 700e6) ** 10)
    ff, gg = tb.with_points(f, g, 700)
    i50, inom = np.argmin(abs(ff - 50e6)), np.argmin(abs(ff - 700e6))
    assert ff[i50] == 50e6 and ff[inom] == 700e6
    assert gg[inom] - gg[i50] == pytest.approx(-3.01, abs=0.02)
    assert np.all(np.diff(ff) > 0)


def test_garbled_sweep_fails(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("1e6 -1.0\n2e6 nan\n" * 6)
    with pytest.raises(tb.BenchError):
        tb.read_sweep(p)
    with pytest.raises(tb.BenchError):
        tb.read_sweep(tmp_path / "absent.txt")
