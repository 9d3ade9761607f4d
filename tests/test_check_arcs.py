import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.checks.arcs import (benched_items, compare_item_runs, compare_items, item_edge, items_of_corner, parse_item,
                               report_items)
from ensub.pending import parse_pending
from ensub.checks.common import CheckError, Comparison, worst
from ensub.simulation import point_counts

REPORT = Path(__file__).parent / "fixtures" / "report_arcs.json"
CELL = "sky130_fd_sc_hd__einvp_2"


def items():
    return {item["name"].split("/", 2)[2]: item for item in json.loads(REPORT.read_text())["checks"]["arcs"]["items"]}


def flat(value_ps):
    return [0.01, 1.5], [0.0005, 0.2], [[value_ps / 1000.0] * 2] * 2


def library(delay_a, delay_te, slew_te):
    timings = [
        {"pin": "Z", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
         "tables": {"cell_fall": flat(delay_a)}},
        {"pin": "Z", "related_pin": "TE", "timing_type": "three_state_enable", "timing_sense": "positive_unate",
         "tables": {"cell_fall": flat(delay_te), "fall_transition": flat(slew_te)}},
        {"pin": "Z", "related_pin": "TE", "timing_type": "three_state_disable", "timing_sense": "negative_unate",
         "tables": {"cell_fall": flat(0.0)}},
    ]
    return {CELL: {"pins": {"A": 0.0048, "TE": 0.0039, "Z": 0.0019}, "timings": timings}}


# ITEMS

def test_parse_item():
    item = items()["delay/A-Z/fall"]
    parsed = parse_item(item)
    assert parsed["cell"] == CELL
    assert parsed["corner"] == "tt_025C_1v80"
    assert (parsed["table"], parsed["related"], parsed["pin"], parsed["sense"]) == ("cell_fall", "A", "Z", None)
    assert parsed["slew"] == pytest.approx(0.05313)
    assert parsed["load"] == pytest.approx(0.03954)
    assert parsed["ngspice"] == item["ngspice_ps"]
    assert parse_item(items()["slew/TE-Z/fall/between"])["table"] == "fall_transition"


def test_parse_item_at_a_bend():
    # signoff's item at a sharp bend of an rc_wires table of einvp_8 (2026-12-20)
    item = dict(items()["delay/A-Z/fall"], name=f"{CELL}/tt_025C_1v80/delay/A-Z/fall/bend1",
                text="the table gives 19.77 ps at slew 10 ps (the library's driver waveform), load 9.984 fF; "
                     "ngspice 28.26 ps (-30.1%, allowed 2 ps) from A=0 TE=1")
    parsed = parse_item(item)
    assert (parsed["table"], parsed["slew"], parsed["load"]) == ("cell_fall", pytest.approx(0.01), pytest.approx(0.009984))
    with pytest.raises(CheckError, match="cannot read arcs item"):
        parse_item(dict(item, name=item["name"].replace("bend1", "bend")))


def test_garbled_item_raises():
    item = dict(items()["delay/A-Z/fall"])
    item["text"] = item["text"].replace("load", "cap")
    with pytest.raises(CheckError, match="cannot read arcs item"):
        parse_item(item)
    with pytest.raises(CheckError):
        parse_item(items()["capacitance/TE"])


# BOUNDS

def test_compare_items_bounds():
    found = items()
    delay_a = max(found["delay/A-Z/fall"]["ngspice_ps"]) * 1.052
    slew_te = max(found["slew/TE-Z/fall/between"]["ngspice_ps"]) + 2.05
    delay_te = min(found["delay/TE-Z/fall/between"]["ngspice_ps"]) * 1.048
    names = ["delay/A-Z/fall", "slew/TE-Z/fall/between", "delay/TE-Z/fall/between"]
    comparisons = compare_items([found[name] for name in names], library(delay_a, delay_te, slew_te))
    assert len(comparisons) == 6

    passed = {}
    for comparison in comparisons:
        passed.setdefault(comparison.what.split("/", 2)[2], []).append(comparison.passed)
    assert passed == {"delay/A-Z/fall": [False, False], "slew/TE-Z/fall/between": [False, False],
                      "delay/TE-Z/fall/between": [True, True]}
    assert {c.allowed for c in comparisons if "slew/TE-Z" in c.what} == {2.0}


def test_worst_in_both_orders():
    small = Comparison("small", 101.0, 100.0, 5.0)
    large = Comparison("large", 10.0, 12.0, 2.0)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(CheckError):
        worst([])


# REPORT

def test_report_items_keeps_failed_timing_items():
    assert [item["name"].split("/", 2)[2] for item in report_items(REPORT)] == \
        ["delay/TE-Z/fall/between", "slew/TE-Z/fall/between"]


def test_report_items_missing_file(tmp_path):
    with pytest.raises(CheckError, match="signoff report missing"):
        report_items(tmp_path / "report.json")


def test_report_items_without_arcs(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(CheckError, match="no arcs section"):
        report_items(path)


def test_items_of_another_corner_are_left_to_their_library():
    found = items()
    names = ["delay/A-Z/fall", "slew/TE-Z/fall/between"]
    chosen = [found[name] for name in names]
    corner = parse_item(chosen[0])["corner"]
    assert items_of_corner(chosen, corner) == chosen
    assert items_of_corner(chosen, "tt_025C_0v80") == []


# ITEMS JUDGED ON OUR OWN BENCH

def test_benched_items_are_exact_tool_rows_of_arcs_only():
    rows, problems = parse_pending(
        f"ladder-ci:arcs:{CELL}/tt_025C_0v80/slew/TE-Z~pos/fall/between   tool: Z floats before the edge\n"
        f"ladder-ci:arcs:{CELL}/tt_025C_0v80/delay/*   tool: load offset\n"
        f"ladder-ci:arcs:{CELL}/tt_025C_0v80/delay/A-Z/fall   the table misses by 3 ps\n"
        f"ladder-ci:liberty:{CELL}/tt_025C_0v80/present   tool: not read\n")
    assert problems == []
    assert benched_items(rows) == {f"{CELL}/tt_025C_0v80/slew/TE-Z~pos/fall/between"}


def test_item_edge_finds_the_benched_edge(kit_cells):
    _, cells = kit_cells
    cell = cells[CELL]
    enable = item_edge(cell, parse_item(items()["slew/TE-Z/fall/between"]))
    assert (enable.arc.timing_type, enable.output_edge) == ("three_state_enable", "fall")
    data = item_edge(cell, parse_item(items()["delay/A-Z/fall"]))
    assert (data.arc.timing_type, data.output_edge) == ("combinational", "fall")


@pytest.mark.parametrize("reference_ps, passed", [(100.0, True), (105.3, False), (94.9, False)])
def test_item_against_our_bench_just_past_the_bound(reference_ps, passed):
    edge = SimpleNamespace(table_names=("cell_fall", "fall_transition"))
    timing = {"tables": {"fall_transition": flat(100.0)}}
    job = SimpleNamespace(context={"edge": edge, "item": f"{CELL}/tt_025C_0v80/slew/TE-Z~pos/fall/between",
                                   "timing": timing, "slew": 0.5, "loads": [(0.005, 3e-15)]})
    comparison, = compare_item_runs([job], [{"delay0": 1e-9, "slew0": reference_ps * 1e-12}], 1.0)
    assert comparison.passed is passed
    assert comparison.model == pytest.approx(100.0)


# FIXED OFF-GRID CASES

EBUFN_8 = "sky130_fd_sc_hd__ebufn_8"
RUNG = "tt_025C_0v35"


def ebufn_8_library():
    tables = {name: ([1.0, 2.0e6], [0.01, 0.4], [[1.0, 2.0], [3.0, 5.0]])
              for name in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")}
    timing = {"pin": "Z", "related_pin": "A", "timing_type": "combinational", "timing_sense": "positive_unate",
              "tables": tables}
    return {EBUFN_8: {"pins": {"A": 0.002, "TE_B": 0.003, "Z": 0.0087}, "timings": [timing]}}


@pytest.fixture()
def ebufn_8_setting(kit, config, kit_cells):
    from ensub.benches import Setting
    from ensub.kit import kit_subckt
    header, _ = kit_cells
    return Setting(EBUFN_8, kit_subckt(kit, EBUFN_8).ports, "ebufn_8.spice", config["corner"][0], [],
                   config["simulation"]["options"], header,
                   points=point_counts(config["simulation"], config["corner"][0]))


def test_a_fixed_case_runs_at_its_corner_only(kit_cells, ebufn_8_setting, capsys):
    from ensub.checks.arcs import FIXED, FIXED_KEY, compare_direct, fixed_jobs
    _, cells = kit_cells
    library = ebufn_8_library()
    settings = {EBUFN_8: ebufn_8_setting}
    assert fixed_jobs([cells[EBUFN_8]], settings, library, "tt_025C_0v40") == []
    job, = fixed_jobs([cells[EBUFN_8]], settings, library, RUNG)
    assert (job.context["slew"], job.context["edge"].output_edge) == (1.17e6, "fall")
    assert job.context["loads"][0][0] == 0.2122
    assert job.context["loads"][0][1] == pytest.approx((0.2122 - 0.0087) * 1e-12)
    delay, slew = compare_direct([job], [{"delay0": 2.0e-9, "slew0": 4.0e-9}], 1.0)
    assert delay.key == f"ensub:offgrid:{RUNG}/ebufn_8/A-Z/fall/cell_fall/1.17e+06ns-212.2fF"
    assert slew.key == delay.key.replace("cell_fall", "fall_transition")
    assert FIXED_KEY.fullmatch(delay.key) and FIXED_KEY.fullmatch(slew.key)
    assert delay.what.endswith("(fixed case)")
    assert [fixed.corner for fixed in FIXED] == [RUNG]


def fixed_comparison(model, reference, key=f"ensub:offgrid:{RUNG}/ebufn_8/A-Z/fall/fall_transition/1.17e+06ns-212.2fF"):
    from ensub.checks.common import timing_bound
    return Comparison("fixed", model, reference, timing_bound(reference), key=key)


def judged(comparisons, *lines, ran=((RUNG, "ebufn_8"),)):
    from ensub.checks.arcs import judge_fixed
    rows, problems = parse_pending("".join(f"{line}\n" for line in lines))
    assert problems == []
    return judge_fixed(comparisons, rows, set(ran))


def test_a_listed_fixed_miss_passes_the_check_and_an_unlisted_one_fails(capsys):
    from ensub.checks.common import summarise
    miss = fixed_comparison(115.68, 107.57)
    assert judged([miss], f"{miss.key}   +7.5 % (table 115.68 us, direct 107.57 us)") == []
    assert miss.listed and not miss.passed
    assert summarise("check arcs", [miss], []) is True
    assert "MISS (listed as" in capsys.readouterr().out
    unlisted = fixed_comparison(115.68, 107.57)
    assert judged([unlisted]) == [] and not unlisted.listed
    assert summarise("check arcs", [unlisted], []) is False


@pytest.mark.parametrize("model, stale", [(107.57 * 1.049, True), (107.57 * 1.051, False)])
def test_a_row_whose_case_passes_fails_just_inside_the_bound(model, stale):
    case = fixed_comparison(model, 107.57)
    problems = judged([case], f"{case.key}   +7.5 %")
    assert bool(problems) is stale
    assert case.listed is not stale


def test_rows_without_a_figure_a_case_or_a_reading_fail_and_other_corners_are_left_alone():
    case = fixed_comparison(115.68, 107.57)
    assert "without a figure" in judged([case], f"{case.key}   slower after the hold")[0]
    absent = case.key.replace("1.17e+06ns", "9ns")
    assert judged([case], f"{absent}   +7 %") == [f"{absent}: pending row without a fixed case"]
    garbled = f"ensub:offgrid:{RUNG}/ebufn_8/A-Z/fall/slew/1ns-2fF"
    assert "does not read" in judged([case], f"{garbled}   +7 %")[0]
    elsewhere = case.key.replace(RUNG, "tt_025C_0v40")
    assert judged([case], f"{elsewhere}   +7 %") == []
