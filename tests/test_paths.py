from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub import paths
from ensub.bus import driver_pins
from ensub.checks import paths as check_paths
from ensub.checks.paths import design_section, float32_spacing_ps, judge_sdf, report, sdf_check, sum_check
from ensub.pending import parse_pending
from ensub.interp import bilinear
from ensub.libread import read_library
from ensub.paths import (CASES, DESIGN_PATHS, INVERTING_CASES, PathError, PathResult, StaPath, arc_sum,
                         case_problems, design_paths, disabled_arcs, parse_annotation, parse_sta, run_sta, tcl_cases,
                         worst_path)
from ensub.synth import map_design, read_netlist

CASE = CASES[0]   # data: d0 rise to q fall
OTHER = CASES[1]  # data: d0 fall to q rise
MAPPING_CASES = Path(__file__).resolve().parent / "cases" / "mapping"
LIBRARIES = {"tristate_bus": MAPPING_CASES / "six_cells.lib",
             "tristate_bus_inverting": MAPPING_CASES / "two_cells.lib"}


def result(sta, spice, case=CASE):
    return PathResult("tt_025C_1v80", "light", case, sta, spice)


# COMPARISON

@pytest.mark.parametrize("sta, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_path_bound_just_past_ten_percent(sta, passed):
    assert result(sta, 1.0).passed is passed


def test_worst_path_in_both_orders():
    small = result(1.02, 1.0, CASE)
    large = result(0.93, 1.0, OTHER)
    assert worst_path([small, large]) is large
    assert worst_path([large, small]) is large


def test_no_path_fails():
    with pytest.raises(PathError):
        worst_path([])


# OPENSTA OUTPUT

def sta_text(cases=(CASE, OTHER), tags=("cased",)):
    lines = ["Startpoint: d0 (input port)"]
    for tag in tags:
        for case in cases:
            end_edge = case.end_edge
            lines += [f"POINT {tag} {case.name} d0 {case.start_edge} 0.000000 0.100000",
                      f"POINT {tag} {case.name} _2_/A {case.start_edge} 0.000000 0.100000",
                      f"POINT {tag} {case.name} _2_/Z {case.start_edge} 0.154312 0.083671",
                      f"NET {tag} {case.name} bus_a 0.007124549973418215",
                      f"POINT {tag} {case.name} _3_/A {case.start_edge} 0.154312 0.083671",
                      f"POINT {tag} {case.name} _3_/Z {end_edge} 0.254330 0.350356",
                      f"NET {tag} {case.name} q 0.011592033824264943",
                      f"POINT {tag} {case.name} q {end_edge} 0.254330 0.350356",
                      f"ARRIVAL {tag} {case.name} {end_edge} 0.254330"]
    return "\n".join(lines) + "\n"


def test_sta_lines_read():
    read = parse_sta(sta_text(), (CASE, OTHER), ("cased",))
    path = read[("cased", CASE.name)]
    assert path.arrival == pytest.approx(0.25433)
    assert path.end_edge == "fall"
    assert path.nets["bus_a"] == pytest.approx(0.0071245, rel=1e-4)
    assert path.points[2] == ("_2_/Z", "rise", pytest.approx(0.154312), pytest.approx(0.083671))


@pytest.mark.parametrize("garbled", [
    "",
    sta_text().replace(f"ARRIVAL cased {CASE.name} fall 0.254330\n", ""),
    sta_text().replace("0.254330\n", "0.25433O\n", 1),
    sta_text().replace("0.154312 0.083671", "0.154312 nan", 1),
    sta_text().replace("_2_/Z rise", "_2_/Z rize", 1),
    sta_text().replace("POINT cased", "POINT cased extra", 1),
    sta_text() + f"ARRIVAL cased {CASE.name} fall 0.254330\n",
    sta_text().replace("ARRIVAL cased", "ARRIVAL open", 1),
    sta_text().replace(f"ARRIVAL cased {CASE.name} fall", f"ARRIVAL cased {CASE.name} rise"),
    "Warning: tristate_bus.v line 3, module sky130_fd_sc_hd__ebufn_2 not found.\n" + sta_text(),
    "Error: paths.tcl, 69 cased data: 2 paths from d0 rise to q fall\n",
])
def test_garbled_sta_output_fails(garbled):
    with pytest.raises(PathError):
        parse_sta(garbled, (CASE, OTHER), ("cased",))


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths.shutil, "which", lambda name: None)
    setting = paths.SETTINGS[0]
    with pytest.raises(PathError, match="sta is not on PATH"):
        run_sta("write", tmp_path / "a.lib", tmp_path / "a.v", "tristate_bus", setting, CASES, tmp_path / "a.sdf", tmp_path / "log")


def test_tcl_cases_carry_the_held_inputs():
    text = tcl_cases([CASES[2]])
    assert text.startswith("{enable:oe0_n-fall:q-fall oe0_n fall q fall {")
    assert "d0 1 " in text and "oe0_n" not in text.split("{", 2)[2]


# DESIGNS AND THEIR CASES

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return {top: map_design(library, tmp_path_factory.mktemp(top)) for top, library in LIBRARIES.items()}


@pytest.fixture
def pins(kit_cells):
    _, cells = kit_cells
    return {name: driver_pins(cell) for name, cell in cells.items()}


def test_kit_corner_design_keeps_its_eight_cases():
    assert design_paths("tristate_bus").cases is CASES
    assert [case.name for case in CASES] == [
        "data:d0-rise:q-fall", "data:d0-fall:q-rise", "enable:oe0_n-fall:q-fall", "enable:oe0_n-fall:q-rise",
        "largest:d2-rise:y-rise", "largest:d2-fall:y-fall", "smallest:d1-rise:m-fall", "smallest:d1-fall:m-rise"]


def test_unknown_design_fails():
    with pytest.raises(PathError, match="nokit_bus"):
        design_paths("nokit_bus")


@pytest.mark.parametrize("top", sorted(DESIGN_PATHS))
def test_cases_fit_the_mapped_design(mapped, pins, top):
    mapping = mapped[top]
    assert mapping.design.top == top
    timed = design_paths(top)
    for case in timed.cases:
        assert case_problems(mapping.netlist, case, pins) == []
    # every path both ways at its end, a data path to sum, and an enable path
    for path in timed.paths:
        assert sorted(case.end_edge for case in timed.cases if case.path == path) == ["fall", "rise"]
    assert "data" in timed.paths
    assert any(case.hold is not None for case in timed.cases)
    # every output and only the outputs carry a load
    for setting in timed.settings:
        assert sorted(port for port, _ in setting.loads) == sorted(mapping.netlist.outputs)


def test_inverting_enable_paths_start_on_an_enable_of_each_kind(mapped, pins):
    netlist = mapped["tristate_bus_inverting"].netlist
    started = set()
    for case in INVERTING_CASES:
        for instance in netlist.instances:
            if instance.pins.get(pins[instance.cell].enable) == case.start:
                started.add(instance.cell)
    assert started == {"sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvn_1"}


def held_case(case, **changes):
    return replace(case, held=tuple(sorted(dict(case.held, **changes).items())))


@pytest.mark.parametrize("change, problem", [
    ({"te1": 1}, "bus_b has 2 drivers on"),
    ({"te0": 0}, "bus_b has 0 drivers on"),
    ({"en_n": 1}, "m has 0 drivers on"),
    ({"nokit": 0}, "held port nokit is not an input"),
])
def test_case_that_floats_or_fights_is_a_problem(mapped, pins, change, problem):
    netlist = mapped["tristate_bus_inverting"].netlist
    found = case_problems(netlist, held_case(INVERTING_CASES[0], **change), pins)
    assert any(problem in item for item in found), found


def test_case_missing_a_held_input_is_a_problem(mapped, pins):
    netlist = mapped["tristate_bus_inverting"].netlist
    case = replace(INVERTING_CASES[0], held=tuple(item for item in INVERTING_CASES[0].held if item[0] != "d1"))
    assert case_problems(netlist, case, pins) == [f"{case.name}: input d1 is neither held nor the start port"]


def test_enable_case_holding_another_net_is_a_problem(mapped, pins):
    netlist = mapped["tristate_bus_inverting"].netlist
    case = replace(INVERTING_CASES[2], hold=("m", 1))
    assert case_problems(netlist, case, pins) == [
        f"{case.name}: held net m is not driven from the start port's enable"]


def test_case_on_an_unknown_cell_is_a_problem(mapped, pins):
    netlist = mapped["tristate_bus_inverting"].netlist
    found = case_problems(netlist, INVERTING_CASES[0], {k: v for k, v in pins.items() if "einvn" not in k})
    assert any("not a known three-state driver" in item for item in found)


def test_path_check_times_the_cases_of_the_design_it_mapped(tmp_path, monkeypatch, pins, kit_cells):
    # the first OpenSTA run is stopped once it has been handed its design and cases
    handed = []

    def stop(mode, library, netlist, top, setting, cases, sdf, log, disabled=None):
        handed.append((top, Path(netlist).name, cases, setting, disabled))
        raise PathError("stopped")

    monkeypatch.setattr(check_paths, "run_sta", stop)
    cells = list(kit_cells[1].values())
    for top, library in LIBRARIES.items():
        project = SimpleNamespace(build=tmp_path / top, library=lambda corner, library=library: library)
        with pytest.raises(PathError, match="stopped"):
            check_paths.corner_paths(project, {"name": "tt_025C_1v80"}, None, {}, None, read_library(library), pins,
                                     cells)
    assert [item[:3] for item in handed] == [("tristate_bus", "tristate_bus.v", CASES),
                                             ("tristate_bus_inverting", "tristate_bus_inverting.v", INVERTING_CASES)]
    assert [port for port, _ in handed[1][3].loads] == ["m", "q"]
    # the largest path holds te0 and oe1_n off: the einvp_2 on bus_b that m drives, and the ebufn_2 of d1
    largest = handed[0][4]["largest:d2-rise:y-rise"]
    assert len(largest) == 2 and set(largest) == set(handed[0][4]["largest:d2-fall:y-fall"])
    assert all(arc[1:] == ("A", "Z") for arc in largest)


def test_disabled_arcs_follow_each_cells_three_state_condition(kit_cells):
    cells = list(kit_cells[1].values())
    assert disabled_arcs(NETLIST, cells, (("d0", 0), ("en_n", 0), ("oe0_n", 1))) == [("_2_", "A", "Z")]
    assert disabled_arcs(NETLIST, cells, (("d0", 0), ("en_n", 1), ("oe0_n", 0))) == [("_3_", "A", "Z")]
    assert disabled_arcs(NETLIST, cells, (("d0", 0), ("en_n", 1), ("oe0_n", 1))) == [("_2_", "A", "Z"),
                                                                                  ("_3_", "A", "Z")]
    # an enable that is not held leaves its driver timed
    assert disabled_arcs(NETLIST, cells, (("d0", 0),)) == []


def test_disabled_arcs_of_an_unknown_cell_fail(kit_cells):
    cells = [kit_cells[1]["sky130_fd_sc_hd__einvn_1"]]
    with pytest.raises(PathError, match="_2_ is a sky130_fd_sc_hd__ebufn_2"):
        disabled_arcs(NETLIST, cells, (("oe0_n", 1),))


def test_tcl_cases_carry_the_disabled_arcs():
    text = tcl_cases(CASES[:1], {CASES[0].name: [("_0_", "A", "Z"), ("_7_", "A", "Z")]})
    assert text.endswith("{_0_ A Z _7_ A Z}}")
    assert tcl_cases(CASES[:1]).endswith("{}}")


# SUM OF ARCS

NETLIST = read_netlist("""module tristate_bus(d0, oe0_n, en_n, q);
  input d0;
  input oe0_n;
  input en_n;
  output q;
  wire bus_a;
  sky130_fd_sc_hd__ebufn_2 _2_ (
    .A(d0),
    .TE_B(oe0_n),
    .Z(bus_a)
  );
  sky130_fd_sc_hd__einvn_1 _3_ (
    .A(bus_a),
    .TE_B(en_n),
    .Z(q)
  );
endmodule
""")
SLEWS = [0.05, 0.1, 0.2]
LOADS = [0.002, 0.006, 0.014]


def table(base):
    # every corner differs: base + 1 * slew step + 10 * load step, in ns
    return (SLEWS, LOADS, [[base + 0.01 * i + 0.1 * j + 0.003 * i * j for j in range(3)] for i in range(3)])


def timing(sense, base):
    return {"pin": "Z", "related_pin": "A", "timing_type": "combinational", "timing_sense": sense,
            "tables": {"cell_rise": table(base), "cell_fall": table(base + 0.02),
                       "rise_transition": table(base / 2), "fall_transition": table(base / 3)}}


LIBRARY = {"sky130_fd_sc_hd__ebufn_2": {"pins": {}, "timings": [timing("positive_unate", 0.1)]},
           "sky130_fd_sc_hd__einvn_1": {"pins": {}, "timings": [timing("negative_unate", 0.3)]}}


def sum_path(end_edge="fall", arrival=None):
    path = StaPath()
    # off the grid in both axes, in the last interval of each
    path.points = [("d0", "rise", 0.0, 0.15), ("_2_/A", "rise", 0.0, 0.15), ("_2_/Z", "rise", 0.2, 0.17),
                   ("_3_/A", "rise", 0.2, 0.17), ("_3_/Z", end_edge, 0.5, 0.3), ("q", end_edge, 0.5, 0.3)]
    path.nets = {"bus_a": 0.01, "q": 0.012}
    path.end_edge = end_edge
    path.arrival = arrival
    return path


def test_arc_sum_reads_each_arc_at_the_reported_slew_and_load():
    first = bilinear(*table(0.1), 0.15, 0.01)           # ebufn_2 cell_rise
    second = bilinear(*table(0.3 + 0.02), 0.17, 0.012)  # einvn_1 cell_fall, after its inversion
    assert first == pytest.approx(0.1 + 0.01 * 1.5 + 0.1 * 1.5 + 0.003 * 1.5 * 1.5)
    total, stages = arc_sum(LIBRARY, NETLIST, sum_path(), "rise")
    assert total == pytest.approx(first + second)
    assert [stage["edge"] for stage in stages] == ["rise", "fall"]


def test_arc_sum_catches_a_swapped_edge():
    with pytest.raises(PathError, match="_3_/Z"):
        arc_sum(LIBRARY, NETLIST, sum_path(end_edge="rise"), "rise")
    with pytest.raises(PathError):
        arc_sum(LIBRARY, NETLIST, sum_path(), "fall")


@pytest.mark.parametrize("scale, problems", [(1.0099, 0), (1.0101, 1), (0.9901, 0), (0.9899, 1)])
def test_sum_check_just_past_one_percent(scale, problems):
    # the sum is scale times OpenSTA's arrival
    total, _ = arc_sum(LIBRARY, NETLIST, sum_path(), "rise")
    data = paths.Case("data", "d0", "rise", "q", "fall", ())
    sta = {("cased", data.name): sum_path(arrival=total / scale)}
    rows, found = sum_check(LIBRARY, NETLIST, sta, SimpleNamespace(name="light"), (data,), "tt_025C_1v80")
    assert len(rows) == 1 and rows[0]["corner"] == "tt_025C_1v80"
    assert len(found) == problems


def test_sum_check_without_a_data_case_fails():
    enable = paths.Case("enable", "oe0_n", "fall", "q", "fall", ())
    with pytest.raises(PathError, match="no data case"):
        sum_check(LIBRARY, NETLIST, {}, SimpleNamespace(name="light"), (enable,), "tt_025C_1v80")


# SDF

ANNOTATION = """                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             4           2           2
internal net arcs                     1           1           0
----------------------------------------------------------------
                                      5           3           2

Unannotated Arcs
 delay              _2_/TE_B -> _2_/Z
 delay              _3_/TE_B -> _3_/Z
"""
ENABLE_PINS = {"sky130_fd_sc_hd__ebufn_2": {"TE_B"}, "sky130_fd_sc_hd__einvn_1": {"TE_B"}}


def test_annotation_read():
    annotation = parse_annotation(ANNOTATION, NETLIST, ENABLE_PINS)
    assert (annotation.total, annotation.annotated, annotation.three_state, annotation.other) == (4, 2, 2, [])


def test_annotation_other_arc_is_listed():
    text = ANNOTATION.replace("_3_/TE_B -> _3_/Z", "_3_/A -> _3_/Z")
    assert parse_annotation(text, NETLIST, ENABLE_PINS).other == ["_3_/A"]


@pytest.mark.parametrize("garbled", [
    "",
    ANNOTATION.replace("cell arcs", "cell arc"),
    ANNOTATION.replace(" delay              _3_/TE_B -> _3_/Z\n", ""),
    ANNOTATION.replace("Unannotated Arcs", ""),
    ANNOTATION.replace("4           2           2", "4           3           2"),
])
def test_garbled_annotation_fails(garbled):
    with pytest.raises(PathError):
        parse_annotation(garbled, NETLIST, ENABLE_PINS)


def arrivals(value, cases=CASES):
    found = {}
    for case in cases:
        path = StaPath()
        path.arrival = value
        found[("open", case.name)] = path
    return found


def sdf_entry(before_ns, after_ns, cases=CASES, corner="tt_025C_0v40", moved_case=3):
    annotation = parse_annotation(ANNOTATION, NETLIST, ENABLE_PINS)
    before, after = arrivals(before_ns, cases), arrivals(before_ns, cases)
    after[("open", cases[moved_case].name)].arrival = after_ns
    found, problems = sdf_check(before, after, annotation, SimpleNamespace(name="light"), cases)
    assert problems == []
    return [{"corner": corner, "setting": "light", "arrivals": found}]


def rows(text):
    found, problems = parse_pending(text)
    assert problems == []
    return found


@pytest.mark.parametrize("moved_ps, verdict", [(0.49, "pass"), (0.51, "miss"), (-0.51, "miss")])
def test_sdf_arrivals_just_past_half_a_picosecond(moved_ps, verdict):
    judgements = judge_sdf(sdf_entry(0.5, 0.5 + moved_ps / 1000), [])
    assert sorted({j.verdict for j in judgements}) == sorted({"pass", verdict})
    assert [j.verdict for j in judgements].count(verdict) == (1 if verdict == "miss" else len(CASES))


def test_a_listed_sdf_miss_needs_its_row_and_figure():
    # a resolved arrival, 4 us, that moves 0.6 ps
    entry = sdf_entry(4000.0, 4000.0006)
    key = f"ensub:sdf-arrival:tt_025C_0v40/light/{CASES[3].name}"
    listed = judge_sdf(entry, rows(f"{key}   0.6 ps moved (bound 0.5 ps)\n"))
    assert [j.verdict for j in listed if j.key == key] == ["listed miss"]
    assert judge_sdf(entry, rows(f"{key}   moved after read_sdf\n"))[3].verdict == "row without a figure"
    assert [j.verdict for j in judge_sdf(entry, []) if j.key == key] == ["miss"]


@pytest.mark.parametrize("arrival_ns, spacing_ps", [(8191.99, 0.48828125), (8192.0, 0.9765625),
                                                     (75498.71, 7.8125), (0.5, 5.96e-05)])
def test_float32_spacing_just_below_and_at_the_bound(arrival_ns, spacing_ps):
    assert float32_spacing_ps(arrival_ns) == pytest.approx(spacing_ps, rel=1e-3)


RESOLUTION_ROW = "ensub:sdf-arrival:tt_025C_0v40/resolution"


def test_a_move_of_one_float_spacing_beyond_resolution_needs_the_corner_row():
    # OpenSTA gave 75498.710938 ns before read_sdf and 75498.703125 ns after at tt_025C_0v40 (2026-12-20),
    # printed with six decimals: one spacing of the 32-bit float that it holds
    entry = sdf_entry(75498.710938, 75498.703125)
    key = f"ensub:sdf-arrival:tt_025C_0v40/light/{CASES[3].name}"
    unlisted = judge_sdf(entry, [])
    assert [j.verdict for j in unlisted if j.key == key] == ["below resolution"]
    assert [j.verdict for j in unlisted if j.key == RESOLUTION_ROW] == ["resolution without a row"]
    found = judge_sdf(entry, rows(f"{RESOLUTION_ROW}   moves of one float spacing, 7.81 ps at 75.5 us\n"))
    assert {j.verdict for j in found} == {"pass", "below resolution"}
    assert [j.verdict for j in judge_sdf(entry, rows(f"{RESOLUTION_ROW}   not resolved\n"))
            if j.key == RESOLUTION_ROW] == ["row without a figure"]


@pytest.mark.parametrize("after_ns, verdict", [(75498.703125, "below resolution"), (75498.6953125, "miss"),
                                               (75498.71875, "below resolution"), (75498.7265625, "miss")])
def test_a_move_past_one_spacing_is_a_miss_in_both_directions(after_ns, verdict):
    entry = sdf_entry(75498.7109375, after_ns)
    found = judge_sdf(entry, rows(f"{RESOLUTION_ROW}   moves of one float spacing, 7.81 ps at 75.5 us\n"))
    assert [j.verdict for j in found if j.verdict != "pass"] == [verdict]


def test_the_corner_row_fails_where_every_arrival_is_resolved():
    found = judge_sdf(sdf_entry(4000.0, 4000.0), rows(f"{RESOLUTION_ROW}   7.81 ps\n"))
    assert [(j.key, j.verdict) for j in found if j.verdict != "pass"] == [(RESOLUTION_ROW, "row without a miss")]
    # a corner that was not checked keeps its row
    other = "ensub:sdf-arrival:tt_025C_0v35/resolution"
    assert all(j.verdict == "pass" for j in judge_sdf(sdf_entry(4000.0, 4000.0), rows(f"{other}   7.81 ps\n")))


def test_sdf_rows_that_name_no_miss_fail_and_other_corners_are_left_alone():
    entry = sdf_entry(0.5, 0.5)
    key = f"ensub:sdf-arrival:tt_025C_0v40/light/{CASES[3].name}"
    assert [j.verdict for j in judge_sdf(entry, rows(f"{key}   7.82 ps moved\n")) if j.key == key] == \
        ["row without a miss"]
    stray = "ensub:sdf-arrival:tt_025C_0v40/light/nokit:case"
    assert judge_sdf(entry, rows(f"{stray}   7.82 ps moved\n"))[-1].verdict == "row without an arrival"
    other = "ensub:sdf-arrival:tt_025C_0v35/light/nokit:case"
    assert all(j.verdict == "pass" for j in judge_sdf(entry, rows(f"{other}   7.82 ps moved\n")))


def test_sdf_round_trip_reads_the_cases_it_is_given():
    judgements = judge_sdf(sdf_entry(0.5, 0.5 + 0.51 / 1000, INVERTING_CASES, moved_case=5), [])
    assert len(judgements) == len(INVERTING_CASES)
    assert [j.key.split("/")[-1] for j in judgements if j.verdict == "miss"] == [INVERTING_CASES[5].name]


def test_sdf_other_unannotated_arc_is_a_problem():
    annotation = parse_annotation(ANNOTATION.replace("_3_/TE_B -> _3_/Z", "_3_/A -> _3_/Z"), NETLIST, ENABLE_PINS)
    assert sdf_check(arrivals(0.5), arrivals(0.5), annotation, SimpleNamespace(name="light"), CASES)[1]


# REPORT

def used(corner, top, counts):
    return {"corner": corner, "design": f"synth/{top}.v", "top": top, "counts": counts,
            "paths": design_paths(top).paths}


def test_report_names_the_design_of_each_corner():
    designs = [used("tt_025C_1v80", "tristate_bus", {"sky130_fd_sc_hd__ebufn_2": 2}),
               used("tt_025C_0v80", "tristate_bus_inverting",
                    {"sky130_fd_sc_hd__einvn_1": 1, "sky130_fd_sc_hd__einvp_2": 3})]
    text = design_section(designs)
    assert "| tt_025C_1v80 | synth/tristate_bus.v | 2 ebufn_2 |" in text
    assert "| tt_025C_0v80 | synth/tristate_bus_inverting.v | 1 einvn_1, 3 einvp_2 |" in text
    assert "Paths of synth/tristate_bus_inverting.v:" in text and "- stage: en_n falling" in text
    assert "Settings of synth/tristate_bus_inverting.v: light: input slew 100 ps, loads m 5 fF, q 10 fF" in text
    results = [PathResult("tt_025C_0v80", "light", INVERTING_CASES[0], 1.02, 1.0),
               PathResult("tt_025C_0v80", "light", INVERTING_CASES[2], 0.95, 1.0)]
    whole = report("nokit run", results, [], [], designs[1:])
    assert "| tt_025C_0v80 | synth/tristate_bus_inverting.v |" in whole
    assert "Largest error: -5.0 % (tt_025C_0v80 light enable:te0-rise:q-fall)" in whole


def test_measure_delay_starts_before_an_edge_after_a_millisecond_hold():
    import re
    from types import SimpleNamespace
    from ensub.paths import measure_lines

    header = SimpleNamespace(attributes={"input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0})
    case = SimpleNamespace(start="oe0_n", start_edge="fall")
    edge_start = 0.00142259692269
    lines = measure_lines([("arrival", "q", "rise")], case, edge_start - 1e-12, header, 0.35)
    delays = [float(v) for v in re.findall(r"td=([0-9.e+-]+)", lines[0])]
    assert len(delays) == 2 and all(edge_start - 2e-12 < td < edge_start for td in delays)
    assert lines[1] == "echo ENSUB arrival $&arrival"
