import pytest

from ensub.arcs import edges
from ensub.benches import Setting
from ensub.characterise import PROBE_LOADS_PER_DECK, probe_jobs
from ensub.grids import Grid, probes
from ensub.kit import kit_subckt
from ensub.simulation import point_counts

CELL = "sky130_fd_sc_hd__einvp_2"


@pytest.fixture()
def grids(kit, config, kit_cells):
    header, cells = kit_cells
    setting = Setting(CELL, kit_subckt(kit, CELL).ports, "einvp_2.spice", config["corner"][0], [],
                      config["simulation"]["options"], header,
                   points=point_counts(config["simulation"], config["corner"][0]))
    edge = next(e for e in edges(cells[CELL]) if e.arc.timing_type == "combinational")
    grid = Grid([0.01, 0.1, 1.0], [(0.003 + 0.001 * k, (0.001 + 0.001 * k) * 1e-12) for k in range(11)])
    for slew in grid.slews:
        for index in grid.index_2():
            grid.delay[(slew, index)] = slew + index
    return {(CELL, edge.name): (cells[CELL], edge, grid, [])}, {CELL: setting}


def test_probes_of_one_slew_split_into_decks_of_at_most_eight_loads(grids):
    found, settings = grids
    key = next(iter(found))
    wanted = {key: probes(found[key][2])}
    jobs = probe_jobs(found, wanted, settings)
    assert max(len(job.context["loads"]) for job in jobs) == PROBE_LOADS_PER_DECK == 8
    # every probe is in exactly one deck, at its own slew and with its own load
    carried = [probe for job in jobs for probe in job.context["probes"]]
    assert sorted(carried, key=str) == sorted(wanted[key], key=str)
    for job in jobs:
        assert all(probe[0] == job.context["slew"] for probe in job.context["probes"])
        assert [index for index, _ in job.context["loads"]] == [probe[1] for probe in job.context["probes"]]
    # the midpoint of the first slew interval carries two edge probes and ten centres: 8 and 4
    first = [len(job.context["loads"]) for job in jobs if job.context["slew"] == pytest.approx(0.055)]
    assert sorted(first) == [4, 8]


def test_the_external_capacitor_keeps_the_axis_offset(grids):
    found, settings = grids
    key = next(iter(found))
    job, = probe_jobs(found, {key: [(0.01, 0.0055, "load", 2)]}, settings)
    assert job.context["loads"] == [(0.0055, pytest.approx(0.0035e-12))]


def test_a_later_round_simulates_only_the_points_no_earlier_round_had():
    from ensub.characterise import remembered
    calls = []

    def simulate(fresh):
        calls.append({key: [probe[:2] for probe in group] for key, group in fresh.items()})
        return {key: {probe: (probe[0] + probe[1], 0.1) for probe in group} for key, group in fresh.items()}

    known = {}
    first = remembered(known, {"k": [(1.0, 0.5, "slew", 0), (2.0, 0.5, "centre", (1, 0))]}, simulate)
    assert first["k"][(2.0, 0.5, "centre", (1, 0))] == (2.5, 0.1)
    # a point joined the slew axis: the old centre's interval number moved, the new probe is the only run
    second = remembered(known, {"k": [(1.0, 0.5, "slew", 0), (2.0, 0.5, "centre", (2, 0)),
                                      (1.5, 0.5, "slew", 1)]}, simulate)
    assert calls[1] == {"k": [(1.5, 0.5)]}
    assert second["k"][(2.0, 0.5, "centre", (2, 0))] == (2.5, 0.1)
    assert len(second["k"]) == 3
    # another grid's points are its own
    remembered(known, {"other": [(1.0, 0.5, "slew", 0)]}, simulate)
    assert calls[2] == {"other": [(1.0, 0.5)]}
