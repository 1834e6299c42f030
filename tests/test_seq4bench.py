import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from okasense import seq4bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "seq4_break_before_make.patch"
COUNTS = ("BIAS_COUNT", "WAKE_COUNT", "MAKE_COUNT", "SETTLE_COUNT")


def localparams(path):
    return {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)", path.read_text())}


def load_model():
    spec = importlib.util.spec_from_file_location("seq4_model", ROOT / "benches" / "seq4" / "seq4_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(folder, *arguments):
    env = {name: value for name, value in os.environ.items() if not name.startswith(seq4bench.HIDDEN_VARIABLES)}
    env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "okasense.seq4bench", *map(str, arguments)], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


# COUNTS
def test_counts_match_the_single_channel():
    single = localparams(ROOT / "rtl" / "seq.sv")
    four = localparams(ROOT / "rtl" / "seq4.sv")
    model = load_model()
    for name in COUNTS:
        assert four[name] == single[name] == getattr(model, name), name


# FIGURES
def test_figures_after_both_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq4bench, "reset_test", lambda folder, bench, source: 2)
    monkeypatch.setattr(seq4bench, "cocotb_test", lambda folder, bench, arguments, hidden: (35, 3))

    assert seq4bench.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["sequencer4_bench = 3", "sequencer4_reset = 2"]


def test_no_figure_when_a_run_fails(tmp_path, monkeypatch, capsys):
    def crash(folder, bench, arguments, hidden):
        raise seq4bench.BenchError("vvp exited with 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq4bench, "reset_test", lambda folder, bench, source: 0)
    monkeypatch.setattr(seq4bench, "cocotb_test", crash)

    with pytest.raises(seq4bench.BenchError):
        seq4bench.main([])
    assert capsys.readouterr().out == ""


def test_no_figure_without_the_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(seq4bench.BenchError, match="does not exist"):
        seq4bench.main(["--rtl", str(tmp_path / "seq4.sv")])
    assert capsys.readouterr().out == ""


# BENCH
def test_bench_passes(tmp_path):
    assert run_bench(tmp_path) == ["sequencer4_bench = 0", "sequencer4_reset = 0"]


# PLANTED FAULT
def test_break_before_make_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "seq4.sv", copy / "rtl" / "seq4.sv")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(FAULT)], check=True,
                   stdin=subprocess.DEVNULL, capture_output=True)

    lines = run_bench(tmp_path / "run", "--rtl", copy / "rtl" / "seq4.sv")
    figures = dict(line.split(" = ") for line in lines)
    assert int(figures["sequencer4_bench"]) > 0
    assert figures["sequencer4_reset"] == "0"
    assert "break before make" in (tmp_path / "run" / "cocotb" / "cocotb.log").read_text()
