import math

import pytest

from oxdroop.interp import bilinear, linear

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 9.0],
         [6.0, 10.0, 17.0]]


def test_grid_points_return_the_table_value():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, slew, load) == TABLE[row][column]


def test_off_grid_in_both_axes():
    # dx 0.5, dy 0.2 on the first cell: 0.4 + 0.2 + 1.2 + 0.5
    assert bilinear(SLEWS, LOADS, TABLE, 1.5, 12.0) == pytest.approx(2.3, abs=1e-12)


def test_last_interval_of_both_axes():
    # dx 1/2, dy 1/3 on the last cell: (10/3 + 3 + 20/3 + 17/3) / 2
    assert bilinear(SLEWS, LOADS, TABLE, 3.0, 30.0) == pytest.approx(28 / 3, abs=1e-12)


def test_mixed_intervals():
    # first slew interval, last load interval, dx 0.25 and dy 0.5: 0.75 + 1.5 + 0.625 + 1.125
    assert bilinear(SLEWS, LOADS, TABLE, 1.25, 35.0) == pytest.approx(4.0, abs=1e-12)


def test_extrapolation_above_both_axes():
    # last cell with dx 1.5 and dy 4/3
    assert bilinear(SLEWS, LOADS, TABLE, 5.0, 60.0) == pytest.approx(143 / 6, abs=1e-12)


def test_extrapolation_below_both_axes():
    # first cell with dx -1 and dy -1: 4 - 4 - 6 + 5
    assert bilinear(SLEWS, LOADS, TABLE, 0.0, 0.0) == pytest.approx(-1.0, abs=1e-12)


def test_extrapolation_below_one_axis_and_above_the_other():
    # slew cell 0 with dx -0.5, load cell 1 with dy 7/6
    assert bilinear(SLEWS, LOADS, TABLE, 0.5, 55.0) == pytest.approx(5 / 3, abs=1e-12)
    # slew cell 1 with dx 1.5, load cell 0 with dy -0.5: -2.25 + 1.25 + 13.5 - 7.5
    assert bilinear(SLEWS, LOADS, TABLE, 5.0, 5.0) == pytest.approx(5.0, abs=1e-12)


def test_just_past_the_last_point_is_continuous():
    edge = bilinear(SLEWS, LOADS, TABLE, 4.0, 50.0)
    past = bilinear(SLEWS, LOADS, TABLE, 4.0 + 1e-9, 50.0 + 1e-9)
    assert edge == 17.0
    assert past > edge
    assert past == pytest.approx(edge, abs=1e-6)


def test_linear_inside_and_outside():
    assert linear(SLEWS, [1.0, 3.0, 11.0], 1.5) == pytest.approx(2.0)
    assert linear(SLEWS, [1.0, 3.0, 11.0], 3.0) == pytest.approx(7.0)
    assert linear(SLEWS, [1.0, 3.0, 11.0], 5.0) == pytest.approx(15.0)
    assert linear(SLEWS, [1.0, 3.0, 11.0], 0.0) == pytest.approx(-1.0)
    assert linear(SLEWS, [1.0, 3.0, 11.0], 2.0) == 3.0


def test_single_point_axis_is_constant():
    assert linear([2.0], [7.0], 100.0) == 7.0
    assert bilinear([2.0], LOADS, [[1.0, 2.0, 4.0]], 9.0, 35.0) == pytest.approx(3.0)


@pytest.mark.parametrize("index", [[1.0, 1.0, 4.0], [1.0, 4.0, 2.0], [4.0, 2.0, 1.0]])
def test_index_must_increase(index):
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear(index, LOADS, TABLE, 1.5, 12.0)
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear(SLEWS, [value * 10 for value in index], TABLE, 1.5, 12.0)
    with pytest.raises(ValueError, match="strictly increasing"):
        linear(index, [1.0, 2.0, 3.0], 1.5)


def test_sizes_must_match():
    with pytest.raises(ValueError, match="indices give"):
        bilinear(SLEWS, LOADS[:2], TABLE, 1.5, 12.0)
    with pytest.raises(ValueError, match="indices give"):
        bilinear(SLEWS[:2], LOADS, TABLE, 1.5, 12.0)
    with pytest.raises(ValueError, match="indices give"):
        bilinear(SLEWS, LOADS, [row[:2] for row in TABLE], 1.5, 12.0)
    with pytest.raises(ValueError, match="indices give"):
        linear(SLEWS, [1.0, 2.0], 1.5)
    with pytest.raises(ValueError, match="indices give"):
        linear(SLEWS[:2], [1.0, 2.0, 3.0], 1.5)


def test_nan_fails():
    with pytest.raises(ValueError, match="x is nan"):
        bilinear(SLEWS, LOADS, TABLE, math.nan, 12.0)
    with pytest.raises(ValueError, match="y is nan"):
        bilinear(SLEWS, LOADS, TABLE, 1.5, math.nan)
    with pytest.raises(ValueError, match="table"):
        bilinear(SLEWS, LOADS, [[1.0, 2.0, 4.0], [3.0, math.nan, 9.0], TABLE[2]], 1.5, 12.0)
    with pytest.raises(ValueError, match="index_2"):
        bilinear(SLEWS, [10.0, math.nan, 50.0], TABLE, 1.5, 12.0)
    with pytest.raises(ValueError, match="x is nan"):
        linear(SLEWS, [1.0, 2.0, 3.0], math.nan)
    with pytest.raises(ValueError, match="not a number"):
        linear(SLEWS, [1.0, 2.0, 3.0], None)


def test_empty_index_fails():
    with pytest.raises(ValueError, match="non-empty"):
        linear([], [], 1.0)
