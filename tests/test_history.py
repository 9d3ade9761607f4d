import dataclasses
import json
import re
from pathlib import Path

import pytest

from ensub.arcs import edges
from ensub.benches import Point, Setting, edge_start, transition_deck
from ensub.characterise import transition_job
from ensub.checks.common import CheckError
from ensub.checks.history import (FIXED, ROW_KEY, HistoryPoint, collect, failed, furthest, history_points, judge, main,
                                  slowest)
from ensub.kit import kit_subckt
from ensub.pending import parse_pending
from ensub.runner import EDGE_START, TIME_UNIT
from ensub.spice import expand_section, run_deck
from ensub.simulation import point_counts

CELL = "sky130_fd_sc_hd__einvp_2"
CORNER = "tt_025C_1v80"
RUNG = "tt_025C_0v80"
NETLIST = Path(__file__).resolve().parent / "cases" / "bus" / "einvp_2_magic.spice"
Z_CAPACITANCE = 0.00186   # pF
KNOWN = FIXED[0]          # einvp_2 TE-Z fall at 1.302 ns, 5.229 fF


def point(long, table, region="slow-light", corner=CORNER, edge="fall", kind="delay"):
    return HistoryPoint(corner, "einvp_2", "TE-Z", edge, region, 1.5, 0.0029373, table, long, kind)


# BOUND

@pytest.mark.parametrize("long, table, beyond", [
    (100.0, 94.9, True), (100.0, 95.1, False),   # 5 % of the long hold
    (20.0, 17.9, True), (20.0, 18.1, False),     # 2 ps floor
])
def test_bound_just_past_each_limit(long, table, beyond):
    assert point(long, table).beyond is beyond


@pytest.mark.parametrize("long, table, beyond", [
    (100.0, 94.9, True), (100.0, 95.1, False), (100.0, 105.1, True), (100.0, 104.9, False),   # 5 %, both ways
    (20.0, 17.9, True), (20.0, 18.1, False), (20.0, 22.1, True), (20.0, 21.9, False),         # 2 ps floor
])
def test_slew_bound_just_past_each_limit_in_both_directions(long, table, beyond):
    assert point(long, table, kind="slew").beyond is beyond


def test_slew_key_and_row():
    slew = point(100.0, 121.6, "3475ns-3.033fF", kind="slew")
    assert slew.key == "ensub:history:tt_025C_1v80/einvp_2/TE-Z/fall/3475ns-3.033fF/slew"
    assert ROW_KEY.fullmatch(slew.key)
    delay = point(100.0, 121.6, "3475ns-3.033fF")
    judgements = judge([slew, delay], rows_of(f"{slew.key}   +21.6 % (table 121.6 ps, long hold 100 ps)"),
                       {(CORNER, "einvp_2")})
    assert verdicts(judgements) == {slew.key: "listed miss", delay.key: "pass"}


def test_furthest_slew_in_both_orders_and_either_sign():
    near = point(100.0, 104.0, "fast-light", kind="slew")
    far = point(100.0, 121.6, "known", kind="slew")
    below = point(100.0, 85.0, "slow-heavy", kind="slew")
    assert furthest([near, far]) is far and furthest([far, near]) is far
    assert furthest([near, below]) is below and furthest([below, near]) is below
    assert furthest([far, point(500.0, 100.0)]) is far        # delays are not slews
    with pytest.raises(CheckError):
        furthest([point(500.0, 100.0)])
    with pytest.raises(CheckError):
        slowest([far])


def test_faster_long_hold_passes():
    assert not point(30.0, 40.0).beyond
    assert judge([point(30.0, 40.0)], [], {(CORNER, "einvp_2")})[0].verdict == "pass"


def test_slowest_in_both_orders():
    small = point(36.0, 35.0, "fast-light")
    large = point(43.9, 35.2, "known")
    assert slowest([small, large]) is large
    assert slowest([large, small]) is large


# JUDGEMENT

def rows_of(*lines):
    rows, problems = parse_pending("".join(f"{line}\n" for line in lines))
    assert not problems
    return rows


def verdicts(judgements):
    return {j.key: j.verdict for j in judgements}


def test_listed_and_unlisted_misses():
    listed = point(43.9, 35.2, "known")
    unlisted = point(43.9, 35.2, "slow-heavy")
    judgements = judge([listed, unlisted], rows_of(f"{listed.key}   43.9 ps after the DC hold"),
                       {(CORNER, "einvp_2")})
    assert verdicts(judgements) == {listed.key: "listed miss", unlisted.key: "miss"}
    assert [j.key for j in failed(judgements)] == [unlisted.key]


def test_row_without_a_figure_fails():
    miss = point(43.9, 35.2, "known")
    judgements = judge([miss], rows_of(f"{miss.key}   slower after a long hold"), {(CORNER, "einvp_2")})
    assert [j.verdict for j in failed(judgements)] == ["row without a figure"]


def test_stale_row_and_row_without_a_point_fail():
    ok = point(35.5, 35.2, "fast-light")
    absent = "ensub:history:tt_025C_1v80/einvp_2/TE-Z/fall/middle"
    judgements = judge([ok], rows_of(f"{ok.key}   36 ps", f"{absent}   40 ps"), {(CORNER, "einvp_2")})
    assert verdicts(judgements) == {ok.key: "row without a miss", absent: "row without a point"}
    assert len(failed(judgements)) == 2


def test_rows_of_a_corner_or_cell_not_run_are_left_alone():
    ok = point(35.5, 35.2)
    other_corner = point(50.0, 35.2, corner=RUNG).key
    other_cell = "ensub:history:tt_025C_1v80/einvn_1/TE_B-Z/rise/fast-light"
    judgements = judge([ok], rows_of(f"{other_corner}   50 ps", f"{other_cell}   50 ps"), {(CORNER, "einvp_2")})
    assert [(j.key, j.verdict) for j in judgements] == [(ok.key, "pass")]


@pytest.mark.parametrize("key", ["ensub:history:tt_025C_1v80/einvp_2",
                                 "ensub:history:tt_025C_1v80/einvp_2/TE-Z/up/known"])
def test_garbled_row_fails(key):
    judgements = judge([point(35.5, 35.2)], rows_of(f"{key}   40 ps"), {(CORNER, "einvp_2")})
    assert [(j.key, j.verdict) for j in failed(judgements)] == [(key, "unreadable row")]


# DECKS

def table_of(timing, scale):
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        shape = timing.tables[name]
        tables[name] = (list(shape.index_1), list(shape.index_2),
                        [[scale * (1 + row + 0.1 * column) * (2 if "transition" in name else 1)
                          for column in range(len(shape.index_2))] for row in range(len(shape.index_1))])
    return tables


def written(cell):
    """A library with the kit's enable axes and made-up values, as read_library gives it."""
    timing = next(t for t in cell.timings if t.timing_type == "three_state_enable")
    pins = {name: Z_CAPACITANCE if name == "Z" else 0.002 for name in cell.pins}
    return {cell.name: {"pins": pins, "directions": {},
                   "timings": [{"pin": "Z", "related_pin": timing.related_pin, "timing_type": timing.timing_type,
                                "timing_sense": timing.timing_sense, "tables": table_of(timing, 0.01)}]}}


@pytest.fixture()
def setting(kit, config, kit_cells):
    header, _ = kit_cells
    corner = config["corner"][0]
    return Setting(CELL, kit_subckt(kit, CELL).ports, str(NETLIST), corner,
                   expand_section(str(kit.models), corner["process"]), config["simulation"]["options"], header,
                   points=point_counts(config["simulation"], config["corner"][0]))


def pwl(text, source):
    values = [float(v) for v in re.search(rf"^{source} .*pwl\(([^)]*)\)", text, re.M).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def test_points_at_table_corners_and_the_known_point(setting, kit_cells):
    _, cells = kit_cells
    library = written(cells[CELL])
    jobs = history_points([cells[CELL]], {CELL: setting}, library, CORNER, CORNER)
    corners = [["fast-light", "fast-heavy"], ["slow-light", "slow-heavy"]]
    assert [job.context["regions"] for job in jobs] == corners * 2 + [["1.302ns-5.229fF"]]
    known = jobs[-1].context
    assert (known["edge"], known["slew"], known["loads"][0][0]) == (KNOWN.edge, KNOWN.slew, KNOWN.index)
    assert known["loads"][0][1] == pytest.approx((KNOWN.index - Z_CAPACITANCE) * 1e-12)
    index_1, index_2, values = library[CELL]["timings"][0]["tables"]["cell_fall"]
    assert jobs[3].context["table"] == pytest.approx([values[-1][0] * 1000, values[-1][-1] * 1000])
    assert values[-2][0] * 1000 < known["table"][0] < values[-1][-1] * 1000
    # the transition table is read at the same points
    slews = library[CELL]["timings"][0]["tables"]["fall_transition"][2]
    assert jobs[3].context["table_slew"] == pytest.approx([slews[-1][0] * 1000, slews[-1][-1] * 1000])
    # only the kit corner gets the known point
    assert len(history_points([cells[CELL]], {CELL: setting}, library, RUNG, CORNER)) == 4


def test_a_fixed_point_of_a_rung_runs_at_that_rung_only(setting, kit_cells):
    _, cells = kit_cells
    library = written(cells[CELL])
    rung = "tt_025C_0v50"
    regions = [job.context["regions"] for job in history_points([cells[CELL]], {CELL: setting}, library, rung,
                                                                 CORNER)]
    assert regions.count(["5.038ns-8.425fF"]) == 1 and len(regions) == 5
    at_kit = [job.context["regions"] for job in history_points([cells[CELL]], {CELL: setting}, library, CORNER, CORNER)]
    assert ["5.038ns-8.425fF"] not in at_kit and len(at_kit) == 5
    assert {fixed.corner for fixed in FIXED} == {None, "tt_025C_0v50", "tt_025C_0v60", "tt_025C_0v35"}


def test_collect_gives_a_delay_and_a_derated_slew_per_load(setting, kit_cells):
    _, cells = kit_cells
    jobs = history_points([cells[CELL]], {CELL: setting}, written(cells[CELL]), CORNER, CORNER)[:1]
    values = [{"delay0": 50e-12, "slew0": 100e-12, "delay1": 70e-12, "slew1": 300e-12}]   # s, as ngspice gives them
    points = collect(jobs, values, 0.5)
    assert [(p.region, p.kind) for p in points] == [("fast-light", "delay"), ("fast-light", "slew"),
                                                    ("fast-heavy", "delay"), ("fast-heavy", "slew")]
    assert [p.long for p in points] == pytest.approx([50.0, 50.0, 70.0, 150.0])
    assert points[1].table == pytest.approx(jobs[0].context["table_slew"][0])


def test_each_fixed_point_runs_on_its_own_cell_and_edge(kit, config, kit_cells):
    header, cells = kit_cells
    name = "sky130_fd_sc_hd__einvn_4"
    setting = Setting(name, kit_subckt(kit, name).ports, "einvn_4.spice", config["corner"][0], [],
                      config["simulation"]["options"], header,
                   points=point_counts(config["simulation"], config["corner"][0]))
    jobs = history_points([cells[name]], {name: setting}, written(cells[name]), CORNER, CORNER)
    fixed = [job.context for job in jobs if job.context["regions"] == ["0.1015ns-6.918fF"]]
    assert [(c["arc"], c["edge"], c["slew"], c["loads"][0][0]) for c in fixed] == [("TE_B-Z", "rise", 0.1015, 0.006918)]
    assert len(jobs) == 5
    assert ROW_KEY.fullmatch(f"ensub:history:{CORNER}/einvn_4/TE_B-Z/rise/0.1015ns-6.918fF")


def test_missing_cell_fails_and_a_left_out_arc_is_named(setting, kit_cells, capsys):
    _, cells = kit_cells
    with pytest.raises(CheckError, match="not in the library"):
        history_points([cells[CELL]], {CELL: setting}, {}, CORNER, CORNER)
    library = written(cells[CELL])
    library[CELL]["timings"] = []
    assert history_points([cells[CELL]], {CELL: setting}, library, CORNER, CORNER) == []
    assert "three_state_enable/rise is left out of the library" in capsys.readouterr().out


def test_checked_points_use_the_dc_hold(setting, kit_cells):
    _, cells = kit_cells
    jobs = history_points([cells[CELL]], {CELL: setting}, written(cells[CELL]), CORNER, CORNER)
    assert setting.hold_history == "short"
    assert {job.render.setting.hold_history for job in jobs} == {"dc"}


@pytest.mark.parametrize("history", ["dc", "short"])
def test_deck_holds_z_from_the_operating_point_only_with_dc(setting, kit_cells, history):
    _, cells = kit_cells
    edge = next(e for e in edges(cells[CELL]) if e.arc.timing_type == "three_state_enable" and e.output_edge == "fall")
    text = transition_deck(dataclasses.replace(setting, hold_history=history), edge, KNOWN.slew,
                           [Point(0, 3e-15, 2e-9)], EDGE_START, TIME_UNIT)
    control = pwl(text, "vhold_control")
    levels = [level for _, level in pwl(text, "vin")]
    start = edge_start(edge, setting.corner, EDGE_START, history)
    assert control[-2:] == [(pytest.approx(start), 1.0), (pytest.approx(start + 1e-13), 0.0)]
    if history == "dc":
        assert start == EDGE_START
        assert control[0] == (0.0, 1.0)           # switch closed from the operating point on
        assert levels == sorted(levels)           # one ramp, no disable pulse before it
    else:
        assert start > EDGE_START
        assert control[0] == (0.0, 0.0)
        assert levels[0] == setting.vdd and levels[2] == 0.0 and levels[-1] == setting.vdd


@pytest.mark.spice
def test_known_point_is_slower_after_the_dc_hold(setting, kit_cells, tmp_path):
    _, cells = kit_cells
    edge = next(e for e in edges(cells[CELL]) if e.arc.timing_type == "three_state_enable" and e.output_edge == "fall")
    load = [(KNOWN.index, (KNOWN.index - Z_CAPACITANCE) * 1e-12)]
    delays = {}
    for history in ("dc", "short"):
        job = transition_job(cells[CELL], dataclasses.replace(setting, hold_history=history), edge, KNOWN.slew, load,
                             {})
        delays[history] = run_deck(job.render(), tmp_path / history)["delay0"] / TIME_UNIT * 1000
    long = HistoryPoint(CORNER, "einvp_2", "TE-Z", "fall", "known", KNOWN.slew, KNOWN.index, delays["short"],
                        delays["dc"])
    assert long.beyond, delays


class Project:
    """Enough of ensub.cli.Project for main() on one corner whose library is absent."""

    def __init__(self, folder, kit_cells, corner):
        self.build = folder / "build"
        self.checks = self.build / "checks" / "ci"
        self.workers = 1
        self.config = {"simulation": {"retries": 0}}
        self.header, cells = kit_cells
        self.cells = [cells[CELL]]
        self.corner = corner

    def kit_cells(self):
        return self.header, self.cells

    def netlists(self, cells):
        return {cell.name: NETLIST for cell in cells}

    def kit_corner(self):
        return self.corner

    def corners(self):
        return [self.corner]

    def library(self, corner):
        return self.build / "lib" / f"ensub__{corner['name']}.lib"


def test_missing_library_fails(tmp_path, kit_cells, config, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    project = Project(tmp_path, kit_cells, config["corner"][0])
    arguments = type("Arguments", (), {"output": None, "run": None})()
    assert main(project, arguments, pending) is False
    report = json.loads((project.checks / "history.json").read_text())
    assert report["points"] == [] and "library missing" in report["failures"][0]
    assert capsys.readouterr().out.splitlines()[-1] == "check history: FAIL"
