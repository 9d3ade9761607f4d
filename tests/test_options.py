from types import SimpleNamespace

import pytest

from ensub.checks.common import CheckError
from ensub.benches import Setting
from ensub.checks.options import variants, compare, tighten

OPTIONS = "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18"


def test_tighten_scales_the_three_options_only():
    assert tighten(OPTIONS) == "method=gear reltol=1e-4 gmin=1e-16 abstol=1e-16 chgtol=1e-19"


def test_tighten_needs_every_option():
    with pytest.raises(CheckError, match="chgtol"):
        tighten("method=gear gmin=1e-15 abstol=1e-15")


def job(table_ps):
    return SimpleNamespace(cell="cell", context={"edge": SimpleNamespace(name="A-Z/combinational/rise", disable=False),
                                                 "variant": "tenth step", "table": table_ps})


def result(delay_ps, slew_ps):
    return {"delay0": delay_ps * 1e-12, "slew0": slew_ps * 1e-12}


def test_just_past_each_bound_fails():
    comparisons = compare([job((105.1, 20.0))], [result(100.0, 22.05)], 1.0)
    assert [c.passed for c in comparisons] == [False, False]
    comparisons = compare([job((104.9, 20.0))], [result(100.0, 21.95)], 1.0)
    assert [c.passed for c in comparisons] == [True, True]


def test_slew_derate_applies_to_the_tightened_run():
    comparisons = compare([job((100.0, 40.0))], [result(100.0, 20.0)], 2.0)
    assert comparisons[1].reference == pytest.approx(40.0) and comparisons[1].passed


def test_variants_change_one_thing_each():
    setting = Setting("cell", [], "x.spice", {"name": "c"}, (), "method=gear gmin=1e-15 abstol=1e-15 chgtol=1e-18",
                      None, points={"data": 400, "enable": 1000, "disable": 2000})
    found = variants(setting)
    assert found["tenth step"].points == {"data": 4000, "enable": 10000, "disable": 20000}
    assert found["tenth step"].options == setting.options
    assert found["tightened options"].points == setting.points
    assert "gmin=1e-16" in found["tightened options"].options


def test_at_a_microsecond_delay_five_percent_governs():
    # 1 us: the bound is 50 ns, so 5.01 percent fails and an error just past the 2 ps floor passes
    microsecond = 1e6
    comparisons = compare([job((1.0501 * microsecond, 0.5 * microsecond))], [result(microsecond, 0.5 * microsecond)], 1.0)
    assert [c.passed for c in comparisons] == [False, True]
    comparisons = compare([job((microsecond + 2.001, 0.5 * microsecond + 2.001))],
                          [result(microsecond, 0.5 * microsecond)], 1.0)
    assert [c.passed for c in comparisons] == [True, True]
    assert comparisons[0].allowed == pytest.approx(0.05 * microsecond)


def test_at_a_picosecond_delay_two_picoseconds_govern():
    comparisons = compare([job((12.001, 11.999))], [result(10.0, 10.0)], 1.0)
    assert [c.passed for c in comparisons] == [False, True]


# LARGEST SLEW

EINVP_2 = "sky130_fd_sc_hd__einvp_2"
SLEWS = [0.01, 0.12, 1.5]
LOADS = [0.005, 0.05]
COUNTS = {"data": 400, "enable": 1000, "disable": 2000, "charge": 60, "path": 3000, "two_stage": 5000}


def grid(rows=SLEWS):
    """A table whose values (ns) name their row and column: 1 ns at the first point, 3 ns at the last
    row's first load."""
    return list(rows), list(LOADS), [[row + 1.0 + column / 10 for column in range(len(LOADS))]
                                     for row in range(len(rows))]


def einvp_2_library(cell, rows=SLEWS):
    """Every timing group of the kit cell on small axes, Z at 1.9 fF so that the first load stays outside."""
    timings = [{"pin": t.pin, "related_pin": t.related_pin, "timing_type": t.timing_type,
                "timing_sense": t.timing_sense, "tables": {name: grid(rows) for name in t.tables}}
               for t in cell.timings]
    return {cell.name: {"pins": {"A": 0.0048, "TE": 0.0039, "Z": 0.0019}, "directions": {}, "timings": timings}}


@pytest.fixture()
def einvp_2(kit, config, kit_cells, tmp_path):
    import re
    from ensub.kit import kit_subckt
    header, cells = kit_cells
    netlist = tmp_path / "einvp_2.spice"
    block = re.search(rf"^\.subckt {EINVP_2} .*?^\.ends", kit.spice.read_text(), re.M | re.S | re.I)
    netlist.write_text(block[0] + "\n")
    setting = Setting(EINVP_2, kit_subckt(kit, EINVP_2).ports, str(netlist), config["corner"][0], [],
                      config["simulation"]["options"], header, points=dict(COUNTS))
    return cells[EINVP_2], {EINVP_2: setting}


def stepped(jobs, variant):
    return [job for job in jobs if job.context["variant"] == variant]


def test_the_tenth_step_multiplies_every_bench_kind_and_the_tightened_options_keep_the_counts():
    from ensub.simulation import BENCH_KINDS
    setting = Setting("cell", [], "x.spice", {"name": "c"}, (), OPTIONS, None, points=dict(COUNTS))
    found = variants(setting)
    assert set(COUNTS) == set(BENCH_KINDS)
    for kind in BENCH_KINDS:
        assert found["tenth step"].count(kind) == 10 * COUNTS[kind]
        assert found["tightened options"].count(kind) == COUNTS[kind]


def test_each_edge_runs_its_first_slew_and_its_largest_slew_at_the_first_load(einvp_2):
    from ensub.checks.options import point_jobs
    cell, settings = einvp_2
    jobs = point_jobs([cell], settings, einvp_2_library(cell))
    first = stepped(jobs, "tenth step")
    largest = stepped(jobs, "tenth step, largest slew")
    assert len(first) == len(largest) == len(stepped(jobs, "tightened options")) == 6
    assert [job.context["edge"].name for job in largest] == [job.context["edge"].name for job in first]
    for job in largest:
        assert job.render.setting.points == {kind: 10 * count for kind, count in COUNTS.items()}
        if job.context["edge"].disable:
            assert job.context["slews"] == [SLEWS[-1]]
            assert job.context["table"] == pytest.approx((3000.0,))
            assert job.context["load"] == pytest.approx((LOADS[0] - 0.0019) * 1e-12)
        else:
            assert job.context["slew"] == SLEWS[-1]
            assert job.context["table"] == pytest.approx((3000.0, 3000.0))
            assert job.context["loads"] == [(LOADS[0], pytest.approx((LOADS[0] - 0.0019) * 1e-12))]
    for job in first:
        slew = job.context["slews"][0] if job.context["edge"].disable else job.context["slew"]
        assert slew == SLEWS[0] and job.context["table"][0] == pytest.approx(1000.0)


def test_the_largest_slew_deck_steps_at_a_tenth_of_its_bench_kind(einvp_2):
    from ensub.characterise import bench_kind
    from ensub.checks.options import point_jobs
    cell, settings = einvp_2
    largest = stepped(point_jobs([cell], settings, einvp_2_library(cell)), "tenth step, largest slew")
    kinds = set()
    for job in largest:
        kind = "disable" if job.context["edge"].disable else bench_kind(job.context["edge"])
        tran, = [line.split() for line in job.render().splitlines() if line.startswith("tran ")]
        step, stop = float(tran[1]), float(tran[2])
        assert step == pytest.approx(stop / (10 * COUNTS[kind]), rel=1e-5)
        kinds.add(kind)
    assert kinds == {"data", "enable", "disable"}


def test_the_largest_slew_is_labelled_apart_and_judged_like_the_first_point(einvp_2):
    from ensub.checks.options import point_jobs
    cell, settings = einvp_2
    job = next(j for j in stepped(point_jobs([cell], settings, einvp_2_library(cell)), "tenth step, largest slew")
               if not j.context["edge"].disable)
    delay, slew = compare([job], [result(3000.0, 1400.0)], 2.0)
    assert delay.what.endswith("delay (tenth step, largest slew)") and delay.passed
    assert slew.what.endswith("slew (tenth step, largest slew)") and slew.reference == pytest.approx(2800.0)
    assert not slew.passed


def test_a_table_of_one_slew_reruns_that_slew_as_its_largest(einvp_2):
    from ensub.checks.options import point_jobs
    cell, settings = einvp_2
    jobs = point_jobs([cell], settings, einvp_2_library(cell, rows=[0.2]))
    assert len(stepped(jobs, "tenth step, largest slew")) == 6
    for first, largest in zip(stepped(jobs, "tenth step"), stepped(jobs, "tenth step, largest slew")):
        assert first.render == largest.render and first.context["table"] == largest.context["table"]


def test_a_missing_cell_or_a_table_short_of_its_axis_fails(einvp_2):
    from ensub.checks.options import point_jobs
    cell, settings = einvp_2
    with pytest.raises(CheckError, match="not in the library"):
        point_jobs([cell], settings, {})
    library = einvp_2_library(cell)
    for timing in library[EINVP_2]["timings"]:
        index_1, index_2, values = timing["tables"]["cell_rise"]
        timing["tables"]["cell_rise"] = (index_1, index_2, values[:-1])
    with pytest.raises(CheckError, match="2 rows of values do not fill 3 slews"):
        point_jobs([cell], settings, library)
    library = einvp_2_library(cell)
    del library[EINVP_2]["timings"][0]["tables"]["rise_transition"]
    with pytest.raises(CheckError, match="no rise_transition table"):
        point_jobs([cell], settings, library)
