import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "doc" / "plots.py"

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def run_folder(result, bench, name, files):
    folder = result / "spec" / bench / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_run.sp", folder / "run.sp")
    for case, target in files.items():
        shutil.copy(CASES / case, folder / target)
    return folder


# READERS

def test_figures():
    figures = plots.read_figures(CASES / "plots_post.log")
    assert figures == {"wake_us": 23.5063, "out_settle_us": 15.8789, "ready_us": 23.5063}
    assert plots.read_figures(CASES / "plots_command.log")["trim_code"] == 13


def test_unreadable_line_fails():
    with pytest.raises(plots.PlotError, match=r"plots_garbled.log:2"):
        plots.read_figures(CASES / "plots_garbled.log")


def test_run_parameters_take_the_last_definition():
    parameters = plots.deck_parameters(CASES / "plots_run.sp")
    assert parameters["temp"] == -40
    assert parameters["vdd"] == 3.0
    assert parameters["iin"] == pytest.approx(500e-9)


def test_run_name():
    assert plots.parse_run_name("slow_iin_10n_temp_-40") == ("slow", {"iin": "10n", "temp": "-40"})
    with pytest.raises(plots.PlotError):
        plots.parse_run_name("slow_temp")


def test_offset_limits():
    limits = plots.read_limits(CASES / "plots_limits.toml")
    assert plots.row_limits(limits, "offset_trimmed_27c", "limits") == (-1.0, 1.0)
    assert plots.row_limits(limits, "offset_trimmed", "limits") == (-2.0, 2.0)
    with pytest.raises(plots.PlotError, match="no row offset_sigma"):
        plots.row_limits(limits, "offset_sigma", "limits")


def test_deviation_of_a_bowed_line():
    record = plots.waveform.read(CASES / "plots_linearity.txt")
    out, error, largest = plots.deviation(record["i(vsense)"], record["v(out)"], 3.3)
    assert out.min() >= 0.2 and out.max() <= 3.1
    assert np.max(np.abs(error)) == pytest.approx(largest * 2.9)
    assert error[0] > 0 and error[len(error) // 2] < 0 and error[-1] > 0
    assert 0.1e-3 < np.max(np.abs(error)) < 0.5e-3


def test_loop_margin():
    frequency, magnitude, phase, margin, unity = plots.loop_response(CASES / "plots_loop.txt")
    assert magnitude[0] == pytest.approx(97.0, abs=0.1)
    assert margin == pytest.approx(65.5, abs=2)
    assert unity == pytest.approx(0.91e6, rel=0.05)


# RUN FOLDERS

def test_worst_wake_breaks_a_tie(tmp_path):
    first = run_folder(tmp_path, "wake", "tt_temp_27", {"plots_post.log": "post.log"})
    second = run_folder(tmp_path, "wake", "slow_temp_-40", {"plots_post.log": "post.log"})
    (first / "post.log").write_text("wake_us = 23.5063\nout_settle_us = 12.0\nready_us = 23.5063\n")
    runs = plots.bench_runs(tmp_path, "wake")
    assert plots.worst_run(runs, "wake_us", "max", tiebreak="out_settle_us").folder == second


def test_missing_range_file_fails(tmp_path):
    run_folder(tmp_path, "linearity", "slow_temp_-40", {"plots_linearity.txt": "linearity.txt"})
    sources = plots.Sources(tmp_path, {}, CASES / "plots_limits.toml")
    with pytest.raises(plots.READ_ERRORS, match="linearity_3m9.txt: no such file"):
        plots.load_transfer(sources)


def test_script_fails_on_a_missing_bench(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path), "--out", str(out),
                             "--limits", str(CASES / "plots_limits.toml"), "--only", "offset"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert str(tmp_path / "spec" / "trim") in result.stderr
    assert not out.exists()


def write_rejection(folder, name, slope_db_per_decade):
    frequency = np.logspace(3, 7, 41)
    decibels = 90 - slope_db_per_decade * np.log10(frequency / 1e3)
    lines = [" frequency         rejection        "]
    lines += [f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, decibels)]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_psrr_plot(tmp_path):
    for name in ("tt", "slow"):
        folder = run_folder(tmp_path / "run", "psrr", name, {})
        write_rejection(folder, "psrr_500k.txt", 19)
        write_rejection(folder, "psrr_3m9.txt", 15)
    sources = plots.Sources(tmp_path / "run", {}, CASES / "plots_limits.toml")
    plot = plots.load_psrr(sources)
    assert len(plot.data["curves"]) == 4
    assert plot.data["limit"] == 40

    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"),
                       "--limits", str(CASES / "plots_limits.toml"), "--only", "psrr"]) == 0
    assert 0 < (tmp_path / "out" / "psrr.png").stat().st_size < 200_000


def test_psrr_plot_needs_its_sweep(tmp_path):
    folder = run_folder(tmp_path, "psrr", "tt", {})
    write_rejection(folder, "psrr_500k.txt", 19)
    sources = plots.Sources(tmp_path, {}, CASES / "plots_limits.toml")
    with pytest.raises(plots.READ_ERRORS, match="psrr_3m9.txt: no such file"):
        plots.load_psrr(sources)


# SWITCH OF THE FOUR-CHANNEL MACRO

def switch_folder(result):
    spec = importlib.util.spec_from_file_location("test_tia4bench", REPO / "tests" / "test_tia4bench.py")
    bench_tests = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench_tests)
    folder = result / "spec" / "switch" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=3.3\n.param vddl=1.2\n")
    record = bench_tests.record()
    names = ["time", "v(out)", "v(ready)", "v(xdut.amp0)", "v(xdut.amp1)", "idd", "tail_dut", "tail_lone"]
    rows = zip(*(record[name] for name in names))
    text = " " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{value:.10e}" for value in row) + "\n"
                                                for row in rows)
    (folder / "switch.txt").write_text(text)
    figures = plots.tia4bench.switch_figures(record, 1.2)
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return folder


def test_switch_plot(tmp_path):
    switch_folder(tmp_path / "run")
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"),
                       "--limits", str(REPO / "signoff" / "tia4.toml"), "--only", "switch"]) == 0
    assert 0 < (tmp_path / "out" / "switch.png").stat().st_size < 200_000


def test_switch_plot_needs_its_figures(tmp_path):
    folder = switch_folder(tmp_path)
    (folder / "command.log").write_text("switch_us = 20.5\n")
    sources = plots.Sources(tmp_path, {}, REPO / "signoff" / "tia4.toml")
    with pytest.raises(plots.READ_ERRORS, match="no switch_to_500na_us"):
        plots.load_switch(sources)
