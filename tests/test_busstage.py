import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.bus import failed, judge, verilog
from ensub.busstage import (CASES, DRIVE_EDGE, RELEASE, TAKEOVER, StageCase, StageResult, crossing_lines,
                            load_pin_capacitance, spice_values, stage_deck, stage_netlist, sta_values)
from ensub.paths import PathError, StaPath
from ensub.pending import parse_pending
from ensub.simulation import point_counts
from ensub.spice import run_deck
from ensub.synth import read_netlist

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlists"
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
EINVP = "sky130_fd_sc_hd__einvp_2"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
LIBRARY = {EINVP: {}, EBUFN: {}}


@pytest.fixture(scope="module")
def cells(kit_cells):
    return kit_cells[1]


def case_of(cell, kind, edge, copies=1):
    return next(c for c in CASES if c.cell == cell and c.kind == kind and c.bus_edge == edge and c.copies == copies)


# NETLISTS AND HELD INPUTS

def test_handover_holds_the_twin_at_the_level_it_drove(cells):
    stage = stage_netlist(case_of("einvp_2", "handover", "rise"), cells, LIBRARY)
    assert dict(stage.sta_case.held) == {"a": 0, "a_off": 1, "en_off": 0, "en_rx": 0}
    assert (stage.sta_case.start, stage.sta_case.start_edge, stage.sta_case.end_edge) == ("en", "rise", "rise")
    stage = stage_netlist(case_of("ebufn_2", "handover", "fall"), cells, LIBRARY)
    assert dict(stage.sta_case.held) == {"a": 0, "a_off": 1, "en_off": 1, "en_rx": 1}
    assert (stage.sta_case.start, stage.sta_case.start_edge, stage.sta_case.end_edge) == ("en", "fall", "rise")


def test_light_state_holds_every_copy_off_with_its_data(cells):
    stage = stage_netlist(case_of("einvp_2", "light", "fall", 3), cells, LIBRARY)
    assert dict(stage.sta_case.held) == {"en": 1, "a_off": 1, "en_off": 0, "en_rx": 0}
    assert (stage.sta_case.start, stage.sta_case.start_edge, stage.sta_case.end_edge) == ("a", "rise", "fall")
    read = read_netlist(verilog(stage.netlist))
    assert [i.name for i in read.instances] == ["u0", "u1", "u2", "u3", "rx"]
    assert read.instances[-1].pins == {"A": "bus", "TE_B": "en_rx", "Z": "out"}


@pytest.mark.parametrize("case, message", [
    (StageCase("einvp_2", "ebufn_2", "handover", "rise", 3), "one twin"),
    (StageCase("einvp_2", "ebufn_2", "light", "fall", 1, None), "copies' A"),
    (StageCase("einvp_2", "ebufn_2", "burst", "fall"), "unknown kind"),
    (StageCase("einvp_4", "ebufn_2", "light", "fall", 1, 1), "not a cell"),
])
def test_malformed_stage_case_fails(cells, case, message):
    with pytest.raises(PathError, match=message):
        stage_netlist(case, cells, LIBRARY)


def test_stage_without_its_receiver_in_the_library_fails(cells):
    with pytest.raises(PathError, match=f"{EBUFN} is not in the library"):
        stage_netlist(case_of("einvp_2", "handover", "rise"), cells, {EINVP: {}})


# DECK

@pytest.fixture(scope="module")
def header(kit_cells):
    return kit_cells[0]


def deck_of(kit, config, header, cells, case, corner=CORNER):
    stage = stage_netlist(case, cells, LIBRARY)
    netlists = {cell: NETLISTS / f"{cell}.spice" for cell in (EINVP, EBUFN)}
    return stage_deck(kit, config, corner, header, stage, netlists)


def test_handover_deck_releases_the_twin_before_the_takeover(kit, config, header, cells):
    text, names = deck_of(kit, config, header, cells, case_of("ebufn_2", "handover", "rise"))
    twin = re.search(r"^ven_off en_off 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert [float(x) for x in twin] == [0, 0, RELEASE, 0, RELEASE + DRIVE_EDGE, 1.8]
    source = re.search(r"^vdrive drive_source 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert [float(x) for x in source] == [0, 1.8, TAKEOVER, 1.8, TAKEOVER + DRIVE_EDGE, 0]
    assert not re.search(r"^ven ", text, re.M) and not re.search(r"^ven_off en_off 0 [0-9]", text, re.M)
    assert "meas tran t_bus when v(bus)=0.9 rise=1" in text and "meas tran t_out when v(out)=0.9 fall=1" in text
    assert "meas tran t_in when v(en)=0.9 fall=1" in text
    assert names == ["t_in", "s_in", "t_bus", "s_bus", "t_out", "s_out"]


def test_slew_is_measured_between_the_slew_thresholds_of_each_edge(header):
    rise = crossing_lines("bus", "bus", "rise", 1e-9, header, 1.8)[1]
    fall = crossing_lines("bus", "bus", "fall", 1e-9, header, 1.8)[1]
    assert "trig v(bus) val=0.36 rise=1" in rise and "targ v(bus) val=1.44 rise=1" in rise
    assert "trig v(bus) val=1.44 fall=1" in fall and "targ v(bus) val=0.36 fall=1" in fall


def test_handover_path_against_a_ten_times_finer_step(kit, config, header, cells, tmp_path):
    # the einvp_2 rise handover at the path bench's point count and at ten times the points
    case = case_of("einvp_2", "handover", "rise")
    text, names = deck_of(kit, config, header, cells, case)
    points = point_counts(config["simulation"], CORNER)["path"]
    step = re.search(r"^tran (\S+) (\S+)$", text, re.M)
    fine = text.replace(step.group(0), f"tran {float(step.group(2)) / (10 * points):g} {step.group(2)}")
    coarse, finer = run_deck(text, tmp_path / "coarse"), run_deck(fine, tmp_path / "fine")
    path = {name: values["t_out"] - values["t_in"] for name, values in (("coarse", coarse), ("fine", finer))}
    stage = coarse["t_bus"] - coarse["t_in"]
    assert 0 < stage < path["coarse"]
    assert path["coarse"] == pytest.approx(path["fine"], rel=0.005)


# MEASURED VALUES

def test_spice_values_in_ns():
    values = spice_values({"t_in": 1.5e-9, "s_in": 5e-11}, ["t_in", "s_in"])
    assert values == pytest.approx({"t_in": 1.5, "s_in": 0.05})


@pytest.mark.parametrize("values", [{"t_in": 1.5e-9}, {"t_in": 1.5e-9, "s_in": None}, {"t_in": 1e-9, "s_in": 0.0}])
def test_missing_or_empty_spice_value_fails(values):
    with pytest.raises(PathError):
        spice_values(values, ["t_in", "s_in"])


def test_sta_values_from_the_points():
    path = StaPath(points=[("en", "rise", 0.0, 0.05), ("u0/TE", "rise", 0.0, 0.05), ("u0/Z", "rise", 0.16, 0.13),
                           ("rx/A", "rise", 0.16, 0.13), ("rx/Z", "rise", 0.35, 0.02), ("out", "rise", 0.35, 0.02)])
    assert sta_values(path, "en") == pytest.approx({"stage": 0.16, "bus_slew": 0.13, "path": 0.35})


def test_sta_path_without_the_bus_driver_fails():
    path = StaPath(points=[("en", "rise", 0.0, 0.05), ("out", "rise", 0.35, 0.02)])
    with pytest.raises(PathError, match="u0/Z"):
        sta_values(path, "en")


def test_load_inverter_capacitance_from_the_kit(kit):
    assert 0.001 < load_pin_capacitance(kit) < 0.005


def test_load_inverter_from_a_garbled_liberty_fails(kit, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (nokit) { cell (sky130_fd_sc_hd__inv_1) { pin (A) { capacitance : ; }\n")
    with pytest.raises(PathError):
        load_pin_capacitance(SimpleNamespace(library=kit.library, liberty=garbled))
    with pytest.raises(PathError):
        load_pin_capacitance(SimpleNamespace(library=kit.library, liberty=tmp_path / "missing.lib"))


# JUDGEMENT

def stage_result(case, sta_path, spice_path=1.0):
    spice = {"t_in": 0.0, "s_in": 0.05, "t_bus": 0.2, "s_bus": 0.1, "t_out": spice_path, "s_out": 0.02}
    return StageResult(CORNER["name"], case, spice, {"stage": 0.2, "bus_slew": 0.1, "path": sta_path})


@pytest.mark.parametrize("sta, verdict", [(1.0999, "pass"), (1.1001, "miss"), (0.9001, "pass"), (0.8999, "miss")])
def test_stage_bound_just_past_ten_percent(sta, verdict):
    result = stage_result(CASES[0], sta)
    assert judge([result], [], [CORNER["name"]], [EINVP])[0].verdict == verdict


def test_stage_rows_name_the_receiver_and_stale_rows_fail():
    rows, problems = parse_pending("ensub:bus:tt_025C_1v80/einvp_2/handover/rise/ebufn_2   -12.6 %\n"
                                   "ensub:bus:tt_025C_1v80/einvp_2/1off/A1/fall/ebufn_2   -10.3 %\n")
    assert not problems
    miss, passing = stage_result(CASES[0], 0.85), stage_result(CASES[4], 0.95)
    verdicts = {j.key: j.verdict for j in judge([miss, passing], rows, [CORNER["name"]], [EINVP])}
    assert verdicts == {"ensub:bus:tt_025C_1v80/einvp_2/handover/rise/ebufn_2": "listed miss",
                        "ensub:bus:tt_025C_1v80/einvp_2/1off/A1/fall/ebufn_2": "row without a miss"}
    assert len(failed(judge([miss, passing], rows, [CORNER["name"]], [EINVP]))) == 1
