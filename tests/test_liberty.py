import dataclasses

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ensub.kit import Cell, Header, Pin
from ensub.libread import read_library
from ensub.liberty import (LibertyError, rung_limits, supply_names, voltage_map, worst_output_slews, write_library,
                           write_sample)

CELL = "sky130_fd_sc_hd__einvp_2"
CORNER = {"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25}
DELAY = [[0.061, 0.912], [0.184, 1.047]]


def header():
    attributes = {"delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                  "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm",
                  "capacitive_load_unit": (1.0, "pf"), "slew_derate_from_library": 1.0,
                  "default_max_transition": 1.5}
    for kind, share in (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0)):
        for edge in ("rise", "fall"):
            attributes[f"{kind}_threshold_pct_{edge}"] = share
    templates = {
        "del_1_2_2": {"variables": ["input_net_transition", "total_output_net_capacitance"],
                      "indices": [[1.0, 2.0], [1.0, 2.0]]},
        "driver_waveform_template": {"variables": ["input_net_transition", "normalized_voltage"],
                                     "indices": [[1.0, 2.0], [1.0, 2.0]]},
    }
    waveform = {"template": "driver_waveform_template", "name": "ramp", "index_1": [0.01, 1.5],
                "index_2": [0.0, 0.5, 1.0], "values": [[0.0, 0.0083333, 0.0166667], [0.0, 1.25, 2.5]]}
    return Header("sky130_fd_sc_hd__tt_025C_1v80", attributes, {}, templates, waveform,
                  {"VGND": 0.0, "VPWR": 1.8})


def cell():
    pg_pins = [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
               {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}]
    pins = {"A": Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
            "TE": Pin("TE", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
            "Z": Pin("Z", "output", function="(!A)", three_state="(TE')", max_capacitance=0.135508,
                     related_power_pin="VPWR", related_ground_pin="VGND")}
    return Cell(CELL, 10.0096, pg_pins, pins, [], ["A&TE", "!A&TE"], {"driver_waveform_rise": "ramp"})


def results():
    def table(values):
        return {"template": "del_1_2_2", "index_1": [0.01, 1.5], "index_2": [0.0034, 0.137945], "values": values}

    arc = {"pin": "Z", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
           "tables": {"cell_rise": table(DELAY), "rise_transition": table([[0.02, 1.1], [0.3, 1.2]])}}
    pins = {"A": {"capacitance": 0.0048253, "rise_capacitance": 0.0048245, "fall_capacitance": 0.0048261},
            "TE": {"capacitance": 0.0039171, "rise_capacitance": 0.0039666, "fall_capacitance": 0.0038677},
            "Z": {"capacitance": 0.0018588}}
    leakage = [{"when": "A&TE", "value": 0.008006}, {"when": "!A&TE", "value": 0.003001}]
    return {CELL: {"pins": pins, "leakage": leakage, "arcs": [arc]}}


@pytest.fixture
def written(tmp_path):
    return write_library(tmp_path / "lib" / "ensub.lib", "sky130_fd_sc_hd", header(), CORNER, [cell()], results())


def test_liberty_parser_reads_it_back(written):
    library = parse_liberty(written.read_text())
    assert str(library.args[0]).strip('"') == "ensub_sky130_fd_sc_hd__tt_025C_1v80"
    group = library.get_group("cell", CELL)
    assert float(group.get_group("pin", "A")["capacitance"]) == pytest.approx(0.0048253)
    assert float(group["cell_leakage_power"]) == pytest.approx((0.008006 + 0.003001) / 2)

    z = group.get_group("pin", "Z")
    assert float(z["capacitance"]) == pytest.approx(0.0018588)
    assert str(z["function"]).strip('"') == "(!A)"
    assert str(z["three_state"]).strip('"') == "(TE')"
    timing = z.get_group("timing")
    assert str(timing["timing_type"]).strip('"') == "combinational"
    assert np.asarray(timing.get_group("cell_rise").get_array("values"))[1][0] == pytest.approx(0.184)


def test_read_library(written):
    cells = read_library(written)
    assert cells[CELL]["pins"] == pytest.approx({"A": 0.0048253, "TE": 0.0039171, "Z": 0.0018588})
    timing, = cells[CELL]["timings"]
    assert (timing["pin"], timing["related_pin"], timing["timing_type"], timing["timing_sense"]) == \
        ("Z", "A", "combinational", "negative_unate")
    index_1, index_2, values = timing["tables"]["cell_rise"]
    assert index_1 == [0.01, 1.5]
    assert index_2 == [0.0034, 0.137945]
    assert values == DELAY


def test_sample_holds_the_header_and_the_named_cells_in_their_order(tmp_path):
    other = dataclasses.replace(cell(), name="sky130_fd_sc_hd__einvp_1")
    data = results()
    data[other.name] = dict(data[CELL], pins=dict(data[CELL]["pins"], Z={"capacitance": 0.0011}))
    library = write_library(tmp_path / "ensub.lib", "sky130_fd_sc_hd", header(), CORNER, [cell(), other], data)
    sample = write_sample(tmp_path / "sample" / "ensub.lib", library, [other.name, CELL])
    text = sample.read_text()
    names = [str(group.args[0]).strip('"') for group in parse_liberty(text).get_groups("cell")]
    assert names == [other.name, CELL]
    full = library.read_text()
    assert text[:text.index("cell (")].rstrip() == full[:full.index("cell (")].rstrip()
    assert read_library(sample) == {name: read_library(library)[name] for name in (other.name, CELL)}


def test_sample_of_a_cell_the_library_lacks_or_of_a_missing_library_fails(tmp_path, written):
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__einvn_1 not in the Liberty file"):
        write_sample(tmp_path / "sample.lib", written, [CELL, "sky130_fd_sc_hd__einvn_1"])
    with pytest.raises(LibertyError, match="the library is missing"):
        write_sample(tmp_path / "sample.lib", tmp_path / "absent.lib", [CELL])
    assert not (tmp_path / "sample.lib").exists()


def test_an_arc_that_still_misses_is_left_out(tmp_path):
    data = results()
    data[CELL]["arcs"][0]["misses"] = {"rise": [{"kind": "delay", "slew": 0.1, "index": 0.01, "table": 0.2,
                                                 "probe": 0.25}], "fall": []}
    path = write_library(tmp_path / "ensub.lib", "sky130_fd_sc_hd", header(), CORNER, [cell()], data)
    assert read_library(path)[CELL]["timings"] == []
    data[CELL]["arcs"][0]["misses"] = {"rise": [], "fall": []}
    path = write_library(tmp_path / "ensub.lib", "sky130_fd_sc_hd", header(), CORNER, [cell()], data)
    assert len(read_library(path)[CELL]["timings"]) == 1


# LADDER RUNGS

KIT_MAP = {"KAPWR": 1.8, "LOWLVPWR": 1.8, "VPWRIN": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
SUPPLY_PINS = [{"name": name, "voltage_name": name} for name in ("VGND", "VNB", "VPB", "VPWR")]


def test_voltage_map_keeps_the_supplies_the_cells_use():
    names = supply_names([Cell(CELL, 10.0, SUPPLY_PINS, {}, [], [], {})])
    assert names == {"VGND", "VNB", "VPB", "VPWR"}
    assert voltage_map(KIT_MAP, 0.6, names) == {"VGND": 0.0, "VNB": 0.0, "VPB": 0.6, "VPWR": 0.6}


def test_voltage_map_fails_on_a_name_the_kit_lacks():
    kit_map = {name: value for name, value in KIT_MAP.items() if name != "VPB"}
    with pytest.raises(ValueError, match="VPB"):
        voltage_map(kit_map, 0.6, {"VGND", "VNB", "VPB", "VPWR"})


LADDER_LOADS = [0.005, 0.05, 0.13]


def ladder_cell(name, enable, max_capacitance):
    pins = {"A": Pin("A", "input"), enable: Pin(enable, "input"),
            "Z": Pin("Z", "output", max_capacitance=max_capacitance)}
    return Cell(name, 10.0, [], pins, [], [], {})


def ladder_arc(related_pin, index_1, rise, fall):
    def table(values):
        return {"template": "del_1_7_7", "index_1": index_1, "index_2": LADDER_LOADS, "values": values}

    zeros = [[0.1] * len(LADDER_LOADS) for _ in index_1]
    return {"pin": "Z", "related_pin": related_pin, "tables": {
        "cell_rise": table(zeros), "cell_fall": table(zeros),
        "rise_transition": table(rise), "fall_transition": table(fall)}}


def disable_arc(related_pin, index_1):
    zeros = [[-0.01] * len(LADDER_LOADS) for _ in index_1]
    return {"pin": "Z", "related_pin": related_pin, "tables": {
        "cell_rise": {"template": "del_1_7_7", "index_1": index_1, "index_2": LADDER_LOADS, "values": zeros},
        "rise_transition": {"template": "scalar", "values": [[0.0]]}}}


# einvp_2: rise is worst at the middle load, fall at the outer ones, and the slower row changes per column
EINVP_RISE = [[0.1, 1.2, 0.9], [0.4, 0.8, 2.0]]
EINVP_FALL = [[0.5, 0.2, 2.2], [0.3, 1.0, 1.6]]
EINVN_RISE = [[0.1, 0.5, 1.0], [0.3, 0.9, 1.1]]


def ladder_results(einvp_enable_top, einvn_enable_top):
    return {
        "sky130_fd_sc_hd__einvp_2": {"arcs": [
            ladder_arc("A", [0.01, 8.06295], EINVP_RISE, EINVP_FALL),
            ladder_arc("TE", [0.01, einvp_enable_top], EINVP_RISE, EINVP_FALL),
            disable_arc("TE", [0.01, einvp_enable_top])]},
        "sky130_fd_sc_hd__einvn_1": {"arcs": [
            ladder_arc("A", [0.01, 3.49287], EINVN_RISE, EINVN_RISE),
            ladder_arc("TE_B", [0.01, einvn_enable_top], EINVN_RISE, EINVN_RISE)]}}


LADDER_CELLS = [ladder_cell("sky130_fd_sc_hd__einvp_2", "TE", 0.13), ladder_cell("sky130_fd_sc_hd__einvn_1", "TE_B", 0.07)]


def test_worst_output_slews_per_load():
    loads, worst = worst_output_slews(ladder_results(1.51311, 3.49287)["sky130_fd_sc_hd__einvp_2"])
    assert loads == LADDER_LOADS and worst == [0.5, 1.2, 2.2]


@pytest.mark.parametrize("einvp_enable_top, einvn_enable_top", [(1.2, 3.49287), (3.49287, 1.2)])
def test_rung_limits_use_the_smallest_max_transition_of_the_rung(einvp_enable_top, einvn_enable_top):
    # the smallest input axis of either cell sets the limit for both. einvp_2 meets it exactly at 0.05 pF and
    # exceeds it at 0.13 pF, and every load of einvn_1 fits, so its kit value stands
    limits = rung_limits(LADDER_CELLS, ladder_results(einvp_enable_top, einvn_enable_top))
    assert limits == {
        "sky130_fd_sc_hd__einvp_2": {"max_capacitance": 0.05, "transition_limit": 1.2, "within": True},
        "sky130_fd_sc_hd__einvn_1": {"max_capacitance": 0.07, "transition_limit": 1.2, "within": True}}


def test_rung_limits_when_the_smallest_load_is_already_too_slow():
    limits = rung_limits(LADDER_CELLS, ladder_results(0.29, 3.49287))
    assert limits["sky130_fd_sc_hd__einvp_2"] == {"max_capacitance": 0.005, "transition_limit": 0.29, "within": False}
    assert limits["sky130_fd_sc_hd__einvn_1"] == {"max_capacitance": 0.005, "transition_limit": 0.29, "within": False}


def test_rung_limits_without_tables_fail():
    with pytest.raises(LibertyError, match="no input pin"):
        rung_limits(LADDER_CELLS, {cell.name: {"arcs": []} for cell in LADDER_CELLS})


def test_a_rung_library_carries_the_rung_supply_and_limit(tmp_path):
    corner = {"name": "tt_025C_0v60", "vdd": 0.6, "temp": 25, "rung": True}
    path = write_library(tmp_path / "ensub.lib", "sky130_fd_sc_hd", header(), corner, [cell()], results())
    text = path.read_text()
    assert 'voltage_map("VPWR", 0.6);' in text and 'voltage_map("VGND", 0);' in text
    z = parse_liberty(text).get_group("cell", CELL).get_group("pin", "Z")
    assert float(z["max_capacitance"]) == pytest.approx(0.135508)
