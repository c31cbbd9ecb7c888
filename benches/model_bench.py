"""PUFFIN-LADDER model bench: block simulations -> the model -> against the whole circuit.

Run by the sign-off tool as a command bench once per corner (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_VDD set); every deck includes the corner's header and the
netlist of the leaf blocks, so gm_core is its extracted netlist here as in every other bench.

Block simulations (AC from 20 MHz to 3 GHz, .noise where a density is taken):
  fol    the output follower with its sink (bias and follower boost) into the ADC's 0.5 pF and
         the output wire: gain and pole, input admittance, input-referred noise density; its
         gate level (the ladder's common mode, which holds the output at vocm) is kept for
         the unit decks;
  banks  the drawn C2 and C1 banks (their extracted netlists), each read whole at every band
         and trim code at the ladder's common mode: the units on and off, their switches'
         R_on, shunt and loss units and the drawn wire, as one admittance per code;
  units  the core's wire loads at nodes A, B, C and at the input (read from
         spice/puffin_core.sp; design review finding 13: node C is where the bandwidth is most
         sensitive to capacitance) and the two coils, each driven on its own at the ladder's
         common mode;
  core   the drawn core with its bias and common-mode loop, at every band and trim code, as a
         two-port driven through its 50 ohm source (design review findings 28, 35): node A's
         own admittance Y22 with the inputs quiet (the slices on and off, the termination at
         the code), the Norton transconductance Y21 and the input admittance with node A held
         (an AC short); node A's noise current density at the mid code.
The model (model/circuit.py) then predicts response, step response and noise for all 32
band and trim codes (written to model_codes.csv; `--codes mid` simulates the core at the mid
code alone, which is all the rows compare: the sign-off's bench, and its planted fault's five
reruns, take that; `make records` takes all 32), and the whole circuit is simulated at the
mid code in every band at the corner's supply and temperature (the trim bench's deck).
Prints err_B_pct, the model's -3 dB bandwidth against the circuit's, for each band, and
beside it the two bandwidths, the model's step overshoot and noise at the mid code, and the
worst fit residual of the block figures; and each band's shape at mid code by the response
bench's measure (model.shape) on the circuit's own sweep and on the model's: model_shape_B_db,
circuit_shape_B_db, shape_err_B_db (|model's| - |circuit's|) and shape_curve_B_db (the largest
difference between the two deviation curves).  `--forms RUN_DIR` prints, from a finished run
at tt, the core's, the banks' and the follower's frequency forms for a value fit over frequency
(the value table that took them was tried and not kept: doc/design-notes.md part five; the
built banks come from the flat loading of model/design.py, LOADING).  A failed simulation, an unreadable output or a fit
that does not describe its block (the model on the fitted forms against the model on the
sampled block figures themselves, more than MAX_FIT_BW_PCT apart in bandwidth) exits non-zero.

Run time: inside a deck, band, trim and switch states change by `alter` of their source
values (the netlist is parsed once a deck); every deck without .noise runs on KLU, so the
core's node-A noise at mid code is a deck of its own (core_noise) on the default solver and
settings; the core and whole-circuit decks find their operating points as the trim bench
does (trim_bench.OP_SETTING).
"""
from __future__ import annotations

import argparse
import csv
import importlib.util
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import (BlockError, Shunt, decoder_levels,  # noqa: E402
                          Sampled, fit_series, fit_zero_pole, fit_shunt, fit_switched, read_wrdata,
                          wire_loads)
from model.circuit import BlockSet, CoreFigures, Model, pct_error, step_figures  # noqa: E402
from model.design import BANDS, MID_CODE, PLAN  # noqa: E402
from model.distortion import cubic_ratio, im3_dbc  # noqa: E402
from model.butterworth import band_metrics  # noqa: E402
from model.shape import compare  # noqa: E402

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tb)
BenchError = tb.BenchError

ALL_CODES = tuple(range(8))     # the core at every trim code: the model for all 32 codes
F_FIT = (20e6, 3e9)            # the fits' frequency span
AC = "ac dec 20 20meg 3g"
NOISE_SPAN = "dec 10 10meg 3g"
DC_CORE = 0.3                  # differential DC sweeps (V) for the third-order coefficients:
DC_FOL = 0.5                   # the core's gates, the follower's gates
R_HOLD = 20                    # ohm across node A for the core's held sweep
R_SHORT = 1e-3                 # ohm across node A for Y21 (node A held: an AC short)
CKT_SPAN = 1.9                 # the whole circuit swept to 1.9 x nominal: the shape reads to
                               # 1.5 f3, and the untrimmed f3 reaches 1.07 x nominal at fast_hot
                               # (the trim bench's 1.6 stopped 0.3 MHz short there)
IM3_TONES = (760e6, 800e6)     # the im3 bench's tones and amplitude (0.05 V a side a tone)
IM3_AMP = 0.1
MAX_FIT_BW_PCT = 1.0           # the fitted forms against the sampled block figures: the model's
                               # bandwidth may move this much, no more
CORE_PINS = ["sl0", "sl1", "sl2", "slb0", "slb1", "slb2", "sgb0", "sgb1", "sgb2"] + \
    [f"tcb{k}" for k in range(12)]
BANK_PINS = ["sg0", "sg1", "sg2", "sgb0", "sgb1", "sgb2"] + [f"tc{k}" for k in range(12)] + \
    [f"tcb{k}" for k in range(12)]
BANKS = (("c2_bank", "b"), ("c1_bank", "c"))   # the drawn banks at nodes B and C
WIRE_NETS = {"a": "ap", "b": "bp", "c": "cp", "in": "inp", "out": "outp"}


def preamble(header, title):
    return (f"* PUFFIN-LADDER model bench: {title} (written by benches/model_bench.py)\n"
            f"{header}.include {tb.env('SIGNOFF_NETLIST')}\n")


def run_deck(work, name, text):
    tb.simulate(work, name, text)


# --- the output follower ------------------------------------------------------------------

def follower_deck(header, out_wire):
    return preamble(header, "output follower") + f"""
vdd vdd 0 {{vdd}}
iref vdd irefn 10u
riref vdd irefn 10meg
* the bias block with its servo loop closed: vbt on both vbo and vbt, as the core joins them
xb irefn vbt vbt vbs vdd 0 vbp 0 vdd bias_core
cvbt vbt 0 1.4p
vvocm vocmx 0 0.35
rvocm vocmx vocm 1k
* the common-mode block whole (drawn and extracted: its follower boost is inside the cell), its
* replica on the gate level vl as the core's on the ladder midpoint; only its boost's current
* into vbs reaches this deck, and its OTA output drives nothing here
xcm vl vocm pgx vbs vdd 0 vbp 0 vdd cmfb
* gate level: a copy of the follower with both gates at vl, pulled to 0.35 V at its sources
* (the common-mode loop's job in the core) through a high-gain map
xcopy vl vl vo vo2 vbs vdd 0 vocm 0 out_follower
bvl vl 0 v = 0.8 - 0.4*tanh(2500*(v(vo)-0.35))
* differential drive about the gate level (DC sweep and AC, 1 V differential), each side
* through a 0 V ammeter for the input current
vdm dm 0 dc 0 ac 1
eip inpx vl dm 0 0.5
ein innx vl dm 0 -0.5
vamp inpx inp 0
vamn innx inn 0
xdut inp inn outp outn vbs vdd 0 vocm 0 out_follower
clp outp 0 0.5p
cln outn 0 0.5p
xwop outp 0 cparasitic c={out_wire}
xwon outn 0 cparasitic c={out_wire}
.nodeset v(vl)=0.8 v(vo)=0.35
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vl_v = v(vl)
echo "fol_vl_v = $&vl_v"
{AC}
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let yin = i(vamp)/(v(inp)-v(inn))
wrdata fol_ac.txt a yin
noise v(outp,outn) vdm {NOISE_SPAN}
setplot previous
wrdata fol_noise.txt onoise_spectrum
dc vdm {-DC_FOL} {DC_FOL} {DC_FOL / 40}
let vout = v(outp)-v(outn)
wrdata fol_dc.txt vout
.endc
.end
"""


def read_follower(work):
    """(gain, input admittance) fitted, the same sampled, the input-referred noise density and
    the gate level."""
    f, v = read_wrdata(work / "fol_ac.txt", ["a", "yin"])
    k = (f >= F_FIT[0]) & (f <= F_FIT[1])
    fitted = (fit_zero_pole(f[k], v["a"][k], "follower gain"),
              fit_shunt(f[k], v["yin"][k], "follower input", direct=True))
    sampled = (Sampled(f[k], v["a"][k]), Sampled(f[k], v["yin"][k]))
    fn, nv = read_wrdata(work / "fol_noise.txt", ["onoise_spectrum"])
    a = np.interp(fn, f, np.abs(v["a"]))
    en2 = (np.abs(nv["onoise_spectrum"]) / a) ** 2
    vl = read_figure(work / "fol.log", "fol_vl_v")
    return fitted, sampled, (fn, en2), vl


def read_figure(log, name):
    import re
    try:
        text = log.read_text(errors="replace")
    except OSError as exc:
        raise BenchError(f"{log}: {exc}") from None
    m = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not m:
        raise BenchError(f"{log}: no figure {name}")
    return float(m[-1])


# --- the drawn banks ----------------------------------------------------------------------------

def banks_deck(header, vdd, vl, codes=ALL_CODES):
    """Both drawn banks at every band and the given trim codes: p and n at the ladder's common
    mode vl, driven +-0.5 V AC (Y = i/v(p,n), differential); the decoder's outputs change by
    `alter` of their sources (one parse); KLU, as no .noise runs here."""
    now = dict(decoder_levels(0, codes[0]))
    lines = [preamble(header, "the drawn banks"), "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{p} {p} 0 {vdd * now[p]:g}" for p in BANK_PINS]
    for bank, node in BANKS:
        lines += [f"v{node}p {node}p 0 dc {vl:.6g} ac 0.5",
                  f"v{node}n {node}n 0 dc {vl:.6g} ac 0.5 180",
                  f"x{bank} {node}p {node}n {' '.join(BANK_PINS)} vdd vss {bank}"]
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for b in range(4):
        for c in codes:
            ctl += pin_alters(vdd, b, c, now, BANK_PINS)
            ctl += [AC, "let yb = -i(vbp)", "let yc = -i(vcp)", f"wrdata banks_{b}_{c}.txt yb yc",
                    "destroy all"]
    return ("\n".join(lines) + "\n.options klu\n.control\n" + "\n".join(ctl)
            + "\n.endc\n.end\n")


def read_banks(work, codes=ALL_CODES):
    """{"bank_b": {(band, code): form}, "bank_c": ...} fitted (model.blocks.Switched) and
    sampled"""
    fit = {"bank_b": {}, "bank_c": {}}
    smp = {"bank_b": {}, "bank_c": {}}
    for b in range(4):
        for c in codes:
            f, d = read_wrdata(work / f"banks_{b}_{c}.txt", ["yb", "yc"])
            k = (f >= F_FIT[0]) & (f <= F_FIT[1])
            for node in "bc":
                y, what = d[f"y{node}"][k], f"bank {node.upper()} {b}/{c}"
                # a Switched form: its units' capacitance through their switches (one series
                # R for all), its shunt loss and what stays beside them (started from a tenth)
                sh = fit_shunt(f[k], y, what)
                fit[f"bank_{node}"][(b, c)] = fit_switched(f[k], y, Shunt(0.0, 0.1 * sh.c), what)
                smp[f"bank_{node}"][(b, c)] = Sampled(f[k], y)
    return fit, smp


# --- wires and coils ------------------------------------------------------------------------------

def wire_elements():
    """[(tag, Element)] of the core's wires, and the wire loads {net: value}."""
    from model.blocks import Element
    wires = wire_loads((ROOT / "spice/puffin_core.sp").read_text(), list(WIRE_NETS.values()))
    out = [(f"w_{node}", Element(f"w_{node}", "cparasitic", (net,), {"c": wires[net]}))
           for node, net in WIRE_NETS.items()]
    return out, wires


def unit_names(elements):
    return [f"y_{tag}" for tag, _ in elements]


def units_deck(header, vdd, vl, elements):
    lines = [preamble(header, "wires and coils"), "vdd vdd 0 {vdd}", f".param vl={vl:.6g}"]
    names = []
    for k, (tag, el) in enumerate(elements):
        p, n = f"p{k}", f"n{k}"
        lines.append(f"vp{k} {p} 0 dc {{vl}} ac 0.5")
        lines.append(f"vn{k} {n} 0 dc {{vl}} ac 0.5 180")
        par = " ".join(f"{a}={b}" for a, b in el.params.items())
        if el.cell != "cparasitic":
            raise BenchError(f"no unit deck for {el.cell}")
        lines.append(f"x{tag}p {p} 0 cparasitic {par}")
        lines.append(f"x{tag}n {n} 0 cparasitic {par}")
        lines.append(f"let y_{tag} = -i(vp{k})")
        names.append(f"y_{tag}")
    # coils, one a side, from the design's values (the model's ladder, not the core's wiring)
    for tag, l in (("l1", PLAN["l1"]), ("l2", PLAN["l2"])):
        lines.append(f"v{tag} {tag} 0 dc 0 ac 1")
        lines.append(f"x{tag} {tag} 0 coil l={l:g}")
    lets = [ln for ln in lines if ln.startswith("let ")]
    body = [ln for ln in lines if not ln.startswith("let ")]
    body.append(".options klu")
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", AC] + lets
    ctl += ["let z_l1 = -1/i(vl1)", "let z_l2 = -1/i(vl2)"]
    ctl.append(f"wrdata units.txt {' '.join(names)} z_l1 z_l2")
    return "\n".join(body) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def read_units(work, elements, names):
    """The wires {node: admittance} and the coils (l1, l2), fitted and sampled: two dicts with
    those keys."""
    f, on = read_wrdata(work / "units.txt", names + ["z_l1", "z_l2"])
    k = (f >= F_FIT[0]) & (f <= F_FIT[1])
    f = f[k]
    fit, smp = {"wire": {}}, {"wire": {}}
    for (tag, el), name in zip(elements, names):
        y = on[name][k]
        fit["wire"][tag[2:]] = fit_shunt(f, y, tag)
        smp["wire"][tag[2:]] = Sampled(f, y)
    for coil in ("l1", "l2"):
        fit[coil] = fit_series(f, on[f"z_{coil}"][k], f"coil {coil}")
        smp[coil] = Sampled(f, on[f"z_{coil}"][k])
    return fit, smp


# --- the drawn core -----------------------------------------------------------------------------

def pin_alters(vdd, band_code, trim, now, pins):
    """`alter` lines that take the pin sources of `pins` from levels `now` ({pin: 0 or 1}) to
    the decoder's levels at (band_code, trim); `now` is updated."""
    lv = decoder_levels(band_code, trim)
    out = [f"alter v{p} dc={vdd * lv[p]:g}" for p in pins if lv[p] != now[p]]
    now.update({p: lv[p] for p in pins})
    return out


def core_alters(vdd, band_code, trim, now):
    """pin_alters of the core's pins"""
    return pin_alters(vdd, band_code, trim, now, CORE_PINS)


def core_netlist(header, title, vdd):
    """The drawn core with its bias and common-mode loop, its pins at band 0, mid code."""
    lv0 = decoder_levels(0, MID_CODE)
    pins = "\n".join(f"v{p} {p} 0 {vdd * lv0[p]:g}" for p in CORE_PINS)
    return preamble(header, title) + f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
iref vdd irefn 10u
riref vdd irefn 10meg
* the bias block with its servo loop closed: vbt on both vbo and vbt, as the core joins them
xb irefn vbt vbt vbs vdd vss vbp 0 vdd bias_core
vvocm vocmx 0 0.35
rvocm vocmx vocm 1k
xcm mid vocm pgate vbs vdd vss vbp 0 vdd cmfb
* input at 0.8 V common mode through 50 ohm a side (noiseless: the filter's own noise)
vcm cm 0 0.8
vid di 0 dc 0 ac 1
einp inps cm di 0 0.5
einn inns cm di 0 -0.5
rsp inps inp 50 noisy=0
rsn inns inn 50 noisy=0
* node-A probe: a floating AC current into ap and out of an
iinj an ap dc 0 ac 0
* node A held for the second DC sweep (R_HOLD across it; open otherwise): its swing then stays
* small, so that the sweep gives the slices' input nonlinearity alone; and held by R_SHORT for
* the AC run of Y21, the current through the 0 V ammeter vhold per volt at the gates
rhold ap ah 1e9
vhold ah an 0
{pins}
xdut inp inn ap an mid pgate vbt {' '.join(CORE_PINS)} vdd vss gm_core
.nodeset v(mid)=0.8 v(ap)=0.8 v(an)=0.8 v(pgate)=0.6
"""


def core_deck(header, vdd, codes=ALL_CODES):
    """AC (node A's Y22, Y21 and the input admittance, read_core_ac) in every band at the given
    trim codes, and the DC sweeps at
    mid code: the pins change by `alter` of their sources (one parse); KLU, since no .noise runs
    here."""
    now = dict(decoder_levels(0, MID_CODE))
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for b in range(4):
        for c in codes:
            ctl += core_alters(vdd, b, c, now)
            # Y22: node A driven, the inputs quiet through their 50 ohm; Y21 and the input:
            # node A held (R_SHORT), the inputs driven
            ctl += ["alter @vid[acmag]=0", "alter @iinj[acmag]=1", AC,
                    "let za = v(ap)-v(an)", "let vgi = v(inp)-v(inn)",
                    f"wrdata core_i_{b}_{c}.txt za vgi",
                    f"alter rhold resistance={R_SHORT:g}", "alter @vid[acmag]=1",
                    "alter @iinj[acmag]=0", AC,
                    "let y21 = i(vhold)/(v(inp)-v(inn))", "let vgh = v(inp)-v(inn)",
                    "let iinh = (v(inps)-v(inp))/50",
                    f"wrdata core_h_{b}_{c}.txt y21 vgh iinh", "alter rhold resistance=1e9"]
            if c == MID_CODE:
                ctl += [f"dc vid {-DC_CORE} {DC_CORE} {DC_CORE / 40}",
                        "let va = v(ap)-v(an)", f"wrdata core_dc_{b}.txt va",
                        f"alter rhold resistance={R_HOLD}",
                        f"dc vid {-DC_CORE} {DC_CORE} {DC_CORE / 40}",
                        "let va = v(ap)-v(an)", f"wrdata core_dch_{b}.txt va",
                        "alter rhold resistance=1e9"]
            ctl.append("destroy all")
    return (core_netlist(header, f"drawn core in every band at codes {list(codes)}", vdd)
            + f"{tb.SOLVER_NOTE}* noopiter: direct Newton fails on the core's operating points (54 of 72 went\n"
            + "* on to gmin stepping); going straight to gmin stepping saved 20% of the deck's time\n"
            + f".options {tb.SOLVER} noopiter\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def core_noise_deck(header, vdd):
    """Node A's noise at mid code in every band: a deck of its own on the default solver (KLU
    breaks .noise); the pins change by `alter`."""
    now = dict(decoder_levels(0, MID_CODE))
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "alter @vid[acmag]=1", "alter @iinj[acmag]=0"]
    for b in range(4):
        ctl += core_alters(vdd, b, MID_CODE, now)
        ctl += [f"noise v(ap,an) vid {NOISE_SPAN}", "setplot previous",
                f"wrdata core_n_{b}.txt onoise_spectrum", "destroy all"]
    return (core_netlist(header, "drawn core's noise at mid code", vdd)
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def read_core_ac(work, b, c, feedback=False):
    """(f, Y22, Y21, Y_in) of the core at band b, code c: node A's own admittance with the
    inputs quiet through the 50 ohm source, Y22 = 1/z_A; the Norton transconductance with node A
    held (AC short), Y21 = i_A / v_g; the input admittance with node A held, i_in / v_g
    (differential values).  With these the core is exact as a two-port driven through its
    source: i_A = Y21 H_in v_src - Y22 v_A, H_in = 1 / (1 + 2 R_s Y_in).  With feedback, also
    k12 = v_g / v_A with the inputs quiet (node A's swing fed back to the gates through the
    slices' gate-drain capacitance), which the nodes bench's effective figure holds."""
    f, i = read_wrdata(work / f"core_i_{b}_{c}.txt", ["za"] + (["vgi"] if feedback else []))
    fh, h = read_wrdata(work / f"core_h_{b}_{c}.txt", ["y21", "vgh", "iinh"])
    if f.size != fh.size or np.any(np.abs(f / fh - 1) > 1e-9):
        raise BlockError(f"core band {b} code {c}: the node-A and held sweeps differ in frequency")
    out = (f, 1.0 / i["za"], h["y21"], h["iinh"] / h["vgh"])
    return out + (i["vgi"] / i["za"],) if feedback else out


def read_core(work, codes=ALL_CODES):
    """{(band, code): CoreFigures} fitted and sampled, and node A's noise current density
    {band: (f, A^2/Hz)} at the mid code."""
    fit, smp, noise = {}, {}, {}
    for b in range(4):
        for c in codes:
            f, y22, y21, yin = read_core_ac(work, b, c)
            _, i = read_wrdata(work / f"core_i_{b}_{c}.txt", ["za"])
            k = (f >= F_FIT[0]) & (f <= F_FIT[1])
            y_a, gm, y_in = y22[k], y21[k], yin[k]
            fit[(b, c)] = CoreFigures(gm=fit_zero_pole(f[k], gm, f"core Gm {b}/{c}"),
                                      y_a=fit_shunt(f[k], y_a, f"core node A {b}/{c}"),
                                      y_in=fit_shunt(f[k], y_in, f"core input {b}/{c}", direct=True))
            smp[(b, c)] = CoreFigures(gm=Sampled(f[k], gm), y_a=Sampled(f[k], y_a),
                                      y_in=Sampled(f[k], y_in))
            if c == MID_CODE:
                fn, nv = read_wrdata(work / f"core_n_{b}.txt", ["onoise_spectrum"])
                za = np.interp(fn, f, np.abs(i["za"]))
                noise[b] = (fn, (np.abs(nv["onoise_spectrum"]) / za) ** 2)
    return fit, smp, noise


def worst_fit(fit):
    """The largest rms relative residual among the fitted forms of a block set."""
    errs = [fit.follower.err, fit.follower_y_in.err, fit.l1.err, fit.l2.err]
    errs += [w.err for w in fit.wire.values()]
    errs += [u.err for bank in (fit.bank_b, fit.bank_c) for u in bank.values()]
    errs += [x.err for cf in fit.core.values() for x in (cf.gm, cf.y_a, cf.y_in)]
    return max(errs)


# --- the whole circuit at mid code ---------------------------------------------------------------

def circuit_sweeps(work, header, vdd):
    """The whole circuit at mid code in every band: one deck (the trim bench's, with its rerun
    of a band whose operating point fails inside the deck), the bands changed by `alter` of the
    band pins.  {band: (f, gain dB)}."""
    tb.simulate_runs(work, "ckt", header, vdd, [(b, MID_CODE, 0.80) for b in range(4)], "ckt",
                     span=CKT_SPAN)
    return {band: tb.read_sweep(work / f"{tb.sweep_name('ckt', band, MID_CODE, 0.80)}.txt")
            for band in BANDS}


def shape_figures(model, band_code, f, g_circuit_db):
    """The model's shape against the circuit's in one band at mid code, each read by the
    response bench's measure (model.shape) on the circuit's own frequency points:
    (model's largest deviation, circuit's, both signed; shape_err = |model's| - |circuit's|;
    the largest difference between the two deviation curves), dB."""
    g_model = 20 * np.log10(np.abs(model.response(band_code, MID_CODE, f)))
    dev_m, dev_c, curve = compare(f, g_model, g_circuit_db)
    return dev_m, dev_c, abs(dev_m) - abs(dev_c), curve


def write_codes(path, model):
    f_noise = np.array([100e6])
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band_mhz", "code", "gain_db", "bw_mhz", "peak_db", "overshoot_pct",
                    "rise_ps", "noise_100m_nv"])
        for b, band in enumerate(BANDS):
            for c in range(8):
                g, bw, pk = model.metrics(b, c)
                ov, tr = step_figures(*model.step(b, c))
                nz = model.noise(b, c, f_noise)[0]
                w.writerow([band, c, f"{g:.3f}", f"{bw / 1e6:.2f}", f"{pk:.3f}", f"{ov:.2f}",
                            f"{tr * 1e12:.1f}", f"{nz * 1e9:.3f}"])


def read_cubic(work, core):
    """Third-order coefficients: the core's input (gm3/gm1, from the sweep with node A held)
    and output (g_o3, A/V^3: the slices' output conductance against node A's swing, from the
    open sweep, v_A = a1 v + a3 v^3 with G_A v_A = gm1 (v + k3 v^3) - g_o3 v_A^3) per band at
    mid code, and the follower's a3/a1."""
    k3_in, g3_out = {}, {}
    for b in range(4):
        v, d = read_wrdata(work / f"core_dch_{b}.txt", ["va"])
        k3_in[b] = cubic_ratio(v, d["va"].real, DC_CORE)
        v, d = read_wrdata(work / f"core_dc_{b}.txt", ["va"])
        c = np.polynomial.polynomial.polyfit(v, d["va"].real, 7)
        a1, a3 = float(c[1]), float(c[3])
        gm1, g_a = core[(b, MID_CODE)].gm.a0, core[(b, MID_CODE)].y_a.g
        g3_out[b] = (gm1 * k3_in[b] - g_a * a3) / a1 ** 3
    v, d = read_wrdata(work / "fol_dc.txt", ["vout"])
    return k3_in, g3_out, cubic_ratio(v, d["vout"].real, DC_FOL)


def load(work, temp, codes=ALL_CODES):
    """The block figures of a finished run folder: the fitted and the sampled block sets, the
    ladder's common mode, and the cubic ratios (core per band, follower)."""
    elements, _ = wire_elements()
    fol_fit, fol_smp, fol_noise, vl = read_follower(work)
    u_fit, u_smp = read_units(work, elements, unit_names(elements))
    k_fit, k_smp = read_banks(work, codes)
    core_fit, core_smp, core_noise = read_core(work, codes)
    sets = {}
    for key, fol, u, bk, core in (("fit", fol_fit, u_fit, k_fit, core_fit),
                                  ("sampled", fol_smp, u_smp, k_smp, core_smp)):
        sets[key] = BlockSet(temp_c=temp, core=core, core_noise=core_noise,
                             bank_b=bk["bank_b"], bank_c=bk["bank_c"], wire=u["wire"],
                             l1=u["l1"], l2=u["l2"], follower=fol[0], follower_y_in=fol[1],
                             follower_noise=fol_noise)
    return sets, vl, read_cubic(work, core_fit)


def run(work: Path, codes=ALL_CODES):
    header_text = Path(tb.env("SIGNOFF_HEADER")).read_text()
    temp, vdd = float(tb.env("SIGNOFF_TEMP")), float(tb.env("SIGNOFF_VDD"))
    header = tb.header_at(header_text, temp, vdd)
    tb.write_spiceinit(work)
    elements, wires = wire_elements()
    run_deck(work, "fol", follower_deck(header, wires["outp"]))
    vl = read_figure(work / "fol.log", "fol_vl_v")
    run_deck(work, "units", units_deck(header, vdd, vl, elements))
    run_deck(work, "banks", banks_deck(header, vdd, vl, codes))
    run_deck(work, "core", core_deck(header, vdd, codes))
    run_deck(work, "core_noise", core_noise_deck(header, vdd))
    sets, vl, (k3c, g3o, k3f) = load(work, temp, codes)
    model = Model(sets["fit"])
    # the forms against the sampled block figures, where both are known (F_FIT)
    fit_err = {}
    for b, band in enumerate(BANDS):
        bw_f = model.metrics(b, MID_CODE, *F_FIT)[1]
        bw_s = Model(sets["sampled"]).metrics(b, MID_CODE, *F_FIT)[1]
        fit_err[band] = pct_error(bw_f, bw_s)
    if tuple(codes) == ALL_CODES:
        write_codes(work / "model_codes.csv", model)
    (work / "model_run.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp, "vdd": vdd}) + "\n")
    sweeps = circuit_sweeps(work, header, vdd)
    ckt = {band: band_metrics(*sweeps[band]) for band in BANDS}
    print(f"ladder_cm_v = {vl:.4f}")
    print(f"fit_worst_pct = {100 * worst_fit(sets['fit']):.2f}")
    for b, band in enumerate(BANDS):
        _, bw_m, pk_m = model.metrics(b, MID_CODE)
        _, bw_c, pk_c = ckt[band]
        print(f"fit_bw_{band}_pct = {fit_err[band]:.3f}")
        print(f"model_bw_{band}_mhz = {bw_m / 1e6:.2f}")
        print(f"circuit_bw_{band}_mhz = {bw_c / 1e6:.2f}")
        print(f"model_peak_{band}_db = {pk_m:.3f}")
        print(f"circuit_peak_{band}_db = {pk_c:.3f}")
        print(f"err_{band}_pct = {pct_error(bw_m, bw_c):.2f}")
        dev_m, dev_c, err, curve = shape_figures(model, b, *sweeps[band])
        print(f"model_shape_{band}_db = {dev_m:+.3f}")
        print(f"circuit_shape_{band}_db = {dev_c:+.3f}")
        print(f"shape_err_{band}_db = {err:+.3f}")
        print(f"shape_curve_{band}_db = {curve:+.3f}")
    # the im3 row's condition: 1000 MHz band, mid code, 760 and 800 MHz, 0.1 V a tone
    im3, _, _ = im3_dbc(model, 3, MID_CODE, IM3_AMP, *IM3_TONES, k3c[3], g3o[3], k3f)
    print(f"model_im3_1000_dbc = {im3:.2f}")
    print(f"model_noise_1000_nv = {1e9 * model.noise(3, MID_CODE, [100e6])[0]:.3f}")
    bad = {b: e for b, e in fit_err.items() if abs(e) > MAX_FIT_BW_PCT}
    if bad:
        raise BlockError(f"the fitted block forms move the bandwidth by {bad} % against the "
                         f"sampled block figures: a form does not describe its block")
    return 0


# --- the value table's frequency forms, from a finished run at tt -------------------------------

F_TABLE_LO = 50e6              # the forms for the value table are fitted from here to
TABLE_SPAN = 1.5               # 1.5 x the band's nominal frequency (the shape's span)


def value_table_forms(work, gt_built):
    """The frequency forms for a value fit over frequency (not kept; see the module's text),
    from a finished run folder
    of this bench (mid code), each fitted from F_TABLE_LO to TABLE_SPAN x nominal:
      node A  the core's Y22 with the inputs quiet plus the wire to the coil pads, as
              g + s c / (1 + s c r), less the termination bank built at mid code (gt_built,
              {band: S}, from the tree's spice/gm_core.sp): node A's own g, c, r;
      Gm      the core's Y21 with node A held, a ZeroPole: a0, fz, fp, tau;
      input   the core's input admittance with node A held, plus the input wire (Shunt with
              its direct part: g, c, r_s, c_d);
      k12     v_g / v_A with the inputs quiet, as s tau12 (for the effective figure's check);
      B, C    each node's admittance in the model (banks at mid code, wires, the follower's
              input at C) as g + s c / (1 + s c r): the series time constant tau = r c;
    and the follower's gain, a ZeroPole, once.  Returns ({band: {...}}, {a0, fz, fp, tau})."""
    run = json.loads((work / "model_run.json").read_text())
    sets, _, _ = load(work, float(run["temp_c"]), (MID_CODE,))
    model = Model(sets["fit"])
    wire = sets["fit"].wire
    forms = {}
    for b, band in enumerate(BANDS):
        f, y22, y21, yin, k12 = read_core_ac(work, b, MID_CODE, feedback=True)
        k = (f >= F_TABLE_LO * (1 - 1e-9)) & (f <= TABLE_SPAN * band * 1e6)
        f = f[k]
        om = 2 * np.pi * f
        tau12 = float(np.sum(om * k12[k].imag) / np.sum(om ** 2))
        a = fit_shunt(f, y22[k] + wire["a"].y(f), f"node A {band}")
        gm = fit_zero_pole(f, y21[k], f"Y21 {band}")
        yi = fit_shunt(f, yin[k] + wire["in"].y(f), f"input {band}", direct=True)
        _, y_b, y_c, _, _ = model.nodes(b, MID_CODE, f)
        fb, fc = fit_shunt(f, y_b, f"node B {band}"), fit_shunt(f, y_c, f"node C {band}")
        forms[band] = {"ga": a.g - gt_built[band], "ca": a.c, "ra": a.r_s,
                       "gm0": gm.a0, "gm_fz": gm.fz, "gm_fp": gm.fp, "gm_tau": gm.tau,
                       "in_g": yi.g, "in_c": yi.c, "in_rs": yi.r_s, "in_cd": yi.c_d,
                       "tau_b": fb.c * fb.r_s, "tau_c": fc.c * fc.r_s, "tau12": tau12,
                       "err": max(a.err, gm.err, yi.err, fb.err, fc.err)}
    fol = sets["sampled"].follower
    k = (fol.f >= F_TABLE_LO * (1 - 1e-9)) & (fol.f <= TABLE_SPAN * BANDS[-1] * 1e6)
    a = fit_zero_pole(fol.f[k], fol.v[k], "follower")
    return forms, {"a0": a.a0, "fz": a.fz, "fp": a.fp, "tau": a.tau, "err": a.err}


def print_value_table_forms(work):
    from model.banks import built_termination
    # the termination as built: the tree's gm_core netlist, which the run simulated extracted
    gt = built_termination((ROOT / "spice" / "gm_core.sp").read_text())
    forms, fol = value_table_forms(work, gt)
    print(f"# from the model bench's run folder {work} (mid code)")
    print("BLOCK_FORMS = {")
    for band, v in forms.items():
        ind = " " * (len(str(band)) + 7)
        print(f'    {band}: {{"ga": {v["ga"] * 1e6:.1f}e-6, "ca": {v["ca"] * 1e15:.1f}e-15, '
              f'"ra": {v["ra"]:.2f},\n'
              f'{ind}"gm0": {v["gm0"] * 1e3:.4f}e-3, "gm_fz": {v["gm_fz"] / 1e9:.3f}e9, '
              f'"gm_fp": {v["gm_fp"] / 1e9:.3f}e9, "gm_tau": {v["gm_tau"] * 1e12:.2f}e-12,\n'
              f'{ind}"in_g": {v["in_g"]:.3e}, "in_c": {v["in_c"] * 1e15:.1f}e-15, '
              f'"in_rs": {v["in_rs"]:.1f}, "in_cd": {v["in_cd"] * 1e15:.1f}e-15,\n'
              f'{ind}"tau_b": {v["tau_b"] * 1e12:.3f}e-12, "tau_c": {v["tau_c"] * 1e12:.3f}e-12, '
              f'"tau12": {v["tau12"] * 1e12:.3f}e-12}},'
              f'  # fit residual {100 * v["err"]:.2f}%')
    print("}")
    print(f'FOLLOWER_FORM = {{"a0": {fol["a0"]:.4f}, "fz": {fol["fz"] / 1e9:.3f}e9, '
          f'"fp": {fol["fp"] / 1e9:.3f}e9, "tau": {fol["tau"] * 1e12:.2f}e-12}}'
          f'  # fit residual {100 * fol["err"]:.2f}%')
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--forms", metavar="RUN_DIR", help="print the frequency forms for a value "
                    "fit over frequency from a finished run folder at tt")
    ap.add_argument("--codes", choices=("all", "mid"), default="all",
                    help="the core's trim codes simulated: all eight (the model for every code, "
                    "model_codes.csv) or the mid code alone (what the rows compare)")
    args = ap.parse_args(argv)
    if args.forms:
        try:
            return print_value_table_forms(Path(args.forms))
        except (BenchError, BlockError, ValueError, OSError) as exc:
            print(f"model bench: {exc}", file=sys.stderr)
            return 1
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        return run(work, ALL_CODES if args.codes == "all" else (MID_CODE,))
    except (BenchError, BlockError, ValueError, np.linalg.LinAlgError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
