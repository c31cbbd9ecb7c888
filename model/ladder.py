"""The lossy LC ladder of PUFFIN-LADDER and its synthesis from H(s - delta).

Signal path (differential values throughout):

    I = Gm * vin  ->  node A: G_A = 1/R_T + G3,  C3      (Norton source, singly terminated)
                      series 2*(s*L2 + r2)  ->  node B: C2, G2
                      series 2*(s*L1 + r1)  ->  node C: C1, G1  (open end, the output)

Every coil is the specification's series-R model, r = delta * L, and every capacitor carries a
shunt conductance G = delta * C.  Then every element's immittance is a function of (s + delta):

    Z_L = 2 L (s + delta),   Y_C = C (s + delta),

so the lossy ladder has the transfer function T(s + delta) of the lossless ladder with the same
L, C and R_T.  Asking T(s + delta) = K * B(s / w0) (B: Butterworth) gives the lossless prototype
T(p) = K * B((p - delta) / w0), i.e. H(s - delta): the prototype's poles are the Butterworth poles
moved right by delta.  This is lossy-ladder predistortion (Design of a Tunable Passive Integrated
Lowpass Filter, section 2.3).

Capacitances are floating differential values (a floating C between p and n equals 2C to ground
per side); conductances are differential conductances between p and n; L and r are per side.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from model.butterworth import band_metrics, butterworth_mag_db
from model.shape import shape

F_Q = 700e6                      # the coils' Q is 6 at 700 MHz (specification)
Q_COIL = 6.0
DELTA = 2 * math.pi * F_Q / Q_COIL   # loss ratio r/L = G/C, rad/s (7.33e8)


R_SOURCE = 50.0         # the driver's source resistance, a side (specification)


@dataclass(frozen=True)
class Network:
    """The ladder as built: a conductance and a capacitance at each node, a series coil
    (L and r per side) between nodes, a Norton drive gm and an output follower a_sf.

    Over frequency (design review findings 28, 35), each node's capacitance may reach it
    through a series resistance (the bank switches, the core's drains):

        Y_X = G_X + s C_X / (1 + s C_X r_X),          X = A, B, C

    the core's transconductance Gm(s) = gm * gm_form(s) / gm_form(0) (its Y21 with node A
    held, a ZeroPole: the degeneration's zero, a pole and an excess delay), the input either a
    single pole f_in or the core's own input admittance through the 50 ohm source a side,
    H_in = 1 / (1 + 2 R_s Y_in(s)), and the follower a_sf * a_form(s) / a_form(0) in place of
    its single pole f_out.  Node A's admittance is the core's Y22 with the inputs quiet, so
    that i_A = Gm(s) H_in(s) v_src - Y_A v_A is the core's two-port driven through its source."""
    g_a: float
    c3: float
    l2: float
    r2: float
    g_b: float
    c2: float
    l1: float
    r1: float
    g_c: float
    c1: float
    gm: float = 1.0
    a_sf: float = 1.0
    f_in: float = math.inf    # input pole (source resistance into the slices' gates), Hz
    f_out: float = math.inf   # output follower pole into the ADC's load, Hz
    r_a: float = 0.0          # series resistance of each node's capacitance, ohm
    r_b: float = 0.0
    r_c: float = 0.0
    gm_form: object = None    # Gm's frequency form (.a(f), .a0), or None: flat
    y_in: object = None       # the core's input admittance (.y(f)), or None: the pole f_in
    a_form: object = None     # the follower's frequency form (.a(f), .a0), or None: f_out

    def admittances(self, f):
        """(Y_A, Y_B, Y_C) at frequencies f (Hz)."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return tuple(g + s * c / (1 + s * c * r) for g, c, r in
                     ((self.g_a, self.c3, self.r_a), (self.g_b, self.c2, self.r_b),
                      (self.g_c, self.c1, self.r_c)))

    def drive(self, f):
        """Gm(s) H_in(s): node A's Norton current per volt of differential source."""
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        gm = self.gm * (self.gm_form.a(f) / self.gm_form.a0 if self.gm_form is not None else 1.0)
        if self.y_in is not None:
            return gm / (1 + 2 * R_SOURCE * self.y_in.y(f))
        return gm / (1 + s / (2 * math.pi * self.f_in))

    def follower(self, f):
        """The output follower's gain into its load."""
        f = np.asarray(f, dtype=float)
        if self.a_form is not None:
            return self.a_sf * self.a_form.a(f) / self.a_form.a0
        return self.a_sf / (1 + 2j * math.pi * f / (2 * math.pi * self.f_out))

    def response(self, f):
        """Complex v_out / v_in at frequencies f (Hz)."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        y_a, y_b, y_c = self.admittances(f)
        z_l1 = 2 * (s * self.l1 + self.r1)
        z_l2 = 2 * (s * self.l2 + self.r2)
        z_c = 1.0 / y_c                                            # node C (open end)
        z_b = 1.0 / (y_b + 1.0 / (z_l1 + z_c))                     # looking into node B
        z_a = 1.0 / (y_a + 1.0 / (z_l2 + z_b))                     # looking into node A
        v_a = self.drive(f) * z_a
        v_b = v_a * z_b / (z_l2 + z_b)
        return v_b * z_c / (z_l1 + z_c) * self.follower(f)

    def node_a_ratio(self, f):
        """v_A / (H_in v_src): node A's voltage per volt that the source sets at the core's
        gates (without node A's own feedback to them), for the effective figure."""
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        y_a, y_b, y_c = self.admittances(f)
        z_l1 = 2 * (s * self.l1 + self.r1)
        z_l2 = 2 * (s * self.l2 + self.r2)
        z_b = 1.0 / (y_b + 1.0 / (z_l1 + 1.0 / y_c))
        z_a = 1.0 / (y_a + 1.0 / (z_l2 + z_b))
        gm = self.gm * (self.gm_form.a(f) / self.gm_form.a0 if self.gm_form is not None else 1.0)
        return gm * z_a

    def metrics(self, f_lo=1e6, f_hi=5e9, n=3001):
        """DC gain (dB), -3 dB bandwidth (Hz), peaking above DC gain (dB)."""
        f = np.geomspace(f_lo, f_hi, n)
        return band_metrics(f, 20 * np.log10(np.abs(self.response(f))))


@dataclass(frozen=True)
class Ladder:
    """Design values of one band (totals, parasitics included): every coil has r = delta_l*L,
    every capacitor a shunt G = delta_c*C, and the termination R_T sits at node A."""
    rt: float            # termination, ohm (differential)
    c3: float            # node A, F
    c2: float            # node B, F
    c1: float            # node C (output), F
    l2: float            # per side, H
    l1: float            # per side, H
    gm: float = 1.0      # Norton transconductance, S (all enabled slices)
    delta_l: float = DELTA   # coils' r/L
    delta_c: float = DELTA   # capacitors' G/C
    a_sf: float = 1.0    # output follower gain
    f_in: float = math.inf    # input pole, Hz
    f_out: float = math.inf   # output pole, Hz

    def network(self):
        return Network(g_a=1.0 / self.rt + self.delta_c * self.c3, c3=self.c3,
                       l2=self.l2, r2=self.delta_l * self.l2,
                       g_b=self.delta_c * self.c2, c2=self.c2,
                       l1=self.l1, r1=self.delta_l * self.l1,
                       g_c=self.delta_c * self.c1, c1=self.c1, gm=self.gm, a_sf=self.a_sf,
                       f_in=self.f_in, f_out=self.f_out)


def response(lad: Ladder, f):
    """Complex transfer v_out / v_in of a design at frequencies f (Hz)."""
    return lad.network().response(f)


def metrics(lad: Ladder, f_lo=1e6, f_hi=5e9, n=3001):
    """DC gain (dB), -3 dB bandwidth (Hz) and peaking above DC gain (dB) of a design."""
    return lad.network().metrics(f_lo, f_hi, n)


def flat_loss_db(lad: Ladder):
    """DC gain of the lossy ladder relative to Gm*R_T (the predistortion's flat loss)."""
    h0 = abs(response(replace(lad, gm=1.0, a_sf=1.0), [1.0])[0])
    return 20 * math.log10(h0 / lad.rt)


def fit_error_db(lad: Ladder, f0, f=None):
    """Shape error of |H| (normalised to DC) against Butterworth of f0, dB, on a grid."""
    if f is None:
        f = f0 * np.geomspace(0.05, 2.5, 120)
    h = np.abs(response(lad, f))
    h0 = abs(response(lad, [1e3])[0])
    return 20 * np.log10(h / h0) - butterworth_mag_db(f, f0)


def fit_band(f0, l1, l2, c3_floor=0.0, start=None, f_in=math.inf, f_out=math.inf,
             c3_fixed=False):
    """R_T, C1, C2, C3 of one band with L1, L2 given, C3 held at or above c3_floor (or, with
    c3_fixed, at c3_floor exactly: node A then has no explicit capacitor).

    Least squares on the dB shape error (Butterworth of f0) with the -3 dB frequency held at
    f0; returns (Ladder, rms shape error dB)."""
    from scipy.optimize import least_squares

    w0 = 2 * math.pi * f0
    # lossless singly terminated Butterworth prototype, Norton drive, as a start
    zl = w0 * 2 * (l1 + l2) / 2.0
    if start is None:
        start = Ladder(rt=zl, c3=0.3 / (w0 * zl), c2=1.2 / (w0 * zl), c1=1.0 / (w0 * zl),
                       l2=l2, l1=l1)
    x0 = np.log([start.rt, max(start.c3, c3_floor * 1.0001 + 1e-18), start.c2, start.c1])

    def build(x):
        rt, c3, c2, c1 = np.exp(x)
        c3 = c3_floor if c3_fixed else max(c3, c3_floor)
        return Ladder(rt=rt, c3=c3, c2=c2, c1=c1, l2=l2, l1=l1, f_in=f_in, f_out=f_out)

    def resid(x):
        lad = build(x)
        r = fit_error_db(lad, f0)
        if c3_fixed:     # x[1] takes no part: hold it at the floor so that it stays finite
            pen = x[1] - math.log(c3_floor)
        else:
            pen = 0.0 if np.exp(x[1]) >= c3_floor else 50 * (math.log(c3_floor) - x[1])
        # the -3 dB point itself is held at f0 (weighted), so that a shape the loading
        # forces away from Butterworth still lands on its nominal bandwidth
        h = np.abs(response(lad, [1e3, f0]))
        edge = 20 * math.log10(h[1] / h[0]) + 10 * math.log10(2.0)
        return np.append(r, [pen, 20.0 * edge])

    sol = least_squares(resid, x0, xtol=1e-12, ftol=1e-12)
    lad = build(sol.x)
    err = fit_error_db(lad, f0)
    return lad, float(np.sqrt(np.mean(err ** 2)))


# --- the fit as built: minimax shape error with the -3 dB point held (design review finding 20)

SHAPE_SPAN = 1.5      # the shape is judged from 0.05 to 1.5 f3
F_DC = 1e6            # the DC reference of every shape figure (the benches' first point)


def shape_error(net: Network, f_hi=5e9):
    """Shape of a network against the ideal fifth-order Butterworth of its own -3 dB frequency,
    sampled as the response bench samples the circuit (50 points a decade from 1 MHz) and read
    by the response bench's own measure (model.shape): returns (largest deviation over
    0.05-1.5 f3 in dB, with its sign; gain at 1.5 f3 relative to DC in dB)."""
    f = np.geomspace(F_DC, f_hi, int(round(50 * math.log10(f_hi / F_DC))) + 1)
    mag = 20 * np.log10(np.abs(net.response(f)))
    _, dev, stop = shape(f, mag, span=SHAPE_SPAN)
    return dev, -stop


def own_f3(net: Network, f_guess):
    """The frequency where a network's gain has fallen 3.0103 dB below DC (F_DC), searched
    from 0.6 to 1.6 times f_guess."""
    from scipy.optimize import brentq

    h0 = abs(net.response([F_DC])[0])

    def drop(f):
        return 20 * math.log10(abs(net.response([f])[0]) / h0) + 10 * math.log10(2.0)

    return brentq(drop, 0.6 * f_guess, 1.6 * f_guess, xtol=1e-3 * f_guess)


def fit_minimax(build, starts, f0, n=91, ineq=(), eq=()):
    """Minimax fit of a network's shape to Butterworth with its -3 dB point held at f0.

    build(x) gives the Network of a parameter vector x (any smooth parametrisation, e.g. log
    element values), or a list of Networks: the first is held at f0, every further one (the
    same design at another trim code and corner) is judged against the Butterworth of its own
    -3 dB frequency, and the worst of all is minimised.  starts is a list of start vectors
    (multi-start: the best end wins).  Minimises the largest |20 log|H(f)/H(DC)| - B(f, f3)|
    on n points from 0.05 to 1.5 f3, subject to |H(f0)/H(DC)| = -3.01 dB for the first
    network.  Epigraph form: minimise t with -t <= err_i <= t, by SLSQP.  ineq and eq are
    further constraints, functions of x (>= 0, == 0).  Returns (x, t): the parameters and the
    largest deviation on the grid, dB."""
    from scipy.optimize import minimize

    u = np.linspace(0.05, SHAPE_SPAN, n)
    ideal = butterworth_mag_db(u, 1.0)
    f_all = np.concatenate(([F_DC, f0], u * f0))

    def err(x):
        nets = build(x)
        nets = nets if isinstance(nets, (list, tuple)) else [nets]
        h = np.abs(nets[0].response(f_all))
        g = 20 * np.log10(h / h[0])
        errs = [g[2:] - ideal]
        for net in nets[1:]:
            f3 = own_f3(net, f0)
            hk = np.abs(net.response(np.concatenate(([F_DC], u * f3))))
            errs.append(20 * np.log10(hk[1:] / hk[0]) - ideal)
        return np.concatenate(errs), g[1] - butterworth_mag_db(f0, f0)

    def within(z):
        e, _ = err(z[:-1])
        return np.concatenate((z[-1] - e, z[-1] + e))

    best = None
    for x0 in starts:
        x0 = np.asarray(x0, dtype=float)
        try:
            e0, _ = err(x0)
        except ValueError:
            continue          # a start whose trimmed networks do not cross -3 dB near f0
        z0 = np.append(x0, np.max(np.abs(e0)))
        cons = [{"type": "ineq", "fun": within},
                {"type": "eq", "fun": lambda z: err(z[:-1])[1]}]
        cons += [{"type": "ineq", "fun": (lambda z, c=c: c(z[:-1]))} for c in ineq]
        cons += [{"type": "eq", "fun": (lambda z, c=c: c(z[:-1]))} for c in eq]
        try:
            sol = minimize(lambda z: z[-1], z0, method="SLSQP", constraints=cons,
                           options={"maxiter": 400, "ftol": 1e-10})
            x = sol.x[:-1]
            e, edge = err(x)
        except ValueError:
            continue
        if not (np.all(np.isfinite(e)) and abs(edge) < 1e-3
                and all(np.all(np.asarray(c(x)) >= -1e-6) for c in ineq)
                and all(np.all(np.abs(c(x)) < 1e-3) for c in eq)):
            continue          # this start did not hold the -3 dB point or a constraint: discard it
        t = float(np.max(np.abs(e)))
        if best is None or t < best[1]:
            best = (x, t)
    if best is None:
        raise ValueError(f"no start of the minimax fit held the -3 dB point at {f0 / 1e6:.1f} MHz")
    return best
