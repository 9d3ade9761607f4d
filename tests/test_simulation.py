import pytest

from ensub.benches import Setting
from ensub.ladder import rung_corner
from ensub.simulation import (BENCH_KINDS, SimulationError, corner_class, disable_reltol, point_counts, rung_class,
                              scaled)
from ensub.spice import with_option

KIT = {"name": "tt_025C_1v80", "vdd": 1.8}
RUNG = {"name": "tt_025C_0v40", "vdd": 0.4, "rung": True, "class": "below"}


def table(**changed):
    points = {kind: {"kit": 400, "above": 600, "below": 1000} for kind in BENCH_KINDS}
    points["charge"] = {"kit": 20, "above": 20, "below": 25}
    points.update(changed)
    return {"points": points}


def test_counts_follow_the_class_of_the_corner():
    assert point_counts(table(), KIT)["data"] == 400
    assert point_counts(table(), RUNG) == dict({kind: 1000 for kind in BENCH_KINDS}, charge=25)


def test_a_kind_without_a_count_fails():
    simulation = table()
    del simulation["points"]["disable"]
    with pytest.raises(SimulationError, match="no disable count for the kit class"):
        point_counts(simulation, KIT)


def test_a_class_without_a_count_fails():
    with pytest.raises(SimulationError, match="no path count for the below class"):
        point_counts(table(path={"kit": 400, "above": 400}), RUNG)


@pytest.mark.parametrize("value", [0, -5, 2.5, "400", True])
def test_a_count_that_is_not_a_positive_whole_number_fails(value):
    with pytest.raises(SimulationError, match="not a positive count"):
        point_counts(table(data={"kit": value, "above": 1, "below": 1}), KIT)


def test_an_unknown_kind_or_a_missing_table_fails():
    with pytest.raises(SimulationError, match="unknown bench kinds: transition"):
        point_counts(table(transition={"kit": 1, "above": 1, "below": 1}), KIT)
    with pytest.raises(SimulationError, match="no points table"):
        point_counts({}, KIT)


def test_a_rung_without_its_class_fails():
    with pytest.raises(SimulationError, match="tt_025C_0v50"):
        corner_class({"name": "tt_025C_0v50", "rung": True})
    assert corner_class(KIT) == "kit"


def test_rung_class_just_above_and_just_below_the_threshold():
    assert rung_class(0.6942, 0.6941) == "above"
    assert rung_class(0.6941, 0.6941) == "below"
    assert rung_class(0.6940, 0.6941) == "below"


def test_a_rung_corner_carries_its_class():
    config = {"ladder": {"process": "tt", "temp": 25, "rungs": [0.70, 0.60]}}
    currents = {"nfet_01v8": {"1.8": 5e-4, "0.7": 2e-6, "0.6": 3e-7}, "pfet_01v8_hvt": {"1.8": 1e-4, "0.7": 1e-7, "0.6": 2e-8}}
    reference = {"name": "tt_025C_1v80", "vdd": 1.8, "estimate": {"intrinsic_ns": 0.05, "drive_kohm": 10}}
    assert rung_corner(config, 0.70, reference, currents, 0.6941)["class"] == "above"
    assert rung_corner(config, 0.60, reference, currents, 0.6941)["class"] == "below"


def test_scaled_multiplies_each_kind():
    assert scaled({"data": 400, "charge": 20}, 10) == {"data": 4000, "charge": 200}


@pytest.mark.parametrize("value", [None, 0.0, 1.0, "1e-5"])
def test_a_missing_or_garbled_disable_reltol_fails(value):
    with pytest.raises(SimulationError, match="disable_reltol"):
        disable_reltol({} if value is None else {"disable_reltol": value})


def test_the_disable_benches_take_their_own_reltol():
    options = "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18"
    setting = Setting("cell", [], "x.spice", KIT, (), options, None, disable_reltol=1e-5)
    assert setting.disable_options() == "method=gear gmin=1e-15 abstol=1e-15 chgtol=1e-18 reltol=1e-05"
    assert Setting("cell", [], "x.spice", KIT, (), options, None).disable_options() == options
    assert with_option("trtol=7 reltol=1e-4", "trtol", 2) == "reltol=1e-4 trtol=2"
