import numpy as np
import pytest

from vgameas.interp import pchip


def test_line_is_kept_exactly():
    x = np.array([0.3, 0.35, 0.5, 0.9, 1.4])
    fine = np.linspace(0.3, 1.4, 23)
    assert pchip(x, 60 * x - 20, fine) == pytest.approx(60 * fine - 20, abs=1e-9)


def test_cubic_between_points():
    x = np.linspace(0, 1, 11)
    fine = np.linspace(0, 1, 101)
    assert pchip(x, x**3, fine) == pytest.approx(fine**3, abs=5e-3)


def test_step_does_not_overshoot():
    x = np.arange(6.0)
    y = np.array([0, 0, 0, 10, 10, 10.0])
    values = pchip(x, y, np.linspace(0, 5, 51))
    assert values.min() >= 0 and values.max() <= 10
    assert np.all(np.diff(values) >= -1e-12)


def test_points_are_returned():
    x = np.array([0.0, 1.0, 3.0])
    y = np.array([2.0, -1.0, 5.0])
    assert pchip(x, y, x) == pytest.approx(y)


@pytest.mark.parametrize(
    "x, y, x_new",
    [
        ([0, 1, 1], [0, 1, 2], [0.5]),
        ([0, 2, 1], [0, 1, 2], [0.5]),
        ([0, 1, 2], [0, np.nan, 2], [0.5]),
        ([0, 1, 2], [0, 1], [0.5]),
        ([0, 1, 2], [0, 1, 2], [2.5]),
        ([0], [0], [0]),
    ],
)
def test_bad_input_fails(x, y, x_new):
    with pytest.raises(ValueError):
        pchip(x, y, x_new)
