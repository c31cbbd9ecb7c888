"""Plot the output spectrum of the IM3 bench (benches/im3.sp): two tones at 760 and 800 MHz,
0.1 V differential peak each (0.4 Vppd peak combined), 1000 MHz band, mid trim code.

    python3 tools/plot_im3.py RUN_FOLDER OUT.png [--commit REV]

RUN_FOLDER is one run of the im3 bench (build/signoff/puffin_ladder.sim.im3/spec/im3/tt) and
holds im3.txt (time, differential output) as the deck writes it.  The tone amplitudes are the
project's own measurement (model/spectrum.py: the record resampled over one whole 25 ns period
of the 40 MHz tone spacing after 20 ns of settling, a rectangular DFT at each frequency, no
leakage), evaluated on every multiple of 40 MHz up to 2.4 GHz; each line is in dB below the
weaker tone (dBc), and the IM3 figure is model.spectrum.im3_dbc, the one the bench prints.
The title names the run (bench, corner) and the commit of the tree.  A record that cannot be
read, or a window that it does not cover, exits non-zero and writes no plot.
"""
import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.tree import commit_of_tree   # noqa: E402
from model.spectrum import SpectrumError, amplitudes, im3_dbc, read_record   # noqa: E402

F1, F2 = 760e6, 800e6     # the bench's tones
T_START = 20e-9           # settling before the window, as in the bench's post
PERIODS = 1
F_MAX = 2.4e9             # top of the plotted spectrum (the third harmonics of both tones)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--commit", help="the commit of the tree that ran (default: git rev-parse)")
    args = ap.parse_args(argv)
    commit = args.commit or commit_of_tree()
    if not commit:
        print("plot_im3: no commit: not a git tree, give --commit", file=sys.stderr)
        return 2
    record = args.run / "im3.txt"
    spacing = F2 - F1
    bins = spacing * np.arange(1, int(round(F_MAX / spacing)) + 1)
    try:
        t, v = read_record(record)
        val, parts = im3_dbc(t, v, F1, F2, T_START, PERIODS)
        amp = np.array(amplitudes(t, v, list(bins), T_START, PERIODS))
    except SpectrumError as exc:
        print(f"plot_im3: {exc}", file=sys.stderr)
        return 2
    ref = min(parts["a1"], parts["a2"])
    dbc = 20 * np.log10(np.maximum(amp, 1e-30) / ref)
    corner = args.run.name
    bench = args.run.parent.name

    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    floor = -100.0
    ax.vlines(bins / 1e6, floor, np.maximum(dbc, floor), color="0.55", lw=1.0)
    marks = [(F1, "f1", "C0"), (F2, "f2", "C0"), (2 * F1 - F2, "2f1-f2", "C3"),
             (2 * F2 - F1, "2f2-f1", "C3")]
    lines = []
    for f, name, color in marks:
        k = int(round(f / spacing)) - 1
        ax.vlines(f / 1e6, floor, dbc[k], color=color, lw=2.0)
        left = f < (F1 + F2) / 2          # the lower tone and product are labelled leftwards
        ax.annotate(name, (f / 1e6, dbc[k]), textcoords="offset points",
                    xytext=(-3 if left else 3, 2), ha="right" if left else "left",
                    fontsize=7, color=color)
        lines.append(f"{name} {f / 1e6:.0f} MHz: {round(dbc[k], 1) + 0.0:+.1f} dBc")
    ax.text(0.98, 0.95, "\n".join(lines), transform=ax.transAxes, ha="right", va="top",
            fontsize=7, family="monospace", bbox=dict(fc="white", ec="0.7", lw=0.5))
    ax.axhline(-40, color="C3", ls="--", lw=0.8)
    ax.text(F_MAX / 1e6, -40, "limit -40 dBc ", ha="right", va="top", fontsize=7, color="C3")
    ax.set_xlim(0, F_MAX / 1e6)
    ax.set_ylim(floor, 15)
    ax.grid(True, alpha=0.3)
    ax.set_xlabel("frequency (MHz), 40 MHz bins")
    ax.set_ylabel("dB below the weaker tone (dBc)")
    ax.set_title(f"PUFFIN-LADDER two-tone output, IM3 {val:.1f} dBc (1000 MHz band, code 4, "
                 f"0.4 Vppd)\n{bench} bench, {corner}, commit {commit}; gm_core extracted, "
                 "other blocks schematic", fontsize=8)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"im3_dbc = {val:.2f} (tones {parts['a1'] * 1e3:.2f} / {parts['a2'] * 1e3:.2f} mV, "
          f"2f1-f2 {20 * math.log10(max(parts['im3_lo'], 1e-30) / ref):.2f} dBc, "
          f"2f2-f1 {20 * math.log10(max(parts['im3_hi'], 1e-30) / ref):.2f} dBc)")
    print(f"wrote {args.out} from {record} ({bench} bench, {corner}, commit {commit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
