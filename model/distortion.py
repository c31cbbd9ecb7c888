"""Third-order intermodulation of PUFFIN-LADDER from its block figures (weakly nonlinear).

Three memoryless third-order nonlinearities are taken, each from a DC transfer of its block:
  the core's input:  i_A = gm1 (v_g + k3 v_g^3)      (k3 from the core's sweep with node A
                                                      held, so that node A hardly swings)
  the core's output: i_A -= g_o3 v_A^3               (the slices' output conductance as node A
                                                      swings: their loads and tails near triode;
                                                      from the open sweep, given gm1, k3 and
                                                      node A's conductance G_A)
  the follower:      v_o = b1 (v_C + k3f v_C^3)      (its output against its input)
With two tones X1, X2 at f1 < f2, a cubic term c x^3 makes a product at 2 f1 - f2 of
(3/4) |c| X1^2 X2 and at 2 f2 - f1 of (3/4) |c| X2^2 X1.  The core's two product currents
(gates: the tones at the gates; output: the tones at node A, through node A's own impedance in
the ladder) take the signal's path from node A to the output at the product's own frequency;
the follower's appears at the output directly.  The three are added in magnitude (the worse
case of their phases).  IM3 is the worse product relative to the weaker output tone, in dBc,
as the im3 bench reads it (model/spectrum.py).
"""
from __future__ import annotations

import math

import numpy as np


def cubic_ratio(v, y, span, order=7):
    """a3/a1 of y(v) from a least-squares polynomial over |v| <= span."""
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    keep = np.abs(v) <= span * (1 + 1e-9)
    if keep.sum() < order + 3:
        raise ValueError(f"{keep.sum()} points within +-{span} V: too few for order {order}")
    if not np.all(np.isfinite(y[keep])):
        raise ValueError("transfer holds values that are not finite")
    c = np.polynomial.polynomial.polyfit(v[keep], y[keep], order)
    if c[1] == 0:
        raise ValueError("transfer has no linear part")
    return float(c[3] / c[1])


def im3_dbc(model, band_code, trim, amp, f1, f2, k3_core, g3_out, k3_fol):
    """IM3 (dBc) of the model at a code for two tones of differential peak amplitude amp (V)
    at the source, f1 < f2 (Hz); returns (im3_dbc, tone amplitudes, product amplitudes)."""
    if not 0 < f1 < f2 or 2 * f1 - f2 <= 0:
        raise ValueError("tones need 0 < f1 < f2 < 2 f1")
    f = np.array([f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    h_in, gm, t_a, a_sf, z_aa = model.paths(band_code, trim, f)
    xg = amp * np.abs(h_in[:2])                       # tones at the gates
    i_a = xg * np.abs(gm[:2])                         # the core's tone currents
    xa = i_a * np.abs(z_aa[:2])                       # tones at node A
    tones = i_a * np.abs(t_a[:2])                     # tones at the output
    xc = tones / np.abs(a_sf[:2])                     # tones at node C
    g1 = abs(gm[0])
    prods = []
    for k, (i, j) in enumerate(((0, 1), (1, 0))):     # 2 f1 - f2, then 2 f2 - f1
        core_in = 0.75 * abs(k3_core) * g1 * xg[i] ** 2 * xg[j]
        core_out = 0.75 * abs(g3_out) * xa[i] ** 2 * xa[j]
        fol = 0.75 * abs(k3_fol) * abs(a_sf[2 + k]) * xc[i] ** 2 * xc[j]
        prods.append((core_in + core_out) * abs(t_a[2 + k]) + fol)
    worst = max(prods)
    return 20 * math.log10(worst / min(tones)), tones, np.array(prods)
