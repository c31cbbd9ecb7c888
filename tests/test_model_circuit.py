"""Tests of the model from block figures (model/blocks.py, model/circuit.py) and of the model
bench's own steps (benches/model_bench.py)."""
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.blocks import (BlockError, Element, Sampled, Series, Shunt, Switched, ZeroPole,
                          bank_elements, decoder_levels, fit_series, fit_shunt, fit_switched,
                          fit_zero_pole, read_wrdata, wire_loads)
from model.circuit import BlockSet, CoreFigures, Model, pct_error, step_figures
from model.butterworth import butterworth_mag_db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The singly terminated fifth-order Butterworth prototype, source end first (C, L, C, L, C),
# normalised to 1 ohm and 1 rad/s (Zverev, Handbook of Filter Synthesis, the Butterworth
# table for n = 5 with one termination).
G_PROTO = (0.3090, 0.8944, 1.3820, 1.6944, 1.5451)
F0 = 1e9
R0 = 100.0
NONE = Shunt(0.0, 0.0)
FLAT = ZeroPole(1.0, 1e30, 1e30)
ALWAYS = Element("x", "cap_fixed", ("p", "n", "vss"), {})


def prototype(gm=1e-2, swap_coils=False, c2_factor=1.0):
    """The prototype at 1 GHz and 100 ohm as a block set: node A the termination and the first
    capacitor, nodes B and C a bank of one capacitance at every code, coils per side (half the
    differential series value)."""
    w0 = 2 * math.pi * F0
    c3, l2, c2, l1, c1 = (G_PROTO[0] / (w0 * R0), G_PROTO[1] * R0 / w0,
                          G_PROTO[2] / (w0 * R0) * c2_factor, G_PROTO[3] * R0 / w0,
                          G_PROTO[4] / (w0 * R0))
    if swap_coils:
        l1, l2 = l2, l1
    core = {(b, c): CoreFigures(gm=ZeroPole(gm, 1e30, 1e30), y_a=Shunt(1 / R0, c3), y_in=NONE)
            for b in range(4) for c in range(8)}
    return BlockSet(temp_c=27.0, core=core,
                    core_noise={b: (np.array([1e6, 1e10]), np.full(2, 1e-24)) for b in range(4)},
                    bank_b={(b, c): Shunt(0.0, c2) for b in range(4) for c in range(8)},
                    bank_c={(b, c): Shunt(0.0, c1) for b in range(4) for c in range(8)},
                    wire={k: NONE for k in ("a", "b", "c", "in", "out")},
                    l1=Series(l1 / 2, 0.0), l2=Series(l2 / 2, 0.0), follower=FLAT,
                    follower_y_in=NONE)


def shape_db(model, f):
    h = np.abs(model.response(0, 4, f))
    return 20 * np.log10(h / np.abs(model.response(0, 4, [1e3])[0]))


def test_prototype_is_butterworth():
    f = F0 * np.geomspace(0.05, 2.0, 80)
    dev = shape_db(Model(prototype()), f) - butterworth_mag_db(f, F0)
    assert np.max(np.abs(dev)) < 0.01
    _, f3, peak = Model(prototype()).metrics(0, 4, 1e6, 5e9, 4001)
    assert f3 == pytest.approx(F0, rel=2e-3)
    assert peak < 0.01


@pytest.mark.parametrize("kw", [{"swap_coils": True}, {"c2_factor": 2.0}, {"c2_factor": 0.5}])
def test_a_swapped_or_doubled_element_is_seen(kw):
    f = F0 * np.geomspace(0.05, 2.0, 80)
    dev = shape_db(Model(prototype(**kw)), f) - butterworth_mag_db(f, F0)
    assert np.max(np.abs(dev)) > 0.5


def test_dc_gain_is_gm_times_termination():
    g0, _, _ = Model(prototype(gm=2e-2)).metrics(0, 4, 1e6, 5e9, 401)
    assert g0 == pytest.approx(20 * math.log10(2e-2 * R0), abs=1e-3)


def test_noise_of_node_a_refers_to_the_input_through_gm():
    """A flat current density S at node A of a lossless ladder is sqrt(S)/Gm at the input, at
    every frequency (it sees the signal's own transfer)."""
    bs = prototype(gm=1e-2)
    s = 4 * 1.380649e-23 * 300.15 / R0
    bs = replace(bs, core_noise={b: (np.array([1e6, 1e10]), np.full(2, s)) for b in range(4)})
    nz = Model(bs).noise(0, 4, [1e8, 5e8, 1e9])
    assert nz == pytest.approx(math.sqrt(s) / 1e-2, rel=1e-3)


def test_noise_outside_the_measured_span_fails():
    with pytest.raises(ValueError):
        Model(prototype()).noise(0, 4, [2e10])


def test_step_overshoot_of_fifth_order_butterworth():
    ov, rise = step_figures(*Model(prototype()).step(0, 4))
    assert ov == pytest.approx(12.8, abs=0.4)       # the fifth-order Butterworth's overshoot
    assert 0.3e-9 < rise < 0.6e-9


def test_pct_error_sign():
    assert pct_error(1.05e9, 1.0e9) == pytest.approx(5.0)
    assert pct_error(1.0e9, 1.05e9) == pytest.approx(-4.762, abs=1e-3)
    with pytest.raises(ValueError):
        pct_error(1e9, 0.0)


# --- fits: synthetic blocks with a known answer --------------------------------------------

F = np.geomspace(20e6, 3e9, 50)


def test_fit_shunt_recovers_its_values():
    true = Shunt(2e-4, 300e-15, 60.0)
    got = fit_shunt(F, true.y(F))
    assert got.g == pytest.approx(2e-4, rel=1e-3)
    assert got.c == pytest.approx(300e-15, rel=1e-3)
    assert got.r_s == pytest.approx(60.0, rel=1e-2)
    assert got.err < 1e-6


def test_fit_shunt_with_direct_part():
    true = Shunt(1e-7, 100e-15, 150.0, 200e-15)
    got = fit_shunt(F, true.y(F), direct=True)
    assert got.err < 1e-4
    assert got.c + got.c_d == pytest.approx(300e-15, rel=1e-2)


def test_fit_switched_recovers_r_on():
    off = Shunt(1e-8, 10e-15)
    true = Switched(200e-15, 25.0, 1.5e-4, 10e-15)
    got = fit_switched(F, true.y(F), off)
    assert got.c == pytest.approx(200e-15, rel=1e-3)
    assert got.r_on == pytest.approx(25.0, rel=1e-2)
    assert got.g == pytest.approx(1.5e-4, rel=1e-3)


def test_fit_series_and_zero_pole():
    coil = fit_series(F, Series(17.4e-9, 12.75).z(F))
    assert (coil.l, coil.r) == (pytest.approx(17.4e-9, rel=1e-6), pytest.approx(12.75, rel=1e-6))
    for true in (ZeroPole(5.3e-3, 2.0e9, 2.4e9, 17e-12), ZeroPole(-0.87, -15e9, 3.6e9, 0.0)):
        got = fit_zero_pole(F, true.a(F))
        assert got.a0 == pytest.approx(true.a0, rel=1e-3)
        assert got.err < 1e-3


def test_fit_of_nothing_fails():
    with pytest.raises(BlockError):
        fit_shunt(F[:2], np.ones(2))
    with pytest.raises(BlockError):
        fit_shunt(F, np.full(F.size, np.nan))


def test_sampled_refuses_to_extrapolate():
    smp = Sampled(F, Shunt(0, 1e-12).y(F))
    assert smp.y([F[10]])[0] == pytest.approx(2j * math.pi * F[10] * 1e-12, rel=1e-9)
    with pytest.raises(BlockError):
        smp.y([10e9])


# --- reading block simulations ---------------------------------------------------------------

def test_read_wrdata_complex_and_real():
    f, v = read_wrdata(CASES / "model_wrdata_ok.txt", ["y1", "onoise"])
    assert f[0] == 1e6 and len(f) == 3
    assert v["y1"][1] == pytest.approx(5e-4 + 9.93458827e-06j)
    assert v["onoise"][2] == pytest.approx(2.9e-9)


@pytest.mark.parametrize("case", ["model_wrdata_garbled.txt", "model_wrdata_truncated.txt",
                                  "model_wrdata_noheader.txt", "no_such_file.txt"])
def test_read_wrdata_bad_input_fails(case):
    with pytest.raises(BlockError):
        read_wrdata(CASES / case)


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(BlockError):
        read_wrdata(CASES / "model_wrdata_ok.txt", ["y2"])


# --- netlists and the decoder's function -----------------------------------------------------

def test_bank_elements_of_the_generated_banks():
    for bank in ("c1_bank", "c2_bank"):
        els = bank_elements((ROOT / "spice" / f"{bank}.sp").read_text(), bank)
        cells = {e.cell for e in els}
        # the drawn banks carry no wire estimate: their wire is in their extraction
        assert {"cap_fixed", "cap_unit", "term_unit"} <= cells and "cparasitic" not in cells
        # a PMOS-switched loss unit on while its segment is off
        unit = next(e for e in els if e.name == "xgpar1")
        assert unit.on(decoder_levels(3, 4)) and not unit.on(decoder_levels(0, 4))


def test_unknown_element_fails():
    with pytest.raises(BlockError):
        bank_elements(".subckt b p n\nxq p n foo\n.ends b\n", "b")


def test_wire_loads_of_the_core():
    w = wire_loads((ROOT / "spice/puffin_core.sp").read_text(), ["ap", "bp", "cp"])
    assert set(w) == {"ap", "bp", "cp"}


def test_wire_loads_sum_every_capacitor_to_a_rail_and_leave_out_signal_coupling():
    text = ("xa cp vss cparasitic c=30f\nxb cp vss cparasitic c=16.3f\n"
            "xc cp outp cparasitic c=4.5f\nxd outp vbs cparasitic c=9.1f\n"
            "xe vdd outp cparasitic c=0.1p\nxf outp vss cparasitic c=20f\n")
    w = wire_loads(text, ["cp", "outp"])
    assert float(w["cp"][:-1]) == pytest.approx(46.3)
    assert float(w["outp"][:-1]) == pytest.approx(129.1)     # 9.1 + 100 + 20, not 4.5
    with pytest.raises(BlockError):
        wire_loads("xa cp vss cparasitic c=30x\n", ["cp"])
    with pytest.raises(BlockError):
        wire_loads((ROOT / "spice/puffin_core.sp").read_text(), ["nosuchnet"])


# --- the bench's worst fit, in both orders ----------------------------------------------------


@pytest.mark.parametrize("errs", [(0.01, 0.2), (0.2, 0.01)])
def test_worst_fit_is_the_largest_in_either_order(errs, model_bench):
    mb = model_bench
    bs = prototype()
    bank = {(0, 4): Shunt(0, 1e-12, err=errs[0]), (1, 4): Shunt(0, 1e-12, err=errs[1])}
    assert mb.worst_fit(replace(bs, bank_b=bank)) == pytest.approx(0.2)


# --- the bench's decks: pins by alter, KLU only where no .noise runs ---------------------------

def test_core_pins_alter_only_what_changes(model_bench):
    from model.blocks import decoder_levels
    mb = model_bench
    now = dict(decoder_levels(0, 4))
    # band 0 -> band 3 at the mid code: the three extra slices and the bank segments switch
    lines = mb.core_alters(1.2, 3, 4, now)
    want = decoder_levels(3, 4)
    assert {p: now[p] for p in mb.CORE_PINS} == {p: want[p] for p in mb.CORE_PINS}
    changed = {ln.split()[1][1:]: float(ln.split("=")[1]) for ln in lines}
    assert changed and all(changed[p] == 1.2 * want[p] for p in changed)
    assert set(changed) == {p for p in mb.CORE_PINS if decoder_levels(0, 4)[p] != want[p]}
    assert mb.core_alters(1.2, 3, 4, now) == []
    with pytest.raises(ValueError):
        mb.core_alters(1.2, 4, 0, now)


def test_core_decks_keep_klu_off_the_noise_runs(monkeypatch, model_bench):
    import re
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    mb = model_bench
    ac = mb.core_deck("* tt\n.temp 27\n.param vdd=1.2\n", 1.2)
    nz = mb.core_noise_deck("* tt\n.temp 27\n.param vdd=1.2\n", 1.2)
    for text in (ac, nz):
        ctl = text[text.index(".control"):]
        assert not re.search(r"^(reset|alterparam)", ctl, re.M)
    assert re.search(r"^\.options .*\bklu\b", ac, re.M) and not re.search(r"^noise ", ac, re.M)
    assert not re.search(r"\bklu\b", nz) and nz.count("noise v(ap,an)") == 4
    assert ac.count("wrdata core_h_") == 32 and ac.count("wrdata core_i_") == 32 and ac.count("wrdata core_dch_") == 4


def test_banks_deck_reads_both_banks_at_every_code(monkeypatch, model_bench):
    import re
    from model.blocks import decoder_levels
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    mb = model_bench
    deck = mb.banks_deck("* tt\n.temp 27\n.param vdd=1.2\n", 1.2, 0.81)
    assert deck.count("wrdata banks_") == 32 and re.search(r"^\.options klu", deck, re.M)
    assert re.search(r"^xc2_bank bp bn .* c2_bank$", deck, re.M)
    assert re.search(r"^xc1_bank cp cn .* c1_bank$", deck, re.M)
    ctl = deck[deck.index(".control"):]
    assert not re.search(r"^(reset|alterparam)", ctl, re.M)
    # the pins' sources follow the decoder: at band 3 (1000 MHz), code 7 the segments are off
    now = dict(decoder_levels(0, 0))
    lines = mb.pin_alters(1.2, 3, 7, now, mb.BANK_PINS)
    assert "alter vtc0 dc=1.2" in lines and "alter vsg0 dc=0" in lines
    assert not any(ln.startswith("alter vtcb3 ") for ln in lines)      # off before and after
    assert now["sg0"] == 0 and now["tcb3"] == 1


# --- distortion --------------------------------------------------------------------------------

def test_cubic_ratio_of_a_known_transfer():
    from model.distortion import cubic_ratio
    v = np.linspace(-0.3, 0.3, 81)
    y = 2.0 * (v - 0.4 * v ** 3 + 0.1 * v ** 5)
    assert cubic_ratio(v, y, 0.3) == pytest.approx(-0.4, rel=1e-6)
    assert cubic_ratio(v, np.tanh(v), 0.3) == pytest.approx(-1 / 3, rel=0.02)
    with pytest.raises(ValueError):
        cubic_ratio(v[:5], y[:5], 0.3)
    with pytest.raises(ValueError):
        cubic_ratio(v, np.full(v.size, np.nan), 0.3)


def test_im3_of_a_cubic_in_the_flat_band():
    """Two tones deep in the pass band: IM3 = (3/4) |k3| A^2 of the core alone."""
    from model.distortion import im3_dbc
    model = Model(prototype())
    got, tones, prods = im3_dbc(model, 0, 4, 0.1, 0.10 * F0, 0.11 * F0, -0.5, 0.0, 0.0)
    assert got == pytest.approx(20 * math.log10(0.75 * 0.5 * 0.1 ** 2), abs=0.05)
    # twice the amplitude: 12 dB worse
    got2, _, _ = im3_dbc(model, 0, 4, 0.2, 0.10 * F0, 0.11 * F0, -0.5, 0.0, 0.0)
    assert got2 - got == pytest.approx(20 * math.log10(4), abs=0.05)


@pytest.mark.parametrize("k3", [(-0.5, -0.2), (-0.2, -0.5)])
def test_im3_adds_core_and_follower_in_either_order(k3):
    """The follower sees the core's output (gain 1 in the prototype, R_T Gm = 1): the products
    add in magnitude whichever of the two is the larger."""
    from model.distortion import im3_dbc
    model = Model(prototype())
    got, _, _ = im3_dbc(model, 0, 4, 0.1, 0.10 * F0, 0.11 * F0, k3[0], 0.0, k3[1])
    assert got == pytest.approx(20 * math.log10(0.75 * 0.7 * 0.1 ** 2), abs=0.05)


def test_im3_of_the_output_term():
    """Far below the band edge node A of the prototype is R_T = 100 ohm (the ladder's total
    capacitance, 3.2 / (w0 R_T), is 0.065 R_T^-1 at 0.02 f0) and Gm R_T = 1: a cubic output
    conductance g_o3 gives (3/4) g_o3 X_A^3 R_T against the tone, with X_A = amp."""
    from model.distortion import im3_dbc
    got, _, _ = im3_dbc(Model(prototype()), 0, 4, 0.1, 0.020 * F0, 0.022 * F0, 0.0, 5e-3, 0.0)
    assert got == pytest.approx(20 * math.log10(0.75 * 5e-3 * R0 * 0.1 ** 2), abs=0.1)


def test_im3_needs_ordered_tones():
    from model.distortion import im3_dbc
    with pytest.raises(ValueError):
        im3_dbc(Model(prototype()), 0, 4, 0.1, 0.11 * F0, 0.10 * F0, -0.5, 0.0, 0.0)
