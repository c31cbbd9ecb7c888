"""Tests of the settling measurement (model/settling.py) on records with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from model.settling import (PINS, SettlingError, find_steps, main, measure, read_record)

CASES = Path(__file__).parent / "cases"
VDD = 1.2
VOCM = 0.35
DT = 0.1e-9


def code_pins(band, trim):
    """Pin levels (band0, band1, trim0, trim1, trim2) of a band index and a trim code."""
    return [VDD * (band & 1), VDD * (band >> 1 & 1), VDD * (trim & 1), VDD * (trim >> 1 & 1),
            VDD * (trim >> 2 & 1)]


def record(start, steps, t_end, dt=DT, rise=0.2e-9):
    """A bench record: the pins step between codes with rise-time ramps centred on each
    edge; v_cm settles exponentially after each, v_cm = final + a exp(-(t - te)/tau) with
    steps = [(te, (band, trim), a, tau, final)].  The pins start at `start`."""
    t = np.arange(0, t_end, dt)
    pins = np.empty((len(PINS), t.size))
    levels = [(0.0, code_pins(*start))] + [(te, code_pins(*code)) for te, code, *_ in steps]
    for k in range(len(PINS)):
        pins[k] = levels[0][1][k]
        for (te, lv), (_, prev) in zip(levels[1:], levels[:-1]):
            ramp = np.clip((t - te) / rise + 0.5, 0, 1)
            pins[k] = pins[k] + (lv[k] - prev[k]) * ramp
    v = np.full(t.size, VOCM)
    for n, (te, _, a, tau, final) in enumerate(steps):
        t_next = steps[n + 1][0] if n + 1 < len(steps) else t_end + 1
        hold = (t >= te) & (t < t_next)
        v[hold] = final + a * np.exp(-(t[hold] - te) / tau)
    return t, v, pins


def write(path, t, v, pins):
    cols = [t, v]
    for p in pins:
        cols += [t, p]
    np.savetxt(path, np.column_stack(cols))


def expected_settle(a, tau, within=5e-3):
    return tau * math.log(abs(a) / within) if abs(a) > within else 0.0


def test_known_exponential_settling():
    # a band step of +120 mV with tau 25 ns, a trim step of -30 mV with tau 10 ns
    t, v, pins = record((0, 4), [(50e-9, (1, 4), 0.12, 25e-9, 0.351),
                                 (450e-9, (1, 0), -0.03, 10e-9, 0.349)], 800e-9)
    steps, worst = measure(t, v, pins)
    assert [s.name for s in steps] == ["band_600_700", "trim_700_4_0"]
    band, trim = steps
    assert band.t_edge == pytest.approx(50e-9, abs=1e-12)
    assert band.final == pytest.approx(0.351, abs=1e-6)
    assert band.excursion == pytest.approx(0.12, rel=1e-3)
    assert band.settle == pytest.approx(expected_settle(0.12, 25e-9), abs=0.05e-9)
    assert trim.excursion == pytest.approx(0.03, rel=1e-3)
    assert trim.settle == pytest.approx(expected_settle(0.03, 10e-9), abs=0.05e-9)
    assert worst["band"] == (band.excursion, band.settle)
    assert worst["trim"] == (trim.excursion, trim.settle)


def test_small_step_never_leaves_the_band():
    t, v, pins = record((3, 0), [(50e-9, (3, 7), 0.003, 20e-9, 0.35),
                                 (300e-9, (0, 7), 0.02, 20e-9, 0.35)], 600e-9)
    steps, worst = measure(t, v, pins)
    assert steps[0].settle == 0.0
    assert steps[0].excursion == pytest.approx(0.003, rel=1e-3)
    assert worst["trim"][1] == 0.0


def test_two_pins_at_once_are_one_step():
    # 700 -> 850 MHz moves band0 down and band1 up; 0 -> 7 moves three trim pins
    t, v, pins = record((1, 0), [(50e-9, (2, 0), 0.1, 20e-9, 0.35),
                                 (350e-9, (2, 7), 0.05, 20e-9, 0.35)], 650e-9)
    steps = find_steps(t, pins)
    assert [(s.kind, s.before, s.after) for s in steps] == [("band", (1, 0), (2, 0)),
                                                            ("trim", (2, 0), (2, 7))]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    # one band step with the larger excursion, the other with the longer settling
    big = (0.17, 10e-9)     # 170 mV, settles in 35 ns
    slow = (-0.09, 30e-9)   # 90 mV, settles in 87 ns
    first, second = (big, slow) if order == 0 else (slow, big)
    t, v, pins = record((0, 4), [(50e-9, (1, 4), *first, 0.35),
                                 (350e-9, (2, 4), *second, 0.35),
                                 (650e-9, (2, 0), 0.01, 5e-9, 0.35)], 900e-9)
    _, worst = measure(t, v, pins)
    assert worst["band"][0] == pytest.approx(0.17, rel=1e-3)
    assert worst["band"][1] == pytest.approx(expected_settle(*slow), abs=0.05e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_slices_off_and_on_apart(order):
    # to a wider band (slices off) 100 mV in 20 ns; to a narrower one (slices on) 300 mV in
    # 40 ns; the overall band worst is the larger of each, whichever comes first
    off = [((1, 4), 0.1, 20e-9), ((0, 4), 0.3, 40e-9)]      # 600 -> 700, then 700 -> 600
    on = [((0, 4), 0.3, 40e-9), ((1, 4), 0.1, 20e-9)]       # 700 -> 600, then 600 -> 700
    start, seq = ((0, 4), off) if order == 0 else ((1, 4), on)
    t, v, pins = record(start, [(50e-9, *seq[0], 0.35), (450e-9, *seq[1], 0.35),
                                (850e-9, (seq[1][0][0], 7), 0.01, 5e-9, 0.35)], 1100e-9)
    _, worst = measure(t, v, pins)
    assert worst["band_off"][0] == pytest.approx(0.1, rel=1e-3)
    assert worst["band_off"][1] == pytest.approx(expected_settle(0.1, 20e-9), abs=0.05e-9)
    assert worst["band_on"][0] == pytest.approx(0.3, rel=1e-3)
    # the final value is read 400 ns after the step: 14 uV of it left, 0.14 ns of settling
    assert worst["band_on"][1] == pytest.approx(expected_settle(0.3, 40e-9), abs=0.3e-9)
    assert worst["band"] == worst["band_on"]


def test_main_prints_every_step_and_the_worst(tmp_path, capsys):
    t, v, pins = record((0, 4), [(50e-9, (1, 4), 0.12, 25e-9, 0.35),
                                 (350e-9, (0, 4), -0.1, 25e-9, 0.35),
                                 (650e-9, (1, 4), 0.12, 25e-9, 0.35),
                                 (950e-9, (1, 7), 0.03, 10e-9, 0.35)], 1200e-9)
    write(tmp_path / "settling.txt", t, v, pins)
    assert main([str(tmp_path / "settling.txt")]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["band_600_700_exc_mv"]) == pytest.approx(120, rel=1e-3)
    assert "band_600_700_2_exc_mv" in out            # the same step made twice
    assert float(out["trim_700_4_7_settle_ns"]) == pytest.approx(
        expected_settle(0.03, 10e-9) * 1e9, abs=0.05)
    assert float(out["band_settle_ns"]) == pytest.approx(
        expected_settle(0.12, 25e-9) * 1e9, abs=0.05)
    assert set(out) >= {"band_exc_mv", "band_settle_ns", "trim_exc_mv", "trim_settle_ns"}


def test_step_not_settled_in_its_hold_fails():
    # tau 60 ns in a 250 ns hold: 2.1 mV left at the end, still moving
    t, v, pins = record((0, 4), [(50e-9, (1, 4), 0.3, 60e-9, 0.35),
                                 (300e-9, (1, 7), 0.02, 10e-9, 0.35)], 600e-9)
    with pytest.raises(SettlingError, match="not settled"):
        measure(t, v, pins)


def test_no_trim_step_fails():
    t, v, pins = record((0, 4), [(50e-9, (1, 4), 0.1, 20e-9, 0.35)], 400e-9)
    with pytest.raises(SettlingError, match="no trim step"):
        measure(t, v, pins)


def test_band_and_trim_at_once_fails():
    t, v, pins = record((0, 4), [(50e-9, (1, 0), 0.1, 20e-9, 0.35),
                                 (350e-9, (1, 7), 0.1, 20e-9, 0.35)], 650e-9)
    with pytest.raises(SettlingError, match="band and trim at once"):
        measure(t, v, pins)


def test_short_hold_fails():
    t, v, pins = record((0, 4), [(50e-9, (1, 4), 0.1, 2e-9, 0.35),
                                 (80e-9, (1, 7), 0.01, 2e-9, 0.35)], 400e-9)
    with pytest.raises(SettlingError, match="shorter than"):
        measure(t, v, pins)


def test_missing_or_garbled_record_fails(tmp_path, capsys):
    with pytest.raises(SettlingError):
        read_record(CASES / "absent.txt")
    with pytest.raises(SettlingError):
        read_record(CASES / "settling_garbled.txt")
    # a pin's column pair missing (ten columns)
    t, v, pins = record((0, 4), [(50e-9, (1, 4), 0.1, 20e-9, 0.35),
                                 (350e-9, (1, 7), 0.02, 10e-9, 0.35)], 650e-9)
    write(tmp_path / "short.txt", t, v, pins[:4])
    with pytest.raises(SettlingError, match="columns"):
        read_record(tmp_path / "short.txt")
    # a value that is not finite, time that does not increase
    bad = v.copy()
    bad[2000] = float("nan")
    with pytest.raises(SettlingError):
        measure(t, bad, pins)
    with pytest.raises(SettlingError):
        measure(t[::-1], v, pins)
    # the command refuses with exit 2 and prints no figure
    assert main([str(CASES / "settling_garbled.txt")]) == 2
    assert main([str(tmp_path / "absent.txt")]) == 2
    assert capsys.readouterr().out == ""


def test_the_committed_garbled_case_is_otherwise_well_formed():
    # the case differs from a good record only by its garbled value: twelve columns
    rows = [line.split() for line in (CASES / "settling_garbled.txt").read_text().splitlines()]
    assert {len(r) for r in rows} == {12}
