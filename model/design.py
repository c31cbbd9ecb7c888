"""PUFFIN-LADDER element values: per band totals, bank segments and trim, from H(s - delta).

Run `python3 -m model.design` to print the value table; `python3 -m model.design --write`
also writes the generated netlists spice/c1_bank.sp, spice/c2_bank.sp and spice/gm_core.sp
(the slices and the termination), which use exactly the values printed.

The plan's numbers that are inputs here (architecture sections 3 to 5) are in PLAN, with the
typical-corner block figures (slice Gm, follower gain, input and output poles) of the benches
named beside them; each node's own loading per band is in LOADING, from the nodes bench.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from model.ladder import DELTA, Ladder, Network, fit_band

BANDS = (600, 700, 850, 1000)           # nominal -3 dB bandwidth, MHz; band pin code 0..3
MID_CODE = 4

PLAN = {
    # coils, per side (architecture section 3): fixed for all bands, outside the core
    "l1": 28.9e-9,
    "l2": 17.4e-9,
    # termination centred above the fit (design review finding 4), per band; 20% in the
    # 1000 MHz band was tried and kept the worst peaking where it was (design notes)
    "rt_margin": {600: 1.10, 700: 1.10, 850: 1.10, 1000: 1.10},
    # Norton transconductance of one slice (S): benches/blocks/gm_slice.sp, tt
    "gm_slice": 2.672e-3,
    # output source follower gain: benches/blocks/out_follower.sp, tt
    "a_sf": 0.87,
    # single-pole equivalents of the input (50 ohm into the slices' gates) and of the
    # followers into 0.5 pF, from their phase at 600 MHz: nodes bench, tt
    "f_in": 3.9e9,
    "f_out": 6.0e9,
    # node A has no explicit capacitor (no C3 bank): the slices, the termination and the wire
    # are C3 in every band, and the 600 and 700 MHz bands take it as it is.  A switched C3 for
    # the 600 MHz band alone left its off units on node A in the other three bands, where node A
    # is the binding budget (design notes, node A)
    "c3_bank": False,
    # capacitor trim: every segment is 72% fixed plus binary sub-units of 7%, 14%, 28%
    "c_fixed": 0.72,
    "c_step": 0.07,
    # termination trim: conductance -1.75% per code about the mid code
    "g_step": 0.0175,
}

# Each node's loading beyond the explicit bank elements, per band at the mid code, at tt:
# capacitance (F) and conductance (S), differential.  It holds the slices' drains and output
# conductance (node A), the follower's gate (node C), the switched-off units' residual
# capacitance, the switches' series loss and the wire estimates.  Taken from the nodes bench
# (`signoff sim signoff/puffin_ladder.toml nodes --corner tt`, benches/nodes.sp) on the banks
# of the previous value table, by `python3 -m model.design --nodes LOG` (see update_loading).
LOADING = {
    600: {"ca": 442e-15, "cb": 113e-15, "cc": 203e-15, "ga": 1859e-6, "gb": 240e-6, "gc": 82e-6},
    700: {"ca": 522e-15, "cb": 202e-15, "cc": 231e-15, "ga": 1546e-6, "gb": 133e-6, "gc": 52e-6},
    850: {"ca": 589e-15, "cb": 276e-15, "cc": 266e-15, "ga": 1252e-6, "gb": 68e-6, "gc": 23e-6},
    1000: {"ca": 678e-15, "cb": 321e-15, "cc": 296e-15, "ga": 952e-6, "gb": 41e-6, "gc": 6e-6},
}


def slices_on(band_code):
    """Slices enabled: 5 - band (slices 0 and 1 always on)."""
    return 5 - band_code


def segments_on(band_code):
    """Bank segments on, base first: 1000 base only; 850 adds s1; 700 s1, s2; 600 all."""
    return [True, band_code <= 2, band_code <= 1, band_code == 0]


@dataclass(frozen=True)
class BandDesign:
    band: int            # MHz
    fit: Ladder          # fitted totals (termination before the margin)
    rms_db: float        # shape error of the fit against Butterworth


def design_bands(plan=PLAN, loading=LOADING):
    """Fit R_T, C1, C2, C3 (totals) per band with L1, L2 fixed and C3 at or above node A's
    own loading (the floor of design review finding 1).

    The fit's target frequency is then scaled until the ladder as built (termination at its
    margin, loading, input and output poles) has its mid-code -3 dB point on the nominal
    bandwidth, so that the trim range is centred."""
    out = []
    for i, b in enumerate(BANDS):
        target = b * 1e6
        for _ in range(4):
            lad, err = fit_band(target, plan["l1"], plan["l2"], c3_floor=loading[b]["ca"],
                                f_in=plan["f_in"], f_out=plan["f_out"],
                                c3_fixed=not plan["c3_bank"])
            d = BandDesign(band=b, fit=lad, rms_db=err)
            f3 = band_network({i: d}, i, plan=plan, loading=loading).metrics()[1]
            if abs(f3 / (b * 1e6) - 1) < 2e-3:
                break
            target *= b * 1e6 / f3
        out.append(d)
    return out


def explicit_values(designs, plan=PLAN, loading=LOADING):
    """Per band, what the banks must add to each node's own loading (differential values).

    C_explicit = C_total - loading.  Every explicit capacitor carries its shunt G = delta*C;
    the node's own loading needs delta*C_loading too, less the conductance it already has:
      node A: termination bank G_T = 1/(margin*R_T) + delta*C3_load - G_A_load (the slices'
              output conductance is counted inside the termination);
      nodes B, C: a shunt g_par = delta*C_load - G_load, at least zero."""
    rows = {}
    items = designs.items() if isinstance(designs, dict) else enumerate(designs)
    for i, d in items:
        ld = loading[d.band]
        rows[d.band] = {
            "c3": max(d.fit.c3 - ld["ca"], 0.0), "c2": d.fit.c2 - ld["cb"],
            "c1": d.fit.c1 - ld["cc"],
            "gt": 1.0 / (plan["rt_margin"][d.band] * d.fit.rt) + DELTA * ld["ca"] - ld["ga"],
            "gpar_b": max(DELTA * ld["cb"] - ld["gb"], 0.0),
            "gpar_c": max(DELTA * ld["cc"] - ld["gc"], 0.0),
            "n_on": slices_on(i),
        }
    return rows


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


def band_network(designs, band_code, code=MID_CODE, res=1.0, cap=1.0, gm=None, a_sf=None,
                 plan=PLAN, loading=LOADING):
    """The ladder as built at a trim code and passive corner (res, cap: rppd and cmim scale).

    Explicit capacitors trim as (c_fixed + c_step*code) and carry their shunt G = delta*C; the
    termination conductance trims as (1 - g_step*(code - 4)); each node's own loading (slices,
    follower, switched-off units) is held at its typical, mid-code value."""
    band = BANDS[band_code]
    rows = explicit_values(designs, plan, loading)
    r = rows[band]
    ld = loading[band]
    kc = plan["c_fixed"] + plan["c_step"] * code
    kg = 1.0 - plan["g_step"] * (code - MID_CODE)
    gm = plan["gm_slice"] if gm is None else gm
    # untrimmed units of the termination (only known once every band is designed)
    g_dn = down_part(rows, "gt", band) if len(rows) == len(BANDS) else 0.0
    return Network(
        g_a=((r["gt"] - g_dn) * kg + g_dn + DELTA * r["c3"] * kc) / res + ld["ga"],
        c3=r["c3"] * kc * cap + ld["ca"],
        l2=plan["l2"], r2=DELTA * plan["l2"],
        g_b=(DELTA * r["c2"] * kc + r["gpar_b"]) / res + ld["gb"], c2=r["c2"] * kc * cap + ld["cb"],
        l1=plan["l1"], r1=DELTA * plan["l1"],
        g_c=(DELTA * r["c1"] * kc + r["gpar_c"]) / res + ld["gc"], c1=r["c1"] * kc * cap + ld["cc"],
        gm=gm * r["n_on"], a_sf=plan["a_sf"] if a_sf is None else a_sf,
        f_in=plan["f_in"], f_out=plan["f_out"])


def table(designs, plan=PLAN):
    rows = explicit_values(designs, plan)
    lines = ["band | R_T fit | R_T built | C3 tot | C2 tot | C1 tot | C3 expl | C2 expl | "
             "C1 expl | G_T bank | g_par B | g_par C | slices | fit rms | gain | f3 | peak",
             "MHz | ohm | ohm | pF | pF | pF | pF | pF | pF | mS | uS | uS | on | dB | dB | MHz | dB"]
    for i, d in enumerate(designs):
        r = rows[d.band]
        g, f3, pk = band_network(designs, i, plan=plan).metrics()
        lines.append(
            f"{d.band} | {d.fit.rt:.1f} | {plan['rt_margin'][d.band] * d.fit.rt:.1f} | "
            f"{d.fit.c3 * 1e12:.3f} | {d.fit.c2 * 1e12:.3f} | {d.fit.c1 * 1e12:.3f} | "
            f"{r['c3'] * 1e12:.3f} | {r['c2'] * 1e12:.3f} | {r['c1'] * 1e12:.3f} | "
            f"{r['gt'] * 1e3:.3f} | {r['gpar_b'] * 1e6:.0f} | {r['gpar_c'] * 1e6:.0f} | {r['n_on']} | {d.rms_db:.3f} | {g:.2f} | {f3 / 1e6:.1f} | {pk:.2f}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true", help="write the generated bank netlists")
    ap.add_argument("--nodes", metavar="LOG", help="a nodes-bench log measured on the banks of "
                    "the current table: print the loading table it gives")
    args = ap.parse_args(argv)
    designs = design_bands()
    if args.nodes:
        new = update_loading(Path(args.nodes).read_text(), designs)
        print("LOADING = {")
        for b in BANDS:
            v = new[b]
            print(f'    {b}: {{"ca": {v["ca"] * 1e15:.0f}e-15, "cb": {v["cb"] * 1e15:.0f}e-15, '
                  f'"cc": {v["cc"] * 1e15:.0f}e-15, "ga": {v["ga"] * 1e6:.0f}e-6, '
                  f'"gb": {v["gb"] * 1e6:.0f}e-6, "gc": {v["gc"] * 1e6:.0f}e-6}},')
        print("}")
        return 0
    print("PUFFIN-LADDER value table (model, ideal-element ladder; differential values)")
    print(f"L1 = {PLAN['l1'] * 1e9:.1f} nH, L2 = {PLAN['l2'] * 1e9:.1f} nH per side, "
          f"delta = {DELTA:.4g} rad/s")
    print(table(designs))
    if args.write:
        from model.banks import write_all
        for p in write_all(designs, Path("spice")):
            print("wrote", p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
