from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.kitreport import Entry, cell_medians, compare_disable, entry_error, main, summarise

CELL = "sky130_fd_sc_hd__einvp_2"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def entry(own_ps, kit_ps=100.0):
    return Entry(CELL, "A", "Z", "combinational", "cell_rise", 0.1, 0.01, own_ps, kit_ps)


def test_error_is_relative_to_the_kit_value():
    assert entry_error(110.0, 100.0) == pytest.approx(10.0)
    assert entry_error(45.0, -50.0) == pytest.approx(190.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_entry_of_an_arc_in_either_order(order):
    pair = [entry(80.0), entry(105.0)]
    summary, = summarise([pair[i] for i in order])
    assert summary.worst is pair[0]
    assert summary.worst.error == pytest.approx(20.0)


@pytest.mark.parametrize("errors, median", [((10, 20, 40), 20.0), ((10, 20, 40, 50), 30.0)])
def test_median_of_odd_and_even_counts(errors, median):
    summary, = summarise([entry(100.0 + error) for error in errors])
    assert summary.count == len(errors)
    assert summary.median == pytest.approx(median)


def test_disable_at_an_off_grid_kit_point():
    own = {"cell_rise": ([0.1, 0.3], [0.01, 0.03], [[0.10, 0.20], [0.30, 0.50]])}
    kit = {"cell_rise": ([0.15], [0.025], [[0.2]])}
    compared, = compare_disable(CELL, "TE", "Z", kit, own)

    # u = 0.25 along slew, v = 0.75 along load
    expected_ps = 1000 * (0.75 * 0.25 * 0.10 + 0.25 * 0.25 * 0.30 + 0.75 * 0.75 * 0.20 + 0.25 * 0.75 * 0.50)
    assert expected_ps == pytest.approx(243.75)
    assert (compared.slew, compared.load) == (0.15, 0.025)
    assert compared.own_ps == pytest.approx(expected_ps)
    assert compared.kit_ps == pytest.approx(200.0)
    assert compared.error == pytest.approx(21.875)


@pytest.mark.parametrize("text, message", [
    (None, "signoff CSV missing"),
    (HEADER + f"{CELL},A-Z,combinational,cell_rise,0 0,12.5\n", "line 2: 6 fields"),
    (HEADER + f"{CELL},A-Z,combinational,cell_rise,0 x,12.5,13.0\n", "line 2: index '0 x'")])
def test_missing_or_garbled_csv_fails(tmp_path, capsys, text, message):
    signoff = tmp_path / "signoff"
    if text is not None:
        (signoff / "models").mkdir(parents=True)
        (signoff / "models" / "reference.tt_025C_1v80.csv").write_text(text)
    project = SimpleNamespace(kit=SimpleNamespace(liberty=tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                              config={"cells": [CELL]}, corners=lambda: [{"name": "tt_025C_1v80"}],
                              library=lambda corner: tmp_path / "ensub.lib", build=tmp_path / "build")
    output = tmp_path / "kit-corner.md"
    arguments = SimpleNamespace(report=str(signoff), run="a test", output=str(output))
    assert main(project, arguments) is False
    assert message in capsys.readouterr().out
    assert not output.exists() and not Path(project.build).exists()


def test_cell_medians_keep_data_and_enable_apart():
    entries = [entry(110.0), entry(130.0), entry(105.0),
               Entry(CELL, "TE", "Z", "three_state_enable", "cell_rise", 0.1, 0.01, 150.0, 100.0),
               Entry(CELL, "TE", "Z", "three_state_disable", "cell_rise", 0.1, 0.01, 400.0, 100.0)]
    medians = cell_medians(entries, [CELL, "sky130_fd_sc_hd__nokit_1"])
    assert medians[CELL]["data_pct"] == pytest.approx(10.0)
    assert medians[CELL]["enable_pct"] == pytest.approx(50.0)
    assert medians[CELL]["both_pct"] == pytest.approx(20.0)
    assert medians[CELL]["entries"] == 4
    assert medians["sky130_fd_sc_hd__nokit_1"]["data_pct"] is None
