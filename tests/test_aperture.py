import numpy as np
import pytest

from pirwave.aperture import aperture, first_flip, overturn

PS = 1e-12


def test_flip_midpoint():
    offsets = np.arange(-9, 10, 3) * PS
    decided = offsets < 2 * PS
    assert first_flip(offsets, decided) / PS == pytest.approx(1.5)


def test_kick_back_after_the_flip_is_ignored():
    offsets = np.arange(8) * 10 * PS
    decided = np.array([True, True, False, False, True, False, False, False])
    assert first_flip(offsets, decided) / PS == pytest.approx(15)


def test_no_flip_or_a_reversed_flip_fails():
    offsets = np.arange(4) * PS
    for decided in ([True] * 4, [False] * 4, [False, False, True, True]):
        with pytest.raises(ValueError):
            first_flip(offsets, np.array(decided))


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        first_flip(np.array([0, 2, 1]) * PS, np.array([True, False, False]))
    with pytest.raises(ValueError):
        first_flip(np.arange(3) * PS, np.array([True, False]))
    with pytest.raises(ValueError):
        first_flip(np.arange(3) * PS, np.array([1.0, 0.0, 0.0]))
    with pytest.raises(ValueError):
        first_flip(np.array([0, np.nan, 2]) * PS, np.array([True, False, False]))


def test_aperture_width_and_order():
    assert aperture(-10 * PS, 32 * PS) / PS == pytest.approx(42)
    with pytest.raises(ValueError):
        aperture(32 * PS, -10 * PS)
    with pytest.raises(ValueError):
        aperture(np.nan, 10 * PS)


def test_overturn_after_low_and_after_high():
    steps = np.array([-4, -1, 2, 5, 8, 11, 14, 17]) * 1e-3
    after_low = steps >= 14e-3
    assert overturn(steps, after_low, False) * 1e3 == pytest.approx(12.5)
    after_high = ~(steps >= 2e-3)
    assert overturn(steps, after_high, True) * 1e3 == pytest.approx(-0.5)


def test_overturn_with_the_previous_side_swapped_fails():
    steps = np.arange(5) * 1e-3
    with pytest.raises(ValueError):
        overturn(steps, steps >= 2e-3, True)
    with pytest.raises(ValueError):
        overturn(steps, (steps >= 2e-3).astype(float), False)
