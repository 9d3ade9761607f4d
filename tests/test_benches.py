import pytest

from ensub.benches import window


def test_window_uses_magnitude_of_a_negative_delay():
    start, ramp = 20e-12, 40e-12
    length = window(start, ramp, -75e-12, 10e-12, 5e-12)
    assert length == pytest.approx(start + ramp + 20 * 75e-12 + 15e-12, rel=1e-12)
    assert length > 0


def test_window_falls_back_to_intrinsic_delay():
    assert window(0.0, 0.0, -1e-12, 10e-12, 0.0) == pytest.approx(20 * 10e-12)
