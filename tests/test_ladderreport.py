import pytest

from ensub.ladderreport import ReportError, check_worst, figure, read_json

REPORT = {"comparisons": [
    {"corner": "tt_025C_0v80", "what": "cell/tt_025C_0v80/delay/A-Z/fall", "share": 0.4, "model": 1.0, "reference": 1.1},
    {"corner": "tt_025C_0v80", "what": "cell A-Z/combinational/fall cell_fall at 0.5 ns, 3 fF", "share": 0.9,
     "model": 2.0, "reference": 2.1},
    {"corner": "tt_025C_1v28", "what": "cell/tt_025C_1v28/slew/A-Z/rise", "share": 1.2, "model": 3.0, "reference": 3.5}]}


def test_worst_is_taken_per_corner_and_kind():
    assert check_worst(REPORT, "tt_025C_0v80", "stand-in")[:2] == (0.4, "cell/tt_025C_0v80/delay/A-Z/fall")
    assert check_worst(REPORT, "tt_025C_0v80", "direct")[0] == 0.9
    assert check_worst(REPORT, "tt_025C_0v80")[0] == 0.9
    assert check_worst(REPORT, "tt_025C_1v28")[0] == 1.2
    assert check_worst(REPORT, "tt_025C_0v60") is None


def test_worst_in_both_orders():
    reordered = {"comparisons": list(reversed(REPORT["comparisons"]))}
    assert check_worst(reordered, "tt_025C_0v80") == check_worst(REPORT, "tt_025C_0v80")


def test_figure_names_a_corner_that_was_not_run():
    assert figure(None) == "nothing compared"
    assert figure((0.5, "x", 1.0, 2.0, 3)).startswith("50 % of the bound over 3")


def test_missing_and_garbled_reports_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_json(tmp_path / "none.json", "check arcs report")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"comparisons\": [")
    with pytest.raises(ReportError, match="cannot read"):
        read_json(garbled, "check arcs report")
