import math

import numpy as np
import pytest

from okasense import gmid


@pytest.fixture
def table(tmp_path):
    """Synthetic table where gm/ID falls as 30/(1 + vgs) and the gain grows with L."""
    path = tmp_path / "device_tt.csv"
    with open(path, "w") as stream:
        stream.write("# synthetic\n")
        stream.write("l_um,vgs_v,id_per_w_a_per_um,gm_id_per_v,gm_gds,ft_hz\n")
        for length in (0.5, 1.0, 2.0):
            for vgs in np.arange(0.0, 2.01, 0.05):
                gm_id = 30.0 / (1 + vgs) if vgs > 0.1 else 20.0 + 70 * vgs
                stream.write(f"{length},{vgs:.2f},{1e-6 * vgs / length},{gm_id},{100 * length},{1e9 / length}\n")
    return gmid.read_table(path)


def test_at_table_length(table):
    assert gmid.gate_voltage(table, 15.0, 1.0) == pytest.approx(1.0, abs=0.02)
    assert gmid.current_density(table, 15.0, 1.0) == pytest.approx(1e-6, rel=0.02)
    assert gmid.intrinsic_gain(table, 15.0, 2.0) == pytest.approx(200.0)
    assert gmid.transit_frequency(table, 15.0, 0.5) == pytest.approx(2e9)


def test_between_lengths(table):
    weight = math.log(1.4) / math.log(2.0)
    assert gmid.intrinsic_gain(table, 15.0, 1.4) == pytest.approx(100 + weight * 100)


def test_outside_table(table):
    with pytest.raises(gmid.TableError):
        gmid.current_density(table, 15.0, 4.0)
    with pytest.raises(gmid.TableError):
        gmid.current_density(table, 40.0, 1.0)
    with pytest.raises(gmid.TableError):
        gmid.read_table("missing.csv")
