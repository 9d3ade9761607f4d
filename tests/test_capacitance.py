import math
from pathlib import Path

import pytest

from ensub.arcs import capacitance_states
from ensub.benches import Setting, charge_deck, pin_ac_deck
from ensub.characterise import bus_loads, charge_capacitance
from ensub.kit import kit_subckt
from ensub.spice import expand_section, run_deck
from ensub.simulation import point_counts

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
                   config["simulation"].get("load_index", "total"), point_counts(config["simulation"], corner))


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


def test_bus_load_windows_on_a_follower(config, tmp_path):
    """1 fF, and with A high 2 fF more whose charge saturates as 1.08 tanh(v / 1.08): the first half
    of the rise takes the most, the first half of the fall the least."""
    follower = Path(__file__).parent / "cases" / "bus" / "follower.spice"
    corner = {"name": "synthetic", "vdd": 1.8, "temp": 25}
    setting = Setting("follower", ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], str(follower), corner, (),
                      config["simulation"]["options"], None, points=point_counts(config["simulation"], {}))
    states = [{"A": 1, "TE": 0}, {"A": 0, "TE": 0}]
    values = run_deck(charge_deck(setting, "Z", states, 0.0, 1.8, RAMP, SETTLE, half=True), tmp_path)
    joined, alone = bus_loads(values, states, 1.8)

    def inner(volts):
        return 2.0 * 1.08 * math.tanh(volts / 1.08)

    expected = {"rise_full": 1.0 + inner(1.8) / 1.8, "fall_full": 1.0 + inner(1.8) / 1.8,
                "rise_half": 1.0 + inner(0.9) / 0.9, "fall_half": 1.0 + (inner(1.8) - inner(0.9)) / 0.9}
    assert expected["rise_half"] > expected["rise_full"] + 0.5 > expected["fall_half"] + 1.0
    # In these runs the charge through the B source's ddt came out up to 3 % off its integral, either way.
    for key, value in expected.items():
        assert joined[key] * 1000 == pytest.approx(value, rel=0.05)
        assert alone[key] * 1000 == pytest.approx(1.0, rel=0.01)
