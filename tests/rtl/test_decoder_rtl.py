#!/usr/bin/env python3
"""Icarus check of the band and trim decoder against the model's decoder function, all 32 codes.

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
PORTS = [("sl", 3), ("slb", 3), ("sg", 3), ("sgb", 3), ("tc", 12), ("tcb", 12), ("trb", 12)]


def reference(band, trim):
    """The decoder's function as the model takes it (model.blocks.decoder_levels, from the
    architecture's band and trim rules), as bit lists per output vector."""
    lv = decoder_levels(band, trim)
    return {name: [bool(lv[f"{name}{i}"]) for i in range(width)] for name, width in PORTS}


BENCH = """
module tb;
  logic [1:0] band; logic [2:0] trim;
  logic [2:0] sl, slb, sg, sgb; logic [11:0] tc, tcb, trb;
  decoder dut (.*);
  initial begin
    for (int c = 0; c < 32; c++) begin
      {band, trim} = c[4:0];
      #1 $display("%0d %0d %b %b %b %b %b %b %b", band, trim, sl, slb, sg, sgb, tc, tcb, trb);
    end
    $finish;
  end
endmodule
"""


def check(sources):
    """Simulate `sources` (module decoder) over all 32 codes; return the failure count."""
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
        if len(tok) != 2 + len(PORTS):
            continue
        seen += 1
        band, trim = int(tok[0]), int(tok[1])
        ref = reference(band, trim)
        for (name, width), bits in zip(PORTS, tok[2:]):
            want = "".join("1" if ref[name][i] else "0" for i in reversed(range(width)))
            if bits != want:
                failures += 1
                print(f"band {band} trim {trim}: {name} = {bits}, expected {want}")
    return failures + 32 - seen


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
