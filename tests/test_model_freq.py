"""Tests of the model's loading over frequency and the fit over trimmed codes: the core's
two-port read from the model bench's files, the network's frequency forms, the shape of a
model against a circuit's, the termination read back from gm_core, the trimmed-code fit."""
import math
from pathlib import Path

import numpy as np
import pytest

from model.blocks import BlockError, Shunt, ZeroPole, fit_shunt, fit_zero_pole
from model.butterworth import butterworth_mag_db
from model.ladder import Network
from model.shape import compare

ROOT = Path(__file__).resolve().parents[1]



def _wrdata(path, f, vecs):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) of complex vectors."""
    head = ["frequency"] + [n for n in vecs for _ in (0, 1)]
    rows = [" ".join(head)]
    for i, fi in enumerate(f):
        vals = [f"{fi:.12e}"]
        for v in vecs.values():
            vals += [f"{v[i].real:.12e}", f"{v[i].imag:.12e}"]
        rows.append(" ".join(vals))
    path.write_text("\n".join(rows) + "\n")


# a known core: node A an RC with a series resistance, Gm a zero-pole with a delay, an RC input
Y22 = Shunt(g=1.4e-3, c=460e-15, r_s=20.0)
Y21 = ZeroPole(a0=5.3e-3, fz=9e9, fp=17e9, tau=8e-12)
YIN = Shunt(g=0.0, c=200e-15)
F = np.geomspace(20e6, 3e9, 45)


def _core_files(tmp_path, y22=Y22, y21=Y21, yin=YIN, k12_tau=-4e-12):
    za = 1.0 / y22.y(F)
    vg = np.ones_like(F, dtype=complex) * 0.9
    vgi = 2j * math.pi * F * k12_tau * za
    _wrdata(tmp_path / "core_i_3_4.txt", F, {"za": za, "vgi": vgi})
    _wrdata(tmp_path / "core_h_3_4.txt", F, {"y21": y21.a(F), "vgh": vg, "iinh": yin.y(F) * vg})


def test_rc_admittance_read_back(tmp_path, model_bench):
    mb = model_bench
    _core_files(tmp_path)
    f, y22, y21, yin, k12 = mb.read_core_ac(tmp_path, 3, 4, feedback=True)
    np.testing.assert_allclose(y22, Y22.y(F), rtol=1e-9)
    np.testing.assert_allclose(y21, Y21.a(F), rtol=1e-9)
    np.testing.assert_allclose(yin, YIN.y(F), rtol=1e-9)
    np.testing.assert_allclose(k12, 2j * math.pi * F * -4e-12, rtol=1e-9)
    # the forms read back the elements: a factor of 2 or a lost series resistance would show
    sh = fit_shunt(f, y22, "node A")
    assert sh.g == pytest.approx(1.4e-3, rel=1e-4)
    assert sh.c == pytest.approx(460e-15, rel=1e-4)
    assert sh.r_s == pytest.approx(20.0, rel=1e-3)
    zp = fit_zero_pole(f, y21, "Y21")
    assert zp.a0 == pytest.approx(5.3e-3, rel=1e-4)
    assert zp.tau == pytest.approx(8e-12, rel=1e-2)


@pytest.mark.parametrize("damage", ["missing_h", "missing_i", "garbled", "no_vector", "freqs"])
def test_missing_or_garbled_y_file_fails(tmp_path, damage, model_bench):
    mb = model_bench
    _core_files(tmp_path)
    h, i = tmp_path / "core_h_3_4.txt", tmp_path / "core_i_3_4.txt"
    if damage == "missing_h":
        h.unlink()
    elif damage == "missing_i":
        i.unlink()
    elif damage == "garbled":
        lines = h.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 2)
        h.write_text("\n".join(lines) + "\n")
    elif damage == "no_vector":
        _wrdata(h, F, {"y21": Y21.a(F), "vgh": np.ones_like(F, dtype=complex)})
    else:
        _wrdata(h, F * 1.01, {"y21": Y21.a(F), "vgh": np.ones_like(F, dtype=complex),
                              "iinh": YIN.y(F)})
    with pytest.raises(BlockError):
        mb.read_core_ac(tmp_path, 3, 4, feedback=True)


def _ladder(**kw):
    base = dict(g_a=4.5e-3, c3=0.5e-12, l2=17.4e-9, r2=12.75, g_b=0.9e-3, c2=1.2e-12,
                l1=28.9e-9, r1=21.2, g_c=0.7e-3, c1=0.9e-12, gm=5.3e-3, a_sf=0.87)
    base.update(kw)
    return Network(**base)


def test_node_admittances_with_series_resistance():
    f = np.array([100e6, 1e9, 1.5e9])
    s = 2j * math.pi * f
    y_a, y_b, y_c = _ladder(r_a=20.0, r_b=2.0, r_c=1.0).admittances(f)
    np.testing.assert_allclose(y_a, 4.5e-3 + s * 0.5e-12 / (1 + s * 0.5e-12 * 20.0))
    np.testing.assert_allclose(y_b, 0.9e-3 + s * 1.2e-12 / (1 + s * 1.2e-12 * 2.0))
    # the conductance rises as w^2 C^2 r: twice r, twice the rise (to first order)
    rise = [(_ladder(r_b=r).admittances([1.5e9])[1][0].real - 0.9e-3) for r in (2.0, 4.0)]
    assert rise[1] / rise[0] == pytest.approx(2.0, rel=0.01)
    # no series resistance: the flat network of before
    np.testing.assert_allclose(_ladder().admittances(f)[2], 0.7e-3 + s * 0.9e-12)


def test_drive_and_follower_forms():
    f = np.array([1e6, 600e6, 1.5e9])
    flat = _ladder(f_in=5e9, f_out=4e9)
    s = 2j * math.pi * f
    np.testing.assert_allclose(flat.drive(f), 5.3e-3 / (1 + s / (2 * math.pi * 5e9)))
    np.testing.assert_allclose(flat.follower(f), 0.87 / (1 + s / (2 * math.pi * 4e9)))
    formed = _ladder(gm_form=Y21, y_in=YIN, a_form=ZeroPole(0.8686, 14e9, 3.6e9, 0.1e-12))
    # the forms are normalised to their DC value: gm and a_sf stay the DC figures
    want = 5.3e-3 * Y21.a(f) / Y21.a0 / (1 + 2 * 50.0 * YIN.y(f))
    np.testing.assert_allclose(formed.drive(f), want)
    assert abs(formed.follower([1.0])[0]) == pytest.approx(0.87, rel=1e-6)
    # a positive zero and the input pole: the drive's phase at 1.5 GHz differs from the flat one
    assert np.angle(formed.drive(f)[-1]) != pytest.approx(np.angle(flat.drive(f)[-1]), abs=1e-3)


def butter(f, f3, bump=0.0, at=0.4):
    """A fifth-order Butterworth magnitude (dB) with a smooth bump of `bump` dB at `at` f3."""
    x = np.log(np.asarray(f) / (at * f3))
    return butterworth_mag_db(f, f3 / (10 ** 0.3 - 1) ** 0.1) - 3.7 + bump * np.exp(-x ** 2 / 0.1)


@pytest.mark.parametrize("order", ["model_bumped", "circuit_bumped"])
def test_model_shape_against_a_known_circuit(order):
    f = np.geomspace(1e6, 5e9, 800)
    ideal, bumped = butter(f, 1e9), butter(f, 1e9, bump=-0.3)
    if order == "model_bumped":
        dev_m, dev_c, curve = compare(f, bumped, ideal)
        assert dev_m == pytest.approx(-0.3, abs=0.02) and abs(dev_c) < 0.01
        assert curve == pytest.approx(-0.3, abs=0.02)
    else:
        dev_m, dev_c, curve = compare(f, ideal, bumped)
        assert dev_c == pytest.approx(-0.3, abs=0.02) and abs(dev_m) < 0.01
        assert curve == pytest.approx(+0.3, abs=0.02)


def test_model_bench_shape_figures_of_a_known_network(model_bench):
    mb = model_bench
    net = _ladder(f_in=5e9, f_out=4e9)

    class Stub:
        def response(self, band_code, trim, f):
            return net.response(f)

    f = np.linspace(5e6, 3e9, 600)
    g_net = 20 * np.log10(np.abs(net.response(f)))
    dev_m, dev_c, err, curve = mb.shape_figures(Stub(), 3, f, g_net)
    assert dev_m == pytest.approx(dev_c, abs=1e-9) and err == pytest.approx(0, abs=1e-9)
    # the circuit 0.2 dB lower in the band's middle: the model reads 0.2 dB above it
    dev_m, dev_c, err, curve = mb.shape_figures(Stub(), 3, f, g_net - 0.2 * np.exp(
        -np.log(f / 400e6) ** 2 / 0.05))
    assert curve == pytest.approx(0.2, abs=0.03)






HEADER = """* gm_core: the five transconductor slices (common-centroid row) and the termination
* bank at node A, drawn together by layout/gm_core.py.  The termination is a base
* (4.228 mS) plus band units s1 up 0.871 mS, s2 up 1.810 mS, s3 up 0.819 mS: an 'up' unit is on
* with its segment
"""


def test_termination_read_back_from_gm_core():
    from model.banks import built_termination
    gt = built_termination(HEADER)
    assert gt[1000] == pytest.approx(4.228e-3)
    assert gt[850] == pytest.approx(5.099e-3)
    assert gt[700] == pytest.approx(6.909e-3)
    assert gt[600] == pytest.approx(7.728e-3)
    # a 'down' unit is on while its segment is off
    gt = built_termination(HEADER.replace("s3 up 0.819", "s3 down 0.819"))
    assert gt[600] == pytest.approx(6.909e-3) and gt[1000] == pytest.approx(5.047e-3)
    with pytest.raises(ValueError):
        built_termination(HEADER.replace("s2 up 1.810 mS, ", ""))
    with pytest.raises(ValueError):
        built_termination("* gm_core with no termination line\n")
    # the tree's own netlist is readable
    built_termination((ROOT / "spice" / "gm_core.sp").read_text())
