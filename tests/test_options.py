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
