"""Plot the input-referred noise density of the four bands written by the noise curve bench
(benches/noise_curve.sp: .noise from 10 MHz to 1.5 GHz, mid trim code, noiseless 50 ohm
source resistors, output noise referred to the input by the differential gain).

    python3 tools/plot_noise.py RUN_FOLDER OUT.png [--commit REV]

RUN_FOLDER is one run of the bench (build/signoff/records.sim.noise_curve/spec/
noise_curve/tt) and holds noise_600.txt .. noise_1000.txt (frequency in Hz, density in
nV/rtHz).  The title names the run (bench, corner) and the commit of the tree; the script
prints each band's density at 100 MHz.  A missing, short or non-finite file exits non-zero
and writes no plot.
"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
from matplotlib.ticker import ScalarFormatter   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.shape import ShapeError, read_response   # noqa: E402
from tools.tree import commit_of_tree   # noqa: E402
BANDS = (600, 700, 850, 1000)
F_SPOT = 100e6            # the specification's spot frequency
LIMIT_NV = 8.0            # its row: 8 nV/rtHz at 100 MHz in the 1000 MHz band


class NoiseFileError(ValueError):
    pass


def read_density(path):
    """(frequency, density) of one band (model.shape's two-column sweep reader); the density
    must be positive and the grid must cover 100 MHz."""
    try:
        f, d = read_response(path)
    except ShapeError as exc:
        raise NoiseFileError(str(exc)) from None
    if not np.all(d > 0):
        raise NoiseFileError(f"{path}: density not positive")
    if not f[0] <= F_SPOT <= f[-1]:
        raise NoiseFileError(f"{path}: sweep {f[0]:.3g}..{f[-1]:.3g} Hz misses 100 MHz")
    return f, d


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--commit", help="the commit of the tree that ran (default: git rev-parse)")
    args = ap.parse_args(argv)
    commit = args.commit or commit_of_tree()
    if not commit:
        print("plot_noise: no commit: not a git tree, give --commit", file=sys.stderr)
        return 2
    try:
        curves = {band: read_density(args.run / f"noise_{band}.txt") for band in BANDS}
    except NoiseFileError as exc:
        print(f"plot_noise: {exc}", file=sys.stderr)
        return 2
    corner = args.run.name
    bench = args.run.parent.name

    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    for band, (f, d) in curves.items():
        spot = float(np.exp(np.interp(np.log(F_SPOT), np.log(f), np.log(d))))
        ax.loglog(f / 1e6, d, label=f"{band} MHz band: {spot:.2f} nV/rtHz at 100 MHz")
        print(f"band {band}: {spot:.3f} nV/rtHz at 100 MHz, {d.min():.2f}..{d.max():.2f} over "
              f"{f[0] / 1e6:.0f}..{f[-1] / 1e6:.0f} MHz")
    ax.plot([F_SPOT / 1e6], [LIMIT_NV], marker="v", color="C3", ls="none",
            label="limit at 100 MHz, 1000 MHz band: 8 nV/rtHz")
    ax.set_xlim(10, 1500)
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(ScalarFormatter())
    ax.grid(True, which="both", alpha=0.3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("PUFFIN-LADDER input-referred noise, mid trim code, source resistors noiseless\n"
                 f"{bench} bench, {corner}, commit {commit}; gm_core extracted, other blocks "
                 "schematic", fontsize=8)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"wrote {args.out} from {args.run} ({bench} bench, {corner}, commit {commit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
