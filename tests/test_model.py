"""Tests of the ladder model and the value table's arithmetic (model/ladder.py, model/design.py)."""
import math

import numpy as np
import pytest

from model.design import BANDS, thermometer
from model.butterworth import band_metrics
from model.ladder import DELTA, Ladder, fit_band, flat_loss_db, metrics

# the plan's 600 and 1000 MHz bands (architecture section 3, ideal-element calc)
PLAN_600 = Ladder(rt=108.8, c3=1.075e-12, c2=4.356e-12, c1=2.370e-12, l2=17.4e-9, l1=28.9e-9)
PLAN_1000 = Ladder(rt=201.3, c3=0.299e-12, c2=1.250e-12, c1=0.997e-12, l2=17.4e-9, l1=28.9e-9)


def test_delta_is_q6_at_700mhz():
    assert DELTA == pytest.approx(2 * math.pi * 700e6 / 6)
    assert DELTA == pytest.approx(7.33e8, rel=1e-3)


@pytest.mark.parametrize("lad,loss,f3", [(PLAN_600, -5.44, 600e6), (PLAN_1000, -3.28, 1000e6)])
def test_plan_values_give_the_plan_flat_loss_and_bandwidth(lad, loss, f3):
    assert flat_loss_db(lad) == pytest.approx(loss, abs=0.02)
    g, bw, pk = metrics(lad)
    assert bw == pytest.approx(f3, rel=0.01)
    assert pk < 0.05


def test_predistortion_matters():
    # the same element values with lossless coils and capacitors are the prototype
    # H(s - delta): poles moved towards the axis, so it peaks and is wider; the equal loss
    # ratio of every element moves them back onto the Butterworth circle
    proto = Ladder(rt=PLAN_1000.rt, c3=PLAN_1000.c3, c2=PLAN_1000.c2, c1=PLAN_1000.c1,
                   l2=PLAN_1000.l2, l1=PLAN_1000.l1, delta_c=0.0, delta_l=0.0)
    g, bw, pk = metrics(proto)
    assert pk > 1.0
    assert bw > 1.05e9


def test_fit_recovers_the_plan_band():
    lad, err = fit_band(1000e6, 28.9e-9, 17.4e-9)
    assert err < 0.1
    assert lad.rt == pytest.approx(201.3, rel=0.02)
    assert lad.c2 == pytest.approx(1.250e-12, rel=0.03)


def test_fit_holds_the_c3_floor_and_the_corner():
    lad, _ = fit_band(1000e6, 28.9e-9, 17.4e-9, c3_floor=0.7e-12)
    assert lad.c3 >= 0.7e-12
    assert metrics(lad)[1] == pytest.approx(1000e6, rel=0.005)


def test_band_metrics_of_known_butterworth():
    f = np.geomspace(1e6, 5e9, 2001)
    mag = -2.0 - 10 * np.log10(1 + (f / 850e6) ** 10)
    g, f3, pk = band_metrics(f, mag)
    assert g == pytest.approx(-2.0, abs=1e-3)
    assert f3 == pytest.approx(850e6, rel=2e-3)
    assert pk == pytest.approx(0.0, abs=1e-6)
    bump = mag + 0.5 * np.exp(-((f - 500e6) / 80e6) ** 2)
    assert band_metrics(f, bump)[2] == pytest.approx(np.max(bump) + 2.0, abs=1e-6)
    assert band_metrics(f, bump)[2] == pytest.approx(0.48, abs=0.01)


def test_band_metrics_refuses_garbled_input():
    f = np.geomspace(1e6, 5e9, 50)
    with pytest.raises(ValueError):
        band_metrics(f, np.zeros(50))                # never falls 3 dB
    bad = -10 * np.log10(1 + (f / 850e6) ** 10)
    bad[7] = float("nan")
    with pytest.raises(ValueError):
        band_metrics(f, bad)


def _rows(vals):
    return {b: {"x": v} for b, v in zip((1000, 850, 700, 600), vals)}


@pytest.mark.parametrize("vals", [(1.0, 1.5, 2.5, 4.0), (4.0, 2.5, 1.5, 1.0), (2.0, 1.5, 2.5, 2.2)])
def test_thermometer_rebuilds_every_band(vals):
    base, units = thermometer(_rows(vals), "x")
    on = {1000: [], 850: [1], 700: [1, 2], 600: [1, 2, 3]}
    for band, v in zip((1000, 850, 700, 600), vals):
        total = base + sum(g for k, g, kind in units
                           if (kind == "up") == (k in on[band]))
        assert total == pytest.approx(v)
    assert base >= 0 and all(g >= 0 for _, g, _ in units)


def test_bands_are_the_specification_bands():
    assert BANDS == (600, 700, 850, 1000)


def test_loading_read_back_from_a_nodes_log():
    # a log whose node figures are exactly the built banks plus a known loading gives that
    # loading back; a log that lacks a figure fails
    from model.design import LOADING, design_bands, explicit_values, update_loading
    from model.ladder import DELTA as D
    designs = design_bands()
    rows = explicit_values(designs)
    known = {b: {"ca": 0.5e-12, "cb": 0.2e-12, "cc": 0.3e-12, "ga": 2e-3, "gb": 1e-4,
                 "gc": 5e-5} for b in BANDS}
    lines = []
    for b in BANDS:
        r, k = rows[b], known[b]
        lines += [f"ca_{b}_ff = {(r['c3'] + k['ca']) * 1e15}",
                  f"cb_{b}_ff = {(r['c2'] + k['cb']) * 1e15}",
                  f"cc_{b}_ff = {(r['c1'] + k['cc']) * 1e15}",
                  f"ga_{b}_us = {(r['gt'] + D * r['c3'] + k['ga']) * 1e6}",
                  f"gb_{b}_us = {(D * r['c2'] + r['gpar_b'] + k['gb']) * 1e6}",
                  f"gc_{b}_us = {(D * r['c1'] + r['gpar_c'] + k['gc']) * 1e6}"]
    new = update_loading("\n".join(lines), designs)
    for b in BANDS:
        for key, val in known[b].items():
            assert new[b][key] == pytest.approx(val, rel=1e-6), (b, key)
    assert LOADING[600]["ca"] > 0
    with pytest.raises(ValueError):
        update_loading("\n".join(lines[1:]), designs)


# --- the fit as built (design review finding 20)

from dataclasses import replace  # noqa: E402

from model.ladder import fit_minimax, shape_error  # noqa: E402

L1, L2 = 28.9e-9, 17.4e-9


def _ladder_build(c3=None, **kw):
    """x -> Network of a lossy ladder with L fixed: log (R_T, C3, C2, C1), or log (R_T, C2, C1)
    with C3 held."""
    def build(x):
        v = np.exp(x)
        if c3 is None:
            rt, c3v, c2, c1 = v
        else:
            (rt, c2, c1), c3v = v, c3
        return Ladder(rt=rt, c3=c3v, c2=c2, c1=c1, l2=L2, l1=L1, **kw).network()
    return build


def test_minimax_fits_the_ideal_lossy_ladder_to_butterworth():
    # with R_T and every capacitor free and no parasitic, the lossy ladder realises Butterworth
    # (H(s - delta)) but for the coils held at the plan's values (the plan's residual: at most
    # 0.09 dB): the minimax fit must find it within 0.06 dB, -3 dB on f0
    start = np.log([PLAN_1000.rt * 1.2, PLAN_1000.c3 * 0.8, PLAN_1000.c2 * 1.1, PLAN_1000.c1])
    x, dev = fit_minimax(_ladder_build(), [start], 1000e6)
    assert dev < 0.06
    net = _ladder_build()(x)
    assert net.metrics()[1] == pytest.approx(1000e6, rel=2e-3)
    assert abs(shape_error(net)[0]) < 0.08
    assert np.exp(x[0]) == pytest.approx(201.3, rel=0.03)      # the plan's R_T of the band


def test_minimax_is_not_worse_than_the_rms_fit_on_the_same_network():
    # node A held at 0.7 pF (differential), the input and output poles in: the RMS fit of
    # fit_band gives up the band edge; the minimax fit's largest deviation is no larger
    kw = {"f_in": 6e9, "f_out": 4.9e9}
    rms, _ = fit_band(1000e6, L1, L2, c3_floor=0.7e-12, c3_fixed=True, **kw)
    rms_dev, _ = shape_error(rms.network())
    build = _ladder_build(c3=0.7e-12, **kw)
    x, dev = fit_minimax(build, [np.log([rms.rt, rms.c2, rms.c1])], 1000e6)
    mm_dev, att = shape_error(build(x))
    assert abs(mm_dev) <= abs(rms_dev) + 0.01
    assert abs(rms_dev) > 2.0 and abs(mm_dev) < 1.2
    assert build(x).metrics()[1] == pytest.approx(1000e6, rel=3e-3)
    assert att < -17.0                    # the band edge kept: ideal -17.7 dB at 1.5 f3


def test_minimax_refuses_a_garbled_network_and_no_start():
    def nan_build(x):
        return replace(_ladder_build()(x), gm=float("nan"))
    start = np.log([PLAN_1000.rt, PLAN_1000.c3, PLAN_1000.c2, PLAN_1000.c1])
    with pytest.raises(ValueError):
        fit_minimax(nan_build, [start], 1000e6)
    with pytest.raises(ValueError):
        fit_minimax(_ladder_build(), [], 1000e6)


def test_value_table_as_built_holds_f3_and_beats_the_old_shape():
    from model.design import band_network, design_bands
    designs = design_bands()
    for i, d in enumerate(designs):
        net = band_network(designs, i)
        assert net.metrics()[1] == pytest.approx(d.band * 1e6, rel=3e-3)
        dev, att = shape_error(net)
        assert abs(dev) < 1.0, d.band            # the previous table: +3.80 dB at 1000 MHz
        assert att < -17.0, d.band


def test_value_table_fails_on_missing_or_garbled_loading():
    from model.design import LOADING, design_bands
    short = {b: v for b, v in LOADING.items() if b != 850}
    with pytest.raises(KeyError):
        design_bands(loading=short)
    bad = {b: dict(v) for b, v in LOADING.items()}
    bad[1000]["cb"] = 5e-12       # node B loaded beyond the total it needs: no bank can fit
    with pytest.raises(ValueError):
        design_bands(loading=bad)


def test_passive_corners_from_the_kit():
    from model.design import passive_scale
    assert passive_scale("tt") == (pytest.approx(1.0), 1.0)
    res, cap = passive_scale("fast_rbcs_cwcs")     # rppd 234 ohm/sq at 85 C, cmim wcs
    assert res == pytest.approx(0.9 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2))
    assert cap == 1.1
    assert passive_scale("slow_rwcs_cbcs")[1] == 0.9


def test_trim_emulation_centred_and_bounded():
    from model.design import BANDS, PLAN, check_bounds, design_bands, emulate_trim
    designs = design_bands()
    for i in range(len(BANDS)):
        e = emulate_trim(designs, i, "tt")
        assert e.code == 4                      # the table is centred at the mid code
        assert e.margin0 > 0.3 and e.margin7 > 0.3
    assert check_bounds(designs) == []
    # a bound the table cannot meet is reported, not passed
    tight = dict(PLAN, peak_bound_db=0.05)
    assert any("peaking" in b for b in check_bounds(designs, plan=tight))


def test_value_table_does_not_import_the_writer():
    import ast
    from pathlib import Path
    tree = ast.parse((Path(__file__).resolve().parents[1] / "model" / "design.py").read_text())
    names = {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)}
    names |= {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    assert "model.banks" not in names


def test_termination_fits_the_drawn_core_and_node_a_budget():
    # gm_core's pins carry every segment's sgb and trim bits: the termination is a thermometer
    # of 'up' units; the lower bands' units, off in the 1000 MHz band, stay within node A's
    # budget; the 1000 MHz band's gain is its rule
    from model.design import PLAN, band_network, design_bands, explicit_values, thermometer
    designs = design_bands()
    rows = explicit_values(designs)
    for b in (600, 700, 850):
        assert rows[b]["gt"] - rows[1000]["gt"] <= PLAN["term_off_max"] + 1e-9
    base, units = thermometer(rows, "gt")
    assert [kind for _, _, kind in units] == ["up", "up", "up"]
    assert band_network(designs, 3).metrics()[0] == pytest.approx(PLAN["gain_1000_db"], abs=0.01)


def test_model_imports_have_no_circle():
    """The Butterworth magnitude and band metrics sit below both the shape measure and the
    ladder: model.butterworth imports neither, model.shape does not import model.ladder."""
    import ast
    from pathlib import Path

    def imports(name):
        tree = ast.parse((Path(__file__).parents[1] / "model" / f"{name}.py").read_text())
        return {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) and n.module}

    assert not imports("butterworth") & {"model.shape", "model.ladder"}
    assert "model.ladder" not in imports("shape")


def test_branch_switch_floor_and_share():
    # a tiny branch gets the 1 um floor (a drawn finger holds its vias), one finger; a large
    # one keeps R_on at 10% of the branch (8000 ohm*um at the worst corner), odd finger count
    from model.banks import pmos_switch
    w, ng = pmos_switch(1e-6)
    assert w == pytest.approx(1.0) and ng == 1
    g = 10e-3                                  # 100 ohm branch: 8 kohm*um / 10 ohm = 800 um
    w, ng = pmos_switch(g)
    assert w == pytest.approx(800.0, rel=0.01) and ng % 2 == 1 and w / ng <= 10.0
    assert 8000.0 / w <= 0.1 / g * 1.01
