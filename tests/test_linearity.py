import numpy as np
import pytest

from okasense import measure


def bowed_sweep(bow_v, vdd=3.3, points=401):
    current = np.linspace(0.0, 7e-6, points)
    straight = 0.2 + current * 5e5
    # A parabola of peak bow_v over the window deviates from its own
    # least-squares line by 2/3 of bow_v at the ends.
    x = (straight - 0.2) / (vdd - 0.4)
    return current, straight + bow_v * 4 * x * (1 - x)


def test_straight_line_has_no_deviation():
    current, out = bowed_sweep(0.0)
    assert measure.nonlinearity(current, out, 0.2, 3.1) == pytest.approx(0.0, abs=1e-9)


def test_bow_gives_two_thirds_of_its_peak():
    current, out = bowed_sweep(0.006)
    expected = (2 / 3) * 0.006 / 2.9
    assert measure.nonlinearity(current, out, 0.2, 3.1) == pytest.approx(expected, rel=0.02)


def test_larger_bow_scales():
    current, small = bowed_sweep(0.003)
    _, large = bowed_sweep(0.006)
    ratio = measure.nonlinearity(current, large, 0.2, 3.1) / measure.nonlinearity(current, small, 0.2, 3.1)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_clipped_output_fails():
    current, out = bowed_sweep(0.0)
    clipped = np.minimum(out, 2.8)
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity(current, clipped, 0.2, 3.1)


def test_sweep_that_never_reaches_the_window_fails():
    current = np.linspace(0.0, 1e-6, 50)
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity(current, 5.0 + current, 0.2, 3.1)
