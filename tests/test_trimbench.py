import pathlib

import pytest

from okasense import ngspice, trimbench

HEADER = """* tt sample 3
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.option seed=3
.temp 125
.param vdd=3.3
"""


def test_deck_reads_at_the_asked_temperature_and_code(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = trimbench.deck_text(header, tmp_path / "cells.spice", code=21, temperature=27.0)

    assert ".temp 27\n" in deck
    assert ".temp 125" not in deck
    assert ".param code=21" in deck
    assert ".param code=16" not in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert deck.index(".lib") < deck.index(".param code=21")


def test_deck_includes_resolve_from_any_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    deck = trimbench.deck_text(header, netlist, code=16, temperature=27.0)
    includes = [pathlib.Path(line.split()[1]) for line in deck.splitlines() if line.startswith(".include")]
    bench_files = [path for path in includes if path != netlist]

    assert all(path.is_absolute() and path.exists() for path in bench_files)
    assert trimbench.ROOT / "benches/lib/supplies.inc" in bench_files

    # ngspice reads an include inside an include from the including file's folder
    for path in bench_files:
        for line in path.read_text().splitlines():
            if line.startswith(".include"):
                assert (path.parent / line.split()[1]).exists()


def test_deck_keeps_the_run_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = trimbench.deck_text(header, tmp_path / "cells.spice", code=16, temperature=-40.0)
    assert ".temp -40\n" in deck


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 125\n", ""))
    with pytest.raises(ngspice.SimulationError):
        trimbench.deck_text(header, tmp_path / "cells.spice", code=16, temperature=27.0)


def test_figures_take_only_name_equals_number():
    log = "\n".join([
        "offset_mv = 0.4461",
        "raw_offset_mv = -1.25e+00",
        "Circuit: * trim = read",
        "offset_mv is not a number = x",
        "no equals here",
    ])
    assert ngspice.figures(log) == {"offset_mv": pytest.approx(0.4461), "raw_offset_mv": pytest.approx(-1.25)}


def test_missing_deck_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "Circuit: * trim\nno figures\n")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(ngspice.SimulationError):
        trimbench.read_offset(tmp_path, "trim_read", header, tmp_path / "cells.spice", 16, 27.0)
