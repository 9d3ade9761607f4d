import pytest

from ensub.characterise import (CharacteriseError, charge_capacitance, external_loads, pin_results, without_leakage,
                               z_definition)
from ensub.runner import Job

# einvp_2 total-capacitance index in pF
INDEX = [0.0029373, 0.00370925, 0.005673, 0.0106686, 0.0233768, 0.0557052, 0.137945]


def indices(points):
    return [value for value, _ in points]


def increasing(values):
    return all(a < b for a, b in zip(values, values[1:]))


# LOAD CONVENTION

def test_total_convention_subtracts_z_capacitance():
    points, raised = external_loads(INDEX, 0.0018588)
    assert raised == []
    assert indices(points) == INDEX
    assert points[0][1] == pytest.approx((0.0029373 - 0.0018588) * 1e-12, rel=1e-9)


def test_point_too_close_to_z_capacitance_is_raised():
    points, raised = external_loads(INDEX, 0.0029)
    assert raised == [0.0029373]
    assert points[0][0] == pytest.approx(0.0029 + 0.0005)
    assert points[0][1] == pytest.approx(0.5e-15)
    assert indices(points)[1:] == INDEX[1:]
    assert increasing(indices(points))
    assert all(external >= 0.1e-15 for _, external in points)


def test_two_points_replaced_by_one():
    points, raised = external_loads(INDEX, 0.00365)
    assert raised == INDEX[:2]
    assert indices(points) == pytest.approx([0.00415] + INDEX[2:])
    assert increasing(indices(points))


def test_kept_point_below_the_raised_point_stands_in_for_it():
    points, raised = external_loads(INDEX, 0.0034)
    assert raised == [0.0029373]
    assert indices(points) == pytest.approx(INDEX[1:])
    assert points[0][1] >= 0.1e-15


def test_external_convention_places_the_full_index():
    points, raised = external_loads(INDEX, 0.0029, "external")
    assert raised == []
    assert indices(points) == INDEX
    assert [external for _, external in points] == pytest.approx([value * 1e-12 for value in INDEX])


def test_unknown_convention_raises():
    with pytest.raises(CharacteriseError, match="unknown load index convention"):
        external_loads(INDEX, 0.0018588, "net")


# OUTPUT CAPACITANCE FROM CHARGE

def charge_job(start, end, per_state, falling=None, halves=None):
    """Charges for a capacitance per state; a full swing may give its falling edge and its halves apart."""
    states = [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    context = {"pin": "Z", "direction": "output", "states": states, "start": start, "end": end, "vdd": 1.8,
               "ramp": 1e-10, "settle": 2e-9}
    values = {}
    for n, capacitance in enumerate(per_state):
        values.update({f"istart{n}": 0.0, f"imiddle{n}": 0.0, f"iend{n}": 0.0})
        values[f"qfirst{n}"] = -capacitance * (end - start)
        values[f"qsecond{n}"] = -(falling or per_state)[n] * (start - end)
        if halves:
            values[f"qhalffirst{n}"] = -halves[n][0] * (end - start) / 2
            values[f"qhalfsecond{n}"] = -halves[n][1] * (start - end) / 2
    return Job("cell", f"capacitance Z from {start:g} V", None, [], context), values


RAILS = [charge_job(0.0, 0.09, [3e-15, 4e-15]), charge_job(1.8, 1.71, [2e-15, 5e-15])]
FULL = charge_job(0.0, 1.8, [6e-15, 7e-15], [5e-15, 8e-15], [(2e-15, 6e-15), (9e-15, 3e-15)])


def results(pairs, definition="rail"):
    jobs = [job for job, _ in pairs] + [Job("cell", "leakage", None, [], {"when": ["A"]})]
    values = [result for _, result in pairs] + [{"leakage0": 1e-12}]
    return pin_results(jobs, values, definition)[0]


def test_output_capacitance_uses_both_rails():
    pins = results(RAILS + [FULL])
    assert pins["Z"]["capacitance"] == pytest.approx(0.003)
    assert pins["Z"]["definitions"] == pytest.approx({"rail": 0.003, "mean": 0.0065, "max": 0.008})


@pytest.mark.parametrize("definition, value", [("rail", 0.003), ("mean", 0.0065), ("max", 0.008)])
def test_written_capacitance_follows_the_definition(definition, value):
    pins = results(RAILS + [FULL], definition)
    assert pins["Z"]["capacitance"] == pytest.approx(value)
    assert pins["Z"]["definition"] == definition


def test_bus_loads_per_state_edge_and_swing():
    loads = results(RAILS + [FULL])["Z"]["bus_load_pf"]
    keys = ("rise_full", "fall_full", "rise_half", "fall_half")
    assert [entry[key] for entry in loads for key in keys] == \
        pytest.approx([0.006, 0.005, 0.002, 0.006, 0.007, 0.008, 0.009, 0.003])
    assert loads[1]["state"] == {"A": 1, "TE_B": 1}


def test_largest_full_swing_in_both_orders():
    swapped = charge_job(0.0, 1.8, [7e-15, 6e-15], [8e-15, 5e-15], [(9e-15, 3e-15), (2e-15, 6e-15)])
    assert results(RAILS + [swapped])["Z"]["definitions"]["max"] == pytest.approx(0.008)


def test_half_charge_of_the_wrong_sign_fails():
    job, values = charge_job(0.0, 1.8, [6e-15, 7e-15], halves=[(2e-15, 6e-15), (9e-15, 3e-15)])
    values["qhalfsecond1"] = -values["qhalfsecond1"]
    with pytest.raises(CharacteriseError, match="Z full swing: charge of the wrong sign in state 1: fall_half"):
        results(RAILS + [(job, values)])


def test_missing_half_charge_fails():
    job, values = charge_job(0.0, 1.8, [6e-15, 7e-15])
    with pytest.raises(KeyError, match="qhalffirst0"):
        results(RAILS + [(job, values)])


def test_z_definition_from_the_configuration():
    assert z_definition({"simulation": {}}) == "rail"
    assert z_definition({"simulation": {"z_capacitance": "max"}}) == "max"
    with pytest.raises(CharacteriseError, match="unknown z_capacitance definition median"):
        z_definition({"simulation": {"z_capacitance": "median"}})


def test_leakage_is_taken_out_of_the_charge():
    """A steady 300 pA through the pin over a 1.1 us window outweighs the 0.18 fC of a 2 fF step, so the raw
    charge has the wrong sign; the corrected charges give back the 2 fF."""
    ramp, settle, leak, step = 1e-7, 1e-6, 3e-10, 0.09
    values = {"istart0": leak, "imiddle0": leak, "iend0": leak,
              "qfirst0": -2e-15 * step + leak * (ramp + settle), "qsecond0": 2e-15 * step + leak * (ramp + settle)}
    corrected = without_leakage(values, 1, ramp, settle)
    assert charge_capacitance(corrected, 1, 0.0, step) == [pytest.approx((2e-15, 2e-15), rel=1e-9)]
    with pytest.raises(CharacteriseError, match="wrong sign"):
        charge_capacitance(values, 1, 0.0, step)
