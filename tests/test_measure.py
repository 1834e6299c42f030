import math

import numpy as np
import pytest
from scipy import optimize

from okasense import measure
from okasense.measure import MeasureError

TAU = 2e-6
T_STEP = 1e-6


def first_order(start, final, stop=60e-6, points=6001):
    t = np.linspace(0, stop, points)
    v = np.where(t < T_STEP, start, final + (start - final) * np.exp(-(t - T_STEP) / TAU))
    return t, v


# CROSSINGS

def test_crossings_each_sense():
    t = np.linspace(0, 4, 4001)
    v = np.sin(np.pi * t)  # rises through 0.5 at 1/6 and 2 + 1/6, falls at 5/6 and 2 + 5/6
    assert measure.crossings(t, v, 0.5, rising=True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-6)
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-6)


def test_crossings_interpolate():
    assert measure.crossings([0, 1, 2], [0.0, 0.0, 2.0], 0.5)[0] == pytest.approx(1.25)
    assert len(measure.crossings([0, 1, 2], [0.0, 0.2, 0.4], 0.5)) == 0


# SETTLING

@pytest.mark.parametrize("start, final", [(0.2, 1.2), (1.2, 0.2), (2.9, 0.25)])
def test_first_order_step(start, final):
    t, v = first_order(start, final)
    tol = 0.01 * final
    expected = T_STEP + TAU * math.log(abs(final - start) / tol)

    assert measure.settling_time(t, v, 0.0, tol) == pytest.approx(expected, rel=0.01)
    assert measure.settling_time(t, v, T_STEP, tol) == pytest.approx(expected - T_STEP, rel=0.01)
    assert measure.settling_time(t, v, 0.0, tol, final=final) == pytest.approx(expected, rel=0.01)


def test_final_from_caller():
    t, v = first_order(0.2, 1.2, stop=6e-6, points=601)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, v, 0.0, 0.012, final=1.2)


def second_order(t, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)


def test_ringing_step():
    zeta, omega, tol = 0.2, 2 * math.pi * 1e6, 0.01
    t = np.linspace(0, 10e-6, 5001)
    v = second_order(t, zeta, omega)

    # Exact answer: the last time |v - 1| equals tol, bracketed on a fine grid.
    fine = np.linspace(0, 10e-6, 2_000_001)
    outside = np.nonzero(np.abs(second_order(fine, zeta, omega) - 1) > tol)[0][-1]
    exact = optimize.brentq(lambda x: abs(second_order(x, zeta, omega) - 1) - tol, fine[outside], fine[outside + 1])
    first_entry = t[np.nonzero(np.abs(v - 1) <= tol)[0][0]]

    settled = measure.settling_time(t, v, 0.0, tol, final=1.0)
    assert settled == pytest.approx(exact, rel=0.01)
    assert settled > 2 * first_entry


def test_never_settles():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, 1.0 + 0.1 * np.sin(2 * math.pi * 1e6 * t), 0.0, 0.01)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, 0.2 + 1e5 * t, 0.0, 0.01)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, 0.2 + 1e5 * t, 0.0, 0.01, final=1.0)


def test_settling_errors():
    t, v = first_order(0.2, 1.2)
    with pytest.raises(MeasureError, match="tolerance"):
        measure.settling_time(t, v, 0.0, 0.0)
    with pytest.raises(MeasureError, match="before the start"):
        measure.settling_time(t, v, 70e-6, 0.01)
    with pytest.raises(MeasureError, match="shape"):
        measure.settling_time(t, v[:-1], 0.0, 0.01)


def test_high_from():
    t = np.linspace(0, 10e-6, 101)
    ready = np.where(t < 4e-6, 0.0, 1.2)
    ready[(t > 5e-6) & (t < 6e-6)] = 0.0
    assert measure.high_from(t, ready, 0.6, 1e-6) == pytest.approx(5.95e-6 - 1e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="not above"):
        measure.high_from(t, 1.2 - ready, 0.6, 1e-6)


# RAIL MARGIN

def test_rail_margin_each_rail():
    vdd = 3.3
    t = np.linspace(0, 10e-6, 1001)
    near_ground = 1.6 + 1.55 * np.sin(2 * math.pi * 1e5 * t) - 0.04 * (t > 7e-6)
    near_supply = 1.6 + 1.55 * np.sin(2 * math.pi * 1e5 * t) + 0.12 * (t > 1e-6)

    assert measure.rail_margin(t, near_ground, vdd, 0.0, 10e-6) == pytest.approx(0.01, abs=1e-4)
    assert measure.rail_margin(t, near_supply, vdd, 1e-6, 10e-6) == pytest.approx(0.03, abs=1e-4)
    assert measure.rail_margin(t, near_supply, np.full_like(t, vdd), 1e-6, 10e-6) == pytest.approx(0.03, abs=1e-4)


def test_rail_margin_window():
    t = np.linspace(0, 10e-6, 101)
    v = np.where(t < 2e-6, 3.5, 1.0)
    assert measure.rail_margin(t, v, 3.3, 2e-6, 10e-6) == pytest.approx(1.0)
    assert measure.rail_margin(t, v, 3.3, 0.0, 10e-6) == pytest.approx(-0.2)
    with pytest.raises(MeasureError, match="no samples"):
        measure.rail_margin(t, v, 3.3, 11e-6, 12e-6)


# PHASE MARGIN

def two_pole(margin_deg, f_unity, pole_phase_deg=89.0):
    """Loop gain with two real poles, built to cross unity at f_unity with the given margin."""
    first = f_unity / math.tan(math.radians(pole_phase_deg))
    second = f_unity / math.tan(math.radians(180 - margin_deg - pole_phase_deg))
    dc = math.hypot(1, f_unity / first) * math.hypot(1, f_unity / second)
    f = np.logspace(2, 9, 701)
    return f, dc / ((1 + 1j * f / first) * (1 + 1j * f / second))


@pytest.mark.parametrize("margin", [60.0, 45.0, 75.0])
def test_two_pole_loop(margin):
    f, loop = two_pole(margin, 2e6)
    pm, f_unity = measure.phase_margin(f, loop)
    assert pm == pytest.approx(margin, abs=0.2)
    assert f_unity == pytest.approx(2e6, rel=0.005)


def test_phase_past_180():
    pole = 1e6
    f = np.logspace(3, 9, 601)
    loop = 8.0 / (1 + 1j * f / pole) ** 3 * np.exp(-1j * 2 * math.pi * f * 50e-9)
    expected_f = optimize.brentq(lambda x: abs(8.0 / (1 + 1j * x / pole) ** 3) - 1, 1e5, 1e7)
    expected = 180 - 3 * math.degrees(math.atan(expected_f / pole)) - 360 * expected_f * 50e-9

    pm, f_unity = measure.phase_margin(f, loop)
    assert expected < 0
    assert pm == pytest.approx(expected, abs=0.5)
    assert f_unity == pytest.approx(expected_f, rel=0.005)


def test_phase_margin_errors():
    f, loop = two_pole(60.0, 2e6)
    with pytest.raises(MeasureError, match="positive real"):
        measure.phase_margin(f, -loop)
    with pytest.raises(MeasureError, match="no unity crossing"):
        measure.phase_margin(f[:300], loop[:300])
    with pytest.raises(MeasureError, match="no unity crossing"):
        measure.phase_margin(f, loop / 1e6)
    with pytest.raises(MeasureError, match="increasing"):
        measure.phase_margin(f[::-1], loop[::-1])


# WORST CASE

@pytest.mark.parametrize("values", [[52.0, 61.0, 70.0], [70.0, 61.0, 52.0], [61.0, 52.0, 70.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "min") == 52.0
    assert measure.worst(values, "max") == 70.0
    assert measure.least(values) == 52.0
    assert measure.longest(values) == 70.0


def test_worst_item():
    settling = {"up": 31e-6, "down": 44e-6}
    assert measure.worst_item(settling, "max") == ("down", 44e-6)
    assert measure.worst_item(dict(reversed(list(settling.items()))), "max") == ("down", 44e-6)
    assert measure.worst_item(settling, "min") == ("up", 31e-6)


def test_worst_errors():
    with pytest.raises(MeasureError, match="sense"):
        measure.worst([1.0, 2.0], "least")
    with pytest.raises(MeasureError, match="no values"):
        measure.worst([], "min")
    with pytest.raises(MeasureError, match="nan"):
        measure.worst([1.0, math.nan], "max")
