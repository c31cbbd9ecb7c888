"""PUFFIN-LADDER element values: per band totals, bank segments and trim, from H(s - delta).

Run `python3 -m model.design` to print the value table: per band the fitted totals, what the
banks add to each node's own loading, and the ladder as built (mid code, tt): DC gain, -3 dB
frequency, peaking and its shape against Butterworth next to the fit's; then the production
trim emulated on the model at the five corners.  `python3 -m model.banks` writes the generated
netlists from this table (the value table computes, the generator writes).

The fit (design review finding 20): per band, R_T, C2 and C1 (totals) with L1, L2 fixed and C3
held at node A's own loading (no C3 bank), minimising the largest deviation from the ideal
fifth-order Butterworth magnitude over 0.05-1.5 f3 with the -3 dB point held at nominal, on the
network as built (input and output poles, each node's measured loading, node A's conductance
from the slices), with no termination margin.  The margin's job, peaking after trim at the fast
and passive-crossing corners, is a bound checked on the model's trim emulation instead.

The plan's numbers that are inputs here (architecture sections 3 to 5) are in PLAN, with the
typical-corner block figures (slice Gm, follower gain, input and output poles) of the benches
named beside them; the corners' figures are in CORNERS; each node's own loading per band is in
LOADING, from the nodes bench.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from model.butterworth import band_metrics
from model.ladder import DELTA, Ladder, Network, fit_band, fit_minimax, shape_error
from model.trim import F_REF, TARGET_DB, TrimReject, choose_code, relative_gain

BANDS = (600, 700, 850, 1000)           # nominal -3 dB bandwidth, MHz; band pin code 0..3
MID_CODE = 4

PLAN = {
    # coils, per side (architecture section 3): fixed for all bands, outside the core
    "l1": 28.9e-9,
    "l2": 17.4e-9,
    # Norton transconductance of one slice (S): benches/blocks/gm_slice.sp, tt; slices 0 and 1
    # (always on) are gm_slice, slices 2..4 (switched by band) the cascoded gm_slice_sw, whose
    # off state leaves node A (lower Gm, higher r_out: 2.522 mS and 6.9 kohm with its bleeds,
    # against 2.672 mS and 2.63 kohm)
    "gm_slice": 2.672e-3,
    "gm_slice_sw": 2.522e-3,
    "rout_sw": 6950.0,
    # output source follower gain: benches/blocks/out_follower.sp, tt
    "a_sf": 0.87,
    # single-pole equivalents of the input (50 ohm into the slices' gates; per band, as the
    # slices' Miller capacitance follows node A) and of the followers into 0.5 pF, from their
    # phase at 600 MHz: nodes bench, tt, extracted gm_core (in_pole_B_mhz, out_pole_B_mhz)
    "f_in": {600: 5.84e9, 700: 5.60e9, 850: 5.46e9, 1000: 5.49e9},
    "f_out": 4.92e9,
    # node A has no explicit capacitor (no C3 bank): the slices, the termination and the wire
    # are C3 in every band, and the 600 and 700 MHz bands take it as it is.  A switched C3 for
    # the 600 MHz band alone left its off units on node A in the other three bands, where node A
    # is the binding budget (design notes, node A)
    "c3_bank": False,
    # capacitor trim: every segment is 72% fixed plus binary sub-units of 7%, 14%, 28%
    "c_fixed": 0.72,
    "c_step": 0.07,
    # termination trim: conductance (1 - g_step (code - 4)), here +1.75% per code, rising with
    # the capacitors.  With the coils fixed, a ladder scaled in frequency keeps its shape when
    # C goes as k and G_T as sqrt(k) (about +3.5% per code); the architecture's -1.75% per
    # code held peaking at the fast corner when rppd and cmim fall together.  Model, at the
    # codes the trim bench picked on the banks of 828931e: the worst trimmed shape 0.64 / 0.88
    # / 0.98 / 1.49 dB at -1.75%, 0.46 / 0.60 / 0.60 / 0.93 at +1.75%, 0.47 / 0.51 / 0.48 /
    # 1.03 at +3.5% (which misses the end-code bound at fast_hot, 1000 MHz band: 0.25 dB)
    "g_step": -0.0175,
    # peaking bound of the model after the emulated production trim at the fast and the
    # passive-crossing corners: the locked row's 1 dB less 0.35 dB for what the model does not
    # hold (switch R_on and the off units' loading over corners, the slices' excess phase beyond
    # tt); on the previous value table the model read 0.82 / 0.77 dB in the 1000 MHz band where
    # the circuit read 0.69 / 0.82 (fast_hot / fast_rbcs_cwcs, signoff run of 6f7aa42)
    "peak_bound_db": 0.65,
    # the end codes must bracket -3 dB at f_nom by at least this much (design review finding 22)
    "trim_margin_db": 0.3,
    # node A's budget (1.10 pF per side effective in the 1000 MHz band, gm_core row
    # node_a_1000): the termination's 'up' units s1..s3 (G_T(600) - G_T(1000)) are off in the
    # 1000 MHz band and load node A through their rppd halves with their switches' junctions,
    # about 60 fF per side per mS (gm_core rt bench, extracted: 1144 / 1208 / 1168 fF at 3.04 /
    # 4.13 / 3.40 mS, tt, five plain slices).  At most 3.5 mS: with 4.24 mS (the free fit of the
    # 600 MHz band) the drawn core alone read 1043-1080 fF per side over the five corners
    # (gm_core rt bench, extracted), at the row's 1080; 3.5 mS takes about 45 fF off and costs
    # the 600 MHz band's shape 0.1 dB (model: 0.12 -> 0.23 dB)
    "term_off_max": 3.5e-3,
    # the model's DC gain at mid code, tt, at least this in every band: the fast corners lie
    # about 1 dB lower in the model's trim emulation and the circuit a little lower again (the
    # 1000 MHz band read -4.65 dB at the fast corners with -4.00 here), against the -6 dB row
    "gain_floor_db": -4.0,
    # the 1000 MHz band's DC gain, which sets its R_T (design_bands): its shape hardly depends
    # on R_T, its gain and its peaking after trim at the fast corners do
    "gain_1000_db": -3.7,
}

# The configuration's five corners as the ladder sees them.  Passives from the kit's corner
# libraries ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models): rppd sheet 234 / 260 / 286 ohm/sq
# (cornerRES.lib, bcs / typ / wcs) with tc1 = 170e-6, tc2 = 0.4e-6 per K about 27 C
# (resistors_mod.lib); cmim area capacitance 0.9 / 1.0 / 1.1 of typical (cornerCAP.lib).
# Slice Gm and differential output resistance, follower gain and bandwidth: doc/crossings.md
# (gm_slice and out_follower block decks, schematic); the passive crossings take their MOS
# corner's figures, since the slice's Gm follows the res corner and these share it with the
# corresponding sign-off corner (fast_rbcs_cwcs: res bcs as fast_hot; slow_rwcs_cbcs: res wcs
# as slow_cold).
RPPD_SHEET = {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}
RPPD_TC = (170e-6, 0.4e-6)
CMIM_AREA = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}
CORNERS = {
    "tt": {"res": "typ", "cap": "typ", "temp": 27, "gm": 2.672e-3, "rout": 2629,
           "a_sf": 0.8686, "bw_sf": 4.013e9},
    "slow_cold": {"res": "wcs", "cap": "wcs", "temp": -20, "gm": 2.739e-3, "rout": 1746,
                  "a_sf": 0.8744, "bw_sf": 4.196e9},
    "fast_hot": {"res": "bcs", "cap": "bcs", "temp": 85, "gm": 2.636e-3, "rout": 2686,
                 "a_sf": 0.8546, "bw_sf": 7.271e9},
    "fast_rbcs_cwcs": {"res": "bcs", "cap": "wcs", "temp": 85, "gm": 2.636e-3, "rout": 2686,
                       "a_sf": 0.8546, "bw_sf": 7.271e9},
    "slow_rwcs_cbcs": {"res": "wcs", "cap": "bcs", "temp": -20, "gm": 2.739e-3, "rout": 1746,
                       "a_sf": 0.8744, "bw_sf": 4.196e9},
}
PEAK_CORNERS = ("fast_hot", "fast_rbcs_cwcs")     # where the peaking bound is checked


def passive_scale(corner):
    """(res, cap): rppd resistance and cmim capacitance at a corner relative to typical."""
    c = CORNERS[corner]
    dt = c["temp"] - 27.0
    res = RPPD_SHEET[c["res"]] / RPPD_SHEET["typ"] * (1 + RPPD_TC[0] * dt + RPPD_TC[1] * dt ** 2)
    return res, CMIM_AREA[c["cap"]]


# Each node's loading beyond the explicit bank elements, per band at the mid code, at tt:
# capacitance (F) and conductance (S), differential.  It holds the slices' drains and output
# conductance (node A), the follower's gate (node C), the switched-off units' residual
# capacitance, the switches' series loss and the wire estimates.  Taken from the nodes bench
# (`signoff sim signoff/puffin_ladder.toml nodes --corner tt`, benches/nodes.sp) on the banks
# of the previous value table, by `python3 -m model.design --nodes LOG` (see update_loading).
LOADING = {
    600: {"ca": 563e-15, "cb": 112e-15, "cc": 205e-15, "ga": 1324e-6, "gb": 220e-6, "gc": 82e-6},
    700: {"ca": 530e-15, "cb": 193e-15, "cc": 232e-15, "ga": 1118e-6, "gb": 122e-6, "gc": 53e-6},
    850: {"ca": 529e-15, "cb": 257e-15, "cc": 268e-15, "ga": 1030e-6, "gb": 67e-6, "gc": 23e-6},
    1000: {"ca": 497e-15, "cb": 298e-15, "cc": 297e-15, "ga": 852e-6, "gb": 44e-6, "gc": 7e-6},
}


def slices_on(band_code):
    """Slices enabled: 5 - band (slices 0 and 1 always on)."""
    return 5 - band_code


def slice_gm(band_code, plan=PLAN):
    """The enabled slices' Norton transconductance at tt (S): two plain slices and 3 - band
    cascoded ones."""
    return 2 * plan["gm_slice"] + (slices_on(band_code) - 2) * plan["gm_slice_sw"]


def segments_on(band_code):
    """Bank segments on, base first: 1000 base only; 850 adds s1; 700 s1, s2; 600 all."""
    return [True, band_code <= 2, band_code <= 1, band_code == 0]


@dataclass(frozen=True)
class BandDesign:
    band: int            # MHz
    fit: Ladder          # fitted totals, built as they are (no termination margin)
    dev_db: float        # the fit's largest deviation from Butterworth, 0.05-1.5 f3, dB


def explicit_row(fit: Ladder, band_code, plan=PLAN, loading=LOADING):
    """What the banks must add to a band's own loading (differential values).

    C_explicit = C_total - loading.  Every explicit capacitor carries its shunt G = delta*C;
    the node's own loading needs delta*C_loading too, less the conductance it already has:
      node A: termination bank G_T = 1/R_T + delta*C3_load - G_A_load (the slices' output
              conductance is counted inside the termination);
      nodes B, C: a shunt g_par = delta*C_load - G_load, at least zero."""
    ld = loading[BANDS[band_code]]
    return {"c3": max(fit.c3 - ld["ca"], 0.0), "c2": fit.c2 - ld["cb"], "c1": fit.c1 - ld["cc"],
            "gt": 1.0 / fit.rt + DELTA * ld["ca"] - ld["ga"],
            "gpar_b": max(DELTA * ld["cb"] - ld["gb"], 0.0),
            "gpar_c": max(DELTA * ld["cc"] - ld["gc"], 0.0),
            "n_on": slices_on(band_code)}


def explicit_values(designs, plan=PLAN, loading=LOADING):
    """Per band, explicit_row of each design: {band: row}."""
    items = designs.items() if isinstance(designs, dict) else enumerate(designs)
    return {d.band: explicit_row(d.fit, i, plan, loading) for i, d in items}


def row_network(r, band_code, code=MID_CODE, corner="tt", g_dn=0.0, plan=PLAN, loading=LOADING):
    """The ladder as built from one band's explicit row, at a trim code and a corner.

    Explicit capacitors trim as (c_fixed + c_step*code), scale with the cmim corner and carry
    their shunt G = delta*C, which scales with the rppd corner; the termination conductance
    trims as (1 - g_step*(code - 4)) except its untrimmed 'down' part g_dn.  Each node's own
    loading (slices, follower, switched-off units) is held at its typical, mid-code value,
    except the slices' output conductance at node A (n_on / r_out of the corner), the slice Gm,
    and the follower's gain and pole (scaled with its block bandwidth)."""
    band = BANDS[band_code]
    ld = loading[band]
    c = CORNERS[corner]
    t = CORNERS["tt"]
    res, cap = passive_scale(corner)
    kc = plan["c_fixed"] + plan["c_step"] * code
    kg = 1.0 - plan["g_step"] * (code - MID_CODE)
    # the corner's change of the slices' output conductance; the cascoded slices' r_out is
    # taken to move over the corners as the plain slice's does (block deck at tt only)
    n_sw = r["n_on"] - 2
    g_sl = (2 / t["rout"] + n_sw / plan["rout_sw"]) * (t["rout"] / c["rout"] - 1.0)
    return Network(
        g_a=((r["gt"] - g_dn) * kg + g_dn + DELTA * r["c3"] * kc) / res + ld["ga"] + g_sl,
        c3=r["c3"] * kc * cap + ld["ca"],
        l2=plan["l2"], r2=DELTA * plan["l2"],
        g_b=(DELTA * r["c2"] * kc + r["gpar_b"]) / res + ld["gb"], c2=r["c2"] * kc * cap + ld["cb"],
        l1=plan["l1"], r1=DELTA * plan["l1"],
        g_c=(DELTA * r["c1"] * kc + r["gpar_c"]) / res + ld["gc"], c1=r["c1"] * kc * cap + ld["cc"],
        gm=slice_gm(band_code, plan) * c["gm"] / t["gm"],
        a_sf=plan["a_sf"] * c["a_sf"] / t["a_sf"],
        f_in=plan["f_in"][band], f_out=plan["f_out"] * c["bw_sf"] / t["bw_sf"])


def fit_built(band_code, gt_max=None, gain_db=None, plan=PLAN, loading=LOADING):
    """Minimax fit of one band on its network as built (mid code, tt), -3 dB held at nominal.

    Parameters: log R_T, C2, C1 (totals); C3 is node A's own loading.  gt_max, if given, holds
    the termination bank's conductance at most this (S); gain_db the DC gain at this value (dB,
    mid code, tt).  Starts: the RMS fit of model.ladder.fit_band (the
    previous procedure, without its margin) and four spreads about it.  Returns a BandDesign."""
    band = BANDS[band_code]
    f0 = band * 1e6
    ld = loading[band]

    def ladder(x):
        rt, c2, c1 = np.exp(x)
        return Ladder(rt=rt, c3=ld["ca"], c2=c2, c1=c1, l2=plan["l2"], l1=plan["l1"],
                      f_in=plan["f_in"][band], f_out=plan["f_out"])

    def row(x):
        return explicit_row(ladder(x), band_code, plan, loading)

    def build(x):
        return row_network(row(x), band_code, plan=plan, loading=loading)

    ineq, eq = [], []
    if gt_max is not None:
        ineq.append(lambda x: 1e3 * (gt_max - row(x)["gt"]))
    if gain_db is not None:
        eq.append(lambda x: 20 * math.log10(abs(build(x).response([1e6])[0])) - gain_db)
    rms, _ = fit_band(f0, plan["l1"], plan["l2"], c3_floor=ld["ca"], f_in=plan["f_in"][band],
                      f_out=plan["f_out"], c3_fixed=True)
    x0 = np.log([rms.rt, rms.c2, rms.c1])
    starts = [x0] + [x0 + np.log(k) for k in
                     ([1.15, 1.0, 1.0], [1.3, 0.9, 1.0], [1.0, 1.1, 0.9], [1.2, 1.0, 1.1])]
    x, dev = fit_minimax(build, starts, f0, ineq=ineq, eq=eq)
    lad = ladder(x)
    r = explicit_row(lad, band_code, plan, loading)
    if min(r["c2"], r["c1"], r["gt"]) <= 0:
        raise ValueError(f"band {band}: the fit asks for a negative bank ({r}): the node's own "
                         "loading exceeds the total it needs")
    return BandDesign(band=band, fit=lad, dev_db=dev)


def design_bands(plan=PLAN, loading=LOADING):
    """The four bands' fits (fit_built), 600 MHz first.

    The termination is a thermometer of 'up' units (gm_core's pins carry every segment's sgb
    and trim bits, so each band's step, either way, is a trimmed unit on with its segment; a
    falling step would need a 'down' unit and new pins, and the generator says so).  The
    1000 MHz band's shape hardly depends on its R_T (0.81-0.85 dB from 214 to 222 ohm on the
    loading of the plain slices), its DC gain and peaking do: its R_T is set by its DC gain,
    plan['gain_1000_db'] (a free minimax leaves R_T ill-determined, and it wandered by 5%
    between loading iterations).  Then the lower bands' banks are held within
    plan['term_off_max'] of the 1000 MHz band's (their units are off, and load node A, there)."""
    d = [fit_built(i, plan=plan, loading=loading) for i in range(3)]
    d.append(fit_built(3, gain_db=plan["gain_1000_db"], plan=plan, loading=loading))
    # node A's budget: the lower bands' termination at most term_off_max above the 1000 MHz
    # band's (their units are off, and load node A, in that band)
    cap = explicit_row(d[3].fit, 3, plan, loading)["gt"] + plan["term_off_max"]
    for k in (0, 1, 2):
        if explicit_row(d[k].fit, k, plan, loading)["gt"] > cap:
            d[k] = fit_built(k, gt_max=cap, plan=plan, loading=loading)
    return d


def update_loading(log_text, designs, plan=PLAN, loading=LOADING):
    """New loading table from a nodes-bench log measured on the banks of `designs`.

    loading = measured node C (G) - the explicit bank C (G) that was built."""
    vals = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M))
    rows = explicit_values(designs, plan, loading)
    new = {}
    for b in BANDS:
        try:
            m = {k: float(vals[f"{k}_{b}_{'ff' if k[0] == 'c' else 'us'}"]) *
                 (1e-15 if k[0] == "c" else 1e-6) for k in ("ca", "cb", "cc", "ga", "gb", "gc")}
        except KeyError as exc:
            raise ValueError(f"nodes log lacks {exc}") from None
        r = rows[b]
        new[b] = {"ca": m["ca"] - r["c3"], "cb": m["cb"] - r["c2"], "cc": m["cc"] - r["c1"],
                  "ga": m["ga"] - r["gt"] - DELTA * r["c3"],
                  "gb": m["gb"] - DELTA * r["c2"] - r["gpar_b"],
                  "gc": m["gc"] - DELTA * r["c1"] - r["gpar_c"]}
    return new


def segments(rows, key):
    """Thermometer segments of one bank: base (1000 band value) and s1..s3 increments."""
    vals = [rows[b][key] for b in (1000, 850, 700, 600)]
    seg = [vals[0]] + [vals[k] - vals[k - 1] for k in (1, 2, 3)]
    if min(seg) < -1e-18:
        raise ValueError(f"bank {key} is not monotonic over the bands: {seg}")
    return [max(s, 0.0) for s in seg]


def thermometer(rows, key):
    """Split a per-band value into a base and per-segment units for the band thermometer.

    Segment s_k (k = 1..3) is on for bands 850, 700, 600 respectively onwards.  The step
    from the band before to the band where s_k turns on is an 'up' unit (on with s_k) when the
    value rises, or a 'down' unit (on while s_k is off) when it falls.  Returns
    (base, [(k, value, 'up' | 'down'), ...]), base being the part on in every band."""
    vals = [rows[b][key] for b in (1000, 850, 700, 600)]
    units, down = [], 0.0
    for k in (1, 2, 3):
        step = vals[k] - vals[k - 1]
        if step >= 0:
            units.append((k, step, "up"))
        else:
            units.append((k, -step, "down"))
            down += -step
    base = vals[0] - down
    if base < -1e-12:
        raise ValueError(f"{key}: the bands cannot share a base: {vals}")
    return max(base, 0.0), units


def down_part(rows, key, band):
    """The part of a band's value carried by 'down' units (on while their segment is off)."""
    _, units = thermometer(rows, key)
    on = segments_on(BANDS.index(band))
    return sum(v for k, v, kind in units if kind == "down" and not on[k])


def band_network(designs, band_code, code=MID_CODE, corner="tt", plan=PLAN, loading=LOADING):
    """The ladder as built at a trim code and corner, with the termination's untrimmed 'down'
    units (known once every band is designed) held at their value."""
    band = BANDS[band_code]
    rows = explicit_values(designs, plan, loading)
    g_dn = down_part(rows, "gt", band) if len(rows) == len(BANDS) else 0.0
    return row_network(rows[band], band_code, code, corner, g_dn, plan, loading)


@dataclass(frozen=True)
class TrimEmulation:
    band: int            # MHz
    code: int | None     # chosen code; None when the part would be rejected
    rel: tuple           # gain at f_nom relative to 50 MHz, dB, codes 0..7
    peak_db: float       # peaking at the chosen code
    f3: float            # -3 dB frequency at the chosen code, Hz
    gain_db: float       # DC gain at the chosen code
    reject: str = ""

    @property
    def margin0(self):
        """How far code 0 stays above -3 dB at f_nom (dB; the trim needs it positive)."""
        return self.rel[0] - TARGET_DB

    @property
    def margin7(self):
        """How far code 7 stays below -3 dB at f_nom (dB; the trim needs it positive)."""
        return TARGET_DB - self.rel[-1]


def emulate_trim(designs, band_code, corner, plan=PLAN, loading=LOADING):
    """The production trim (model/trim.py's rule) on the model at a corner: every code's gain at
    f_nom relative to 50 MHz, the code nearest -3 dB, and that code's peaking, f3 and gain."""
    band = BANDS[band_code]
    f = np.unique(np.concatenate((np.geomspace(1e6, 5e9, 371), [F_REF, band * 1e6])))
    sweeps = {}
    for code in range(8):
        net = band_network(designs, band_code, code, corner, plan, loading)
        sweeps[code] = (f, 20 * np.log10(np.abs(net.response(f))))
    rel = tuple(relative_gain(*sweeps[c], band) for c in range(8))
    try:
        code, _ = choose_code(sweeps, band)
    except TrimReject as exc:
        return TrimEmulation(band, None, rel, math.nan, math.nan, math.nan, str(exc))
    g, f3, pk = band_metrics(*sweeps[code])
    return TrimEmulation(band, code, rel, pk, f3, g)


def check_bounds(designs, plan=PLAN, loading=LOADING):
    """The bounds that replace the termination margin: at the fast and passive-crossing corners
    the peaking after trim within plan['peak_bound_db'], and at every corner the end codes
    bracketing -3 dB by plan['trim_margin_db']; and the DC gain floor at mid code, tt.
    Returns the list of violations (empty: met)."""
    bad = []
    for i, d in enumerate(designs):
        g = band_network(designs, i, plan=plan, loading=loading).metrics()[0]
        if g < plan["gain_floor_db"] - 0.01:
            bad.append(f"tt, {d.band} MHz: DC gain {g:.2f} dB at mid code below the floor "
                       f"{plan['gain_floor_db']} dB")
    for corner in CORNERS:
        for i in range(len(BANDS)):
            e = emulate_trim(designs, i, corner, plan, loading)
            if e.code is None:
                bad.append(f"{corner}, {e.band} MHz: {e.reject}")
                continue
            if corner in PEAK_CORNERS and e.peak_db > plan["peak_bound_db"]:
                bad.append(f"{corner}, {e.band} MHz: peaking {e.peak_db:.2f} dB after trim "
                           f"(code {e.code}) above {plan['peak_bound_db']} dB")
            if min(e.margin0, e.margin7) < plan["trim_margin_db"]:
                bad.append(f"{corner}, {e.band} MHz: end codes {e.margin0:+.2f} / {e.margin7:+.2f} "
                           f"dB from -3 dB, below {plan['trim_margin_db']} dB")
    return bad


def table(designs, plan=PLAN):
    rows = explicit_values(designs, plan)
    lines = ["band | R_T | C3 tot | C2 tot | C1 tot | C2 expl | C1 expl | G_T bank | g_par B | "
             "g_par C | slices | gain | f3 | peak | fit dev | built dev | built at 1.5 f3",
             "MHz | ohm | pF | pF | pF | pF | pF | mS | uS | uS | on | dB | MHz | dB | dB | dB | dB"]
    for i, d in enumerate(designs):
        r = rows[d.band]
        net = band_network(designs, i, plan=plan)
        g, f3, pk = net.metrics()
        dev, att = shape_error(net)
        lines.append(
            f"{d.band} | {d.fit.rt:.1f} | {d.fit.c3 * 1e12:.3f} | {d.fit.c2 * 1e12:.3f} | "
            f"{d.fit.c1 * 1e12:.3f} | {r['c2'] * 1e12:.3f} | {r['c1'] * 1e12:.3f} | "
            f"{r['gt'] * 1e3:.3f} | {r['gpar_b'] * 1e6:.0f} | {r['gpar_c'] * 1e6:.0f} | "
            f"{r['n_on']} | {g:.2f} | {f3 / 1e6:.1f} | {pk:.2f} | {d.dev_db:.2f} | {dev:+.2f} | "
            f"{att:.2f}")
    return "\n".join(lines)


def trim_table(designs, plan=PLAN):
    lines = ["corner | band | code | peak | f3 | gain | code 0 | code 7 | end-code margins",
             " | MHz | | dB | MHz | dB | dB at f_nom | dB at f_nom | dB (code 0 / code 7)"]
    for corner in CORNERS:
        for i in range(len(BANDS)):
            e = emulate_trim(designs, i, corner, plan)
            if e.code is None:
                lines.append(f"{corner} | {e.band} | rejected | | | | {e.rel[0]:+.2f} | "
                             f"{e.rel[-1]:+.2f} | {e.margin0:+.2f} / {e.margin7:+.2f}")
                continue
            lines.append(f"{corner} | {e.band} | {e.code} | {e.peak_db:.2f} | {e.f3 / 1e6:.1f} | "
                         f"{e.gain_db:.2f} | {e.rel[0]:+.2f} | {e.rel[-1]:+.2f} | "
                         f"{e.margin0:+.2f} / {e.margin7:+.2f}")
    return "\n".join(lines)


def print_loading(new):
    print("LOADING = {")
    for b in BANDS:
        v = new[b]
        print(f'    {b}: {{"ca": {v["ca"] * 1e15:.0f}e-15, "cb": {v["cb"] * 1e15:.0f}e-15, '
              f'"cc": {v["cc"] * 1e15:.0f}e-15, "ga": {v["ga"] * 1e6:.0f}e-6, '
              f'"gb": {v["gb"] * 1e6:.0f}e-6, "gc": {v["gc"] * 1e6:.0f}e-6}},')
    print("}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--nodes", metavar="LOG", help="a nodes-bench log measured on the banks of "
                    "the current table: print the loading table it gives")
    args = ap.parse_args(argv)
    designs = design_bands()
    if args.nodes:
        with open(args.nodes) as fh:
            print_loading(update_loading(fh.read(), designs))
        return 0
    print("PUFFIN-LADDER value table (model: the ladder as built, mid code, tt; differential values)")
    print(f"L1 = {PLAN['l1'] * 1e9:.1f} nH, L2 = {PLAN['l2'] * 1e9:.1f} nH per side, "
          f"delta = {DELTA:.4g} rad/s; shape: largest deviation from Butterworth of the same "
          "f3 over 0.05-1.5 f3 (fit: on the fit's grid; built: sampled as the response bench)")
    print(table(designs))
    print()
    print("Production trim emulated on the model (code nearest -3 dB at f_nom against 50 MHz)")
    print(trim_table(designs))
    bad = check_bounds(designs)
    print()
    if bad:
        print("BOUNDS NOT MET:")
        for b in bad:
            print("  " + b)
        return 1
    print(f"bounds met: peaking after trim <= {PLAN['peak_bound_db']} dB at "
          f"{', '.join(PEAK_CORNERS)}; end codes >= {PLAN['trim_margin_db']} dB from -3 dB at "
          f"every corner; DC gain >= {PLAN['gain_floor_db']} dB at mid code, tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
