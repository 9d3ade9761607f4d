import numpy as np
import pytest
from liberty.parser import parse_liberty

from ensub.checks.common import read_library
from ensub.kit import Cell, Header, Pin
from ensub.liberty import write_library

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


def test_an_arc_that_still_misses_is_left_out(tmp_path):
    data = results()
    data[CELL]["arcs"][0]["misses"] = {"rise": [{"kind": "delay", "slew": 0.1, "index": 0.01, "table": 0.2,
                                                 "probe": 0.25}], "fall": []}
    path = write_library(tmp_path / "ensub.lib", "sky130_fd_sc_hd", header(), CORNER, [cell()], data)
    assert read_library(path)[CELL]["timings"] == []
    data[CELL]["arcs"][0]["misses"] = {"rise": [], "fall": []}
    path = write_library(tmp_path / "ensub.lib", "sky130_fd_sc_hd", header(), CORNER, [cell()], data)
    assert len(read_library(path)[CELL]["timings"]) == 1
