"""PUFFIN-LADDER as built, from its block figures: response, step response and noise.

The signal path (differential values; model/ladder.py has the ideal ladder it is designed as):

    v_src --(50 ohm a side into the core's input admittance Y_in, node A held)--> v_g
    node A: Norton current Gm(s) v_g (the core's Y21, node A held) into Y_A = the core's own
            output admittance with its inputs quiet through the source (Y22: slices on and off
            with their output resistance and drain capacitance, the termination at the code,
            the core's wire) + the wire to the coil pads; so driven, the core's two-port is
            exact (design review finding 35)
    series 2 Z_L2  (two coils, one a side; Z = r + s L, r = delta L)
    node B: Y_B = the C2 bank at the band and code, read whole from its drawn (extracted)
            netlist: its units on (C through the switch R_on, with the shunt G = delta C) and
            off (what the open switch leaves), its loss units and its wire + the wire to it
    series 2 Z_L1
    node C: Y_C = the C1 bank at the band and code, likewise + wire + the output follower's
            input admittance
    v_out = A_sf(s) v_C into the ADC's 0.5 pF

The three node voltages come from the nodal equations  Y(s) v = i  with

        | Y_A + y2      -y2            0      |          y2 = 1/(2 Z_L2)
    Y = | -y2        Y_B + y2 + y1    -y1     |          y1 = 1/(2 Z_L1)
        | 0             -y1         Y_C + y1  |

and i = (Gm v_g, 0, 0) for the signal.  Noise: each passive node admittance is a current
density 4kT Re(Y) across its node, each coil pair a voltage density 4kT 2r in its branch (a
current 4kT 2r |y|^2 between its nodes), the core adds its own measured output current density
at node A and the follower its input-referred voltage density; every source is taken to the
output through the same equations and referred to the input through |H|.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from model.blocks import Series, Shunt, ZeroPole
from model.butterworth import band_metrics

K_B = 1.380649e-23
R_SOURCE = 50.0            # the driver's source resistance, a side


@dataclass
class CoreFigures:
    """The drawn core at one band and code: Norton Gm (Y21, node A held), node A's admittance
    (Y22, inputs quiet through the source) and the input admittance (node A held)."""
    gm: ZeroPole
    y_a: Shunt
    y_in: Shunt


@dataclass
class BlockSet:
    """Everything the model takes from block simulations at one corner."""
    temp_c: float
    core: dict                   # (band_code, trim) -> CoreFigures
    core_noise: dict             # band_code -> (f, current density A^2/Hz at node A)
    bank_b: dict                 # (band_code, trim) -> the C2 bank's admittance (a form with y(f))
    bank_c: dict                 # (band_code, trim) -> the C1 bank's admittance
    wire: dict                   # node -> Shunt ("a", "b", "c", "in")
    l1: Series                   # per side, node B to C
    l2: Series                   # per side, node A to B
    follower: ZeroPole              # gain into its load
    follower_y_in: Shunt
    follower_noise: tuple = field(default=None)   # (f, input-referred V^2/Hz)


def _interp_density(f_meas, dens, f):
    f = np.asarray(f, dtype=float)
    if f.min() < f_meas[0] * 0.999 or f.max() > f_meas[-1] * 1.001:
        raise ValueError(f"noise density known from {f_meas[0]:.3g} to {f_meas[-1]:.3g} Hz only")
    return np.exp(np.interp(np.log(f), np.log(f_meas), np.log(dens)))


class Model:
    def __init__(self, blocks: BlockSet):
        self.b = blocks

    # --- node admittances at a code -------------------------------------------------------
    def nodes(self, band_code, trim, f):
        """(Y_A, Y_B, Y_C, Gm, H_in) at the frequencies f."""
        f = np.asarray(f, dtype=float)
        core = self.b.core[(band_code, trim)]
        w = self.b.wire
        y_a = core.y_a.y(f) + w["a"].y(f)
        y_b = self.b.bank_b[(band_code, trim)].y(f) + w["b"].y(f)
        y_c = self.b.bank_c[(band_code, trim)].y(f) + w["c"].y(f) + self.b.follower_y_in.y(f)
        h_in = 1.0 / (1.0 + 2 * R_SOURCE * (core.y_in.y(f) + w["in"].y(f)))
        return y_a, y_b, y_c, core.gm.a(f), h_in

    def _solve(self, band_code, trim, f):
        """Node voltages per unit current into A, B and C: Z (n, 3, 3) and the node data."""
        y_a, y_b, y_c, gm, h_in = self.nodes(band_code, trim, f)
        y2 = 1.0 / (2 * self.b.l2.z(f))
        y1 = 1.0 / (2 * self.b.l1.z(f))
        y = np.zeros((len(f), 3, 3), dtype=complex)
        y[:, 0, 0] = y_a + y2
        y[:, 0, 1] = y[:, 1, 0] = -y2
        y[:, 1, 1] = y_b + y2 + y1
        y[:, 1, 2] = y[:, 2, 1] = -y1
        y[:, 2, 2] = y_c + y1
        return np.linalg.inv(y), (y_a, y_b, y_c, gm, h_in, y1, y2)

    def response(self, band_code, trim, f):
        """Complex v_out / v_src (differential) at the frequencies f."""
        f = np.asarray(f, dtype=float)
        z, (_, _, _, gm, h_in, _, _) = self._solve(band_code, trim, f)
        return h_in * gm * z[:, 2, 0] * self.b.follower.a(f)

    def paths(self, band_code, trim, f):
        """(H_in, Gm, T_A, A_sf, Z_AA) at f: the input pole, the core's Gm, node A's current to
        the output (transimpedance, follower included), the follower's gain and node A's own
        impedance in the ladder."""
        f = np.asarray(f, dtype=float)
        z, (_, _, _, gm, h_in, _, _) = self._solve(band_code, trim, f)
        a_sf = self.b.follower.a(f)
        return h_in, gm, z[:, 2, 0] * a_sf, a_sf, z[:, 0, 0]

    def metrics(self, band_code, trim, f_lo=1e6, f_hi=5e9, n=1201):
        """DC gain (dB), -3 dB bandwidth (Hz), peaking (dB), as the trim bench reads them."""
        f = np.geomspace(f_lo, f_hi, n)
        return band_metrics(f, 20 * np.log10(np.abs(self.response(band_code, trim, f))))

    def noise(self, band_code, trim, f):
        """Input-referred noise density (V/rtHz) at the frequencies f, with the source
        resistors noiseless (as the noise bench)."""
        f = np.asarray(f, dtype=float)
        z, (y_a, y_b, y_c, gm, h_in, y1, y2) = self._solve(band_code, trim, f)
        four_kt = 4 * K_B * (self.b.temp_c + 273.15)
        a_sf = self.b.follower.a(f)
        # passive node admittances, less the core's (its noise is measured as a whole)
        s_a = four_kt * self.b.wire["a"].y(f).real
        s_b = four_kt * np.maximum(y_b.real, 0)
        s_c = four_kt * np.maximum((y_c - self.b.follower_y_in.y(f)).real, 0)
        fc, dens = self.b.core_noise[band_code]
        s_a = s_a + _interp_density(fc, dens, f)
        out = (np.abs(z[:, 2, 0]) ** 2 * s_a + np.abs(z[:, 2, 1]) ** 2 * s_b
               + np.abs(z[:, 2, 2]) ** 2 * s_c)
        # coil pairs: a voltage density 4kT*2r in series, i.e. a current between their nodes
        for (i, j), coil, y in (((0, 1), self.b.l2, y2), ((1, 2), self.b.l1, y1)):
            s_i = four_kt * 2 * coil.r * np.abs(y) ** 2
            out = out + np.abs(z[:, 2, i] - z[:, 2, j]) ** 2 * s_i
        out = out * np.abs(a_sf) ** 2
        if self.b.follower_noise is not None:
            ff, en2 = self.b.follower_noise
            out = out + np.abs(a_sf) ** 2 * _interp_density(ff, en2, f)
        h = h_in * gm * z[:, 2, 0] * a_sf
        return np.sqrt(out) / np.abs(h)

    def step(self, band_code, trim, f_max=40e9, n=1 << 15):
        """Step response (t, v) of the differential output to a unit input step, by the
        inverse FFT of the response on a uniform grid to f_max."""
        f = np.linspace(0.0, f_max, n // 2 + 1)
        h = np.empty(f.size, dtype=complex)
        h[1:] = self.response(band_code, trim, f[1:])
        h[0] = self.response(band_code, trim, [1e3])[0].real
        dt = 1.0 / (2 * f_max)
        imp = np.fft.irfft(h, n) / dt            # impulse response, 1/s
        t = np.arange(n) * dt
        return t, np.cumsum(imp) * dt


def step_figures(t, v, t_end=20e-9):
    """Overshoot (% of the final value) and 10-90% rise time (s) of a step response, the final
    value taken as the mean over the last fifth of [0, t_end]."""
    keep = t <= t_end
    t, v = t[keep], v[keep]
    final = float(np.mean(v[int(0.8 * len(v)):]))
    if final == 0 or not np.isfinite(final):
        raise ValueError("step response has no final value")
    x = v / final
    i10 = int(np.argmax(x >= 0.1))
    i90 = int(np.argmax(x >= 0.9))
    if x[i10] < 0.1 or x[i90] < 0.9:
        raise ValueError("step response never reaches 90% of its final value")
    return 100.0 * (float(np.max(x)) - 1.0), float(t[i90] - t[i10])


def kt_density(temp_c, g):
    """Thermal current density 4kTG (A^2/Hz) of a conductance g (S)."""
    return 4 * K_B * (temp_c + 273.15) * g


def pct_error(model_hz, circuit_hz):
    """Model against circuit, percent of the circuit's figure."""
    if not (circuit_hz > 0 and math.isfinite(model_hz)):
        raise ValueError("no bandwidth to compare")
    return 100.0 * (model_hz / circuit_hz - 1.0)
