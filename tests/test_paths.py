from types import SimpleNamespace

import pytest

from ensub import paths
from ensub.checks import paths as check_paths
from ensub.checks.paths import sdf_check, sum_check
from ensub.interp import bilinear
from ensub.paths import (CASES, PathError, PathResult, StaPath, arc_sum, parse_annotation, parse_sta, run_sta,
                         tcl_cases, worst_path)
from ensub.synth import read_netlist

CASE = CASES[0]   # data: d0 rise to q fall
OTHER = CASES[1]  # data: d0 fall to q rise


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
def test_sum_check_just_past_one_percent(scale, problems, monkeypatch):
    # the sum is scale times OpenSTA's arrival
    total, _ = arc_sum(LIBRARY, NETLIST, sum_path(), "rise")
    data = paths.Case("data", "d0", "rise", "q", "fall", ())
    sta = {("cased", data.name): sum_path(arrival=total / scale)}
    monkeypatch.setattr(check_paths, "CASES", (data,))
    rows, found = sum_check(LIBRARY, NETLIST, sta, SimpleNamespace(name="light"))
    assert len(rows) == 1
    assert len(found) == problems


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


def arrivals(value):
    found = {}
    for case in CASES:
        path = StaPath()
        path.arrival = value
        found[("open", case.name)] = path
    return found


@pytest.mark.parametrize("moved_ps, problems", [(0.49, 0), (0.51, 1), (-0.51, 1)])
def test_sdf_arrivals_just_past_half_a_picosecond(moved_ps, problems):
    before = arrivals(0.5)
    after = arrivals(0.5)
    after[("open", CASES[3].name)].arrival = 0.5 + moved_ps / 1000
    annotation = parse_annotation(ANNOTATION, NETLIST, ENABLE_PINS)
    assert len(sdf_check(before, after, annotation, SimpleNamespace(name="light"))) == problems


def test_sdf_other_unannotated_arc_is_a_problem():
    annotation = parse_annotation(ANNOTATION.replace("_3_/TE_B -> _3_/Z", "_3_/A -> _3_/Z"), NETLIST, ENABLE_PINS)
    assert sdf_check(arrivals(0.5), arrivals(0.5), annotation, SimpleNamespace(name="light"))
