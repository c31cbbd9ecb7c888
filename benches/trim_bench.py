"""PUFFIN-LADDER trim bench: production trim on the whole circuit, then the trimmed part over
supply and temperature.

Run by the sign-off tool as a command bench once per corner (it sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_VDD).  For the corner's process, resistor
and capacitor corner:
  1. production trim at the stated production condition, 27 C and 1.2 V: every band's AC
     response at all eight codes is written as a measurement file (model.trim's format), and
     model.trim chooses each band's code (or rejects the part, which fails the bench);
  2. the code is then frozen, and the band is simulated at the supply and temperature
     extremes (1.14 / 1.26 V by -20 / 85 C) and at the input common-mode limits
     (0.77 / 0.80 / 0.83 V); the worst bandwidth (farthest from nominal), the lowest DC gain
     and the highest peaking are printed as bw_B_mhz, gain_B_db, peak_B_db;
  3. the mid-code (4) bandwidth at the corner's own supply and temperature is printed as
     mid_bw_B_mhz (the untrimmed spread), with code_B the production code.
  4. the shape at the code production picked, at the corner's own supply and temperature
     with the input common mode at 0.80 V (the part as its user runs it): the largest
     deviation from the ideal Butterworth of that sweep's own -3 dB frequency over 0.05 to
     1.5 f3 (model.shape's measure, the response bench's), as shape_trim_B_db, with the
     attenuation at 1.5 f3 as stop_trim_B_db; a sweep that stops short of 1.5 f3 is extended
     in a deck of its own.
It also prints, per band, the production relative gain of the end codes (prod_rel0_B_db,
prod_rel7_B_db) and their margins to -3 dB on the side the trim needs (trim_margin_lo_B_db,
trim_margin_hi_B_db): a higher code adds capacitance, so code 0 must read above -3 dB and
code 7 below it.

One deck per header (temperature and supply): the production deck holds all 32 band and code
sweeps, each extreme's deck its 12 band and input common-mode sweeps, and the mid-code sweeps go
into the deck whose header is the corner's own (a deck of their own otherwise).  Inside a deck
the band, trim and input common-mode changes are `alter`s of the static pin and source values,
so the netlist is parsed once; KLU solves (no .noise runs here).  Each sweep is linear, STEP_HZ
apart from STEP_HZ to SPAN x nominal, so that 50 MHz and the nominal frequency are simulated
points (the production reading) and the -3 dB interpolation error stays below 0.01% (the old
100-a-decade sweep: up to 0.03%).
Every simulation is an ngspice run of the transistor netlist; a failed run, an unreadable
result or a rejected part exits non-zero.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.butterworth import band_metrics                      # noqa: E402
from model.shape import SPAN as SHAPE_SPAN, ShapeError, shape    # noqa: E402
from model.trim import (F_REF, TrimError, TrimReject, read_measurements,   # noqa: E402
                        trim_band, trim_margins, worst_case, write_measurements)

BANDS = (600, 700, 850, 1000)
PRODUCTION = (27.0, 1.2)                        # temperature (C), supply (V)
EXTREMES = [(t, v) for t in (-20.0, 85.0) for v in (1.14, 1.26)]
VICM = (0.77, 0.80, 0.83)
PROD_VICM = 0.80
MID_CODE = 4
STEP_HZ = 5e6       # linear grid: 50 MHz and every nominal frequency lie on it; the first
                    # point (5 MHz, the DC reference) is 0.008 f3 or less below the band
SPAN = 1.6          # sweep to 1.6 x nominal: every -3 dB point the rows allow, and the spread
                    # over corners, lies well inside it (a sweep that never falls 3 dB fails)
SOURCES = ("vb0", "vb1", "vt0", "vt1", "vt2", "vcm")
# The whole circuit's solver settings where no .noise runs: KLU (the extracted core's coupling
# capacitors make the default solver's factorisation slow; KLU breaks only .noise).  The
# operating point: direct Newton fails on this circuit (floating nodes behind the off bank
# switches) and dynamic gmin stepping takes over; stepping gmin down by 100 rather than 10
# a step took 380 Newton iterations (2.2 s) against 1700 (10 s), to the same solution within
# 2e-4 dB; a failed step still falls back to smaller steps, then to source stepping.  Source
# stepping alone, with or without a 1e12 ohm shunt at every node, failed at -20 C.
OP_SETTING = "gminfactor=100"
SOLVER = f"klu {OP_SETTING}"
SOLVER_NOTE = ("* KLU (no .noise runs here), and the operating point's settings: see\n"
               "* benches/trim_bench.py, SOLVER\n")


class BenchError(RuntimeError):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return val


def header_at(header_text, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    out, seen_t, seen_v = [], False, False
    for line in header_text.splitlines():
        if re.match(r"^\s*\.temp\b", line, re.I):
            line, seen_t = f".temp {temp:g}", True
        elif re.match(r"^\s*\.param\s+vdd\s*=", line, re.I):
            line, seen_v = f".param vdd={vdd:g}", True
        out.append(line)
    if not (seen_t and seen_v):
        raise BenchError("the corner header has no .temp or no .param vdd line")
    return "\n".join(out) + "\n"


def expand(path):
    """A bench file with $ROOT and $PDK_ROOT made absolute (ngspice does not expand them)."""
    text = Path(path).read_text()
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", env("PDK_ROOT"))


def pin_levels(band, trim, vdd):
    """The static pin sources of benches/pins.sp at a band (0..3) and trim code (0..7): the
    same CMOS levels that its {vdd*...} expressions give."""
    if band not in range(4) or trim not in range(8):
        raise BenchError(f"band {band} or trim code {trim} out of range")
    return {"vb0": vdd * (band & 1), "vb1": vdd * (band >> 1), "vt0": vdd * (trim & 1),
            "vt1": vdd * ((trim >> 1) & 1), "vt2": vdd * (trim >> 2)}


def sweep_name(prefix, band, code, vicm):
    return f"{prefix}_{band}_{code}_{round(vicm * 100)}"


def ac_line(band, span=SPAN):
    """One linear AC sweep of a band: STEP_HZ apart from STEP_HZ to span x nominal."""
    n = int(round(span * band * 1e6 / STEP_HZ))
    return f"ac lin {n} {STEP_HZ:g} {n * STEP_HZ:g}"


def deck(header, vdd, runs, prefix, span=SPAN):
    """One ngspice deck at one header (temperature, supply): AC responses at each (band index,
    code, input common mode) of runs, in order, each to span x nominal, written to
    sweep_name(prefix, band, code, vicm).txt.  Each run alters only the pin and source values that differ from the run before
    (no reset: the netlist is parsed once)."""
    if not runs:
        raise BenchError("a deck with no runs")
    b0, c0, v0 = runs[0]
    now = dict(pin_levels(b0, c0, vdd), vcm=v0)
    ctl = []
    for b, c, vicm in runs:
        want = dict(pin_levels(b, c, vdd), vcm=vicm)
        ctl += [f"alter {k} dc={want[k]:.6g}" for k in SOURCES if want[k] != now[k]]
        now = want
        ctl += [ac_line(BANDS[b], span), "let gdb = db(v(outp)-v(outn))",
                f"wrdata {sweep_name(prefix, BANDS[b], c, vicm)}.txt gdb", "destroy all"]
    return (f"* PUFFIN-LADDER trim bench deck (written by benches/trim_bench.py)\n{header}"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f"{expand(ROOT / 'spice/puffin_levels.sp')}"
            f".param band={b0} trim={c0} vicm={v0:g} rs_noisy=1\n"
            f"{expand(ROOT / 'benches/fixture.sp')}"
            f"{expand(ROOT / 'benches/pins.sp')}"
            "vdd vdd 0 {vdd}\n"
            "xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder\n"
            "vcm cm 0 {vicm}\nvsp sp cm dc 0 ac 0.5\nvsn sn cm dc 0 ac 0.5 180\n"
            f"{SOLVER_NOTE}.options method=gear reltol=1e-4 {SOLVER}\n"
            ".control\nset num_threads=1\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def simulate_runs(work, name, header, vdd, runs, prefix, span=SPAN):
    """deck(header, vdd, runs, prefix, span) simulated as `name`.  A run whose sweep the deck
    did not write (its operating point failed inside the deck: seen at -20 C after the
    earlier runs' alters, while the same run from a fresh deck converges in 705 Newton
    iterations) is simulated again, each such run in a fresh deck of its own (name_rK); a run
    that fails there too, or a deck failure that left no run without its sweep, fails the
    bench."""
    try:
        simulate(work, name, deck(header, vdd, runs, prefix, span))
        return
    except BenchError as exc:
        missing = [r for r in runs
                   if not (work / f"{sweep_name(prefix, BANDS[r[0]], r[1], r[2])}.txt").exists()]
        if not missing:
            raise
        print(f"trim bench: {exc}: {len(missing)} of its runs again, each in a fresh deck")
    for k, run in enumerate(missing):
        simulate(work, f"{name}_r{k}", deck(header, vdd, [run], prefix, span))


def read_sweep(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: {exc}") from None
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise BenchError(f"{path}: {data.shape} is not a frequency sweep")
    f, g = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(g)) and np.all(np.diff(f) > 0)):
        raise BenchError(f"{path}: sweep holds non-finite gain or unordered frequencies")
    return f, g


def simulate(work, name, text):
    (work / f"{name}.sp").write_text(text)
    log = work / f"{name}.log"
    with log.open("w") as fh:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    body = log.read_text(errors="replace")
    if rc != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small",
                            body, re.M):
        raise BenchError(f"ngspice failed in {log}")


def production_points(f, g, band):
    """The sweep with its 50 MHz and nominal-frequency points set exactly (the production
    test reads those two simulated points): a sweep that lacks either fails."""
    f = f.copy()
    for need in (F_REF, band * 1e6):
        i = int(np.argmin(np.abs(f - need)))
        if abs(f[i] / need - 1.0) > 1e-6:
            raise BenchError(f"band {band}: the sweep has no simulated point at {need:.0f} Hz "
                             f"(nearest {f[i]:.0f} Hz)")
        f[i] = need
    return f, g


def distinct_codes(band, sweeps):
    """Fail when two codes of a band read the same sweep: a pin change that did not reach the
    circuit."""
    codes = sorted(sweeps)
    for c0, c1 in zip(codes, codes[1:]):
        g0, g1 = sweeps[c0][1], sweeps[c1][1]
        if g0.shape == g1.shape and np.allclose(g0, g1, rtol=0, atol=1e-9):
            raise BenchError(f"band {band}: codes {c0} and {c1} give the same sweep")


def write_spiceinit(work: Path):
    """The kit's compiled device models for the ngspice runs in `work`, one thread a run."""
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / n}\n" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                       "mosvar.osdi")))


def with_mid(runs, mid_runs):
    """runs with the mid-code runs that it does not already hold added at its end."""
    return runs + [r for r in mid_runs if r not in runs]


def run(work: Path):
    header_text = Path(env("SIGNOFF_HEADER")).read_text()
    temp, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    write_spiceinit(work)
    own = (temp, vdd)
    mid_runs = [(b, MID_CODE, PROD_VICM) for b in range(len(BANDS))]
    mid_prefix = None           # the deck that holds the mid-code sweeps at the corner's header
    # 1. production trim at 27 C, 1.2 V, input common mode 0.80 V: every band and code
    runs = [(b, c, PROD_VICM) for b in range(len(BANDS)) for c in range(8)]
    if own == PRODUCTION:
        runs, mid_prefix = with_mid(runs, mid_runs), "prod"
    simulate_runs(work, "prod", header_at(header_text, *PRODUCTION), PRODUCTION[1], runs, "prod")
    sweeps = {band: {c: production_points(*read_sweep(
        work / f"{sweep_name('prod', band, c, PROD_VICM)}.txt"), band) for c in range(8)}
        for band in BANDS}
    for band in BANDS:
        distinct_codes(band, sweeps[band])
    meas = work / "trim_measurements.csv"
    write_measurements(meas, sweeps)
    codes = {}
    measured = read_measurements(meas)
    for band in BANDS:
        m = trim_margins(measured[band], band)
        print(f"prod_rel0_{band}_db = {m.rel_lo_db:.3f}")
        print(f"prod_rel7_{band}_db = {m.rel_hi_db:.3f}")
        print(f"trim_margin_lo_{band}_db = {m.lo_db:.3f}")
        print(f"trim_margin_hi_{band}_db = {m.hi_db:.3f}")
        try:
            res = trim_band(measured[band], band)
        except TrimReject as exc:
            # a rejected part has no trimmed figures: its rows get no value and fail
            print(f"trim bench: part rejected: {exc}")
            continue
        codes[band] = res.code
        print(f"code_{band} = {res.code}")
        print(f"prod_bw_{band}_mhz = {res.bw_hz / 1e6:.2f}")
    # 2. the frozen code over supply, temperature and input common mode, one deck an extreme
    results = {band: [] for band in codes}
    for k, (t, v) in enumerate(EXTREMES):
        name = f"ext{k}"
        runs = [(b, codes[band], vicm) for b, band in enumerate(BANDS) if band in codes
                for vicm in VICM]
        if own == (t, v):
            runs, mid_prefix = with_mid(runs, mid_runs), name
        if not runs:
            continue
        simulate_runs(work, name, header_at(header_text, t, v), v, runs, name)
        for band in codes:
            for vicm in VICM:
                results[band].append(band_metrics(
                    *read_sweep(work / f"{sweep_name(name, band, codes[band], vicm)}.txt")))
    for band in codes:
        worst_gain, worst_bw, worst_peak = worst_case(band, results[band])
        print(f"bw_{band}_mhz = {worst_bw / 1e6:.2f}")
        print(f"gain_{band}_db = {worst_gain:.3f}")
        print(f"peak_{band}_db = {worst_peak:.3f}")
    # 3. the untrimmed (mid code) bandwidth at the corner's own supply and temperature (a deck
    # of its own where the corner's header is neither production nor an extreme: it then
    # holds the trimmed codes' sweeps at 0.80 V for step 4 as well)
    trim_runs = [(b, codes[band], PROD_VICM) for b, band in enumerate(BANDS) if band in codes]
    if mid_prefix is None:
        mid_prefix = "mid"
        simulate_runs(work, "mid", header_at(header_text, temp, vdd), vdd,
                      with_mid(mid_runs, trim_runs), "mid")
    for band in BANDS:
        g0, bw, pk = band_metrics(
            *read_sweep(work / f"{sweep_name(mid_prefix, band, MID_CODE, PROD_VICM)}.txt"))
        print(f"mid_bw_{band}_mhz = {bw / 1e6:.2f}")
        print(f"mid_gain_{band}_db = {g0:.3f}")
        print(f"mid_peak_{band}_db = {pk:.3f}")
    # 4. the shape at the trimmed code, at the corner's own supply and temperature, 0.80 V
    trimmed_shapes(work, header_text, temp, vdd, codes, mid_prefix)
    return 0


def trimmed_shapes(work, header_text, temp, vdd, codes, prefix):
    """Print shape_trim_B_db and stop_trim_B_db of every trimmed band from the sweeps at the
    corner's own header (deck `prefix`); a sweep that stops short of 1.5 f3 (a trimmed f3 more
    than 6.7% above nominal) is run again to 1.5 f3 and 10% beyond, in a deck of its own."""
    sweeps, short = {}, []
    for b, band in enumerate(BANDS):
        if band not in codes:
            continue
        f, g = read_sweep(work / f"{sweep_name(prefix, band, codes[band], PROD_VICM)}.txt")
        _, f3, _ = band_metrics(f, g)
        sweeps[band] = (f, g)
        if f[-1] < SHAPE_SPAN * f3:
            short.append((b, f3 / (band * 1e6)))
    if short:
        span = math.ceil(11 * SHAPE_SPAN * max(r for _, r in short)) / 10
        runs = [(b, codes[BANDS[b]], PROD_VICM) for b, _ in short]
        simulate_runs(work, "shape", header_at(header_text, temp, vdd), vdd, runs, "shape", span)
        for b, _ in short:
            band = BANDS[b]
            sweeps[band] = read_sweep(
                work / f"{sweep_name('shape', band, codes[band], PROD_VICM)}.txt")
    for band, (f, g) in sweeps.items():
        try:
            _, dev, stop = shape(f, g)
        except ShapeError as exc:
            raise BenchError(f"band {band}, trimmed code {codes[band]}: {exc}") from None
        print(f"shape_trim_{band}_db = {abs(dev):.3f}")
        print(f"stop_trim_{band}_db = {stop:.2f}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        return run(work)
    except (BenchError, TrimError, ValueError) as exc:
        print(f"trim bench: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
