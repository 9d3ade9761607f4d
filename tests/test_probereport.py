import pytest

import ensub.runner as runner_module
from ensub.probereport import Centre, ProbeReportError, judge, passed_by, render, tally, verdicts, worst
from ensub.runner import Job, FixedRender, Runner, recorded_job
from ensub.spice import Cache, deck_key

SLEWS = [0.01, 0.03, 0.08, 0.2]
LOADS = [0.001, 0.003, 0.006]


def snapshot(centres, delay=None):
    """One round of a grid whose delay bends along the slew axis in its last interval alone; slew is flat."""
    delay = delay or [[0.05 + (0.02 if a == 3 else 0.0) + 0.001 * b for b in range(3)] for a in range(4)]
    return {"cell": "sky130_fd_sc_hd__einvp_2", "edge": "A-Z/combinational/fall", "round": 1, "slews": SLEWS,
            "loads": LOADS, "delay": delay, "slew": [[0.03] * 3 for _ in range(4)], "centres": centres}


def centre(k, j, delay, output_slew=0.03):
    return {"cell": [k, j], "slew": (SLEWS[k] + SLEWS[k + 1]) / 2, "index": (LOADS[j] + LOADS[j + 1]) / 2,
            "delay": delay, "output_slew": output_slew}


def test_a_centre_that_misses_where_the_table_predicts_nothing_is_passed_by():
    # cell (0, 0) is flat (not selected) yet its simulated delay is 5 ps off; cell (2, 0) bends and is selected
    table_00 = 0.05 + 0.0005
    found = judge("tt_025C_1v80", snapshot([centre(0, 0, table_00 + 0.005), centre(2, 0, 0.0605)]))
    by_cell = {(c.slew, c.kind): c for c in found}
    first = by_cell[((SLEWS[0] + SLEWS[1]) / 2, "delay")]
    assert first.missed and not first.selected
    assert passed_by(found) == [first]
    assert first.error_ps == pytest.approx(-5.0)
    assert all(c.selected for c in found if c.slew == (SLEWS[2] + SLEWS[3]) / 2)


def test_a_round_without_centres_fails():
    with pytest.raises(ProbeReportError, match="no centre probe"):
        judge("tt_025C_1v80", snapshot([]))


def make(error_ps, corner="tt_025C_1v80", selected=False, kind="delay", slew=0.1):
    return Centre(corner, "sky130_fd_sc_hd__einvp_2", "A-Z/combinational/fall", kind, 1, slew, 0.002,
                  0.1 + error_ps / 1000, 0.1, 0.0, selected)


def test_the_worst_centre_is_the_largest_error_in_either_order():
    small, large = make(3.0), make(-4.0)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert worst([]) is None


def test_a_class_is_fit_only_where_nothing_was_passed_by():
    passed = make(3.0, corner="tt_025C_0v40")            # past half the bound (2.5 ps at 100 ps), not selected
    chosen = make(3.0, corner="tt_025C_0v50", selected=True)
    inside = make(2.4, corner="tt_025C_0v50")            # just inside half the bound
    found = verdicts([("kit", [chosen, inside]), ("below", [inside]), ("below", [passed])])
    assert found["kit"] == (True, [])
    assert found["below"] == (False, [passed])
    assert "above" not in found


def test_tally_counts_a_point_once_across_rounds_and_tables():
    first = make(3.0)
    again = make(3.0, selected=True)
    again.round = 2
    slew_table = make(0.5, kind="slew")
    assert tally([first, again, slew_table]) == {"centres": 1, "selected": 1, "turn_only": 0, "missed": 1, "passed": 1,
                                                  "estimate_passed": 1}
    turned = make(0.1, slew=0.2, selected=True)
    turned.turn_only = True
    assert tally([turned])["turn_only"] == 1


def test_render_names_the_run_and_every_class():
    text = render("a named run", [("tt_025C_0v40", "below", ["c"], [make(3.0, corner="tt_025C_0v40")])],
                  {"full": {"tt_025C_0v40": {"decks": 10, "cpu_seconds": 20.0}},
                   "selected": {"tt_025C_0v40": {"decks": 4, "cpu_seconds": 8.0}}},
                  verdicts([("below", [make(3.0, corner="tt_025C_0v40")])]))
    assert "a named run" in text and "10 / 4" in text and "20 / 8" in text
    assert "- kit: no corner of this class ran" in text and "below: the selection passed by 1" in text


def test_a_recorded_deck_is_charged_its_recorded_cpu_and_not_rerun(tmp_path, monkeypatch):
    def never(text, folder):
        raise AssertionError("a recorded deck ran again")
    monkeypatch.setattr(runner_module, "run_deck", never)
    job = Job("cell", "deck", FixedRender("* a deck\n"), ["delay0"])
    Cache(tmp_path / "record").put(deck_key("* a deck\n"), {"values": {"delay0": 1e-11}, "cpu": 2.5})
    values, hit, missing, cpu = recorded_job(job, tmp_path / "record", tmp_path / "runs", 0)
    assert (values, hit, missing, cpu) == ({"delay0": 1e-11}, False, [], 2.5)
    runner = Runner(tmp_path / "way", 1, 0, records=tmp_path / "record")
    assert runner.run([job], "tt_025C_1v80 probes") == [{"delay0": 1e-11}]
    assert runner.by_corner["tt_025C_1v80"]["cpu_seconds"] == 2.5 and runner.hits == 0


def test_a_deck_not_in_the_record_runs_and_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(runner_module, "run_deck", lambda text, folder: {"delay0": 3e-11})
    job = Job("cell", "deck", FixedRender("* another deck\n"), ["delay0"])
    values, hit, missing, _ = recorded_job(job, tmp_path / "record", tmp_path / "runs", 0)
    assert values == {"delay0": 3e-11} and not hit and not missing
    assert Cache(tmp_path / "record").get(deck_key("* another deck\n"))["values"] == {"delay0": 3e-11}


def test_a_centre_chosen_for_a_turn_alone_would_be_passed_by_the_estimate_alone():
    from ensub.probereport import passed_by_estimate
    turned = make(3.0, selected=True)
    turned.turn_only = True
    estimated = make(3.0, selected=True, slew=0.3)
    assert passed_by([turned, estimated]) == []
    assert passed_by_estimate([turned, estimated]) == [turned]
