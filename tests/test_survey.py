from ensub.grids import Grid
from ensub.survey import sign_changes, table


def grid():
    slews = [1.0, 2.0, 4.0]
    loads = [(0.002, 1e-15), (0.05, 4.9e-14)]
    found = Grid(slews, loads)
    for slew, first, second in ((1.0, 0.3, 0.5), (2.0, 0.1, 0.4), (4.0, -0.3, 0.2)):
        found.delay[(slew, 0.002)] = first
        found.delay[(slew, 0.05)] = second
    return found


def test_sign_change_is_found_in_its_interval_and_column():
    changes = sign_changes(grid(), one_column=False)
    assert len(changes) == 1
    change = changes[0]
    assert change["index"] == 0.002
    assert change["slews"] == [2.0, 4.0]
    assert abs(change["zero"] - 2.5) < 1e-12


def test_no_sign_change_in_a_column_that_stays_positive():
    found = grid()
    found.delay[(4.0, 0.002)] = 0.05
    assert sign_changes(found, one_column=False) == []


def test_table_names_the_change_and_the_columns_without_one():
    row = {"corner": "tt_025C_0v40", "cell": "sky130_fd_sc_hd__einvp_2", "arc": "TE-Z/three_state_disable/rise",
           "slews": [0.01, 4.0], "points": 3, "reach": 3.0,
           "delays": {"0.002": [0.3, -0.3], "0.05": [0.5, 0.2]}, "changes": sign_changes(grid(), False)}
    text = table([row])
    lines = text.splitlines()
    assert len(lines) == 4
    assert "zero near 2.5 ns" in lines[2]
    assert lines[3].endswith("| none |")
