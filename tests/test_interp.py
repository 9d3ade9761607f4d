import pytest

from ensub.interp import bilinear

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 5.0],
          [6.0, 9.0, 20.0]]


def test_on_the_grid():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 40.0) == pytest.approx(5.0)


def test_off_the_grid_in_the_last_interval():
    # u = 0.75 between 2 and 4, v = 0.25 between 20 and 40
    expected = 0.25 * 0.75 * 7 + 0.75 * 0.75 * 9 + 0.25 * 0.25 * 5 + 0.75 * 0.25 * 20
    assert expected == pytest.approx(10.4375)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 25.0) == pytest.approx(10.4375)


def test_extrapolation_beyond_the_last_point():
    # u = 2 on the last interval of index_1, v = 1
    assert bilinear(INDEX_1, INDEX_2, VALUES, 6.0, 40.0) == pytest.approx(-5.0 + 2 * 20.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.0, 10.0) == pytest.approx(2 * 1.0 - 3.0)


def test_unequal_axes():
    values = [[1.0, 2.0], [3.0, 7.0], [6.0, 9.0]]
    assert bilinear(INDEX_1, [10.0, 30.0], values, 3.0, 20.0) == pytest.approx((3 + 7 + 6 + 9) / 4)
