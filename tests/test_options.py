from types import SimpleNamespace

import pytest

from ensub.checks.common import CheckError
from ensub.checks.options import compare, tighten

OPTIONS = "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18"


def test_tighten_scales_the_three_options_only():
    assert tighten(OPTIONS) == "method=gear reltol=1e-4 gmin=1e-16 abstol=1e-16 chgtol=1e-19"


def test_tighten_needs_every_option():
    with pytest.raises(CheckError, match="chgtol"):
        tighten("method=gear gmin=1e-15 abstol=1e-15")


def job(variant, name="A-Z/combinational/rise"):
    return SimpleNamespace(cell="cell", context={"edge": SimpleNamespace(name=name), "variant": variant})


def result(delay_ps, slew_ps):
    return {"delay0": delay_ps * 1e-12, "slew0": slew_ps * 1e-12}


def test_just_past_each_bound_fails():
    comparisons = compare([job("usual"), job("tightened")], [result(105.1, 20.0), result(100.0, 22.05)])
    assert [c.passed for c in comparisons] == [False, False]
    comparisons = compare([job("usual"), job("tightened")], [result(104.9, 20.0), result(100.0, 21.95)])
    assert [c.passed for c in comparisons] == [True, True]


def test_tightened_run_without_its_usual_run_fails():
    with pytest.raises(CheckError, match="usual options"):
        compare([job("tightened")], [result(100.0, 40.0)])
