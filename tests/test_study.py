import json
import math

import pytest

from ensub import study, studyreport
from ensub.study import StudyError, Table

VT = 0.025693   # 25 C
V1, V2 = 0.50, 0.40
SLEWS = [0.01, 1.0, 100.0]
LOADS = [0.002, 0.02, 0.2]
FIGURES = {"nfet_01v8": {"vth_cc": 0.694, "m": 1.83, "dibl": 0.054,
                         "window": {"vdd1": 0.5, "vdd2": 0.4, "m": 1.5, "dibl": 0.06}},
           "pfet_01v8_hvt": {"vth_cc": 0.897, "m": 2.63, "dibl": 0.073,
                             "window": {"vdd1": 0.5, "vdd2": 0.4, "m": 1.6, "dibl": 0.05}}}


def grid(function, slews=SLEWS, loads=LOADS):
    return Table(slews, loads, [[function(s, c) for c in loads] for s in slews])


def line(s, c):
    return 10.0 + 500.0 * c + 0.01 * s   # ns, every corner different


# HAND CALCULATION

def test_two_points_by_hand():
    # tau2 / tau1 = 12 at both points: ln 12 = 2.484907, step = 0.1 / (2 x 0.025693) = 1.946055
    first = Table([0.01, 1.0], [0.002, 0.02], [[100.0, 200.0], [110.0, 220.0]])
    second = Table([0.01, 1.0], [0.002, 0.02], [[1200.0, 2400.0], [1320.0, 2640.0]])
    pairs, excluded = study.common_points(first, second)
    assert len(pairs) == 4 and excluded == 0
    slope11 = study.fit_slope(pairs, V1, V2, VT, False)
    slope13 = study.fit_slope(pairs, V1, V2, VT, True)
    assert slope11 == pytest.approx(2.484907 / 1.946055, rel=1e-5)                      # 1.27690
    assert slope13 == pytest.approx((2.484907 - math.log(0.8)) / 1.946055, rel=1e-5)     # 1.39156
    # swapped rungs give a negative slope, a factor 2 is far outside the tolerance
    swapped, _ = study.common_points(second, first)
    assert study.fit_slope(swapped, V1, V2, VT, False) == pytest.approx(-1.27690, rel=1e-4)


def test_ratios_by_hand():
    # Eq. 11 with lambda/m 1.2: exp(1.2 x 1.946055) = 10.3323; Eq. 13 is 0.8 times that
    assert study.eq11(1.2, V1, V2, VT) == pytest.approx(10.3323, rel=1e-4)
    assert study.eq13(1.2, V1, V2, VT) == pytest.approx(8.26584, rel=1e-4)
    # zero-fit with m 1.5 and eta 0.06: 0.8 exp(1.06 x 0.1 / (1.5 x 0.025693)) = 0.8 x exp(2.750425)
    assert study.zero_fit(1.5, 0.06, V1, V2, VT) == pytest.approx(12.5194, rel=1e-4)


def test_eq10_by_hand_and_where_its_bracket_is_negative():
    # lambda 1.8, m 1.5: the bracket is (lambda V + m VT) (1/2 - exp(-x/2) - exp(-x)), x = lambda V / (m VT)
    lam, m = 1.8, 1.5
    high = (lam * V1 + m * VT) * (0.5 - math.exp(-lam * V1 / (2 * m * VT)) - math.exp(-lam * V1 / (m * VT)))
    low = (lam * V2 + m * VT) * (0.5 - math.exp(-lam * V2 / (2 * m * VT)) - math.exp(-lam * V2 / (m * VT)))
    assert study.eq10(lam, m, V1, V2, VT) == pytest.approx(V1 * low / (V2 * high), rel=1e-12)
    assert study.eq10(lam, m, V1, V2, VT) == pytest.approx(1.0101, rel=1e-3)
    # the paper's lambda 0.1 with m 1: the bracket is negative, so there is no ratio
    assert study.eq10(0.1, 1.0, V1, V2, VT) is None


# SYNTHETIC TABLES

@pytest.mark.parametrize("slope", [0.9, 1.3])
def test_an_eq13_table_gives_its_slope_back(slope):
    first = grid(line)
    second = grid(lambda s, c: line(s, c) * study.eq13(slope, V1, V2, VT))
    pairs, _ = study.common_points(first, second)
    assert study.fit_slope(pairs, V1, V2, VT, True) == pytest.approx(slope, rel=1e-9)


def test_an_eq11_table_is_not_an_eq13_table():
    first = grid(line)
    second = grid(lambda s, c: line(s, c) * study.eq11(1.2, V1, V2, VT))
    pairs, _ = study.common_points(first, second)
    assert study.fit_slope(pairs, V1, V2, VT, False) == pytest.approx(1.2, rel=1e-9)
    # Eq. 13 must absorb ln(1/0.8) / step = 0.1147 more
    assert study.fit_slope(pairs, V1, V2, VT, True) == pytest.approx(1.2 + math.log(1.25) / 1.946055, rel=1e-5)
    assert abs(study.fit_slope(pairs, V1, V2, VT, True) - 1.2) > 0.1


def time_scaled(first_slews, slews, ratio):
    first = grid(line, slews=first_slews)
    second = grid(lambda s, c: ratio * line(s / ratio, c), slews=slews)
    return first, second


def test_a_table_scaled_in_time_gives_its_slope_back():
    # slope 1.3: R = 0.8 exp(1.3 x 1.946055) = 10.077; the second table's slews over R lie inside the first
    ratio = study.eq13(1.3, V1, V2, VT)
    first, second = time_scaled(SLEWS, [0.5, 5.0, 50.0, 500.0], ratio)
    slope, points, reason = study.fit_time_scaled(first, second, V1, V2, VT)
    assert slope == pytest.approx(1.3, rel=1e-9) and points == 12 and reason is None
    # the same tables read point by point give another slope
    pairs, _ = study.common_points(first, grid(lambda s, c: ratio * line(s / ratio, c)))
    assert abs(study.fit_slope(pairs, V1, V2, VT, True) - 1.3) > 0.005


@pytest.mark.parametrize("ratio, found", [(0.9e4, True), (1.1e4, False)])
def test_time_scaled_fit_just_inside_and_past_its_bracket(ratio, found):
    first, second = time_scaled([0.01, 1.0, 100.0, 1e6], [200.0, 2e4, 2e5], ratio)
    slope, points, reason = study.fit_time_scaled(first, second, V1, V2, VT)
    assert (slope is not None) is found
    if found:
        assert math.exp(slope * (V1 - V2) / (2 * VT)) * V2 / V1 == pytest.approx(ratio, rel=1e-9)
    else:
        assert points == 0 and "no change of sign" in reason


def test_time_scaled_fit_without_a_positive_delay_gives_no_slope():
    first = grid(line)
    second = grid(lambda s, c: -1.0)
    assert study.fit_time_scaled(first, second, V1, V2, VT) == (None, 0, "no change of sign over the bracket")


def test_a_negative_point_on_a_fit_rung_is_excluded_and_counted():
    first = grid(line)
    values = [[line(s, c) * 10 for c in LOADS] for s in SLEWS]
    values[2][1] = -5.0
    second = Table(SLEWS, LOADS, values)
    pairs, excluded = study.common_points(first, second)
    assert excluded == 1 and len(pairs) == 8
    fit = study.fit_arc(first, second, "data", "cell_fall", V1, V2, VT, FIGURES)
    assert fit["points"] == 8 and fit["excluded"] == 1
    assert fit["slope_eq11"] == pytest.approx(math.log(10) / 1.946055, rel=1e-5)


def test_points_on_one_grid_only_are_not_common():
    first = grid(line)
    second = grid(line, slews=[0.01, 0.5, 100.0])
    pairs, excluded = study.common_points(first, second)
    assert {p[0] for p in pairs} == {0.01, 100.0} and excluded == 0


def test_a_constant_disable_row_gives_a_slope_and_no_load_fit():
    first = grid(lambda s, c: 200.0 + s)
    second = grid(lambda s, c: (200.0 + s) * 11)
    fit = study.fit_arc(first, second, "disable", "cell_rise", V1, V2, VT, FIGURES)
    assert fit["load"] is None and fit["device"] == "nfet_01v8"
    assert fit["slope_eq11"] == pytest.approx(math.log(11) / 1.946055, rel=1e-5)
    # the same rows on a data arc have no slope against load, which is reported, not divided by
    data = study.fit_arc(first, second, "data", "cell_rise", V1, V2, VT, FIGURES)
    assert data["load"]["fitted"] is False and "does not grow" in data["load"]["reason"]


@pytest.mark.parametrize("rise, fitted", [(0.9e-6, False), (1.1e-6, True)])
def test_a_row_just_flatter_than_the_limit_has_no_load_fit(rise, fitted):
    # the row rises by rise times its mean over the load axis
    span = LOADS[-1] - LOADS[0]
    row = grid(lambda s, c: 100.0 * (1 + rise * (c - LOADS[0]) / span))
    assert study.load_fit(row, V1, 1.3, VT)["fitted"] is fitted


def test_load_fit_by_hand():
    # Eq. 6 at 0.5 V with lambda/m 1.3, I0/K 2e-13 A and C_int 1.5 fF; delay in ns, loads in pF
    slope, i0, c_int = 1.3, 2e-13, 0.0015
    exponent = math.exp(slope * V1 / (2 * VT))
    first = grid(lambda s, c: V1 * (c + c_int) * 1e-12 / (i0 * exponent) * 1e9)
    fit = study.load_fit(first, V1, slope, VT)
    assert fit["i0_over_k"] == pytest.approx(2e-13, rel=1e-9)
    assert fit["c_int_ff"] == pytest.approx(1.5, rel=1e-9)
    # Eq. 6 from that fit at 0.4 V scales as Eq. 13
    ratio = study.eq6(fit, V2, slope, VT, 0.02) / study.eq6(fit, V1, slope, VT, 0.02)
    assert ratio == pytest.approx(study.eq13(slope, V1, V2, VT), rel=1e-12)


def test_device_of_each_edge():
    assert study.DEVICE[("data", "cell_rise")] == "pfet_01v8_hvt"
    assert study.DEVICE[("enable", "cell_fall")] == "nfet_01v8"
    assert study.DEVICE[("disable", "cell_rise")] == "nfet_01v8"   # 0 to Z: the pull-down's current
    assert study.DEVICE[("disable", "cell_fall")] == "pfet_01v8_hvt"


def test_a_device_without_the_study_window_fails():
    figures = {"nfet_01v8": {"m": 1.8, "dibl": 0.05}}
    with pytest.raises(StudyError, match="study window for nfet_01v8"):
        study.fit_arc(grid(line), grid(line), "data", "cell_fall", V1, V2, VT, figures)


def test_a_study_window_on_other_supplies_fails():
    with pytest.raises(StudyError, match="spans 0.4 to 0.5 V, the fit 0.35 to 0.5 V"):
        study.fit_arc(grid(line), grid(line), "data", "cell_fall", V1, 0.35, VT, FIGURES)


# PREDICTION AND INTERPOLATION

def test_table_reads_off_the_grid_in_the_last_interval_and_never_extrapolates():
    table = Table([0.01, 1.0, 100.0], [0.002, 0.02, 0.2], [[1, 2, 3], [4, 5, 6], [7, 8, 10]])
    # last interval of both axes, a quarter and a half in: corners 5, 6, 8, 10
    slew, load = 1.0 + 0.25 * 99.0, 0.02 + 0.5 * 0.18
    expected = 0.75 * 0.5 * 5 + 0.25 * 0.5 * 8 + 0.75 * 0.5 * 6 + 0.25 * 0.5 * 10
    assert table.at(slew, load) == pytest.approx(expected)
    for point in ((100.1, 0.02), (0.009, 0.02), (1.0, 0.21), (1.0, 0.0019)):
        with pytest.raises(StudyError, match="outside"):
            table.at(*point)


def test_point_by_point_and_scaled_prediction():
    fit = {"slope_eq11": 1.2, "slope_eq13": 1.3, "slope_time": 1.35, "lambda_eq11": 1.8, "m": 1.5, "eta": 0.06}
    base = grid(line)
    ratio = study.eq13(1.3, V1, V2, VT)
    target = Table([0.05, 50.0, 500.0], LOADS, [[line(s, c) * ratio for c in LOADS] for s in (0.05, 50.0, 500.0)])
    record = study.predict(base, target, fit, V1, V2, VT)
    assert record["outside"]["eq13"] == 3 and record["points"]["eq13"] == 6
    assert max(map(abs, record["errors"]["eq13"])) < 1e-12
    # scaled, the slew is read at slew / ratio (8.27): 50 ns at 6.05 ns, 500 ns at 60.5 ns, 0.05 ns outside
    scaled = study.predict(base, target, fit, V1, V2, VT, scaled=True)
    assert scaled["outside"]["eq13"] == 3 and scaled["points"]["eq13"] == 6
    expected = line(50.0 / ratio, 0.002) / line(50.0, 0.002) - 1
    assert scaled["errors"]["eq13"][0] == pytest.approx(expected, rel=1e-12)


def test_a_negative_target_point_is_excluded():
    fit = {"slope_eq11": 1.2, "slope_eq13": 1.3, "slope_time": 1.35, "lambda_eq11": 1.8, "m": 1.5, "eta": 0.06}
    values = [[line(s, c) for c in LOADS] for s in SLEWS]
    values[1][1] = -0.1
    record = study.predict(grid(line), Table(SLEWS, LOADS, values), fit, V1, V2, VT)
    assert record["excluded"]["eq11"] == 1 and record["points"]["eq11"] == 8


def test_stand_in_just_past_the_limit():
    record = {"errors": {"eq13": [0.05, -0.10]}, "undefined": {"eq13": 0}}
    assert study.stands_in(record, "eq13")
    record["errors"]["eq13"] = [0.05, -0.1001]
    assert not study.stands_in(record, "eq13")
    record["errors"]["eq13"] = []
    assert not study.stands_in(record, "eq13")


# WORST AND HISTOGRAMS

@pytest.mark.parametrize("errors", [[-0.3, 0.2], [0.2, -0.3]])
def test_worst_keeps_its_sign_in_both_orders(errors):
    assert study.worst(errors) == -0.3
    assert study.worst([-e for e in errors]) == 0.3
    assert study.worst([]) is None


def test_a_value_on_a_bin_edge_falls_in_the_bin_above():
    assert study.bin_of(-0.10) == study.bin_of(-0.09)
    assert study.bin_of(-0.10) == study.bin_of(-0.1000001) + 1
    assert study.bin_of(0.0) == study.BIN_EDGES.index(0.0) + 1
    counts = study.histogram([0.0, 0.05, 0.049, -0.5, 1.0, 7.0])
    assert sum(counts) == 6
    assert counts[study.bin_of(0.0)] == 2 and counts[study.bin_of(0.05)] == 1
    assert counts[0] == 0 and counts[-1] == 2
    text = study.text_histogram("example", [0.0, 0.05])
    assert text.startswith("example (2 points)") and len(text.splitlines()) == len(study.BIN_EDGES) + 2


# FILES AND CONFIGURATION

class Project:
    def __init__(self, folder):
        self.folder = folder

    def results(self, corner, cell):
        return self.folder / corner["name"] / f"{cell}.json"


def corner(vdd):
    return {"name": f"tt_025C_{int(vdd)}v{round(vdd * 100) % 100:02d}", "vdd": vdd, "temp": 25, "process": "tt"}


def result(scale, disable=200.0):
    def table(function):
        return {"index_1": SLEWS, "index_2": LOADS, "values": [[function(s, c) for c in LOADS] for s in SLEWS]}
    arcs = []
    for related, kind in (("A", "combinational"), ("TE", "three_state_enable"), ("TE", "three_state_disable")):
        if kind == "three_state_disable":
            function = lambda s, c: (disable + s) * scale   # noqa: E731
        else:
            function = lambda s, c: line(s, c) * scale   # noqa: E731
        arcs.append({"pin": "Z", "related_pin": related, "timing_type": kind, "misses": {"rise": [], "fall": []},
                     "tables": {"cell_rise": table(function), "cell_fall": table(function)}})
    return {"arcs": arcs}


def write_results(folder, corners, cell="cell"):
    for found in corners:
        path = folder / found["name"] / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result(study.eq13(1.3, V1, found["vdd"], VT))))


def test_study_on_three_corners_writes_every_section(tmp_path):
    corners = [corner(v) for v in (0.6, 0.5, 0.45, 0.4)]
    write_results(tmp_path, corners)
    tables = study.load_tables(Project(tmp_path), corners, ["cell"])
    found = study.run_study(corners, ["cell"], tables, FIGURES, V1, V2)
    assert len(found["arcs"]) == 6
    assert all(arc["slope_eq13"] == pytest.approx(1.3, rel=1e-4) for arc in found["arcs"])
    text = studyreport.render("a test", found, FIGURES, tmp_path / "plots", tmp_path)
    for section in ("## Devices", "## Fits", "## Errors from VDD1", "## Errors from VDD1 with the slew axis scaled",
                    "## Errors from the rung above", "## At the smallest slew and load", "## Verdicts", "## Histograms", "## Beside the paper",
                    "## The fitted lambda", "## Plots"):
        assert section in text
    assert "disable, not fitted" in text
    studyreport.plot(found, tmp_path / "plots")
    assert sorted(p.name for p in (tmp_path / "plots").iterdir()) == sorted(studyreport.plot_names(found))
    assert studyreport.record(found)["predictions"]


def test_a_missing_fit_rung_fails_naming_the_file(tmp_path):
    corners = [corner(v) for v in (0.5, 0.4)]
    write_results(tmp_path, corners[:1])
    with pytest.raises(StudyError, match="tt_025C_0v40/cell.json"):
        study.load_tables(Project(tmp_path), corners, ["cell"])


def test_a_fit_supply_that_is_no_corner_fails():
    with pytest.raises(StudyError, match="0.4 V is not a corner"):
        study.corner_of([corner(0.5)], 0.4)


@pytest.mark.parametrize("text", ["{\"arcs\": [", "{\"arcs\": []}", "{\"arcs\": [{\"timing_type\": \"combinational\"}]}",
                                  "{\"arcs\": [{\"pin\": \"Z\", \"related_pin\": \"A\", \"timing_type\": \"combinational\", "
                                  "\"tables\": {\"cell_rise\": {\"index_1\": [1, 2], \"index_2\": [1, 2], "
                                  "\"values\": [[1, 2]]}}}]}"])
def test_a_garbled_result_file_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "tt_025C_0v50" / "cell.json"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(StudyError, match="tt_025C_0v50/cell.json"):
        study.load_tables(Project(tmp_path), [corner(0.5)], ["cell"])


@pytest.mark.parametrize("config, match", [({}, "needs"), ({"study": {"fit": [0.4, 0.5]}}, "VDD1 > VDD2"),
                                           ({"study": {"fit": [0.5]}}, "two supplies"),
                                           ({"study": {"fit": ["x", 0.4]}}, "not a number")])
def test_fit_supplies_must_be_two_falling_supplies(config, match):
    with pytest.raises(StudyError, match=match):
        study.fit_supplies(config)


def test_a_configuration_without_a_ladder_fails():
    class Bare:
        config = {"cells": ["cell"]}

    with pytest.raises(StudyError, match="no supply ladder"):
        study.study_corners(Bare())


# REPORT

@pytest.mark.parametrize("base, inside", [(0.50, True), (0.5001, False)])
def test_the_paper_column_keeps_steps_up_to_50_mv(base, inside):
    found = {"corners": [{"name": "upper", "vdd": base}, {"name": "lower", "vdd": 0.45}]}
    assert studyreport.paper_step(found, {"base": "upper", "vdd": 0.45}) is inside


def test_stand_in_counts_leave_the_fit_rungs_out():
    def record(corner, fit_rung, errors):
        return {"source": "VDD1", "corner": corner, "fit_rung": fit_rung,
                "errors": {name: errors for name in study.EQUATIONS},
                "undefined": {name: 0 for name in study.EQUATIONS}}
    found = {"predictions": [record("a", False, [0.05]), record("b", False, [0.2]), record("c", True, [0.01])]}
    counts, total = studyreport.stand_in_counts(found, "VDD1")
    assert total == 2 and counts["eq13"] == 1 and counts["paper"] == 1


def test_verdict_entry_names_the_columns_within_the_limit():
    errors = {"eq10": [0.5], "eq11": [-0.08, 0.02], "eq13": [0.12], "eq13t": [0.03], "zero": [-0.2]}
    record = {"errors": errors, "undefined": {name: 0 for name in study.EQUATIONS}, "left_out": True}
    assert studyreport.verdict_entry(record) == "-8.0 / +12.0 (11, 13t) L"
    record["errors"] = {name: [] for name in study.EQUATIONS}
    assert studyreport.verdict_entry(record) == "no points"
