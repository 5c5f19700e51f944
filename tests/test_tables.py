import math

import pytest

from efidel.tables import bilinear, midpoints

# corners 1, 4, 5, 11 all differ and the middle row is not on a plane
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 6.0],
          [5.0, 8.0, 11.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.0, 10.0, 1.0),
    (2.0, 20.0, 7.0),
    (4.0, 50.0, 11.0),
    (1.0, 50.0, 4.0),
    (4.0, 10.0, 5.0),
])
def test_on_the_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_off_the_grid_in_both_axes():
    # s = 0.25 along index_1, t = 0.75 along index_2: 1.75 and 6, then 1.75 + 4.25 / 4
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.25, 17.5) == pytest.approx(2.8125, abs=1e-12)


def test_last_interval_of_both_axes():
    # s = 0.75, t = 1/3 between 7, 6, 8 and 11: 20/3 and 9, then 101/12
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 30.0) == pytest.approx(101 / 12, abs=1e-12)


def test_last_interval_of_one_axis_only():
    # s = 0.5 in the last index_1 interval, t = 0.2 in the first index_2 one: 3.8 and 5.6
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.0, 12.0) == pytest.approx(4.7, abs=1e-12)
    # on the last index_1 point, half way along index_2
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 15.0) == pytest.approx(6.5, abs=1e-12)


def test_non_square_table_keeps_its_axes():
    # 2 slews by 3 loads: t = 0.5 in the second load interval gives 3 and 6.5
    assert bilinear([0.0, 1.0], [0.0, 1.0, 3.0], [[0.0, 1.0, 5.0], [2.0, 4.0, 9.0]], 0.5, 2.0) == pytest.approx(4.75)
    with pytest.raises(ValueError, match="shape"):
        bilinear([0.0, 1.0, 3.0], [0.0, 1.0], [[0.0, 1.0, 5.0], [2.0, 4.0, 9.0]], 0.5, 0.5)


@pytest.mark.parametrize("x, y", [
    (0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 50.01), (0.5, 60.0), (math.nan, 20.0), (2.0, math.inf),
])
def test_outside_the_table_fails(x, y):
    with pytest.raises(ValueError, match="outside"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    (INDEX_1, INDEX_2, [row[:2] for row in VALUES], "shape"),
    (INDEX_1, INDEX_2, VALUES[:2], "shape"),
    (INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, 7.0], [5.0, 8.0, 11.0]], "rectangular"),
    ([1.0, 2.0, 2.0], INDEX_2, VALUES, "increasing"),
    (INDEX_1, [50.0, 20.0, 10.0], VALUES, "increasing"),
    ([1.0, math.nan, 4.0], INDEX_2, VALUES, "NaN"),
    (INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, math.nan, 6.0], [5.0, 8.0, 11.0]], "NaN"),
    ([1.0], [10.0], [[1.0]], "two points"),
])
def test_garbled_table_fails(index_1, index_2, values, message):
    with pytest.raises(ValueError, match=message):
        bilinear(index_1, index_2, values, 2.0, 20.0)


def test_midpoints():
    assert midpoints(INDEX_1) == pytest.approx([1.5, 3.0])
    assert midpoints([1e-15, 5e-15, 2e-14]) == pytest.approx([3e-15, 1.25e-14])


@pytest.mark.parametrize("index", [[1.0], [1.0, 1.0, 2.0], [3.0, 2.0], [1.0, math.nan]])
def test_midpoints_of_a_garbled_index_fail(index):
    with pytest.raises(ValueError):
        midpoints(index)
