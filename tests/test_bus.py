import pytest

from ensub.bus import (COUNTS, bus_cases, bus_netlist, driver_pins, failed, judge, row_key, verilog)
from ensub.checks.coverage import parse_pending
from ensub.paths import Case, PathError, PathResult, worst_path
from ensub.synth import read_netlist

EINVP = "sky130_fd_sc_hd__einvp_2"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"


def library(*cells):
    return {cell: {"directions": {"A": ("input", False), "TE": ("input", False), "TE_B": ("input", False),
                                  "Z": ("output", True)}} for cell in cells}


def result(case, sta, spice=1.0):
    return PathResult(CORNER, "bus", case, sta, spice)


# NETLIST

def test_driver_pins_of_each_kind(kit_cells):
    _, cells = kit_cells
    einvp = driver_pins(cells[EINVP])
    ebufn = driver_pins(cells[EBUFN])
    assert (einvp.data, einvp.enable, einvp.enabled, einvp.inverting) == ("A", "TE", 1, True)
    assert (ebufn.data, ebufn.enable, ebufn.enabled, ebufn.inverting) == ("A", "TE_B", 0, False)


@pytest.mark.parametrize("count", COUNTS)
def test_bus_netlist_round_trip(kit_cells, count):
    _, cells = kit_cells
    netlist = bus_netlist(cells[EINVP], count, library(EINVP))
    read = read_netlist(verilog(netlist))
    assert read.module == f"bus_einvp_2_{count}"
    assert [i.pins for i in read.instances] == [{"A": "a", "TE": "en", "Z": "z"}] + \
        [{"A": "a_off", "TE": "en_off", "Z": "z"}] * count


def test_bus_netlist_without_the_driver_cell_fails(kit_cells):
    _, cells = kit_cells
    with pytest.raises(PathError, match=f"{EBUFN} is not in the library"):
        bus_netlist(cells[EBUFN], 1, library(EINVP))


def test_bus_cases_hold_enables_and_edges(kit_cells):
    _, cells = kit_cells
    einvp = {case.name: dict(case.held) for case in bus_cases(cells[EINVP], 3)}
    assert einvp["einvp_2/3off/A1:a-fall:z-rise"] == {"a_off": 1, "en": 1, "en_off": 0}
    ebufn = {case.name: dict(case.held) for case in bus_cases(cells[EBUFN], 1)}
    assert ebufn["ebufn_2/1off/A0:a-rise:z-rise"] == {"a_off": 0, "en": 0, "en_off": 1}
    assert len(einvp) == len(ebufn) == 4


# JUDGEMENT

@pytest.fixture
def cases(kit_cells):
    _, cells = kit_cells
    return bus_cases(cells[EINVP], 1)


@pytest.mark.parametrize("sta, verdict", [(1.0999, "pass"), (1.1001, "miss"), (0.9001, "pass"), (0.8999, "miss")])
def test_bus_bound_just_past_ten_percent(cases, sta, verdict):
    assert judge([result(cases[0], sta)], [])[0].verdict == verdict


def test_listed_miss_and_stale_rows(cases):
    miss, ok = result(cases[0], 0.8), result(cases[1], 1.0)
    gone = Case("x", "a", "rise", "z", "rise", ())
    rows, problems = parse_pending(f"{row_key(CORNER, gone)}   gone, -20 %\n{row_key(CORNER, cases[0])}   -20.0 %\n"
                                   f"{row_key(CORNER, cases[1])}   -3 %\n")
    assert not problems
    verdicts = {j.key: j.verdict for j in judge([miss, ok], rows)}
    assert verdicts[row_key(CORNER, cases[0])] == "listed miss"
    assert verdicts[row_key(CORNER, cases[1])] == "row without a miss"
    assert verdicts[f"ensub:bus:{CORNER}/x/rise"] == "row without a case"
    assert len(failed(judge([miss, ok], rows))) == 2


def test_unlisted_miss_fails(cases):
    assert [j.verdict for j in failed(judge([result(cases[0], 0.8)], []))] == ["miss"]


def test_worst_state_in_both_orders(cases):
    state_0 = result(cases[0], 0.95)   # A0
    state_1 = result(cases[2], 0.80)   # A1
    assert cases[0].path.endswith("A0") and cases[2].path.endswith("A1")
    assert worst_path([state_0, state_1]) is state_1
    assert worst_path([state_1, state_0]) is state_1
