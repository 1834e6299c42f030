import pathlib

import pytest

from okasense import seqbench

CASES = pathlib.Path(__file__).parent / "cases"


# RESULTS FILE
def test_passed_results():
    assert seqbench.read_results(CASES / "seq_results_passed.xml") == (2, 0)


def test_a_failed_test_counts_once():
    assert seqbench.read_results(CASES / "seq_results_one_failed.xml") == (3, 1)


def test_a_skipped_test_counts_as_failed():
    assert seqbench.read_results(CASES / "seq_results_skipped.xml") == (2, 1)


@pytest.mark.parametrize("name", ["seq_results_no_tests.xml", "seq_results_truncated.xml",
                                  "seq_results_wrong_root.xml", "seq_reset_passed.log"])
def test_unusable_results_raise(name):
    with pytest.raises(seqbench.BenchError):
        seqbench.read_results(CASES / name)


def test_missing_results_raise(tmp_path):
    with pytest.raises(seqbench.BenchError):
        seqbench.read_results(tmp_path / "results.xml")


# RESET LOG
def test_reset_log_counts():
    assert seqbench.read_reset_log((CASES / "seq_reset_passed.log").read_text()) == 0
    assert seqbench.read_reset_log((CASES / "seq_reset_unknown.log").read_text()) == 2


@pytest.mark.parametrize("name", ["seq_reset_truncated.log", "seq_reset_nothing_checked.log"])
def test_unusable_reset_log_raises(name):
    with pytest.raises(seqbench.BenchError):
        seqbench.read_reset_log((CASES / name).read_text())


def test_repeated_reset_count_raises():
    text = (CASES / "seq_reset_unknown.log").read_text()
    with pytest.raises(seqbench.BenchError):
        seqbench.read_reset_log(text + "unknown_outputs = 0\n")


# FIGURES
def test_figures_after_both_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seqbench, "reset_test", lambda folder: 3)
    monkeypatch.setattr(seqbench, "cocotb_test", lambda folder: (35, 1))

    assert seqbench.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 1", "unknown_outputs = 3"]


def test_no_figure_when_a_run_fails(tmp_path, monkeypatch, capsys):
    def crash(folder):
        raise seqbench.BenchError("vvp exited with 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seqbench, "reset_test", lambda folder: 0)
    monkeypatch.setattr(seqbench, "cocotb_test", crash)

    with pytest.raises(seqbench.BenchError):
        seqbench.main()
    assert capsys.readouterr().out == ""


def test_no_figure_without_iverilog(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(seqbench.BenchError, match="iverilog"):
        seqbench.main()
    assert capsys.readouterr().out == ""


def test_failed_command_raises(tmp_path):
    with pytest.raises(seqbench.BenchError):
        seqbench.run(["false"], tmp_path / "false.log", tmp_path)
