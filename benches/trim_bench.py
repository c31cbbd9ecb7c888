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
Every simulation is an ngspice run of the transistor netlist; a failed run, an unreadable
result or a rejected part exits non-zero.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.ladder import band_metrics                      # noqa: E402
from model.trim import (F_REF, TrimError, TrimReject, read_measurements,   # noqa: E402
                        trim_band, worst_case, write_measurements)

BANDS = (600, 700, 850, 1000)
PRODUCTION = (27.0, 1.2)                        # temperature (C), supply (V)
EXTREMES = [(t, v) for t in (-20.0, 85.0) for v in (1.14, 1.26)]
VICM = (0.77, 0.80, 0.83)
POINTS_PER_DECADE = 100
F_START, F_STOP = 1e6, 5e9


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


def deck(header, band_code, runs_at, prefix):
    """One ngspice deck: AC responses of one band at each (code, input common mode) of
    runs_at, written to PREFIX_<code>_<vicm in cV>.txt."""
    runs = []
    for c, vicm in runs_at:
        runs.append(f"alterparam trim={c}\nalterparam vicm={vicm:g}\nreset\n"
                    f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}\n"
                    f"let gdb = db(v(outp)-v(outn))\n"
                    f"wrdata {prefix}_{c}_{round(vicm * 100)}.txt gdb\n")
    return (f"* PUFFIN-LADDER trim bench deck (written by benches/trim_bench.py)\n{header}"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f"{expand(ROOT / 'spice/puffin_levels.sp')}"
            f".param band={band_code} trim={runs_at[0][0]} vicm={runs_at[0][1]:g} rs_noisy=1\n"
            f"{expand(ROOT / 'benches/fixture.sp')}"
            f"{expand(ROOT / 'benches/pins.sp')}"
            "vdd vdd 0 {vdd}\n"
            "xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 vdd 0 puffin_ladder\n"
            "vcm cm 0 {vicm}\nvsp sp cm dc 0 ac 0.5\nvsn sn cm dc 0 ac 0.5 180\n"
            ".options method=gear reltol=1e-4\n"
            ".control\nset num_threads=1\n" + "".join(runs) + ".endc\n.end\n")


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


def with_points(f, g, band):
    """The sweep plus the two points the production test reads (50 MHz, nominal), taken on
    the simulated sweep by interpolation in log frequency."""
    extra = np.array([F_REF, band * 1e6])
    ge = np.interp(np.log(extra), np.log(f), g)
    keep = ~np.isin(np.round(f), np.round(extra))
    ff = np.concatenate([f[keep], extra])
    gg = np.concatenate([g[keep], ge])
    order = np.argsort(ff)
    return ff[order], gg[order]


def write_spiceinit(work: Path):
    """The kit's compiled device models for the ngspice runs in `work`, one thread a run."""
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / n}\n" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                       "mosvar.osdi")))


def run(work: Path):
    header_text = Path(env("SIGNOFF_HEADER")).read_text()
    temp, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    write_spiceinit(work)
    prod = header_at(header_text, *PRODUCTION)
    # 1. production trim at 27 C, 1.2 V, input common mode 0.80 V
    sweeps = {}
    for b, band in enumerate(BANDS):
        simulate(work, f"prod_{band}", deck(prod, b, [(c, 0.80) for c in range(8)],
                                            f"prod_{band}"))
        sweeps[band] = {c: with_points(*read_sweep(work / f"prod_{band}_{c}_80.txt"), band)
                        for c in range(8)}
    meas = work / "trim_measurements.csv"
    write_measurements(meas, sweeps)
    codes = {}
    measured = read_measurements(meas)
    for band in BANDS:
        try:
            res = trim_band(measured[band], band)
        except TrimReject as exc:
            # a rejected part has no trimmed figures: its rows get no value and fail
            print(f"trim bench: part rejected: {exc}")
            continue
        codes[band] = res.code
        print(f"code_{band} = {res.code}")
        print(f"prod_bw_{band}_mhz = {res.bw_hz / 1e6:.2f}")
    # 2. the frozen code over supply, temperature and input common mode
    for b, band in enumerate(BANDS):
        if band not in codes:
            continue
        results = []
        for k, (t, v) in enumerate(EXTREMES):
            name = f"ext_{band}_{k}"
            simulate(work, name, deck(header_at(header_text, t, v), b,
                                      [(codes[band], vicm) for vicm in VICM], name))
            for vicm in VICM:
                results.append(band_metrics(
                    *read_sweep(work / f"{name}_{codes[band]}_{round(vicm * 100)}.txt")))
        worst_gain, worst_bw, worst_peak = worst_case(band, results)
        print(f"bw_{band}_mhz = {worst_bw / 1e6:.2f}")
        print(f"gain_{band}_db = {worst_gain:.3f}")
        print(f"peak_{band}_db = {worst_peak:.3f}")
    # 3. the untrimmed (mid code) bandwidth at the corner's own supply and temperature
    own = header_at(header_text, temp, vdd)
    for b, band in enumerate(BANDS):
        name = f"mid_{band}"
        simulate(work, name, deck(own, b, [(4, 0.80)], name))
        g0, bw, pk = band_metrics(*read_sweep(work / f"{name}_4_80.txt"))
        print(f"mid_bw_{band}_mhz = {bw / 1e6:.2f}")
        print(f"mid_gain_{band}_db = {g0:.3f}")
        print(f"mid_peak_{band}_db = {pk:.3f}")
    return 0


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        return run(work)
    except (BenchError, TrimError, ValueError) as exc:
        print(f"trim bench: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
