from types import SimpleNamespace

import pytest

from ensub.benches import Setting
from ensub.centres import Centre, centre_jobs, collect, main, render, worst
from ensub.checks.common import CheckError
from ensub.kit import kit_subckt
from ensub.simulation import point_counts

CELL = "sky130_fd_sc_hd__einvp_2"
Z = 0.0019   # pF
SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.004, 0.01, 0.05]
# every corner differs: delay = 100 + 200 slew + 1000 load (ns, pF) plus a cross term
DELAYS = [[0.1 + 0.2 * s + 1.0 * l + 3.0 * s * l for l in LOADS] for s in SLEWS]
SLEW_TABLE = [[2 * value for value in row] for row in DELAYS]


def library():
    tables = {name: (SLEWS, LOADS, SLEW_TABLE if "transition" in name else DELAYS)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    timings = [{"pin": "Z", "related_pin": related, "timing_type": kind, "timing_sense": sense, "tables": tables}
               for related, kind, sense in (("A", "combinational", "negative_unate"),
                                            ("TE", "three_state_enable", "positive_unate"),
                                            ("TE", "three_state_disable", "negative_unate"))]
    return {CELL: {"pins": {"A": 0.0048, "TE": 0.0039, "Z": Z}, "timings": timings}}


@pytest.fixture()
def setting(kit, config, kit_cells):
    header, _ = kit_cells
    return Setting(CELL, kit_subckt(kit, CELL).ports, "einvp_2.spice", config["corner"][0], [],
                   config["simulation"]["options"], header,
                   points=point_counts(config["simulation"], config["corner"][0]))


def test_one_deck_a_slew_interval_over_the_load_centres(kit_cells, setting):
    _, cells = kit_cells
    jobs = centre_jobs([cells[CELL]], {CELL: setting}, library(), "tt_025C_1v80")
    # A to Z rise and fall and enable rise and fall, two slew intervals each; no disable deck
    assert len(jobs) == 4 * 2
    assert {job.context["edge"].arc.timing_type for job in jobs} == {"combinational", "three_state_enable"}
    first = jobs[0].context
    assert first["slew"] == pytest.approx(0.255) and jobs[1].context["slew"] == pytest.approx(1.0)
    assert [index for index, _ in first["loads"]] == pytest.approx([0.007, 0.03])
    assert [external for _, external in first["loads"]] == pytest.approx([(0.007 - Z) * 1e-12, (0.03 - Z) * 1e-12])
    assert {job.render.setting.hold_history for job in jobs} == {"short"}


def test_collect_reads_the_table_at_the_centre_of_the_last_cell(kit_cells, setting):
    _, cells = kit_cells
    job = centre_jobs([cells[CELL]], {CELL: setting}, library(), "tt_025C_1v80")[1]   # last slew interval
    values = {"delay0": 1e-10, "slew0": 2e-10, "delay1": 8e-10, "slew1": 9e-10}
    centres = collect([job], [values], 0.5)
    last = [c for c in centres if c.column == 1]
    # bilinear at (1.0 ns, 0.03 pF): the mean of the four corners of the cell
    corners = [DELAYS[1][1], DELAYS[1][2], DELAYS[2][1], DELAYS[2][2]]
    assert last[0].model == pytest.approx(sum(corners) / 4 * 1000)
    assert last[1].model == pytest.approx(2 * sum(corners) / 4 * 1000)
    assert (last[0].measured, last[1].measured) == pytest.approx((800.0, 450.0))
    assert last[0].table.startswith("cell_") and last[1].table.endswith("_transition")


def centre(model, measured, cell=CELL):
    return Centre("tt_025C_0v60", cell, "A-Z/combinational/fall", "cell_fall", 0, 0, 1.0, 0.01, model, measured)


@pytest.mark.parametrize("model, half, beyond", [
    (102.6, True, False), (102.4, False, False), (97.4, True, False), (97.6, False, False),   # 2.5 %
    (105.1, True, True), (104.9, True, False), (94.9, True, True),                            # 5 %
])
def test_half_the_bound_and_the_bound_just_past_each_limit(model, half, beyond):
    found = centre(model, 100.0)
    assert (found.half, found.beyond) == (half, beyond)


@pytest.mark.parametrize("model, half", [(21.1, True), (20.9, False), (18.9, True), (19.1, False)])
def test_the_floor_of_half_the_bound_is_one_ps(model, half):
    assert centre(model, 20.0).half is half


def test_worst_in_both_orders():
    small = centre(101.0, 100.0)
    large = centre(96.0, 100.0)
    assert worst([small, large]) is large and worst([large, small]) is large
    with pytest.raises(CheckError):
        worst([])


def test_render_counts_each_corner():
    text = render("a test", [centre(101.0, 100.0), centre(106.0, 100.0)], [], 1)
    assert "| tt_025C_0v60 | 2 | 1 | 1 |" in text and "+6.0 %" in text


def test_a_missing_cell_and_a_missing_library_fail(kit_cells, setting, tmp_path, capsys):
    _, cells = kit_cells
    with pytest.raises(CheckError, match="not in the library"):
        centre_jobs([cells[CELL]], {CELL: setting}, {}, "tt_025C_1v80")
    project = SimpleNamespace(build=tmp_path, checks=tmp_path / "checks" / "x", workers=1,
                              config={"simulation": {"retries": 0}}, kit=None,
                              kit_cells=lambda: (kit_cells[0], [cells[CELL]]),
                              netlists=lambda found: {cell.name: "einvp_2.spice" for cell in found},
                              corners=lambda: [{"name": "tt_025C_1v80"}],
                              library=lambda corner: tmp_path / "absent.lib")
    assert main(project, SimpleNamespace(output=None, run=None)) is False
    assert "centres: FAIL" in capsys.readouterr().out
