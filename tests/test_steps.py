import pytest

from ensub.runner import Job
from ensub.steps import (DEFAULT_TRTOL, TODAY, Case, Record, StudyError, allowed, choose, crossing_miss, judge,
                         setting_options, worst_share)


def record(case, count, trtol, cpu, share=0.5, kind="data", klass="kit", miss=None, failure=None):
    setting = "today" if (count, trtol) == (TODAY[kind], DEFAULT_TRTOL) else f"{count}/{trtol}"
    return Record(case, kind, klass, setting, count, trtol, cpu, None if miss is not None else share, "delay0",
                  miss=miss, failure=failure)


def today(case, cpu=10.0, **more):
    return record(case, 2000, DEFAULT_TRTOL, cpu, share=0.1, **more)


# TENTH OF THE BOUND

def test_a_tenth_of_the_bound_is_half_a_percent_or_a_fifth_of_a_picosecond():
    assert allowed("delay0", 1e-9) == pytest.approx(5e-12)
    assert allowed("slew1", 10e-12) == pytest.approx(0.2e-12)
    assert allowed("qfirst0", -2e-15) == pytest.approx(1e-17)


@pytest.mark.parametrize("deviation, inside", [(0.999, True), (1.001, False)])
def test_deviation_just_inside_and_just_past_the_tenth(deviation, inside):
    reference = {"delay0": 1e-9, "slew0": 2e-9}
    share, name = worst_share({"delay0": 1e-9 + deviation * 5e-12, "slew0": 2e-9}, reference)
    assert name == "delay0" and (share <= 1.0) == inside


def test_worst_share_takes_the_larger_in_both_orders():
    reference = {"delay0": 1e-9, "delay1": 1e-9}
    assert worst_share({"delay0": 1.004e-9, "delay1": 1.002e-9}, reference)[1] == "delay0"
    assert worst_share({"delay0": 1.002e-9, "delay1": 1.004e-9}, reference)[1] == "delay1"


def test_a_missing_measure_fails_the_study():
    with pytest.raises(StudyError, match="slew0"):
        worst_share({"delay0": 1e-9}, {"delay0": 1e-9, "slew0": 1e-9})


def test_crossing_verdict_against_the_two_picosecond_floor():
    assert not crossing_miss(1.9e-12, 0.0) and crossing_miss(2.1e-12, 0.0)


# OPTIONS

def test_options_of_a_setting():
    options = "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18 trtol=3"
    assert setting_options(options, 7) == "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18"
    assert setting_options(options, 2).endswith("trtol=2") and setting_options(options, 2).count("trtol") == 1
    assert "reltol=1e-05" in setting_options(options, 7, reference=True)


# CHOICE RULE

def test_the_cheapest_passing_count_is_taken_in_both_orders():
    for order in (1, -1):
        records = [today("a"), record("a", 400, 7, 4.0, share=0.99), record("a", 1000, 7, 6.0, share=0.2)][::order]
        trtol, counts, _ = choose(records)
        assert trtol == 7 and counts == {("data", "kit"): 400}


def test_a_count_just_past_the_tenth_is_not_taken():
    records = [today("a"), record("a", 400, 7, 4.0, share=1.01), record("a", 1000, 7, 6.0, share=0.2)]
    assert choose(records)[1] == {("data", "kit"): 1000}


def test_a_cheaper_setting_that_is_slower_on_one_deck_is_not_taken():
    records = [today("a", cpu=10.0), today("b", cpu=2.0),
               record("a", 400, 7, 3.0), record("b", 400, 7, 2.5),
               record("a", 1000, 7, 8.0), record("b", 1000, 7, 1.9)]
    assert choose(records)[1] == {("data", "kit"): 1000}


def test_a_setting_that_turns_a_crossing_verdict_is_not_taken():
    records = [today("a"), today("x", miss=False), record("a", 400, 7, 4.0), record("x", 400, 7, 4.0, miss=True),
               record("a", 1000, 7, 6.0), record("x", 1000, 7, 6.0, miss=False)]
    assert choose(records)[1] == {("data", "kit"): 1000}


def test_a_failed_run_is_not_taken():
    records = [today("a"), record("a", 400, 7, 4.0, failure="no value for delay0"), record("a", 1000, 7, 6.0)]
    assert choose(records)[1] == {("data", "kit"): 1000}


def test_trtol_is_one_value_for_every_kind():
    # trtol 3 is cheaper for data but leaves the enable decks nothing that passes
    records = [today("a"), today("e", kind="enable"),
               record("a", 400, 3, 1.0), record("e", 400, 3, 1.0, kind="enable", share=2.0),
               record("e", 2000, 3, 12.0, kind="enable", share=2.0),
               record("a", 400, 7, 5.0), record("e", 400, 7, 5.0, kind="enable")]
    trtol, counts, totals = choose(records)
    assert trtol == 7 and set(totals) == {7}
    assert counts == {("data", "kit"): 400, ("enable", "kit"): 400}


def test_where_nothing_else_passes_today_stays():
    records = [record("a", 2000, 7, 10.0, share=1.5), record("a", 400, 7, 4.0, share=3.0),
               record("a", 400, 2, 4.0, share=1.6)]
    assert choose(records)[:2] == (7, {("data", "kit"): 2000})


def test_a_study_without_today_fails():
    with pytest.raises(StudyError, match="today's setting of a"):
        choose([record("a", 400, 7, 4.0)])


def test_each_class_gets_its_own_count():
    records = [today("k"), today("b", klass="below"), record("k", 400, 7, 4.0),
               record("b", 400, 7, 4.0, klass="below", share=1.2), record("b", 1000, 7, 6.0, klass="below")]
    assert choose(records)[1] == {("data", "kit"): 400, ("data", "below"): 1000}


# JUDGING

def case(name, kind="data", crossing=False):
    return Case(name, "tt_025C_1v80", kind, "kit", None, table=0.0 if crossing else None, crossing=crossing)


def job():
    return Job("cell", "what", None, ["delay0", "slew0"], {})


def test_a_failed_reference_fails_the_study():
    planned = [(case("a"), "reference", 8000, 7, job()), (case("a"), "today", 2000, 7, job())]
    results = [(None, None, "ngspice exited 1"), ({"delay0": 1e-9, "slew0": 1e-9}, 1.0, None)]
    with pytest.raises(StudyError, match="reference run failed"):
        judge(planned, results)


def test_a_failed_run_of_today_fails_the_study():
    planned = [(case("a"), "reference", 8000, 7, job()), (case("a"), "today", 2000, 7, job())]
    results = [({"delay0": 1e-9, "slew0": 1e-9}, 5.0, None), ({"delay0": 1e-9}, 1.0, "no value for slew0")]
    with pytest.raises(StudyError, match="today run failed"):
        judge(planned, results)


def test_judge_measures_against_the_reference_and_crossings_against_the_table():
    planned = [(case("a"), "reference", 8000, 7, job()), (case("a"), "today", 2000, 7, job()),
               (case("x", crossing=True), "today", 2000, 7, job())]
    results = [({"delay0": 1e-9, "slew0": 1e-9}, 5.0, None), ({"delay0": 1.006e-9, "slew0": 1e-9}, 1.0, None),
               ({"delay0": 3e-12, "slew0": 1e-9}, 1.0, None)]
    found = {r.case: r for r in judge(planned, results)}
    assert found["a"].share == pytest.approx(1.2) and found["a"].figure == "delay0"
    assert found["x"].miss is True and found["x"].share is None


def test_where_today_misses_the_tenth_a_setting_may_not_be_further_off():
    # today is 3 tenths off on deck a; 2.9 passes, 3.1 does not, and a deck within the tenth stays held to it
    records = [today("a"), today("b")]
    records[0].share = 3.0
    records += [record("a", 400, 7, 4.0, share=3.1), record("b", 400, 7, 1.0, share=0.5),
                record("a", 1000, 7, 6.0, share=2.9), record("b", 1000, 7, 2.0, share=0.9),
                record("a", 200, 7, 3.0, share=2.0), record("b", 200, 7, 0.5, share=1.1)]
    assert choose(records)[1] == {("data", "kit"): 1000}


def test_the_disable_axes_need_the_results_of_their_rungs(tmp_path):
    from types import SimpleNamespace

    from ensub.steps import DISABLE_CELLS, require_results

    def results(corner, cell):
        return tmp_path / corner["name"] / f"{cell}.json"

    project = SimpleNamespace(results=results)
    corners = [{"name": "tt_025C_1v80", "vdd": 1.8}, {"name": "tt_025C_0v50", "vdd": 0.5}, {"name": "tt_025C_0v40", "vdd": 0.4}]
    cells = [SimpleNamespace(name=name) for name in DISABLE_CELLS + ("sky130_fd_sc_hd__ebufn_2",)]
    for corner in corners[1:]:
        for cell in DISABLE_CELLS:
            path = results(corner, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("{}")
    require_results(project, corners, cells)
    results(corners[2], DISABLE_CELLS[1]).unlink()
    with pytest.raises(StudyError, match="tt_025C_0v40/sky130_fd_sc_hd__einvp_2.json"):
        require_results(project, corners, cells)
