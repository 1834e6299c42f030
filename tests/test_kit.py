import pathlib
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "netlist"

sys.path.insert(0, str(REPO / "layout"))
import kit  # noqa: E402


def test_flattens_included_subcircuits():
    ports, devices = kit.read_netlist(CASES / "bank.spice", "bank")
    assert ports == ["out", "in", "sel", "vss"]
    assert sorted(devices) == ["xcap", "xgate", "xres.xhigh", "xres.xppd"]
    assert devices["xres.xhigh"].nets == ["out", "xres.n1", "vss"]
    assert devices["xres.xppd"].nets == ["xres.n1", "mid", "vss"]
    assert devices["xres.xppd"].l == pytest.approx(73.57)


def test_reads_sizes_fingers_and_continuations():
    _, devices = kit.read_netlist(CASES / "bank.spice", "bank")
    gate = devices["xgate"]
    assert (gate.w, gate.l, gate.ng, gate.m) == (pytest.approx(2.8), pytest.approx(0.45), 2, 3)
    assert gate.nets == ["mid", "sel", "in", "vss"]
    assert devices["xcap"].nets == ["out", "mid"]


def test_units_split_over_groups_keep_the_device_whole():
    _, devices = kit.read_netlist(CASES / "bank.spice", "bank")
    placed = {}
    shares = {"xgate": 3}
    first = kit.units_of(kit.Group("vss", "AA", {"A": "xgate"}), devices, placed, shares)
    second = kit.units_of(kit.Group("vss", "A", {"A": "xgate"}), devices, placed, shares)
    assert [unit.fingers for unit in first + second] == [2, 2, 2]
    assert placed["xgate"] == 3


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        kit.read_netlist(CASES / "bank.spice", "nokit_bank")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "lonely.spice"
    deck.write_text(".include absent.spice\n.subckt lonely a b\nxres a b a branch\n.ends lonely\n")
    with pytest.raises(FileNotFoundError):
        kit.read_netlist(deck, "lonely")
