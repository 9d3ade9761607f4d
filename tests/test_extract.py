from pathlib import Path

import pytest

from ensub.extract import ExtractError, clean_netlist, compare_devices
from ensub.kit import kit_subckt, parse_subckts

CELL = "sky130_fd_sc_hd__ebufn_2"
KIT_PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
CASES = Path(__file__).parent / "cases"


def magic_text(name="ebufn_2_magic.spice"):
    return (CASES / name).read_text()


# NETLIST WRITER

def test_clean_netlist_strips_tags_and_orders_ports():
    text = clean_netlist(magic_text(), CELL, KIT_PORTS)
    lines = text.splitlines()
    assert lines[0] == f".subckt {CELL} {' '.join(KIT_PORTS)}"
    assert lines[-1] == ".ends"
    assert ["VPB", "VNB", "0.01232f"] in [line.split()[1:] for line in lines if line.startswith("C")]
    assert "FLOATING" not in text
    assert ".end" not in lines


def test_clean_netlist_is_the_same_for_any_capacitor_order():
    text = magic_text()
    lines = text.splitlines()
    capacitor_lines = [n for n, line in enumerate(lines) if line.startswith("C")]
    shuffled = list(lines)
    for n, m in zip(capacitor_lines, reversed(capacitor_lines)):
        shuffled[n] = lines[m]
    assert len(capacitor_lines) > 2
    assert clean_netlist("\n".join(shuffled), CELL, KIT_PORTS) == clean_netlist(text, CELL, KIT_PORTS)


def test_clean_netlist_rejects_another_subckt():
    text = magic_text().replace(f".subckt {CELL} ", ".subckt sky130_fd_sc_hd__ebufn_1 ")
    with pytest.raises(ExtractError, match="unexpected subcircuit"):
        clean_netlist(text, CELL, KIT_PORTS)


def test_clean_netlist_rejects_other_ports():
    with pytest.raises(ExtractError, match="differ from the kit"):
        clean_netlist(magic_text(), CELL, KIT_PORTS[:-1] + ["X"])
    with pytest.raises(ExtractError, match="differ from the kit"):
        clean_netlist(magic_text().replace(" VNB\n", "\n", 1), CELL, KIT_PORTS)


# DEVICE CHECK

def extracted(name):
    return parse_subckts(clean_netlist(magic_text(name), CELL, KIT_PORTS))[CELL]


def test_devices_equal_to_the_kit(kit):
    reference = kit_subckt(kit, CELL)
    assert reference.ports == KIT_PORTS
    assert len(reference.devices) == 12
    assert compare_devices(reference, extracted("ebufn_2_magic.spice")) == []


def test_one_length_changed(kit):
    differences = compare_devices(kit_subckt(kit, CELL), extracted("ebufn_2_magic_long.spice"))
    assert "sky130_fd_pr__nfet_01v8 w=0.42 l=0.18: kit 0, extracted 1" in differences
    assert "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15: kit 2, extracted 1" in differences
    assert len(differences) == 2
