import math

import pytest

from okasense import trim


@pytest.mark.parametrize("offset, step, code", [
    (3.0, 0.88, 13),
    (3.0, -0.88, 19),
    (3.0, 1.76, 14),
    (-2.0, 0.88, 18),
    (-2.0, -0.88, 14),
    (0.2, 0.88, 16),
    (40.0, 0.88, 0),
    (-40.0, 0.88, 31),
    (40.0, -0.88, 31),
])
def test_pick_code(offset, step, code):
    assert trim.pick_code(offset, step) == code


def test_pick_code_range():
    assert trim.pick_code(3.0, 0.88, middle=8, lowest=0, highest=15) == 5
    assert trim.pick_code(-9.0, 0.88, middle=8, lowest=0, highest=15) == 15


@pytest.mark.parametrize("step", [0.0, math.nan, math.inf])
def test_pick_code_bad_step(step):
    with pytest.raises(ValueError):
        trim.pick_code(1.0, step)


def test_pick_code_bad_offset():
    with pytest.raises(ValueError):
        trim.pick_code(math.nan, 0.88)


def test_trim_span():
    assert trim.trim_span(-13.2, 0.9, 12.3) == pytest.approx((11.4, 14.1))
    assert trim.trim_span(15.0, 1.0, -11.0) == pytest.approx((12.0, 14.0))
