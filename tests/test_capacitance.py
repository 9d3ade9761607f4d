from pathlib import Path

import pytest

from ensub.arcs import capacitance_states
from ensub.benches import Setting, charge_deck, pin_ac_deck
from ensub.characterise import charge_capacitance
from ensub.kit import kit_subckt
from ensub.spice import expand_section, run_deck

CELL = "sky130_fd_sc_hd__ebufn_2"
NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlists" / f"{CELL}.spice"
RAMP = 100e-12
SETTLE = 2e-9
FREQUENCY = 1e6

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def setting(kit, config, kit_cells):
    assert NETLIST.is_file(), f"extracted netlist missing: {NETLIST}"
    header, _ = kit_cells
    corner = config["corner"][0]
    return Setting(CELL, kit_subckt(kit, CELL).ports, str(NETLIST), corner,
                   expand_section(str(kit.models), corner["process"]), config["simulation"]["options"], header,
                   config["simulation"].get("load_index", "total"))


def by_charge(setting, pin, states, start, end, folder):
    values = run_deck(charge_deck(setting, pin, states, start, end, RAMP, SETTLE), folder)
    return [(first + second) / 2 for first, second in charge_capacitance(values, len(states), start, end)]


def by_ac(setting, pin, states, bias, folder):
    values = run_deck(pin_ac_deck(setting, pin, states, bias, FREQUENCY), folder)
    return [values[f"capacitance{n}"] for n in range(len(states))]


def test_z_capacitance_charge_against_ac(setting, kit_cells, tmp_path):
    _, cells = kit_cells
    states = capacitance_states(cells[CELL], "Z")
    charge = by_charge(setting, "Z", states, 0.0, 0.05 * setting.vdd, tmp_path / "charge")
    ac = by_ac(setting, "Z", states, 0.0, tmp_path / "ac")
    assert min(ac) > 0
    assert min(charge) == pytest.approx(min(ac), rel=0.15)


def test_input_capacitance_charge_against_ac(setting, tmp_path):
    states = [{"A": 0}]
    charge, = by_charge(setting, "TE_B", states, 0.0, setting.vdd, tmp_path / "charge")
    ac = [by_ac(setting, "TE_B", states, bias, tmp_path / f"ac{bias:g}")[0] for bias in (0.0, setting.vdd)]
    assert min(ac) > 0
    assert charge == pytest.approx(sum(ac) / 2, rel=0.30)
