from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ensub.benches import BenchError, stack_reference
from ensub.arcs import disable_edges
from ensub.checks.common import CheckError, written_edges
from ensub.checks.disable import compare_direct, compare_release, release_point
from ensub.measure import MeasureError, disable_crossing, disable_current, read_columns

CASES = Path(__file__).parent / "cases"

EDGE = 20e-12
EDGE_START_S = 20e-12   # ensub.runner.EDGE_START
ON = 1e-4


def waveform(pieces, stop=400e-12, step=0.5e-12):
    """Current through time: ON before the edge, then the given (start, end, from, to) linear pieces, else 0."""
    times = np.arange(0.0, stop, step)
    current = np.where(times < EDGE, ON, 0.0)
    for start, end, first, last in pieces:
        inside = (times >= start) & (times < end)
        current[inside] = first + (last - first) * (times[inside] - start) / (end - start)
    return times, current


# MEASURE

def test_the_last_crossing_is_taken_after_a_coupling_spike():
    # the current dips below 10 % at 40 ps, a coupling spike lifts it to 2.5 times the on current,
    # and the true fall through 10 % is at 140 ps
    times, current = waveform([(EDGE, 40e-12, ON, 0.05 * ON), (40e-12, 60e-12, 0.05 * ON, 2.5 * ON),
                               (60e-12, 120e-12, 2.5 * ON, 0.2 * ON), (120e-12, 160e-12, 0.2 * ON, 0.0)])
    crossing, on = disable_crossing(times, current, EDGE, "test point")
    assert on == pytest.approx(ON)
    assert crossing == pytest.approx(140e-12, abs=0.05e-12)


def test_magnitude_is_used_for_a_negative_on_current():
    times, current = waveform([(EDGE, 120e-12, -ON, 0.0)])
    current[times < EDGE] = -ON
    crossing, _ = disable_crossing(times, current, EDGE, "test point")
    assert crossing == pytest.approx(EDGE + 0.9 * 100e-12, abs=0.05e-12)


def test_a_current_that_never_falls_below_ten_percent_fails_naming_the_point():
    times, current = waveform([(EDGE, 400e-12, ON, 0.2 * ON)])
    with pytest.raises(MeasureError, match=r"einvp_2 TE-Z/three_state_disable/rise at 0.65 ns"):
        disable_crossing(times, current, EDGE, "sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise at 0.65 ns")


def test_a_window_that_ends_above_the_threshold_fails():
    times, current = waveform([(EDGE, 60e-12, ON, 0.0), (300e-12, 400e-12, 0.0, 0.5 * ON)])
    with pytest.raises(MeasureError, match="end of the window"):
        disable_crossing(times, current, EDGE, "point")


def test_no_on_current_fails():
    times, current = waveform([])
    current[:] = 0.0
    with pytest.raises(MeasureError, match="no on current"):
        disable_crossing(times, current, EDGE, "point")


def slow_edge(stop=12e-6, step=1e-9):
    """A slow enable edge below threshold: the channel current of 1 nA falls linearly to zero from 1 to 4 us,
    crossing 10 percent at 3.7 us, while the ramp to 8 us couples 0.5 nA into Z. The rail-held copy
    carries the coupled current alone."""
    times = np.arange(0.0, stop, step)
    channel = np.interp(times, [0.0, 1e-6, 4e-6, stop], [1e-9, 1e-9, 0.0, 0.0])
    coupled = np.where((times > 1.01e-6) & (times < 8e-6), 0.5e-9, 0.0)
    return times, channel + coupled, coupled


def test_without_the_subtraction_the_crossing_lands_at_the_ramp_end():
    times, held, rail = slow_edge()
    raw, on = disable_crossing(times, disable_current(held, rail, subtract=False), 1e-6, "raw")
    assert on == pytest.approx(1e-9)
    assert raw == pytest.approx(8e-6, abs=1e-9)
    subtracted, _ = disable_crossing(times, disable_current(held, rail), 1e-6, "subtracted")
    assert subtracted == pytest.approx(3.7e-6, abs=1e-9)


def test_disable_current_of_ragged_copies_fails():
    with pytest.raises(MeasureError, match="differ in length"):
        disable_current(np.zeros(5), np.zeros(4))


def test_read_columns_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_columns(tmp_path / "disable0.txt", 2)
    path = tmp_path / "disable1.txt"
    path.write_text("0 1 2\n1e-12 1 x\n2e-12 1 2\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_columns(path, 2)
    path.write_text("0 1 2\n2e-12 1 2\n1e-12 1 2\n")
    with pytest.raises(MeasureError, match="goes back"):
        read_columns(path, 2)
    path.write_text("0 1 2\n1e-12 1 2\n2e-12 1 2\n")
    times, held, rail = read_columns(path, 2)
    assert list(times) == [0.0, 1e-12, 2e-12] and list(rail) == [2.0, 2.0, 2.0]


# REFERENCE COPY

def test_stack_reference_moves_only_the_output_stack_rail():
    netlist = (CASES / "ebufn_2_magic.spice").read_text()
    copied = stack_reference(netlist, "sky130_fd_sc_hd__ebufn_2", "Z", "VPWR")
    lines = {line.split()[0]: line.split() for line in copied.splitlines() if line.startswith("X")}
    assert copied.splitlines()[2].split()[1:] == ["sky130_fd_sc_hd__ebufn_2_stack", "TE_B", "Z", "VGND", "VPWR", "A",
                                                  "VPB", "VNB", "STACK"]
    assert lines["X5"][3] == "STACK" and lines["X7"][1] == "STACK"
    assert lines["X2"][1] == "VPWR" and lines["X4"][3] == "VPWR"
    assert sum(line.count("STACK") for line in copied.splitlines()[3:]) == 2

    pulled_down = stack_reference(netlist, "sky130_fd_sc_hd__ebufn_2", "Z", "VGND")
    moved = [line.split()[0] for line in pulled_down.splitlines()[3:] if "STACK" in line]
    assert moved == ["X3", "X6"]
    with pytest.raises(BenchError, match="nokit"):
        stack_reference(netlist, "nokit_cell", "Z", "VPWR")


# OFF-GRID CHECK

def direct(table_ps, measured_ps):
    table = ([0.01, 1.5], [0.002, 0.1], [[table_ps / 1000.0] * 2] * 2)
    job = SimpleNamespace(cell="cell", context={"edge": SimpleNamespace(name="TE-Z/three_state_disable/rise"),
                                                "table": table, "index": 0.05, "slews": [0.5]})
    return compare_direct([job], [{"delay0": measured_ps * 1e-12}])[0]


def test_direct_comparison_just_past_each_bound():
    assert not direct(105.1, 100.0).passed and direct(104.9, 100.0).passed
    assert not direct(12.05, 10.0).passed and direct(11.95, 10.0).passed
    assert not direct(-12.05, -10.0).passed


def test_release_band_and_guard():
    def jobs(first, second):
        return [SimpleNamespace(cell="cell", context={"edge": SimpleNamespace(name=name), "table": table})
                for name, table in (("rise", first), ("fall", second))]

    def values(first, second):
        return [{"middle": 0.0, "departure": first * 1e-12}, {"middle": 0.0, "departure": second * 1e-12}]

    assert [c.passed for c in compare_release(jobs(44.7, 286.8), values(58.7, 388.9))] == [True, True]
    assert [c.passed for c in compare_release(jobs(286.8, 44.7), values(58.7, 388.9))] == [False, False]
    assert [c.passed for c in compare_release(jobs(89.4, 573.6), values(58.7, 388.9))] == [False, False]
    assert [c.passed for c in compare_release(jobs(22.35, 143.4), values(58.7, 388.9))] == [False, False]
    assert [c.passed for c in compare_release(jobs(58.8, 194.0), values(58.7, 388.9))] == [False, False]
    assert [c.passed for c in compare_release(jobs(58.6, 194.5), values(58.7, 388.9))] == [True, True]
    with pytest.raises(CheckError, match="cannot tell"):
        compare_release(jobs(44.0, 50.0), values(47.0, 90.0))
    with pytest.raises(CheckError, match="not positive"):
        compare_release(jobs(44.0, 50.0), values(-1.0, 90.0))


# RELEASE POINT AND LEFT-OUT ARCS

def disable_library(cell, slews, rise, fall):
    timings = [{"pin": "Z", "related_pin": "TE", "timing_type": "three_state_disable", "timing_sense": "negative_unate",
                "tables": {"cell_rise": (slews, [0.003, 0.1], [[v, v] for v in rise]),
                           "cell_fall": (slews, [0.003, 0.1], [[v, v] for v in fall])}}]
    return {cell.name: {"pins": {"Z": 0.002}, "directions": {}, "timings": timings}}


def test_release_point_takes_the_second_slowest_kit_slew(kit_cells):
    _, cells = kit_cells
    cell = cells["sky130_fd_sc_hd__einvp_2"]
    kit_slews = [timing.tables["cell_rise"].index_1 for timing in cell.timings
                 if timing.timing_type == "three_state_disable"][0]
    slews = kit_slews + [kit_slews[-1] * 2.3]
    library = disable_library(cell, slews, [0.006 - 0.01 * k for k in range(len(slews))],
                              [0.14 + 0.1 * k for k in range(len(slews))])
    _, points = release_point([cell], library)
    assert {point[1] for point in points} == {kit_slews[-2]}
    row = len(kit_slews) - 2
    assert sorted(point[3] for point in points) == pytest.approx([6.0 - 10.0 * row, 140.0 + 100.0 * row])


def test_a_left_out_arc_is_named_and_a_missing_cell_fails(kit_cells, capsys):
    _, cells = kit_cells
    cell = cells["sky130_fd_sc_hd__einvp_2"]
    library = {cell.name: {"pins": {}, "directions": {}, "timings": []}}
    assert written_edges(library, cell, disable_edges(cell), "check disable") == []
    assert capsys.readouterr().out.count("is left out of the library") == 2
    with pytest.raises(CheckError, match="not in the library"):
        written_edges({}, cell, disable_edges(cell), "check disable")


# THE SUBTRACTION ON RECORD

def test_subtraction_render_measures_both_and_keeps_its_own_deck(tmp_path, monkeypatch):
    import ensub.runner
    from ensub.benches import DisablePoint
    from ensub.checks.disable import SUBTRACTION_TITLE, SubtractionRender
    from ensub.runner import DisableRender

    times, held, rail = slow_edge()
    shift = EDGE_START_S - 1e-6   # the synthetic edge starts at 1 us, the bench's at EDGE_START
    np.savetxt(tmp_path / "disable0.txt", np.column_stack([times + shift, held, rail]))
    edge = SimpleNamespace(name="TE-Z/three_state_disable/rise")
    render = SubtractionRender(SimpleNamespace(cell="sky130_fd_sc_hd__einvp_2"), edge,
                               [DisablePoint(0, 5000.0, 1e-15, 12e-6)])
    values = render.collect({"middle0": EDGE_START_S + 1e-6}, tmp_path)
    assert values["delay0"] == pytest.approx(1.7e-6, abs=2e-9)
    assert values["raw0"] == pytest.approx(6e-6, abs=2e-9)

    # the same bench, one comment line apart, so the cache cannot hand the table's values to it
    monkeypatch.setattr(ensub.runner, "disable_deck", lambda *arguments: "* disable\n.end\n")
    plain = DisableRender(render.setting, edge, render.points)
    assert render() == SUBTRACTION_TITLE + plain()
    assert SUBTRACTION_TITLE.startswith("* ") and SUBTRACTION_TITLE.count("\n") == 1


def test_compare_subtraction_records_both_values():
    from ensub.checks.disable import compare_subtraction, subtraction_line

    job = SimpleNamespace(cell="sky130_fd_sc_hd__einvp_2",
                          context={"edge": SimpleNamespace(name="TE-Z/three_state_disable/fall"), "slews": [4000.0],
                                   "tables": [1000.0], "index": 0.0029373})
    comparisons, records = compare_subtraction([job], [{"delay0": 1.04e-9, "raw0": 3.5e-9}], "tt_025C_0v40")
    assert comparisons[0].passed and comparisons[0].reference == pytest.approx(1040.0)
    assert records[0]["raw_ps"] == pytest.approx(3500.0)
    assert "(table 1000 ps): 1040 ps with the subtraction, 3500 ps without (+2460 ps)" in subtraction_line(records[0])
    comparisons, _ = compare_subtraction([job], [{"delay0": 1.06e-9, "raw0": 3.5e-9}], "tt_025C_0v40")
    assert not comparisons[0].passed


def test_subtraction_without_einvp_2_fails(kit_cells):
    from ensub.checks.disable import subtraction_jobs

    _, cells = kit_cells
    cell = cells["sky130_fd_sc_hd__einvn_1"]
    with pytest.raises(CheckError, match="einvp_2 is not characterised"):
        subtraction_jobs([cell], {}, {}, {})
    with pytest.raises(CheckError, match="not in the library"):
        subtraction_jobs([cells["sky130_fd_sc_hd__einvp_2"]], {}, {}, {})


def test_a_left_out_disable_arc_is_recorded_without_a_comparison():
    from ensub.checks.disable import compare_subtraction, subtraction_line

    job = SimpleNamespace(cell="sky130_fd_sc_hd__einvp_2",
                          context={"edge": SimpleNamespace(name="TE-Z/three_state_disable/rise"), "slews": [100.0, 4000.0],
                                   "tables": [None, None], "index": 0.0029373})
    comparisons, records = compare_subtraction([job], [{"delay0": 1.0e-9, "raw0": 3.0e-9, "delay1": 2.0e-9,
                                                         "raw1": 5.0e-9}], "tt_025C_0v40")
    assert comparisons == [] and [r["table_ps"] for r in records] == [None, None]
    assert [r["raw_ps"] - r["subtracted_ps"] for r in records] == pytest.approx([2000.0, 3000.0])
    assert "(the arc is left out)" in subtraction_line(records[0])


def test_result_axes_keep_a_left_out_arc_and_fail_without_it():
    from ensub.checks.disable import result_axes

    result = {"arcs": [{"related_pin": "TE", "timing_type": "three_state_disable",
                        "tables": {"cell_rise": {"index_1": [0.01, 5.0], "index_2": [0.003, 0.1], "values": []}}}]}
    assert result_axes(result, "TE", "cell_rise") == ([0.01, 5.0], [0.003, 0.1])
    with pytest.raises(CheckError, match="no three_state_disable cell_fall table of TE"):
        result_axes(result, "TE", "cell_fall")
    with pytest.raises(CheckError, match="hold no"):
        result_axes({}, "TE", "cell_rise")


@pytest.mark.parametrize("index_1, slews", [
    ([0.01, 1.5], [1.5]), ([0.01, 100.0], [100.0]), ([0.01, 100.0, 952800.0], [100.0, 952800.0])])
def test_subtraction_slews_take_the_review_case_inside_the_axis(index_1, slews):
    from ensub.checks.disable import subtraction_slews

    assert subtraction_slews(index_1) == slews


def test_an_exponential_decay_is_resolved_between_coarse_samples():
    # 10 % of the on current is reached at EDGE + tau ln 10 = 115.1 ns, between samples 20 ns apart
    tau = 50e-9
    times = np.concatenate([[0.0], EDGE + np.arange(0.0, 2e-6, 20e-9)])
    current = np.where(times < EDGE, ON, ON * np.exp(-(times - EDGE) / tau))
    crossing, _ = disable_crossing(times, current, EDGE, "test point")
    assert crossing == pytest.approx(EDGE + tau * np.log(10), rel=1e-9)


def test_a_fall_onto_zero_between_samples_is_joined_by_a_line():
    times = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    current = np.array([ON, ON, ON, 0.0, 0.0])
    crossing, _ = disable_crossing(times, current, 15e-12, "test point")
    assert crossing == pytest.approx(29e-12)
