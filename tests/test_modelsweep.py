"""Model sweep tests"""

import pytest

from huamix.modelsweep import crossing


def test_crossing_interpolates_the_first_fall():
    assert crossing([1.0, 2.0, 3.0, 4.0], [0.0, -1.0, -4.0, -2.0], -3.0) == pytest.approx(2 + 2 / 3)


def test_crossing_on_a_rising_curve_read_backwards():
    amplitudes = [0.1, 0.2, 0.25]
    gains = [3.0, 6.5, 7.7]
    assert crossing(amplitudes[::-1], gains[::-1], 6.7) == pytest.approx(0.2 + 0.05 / 6)


def test_no_crossing_gives_none():
    assert crossing([1.0, 2.0], [0.0, -0.5], -3.0) is None
