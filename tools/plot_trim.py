"""Plot the production trim's per-code figures from one run of the trim bench
(benches/trim_bench.py): for each band and trim code 0..7, at the production condition
(27 C, 1.2 V, input common mode 0.80 V), the gain at the nominal frequency relative to
50 MHz (what the production trim reads) and the -3 dB bandwidth of the same sweep.

    python3 tools/plot_trim.py RUN_FOLDER OUT.png [--commit REV]

RUN_FOLDER is one run of the bench (build/signoff/puffin_ladder.sim.trim/spec/trim/tt); it
holds trim_measurements.csv, the measurement file that the bench writes and model.trim reads.
The chosen codes are model.trim's choice on that file, and must agree with the code_B lines
the bench printed in command.log.  The title names the run (bench, corner) and the commit of
the tree.  A missing or incomplete measurement file, a missing log line or a disagreement
exits non-zero and writes no plot.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.tree import commit_of_tree   # noqa: E402
from model.butterworth import band_metrics                                   # noqa: E402
from model.trim import (CODES, TARGET_DB, TOLERANCE, TrimError, TrimReject,  # noqa: E402
                        read_measurements, relative_gain, trim_band)

BANDS = (600, 700, 850, 1000)


def printed_codes(log):
    """{band: code} from the bench's code_B lines; a rejected band has none."""
    try:
        text = log.read_text(errors="replace")
    except OSError as exc:
        raise TrimError(f"{log}: {exc}") from None
    return {int(b): int(c) for b, c in re.findall(r"^\s*code_(\d+)\s*=\s*(\d+)\s*$", text, re.M)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--commit", help="the commit of the tree that ran (default: git rev-parse)")
    args = ap.parse_args(argv)
    commit = args.commit or commit_of_tree()
    if not commit:
        print("plot_trim: no commit: not a git tree, give --commit", file=sys.stderr)
        return 2
    try:
        meas = read_measurements(args.run / "trim_measurements.csv")
        missing = [b for b in BANDS if b not in meas]
        if missing:
            raise TrimError(f"trim_measurements.csv lacks bands {missing}")
        logged = printed_codes(args.run / "command.log")
        rel, bw, chosen = {}, {}, {}
        for band in BANDS:
            rel[band] = [relative_gain(*meas[band][c], band) for c in CODES]
            bw[band] = [band_metrics(*meas[band][c])[1] for c in CODES]
            try:
                chosen[band] = trim_band(meas[band], band).code
            except TrimReject as exc:
                print(f"plot_trim: {exc}")
                chosen[band] = None
            if logged.get(band) != chosen[band]:
                raise TrimError(f"band {band}: the bench logged code {logged.get(band)}, "
                                f"model.trim chooses {chosen[band]} on its measurements")
    except (TrimError, ValueError) as exc:
        print(f"plot_trim: {exc}", file=sys.stderr)
        return 2
    corner = args.run.name
    bench = args.run.parent.name

    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90)
    for band in BANDS:
        pct = [100 * (b / (band * 1e6) - 1) for b in bw[band]]
        c = chosen[band]
        line, = ax.plot(CODES, pct, marker="o", ms=3,
                        label=f"{band} MHz" + (f", code {c}" if c is not None else ", rejected"))
        ax2.plot(CODES, rel[band], marker="o", ms=3, color=line.get_color(), label=f"{band} MHz")
        if c is not None:
            ax.plot([c], [pct[c]], marker="o", ms=8, mfc="none", color=line.get_color())
            ax2.plot([c], [rel[band][c]], marker="o", ms=8, mfc="none", color=line.get_color())
        print(f"band {band}: code {c}; bandwidth per code "
              + " ".join(f"{b / 1e6:.0f}" for b in bw[band]) + " MHz; gain at nominal - 50 MHz "
              + " ".join(f"{r:+.2f}" for r in rel[band]) + " dB")
    for lim in (-100 * TOLERANCE, 100 * TOLERANCE):
        ax.axhline(lim, color="C3", ls="--", lw=0.8)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("trim code")
    ax.set_ylabel("-3 dB bandwidth - nominal (%)")
    ax.set_title("bandwidth per code (circle: chosen)", fontsize=8)
    ax.legend(fontsize=7)
    ax2.axhline(TARGET_DB, color="C3", ls="--", lw=0.8)
    ax2.set_xlabel("trim code")
    ax2.set_ylabel("gain at f_nom - gain at 50 MHz (dB)")
    ax2.set_title("what the production trim reads (target -3 dB)", fontsize=8)
    for a in (ax, ax2):
        a.set_xticks(CODES)
        a.grid(True, alpha=0.3)
    ax2.legend(fontsize=7)
    fig.suptitle(f"PUFFIN-LADDER production trim at 27 C, 1.2 V ({bench} bench, {corner} process "
                 f"and passives, commit {commit});\ngm_core extracted, other blocks schematic",
                 fontsize=8)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"wrote {args.out} from {args.run} ({bench} bench, {corner}, commit {commit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
