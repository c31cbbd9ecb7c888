import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import importlib.util  # noqa: E402

import pytest  # noqa: E402


@pytest.fixture(scope="session")
def model_bench():
    """benches/model_bench.py as a module (it is a script, not a package member)."""
    spec = importlib.util.spec_from_file_location(
        "model_bench", Path(__file__).resolve().parents[1] / "benches" / "model_bench.py")
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    return mb
