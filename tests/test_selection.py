import json
import math
from pathlib import Path

import pytest

from ensub.grids import Grid, probes
from ensub.interp import bilinear
from ensub.selection import (SelectionError, grid_choice, quarter_bound, second_derivatives, selected_centres,
                             selection_classes, selection_on, table_estimates)

CASES = Path(__file__).parent / "cases" / "selection"

# an uneven slew index and load index (ns, pF), no two intervals alike
SLEWS = [0.01, 0.03, 0.08, 0.2, 0.5, 1.3]
LOADS = [0.001, 0.0025, 0.007, 0.02, 0.06]


def known(s, l):
    """A quadratic in slew times a linear function of load, in ns; every corner of its table differs."""
    return (0.02 + 0.3 * s + 0.15 * s * s) * (1.0 + 40.0 * l)


def table_of(function, slews=SLEWS, loads=LOADS):
    return [[function(s, l) for l in loads] for s in slews]


@pytest.mark.parametrize("k, j", [(0, 0), (len(SLEWS) - 2, len(LOADS) - 2), (2, 1)])
def test_the_estimate_bounds_the_exact_centre_error_of_a_known_table(k, j):
    # the first interval, the last interval and one inside
    table = table_of(known)
    estimate = [e for e in table_estimates(SLEWS, LOADS, table) if e.cell == (k, j)][0]
    s, l = (SLEWS[k] + SLEWS[k + 1]) / 2, (LOADS[j] + LOADS[j + 1]) / 2
    exact = bilinear(SLEWS, LOADS, table, s, l) - known(s, l)
    h = SLEWS[k + 1] - SLEWS[k]
    # h²/8 times the second derivative 0.30 (1 + 40 l), largest at the upper load of the cell
    assert estimate.error == pytest.approx(h * h / 8 * 0.3 * (1 + 40 * LOADS[j + 1]), rel=1e-9)
    # the exact error is that at the centre's load, so the estimate lies at or above it by the load ratio
    assert exact > 0
    assert exact <= estimate.error <= exact * (1 + 40 * LOADS[j + 1]) / (1 + 40 * l) * (1 + 1e-9)


def test_second_derivatives_on_an_uneven_axis_are_one_sided_at_the_ends():
    axis = [0.0, 1.0, 3.0, 4.0]
    values = [x * x * x for x in axis]
    found = second_derivatives(axis, values)
    # the three-point difference at 1 and at 3, copied to the first and last point
    inner_1 = 2 * ((27 - 1) / 2 - (1 - 0) / 1) / 3
    inner_2 = 2 * ((64 - 27) / 1 - (27 - 1) / 2) / 3
    assert found == pytest.approx([inner_1, inner_1, inner_2, inner_2])
    assert second_derivatives([0.0, 1.0], [1.0, 2.0]) is None


def test_the_review_cell_of_einvp_2_is_selected_by_its_largest_corner():
    case = json.loads((CASES / "einvp_2_rise_transition_1v80.json").read_text())
    slews, loads, table = case["index_1"], case["index_2"], case["values"]
    k, j = slews.index(0.122474), loads.index(0.00370925)
    estimate = [e for e in table_estimates(slews, loads, table) if e.cell == (k, j)][0]
    assert [round(v * 1000, 2) for v in estimate.corners] == [0.78, 3.21, -1.06, -0.86]
    assert estimate.selected and estimate.error * 1000 == pytest.approx(3.207, abs=1e-3)
    # the mean of the corners would have passed it by: under a quarter of the bound at the centre
    centre = case["centre"]
    model = bilinear(slews, loads, table, centre["slew"], centre["index"])
    assert abs(sum(estimate.corners) / 4) < quarter_bound(model)
    assert (centre["value"] - model) * 1000 == pytest.approx(2.21, abs=0.01)


def flat_in_load(curvature_ns, base_ns):
    """A table constant along the load axis and quadratic along the slew axis: its only cell on the slew
    interval 0.1 to 0.3 ns has the estimate curvature_ns exactly, its smallest corner is base_ns, and no second
    difference changes sign."""
    slews, loads = [0.1, 0.3, 0.5], [0.001, 0.004, 0.009]
    c = curvature_ns * 8 / (0.2 * 0.2) / 2
    return slews, loads, [[base_ns + c * (s - 0.1) ** 2 for _ in loads] for s in slews]


@pytest.mark.parametrize("base_ns, estimate_ns, selected", [
    (0.010, 0.000499, False), (0.010, 0.000501, True),        # the 0.5 ps floor
    (0.100, 0.001240, False), (0.100, 0.001260, True)])        # 1.25 % of about 100 ps
def test_a_centre_is_selected_just_past_a_quarter_of_the_bound(base_ns, estimate_ns, selected):
    slews, loads, table = flat_in_load(estimate_ns, base_ns)
    first = [e for e in table_estimates(slews, loads, table) if e.cell == (0, 0)][0]
    assert first.error == pytest.approx(estimate_ns, rel=1e-9)
    assert not first.turns
    assert first.selected is selected


def test_a_cell_across_which_a_second_difference_turns_is_selected_however_small():
    slews, loads = [0.1, 0.2, 0.3, 0.4], [0.001, 0.002, 0.003]
    # along the slew axis the curvature is +1e-6 at the second point and -1e-6 at the third
    table = [[0.05 + v for _ in loads] for v in (0.0, 0.0, 5e-9, 0.0)]
    estimate = [e for e in table_estimates(slews, loads, table) if e.cell == (1, 0)][0]
    assert estimate.error < estimate.quarter / 100
    assert estimate.turns and estimate.selected


def grid_from(slews, loads, delay, slew):
    grid = Grid(list(slews), [(index, index * 1e-12) for index in loads])
    for a, s in enumerate(slews):
        for b, index in enumerate(loads):
            grid.delay[(s, index)] = delay(a, b)
            grid.slew[(s, index)] = slew(a, b)
    return grid


def test_a_two_point_axis_probes_every_centre():
    grid = grid_from([0.01, 0.1], LOADS, lambda a, b: 0.02 + a * 0.01 + b * 0.003, lambda a, b: 0.03 + a * 0.02 + b * b * 0.001)
    assert selected_centres(grid) == {(0, j) for j in range(len(LOADS) - 1)}


def test_either_table_selects_a_centre_and_probes_keep_every_edge():
    # the delay table is flat; the slew table bends along the slew axis in the last slew interval alone
    slews = [0.01, 0.02, 0.04, 0.08]
    bend = {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.004}
    grid = grid_from(slews, [0.001, 0.002, 0.004], lambda a, b: 0.05, lambda a, b: 0.03 + bend[a])
    chosen = selected_centres(grid)
    assert (2, 0) in chosen and (2, 1) in chosen
    assert selected_centres(grid, kinds=("delay",)) == set()
    every = probes(grid)
    only = probes(grid, chosen)
    assert {p for p in every if p[2] != "centre"} == {p for p in only if p[2] != "centre"}
    assert {p[3] for p in only if p[2] == "centre"} == chosen


@pytest.mark.parametrize("damage, match", [
    (lambda g: g.delay.pop((0.02, 0.002)), "delay table has no value"),
    (lambda g: g.slew.update({(0.02, 0.002): float("nan")}), "not a number"),
    (lambda g: g.delay.update({(0.02, 0.002): None}), "not a number"),
])
def test_a_garbled_or_missing_table_fails_the_estimate(damage, match):
    grid = grid_from([0.01, 0.02, 0.04], [0.001, 0.002, 0.004], lambda a, b: 0.05 + a * b * 0.001, lambda a, b: 0.03)
    damage(grid)
    with pytest.raises(SelectionError, match=match):
        grid_choice(grid)


def test_a_table_that_does_not_fit_its_axes_fails():
    with pytest.raises(SelectionError, match="does not fit"):
        table_estimates([0.1, 0.2, 0.3], [0.001, 0.002, 0.003], [[0.1, 0.1, 0.1], [0.1, 0.1]])
    with pytest.raises(SelectionError, match="not strictly rising"):
        second_derivatives([0.1, 0.1, 0.3], [1.0, 2.0, 3.0])


def test_selection_classes_from_the_configuration():
    assert selection_classes({"refinement": {"selection": ["kit", "below"]}}) == ("kit", "below")
    assert selection_on({"refinement": {"selection": ["kit"]}}, {"name": "tt_025C_1v80"})
    assert not selection_on({"refinement": {"selection": ["kit"]}}, {"name": "r", "rung": True, "class": "above"})
    assert not selection_on({"refinement": {"selection": []}}, {"name": "tt_025C_1v80"})
    for bad in ({}, {"refinement": {}}, {"refinement": {"selection": "kit"}}, {"refinement": {"selection": ["nokit"]}},
                {"refinement": {"selection": ["kit", "kit"]}}):
        with pytest.raises(SelectionError):
            selection_classes(bad)


def test_the_quarter_bound():
    assert quarter_bound(0.1) == pytest.approx(0.00125)
    assert quarter_bound(-0.1) == pytest.approx(0.00125)
    assert quarter_bound(0.01) == pytest.approx(0.0005)
    assert math.isclose(quarter_bound(0.04), 0.0005)


def test_refinement_with_the_selection_simulates_only_selected_centres(monkeypatch):
    import ensub.characterise as characterise
    slews = [0.01, 0.02, 0.04, 0.08]
    bend = {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.004}
    grid = grid_from(slews, [0.001, 0.002, 0.004], lambda a, b: 0.05, lambda a, b: 0.03 + bend[a])
    grids = {("cell", "edge"): (None, None, grid, [])}
    asked, watched = [], []

    def measure(grids_, wanted, settings, runner, label):
        asked.append(wanted)
        # every probe returns the table's own interpolation except the centre of the flat first cell, 10 ps
        # off; the selection does not choose that cell, so refinement is never asked for it and sees no miss
        return {key: {probe: (grid.interpolate(grid.delay, probe[0], probe[1]) + (0.01 if probe[3] == (0, 0) else 0),
                              grid.interpolate(grid.slew, probe[0], probe[1])) for probe in group}
                for key, group in wanted.items()}

    monkeypatch.setattr(characterise, "fill_transitions", lambda *a: None)
    monkeypatch.setattr(characterise, "measure_transitions", measure)
    characterise.refine_transitions(grids, {}, None, "tt_025C_1v80", rounds=1, select=True,
                                    watch=lambda n, g, found: watched.append((n, sorted(found[("cell", "edge")]))))
    centres = {probe[3] for probe in asked[0][("cell", "edge")] if probe[2] == "centre"}
    assert centres == selected_centres(grid) and (0, 0) not in centres
    assert grid.misses == [] and watched and watched[0][0] == 1


@pytest.mark.parametrize("falling", [False, True])
def test_the_estimate_is_the_largest_corner_whichever_corner_holds_it(falling):
    # the load factor rises or falls along the axis, so the largest corner sits at the upper or the lower load
    factor = (lambda l: 1.0 + 40.0 * (0.07 - l)) if falling else (lambda l: 1.0 + 40.0 * l)
    table = table_of(lambda s, l: (0.02 + 0.3 * s + 0.15 * s * s) * factor(l))
    estimate = [e for e in table_estimates(SLEWS, LOADS, table) if e.cell == (1, 1)][0]
    h = SLEWS[2] - SLEWS[1]
    largest = max(factor(LOADS[1]), factor(LOADS[2]))
    assert estimate.error == pytest.approx(h * h / 8 * 0.3 * largest, rel=1e-9)
    assert estimate.error == max(abs(v) for v in estimate.corners)
    assert len(set(round(v, 15) for v in estimate.corners)) > 1
