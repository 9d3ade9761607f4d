import pytest

from ensub.grids import MAX_ADDED, RUNG_MAX_ADDED, Grid, find_misses, misses_half_bound, probes, refine


def grid_from(slews, loads, delay):
    grid = Grid(list(slews), [(index, index * 1e-12) for index in loads])
    for row, slew in enumerate(slews):
        for column, index in enumerate(loads):
            grid.delay[(slew, index)] = delay(slew, index)
            grid.slew[(slew, index)] = 0.05
    return grid


def test_probes_cover_four_edges_and_an_inner_zero_crossing():
    # the delay changes sign between the middle slews only in the inner column
    slews = [0.01, 0.1, 1.0, 1.5]
    loads = [0.003, 0.01, 0.1]

    def delay(slew, load):
        return 0.02 - 0.04 * slew if load == 0.01 else 0.05 + load

    found = {(round(s, 6), round(c, 6), axis, k) for s, c, axis, k in probes(grid_from(slews, loads, delay))
             if axis != "centre"}
    assert (0.55, 0.01, "slew", 1) in found
    assert (0.055, 0.01, "slew", 0) not in found
    assert (1.25, 0.003, "slew", 2) in found and (1.25, 0.1, "slew", 2) in found
    assert (0.01, 0.0065, "load", 0) in found and (1.5, 0.055, "load", 1) in found
    assert (1.0, 0.0065, "load", 0) in found and (1.0, 0.055, "load", 1) in found
    assert len(found) == 2 * (len(slews) - 1) + 2 * (len(loads) - 1) + 3


def test_half_bound_limit():
    assert not misses_half_bound(0.1025, 0.1)
    assert misses_half_bound(0.10251, 0.1)
    assert not misses_half_bound(0.0110, 0.0100)
    assert misses_half_bound(0.01101, 0.0100)


def test_refine_adds_the_midpoint_of_a_missed_interval_only():
    grid = grid_from([0.01, 0.1, 1.0], [0.003, 0.1], lambda slew, load: slew + load)
    measured = {(0.55, 0.003, "slew", 1): (0.6, 0.05), (0.055, 0.003, "slew", 0): (0.058, 0.05)}
    grid.misses = find_misses(grid, measured)
    assert refine(grid)
    assert grid.slews == pytest.approx([0.01, 0.1, 0.55, 1.0])
    assert grid.missing_rows() == [0.55]
    assert len(grid.misses) == 1


def test_refine_stops_at_the_cap():
    grid = grid_from([0.01, 0.1], [0.003, 0.1], lambda slew, load: slew + load)
    grid.added_slews = MAX_ADDED
    grid.misses = find_misses(grid, {(0.055, 0.003, "slew", 0): (1.0, 0.05)})
    assert not refine(grid)
    assert grid.slews == [0.01, 0.1]
    assert grid.misses


def test_a_rung_grid_refines_past_the_kit_cap_up_to_its_own():
    grid = grid_from([0.01, 0.1], [0.003, 0.1], lambda slew, load: slew + load)
    grid.max_added = RUNG_MAX_ADDED
    grid.added_slews = MAX_ADDED
    grid.misses = find_misses(grid, {(0.055, 0.003, "slew", 0): (1.0, 0.05)})
    assert refine(grid) and grid.slews == pytest.approx([0.01, 0.055, 0.1])
    grid = grid_from([0.01, 0.1], [0.003, 0.1], lambda slew, load: slew + load)
    grid.max_added = RUNG_MAX_ADDED
    grid.added_slews = RUNG_MAX_ADDED
    grid.misses = find_misses(grid, {(0.055, 0.003, "slew", 0): (1.0, 0.05)})
    assert not refine(grid) and grid.slews == [0.01, 0.1]


def test_misses_name_the_table_kind():
    grid = grid_from([0.01, 0.1], [0.003, 0.1], lambda slew, load: slew + load)
    misses = find_misses(grid, {(0.055, 0.003, "slew", 0): (0.058, 0.2)})
    assert [m["kind"] for m in misses] == ["slew"]
    assert misses[0]["probe"] == 0.2 and misses[0]["table"] == pytest.approx(0.05)


def test_the_centre_of_every_cell_is_probed():
    grid = grid_from([0.01, 0.1, 1.0, 1.5], [0.003, 0.01, 0.1], lambda slew, load: slew + load)
    centres = [probe for probe in probes(grid) if probe[2] == "centre"]
    assert len(centres) == 3 * 2
    assert (pytest.approx(1.25), pytest.approx(0.055), "centre", (2, 1)) in [
        (pytest.approx(s), pytest.approx(c), axis, k) for s, c, axis, k in centres]
    assert {probe[3] for probe in centres} == {(k, j) for k in range(3) for j in range(2)}


@pytest.mark.parametrize("interval, slews, loads", [
    ((1, 1), [0.1, 1.0, 2.0, 3.0], [0.001, 0.01, 0.02, 0.03]),      # the last cell
    ((0, 0), [0.1, 0.55, 1.0, 3.0], [0.001, 0.0055, 0.01, 0.03]),   # the first
    ((0, 1), [0.1, 0.55, 1.0, 3.0], [0.001, 0.01, 0.02, 0.03])])    # unequal intervals of the two axes
def test_a_centre_miss_refines_its_own_slew_and_load_interval(interval, slews, loads):
    grid = Grid([0.1, 1.0, 3.0], [(0.001, 5e-16), (0.01, 9.5e-15), (0.03, 2.95e-14)])
    for slew in grid.slews:
        for index in grid.index_2():
            grid.delay[(slew, index)] = slew + index
    k, j = interval
    grid.misses = [{"axis": "centre", "interval": interval, "kind": "slew",
                    "slew": (grid.slews[k] + grid.slews[k + 1]) / 2,
                    "index": (grid.index_2()[j] + grid.index_2()[j + 1]) / 2, "table": 1.0, "probe": 1.1}]
    assert refine(grid)
    assert grid.slews == pytest.approx(slews)
    assert grid.index_2() == pytest.approx(loads)


def test_a_centre_miss_is_found_on_a_table_that_bends_inside_its_grid():
    # the slew grows with the square of the load: bilinear overstates it at every centre, by most in the
    # largest load interval, while the edge probes along the first and last rows and columns see it too
    grid = grid_from([0.01, 0.1, 1.0], [0.003, 0.01, 0.1], lambda slew, load: slew + load)
    for key in grid.slew:
        grid.slew[key] = 0.05 + 40.0 * key[1] ** 2
    centre = (0.055, 0.055, "centre", (0, 1))
    exact = 0.05 + 40.0 * 0.055 ** 2
    misses = find_misses(grid, {centre: (grid.interpolate(grid.delay, 0.055, 0.055), exact)})
    assert [(m["axis"], m["interval"], m["kind"]) for m in misses] == [("centre", (0, 1), "slew")]
    assert misses[0]["table"] > misses[0]["probe"]