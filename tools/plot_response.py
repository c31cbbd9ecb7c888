"""Plot the four bands' response written by the response bench (benches/response.sp).

    python3 tools/plot_response.py RUN_FOLDER OUT.png

RUN_FOLDER holds resp_600.txt .. resp_1000.txt (frequency, gain in dB) from one run; the
plot names that run's corner in its title."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.ladder import band_metrics   # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    for band in (600, 700, 850, 1000):
        path = run / f"resp_{band}.txt"
        data = np.loadtxt(path, ndmin=2)
        f, g = data[:, 0], data[:, 1]
        g0, f3, pk = band_metrics(f, g)
        ax.semilogx(f / 1e6, g, label=f"{band} MHz band: -3 dB at {f3 / 1e6:.0f} MHz, "
                                      f"DC {g0:+.2f} dB")
        print(f"band {band}: dc_gain {g0:.2f} dB, f3 {f3 / 1e6:.1f} MHz, peaking {pk:.2f} dB")
    ax.set_xlim(10, 5000)
    ax.set_ylim(-60, 5)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title(f"PUFFIN-LADDER, schematic, mid trim code, {run.name} ({run.parent.name} bench)")
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
