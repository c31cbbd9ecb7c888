"""PUFFIN-LADDER crossings: each block's shortest deck (benches/blocks/) once at the corners'
crossings, the figures it prints in a table per deck (doc/crossings.md).

The sign-off corners hold process, supply, temperature and the passives together; the
crossings take them apart (architecture section 11): the slow corner at the high supply, the
fast corner at the low supply, each MOS corner with the other side's passives, and the input
common mode at its limits.  tt, slow_cold and fast_hot are run too, as the reference columns.

A deck is run as the project runs block decks by hand: the kit's corner libraries, .temp and
.param vdd ahead of the deck (its title line dropped), $ROOT and $PDK_ROOT expanded, and a
.spiceinit beside it that loads the kit's OSDI models.  Run folders: build/crossings/.
Any ngspice error, failed measure, figure that is not a number, or deck that prints no
figure fails the run (exit 1), after the table is written.  It judges nothing: the figures are for reading.

    python3 tools/crossings.py [-j 2] [--deck gm_slice ...] [--out doc/crossings.md]
"""
from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.tree import commit_of_tree   # noqa: E402  (the commit a generated file names)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
BUILD = ROOT / "build/crossings"

# name: (MOS, res, cap, temperature C, supply V, input common mode V or None for the deck's)
CROSSINGS = {
    "tt":            ("tt", "typ", "typ", 27, 1.20, None),
    "slow_cold":     ("ss", "wcs", "wcs", -20, 1.14, None),
    "ss_1v26":       ("ss", "wcs", "wcs", -20, 1.26, None),
    "fast_hot":      ("ff", "bcs", "bcs", 85, 1.26, None),
    "ff_1v14":       ("ff", "bcs", "bcs", 85, 1.14, None),
    "ff_rc_wcs":     ("ff", "wcs", "wcs", 85, 1.26, None),
    "ss_rc_bcs":     ("ss", "bcs", "bcs", -20, 1.14, None),
    "slow_cold_vicm0.77": ("ss", "wcs", "wcs", -20, 1.14, 0.77),
    "slow_cold_vicm0.83": ("ss", "wcs", "wcs", -20, 1.14, 0.83),
    "fast_hot_vicm0.77":  ("ff", "bcs", "bcs", 85, 1.26, 0.77),
    "fast_hot_vicm0.83":  ("ff", "bcs", "bcs", 85, 1.26, 0.83),
}
PLAIN = [c for c, v in CROSSINGS.items() if v[5] is None]
# the decks, shortest bench of each block, and the crossings each is run at
DECKS = {
    "gm_slice": list(CROSSINGS),
    "out_follower": PLAIN,
    "cmfb_loop": PLAIN,
    "bias": PLAIN,
    "units": PLAIN,
    "unit_kit": PLAIN,
    "decoder_dc": PLAIN,
}

# a deck that picks a level from the supply alone (the ladder common mode of out_follower and
# units) takes the other corner's level where process and supply are crossed
SUPPLY_KEYED = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*vdd\s*[<>]", re.M | re.I)
SUPPLY_CROSSED = ("ss_1v26", "ff_1v14")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                    r"|measure .*fail|no such vector|is not available|\bnot found\b"
                    r"|unknown (subckt|model)", re.I | re.M)


def spiceinit() -> str:
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI / n}\n" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                       "mosvar.osdi"))


def prepare(deck: str, crossing: str) -> str:
    """The deck with the crossing's models, temperature and supply ahead of it."""
    mos, res, cap, temp, vdd, vicm = CROSSINGS[crossing]
    body = (ROOT / f"benches/blocks/{deck}.sp").read_text().splitlines()[1:]
    text = "\n".join(body).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(PDK_ROOT))
    if vicm is not None:
        text, n = re.subn(r"^(\.param\s+vicm\s*=\s*)\S+", rf"\g<1>{vicm:g}", text,
                          flags=re.M | re.I)
        if n != 1:
            raise SystemExit(f"crossings: {deck}.sp has no single '.param vicm' line")
    head = (f"* {deck} at {crossing} (tools/crossings.py)\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{mos}\n"
            f".lib {MODELS}/cornerRES.lib res_{res}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{cap}\n"
            f".temp {temp:g}\n.param vdd={vdd:g}\n")
    return head + text + "\n"


def run(deck: str, crossing: str):
    """Run one deck at one crossing: (figures, error or None)."""
    work = BUILD / deck / crossing
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / "run.sp").write_text(prepare(deck, crossing))
    with (work / "run.log").open("w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (work / "run.log").read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    bad = FAILED.search(text)
    rel = work.relative_to(ROOT)
    if rc != 0:
        return figures, f"ngspice exit {rc} ({rel}/run.log)"
    if bad:
        return figures, f"'{bad.group(0).strip()}' in {rel}/run.log"
    if not figures:
        return figures, f"no figure printed ({rel}/run.log)"
    odd = [k for k, v in figures.items() if not math.isfinite(v)]
    if odd:
        return figures, f"not a number: {', '.join(odd)} ({rel}/run.log)"
    return figures, None


def fmt(x: float) -> str:
    return f"{x:.4g}"


def write_doc(path: Path, decks, results, errors):
    tree = commit_of_tree() or "unknown"
    out = [
        "# Crossings of the block decks",
        "",
        f"Generated by `make crossings` (tools/crossings.py) on {datetime.date.today()}, on the "
        f"schematic (hand-written blocks, no extraction), tree {tree}. Each block's shortest "
        "deck in `benches/blocks/`, run once at each crossing; the figures are as the deck "
        "prints them. Nothing here is judged: the rows are `signoff run`'s.",
        "",
        "| crossing | MOS | res | cap | temp (C) | vdd (V) | input CM (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for c, (mos, res, cap, temp, vdd, vicm) in CROSSINGS.items():
        out.append(f"| {c} | {mos} | {res} | {cap} | {temp} | {vdd:.2f} | "
                   f"{'deck' if vicm is None else f'{vicm:.2f}'} |")
    out.append("")
    out.append("tt, slow_cold and fast_hot are sign-off corners, for reference; the others "
               "cross them.")
    for deck in decks:
        cols = DECKS[deck]
        out += ["", f"## {deck} (`benches/blocks/{deck}.sp`)", ""]
        keyed = SUPPLY_KEYED.findall((ROOT / f"benches/blocks/{deck}.sp").read_text())
        if keyed:
            out += [f"The deck sets {', '.join(f'`{k}`' for k in keyed)} from the supply alone, "
                    f"so at {' and '.join(SUPPLY_CROSSED)} it takes the other sign-off corner's "
                    "level: read those columns with gm_slice's vl_v (the ladder common mode "
                    "at each crossing) beside them.", ""]
        names = []
        for c in cols:
            for k in results.get((deck, c), {}):
                if k not in names:
                    names.append(k)
        out.append("| figure | " + " | ".join(cols) + " |")
        out.append("|---" * (len(cols) + 1) + "|")
        for k in names:
            cells = []
            for c in cols:
                if (deck, c) in errors:
                    cells.append("error")
                else:
                    v = results.get((deck, c), {}).get(k)
                    cells.append("-" if v is None else fmt(v))
            out.append(f"| {k} | " + " | ".join(cells) + " |")
    if errors:
        out += ["", "## Runs that failed", ""]
        out += [f"- {d} at {c}: {e}" for (d, c), e in sorted(errors.items())]
    path.write_text("\n".join(out) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at a time (default 2)")
    ap.add_argument("--deck", action="append", choices=list(DECKS),
                    help="only these decks (default: all)")
    ap.add_argument("--out", default=str(ROOT / "doc/crossings.md"))
    args = ap.parse_args()
    decks = args.deck or list(DECKS)
    if "decoder_dc" in decks and not (ROOT / "build/decoder/decoder.sp").exists():
        print("crossings: build/decoder/decoder.sp is missing: run 'make decoder'",
              file=sys.stderr)
        return 1
    jobs = [(d, c) for d in decks for c in DECKS[d]]
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        done = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    results = {job: figs for job, (figs, _) in done.items()}
    errors = {job: err for job, (_, err) in done.items() if err}
    for d in decks:
        print(f"{d}: " + ", ".join(f"{c} {'FAILED' if (d, c) in errors else 'ok'}"
                                    for c in DECKS[d]))
    write_doc(Path(args.out), decks, results, errors)
    print(f"crossings: wrote {args.out}")
    for (d, c), e in sorted(errors.items()):
        print(f"crossings: {d} at {c}: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
