#!/usr/bin/env python3
"""PUFFIN-LADDER decoder bench: its self-checking bench and its reset test, in Icarus.

  logic_bench.py                 synthesise rtl/decoder.sv with rtl/synth.tcl (Yosys) into the
                                 work folder and check that gate-level netlist, on the kit's
                                 cell models
  logic_bench.py --source FILE   check FILE (module decoder: RTL, or a gate-level netlist) instead
  --work DIR                     work folder (default $SIGNOFF_DIR, else a temporary folder)
  --check                        exit 1 when a figure is not zero

Two testbenches (benches/logic/), both against the reference model decoder_ref.sv:
  tb_logic.sv   every code {pd, band, trim} and every single-pin change, every output bit
                                                                           -> failures
  tb_reset.sv   power-up at every code, every pin released from X          -> unknown_outputs
Prints each failing or unknown output bit, then
  failures = N          output bits that differ from the reference (X and Z included)
  unknown_outputs = N   output bits still X or Z once every pin is driven
The figures are judged by the sign-off (rows logic_bench and logic_reset).  A tool that fails,
a testbench that does not finish or a line of its output that is not understood ends the bench
with exit status 2 and no figures.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB_DIR = ROOT / "benches/logic"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_FILES = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]

N_CODES, N_PINS = 64, 6
LOGIC_CHECKS = N_CODES * (1 + 2 * N_PINS)     # each code, then each pin toggled and restored
RESET_CHECKS = N_CODES + N_CODES * N_PINS     # power-up at each code, each pin released per code
N_OUT = 38                                    # sl, slb, sg, sgb (3 each), tc, tcb (12 each), pdo, pdb

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


class BenchError(RuntimeError):
    pass


def run(cmd, log, **kw):
    """Run a tool; its output goes to `log`; a non-zero exit is a BenchError."""
    res = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, **kw)
    log.write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise BenchError(f"{Path(str(cmd[0])).name} exited {res.returncode} (log {log}):\n"
                         + (res.stdout + res.stderr)[-2000:])
    return res.stdout


def synthesise(work: Path) -> Path:
    """rtl/decoder.sv through rtl/synth.tcl into work/decoder; returns decoder.v."""
    out = work / "decoder"
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", DECODER_OUT=str(out),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run(["yosys", "-q", "-l", out / "yosys.log", "-c", "rtl/synth.tcl"], work / "yosys.out",
        cwd=ROOT, env=env)
    netlist = out / "decoder.v"
    if not netlist.is_file() or "module decoder" not in netlist.read_text():
        raise BenchError(f"synthesis wrote no module decoder to {netlist}")
    return netlist


def simulate(top: str, sources: list[Path], work: Path) -> list[str]:
    """Compile and run one testbench; returns the lines that it printed."""
    for f in sources:
        if not Path(f).is_file():
            raise BenchError(f"missing source {f}")
    vvp = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", vvp, "-s", top,
         TB_DIR / "decoder_ref.sv", TB_DIR / f"{top}.sv", *sources], work / f"{top}.compile.log")
    return run(["vvp", "-n", vvp], work / f"{top}.log").splitlines()


def parse(lines: list[str], kind: str, prefix: str, checks_expected: int) -> tuple[int, list[str]]:
    """Read a testbench's output: its reported lines and the count of its SUMMARY line.

    Every line must be a `prefix` report, the SUMMARY line or Icarus's $finish line; the
    SUMMARY must come once, with the expected number of checks and as many reports as counted.
    """
    summary = re.compile(rf"^SUMMARY {kind} checks (\d+) \w+ (\d+)$")
    reports, count, finished = [], None, False
    for line in lines:
        if not line.strip():
            continue
        if line.startswith(prefix + " "):
            reports.append(line)
        elif m := summary.match(line):
            if count is not None:
                raise BenchError(f"{kind}: two SUMMARY lines")
            checks, count = int(m.group(1)), int(m.group(2))
            if checks != checks_expected:
                raise BenchError(f"{kind}: {checks} checks made, {checks_expected} expected")
        elif FINISH.match(line):
            finished = True
        else:
            raise BenchError(f"{kind}: line not understood: {line!r}")
    if count is None or not finished:
        raise BenchError(f"{kind}: the testbench did not finish (no SUMMARY or $finish line)")
    if count != len(reports):
        raise BenchError(f"{kind}: SUMMARY counts {count}, {len(reports)} lines reported")
    return count, reports


def bench(source: Path | None, work: Path) -> tuple[int, int]:
    """Both testbenches on `source` (default: the netlist synthesised from the RTL)."""
    design = synthesise(work) if source is None else source
    sources = [design, *CELL_FILES]
    print(f"decoder under test: {design}")
    failures, fail_lines = parse(simulate("tb_logic", sources, work), "logic", "FAIL",
                                 LOGIC_CHECKS)
    unknown, unknown_lines = parse(simulate("tb_reset", sources, work), "reset", "UNKNOWN",
                                   RESET_CHECKS)
    for line in fail_lines + unknown_lines:
        print(line)
    print(f"checked: {LOGIC_CHECKS} code changes (all {N_CODES} codes, each pin toggled both "
          f"ways), {RESET_CHECKS} power-up and X-release starts, {N_OUT} output bits each")
    return failures, unknown


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", type=Path, help="module decoder to check instead of the synthesised RTL")
    ap.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR or a temporary one)")
    ap.add_argument("--check", action="store_true", help="exit 1 when a figure is not zero")
    args = ap.parse_args(argv)
    source = args.source.resolve() if args.source else None
    try:
        if args.work or os.environ.get("SIGNOFF_DIR"):
            work = (args.work or Path(os.environ["SIGNOFF_DIR"])).resolve()
            work.mkdir(parents=True, exist_ok=True)
            failures, unknown = bench(source, work)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench.") as tmp:
                failures, unknown = bench(source, Path(tmp))
    except (BenchError, OSError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 2
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 1 if args.check and (failures or unknown) else 0


if __name__ == "__main__":
    sys.exit(main())
