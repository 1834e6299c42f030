import os
import pathlib
import re
import shutil
import subprocess
import sys

from okasense import seqbench

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "view4"
# model_parameters.json of the model bench, from the signoff run of the channel on commit 6e0642c
PARAMETERS = pathlib.Path(__file__).parent / "cases" / "view_tt.json"
FAULT = ROOT / "tests" / "faults" / "adc_bus_holds_last_voltage.patch"
COCOTB_TESTS = 4  # scan with three DONE widths, one channel switch and back

# The runner checks its own results under pytest and exits on a failure, which would hide the count.
HIDDEN_VARIABLES = seqbench.COCOTB_VARIABLES + ("PYTEST_",)


def run_bench(folder, rtl=ROOT / "rtl"):
    env = {name: value for name, value in os.environ.items() if not name.startswith(HIDDEN_VARIABLES)}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    env["OPENBLAS_NUM_THREADS"] = "1"
    log = folder / "cocotb.log"
    seqbench.run([sys.executable, BENCH / "run_cocotb.py", folder, PARAMETERS, rtl], log, folder, env)
    return seqbench.read_results(folder / "results.xml"), log.read_text()


def test_scan_bench(tmp_path):
    results, log = run_bench(tmp_path)
    assert results == (COCOTB_TESTS, 0), f"see {tmp_path / 'cocotb.log'}"
    assert "adc_bus:" not in log


# PLANTED FAULT
def test_held_net_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(FAULT)], check=True,
                   stdin=subprocess.DEVNULL, capture_output=True)

    run = tmp_path / "run"
    run.mkdir()
    results, log = run_bench(run, copy / "rtl")
    assert results == (COCOTB_TESTS, COCOTB_TESTS), f"see {run / 'cocotb.log'}"
    assert re.search(r"no channel driven, OUT \d", log)
