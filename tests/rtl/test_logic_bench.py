"""The decoder's bench and reset test (benches/logic_bench.py): clean on the design, and each
of its figures rises on a decoder that has a slip of its kind."""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/logic_bench.py"
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def figures(*args):
    """Run the bench; returns its figures (the bench must succeed)."""
    res = subprocess.run([sys.executable, str(BENCH), *map(str, args)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    found = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", res.stdout, re.M))
    assert set(found) == {"failures", "unknown_outputs"}, res.stdout
    return {k: int(v) for k, v in found.items()}


def test_rtl_is_clean():
    assert figures("--source", ROOT / "rtl/decoder.sv") == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.skipif(shutil.which("yosys") is None, reason="the gate-level run needs yosys")
def test_gate_level_netlist_is_clean(tmp_path):
    assert figures("--work", tmp_path) == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "decoder/decoder.v").is_file()


def test_wrong_function_counts_failures():
    got = figures("--source", CASES / "decoder_unbanded_termination.sv")
    assert got["failures"] > 0 and got["unknown_outputs"] == 0


def test_latched_output_counts_unknowns():
    got = figures("--source", CASES / "decoder_latched_enable.sv")
    assert got["unknown_outputs"] > 0 and got["failures"] == 0


def test_planted_trim_bit_order_fault_is_caught(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/decoder.sv", tmp_path / "rtl/decoder.sv")
    patch = (ROOT / "tests/faults/decoder_trim_bit_order.patch").read_text()
    subprocess.run(["patch", "-p1"], input=patch, text=True, cwd=tmp_path, check=True,
                   capture_output=True)
    assert figures("--source", tmp_path / "rtl/decoder.sv")["failures"] > 0


FINISH = "tb_logic.sv:54: $finish called at 832000 (1ps)"


def test_parser_takes_a_complete_run():
    lines = ["FAIL pd 0 band 0 trim 1 (code applied): tc[0] is 0, expected 1",
             "SUMMARY logic checks 832 failures 1", FINISH]
    assert logic_bench.parse(lines, "logic", "FAIL", 832)[0] == 1


@pytest.mark.parametrize("lines", [
    ["SUMMARY logic checks 832 failures 0", "something else", FINISH],      # unparsed line
    ["SUMMARY logic checks 832 failures 0"],                                # no $finish
    [FINISH],                                                               # no summary
    ["SUMMARY logic checks 831 failures 0", FINISH],                        # checks missing
    ["SUMMARY logic checks 832 failures 2", FINISH],                        # reports missing
])
def test_parser_rejects_an_incomplete_run(lines):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(lines, "logic", "FAIL", 832)
