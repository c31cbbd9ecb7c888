"""Tests of the trim bench's own measurement steps (benches/trim_bench.py)."""
import importlib.util
import math
import re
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


def grid_of(line):
    """The frequencies of an `ac lin N fstart fstop` line."""
    kind, n, f0, f1 = line.split()[1:]
    assert kind == "lin"
    return np.linspace(float(f0), float(f1), int(n))


@pytest.mark.parametrize("band", tb.BANDS)
def test_sweep_holds_the_production_points(band):
    f = grid_of(tb.ac_line(band))
    for need in (50e6, band * 1e6):
        assert np.min(np.abs(f / need - 1)) < 1e-12
    assert f[0] <= 5e6 and f[-1] >= 1.5 * band * 1e6


@pytest.mark.parametrize("f3_rel", [0.85, 1.0, 1.137, 1.3])
def test_bandwidth_on_the_sweep_within_0p01_pct(f3_rel):
    band = 700
    f3 = f3_rel * band * 1e6
    f = grid_of(tb.ac_line(band))
    g = -1.0 - 10 * np.log10(1 + (f / f3) ** 10)
    g0, bw, peak = tb.band_metrics(f, g)
    # the exact point 3 dB below the first point's gain
    want = f3 * (10 ** (0.3 + np.log10(1 + (f[0] / f3) ** 10)) - 1) ** 0.1
    assert bw == pytest.approx(want, rel=1e-4)
    assert g0 == pytest.approx(-1.0, abs=1e-6) and peak == 0.0


def test_production_points_are_simulated_points():
    f = grid_of(tb.ac_line(850))
    g = -1.0 - 10 * np.log10(1 + (f / 850e6) ** 10)
    ff, gg = tb.production_points(f * (1 + 1e-9), g, 850)
    i50, inom = np.argmin(abs(ff - 50e6)), np.argmin(abs(ff - 850e6))
    assert ff[i50] == 50e6 and ff[inom] == 850e6
    assert gg[inom] - gg[i50] == pytest.approx(-3.01, abs=0.01)


def test_sweep_without_the_nominal_point_fails():
    f = np.geomspace(1e6, 5e9, 371)
    with pytest.raises(tb.BenchError, match="no simulated point"):
        tb.production_points(f, np.zeros_like(f), 700)


def test_pin_levels_known_answer():
    assert tb.pin_levels(2, 5, 1.14) == {"vb0": 0.0, "vb1": 1.14, "vt0": 1.14, "vt1": 0.0,
                                         "vt2": 1.14}
    with pytest.raises(tb.BenchError):
        tb.pin_levels(4, 0, 1.2)
    with pytest.raises(tb.BenchError):
        tb.pin_levels(0, 8, 1.2)


def pins_sp_levels(band, trim, vdd):
    """benches/pins.sp's own expressions, evaluated."""
    out = {}
    text = (Path(__file__).resolve().parents[1] / "benches" / "pins.sp").read_text()
    for line in text.splitlines():
        m = re.match(r"^(v[bt]\d)\s+\S+\s+0\s+\{(.*)\}\s*$", line)
        if m:
            out[m.group(1)] = eval(m.group(2), {"floor": math.floor, "vdd": vdd,
                                                 "band": band, "trim": trim})
    return out


def test_pin_levels_agree_with_pins_sp():
    for band in range(4):
        for trim in range(8):
            want = pins_sp_levels(band, trim, 1.26)
            assert set(want) == {"vb0", "vb1", "vt0", "vt1", "vt2"}
            got = tb.pin_levels(band, trim, 1.26)
            assert got == pytest.approx(want)


def test_deck_alters_only_what_changes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = tb.deck(HEADER, 1.14, [(0, 3, 0.80), (0, 4, 0.80), (0, 4, 0.77), (3, 4, 0.77)], "p")
    ctl = text[text.index(".control"):]
    assert "reset" not in ctl and "alterparam" not in ctl
    assert re.search(r"^\.options .*\bklu gminfactor=100$", text, re.M)
    assert ".param band=0 trim=3 vicm=0.8 " in text
    alters = re.findall(r"^alter (\S+) dc=(\S+)$", ctl, re.M)
    # 3 -> 4 flips all three trim bits; 0.80 -> 0.77 moves the input source; band 0 -> 3
    assert alters == [("vt0", "0"), ("vt1", "0"), ("vt2", "1.14"), ("vcm", "0.77"),
                      ("vb0", "1.14"), ("vb1", "1.14")]
    assert re.findall(r"^wrdata (\S+) gdb$", ctl, re.M) == [
        "p_600_3_80.txt", "p_600_4_80.txt", "p_600_4_77.txt", "p_1000_4_77.txt"]
    assert ctl.count("ac lin ") == 4 and tb.ac_line(1000) in ctl


def test_deck_without_runs_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    with pytest.raises(tb.BenchError):
        tb.deck(HEADER, 1.2, [], "p")


def test_codes_with_the_same_sweep_fail():
    f = np.linspace(5e6, 1e9, 200)
    sw = {c: (f, -0.1 * c - (f / 1e9) ** 2) for c in range(8)}
    tb.distinct_codes(700, sw)
    sw[5] = sw[4]
    with pytest.raises(tb.BenchError, match="codes 4 and 5"):
        tb.distinct_codes(700, sw)


def test_mid_runs_are_not_simulated_twice():
    runs = [(b, c, 0.8) for b in range(4) for c in range(8)]
    mid = [(b, 4, 0.8) for b in range(4)]
    assert tb.with_mid(runs, mid) == runs
    assert tb.with_mid([(0, 2, 0.77)], mid) == [(0, 2, 0.77)] + mid


def test_garbled_sweep_fails(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("1e6 -1.0\n2e6 nan\n" * 6)
    with pytest.raises(tb.BenchError):
        tb.read_sweep(p)
    with pytest.raises(tb.BenchError):
        tb.read_sweep(tmp_path / "absent.txt")


def butterworth_db(f, f3):
    return -10 * np.log10(1 + (f / f3) ** 10)


def write_sweep(path, f, g):
    np.savetxt(path, np.column_stack([f, g]))


def trimmed_sweeps(tmp_path, codes, bumps, f3_rel=1.0):
    """Sweeps on the bench's own grid at the trimmed codes: a Butterworth of f3_rel x nominal
    with a Gaussian bump of the given height (dB) at 0.4 f3."""
    for band, code in codes.items():
        f = grid_of(tb.ac_line(band))
        f3 = f3_rel * band * 1e6
        g = -2.0 + butterworth_db(f, f3) + bumps[band] * np.exp(-((f / f3 - 0.4) / 0.08) ** 2)
        write_sweep(tmp_path / f"{tb.sweep_name('ext0', band, code, tb.PROD_VICM)}.txt", f, g)


def printed(capsys):
    return {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out,
                                                  re.M)}


def test_trimmed_shape_reads_a_known_deviation(tmp_path, capsys):
    codes = {600: 2, 700: 3, 850: 5, 1000: 7}
    bumps = {600: 0.2, 700: -0.45, 850: 0.8, 1000: 0.0}
    trimmed_sweeps(tmp_path, codes, bumps)
    tb.trimmed_shapes(tmp_path, HEADER, -20.0, 1.14, codes, "ext0")
    out = printed(capsys)
    for band, bump in bumps.items():
        # the bump moves f3 a little, so the deviation reads within a few hundredths of it
        assert out[f"shape_trim_{band}_db"] == pytest.approx(abs(bump), abs=0.04)
    assert out["stop_trim_1000_db"] == pytest.approx(17.66, abs=0.02)


def test_trimmed_shape_extends_a_short_sweep(tmp_path, capsys, monkeypatch):
    codes = {850: 1}
    trimmed_sweeps(tmp_path, codes, {850: 0.3}, f3_rel=1.12)    # 1.5 f3 = 1.68 x nominal
    ran = []

    def fake_simulate(work, name, text):
        ran.append((name, text))
        line = next(s for s in text.splitlines() if s.startswith("ac lin"))
        f = grid_of(line)
        f3 = 1.12 * 850e6
        g = -2.0 + butterworth_db(f, f3) + 0.3 * np.exp(-((f / f3 - 0.4) / 0.08) ** 2)
        write_sweep(work / f"{tb.sweep_name('shape', 850, 1, tb.PROD_VICM)}.txt", f, g)

    monkeypatch.setattr(tb, "simulate", fake_simulate)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tb.trimmed_shapes(tmp_path, HEADER, -20.0, 1.14, codes, "ext0")
    assert len(ran) == 1 and ran[0][0] == "shape"
    line = next(s for s in ran[0][1].splitlines() if s.startswith("ac lin"))
    assert grid_of(line)[-1] >= 1.5 * 1.12 * 850e6
    assert printed(capsys)["shape_trim_850_db"] == pytest.approx(0.3, abs=0.04)


def test_trimmed_shape_of_a_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(tb.BenchError):
        tb.trimmed_shapes(tmp_path, HEADER, -20.0, 1.14, {600: 4}, "ext0")
    (tmp_path / f"{tb.sweep_name('ext0', 600, 4, tb.PROD_VICM)}.txt").write_text("1 2\nx y\n")
    with pytest.raises(tb.BenchError):
        tb.trimmed_shapes(tmp_path, HEADER, -20.0, 1.14, {600: 4}, "ext0")


def test_runs_without_a_sweep_run_again_in_fresh_decks(tmp_path, monkeypatch, capsys):
    ran = []
    runs = [(0, 3, 0.77), (2, 3, 0.83), (3, 2, 0.77)]

    def fake_simulate(work, name, text):
        ran.append((name, re.findall(r"^wrdata (\S+) gdb$", text, re.M)))
        for f in ran[-1][1]:
            if name == "ext1" and f == "ext1_850_3_83.txt":
                continue                      # this run's operating point failed in the deck
            (work / f).write_text("x")
        if name == "ext1":
            raise tb.BenchError("ngspice failed in ext1.log")

    monkeypatch.setattr(tb, "simulate", fake_simulate)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    tb.simulate_runs(tmp_path, "ext1", HEADER, 1.26, runs, "ext1")
    assert [n for n, _ in ran] == ["ext1", "ext1_r0"]
    assert ran[1][1] == ["ext1_850_3_83.txt"]
    assert "1 of its runs again" in capsys.readouterr().out


def test_a_deck_failure_with_every_sweep_written_or_a_failed_rerun_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")

    def writes_all_then_fails(work, name, text):
        for f in re.findall(r"^wrdata (\S+) gdb$", text, re.M):
            (work / f).write_text("x")
        raise tb.BenchError("ngspice failed")

    monkeypatch.setattr(tb, "simulate", writes_all_then_fails)
    with pytest.raises(tb.BenchError):
        tb.simulate_runs(tmp_path, "p", HEADER, 1.2, [(0, 4, 0.80)], "p")

    def never_writes(work, name, text):
        raise tb.BenchError("ngspice failed")

    monkeypatch.setattr(tb, "simulate", never_writes)
    with pytest.raises(tb.BenchError):
        tb.simulate_runs(tmp_path / "x" if (tmp_path / "x").mkdir() is None else tmp_path,
                         "q", HEADER, 1.2, [(1, 4, 0.80)], "q")
