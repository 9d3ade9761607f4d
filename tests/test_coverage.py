import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.checks.coverage import judge_cuts, judge_rungs, main
from ensub.pending import gives_figure, parse_pending
from ensub.kit import Cell, TableShape, Timing

CASES = Path(__file__).parent / "cases" / "coverage"
CELL = "sky130_fd_sc_hd__einvp_2"
KIT_CORNER = "tt_025C_1v80"
LOW_CORNER = "tt_025C_0v50"
DISABLE_ROW = f"ensub:absent:{CELL}/{LOW_CORNER}/TE-Z/three_state_disable"
PASSING = json.dumps({"checks": {"reference": {"status": "pass", "items": []}}})
FULL = CASES / "full.lib"
NO_DISABLE = CASES / "no_disable.lib"


def kit_cell():
    shape = TableShape("del_1_7_7", [0.01, 1.5], [0.0005, 0.2])
    full = {name: shape for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    timings = [Timing("Z", "A", "combinational", "negative_unate", dict(full)),
               Timing("Z", "TE", "three_state_enable", "positive_unate", dict(full)),
               Timing("Z", "TE", "three_state_disable", "negative_unate",
                      {"cell_rise": shape, "cell_fall": shape, "rise_transition": None, "fall_transition": None})]
    return Cell(CELL, 8.75, [], {}, timings, [], {})


def run(tmp_path, libraries, pending="", report=PASSING):
    """main on a two-corner project; a library of None and a report of None are missing files."""
    config = {"kit": {"liberty": f"sky130_fd_sc_hd__{KIT_CORNER}.lib"}}
    corners = [{"name": KIT_CORNER}, {"name": LOW_CORNER}]
    project = SimpleNamespace(config=config, build=tmp_path / "build", checks=tmp_path / "build" / "checks" / "ci",
                              corners=lambda: corners,
                              kit_cells=lambda: (None, [kit_cell()]),
                              library=lambda corner: libraries[corner["name"]] or tmp_path / "missing.lib")
    (tmp_path / "pending").write_text(pending)
    if report is not None:
        (tmp_path / "report.json").write_text(report)
    return main(project, SimpleNamespace(report=tmp_path / "report.json"), tmp_path / "pending")


COMPLETE = {KIT_CORNER: FULL, LOW_CORNER: FULL}


# ROWS

@pytest.mark.parametrize("reason, gives", [
    ("worst 38 % of the bound", True), ("12.5ps over", True), ("the disable bench failed", True),
    ("TE fall fails to settle", True), ("not built yet", False), ("issue 6 case 3", False)])
def test_gives_figure(reason, gives):
    assert gives_figure(reason) == gives


def test_unparsed_pending_lines():
    rows, problems = parse_pending("# note\n\nkit:arcs:x   reason\nensub:absent:lonely\nensub:absent:a/b/c  bad form\n")
    assert [row.key for row in rows] == ["kit:arcs:x"]
    assert len(problems) == 2


def test_unparsed_pending_line_fails(tmp_path):
    assert not run(tmp_path, COMPLETE, "ensub:absent:lonely\n")


# ABSENT PARTS

@pytest.mark.parametrize("pending, passed", [
    (f"{DISABLE_ROW}   disable bench: worst 38 % of the 5 % bound\n", True),
    (f"{DISABLE_ROW}   disable bench failed on TE fall\n", True),
    ("", False),
    (f"{DISABLE_ROW}   not built yet\n", False)])
def test_absent_arc_needs_a_row_with_a_figure(tmp_path, pending, passed):
    assert run(tmp_path, {KIT_CORNER: FULL, LOW_CORNER: NO_DISABLE}, pending) == passed


def test_absent_arc_at_the_kit_corner_fails_even_with_a_row(tmp_path):
    pending = f"ensub:absent:{CELL}/{KIT_CORNER}/TE-Z/three_state_disable   worst 38 % of the bound\n"
    assert not run(tmp_path, {KIT_CORNER: NO_DISABLE, LOW_CORNER: FULL}, pending)


@pytest.mark.parametrize("pending, passed", [
    ("", False),
    (f"ensub:absent:{LOW_CORNER}   ladder corner failed to converge below 0.6 V\n", True),
    (f"kit:liberty:{LOW_CORNER}/present   no ladder yet\n", False)])
def test_missing_library_of_a_corner(tmp_path, pending, passed):
    assert run(tmp_path, {KIT_CORNER: FULL, LOW_CORNER: None}, pending) == passed


def test_complete_libraries_pass_and_are_recorded(tmp_path):
    assert run(tmp_path, COMPLETE)
    written = json.loads((tmp_path / "build" / "checks" / "ci" / "coverage.json").read_text())
    assert len(written["found"]) == len(written["expected"]) == 2 * (1 + 1 + 3 + 12)
    assert written["failures"] == []


def test_unreadable_library_fails(tmp_path):
    (tmp_path / "broken.lib").write_text('library ("x") { cell ("y") {')
    assert not run(tmp_path, {KIT_CORNER: FULL, LOW_CORNER: tmp_path / "broken.lib"})


# REFERENCE CHECK

@pytest.mark.parametrize("report, passed", [
    ({"checks": {"reference": {"status": "pass"}}}, True),
    ({"checks": {"reference": {"status": "N/A"}}}, False),
    ({"checks": {"reference": {"status": "fail"}}}, False),
    ({"checks": {"liberty": {"status": "pass"}}}, False)])
def test_reference_status(tmp_path, report, passed):
    assert run(tmp_path, COMPLETE, report=json.dumps(report)) == passed


def test_garbled_report_fails(tmp_path):
    assert not run(tmp_path, COMPLETE, report="{checks: reference")


def test_missing_report_fails(tmp_path):
    assert not run(tmp_path, COMPLETE, report=None)


# RUNGS AND CUTS

UNBUILT = "tt_025C_0v40"
BUILT = ["tt_025C_1v28", LOW_CORNER]


def rows_of(text):
    rows, problems = parse_pending(text)
    assert problems == []
    return rows


@pytest.mark.parametrize("pending, failure", [
    ("", f"rung {UNBUILT} is listed, not built, and has no ensub:ladder:{UNBUILT} row"),
    (f"ensub:ladder:{UNBUILT}   outside the CI budget, 0.40 V decks take 40 min\n", None),
    (f"ensub:ladder:{UNBUILT}   outside the CI budget\nensub:ladder:{LOW_CORNER}   not built\n",
     f"ensub:ladder:{LOW_CORNER} (line 2) names a rung that this configuration builds"),
    (f"ensub:ladder:{UNBUILT}   not built yet\nensub:ladder:tt_025C_0v41   not built yet\n",
     "ensub:ladder:tt_025C_0v41 (line 2) names no listed rung")])
def test_judge_rungs(pending, failure):
    assert judge_rungs([UNBUILT], BUILT, rows_of(pending)) == ([] if failure is None else [failure])


CUT = {"kept": 3.49287, "arc": "TE-Z/three_state_enable/fall", "top": 18.6125,
       "miss": {"slew": 5.2, "table": 0.0, "probe": 0.0031}}
CUTS = {(LOW_CORNER, CELL): {"TE": CUT}}
CUT_ROW = f"ensub:cut:{LOW_CORNER}/{CELL}/TE"


@pytest.mark.parametrize("pending, failure", [
    (f"{CUT_ROW}   enable fall crossing at 5.2 ns misses by 3.1 ps\n", None),
    ("", "is not listed"),
    (f"{CUT_ROW}   slow slews are cut\n", "gives no measured figure"),
    (f"{CUT_ROW}   misses by 3.1 ps\nensub:cut:{LOW_CORNER}/{CELL}/A   misses by 2.4 ps\n", "names no cut"),
    (f"{CUT_ROW}   misses by 3.1 ps\nensub:cut:tt_025C_0v35/{CELL}/TE   misses by 2.4 ps\n", None)])
def test_judge_cuts(pending, failure):
    found = judge_cuts(CUTS, rows_of(pending))
    if failure is None:
        assert found == []
    else:
        assert len(found) == 1 and failure in found[0]


def test_a_cut_row_of_a_cell_that_ran_without_cuts_fails():
    found = judge_cuts({(LOW_CORNER, CELL): {}}, rows_of(f"{CUT_ROW}   misses by 3.1 ps\n"))
    assert len(found) == 1 and "names no cut" in found[0]


def test_a_garbled_cut_row_is_named():
    found = judge_cuts(CUTS, rows_of(f"{CUT_ROW}   misses by 3.1 ps\nensub:cut:{LOW_CORNER}   misses by 2 ps\n"))
    assert len(found) == 1 and f"ensub:cut:{LOW_CORNER} (line 2)" in found[0]


# THE FULL CONFIGURATION

def full_rungs(lowest_built=None):
    """The kit corner and the rungs of configs/ensub.toml, with the listed rungs that lowest_built leaves out."""
    from ensub.cli import load_config
    from ensub.ladder import built_supplies, corner_name, listed_supplies

    config = load_config(Path(__file__).resolve().parents[1] / "configs" / "ensub.toml")
    if lowest_built is not None:
        config["ladder"]["lowest_built"] = lowest_built
    settings = config["ladder"]
    top = 1.28
    name = lambda vdd: corner_name(settings["process"], settings["temp"], vdd)
    built = [name(vdd) for vdd in built_supplies(config, top)]
    unbuilt = [name(vdd) for vdd in listed_supplies(config, top) if name(vdd) not in built]
    return config, built, unbuilt


def run_full(tmp_path, missing=(), lowest_built=None, pending=""):
    config, built, unbuilt = full_rungs(lowest_built)
    corners = [{"name": KIT_CORNER}] + [{"name": name} for name in built]
    project = SimpleNamespace(config=dict(config, kit={"liberty": f"sky130_fd_sc_hd__{KIT_CORNER}.lib"}),
                              build=tmp_path / "build", checks=tmp_path / "build" / "checks" / "ci",
                              corners=lambda: corners, unbuilt_rungs=lambda: unbuilt,
                              kit_cells=lambda: (None, [kit_cell()]),
                              library=lambda corner: tmp_path / "missing.lib" if corner["name"] in missing else FULL)
    (tmp_path / "pending").write_text(pending)
    (tmp_path / "report.json").write_text(PASSING)
    return main(project, SimpleNamespace(report=tmp_path / "report.json"), tmp_path / "pending"), corners


def test_the_full_configuration_builds_every_listed_rung(tmp_path):
    _, built, unbuilt = full_rungs()
    assert unbuilt == [] and len(built) == 10 and built[-1] == "tt_025C_0v35"
    passed, corners = run_full(tmp_path)
    assert passed and len(corners) == 11


@pytest.mark.parametrize("pending, passed", [
    ("", False),
    ("ensub:absent:tt_025C_0v45   the rung's characterisation failed at 12 points\n", True),
    ("ensub:absent:tt_025C_0v45   not built yet\n", False)])
def test_the_full_configuration_with_one_absent_rung(tmp_path, pending, passed):
    assert run_full(tmp_path, missing={"tt_025C_0v45"}, pending=pending)[0] == passed


@pytest.mark.parametrize("pending, passed", [
    ("", False),
    ("ensub:ladder:tt_025C_0v35   not built yet: the lowest rung is left for a later issue\n", True)])
def test_the_full_configuration_with_one_rung_not_built(tmp_path, pending, passed):
    assert run_full(tmp_path, lowest_built=0.40, pending=pending)[0] == passed
