from bisect import bisect_right


def _segment(axis, value):
    """Lower index of the interval used for value; the end intervals extend beyond the axis."""
    if len(axis) < 2:
        raise ValueError("an axis needs two points to interpolate")
    return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation on a Liberty table, extrapolating linearly outside it as OpenSTA does."""
    i = _segment(index_1, x)
    j = _segment(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
