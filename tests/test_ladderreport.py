import pytest

from ensub import ladderreport
from ensub.ladderreport import ReportError, check_worst, figure, miss_share, miss_text, read_json, worst_miss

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


CROSSING = {"kind": "crossing", "axis": "slew", "interval": 3, "slew": 772.4, "index": 0.0029373, "table": 0.0,
            "probe": -0.006085}
DELAY = {"kind": "delay", "axis": "slew", "interval": 26, "slew": 548214.0, "index": 0.0029373, "table": 53905.8,
         "probe": 56835.4}


def test_miss_shares_use_the_bound_each_miss_was_held_to():
    assert miss_share(CROSSING) == pytest.approx(6.085 / 2)
    assert miss_share(DELAY) == pytest.approx((56835.4 - 53905.8) / (56835.4 * 0.025))
    assert miss_share(dict(DELAY, table=0.0105, probe=0.0100)) == pytest.approx(0.5)   # the 1 ps floor


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_in_both_orders(order):
    arc = {"related_pin": "TE", "pin": "Z", "timing_type": "three_state_enable",
           "misses": {"rise": [CROSSING, DELAY][::order], "fall": []}}
    assert worst_miss(arc) is CROSSING
    assert miss_text(DELAY) == ("delay probe at 5.4821e+05 ns and 2.937 fF: table 5.3906e+07 ps, ngspice 5.6835e+07 ps "
                                "(-5.2 %, refinement bound 2.5 % or 1 ps)")
    assert "gives -6.085 ps where the table is zero" in miss_text(CROSSING)


def test_a_left_out_arc_without_a_miss_fails():
    with pytest.raises(ReportError, match="left out with no miss"):
        worst_miss({"related_pin": "A", "pin": "Z", "timing_type": "combinational", "misses": {"rise": []}})


def test_history_text_names_a_pending_row_without_a_point():
    # make run at 5129408 stopped in ensub report ladder with a KeyError on such a record (a stale row of
    # ensub check history); the report now names it beside the points of its corner
    records = [{"key": "ensub:history:tt_025C_0v35/einvp_2/TE-Z/fall/slow-light", "verdict": "row without a point"},
               {"key": "a", "verdict": "listed miss", "corner": "tt_025C_0v35"},
               {"key": "b", "verdict": "pass", "corner": "tt_025C_0v35"},
               {"key": "c", "verdict": "pass", "corner": "tt_025C_0v40"}]
    assert ladderreport.history_text(records, "tt_025C_0v35") == "1 of 2 (1 pending rows match no point)"
    assert ladderreport.history_text(records[::-1], "tt_025C_0v40") == "0 of 1"
    assert ladderreport.history_text(records, "tt_025C_1v80") == "0 of 0"
