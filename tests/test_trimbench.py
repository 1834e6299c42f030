import math
import pathlib

import pytest

from okasense import ngspice, trimbench

HEADER = """* tt sample 3
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.option seed=3
.temp 125
.param vdd=3.3
"""


def test_deck_reads_at_the_asked_temperature_without_its_own_control(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = trimbench.deck_text(header, tmp_path / "cells.spice", temperature=27.0)

    assert ".temp 27\n" in deck
    assert ".temp 125" not in deck
    assert ".control" not in deck and ".endc" not in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert deck.index(".lib") < deck.index(".param code=16")


def test_deck_includes_resolve_from_any_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    deck = trimbench.deck_text(header, netlist, temperature=27.0)
    includes = [pathlib.Path(line.split()[1]) for line in deck.splitlines() if line.startswith(".include")]
    bench_files = [path for path in includes if path != netlist]

    assert all(path.is_absolute() and path.exists() for path in bench_files)
    assert trimbench.ROOT / "benches/lib/supplies.inc" in bench_files
    assert trimbench.ROOT / "benches/lib/nodesets.inc" in bench_files

    # ngspice reads an include inside an include from the including file's folder
    for path in bench_files:
        for line in path.read_text().splitlines():
            if line.startswith(".include"):
                assert (path.parent / line.split()[1]).exists()


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 125\n", ""))
    with pytest.raises(ngspice.SimulationError):
        trimbench.deck_text(header, tmp_path / "cells.spice", temperature=27.0)


def trim_code_include_levels(code, vdd):
    """Levels that benches/lib/trim_code.inc gives vt0..vt4, its expressions evaluated here."""
    levels = []
    for line in (trimbench.ROOT / "benches/lib/trim_code.inc").read_text().splitlines():
        if line.startswith("vt"):
            expression = line.split("{")[1].rstrip("}")
            levels.append(eval(expression, {"floor": math.floor, "vdd": vdd, "code": code}))
    return levels


@pytest.mark.parametrize("code", [0, 1, 2, 15, 16, 21, 31])
def test_code_levels_follow_the_trim_pins_include(code):
    assert trimbench.code_levels(code, 3.3) == pytest.approx(trim_code_include_levels(code, 3.3))


def test_code_levels_put_bit_zero_on_vt0():
    assert trimbench.code_levels(1, 3.0) == [3.0, 0, 0, 0, 0]
    assert trimbench.code_levels(16, 3.0) == [0, 0, 0, 0, 3.0]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        trimbench.code_levels(code, 3.3)


def test_read_sets_code_and_temperature_before_the_operating_point():
    commands = trimbench.read_commands(21, -40.0, 3.6).splitlines()
    assert commands[:5] == ["alter vt0 dc=3.6", "alter vt1 dc=0", "alter vt2 dc=3.6", "alter vt3 dc=0",
                            "alter vt4 dc=3.6"]
    assert commands.index("option temp=-40") < commands.index("op")


def test_figures_take_only_name_equals_number():
    log = "\n".join([
        "offset_mv = 0.4461",
        "raw_offset_mv = -1.25e+00",
        "Circuit: * trim = read",
        "offset_mv is not a number = x",
        "no equals here",
    ])
    assert ngspice.figures(log) == {"offset_mv": pytest.approx(0.4461), "raw_offset_mv": pytest.approx(-1.25)}


class FakeSession:
    def __init__(self, output):
        self.output = output

    def command(self, text):
        return self.output


def test_missing_deck_output_fails():
    with pytest.raises(ngspice.SimulationError):
        trimbench.read_offset(FakeSession("Doing analysis at TEMP = 27\nno figures\n"), 16, 27.0, 3.3)


def test_offset_is_read_from_the_session():
    value = trimbench.read_offset(FakeSession("op\noffset_mv = -0.25\n"), 16, 27.0, 3.3)
    assert value == pytest.approx(-0.25)


DIVIDER = """divider
v1 top 0 2
r1 top mid 1k
r2 mid 0 3k
.end
"""


def test_session_answers_each_command(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with ngspice.Session(tmp_path / "divider.sp", tmp_path) as session:
        first = ngspice.figures(session.command('op\nlet mid_v = v(mid)\necho "mid_v = $&mid_v"'))
        second = ngspice.figures(session.command('alter v1 dc=4\nop\nlet mid_v = v(mid)\necho "mid_v = $&mid_v"'))
    assert first["mid_v"] == pytest.approx(1.5)
    assert second["mid_v"] == pytest.approx(3.0)
    assert "mid_v" in (tmp_path / "divider.log").read_text()


def test_session_error_fails(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with ngspice.Session(tmp_path / "divider.sp", tmp_path) as session:
        with pytest.raises(ngspice.SimulationError):
            session.command("op\nlet x = v(nowhere)")


def test_session_on_a_broken_deck_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("broken\nr1 a 0 1k\nx1 a b missing_subcircuit\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        with ngspice.Session(tmp_path / "broken.sp", tmp_path) as session:
            session.command("op")
