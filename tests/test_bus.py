import pytest

from ensub.bus import (COUNTS, bus_cases, bus_netlist, driver_pins, failed, judge, row_key, verilog)
from ensub.pending import parse_pending
from ensub.paths import Case, PathError, PathResult, worst_path
from ensub.synth import read_netlist

EINVP = "sky130_fd_sc_hd__einvp_2"
EINVN = "sky130_fd_sc_hd__einvn_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
RUNG = "tt_025C_0v80"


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
    assert judge([result(cases[0], sta)], [], [CORNER], [EINVP])[0].verdict == verdict


def rows_of(*lines):
    rows, problems = parse_pending("".join(f"{line}   -20.0 %\n" for line in lines))
    assert not problems
    return rows


def test_listed_miss_and_stale_rows(cases):
    miss, ok = result(cases[0], 0.8), result(cases[1], 1.0)
    gone = Case("einvp_2/5off/A0", "a", "rise", "z", "rise", ())
    rows = rows_of(row_key(CORNER, gone), row_key(CORNER, cases[0]), row_key(CORNER, cases[1]))
    judgements = judge([miss, ok], rows, [CORNER], [EINVP, EINVN])
    verdicts = {j.key: j.verdict for j in judgements}
    assert verdicts[row_key(CORNER, cases[0])] == "listed miss"
    assert verdicts[row_key(CORNER, cases[1])] == "row without a miss"
    assert verdicts[f"ensub:bus:{CORNER}/einvp_2/5off/A0/rise"] == "row without a case"
    assert len(failed(judgements)) == 2
    # results come first, in their own order, for the report's table
    assert [j.key for j in judgements[:2]] == [row_key(CORNER, cases[0]), row_key(CORNER, cases[1])]


def test_rows_of_a_corner_or_cell_not_run_are_left_alone(cases):
    ok = result(cases[1], 1.0)
    other_corner = row_key(RUNG, cases[0])
    other_cell = f"ensub:bus:{CORNER}/ebufn_2/1off/A0/rise"
    judgements = judge([ok], rows_of(other_corner, other_cell), [CORNER], [EINVP, EINVN])
    assert [(j.key, j.verdict) for j in judgements] == [(row_key(CORNER, cases[1]), "pass")]
    assert failed(judgements) == []


@pytest.mark.parametrize("corners, cells", [([CORNER, RUNG], [EINVP]), ([RUNG, CORNER], [EINVN, EINVP])])
def test_row_of_a_corner_and_cell_run_without_its_case_fails(cases, corners, cells):
    # the result is at CORNER only, so the row of RUNG names no case that ran
    judgements = judge([result(cases[1], 1.0)], rows_of(row_key(RUNG, cases[0])), corners, cells)
    assert [(j.key, j.verdict) for j in failed(judgements)] == [(row_key(RUNG, cases[0]), "row without a case")]


@pytest.mark.parametrize("key", ["ensub:bus:tt_025C_1v80", "ensub:bus:tt_025C_1v80/einvp_2",
                                 "ensub:bus:/einvp_2/1off/A0/rise"])
def test_unreadable_bus_row_fails(cases, key):
    judgements = judge([result(cases[1], 1.0)], rows_of(key), [CORNER], [EINVP])
    assert [(j.key, j.verdict) for j in failed(judgements)] == [(key, "unreadable row")]


def test_unlisted_miss_fails(cases):
    assert [j.verdict for j in failed(judge([result(cases[0], 0.8)], [], [CORNER], [EINVP]))] == ["miss"]


def test_worst_state_in_both_orders(cases):
    state_0 = result(cases[0], 0.95)   # A0
    state_1 = result(cases[2], 0.80)   # A1
    assert cases[0].path.endswith("A0") and cases[2].path.endswith("A1")
    assert worst_path([state_0, state_1]) is state_1
    assert worst_path([state_1, state_0]) is state_1
