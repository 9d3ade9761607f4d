import shutil
from pathlib import Path

import pytest

from ensub.candidates import worst_error, worst_share
from ensub.checks.common import CheckError
from ensub.checks.resistance import slew_comparison
from ensub.kitreport import ReportError, above_bound, choose
from ensub.nets import Nets, Resistor
from ensub.resistance import (ResistanceError, dc_deck, dc_resistance, layer_breakdown, lumped_netlist,
                              nodal_resistance, output_stack, stage_resistances)
from ensub.spice import run_deck

CASES = Path(__file__).parent / "cases"
RC = (CASES / "einvp_2_rc.spice").read_text()
PLAIN = (CASES / "bus" / "einvp_2_magic.spice").read_text()


def resistor(name, first, second, ohms):
    return Resistor(name, first, second, ohms, 0)


# NODAL RESISTANCE

def test_two_fingers_through_a_shared_strap():
    # each finger reaches the strap through its own contact, the strap reaches the port through 10 ohm
    network = [resistor("R1", "f1", "s", 40), resistor("R2", "f2", "s", 60), resistor("R3", "s", "port", 10)]
    # half the current through each contact: mean drop 0.5 * (40 + 60) / 2 + 10
    assert nodal_resistance(network, ["f1", "f2"], ["port"]) == pytest.approx(35.0)
    assert nodal_resistance(network, ["f2", "f1"], ["port"]) == pytest.approx(35.0)
    assert nodal_resistance(network, ["f1"], ["port"]) == pytest.approx(50.0)


def test_inner_node_from_one_side_of_fingers_to_the_other():
    network = [resistor("R1", "a1", "m", 20), resistor("R2", "a2", "m", 20),
               resistor("R3", "m", "b1", 30), resistor("R4", "m", "b2", 30)]
    assert nodal_resistance(network, ["a1", "a2"], ["b1", "b2"]) == pytest.approx(10.0 + 15.0)


def test_a_net_without_resistors_has_none():
    assert nodal_resistance([], ["Z"], ["Z"]) == 0.0


def test_disjoint_terminals_fail():
    network = [resistor("R1", "a", "b", 5), resistor("R2", "c", "d", 5)]
    with pytest.raises(ResistanceError, match="not joined"):
        nodal_resistance(network, ["a"], ["d"])


def test_dc_deck_agrees_with_the_solution(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    nets = Nets(RC)
    stages = output_stack(RC, "Z", "VPWR", "pfet")
    for stage in stages:
        resistors = [r for r in nets.resistors if nets.net(r.first) == stage.net]
        deck, alias = dc_deck(resistors, stage.inward, stage.outward)
        values = run_deck(deck, tmp_path / stage.net.strip("#"))
        assert dc_resistance(values, alias, stage.inward, stage.outward) == \
            pytest.approx(nodal_resistance(resistors, stage.inward, stage.outward), rel=1e-4)


def test_dc_resistance_without_a_voltage_fails():
    with pytest.raises(ResistanceError, match="no voltage"):
        dc_resistance({"n0": 0.1}, {"a": "n0", "b": "n1"}, ["a"], ["b"])


# OUTPUT STACK

def test_pull_up_and_pull_down_stacks_of_einvp_2():
    up = output_stack(RC, "Z", "VPWR", "pfet")
    assert [stage.net for stage in up] == ["Z", "a_215_309#", "VPWR"]
    assert sorted(up[0].inward) == ["Z.t2", "Z.t3"] and up[0].outward == ["Z"]
    assert up[-1].inward == ["VPWR"] and len(up[-1].outward) == 2
    down = output_stack(RC, "Z", "VGND", "nfet")
    assert [stage.net for stage in down] == ["Z", "a_204_47#", "VGND"]
    figures = stage_resistances(RC, "Z", "VPWR", "pfet")
    assert set(figures) == {"Z", "a_215_309#", "VPWR"} and all(value > 0 for value in figures.values())
    assert stage_resistances(PLAIN, "Z", "VPWR", "pfet") == {"Z": 0.0, "a_215_309#": 0.0, "VPWR": 0.0}


def test_a_stack_that_does_not_reach_the_supply_fails():
    with pytest.raises(ResistanceError, match="no pfet leads on"):
        output_stack(RC, "Z", "VGND", "pfet")
    with pytest.raises(ResistanceError, match="no node or net VDD"):
        output_stack(RC, "Z", "VDD", "pfet")


# LUMPED COPY

def test_lumped_copy_puts_one_resistor_in_series_on_each_stage():
    copy = lumped_netlist(PLAIN, "Z", "VPWR", "pfet", {"Z": 30.0, "a_215_309#": 20.0, "VPWR": 10.0})
    lines = {line.split()[0]: line.split() for line in copy.splitlines() if line[:1] in "XR"}
    assert lines["Rlumped0"][1:] == ["lumped0", "Z", "30"]
    assert lines["Rlumped1"][1:] == ["lumped1", "a_215_309#", "20"]
    assert lines["Rlumped2"][1:] == ["lumped2", "VPWR", "10"]
    # the A pull-ups meet Z through lumped0 and the inner net through lumped1; X0 and X8 meet VPWR through lumped2
    assert {lines["X4"][3], lines["X5"][1]} == {"lumped0"}
    assert {lines["X4"][1], lines["X5"][3]} == {"lumped1"}
    assert lines["X0"][1] == "lumped2" and lines["X8"][3] == "lumped2"
    assert lines["X0"][3] == "a_215_309#"
    assert sum(line.startswith(("X1 ", "X3 ")) and "lumped" in line for line in copy.splitlines()) == 0


def test_lumped_copy_of_a_resistance_netlist_or_without_a_figure_fails():
    with pytest.raises(ResistanceError, match="without resistors"):
        lumped_netlist(RC, "Z", "VPWR", "pfet", {"Z": 1, "a_215_309#": 1, "VPWR": 1})
    with pytest.raises(ResistanceError, match="no resistance given for VPWR"):
        lumped_netlist(PLAIN, "Z", "VPWR", "pfet", {"Z": 1, "a_215_309#": 1})


# LAYER BREAKDOWN

def small_network(contact, strap):
    """A two-finger Z net whose contacts and strap come from two layers."""
    return {"contact": [resistor("R1", "f1", "s", contact), resistor("R2", "f2", "s", contact)],
            "strap": [resistor("R3", "s", "port", strap)]}


@pytest.mark.parametrize("contact, strap, first", [(80.0, 5.0, "contact"), (8.0, 50.0, "strap")])
def test_breakdown_orders_layers_by_resistance(contact, strap, first):
    network = small_network(contact, strap)
    alone = {}
    for layer, resistors in network.items():
        others = [resistor(r.name, r.first, r.second, 1e-3) for name, rs in network.items() if name != layer for r in rs]
        alone[layer] = {"Z": nodal_resistance(resistors + others, ["f1", "f2"], ["port"])}
    rows = layer_breakdown(alone, {"Z": contact / 2 + strap})
    assert [layer for layer, _ in rows["Z"]["layers"]] == [first, "contact" if first == "strap" else "strap"]
    assert dict(rows["Z"]["layers"])["contact"] == pytest.approx(contact / 2, abs=0.01)
    assert dict(rows["Z"]["layers"])["strap"] == pytest.approx(strap, abs=0.01)
    assert rows["Z"]["rest"] == pytest.approx(0.0, abs=0.01)


def test_breakdown_without_the_full_figure_fails():
    with pytest.raises(ResistanceError, match="no full figure for Z"):
        layer_breakdown({"li1": {"Z": 3.0}}, {})


# CHOICE OF NETLIST

def medians(**cells):
    return {cell: {"data_pct": value} for cell, value in cells.items()}


def test_lower_median_is_taken_in_either_order():
    first = {"c": (8.0, medians(a=5.0, b=9.0)), "rc": (6.0, medians(a=4.0, b=7.0))}
    second = {"c": (6.0, medians(a=4.0, b=7.0)), "rc": (8.0, medians(a=5.0, b=9.0))}
    assert choose(first) == ("rc", {})
    assert choose(second) == ("c", {})


def test_a_candidate_with_a_cell_above_the_bound_loses_to_a_higher_median():
    candidates = {"c": (8.0, medians(a=5.0, b=9.99)), "rc": (6.0, medians(a=4.0, b=10.01))}
    assert choose(candidates) == ("c", {})


def test_where_every_candidate_leaves_a_cell_above_the_lower_median_is_taken():
    candidates = {"c": (8.66, medians(a=5.0, b=17.6)), "rc": (7.5, medians(a=4.0, b=11.0))}
    assert choose(candidates) == ("rc", {"b": 11.0})
    candidates = {"c": (7.5, medians(a=5.0, b=17.6)), "rc": (8.66, medians(a=4.0, b=11.0))}
    assert choose(candidates) == ("c", {"b": 17.6})


def test_choice_without_candidates_or_figures_fails():
    with pytest.raises(ReportError, match="no candidate"):
        choose({})
    with pytest.raises(ReportError, match="no data entries for b"):
        above_bound({"a": {"data_pct": 1.0}, "b": {"data_pct": None}})


def test_worst_figures_of_a_candidate_in_either_order():
    items = [{"share": 0.4, "what": "x"}, {"share": 0.9, "what": "y"}]
    assert worst_share(items, "arcs.json")["what"] == "y"
    assert worst_share(items[::-1], "arcs.json")["what"] == "y"
    cases = [{"error_pct": -12.0, "case": "a", "corner": "k"}, {"error_pct": 8.0, "case": "b", "corner": "k"}]
    assert worst_error(cases, "paths.json", "bus path")["error_pct"] == -12.0
    assert worst_error(cases[::-1], "paths.json", "bus path")["error_pct"] == -12.0
    with pytest.raises(ReportError, match="no bus path"):
        worst_error([], "paths.json", "bus path")


# SECOND SIMULATION

@pytest.mark.parametrize("lumped, passed", [(1349.0, True), (1351.0, False), (851.0, True), (849.0, False)])
def test_lumped_increase_within_a_quarter_of_the_extracted_one(lumped, passed):
    # C-only 100 ps, extracted 1100 ps: an increase of 1000 ps, so a lumped increase of 750 to 1250 ps passes
    comparison = slew_comparison({"c": 100.0, "chosen": 1100.0, "lumped": lumped}, "rc", {"Z": 1.0})
    assert comparison.passed is passed


def test_lumped_increase_twice_the_extracted_one_fails():
    assert not slew_comparison({"c": 1000.0, "chosen": 1400.0, "lumped": 1800.0}, "rc", {"Z": 1.0}).passed
    assert not slew_comparison({"c": 1000.0, "chosen": 1800.0, "lumped": 1400.0}, "rc", {"Z": 1.0}).passed


def test_second_simulation_without_a_slowdown_or_a_netlist_fails():
    with pytest.raises(CheckError, match="not slower"):
        slew_comparison({"c": 1000.0, "chosen": 1000.0, "lumped": 1300.0}, "rc", {})
    with pytest.raises(CheckError, match="no slew from the lumped netlist"):
        slew_comparison({"c": 1000.0, "chosen": 1300.0}, "rc", {})
