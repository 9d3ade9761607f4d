from types import SimpleNamespace

import pytest

import ensub.characterise as characterise
from ensub.arcs import Arc, Edge
from ensub.characterise import cut_pins, extend_axes
from ensub.grids import (MAX_EXTENSIONS, Grid, axis_ratio, crossing_misses, crossing_probes,
                         extended_slews, highest_kept, max_capacitance)

KIT_SLEWS = [0.01, 0.023, 0.0531329, 0.122741, 0.283545, 0.655008, 1.51311]
CELL = SimpleNamespace(name="sky130_fd_sc_hd__einvp_2")


def grid_from(slews, loads, rows):
    """A grid whose delay at slews[i], loads[j] is rows[i][j] (ns); loads are index points in pF."""
    grid = Grid(list(slews), [(index, index * 1e-12) for index in loads])
    for slew, row in zip(slews, rows):
        for index, value in zip(loads, row):
            grid.delay[(slew, index)] = value
            grid.slew[(slew, index)] = 0.05
    return grid


# SLEW AXIS EXTENSION

def test_extension_stops_at_the_first_point_past_the_reach():
    ratio = axis_ratio(KIT_SLEWS)
    extended = extended_slews(KIT_SLEWS, 10.0, ratio)
    added = extended[len(KIT_SLEWS):]
    assert extended[:len(KIT_SLEWS)] == KIT_SLEWS
    assert len(added) == 3 and extended[-2] < 10.0 <= extended[-1]
    for before, after in zip(extended[len(KIT_SLEWS) - 1:], added):
        assert after == pytest.approx(before * ratio, rel=1e-5)   # six digits


def test_extension_reaching_exactly_a_point_stops_there():
    ratio = axis_ratio(KIT_SLEWS)
    first = extended_slews(KIT_SLEWS, 3.0, ratio)[-1]
    assert extended_slews(KIT_SLEWS, first, ratio)[-1] == first
    assert len(extended_slews(KIT_SLEWS, first * 1.0001, ratio)) == len(KIT_SLEWS) + 2


@pytest.mark.parametrize("reach", [1.0, KIT_SLEWS[-1]])
def test_reach_within_the_axis_adds_nothing(reach):
    assert extended_slews(KIT_SLEWS, reach, axis_ratio(KIT_SLEWS)) == KIT_SLEWS


@pytest.mark.parametrize("ratio", [1.0, 0.5])
def test_a_ratio_of_one_or_less_fails(ratio):
    with pytest.raises(ValueError):
        extended_slews(KIT_SLEWS, 10.0, ratio)


@pytest.mark.parametrize("axis", [[1.5], [], [0.0, 0.1]])
def test_axis_ratio_needs_a_geometric_axis(axis):
    with pytest.raises(ValueError):
        axis_ratio(axis)


class CountedReach(float):
    """A reach that fails after a fixed count of comparisons, so that a stalled extension ends."""
    def __new__(cls, value, limit):
        reach = super().__new__(cls, value)
        reach.limit = limit
        return reach

    def __gt__(self, other):
        self.limit -= 1
        if self.limit < 0:
            raise RuntimeError("the axis stopped growing")
        return float(self) > other


def test_an_extension_that_cannot_grow_fails():
    with pytest.raises(ValueError):
        extended_slews(KIT_SLEWS, CountedReach(10.0, 100), 1.0000001)


# CROSSING PROBES

SLEWS = [0.1, 0.5, 1.0, 2.0]
LOADS = [0.005, 0.05, 0.2]
# the delay changes sign between 1.0 and 2.0 ns in the first column and between the first two loads at 2.0 ns
ROWS = [[0.10, 0.20, 0.40],
        [0.05, 0.15, 0.35],
        [0.02, 0.12, 0.30],
        [-0.03, 0.08, 0.25]]


def test_probes_sit_at_the_interpolated_zero():
    slew_probe, load_probe = crossing_probes(grid_from(SLEWS, LOADS, ROWS))
    assert slew_probe[2:] == ("slew", 2) and slew_probe[1] == 0.005
    assert slew_probe[0] == pytest.approx(1.0 + 1.0 * 0.02 / 0.05)
    assert load_probe[0] == 2.0 and load_probe[2:] == ("load", 3)
    assert load_probe[1] == pytest.approx(0.005 + 0.045 * 0.03 / 0.11)


def test_one_column_reads_the_first_column_only():
    grid = grid_from(SLEWS, LOADS, ROWS)
    assert crossing_probes(grid, one_column=True) == crossing_probes(grid)[:1]
    inner = [[0.1, 0.1, 0.1], [0.1, 0.02, 0.1], [0.1, -0.02, 0.1], [0.1, 0.1, 0.1]]
    assert crossing_probes(grid_from(SLEWS, LOADS, inner), one_column=True) == []
    assert [probe[2] for probe in crossing_probes(grid_from(SLEWS, LOADS, inner))].count("slew") == 2


@pytest.mark.parametrize("error_ps, missed", [(1.9, False), (2.1, True), (-2.1, True)])
def test_crossing_floor(error_ps, missed):
    grid = grid_from(SLEWS, LOADS, ROWS)
    measured = {probe: error_ps / 1000 for probe in crossing_probes(grid)}
    misses = crossing_misses(grid, measured)
    assert len(misses) == (2 if missed else 0)
    for miss, probe in zip(misses, sorted(measured)):
        assert (miss["slew"], miss["index"], miss["axis"], miss["interval"]) == probe
        assert miss["kind"] == "crossing" and miss["probe"] == error_ps / 1000
        assert miss["table"] == pytest.approx(0.0, abs=1e-12)


def test_highest_kept():
    slews = [0.01, 0.023, 0.0531329, 0.122741, 0.283545]
    assert highest_kept(slews, {"axis": "slew", "interval": 2}) == slews[2]
    assert highest_kept(slews, {"axis": "load", "interval": 3}) == slews[2]
    assert highest_kept(slews, {"axis": "load", "interval": 0}) is None


# MAX CAPACITANCE

CAP_LOADS = [0.002, 0.01, 0.05, 0.13, 0.3]
RISING = [0.1, 0.3, 0.9, 1.4, 3.0]


@pytest.mark.parametrize("kit, limit, chosen", [
    (0.13, 5.0, 0.13),       # every load fits, the kit value stands
    (0.13, 1.0, 0.05),
    (0.13, 0.9, 0.05),       # a slew equal to the limit fits
    (0.13, 0.8999, 0.01),
    (None, 5.0, 0.3),
    (0.13, 0.0999, None)])   # the smallest load is already past the limit
def test_max_capacitance(kit, limit, chosen):
    assert max_capacitance(kit, CAP_LOADS, RISING, limit) == chosen


@pytest.mark.parametrize("worst, chosen", [([1.0, 3.0, 2.0], 0.002), ([3.0, 1.0, 2.0], None)])
def test_max_capacitance_ends_at_the_first_load_past_the_limit(worst, chosen):
    # a later load whose slew fits again is not chosen, because every load up to the chosen one must fit
    assert max_capacitance(0.13, CAP_LOADS[:3], worst, 2.5) == chosen


# CUTS

SLOW = [0.01, 0.1, 1.0, 3.0, 8.0, 18.0]
PAIR = [0.005, 0.05]
DATA = Arc("Z", "A", "combinational", "negative_unate", {})
ENABLE = Arc("Z", "TE", "three_state_enable", "positive_unate", {})
DISABLE = Arc("Z", "TE", "three_state_disable", "negative_unate", {})


def rows_crossing(interval):
    """Rows whose two columns change sign from positive to negative in the given slew interval."""
    return [[0.02, 0.03] if n <= interval else [-0.02, -0.01] for n in range(len(SLOW))]


POSITIVE = [[0.1 + n, 0.3 + n] for n in range(len(SLOW))]


def setup(data_rows, enable_rows, disable_rows, errors):
    """Grids of one cell and their crossing probes measured with the given error (ns) per arc timing type."""
    entries = [(DATA, "fall", "rise", data_rows, False), (ENABLE, "fall", "rise", enable_rows, False),
               (DISABLE, "rise", "fall", disable_rows, True)]
    data, disable, measured = {}, {}, {}
    for arc, output_edge, input_edge, rows, one_column in entries:
        edge = Edge(arc, output_edge, input_edge, {})
        grid = grid_from(SLOW, PAIR, rows)
        key = (CELL.name, edge.name)
        (disable if one_column else data)[key] = (CELL, edge, grid, [])
        error = errors.get(arc.timing_type, 0.0)
        measured[key] = {probe: (grid.interpolate(grid.delay, *probe[:2]) + error, None)
                         for probe in crossing_probes(grid, one_column)}
    return data, disable, measured


def grid_of(groups, arc):
    data, disable = groups
    return next(grid for _, edge, grid, _ in list(data.values()) + list(disable.values()) if edge.arc is arc)


def test_a_crossing_that_passes_cuts_nothing():
    data, disable, measured = setup(rows_crossing(3), POSITIVE, POSITIVE, {"combinational": 0.0019})
    cuts, crossings = cut_pins(data, disable, measured)
    assert cuts == {}
    assert [(entry["arc"], entry["missed"]) for entry in crossings] == [("A-Z/combinational/fall", False)] * 2
    for arc in (DATA, ENABLE, DISABLE):
        assert grid_of((data, disable), arc).slews == SLOW and grid_of((data, disable), arc).misses == []


def test_an_enable_miss_cuts_both_te_axes_below_its_interval():
    data, disable, measured = setup(POSITIVE, rows_crossing(3), POSITIVE, {"three_state_enable": 0.0021})
    cuts, crossings = cut_pins(data, disable, measured)
    probe = min(measured[(CELL.name, "TE-Z/three_state_enable/fall")])
    miss = {"axis": "slew", "interval": 3, "kind": "crossing", "slew": probe[0], "index": PAIR[0],
            "table": pytest.approx(0.0, abs=1e-12), "probe": pytest.approx(0.0021)}
    assert cuts == {(CELL.name, "TE"): {"kept": 3.0, "arc": "TE-Z/three_state_enable/fall", "miss": miss,
                                        "top": 18.0}}
    assert grid_of((data, disable), ENABLE).slews == grid_of((data, disable), DISABLE).slews == SLOW[:4]
    assert grid_of((data, disable), DATA).slews == SLOW
    assert all(grid_of((data, disable), arc).misses == [] for arc in (DATA, ENABLE, DISABLE))
    assert [entry["missed"] for entry in crossings] == [True, True]


def test_a_disable_miss_leaves_its_arc_out_and_cuts_nothing():
    data, disable, measured = setup(POSITIVE, POSITIVE, rows_crossing(2), {"three_state_disable": 0.0021})
    cuts, crossings = cut_pins(data, disable, measured)
    assert cuts == {}
    missed = grid_of((data, disable), DISABLE).misses
    assert [(miss["kind"], miss["axis"], miss["interval"]) for miss in missed] == [("crossing", "slew", 2)]
    assert all(grid_of((data, disable), arc).slews == SLOW for arc in (DATA, ENABLE, DISABLE))
    assert grid_of((data, disable), DATA).misses == grid_of((data, disable), ENABLE).misses == []
    assert [(entry["arc"], entry["missed"]) for entry in crossings] == [("TE-Z/three_state_disable/rise", True)]


def test_a_disable_miss_above_an_enable_cut_is_not_counted():
    errors = {"three_state_enable": 0.0021, "three_state_disable": 0.0021}
    data, disable, measured = setup(POSITIVE, rows_crossing(2), rows_crossing(4), errors)
    cuts, _ = cut_pins(data, disable, measured)
    assert cuts[(CELL.name, "TE")]["kept"] == 1.0
    assert grid_of((data, disable), DISABLE).slews == SLOW[:3]
    assert grid_of((data, disable), DISABLE).misses == []


def test_a_disable_probe_above_the_cut_is_not_reported_as_a_pass():
    errors = {"three_state_enable": 0.0021, "three_state_disable": 0.0021}
    data, disable, measured = setup(POSITIVE, rows_crossing(2), rows_crossing(4), errors)
    _, crossings = cut_pins(data, disable, measured)
    above = [entry for entry in crossings if entry["arc"].startswith("TE-Z/three_state_disable") and entry["slew"] > 1.0]
    assert not any(entry["missed"] is False for entry in above)


@pytest.mark.parametrize("rise, fall", [(3, 1), (1, 3)])
def test_the_lowest_miss_of_a_pin_sets_its_cut(rise, fall):
    data, disable, measured = setup(POSITIVE, rows_crossing(fall), POSITIVE, {"three_state_enable": 0.0021})
    edge = Edge(ENABLE, "rise", "fall", {})
    grid = grid_from(SLOW, PAIR, rows_crossing(rise))
    data[(CELL.name, edge.name)] = (CELL, edge, grid, [])
    measured[(CELL.name, edge.name)] = {probe: (0.0021, None) for probe in crossing_probes(grid)}
    cuts, _ = cut_pins(data, disable, measured)
    lower = min(rise, fall)
    assert cuts[(CELL.name, "TE")]["kept"] == SLOW[lower]
    assert cuts[(CELL.name, "TE")]["arc"] == f"TE-Z/three_state_enable/{'rise' if rise < fall else 'fall'}"
    assert grid.slews == grid_of((data, disable), DISABLE).slews == SLOW[:lower + 1]


def test_a_miss_in_the_first_interval_leaves_the_pin_out():
    data, disable, measured = setup(POSITIVE, rows_crossing(0), POSITIVE, {"three_state_enable": 0.0021})
    cuts, _ = cut_pins(data, disable, measured)
    assert cuts[(CELL.name, "TE")]["kept"] == SLOW[0]
    for arc in (ENABLE, DISABLE):
        grid = grid_of((data, disable), arc)
        assert grid.slews == SLOW
        assert [miss["kind"] for miss in grid.misses] == ["crossing below the second row"]
    assert grid_of((data, disable), DATA).misses == []


# EXTENSION ROUNDS

def extension_grids():
    edges = [Edge(DATA, "fall", "rise", {}), Edge(ENABLE, "fall", "rise", {}), Edge(DISABLE, "rise", "fall", {})]
    grids = {(CELL.name, edge.name): (CELL, edge, Grid(list(KIT_SLEWS), [(index, index * 1e-12) for index in PAIR]), [])
             for edge in edges}
    data = {key: value for key, value in grids.items() if not value[1].disable}
    return data, {key: value for key, value in grids.items() if value[1].disable}


def fake_fill(output_slew, calls):
    """fill_transitions stand-in: the output slew (ns) of every missing row from the input slew and load."""
    def fill(grids, settings, runner, label):
        calls.append(sorted(grids))
        for _, _, grid, _ in grids.values():
            for slew in grid.missing_rows():
                for index in grid.index_2():
                    grid.delay[(slew, index)] = 0.1
                    grid.slew[(slew, index)] = output_slew(slew, index)
    return fill


def test_axes_grow_until_the_data_tables_are_covered(monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "fill_transitions", fake_fill(lambda slew, index: 2.0 + 0.5 * slew, calls))
    data, disable = extension_grids()
    reach = extend_axes(data, disable, {}, None, "test", 1.0)
    axis = extended_slews(KIT_SLEWS, 2.0 + 0.5 * 3.49287, axis_ratio(KIT_SLEWS))
    assert len(axis) == len(KIT_SLEWS) + 2
    assert reach == {CELL.name: {"reach": pytest.approx(2.0 + 0.5 * axis[-1]), "covered": True}}
    assert all(grid.slews == axis for _, _, grid, _ in list(data.values()) + list(disable.values()))
    assert all(keys == [(CELL.name, "A-Z/combinational/fall")] for keys in calls) and len(calls) == 3


def test_derate_scales_the_reach(monkeypatch):
    monkeypatch.setattr(characterise, "fill_transitions", fake_fill(lambda slew, index: 4.0, []))
    data, disable = extension_grids()
    assert extend_axes(data, disable, {}, None, "test", 0.5)[CELL.name]["reach"] == 2.0


def test_extension_rounds_are_limited(monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "fill_transitions", fake_fill(lambda slew, index: 3.0 * slew + index, calls))
    data, disable = extension_grids()
    reach = extend_axes(data, disable, {}, None, "test", 1.0)
    assert reach[CELL.name]["covered"] is False and len(calls) == MAX_EXTENSIONS + 1


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_reach_is_the_slower_data_edge(monkeypatch, slower):
    def fill(grids, settings, runner, label):
        for (_, name), (_, _, grid, _) in grids.items():
            for slew in grid.missing_rows():
                for index in grid.index_2():
                    grid.delay[(slew, index)] = 0.1
                    grid.slew[(slew, index)] = 3.0 if name.endswith(slower) else 1.0

    monkeypatch.setattr(characterise, "fill_transitions", fill)
    data, disable = extension_grids()
    edge = Edge(DATA, "rise", "fall", {})
    data[(CELL.name, edge.name)] = (CELL, edge, Grid(list(KIT_SLEWS), [(index, index * 1e-12) for index in PAIR]), [])
    assert extend_axes(data, disable, {}, None, "test", 1.0)[CELL.name]["reach"] == 3.0


def test_a_refinement_miss_above_the_cut_goes_with_the_cut_range():
    data, disable, measured = setup(POSITIVE, rows_crossing(3), POSITIVE, {"three_state_enable": 0.0021})
    grid = grid_of((data, disable), ENABLE)
    below = {"axis": "slew", "interval": 1, "kind": "delay", "slew": 0.55, "index": PAIR[0], "table": 1.0, "probe": 1.1}
    above = dict(below, interval=4, slew=13.0)
    grid.misses = [above, below]
    cuts, _ = cut_pins(data, disable, measured)
    assert cuts[(CELL.name, "TE")]["kept"] == 3.0
    assert grid.misses == [below]


def test_a_crossing_in_an_interval_above_the_cut_is_not_judged():
    # the enable delay changes sign in interval 1 and again in interval 4; both probes miss by 2.1 ps
    twice = [[0.02, 0.03] if n <= 1 or n >= 5 else [-0.02, -0.01] for n in range(len(SLOW))]
    data, disable, measured = setup(POSITIVE, twice, POSITIVE, {"three_state_enable": 0.0021})
    cuts, crossings = cut_pins(data, disable, measured)
    assert cuts[(CELL.name, "TE")]["kept"] == SLOW[1]
    verdicts = sorted((entry["slew"] > SLOW[4], entry["verdict"]) for entry in crossings)
    assert verdicts == [(False, "miss"), (False, "miss"), (True, "above the cut"), (True, "above the cut")]
