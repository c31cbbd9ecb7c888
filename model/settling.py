"""Output common-mode settling after band and trim pin changes.

The settling bench (benches/settling.sp) steps the band and trim pins through the decoder
and writes one wrdata record: the output common mode v_cm = (v(outp) + v(outn)) / 2 and the
five pin voltages at the macro's pins, in this order:

    vcm band0 band1 trim0 trim1 trim2

(wrdata repeats the time column before every vector: twelve columns).  A pin is high above
half the highest pin voltage in the record (the supply).  Pin changes less than GROUP apart
are one step (700 -> 850 MHz moves both band pins); a step changes the band or the trim
code, never both.  A step's edge is its first pin's crossing of half the supply; its hold runs
from the point at which its first pin begins to move (the last point within MOVE of the level
it leaves) to the point at which the next step's first pin begins to move, or the end of the
record, so that no part of an edge is read as settled.  For each step, over its hold:

    final       the mean of v_cm over the last TAIL of the hold; the hold must end flat (v_cm
                within FLAT of that mean over the whole tail), or the step did not settle
                within its hold and no figure is printed for it
    excursion   the largest |v_cm - final| over the hold (mV)
    settling    the time from the pin edge until |v_cm - final| stays within WITHIN (5 mV),
                interpolated between the record's points (ns; 0 when it never leaves)

and, over the band steps and over the trim steps, the worst of each.  It prints, as the
sign-off reads them (B, T: the band in MHz, the trim code):

    band_B1_B2_exc_mv, band_B1_B2_settle_ns      a band step, B1 to B2 (the trim code held)
    trim_B_T1_T2_exc_mv, trim_B_T1_T2_settle_ns  a trim step, T1 to T2, in band B
    ..._final_mv                                 each step's final v_cm
    band_exc_mv, band_settle_ns, trim_exc_mv, trim_settle_ns  the worst of each kind
    band_off_exc_mv, band_off_settle_ns          the worst of the band steps to a wider band
                                                 (transconductor slices switched off)
    band_on_exc_mv, band_on_settle_ns            the worst of those to a narrower band (slices
                                                 switched on); each printed when the record
                                                 holds such a step

(a name that recurs, the same step made twice, takes _2, _3 ... from its second time).

    python3 -m model.settling RECORD [--within 5e-3] [--tail 20e-9] [--flat 2e-4]

A missing, garbled or short record, a step of both kinds, a hold too short for its tail, a
step that has not settled, or a record with no band step or no trim step is an error (exit
2): no figure is printed from a record that was not read whole.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

BANDS = (600, 700, 850, 1000)    # band1..0 = 0..3
PINS = ("band0", "band1", "trim0", "trim1", "trim2")
WITHIN = 5e-3       # the settling band about the final value (V)
TAIL = 20e-9        # the end of each hold that gives the final value (s)
FLAT = 0.2e-3       # how far v_cm may lie from its mean over that tail for the hold to count as
                    # settled (V): a residual r of a settling with time constant tau moves
                    # r (1 - exp(-TAIL/tau)) over the tail, so at tau = 40 ns this passes
                    # r <= 1 mV only, and the final value is good to 1 mV
GROUP = 5e-9        # pin edges closer than this are one step (s)
MOVE = 0.02         # a pin has begun to move once it leaves its level by this share of the supply


class SettlingError(ValueError):
    """The record cannot give the settling figures."""


@dataclass
class Step:
    kind: str           # "band" or "trim"
    before: tuple       # (band index, trim code) held before the step
    after: tuple        # (band index, trim code) after it
    t_edge: float       # first pin edge of the step, at half the supply (s)
    t_start: float      # start of its hold: its first pin begins to move (s)
    t_end: float        # end of its hold: the next step's first pin begins to move (s)
    final: float = float("nan")      # V
    excursion: float = float("nan")  # V
    settle: float = float("nan")     # s

    @property
    def name(self):
        if self.kind == "band":
            return f"band_{BANDS[self.before[0]]}_{BANDS[self.after[0]]}"
        return f"trim_{BANDS[self.after[0]]}_{self.before[1]}_{self.after[1]}"


def read_record(path):
    """(t, vcm, pins[5, n]) from the bench's wrdata record."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SettlingError(f"{path}: {exc}") from None
    ncol = 2 * (1 + len(PINS))
    if data.shape[1] != ncol:
        raise SettlingError(f"{path}: {data.shape[1]} columns, expected {ncol} "
                            f"(time and value of vcm, {', '.join(PINS)})")
    t = data[:, 0]
    for k in range(2, ncol, 2):
        if not np.array_equal(data[:, k], t):
            raise SettlingError(f"{path}: the time columns differ")
    return t, data[:, 1], data[:, 3::2].T


def _codes(pins, high):
    """(band index, trim code) at every point from the pins' levels."""
    b = pins > high / 2
    band = b[0].astype(int) + 2 * b[1].astype(int)
    trim = b[2].astype(int) + 2 * b[3].astype(int) + 4 * b[4].astype(int)
    return band, trim


def _crossing(t, v, i, level):
    """The time v crosses level between points i and i + 1 (linear)."""
    dv = v[i + 1] - v[i]
    return t[i] if dv == 0 else t[i] + (t[i + 1] - t[i]) * (level - v[i]) / dv


def _start_of_move(t, v, i, high, move=MOVE):
    """The last point at or before i - 1 at which pin v still lies within move x high of the
    level it holds before its crossing at i (the point before the edge begins)."""
    level = high * round(v[i - 1] / high) if i > 0 else v[0]
    j = i - 1
    while j > 0 and abs(v[j] - level) > move * high:
        j -= 1
    return t[j]


def find_steps(t, pins, group=GROUP, move=MOVE):
    """The steps of the record: pin edges grouped, each classed as a band or a trim step."""
    high = float(np.max(pins))
    if not high > 0.5:
        raise SettlingError(f"the pins never rise above 0.5 V (highest {high:.3g} V)")
    level = high / 2
    edges = []
    for k in range(len(PINS)):
        above = pins[k] > level
        for i in np.flatnonzero(above[1:] != above[:-1]):
            edges.append((_crossing(t, pins[k], i, level), i + 1,
                          _start_of_move(t, pins[k], i + 1, high, move)))
    edges.sort()
    band, trim = _codes(pins, high)
    groups = []
    for e in edges:
        if groups and e[0] - groups[-1][-1][0] < group:
            groups[-1].append(e)
        else:
            groups.append([e])
    steps = []
    for n, g in enumerate(groups):
        t_edge = g[0][0]
        t_start = min(e[2] for e in g)
        i_before = max(g[0][1] - 1, 0)
        i_after = g[-1][1]
        t_end = min(e[2] for e in groups[n + 1]) if n + 1 < len(groups) else t[-1] * (1 + 1e-12)
        before = (int(band[i_before]), int(trim[i_before]))
        after = (int(band[i_after]), int(trim[i_after]))
        if before[0] != after[0] and before[1] != after[1]:
            raise SettlingError(f"the step at {t_edge * 1e9:.1f} ns changes band and trim at once")
        if before == after:
            raise SettlingError(f"the pin edges at {t_edge * 1e9:.1f} ns leave the code as it was")
        kind = "band" if before[0] != after[0] else "trim"
        steps.append(Step(kind, before, after, t_edge, t_start, t_end))
    return steps


def settle_step(t, v, step, within=WITHIN, tail=TAIL, flat=FLAT):
    """Fill in the step's final value, excursion and settling time."""
    if step.t_end - step.t_edge < 2 * tail:
        raise SettlingError(f"{step.name}: hold of {(step.t_end - step.t_edge) * 1e9:.1f} ns "
                            f"is shorter than twice the {tail * 1e9:.0f} ns tail")
    hold = (t >= step.t_start) & (t < step.t_end)
    end = hold & (t >= step.t_end - tail)
    if np.count_nonzero(end) < 4:
        raise SettlingError(f"{step.name}: too few points in the hold's tail")
    final = float(np.mean(v[end]))
    drift = float(np.max(np.abs(v[end] - final)))
    if drift > flat:
        raise SettlingError(f"{step.name}: v_cm still moves {drift * 1e3:.2f} mV over the last "
                            f"{tail * 1e9:.0f} ns of its hold (not settled)")
    idx = np.flatnonzero(hold)
    dev = np.abs(v[idx] - final)
    out = np.flatnonzero(dev > within)
    if out.size == 0:
        settle = 0.0
    else:
        j = out[-1]
        if j + 1 >= idx.size:
            raise SettlingError(f"{step.name}: outside {within * 1e3:.0f} mV at the end of its hold")
        t_out = _crossing(t[idx], dev, j, within)
        settle = max(t_out - step.t_edge, 0.0)
    step.final, step.excursion, step.settle = final, float(np.max(dev)), settle
    return step


def measure(t, v, pins, within=WITHIN, tail=TAIL, flat=FLAT, group=GROUP):
    """Every step measured, and the worst excursion and settling time of each kind."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    pins = np.asarray(pins, dtype=float)
    if t.ndim != 1 or t.size < 16 or v.shape != t.shape or pins.shape != (len(PINS), t.size):
        raise SettlingError("record needs a time vector of 16 or more points, v_cm and five pins")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(pins))):
        raise SettlingError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SettlingError("time does not increase")
    steps = [settle_step(t, v, s, within, tail, flat) for s in find_steps(t, pins, group)]
    worst = {}
    for kind in ("band", "trim"):
        mine = [s for s in steps if s.kind == kind]
        if not mine:
            raise SettlingError(f"the record holds no {kind} step")
        worst[kind] = (max(s.excursion for s in mine), max(s.settle for s in mine))
    # a wider band (a higher band index) has fewer slices on
    for kind, sel in (("band_off", lambda s: s.after[0] > s.before[0]),
                      ("band_on", lambda s: s.after[0] < s.before[0])):
        mine = [s for s in steps if s.kind == "band" and sel(s)]
        if mine:
            worst[kind] = (max(s.excursion for s in mine), max(s.settle for s in mine))
    return steps, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description="output common-mode settling after pin changes")
    ap.add_argument("record")
    ap.add_argument("--within", type=float, default=WITHIN, help="settling band, V")
    ap.add_argument("--tail", type=float, default=TAIL, help="end of hold for the final value, s")
    ap.add_argument("--flat", type=float, default=FLAT, help="largest move over the tail, V")
    args = ap.parse_args(argv)
    try:
        t, v, pins = read_record(args.record)
        steps, worst = measure(t, v, pins, args.within, args.tail, args.flat)
    except SettlingError as exc:
        print(f"settling: {exc}", file=sys.stderr)
        return 2
    seen = {}
    for s in steps:
        seen[s.name] = seen.get(s.name, 0) + 1
        name = s.name if seen[s.name] == 1 else f"{s.name}_{seen[s.name]}"
        print(f"{name}_exc_mv = {s.excursion * 1e3:.2f}")
        print(f"{name}_settle_ns = {s.settle * 1e9:.2f}")
        print(f"{name}_final_mv = {s.final * 1e3:.2f}")
    for kind, (exc, settle) in worst.items():
        print(f"{kind}_exc_mv = {exc * 1e3:.2f}")
        print(f"{kind}_settle_ns = {settle * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
