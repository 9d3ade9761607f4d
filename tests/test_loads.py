import pytest

from ensub.characterise import CharacteriseError, Job, external_loads, pin_results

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

def charge_job(start, end, per_state):
    states = [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    context = {"pin": "Z", "direction": "output", "states": states, "start": start, "end": end, "vdd": 1.8}
    values = {}
    for n, capacitance in enumerate(per_state):
        values[f"qfirst{n}"] = -capacitance * (end - start)
        values[f"qsecond{n}"] = -capacitance * (start - end)
    return Job("cell", f"capacitance Z from {start:g} V", None, [], context), values


def test_output_capacitance_uses_both_rails():
    pairs = [charge_job(0.0, 0.09, [3e-15, 4e-15]), charge_job(1.8, 1.71, [2e-15, 5e-15]),
             charge_job(0.0, 1.8, [6e-15, 7e-15])]
    jobs = [job for job, _ in pairs] + [Job("cell", "leakage", None, [], {"when": ["A"]})]
    values = [result for _, result in pairs] + [{"leakage0": 1e-12}]
    pins, _ = pin_results(jobs, values)
    assert pins["Z"]["full_swing"] == pytest.approx(0.007)
    assert pins["Z"]["capacitance"] == pytest.approx(0.003)
