"""Plot the four bands' response written by the response bench (benches/response.sp), and each
band's deviation from the ideal fifth-order Butterworth magnitude of the same -3 dB frequency.

    python3 tools/plot_response.py RUN_FOLDER OUT.png

RUN_FOLDER holds resp_600.txt .. resp_1000.txt (frequency, gain in dB) from one run; the
plot names that run's corner in its title.  It prints, per band, the DC gain, the -3 dB
frequency, the peaking, the largest deviation from Butterworth between 0.05 and 1.5 f3 and the
attenuation at 1.5 f3 against the ideal's."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.butterworth import band_metrics                                 # noqa: E402
from model.shape import deviation, ideal_stop_db, read_response, shape   # noqa: E402
from tools.tree import commit_of_tree                                  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(10, 4.2), dpi=90,
                                  gridspec_kw={"width_ratios": [1.4, 1]})
    for band in (600, 700, 850, 1000):
        f, g = read_response(run / f"resp_{band}.txt")
        _, _, pk = band_metrics(f, g)
        g0, f3, fx, dev = deviation(f, g)
        _, _, stop = shape(f, g)
        line, = ax.semilogx(f / 1e6, g, label=f"{band} MHz band: -3 dB at {f3 / 1e6:.0f} MHz, "
                                             f"DC {g0:+.2f} dB")
        ax2.plot(fx / f3, dev, color=line.get_color(), label=f"{band} MHz band")
        i = int(np.argmax(np.abs(dev)))
        print(f"band {band}: dc_gain {g0:.2f} dB, f3 {f3 / 1e6:.1f} MHz, peaking {pk:.2f} dB, "
              f"largest deviation from Butterworth {dev[i]:+.2f} dB at {fx[i] / f3:.2f} f3, "
              f"at 1.5 f3 {-stop:.2f} dB against {-ideal_stop_db():.2f} ideal")
    ax.set_xlim(10, 5000)
    ax.set_ylim(-60, 5)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title(f"gm_core extracted, other blocks schematic, mid trim code, {run.name}", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax2.axhline(0, color="k", lw=0.8)
    ax2.set_xlim(0, 1.5)
    ax2.grid(True, alpha=0.3)
    ax2.set_xlabel("frequency / f(-3 dB)")
    ax2.set_ylabel("gain - ideal 5th-order Butterworth (dB)")
    ax2.set_title("deviation from Butterworth (same -3 dB)", fontsize=10)
    ax2.legend(fontsize=7)
    commit = commit_of_tree() or "outside git"
    fig.suptitle(f"PUFFIN-LADDER response ({run.parent.name} bench, {run.name}, commit {commit})",
                 fontsize=10)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
