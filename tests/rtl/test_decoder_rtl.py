#!/usr/bin/env python3
"""Icarus check of the band and trim decoder against the model's decoder function, all 64 codes
{pd, band, trim}.

  test_decoder_rtl.py                 the RTL (rtl/decoder.sv)
  test_decoder_rtl.py --gates NET.v   a gate-level netlist with the kit's cell models
Prints `failures = N` and exits non-zero when N > 0.  Under pytest the RTL is checked.
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.blocks import decoder_levels   # noqa: E402

CELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
PORTS = [("sl", 3), ("slb", 3), ("sg", 3), ("sgb", 3), ("tc", 12), ("tcb", 12), ("pdo", 1), ("pdb", 1)]


def reference(band, trim, pd):
    """The decoder's function as the model takes it (model.blocks.decoder_levels, from the
    architecture's band and trim rules), as bit lists per output vector."""
    lv = decoder_levels(band, trim, pd)
    return {name: [bool(lv[f"{name}{i}" if width > 1 else name]) for i in range(width)]
            for name, width in PORTS}


BENCH = """
module tb;
  logic [1:0] band; logic [2:0] trim; logic pd;
  logic [2:0] sl, slb, sg, sgb; logic [11:0] tc, tcb; logic pdo, pdb;
  decoder dut (.*);
  initial begin
    for (int c = 0; c < 64; c++) begin
      {pd, band, trim} = c[5:0];
      #1 $display("%0d %0d %0d %b %b %b %b %b %b %b %b", pd, band, trim, sl, slb, sg, sgb, tc, tcb,
                  pdo, pdb);
    end
    $finish;
  end
endmodule
"""


def check(sources):
    """Simulate `sources` (module decoder) over all 64 codes; return the failure count."""
    with tempfile.TemporaryDirectory() as tmp:
        tb = os.path.join(tmp, "tb.sv")
        with open(tb, "w") as f:
            f.write(BENCH)
        sim = os.path.join(tmp, "sim")
        subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-I", CELLS, "-o", sim, "-s", "tb",
                        tb, *sources], check=True, capture_output=True)
        lines = subprocess.run(["vvp", "-n", sim], check=True, capture_output=True,
                               text=True).stdout.split("\n")
    failures, seen = 0, 0
    for line in lines:
        tok = line.split()
        if len(tok) != 3 + len(PORTS):
            continue
        seen += 1
        pd, band, trim = int(tok[0]), int(tok[1]), int(tok[2])
        ref = reference(band, trim, pd)
        for (name, width), bits in zip(PORTS, tok[3:]):
            want = "".join("1" if ref[name][i] else "0" for i in reversed(range(width)))
            if bits != want:
                failures += 1
                print(f"pd {pd} band {band} trim {trim}: {name} = {bits}, expected {want}")
    return failures + 64 - seen


def test_rtl_matches_reference():
    assert check([str(ROOT / "rtl/decoder.sv")]) == 0


def main():
    sources = [str(ROOT / "rtl/decoder.sv")]
    if len(sys.argv) == 3 and sys.argv[1] == "--gates":
        sources = [sys.argv[2], f"{CELLS}/sg13g2_stdcell.v"]
    failures = check(sources)
    print(f"failures = {failures}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
