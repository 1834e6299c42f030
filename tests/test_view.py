import importlib.util
import os
import pathlib
import re
import sys

import pytest

from okasense import model, seqbench

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "view"
# view_tt.json and view_slow.json are model_parameters.json of the model bench, from the signoff run of the
# channel on commit 6e0642c
CASES = pathlib.Path(__file__).parent / "cases"
COCOTB_TESTS = 7  # three wakes, two range changes, two runs on the shared net

# The runner checks its own results under pytest and exits on a failure, which would hide the count.
HIDDEN_VARIABLES = seqbench.COCOTB_VARIABLES + ("PYTEST_",)


def load_runner():
    spec = importlib.util.spec_from_file_location("view_runner", BENCH / "run_cocotb.py")
    runner = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(runner)
    return runner


def real_defaults(path):
    pattern = r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)"
    return {name: float(value) for name, value in re.findall(pattern, path.read_text())}


# DEFAULTS
@pytest.mark.parametrize("path", [ROOT / "rtl" / "tia_view_parameters.svh", BENCH / "view_bench.sv",
                                  ROOT / "benches" / "view4" / "view4_bench.sv"])
def test_defaults_are_the_typical_corner(path):
    typical = load_runner().view_parameters(model.load(CASES / "view_tt.json"))
    defaults = real_defaults(path)
    for name, value in typical.items():
        assert defaults[name] == pytest.approx(float(value), rel=1e-12), name


# COCOTB BENCH
@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_view_bench(tmp_path, corner):
    env = {name: value for name, value in os.environ.items() if not name.startswith(HIDDEN_VARIABLES)}
    env["PYTHONDONTWRITEBYTECODE"] = "1"

    # OpenBLAS threads spin at start-up and the bench has no matrix work for them
    env["OPENBLAS_NUM_THREADS"] = "1"

    log = tmp_path / "cocotb.log"
    seqbench.run([sys.executable, BENCH / "run_cocotb.py", tmp_path, CASES / f"view_{corner}.json"], log, tmp_path,
                 env)

    assert seqbench.read_results(tmp_path / "results.xml") == (COCOTB_TESTS, 0), f"see {log}"

    # only the two-driver run puts two channels on the net, and the resolver reports it once
    errors = re.findall(r"ERROR: .*adc_bus: (\d+) channels drive the net at once", log.read_text())
    assert errors == ["2"]
