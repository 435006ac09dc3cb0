"""Slope of duration against supply."""

import pytest

from lorimp.supply import slope


def test_slope_of_a_line():
    assert slope([-5.0, 0.0, 5.0], [260.0, 235.0, 210.0]) == pytest.approx(-5.0)


def test_slope_in_both_orders():
    assert slope([5.0, -5.0, 0.0], [210.0, 260.0, 235.0]) == pytest.approx(-5.0)
    assert slope([-5.0, 0.0, 5.0], [210.0, 235.0, 260.0]) == pytest.approx(5.0)


def test_slope_refuses_missing_or_flat_input():
    with pytest.raises(ValueError):
        slope([0.0], [235.0])
    with pytest.raises(ValueError):
        slope([-5.0, 0.0], [235.0])
    with pytest.raises(ValueError):
        slope([1.0, 1.0], [230.0, 240.0])
