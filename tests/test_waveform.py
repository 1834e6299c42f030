import pathlib

import numpy as np
import pytest

from okasense import waveform
from okasense.waveform import WaveformError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write(path, names, rows):
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + " ".join(f"{value: .10e}" for value in row) + " \n")
    return path


def test_reads_named_columns(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    path = write(tmp_path / "tran.dat", ["time", "out", "ready"], zip(time, 0.2 + time * 1e4, 0 * time))

    record = waveform.read(path, end=10e-6)
    assert record.names == ["time", "out", "ready"]
    assert record.scale == "time"
    assert len(record) == 11
    np.testing.assert_allclose(record["out"], 0.2 + time * 1e4)


def test_pairs_complex_columns(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    gain = np.array([100 - 1j, 10 - 10j, 0.1 - 1j])
    path = write(tmp_path / "ac.dat", ["frequency", "loop", "loop"], zip(frequency, gain.real, gain.imag))

    record = waveform.read(path)
    assert record.names == ["frequency", "loop"]
    np.testing.assert_allclose(record["loop"], gain)


def test_node_names(tmp_path):
    path = write(tmp_path / "tran.dat", ["time", "v(out)", "ready"], [(0, 0.2, 0.0), (1e-6, 0.3, 1.2)])
    record = waveform.read(path)
    assert list(record["out"]) == list(record["v(out)"]) == [0.2, 0.3]
    assert list(record["v(ready)"]) == [0.0, 1.2]
    assert "out" in record and "v(ready)" in record and "in" not in record


def test_unknown_column(tmp_path):
    path = write(tmp_path / "tran.dat", ["time", "out"], [(0, 0.2), (1e-6, 0.3)])
    with pytest.raises(WaveformError, match="no column 'ready'"):
        waveform.read(path)["ready"]


def test_truncated_run():
    assert waveform.read(CASES / "truncated.dat", end=4e-6)["out"][-1] > 0.2
    with pytest.raises(WaveformError, match="truncated"):
        waveform.read(CASES / "truncated.dat", end=10e-6)


def test_garbled_field():
    with pytest.raises(WaveformError, match="'high' is not a number"):
        waveform.read(CASES / "garbled.dat")


def test_short_row():
    with pytest.raises(WaveformError, match="2 fields, header has 3"):
        waveform.read(CASES / "short_row.dat")


def test_missing_header():
    with pytest.raises(WaveformError, match="no header"):
        waveform.read(CASES / "no_header.dat")


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        waveform.read(tmp_path / "missing.dat")


def test_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        waveform.read(tmp_path / "empty.dat")

    write(tmp_path / "header.dat", ["time", "out"], [])
    with pytest.raises(WaveformError, match="no data rows"):
        waveform.read(tmp_path / "header.dat")


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_not_finite(tmp_path, value):
    path = write(tmp_path / "tran.dat", ["time", "out"], [(0, 0.2), (1e-6, value), (2e-6, 0.3)])
    with pytest.raises(WaveformError, match="out is"):
        waveform.read(path)


def test_time_not_increasing(tmp_path):
    path = write(tmp_path / "tran.dat", ["time", "out"], [(0, 0.2), (2e-6, 0.3), (2e-6, 0.4), (3e-6, 0.5)])
    with pytest.raises(WaveformError, match="does not increase"):
        waveform.read(path)
    assert len(waveform.read(path, increasing=False)) == 4
