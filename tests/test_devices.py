import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

import ensub.devices
from ensub.devices import (DeviceError, drain_check, extract, hand_check, max_gm_threshold, measure, on_current,
                           option_margins, read, require_rungs_below, rungs_below_threshold, study_fit,
                           thermal_voltage, weaker_device, window, window_hand_check, write)
from ensub.measure import read_columns

VT = thermal_voltage(25.0)
W_OVER_L = 1 / 0.15
ITH = 100e-9 * W_OVER_L
SUPPLIES = [1.8, 1.28, 0.8, 0.7, 0.6, 0.5, 0.45]


def sweep(step=0.001):
    return np.linspace(0.0, 1.8, int(round(1.8 / step)) + 1)


def curve(vgs, threshold=0.69, n=1.4):
    """Exponential below threshold, where the current is ITH, joined with equal slope to a square law."""
    knee = 2 * n * VT
    return np.where(vgs <= threshold, ITH * np.exp((vgs - threshold) / (n * VT)),
                    ITH * ((vgs - threshold + knee) / knee) ** 2)


def kinked(vgs, threshold, upper, lower, split):
    """log10 ID with a swing of upper (V) for split below threshold and of lower further down."""
    decades = np.where(vgs >= threshold - split, (vgs - threshold) / upper,
                       -split / upper + (vgs - threshold + split) / lower)
    return ITH * 10 ** decades


# EXTRACTION

def test_synthetic_curve_gives_its_threshold_and_slope_factor():
    vgs = sweep()
    figures = extract(vgs, curve(vgs), W_OVER_L, 0.05)
    swing = 1.4 * VT * math.log(10)
    assert figures["vth_cc"] == pytest.approx(0.69, abs=1e-6)
    assert figures["m"] == pytest.approx(1.4, rel=1e-6)
    assert figures["swing_mv"] == pytest.approx(swing * 1000, rel=1e-6)
    assert figures["fit"]["vgs"] == pytest.approx([0.69 - swing, 0.69], abs=1e-6)
    assert figures["fit"]["current"] == pytest.approx([ITH / 10, ITH])
    assert figures["hand"]["passed"]
    assert figures["hand"]["ratio"] == pytest.approx(10, rel=1e-6)


def test_five_millivolt_steps_pass_and_coarser_fail():
    vgs = np.linspace(0.0, 1.8, 361)
    assert extract(vgs, curve(vgs), W_OVER_L, 0.05)["vth_cc"] == pytest.approx(0.69, abs=1e-6)
    vgs = np.linspace(0.0, 1.8, 360)
    with pytest.raises(DeviceError, match="coarser than 5 mV"):
        extract(vgs, curve(vgs), W_OVER_L, 0.05)


def test_a_curve_below_the_threshold_current_fails():
    vgs = sweep()
    with pytest.raises(DeviceError, match="never reaches"):
        extract(vgs, curve(vgs, threshold=2.5), W_OVER_L, 0.05)


def test_a_curve_above_the_threshold_current_at_zero_gate_voltage_fails():
    vgs = sweep()
    with pytest.raises(DeviceError, match="already at or above"):
        extract(vgs, curve(vgs, threshold=-0.1), W_OVER_L, 0.05)


@pytest.mark.parametrize("change", [
    lambda vgs, ids: (vgs, np.where(vgs > 1.0, np.nan, ids)),
    lambda vgs, ids: (vgs[:-1], ids),
    lambda vgs, ids: (vgs[::-1], ids),
    lambda vgs, ids: (vgs, np.where(vgs > 1.0, 0.0, ids)),
])
def test_a_garbled_sweep_fails(change):
    vgs = sweep()
    with pytest.raises(DeviceError):
        extract(*change(vgs, curve(vgs)), W_OVER_L, 0.05)


@pytest.mark.parametrize("first, second", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_tangent_is_taken_at_the_larger_gm(first, second):
    vgs = sweep()
    floor = 1e-12
    ids = floor + np.where(vgs < 0.5, 0.0, first * (vgs - 0.5))
    ids += np.where(vgs < 1.0, 0.0, (second - first) * (vgs - 1.0))
    if first > second:
        expected = 0.5 - floor / first
    else:
        expected = 1.0 - (floor + first * 0.5) / second
    assert max_gm_threshold(vgs, ids, 0.05) == pytest.approx(expected - 0.025, abs=1e-9)


# HAND CHECK

@pytest.mark.parametrize("upper, lower, split", [(0.15, 0.06, 0.075), (0.06, 0.15, 0.03)])
def test_a_kinked_decade_misses_the_hand_check(upper, lower, split):
    vgs = sweep()
    hand = extract(vgs, kinked(vgs, 0.69, upper, lower, split), W_OVER_L, 0.05)["hand"]
    assert not hand["passed"]
    assert abs(hand["ratio_error"]) > 0.05


LIMIT_CASES = [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)]


@pytest.mark.parametrize("error, passed", LIMIT_CASES)
def test_decade_ratio_limit(error, passed):
    vgs = sweep()
    swing = 1.4 * VT * math.log(10)
    hand = hand_check(vgs, curve(vgs), 0.69, swing * math.log10(10 * (1 + error)) * 1000, 1.4)
    assert hand["ratio_error"] == pytest.approx(error, rel=1e-6)
    assert abs(hand["m_error"]) < 0.05
    assert hand["passed"] is passed


@pytest.mark.parametrize("error, passed", LIMIT_CASES)
def test_slope_factor_limit(error, passed):
    vgs = sweep()
    swing = 1.4 * VT * math.log(10)
    hand = hand_check(vgs, curve(vgs), 0.69, swing * 1000, 1.4 / (1 + error))
    assert hand["ratio"] == pytest.approx(10, rel=1e-6)
    assert hand["m_error"] == pytest.approx(error, rel=1e-6)
    assert hand["passed"] is passed


def test_hand_check_outside_the_sweep_fails():
    vgs = sweep()
    with pytest.raises(DeviceError, match="outside the sweep"):
        hand_check(vgs, curve(vgs), 0.05, 100.0, 1.4)


# STUDY WINDOW

def subthreshold(vgs, vds, m=1.5, eta=0.06):
    """Weak-inversion current with slope factor m and DIBL coefficient eta, ITH at VGS 0.69 V and VDS 0."""
    return ITH * np.exp((vgs - 0.69 + eta * vds) / (m * VT))


def window_sweeps(m=1.5, eta=0.06, vdd1=0.5, vdd2=0.4):
    vgs = sweep()
    return (vgs, subthreshold(vgs, vdd1, m, eta)), (vgs, subthreshold(vgs, vdd2, m, eta))


def on_ratio(m=1.5, eta=0.06, vdd1=0.5, vdd2=0.4):
    return subthreshold(vdd1, vdd1, m, eta) / subthreshold(vdd2, vdd2, m, eta)


def test_synthetic_window_gives_its_slope_factor_and_dibl():
    figures = window(*window_sweeps(1.55, 0.07), 0.5, 0.4, on_ratio(1.55, 0.07))
    assert figures["points"] == 101
    assert figures["m"] == pytest.approx(1.55, rel=1e-6)
    assert figures["dibl"] == pytest.approx(0.07, rel=1e-6)
    assert figures["dibl_spread"] == pytest.approx([0.07, 0.07], rel=1e-6)
    assert figures["hand"]["m_hand"] == pytest.approx(1.55, rel=1e-6)
    assert figures["hand"]["ratio_error"] == pytest.approx(0, abs=1e-6)
    assert figures["hand"]["passed"]


def test_window_dibl_spread_follows_the_gate_voltage():
    high, low = window_sweeps()
    vgs = high[0]
    # eta rising from 0.06 at 0.40 V to 0.08 at 0.50 V
    high = (vgs, high[1] * np.exp(0.2 * (vgs - 0.4) * 0.1 / (1.5 * VT)))
    figures = window(high, low, 0.5, 0.4, on_ratio(eta=0.06))
    assert figures["dibl_spread"] == pytest.approx([0.06, 0.08], rel=1e-6)
    assert figures["dibl"] == pytest.approx(0.07, rel=1e-6)


@pytest.mark.parametrize("error, passed", LIMIT_CASES)
def test_window_ratio_limit(error, passed):
    vgs, ids = window_sweeps()[1]
    hand = window_hand_check(vgs, ids, 0.5, 0.4, 1.5, 0.06, on_ratio() * (1 + error))
    assert hand["m_error"] == pytest.approx(0, abs=1e-6)
    assert hand["ratio_error"] == pytest.approx(error, rel=1e-6)
    assert hand["passed"] is passed


@pytest.mark.parametrize("error, passed", LIMIT_CASES)
def test_window_slope_factor_limit(error, passed):
    vgs, ids = window_sweeps()[1]
    m = 1.5 / (1 + error)
    hand = window_hand_check(vgs, ids, 0.5, 0.4, m, 0.06, on_ratio(m=m))
    assert hand["m_error"] == pytest.approx(error, rel=1e-6)
    assert hand["ratio_error"] == pytest.approx(0, abs=1e-6)
    assert hand["passed"] is passed


def test_a_narrow_window_fails():
    with pytest.raises(DeviceError, match="only 4 sweep points"):
        window(*window_sweeps(vdd1=0.403), 0.403, 0.4, on_ratio(vdd1=0.403))


def test_a_falling_window_current_fails():
    high, low = window_sweeps()
    with pytest.raises(DeviceError, match="falls"):
        window((high[0], high[1][::-1]), (low[0], low[1][::-1]), 0.5, 0.4, on_ratio())


def test_window_sweeps_on_other_gate_voltages_fail():
    high, low = window_sweeps()
    with pytest.raises(DeviceError, match="share"):
        window(high, (low[0] + 0.0005, low[1]), 0.5, 0.4, on_ratio())


def test_study_fit():
    assert study_fit({}) is None
    assert study_fit({"study": {"fit": [0.5, 0.4]}}) == (0.5, 0.4)


@pytest.mark.parametrize("study, match", [
    ({"fit": [0.4, 0.5]}, "VDD1 > VDD2"),
    ({"fit": [0.5, 0.5]}, "VDD1 > VDD2"),
    ({"fit": [1.9, 0.4]}, "VDD1 > VDD2"),
    ({"fit": [0.5, 0.0]}, "VDD1 > VDD2"),
    ({"fit": [0.5]}, "two supplies"),
    ({"fit": [0.5, "0.4"]}, "not a number"),
    ({}, "two supplies"),
])
def test_a_bad_study_fit_fails(study, match):
    with pytest.raises(DeviceError, match=match):
        study_fit({"study": study})


def test_study_fit_off_the_supplies_fails():
    with pytest.raises(DeviceError, match="not among the measured supplies"):
        measure(None, {"study": {"fit": [0.5, 0.4]}}, [1.8, 0.5], "unused")
    with pytest.raises(DeviceError, match="VDD1 > VDD2"):
        measure(None, {"study": {"fit": [0.4, 0.5]}}, [1.8, 0.5, 0.4], "unused")


# QUERIES

def window_figures(passed=True):
    return {"vdd1": 0.5, "vdd2": 0.4, "points": 101, "m": 1.51, "dibl": 0.057, "dibl_spread": [0.056, 0.059],
            "hand": {"i_top": 2e-8, "i_bottom": 1.5e-9, "m_hand": 1.51, "m_fit": 1.51, "m_error": 0.0,
                     "on_ratio": 15.1, "predicted_ratio": 15.2, "ratio_error": -0.005, "passed": passed}}


def with_window(measured, passed=True):
    return dict(measured, **{device: dict(measured[device], window=window_figures(passed))
                             for device in ("nfet_01v8", "pfet_01v8_hvt")})


def devices(nfet_on=4e-4, pfet_on=1e-4, vth=0.694, passed=True, off_passed=True):
    figures = {"vth_cc": vth, "vth_gm": 0.75, "vth_cc_sat": 0.6, "swing_mv": 100.0, "m": 1.7, "dibl": 0.05,
               "hand": {"passed": passed, "v_top": vth, "v_bottom": vth - 0.1, "i_top": ITH, "i_bottom": ITH / 10,
                        "ratio": 10.0, "ratio_error": 0.0, "m_hand": 1.7, "m_fit": 1.7, "m_error": 0.0}}
    def off(current):
        return {"off_current": {"1.8": 3 * current, "0.45": current},
                "off_check": {"vdd": 0.45, "operating_point": current, "drain_sweep": current, "error": 0.0,
                              "passed": off_passed},
                "off_tightened": {"vdd": 0.45, "current": 0.97 * current}}
    return {"nfet_01v8": dict(figures, on_current={"1.8": nfet_on, "1.28": nfet_on / 2}, **off(4e-14)),
            "pfet_01v8_hvt": dict(figures, on_current={"1.8": pfet_on, "1.28": pfet_on / 2}, **off(1e-14)),
            "simulator": "ngspice-45", "temp": 25.0}


def test_weaker_device_in_both_orders():
    assert weaker_device(devices(4e-4, 1e-4), 1.8) == "pfet_01v8_hvt"
    assert weaker_device(devices(1e-4, 4e-4), 1.28) == "nfet_01v8"


def test_on_current_of_an_unmeasured_supply_fails():
    assert on_current(devices(), "nfet_01v8", 1.28) == pytest.approx(2e-4)
    with pytest.raises(DeviceError, match="0.95 V"):
        on_current(devices(), "nfet_01v8", 0.95)


def test_three_rungs_below_pass_and_two_fail():
    assert require_rungs_below(devices(), SUPPLIES) == [0.6, 0.5, 0.45]
    with pytest.raises(DeviceError, match=r"2 of the rungs .* Vth of 0.694 V"):
        require_rungs_below(devices(), SUPPLIES[:-1])


def test_a_rung_at_the_threshold_is_not_below():
    assert rungs_below_threshold(devices(vth=0.6), SUPPLIES) == [0.5, 0.45]


def test_supplies_outside_the_device_rating_fail():
    with pytest.raises(DeviceError, match="outside"):
        measure(None, {}, [1.8, 1.9], "unused")
    with pytest.raises(DeviceError, match="repeat"):
        measure(None, {}, [1.8, 1.80], "unused")


# OFF CURRENT

def drain_sweep(current=1e-14):
    """|ID| rising tenfold per volt of VDS from current at 0.35 V, with the sweep's zero at VDS = 0."""
    vds = np.linspace(0.0, 1.8, 1801)
    return vds, np.where(vds > 0, current * 10 ** (vds - 0.35), 0.0)


@pytest.mark.parametrize("error, passed", LIMIT_CASES)
def test_drain_check_limit(error, passed):
    vds, ids = drain_sweep()
    check = drain_check(vds, -ids, 0.35, 1e-14 * (1 + error))
    assert check["drain_sweep"] == pytest.approx(1e-14, rel=1e-9)
    assert check["error"] == pytest.approx(error, rel=1e-6)
    assert check["passed"] is passed


def test_drain_check_reads_between_points_in_log():
    vds, ids = drain_sweep()
    check = drain_check(vds, ids, 0.3505, 1e-14 * 10 ** 0.0005)
    assert check["error"] == pytest.approx(0, abs=1e-9)


def test_drain_check_fails_an_on_current_in_place_of_the_off_current():
    vds, ids = drain_sweep()
    assert not drain_check(vds, ids, 0.35, 2.7e-11)["passed"]


@pytest.mark.parametrize("vds, ids, vdd, match", [
    (np.linspace(0, 0.3, 301), np.linspace(0, 1e-14, 301), 0.35, "outside the drain sweep"),
    (np.linspace(0, 1.8, 3)[::-1], np.array([1e-14, 1e-14, 0.0]), 0.35, "not rising"),
    (np.linspace(0, 1.8, 1801), np.zeros(1801), 0.35, "zero at a positive VDS"),
    (np.linspace(0, 1.8, 2), np.array([0.0, 1e-14]), 0.35, "too short"),
])
def test_drain_check_on_a_bad_sweep_fails(vds, ids, vdd, match):
    with pytest.raises(DeviceError, match=match):
        drain_check(vds, ids, vdd, 1e-14)


OPTIONS = "method=gear reltol=1e-4 gmin=1e-15 abstol=2e-15 chgtol=1e-18"


def test_option_margins_at_the_lowest_supply():
    rows = {row["device"]: row for row in option_margins(devices(), OPTIONS, 0.45)}
    nfet = rows["nfet_01v8"]
    assert nfet["gmin_current"] == pytest.approx(0.45e-15)
    assert nfet["over_gmin"] == pytest.approx(4e-14 / 0.45e-15)
    assert nfet["over_abstol"] == pytest.approx(20)
    assert rows["pfet_01v8_hvt"]["over_abstol"] == pytest.approx(5)
    assert nfet["change"] == pytest.approx(-0.03)


def test_option_margins_fail_without_an_option_or_a_measured_supply():
    with pytest.raises(DeviceError, match="lack abstol"):
        option_margins(devices(), "gmin=1e-15 chgtol=1e-18", 1.28)
    with pytest.raises(DeviceError, match="no off current of nfet_01v8 measured at 0.35 V"):
        option_margins(devices(), OPTIONS, 0.35)


def test_tightened_options_are_ten_times_smaller():
    from ensub.spice import SpiceError, tighten

    assert tighten(OPTIONS) == "method=gear reltol=1e-4 gmin=1e-16 abstol=2e-16 chgtol=1e-19"
    with pytest.raises(SpiceError, match="lack chgtol"):
        tighten("gmin=1e-15 abstol=1e-15")


# DEVICES.JSON

def test_write_and_read_back(tmp_path):
    path = write(devices(), tmp_path / "devices" / "devices.json")
    assert read(path) == devices()
    path = write(with_window(devices()), tmp_path / "devices" / "devices.json")
    assert read(path) == with_window(devices())


def test_read_a_missing_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="missing"):
        read(tmp_path / "devices.json")


@pytest.mark.parametrize("text", [
    "{\"nfet_01v8\": ",
    json.dumps({"nfet_01v8": devices()["nfet_01v8"]}),
    json.dumps(dict(devices(), pfet_01v8_hvt=dict(devices()["pfet_01v8_hvt"], vth_cc="0.9"))),
    json.dumps(dict(devices(), nfet_01v8=dict(devices()["nfet_01v8"], on_current={}))),
    json.dumps(dict(devices(), nfet_01v8=dict(devices()["nfet_01v8"], off_current={"1.28": 0.0}))),
    json.dumps(dict(devices(), pfet_01v8_hvt={k: v for k, v in devices()["pfet_01v8_hvt"].items()
                                              if k != "off_tightened"})),
])
def test_read_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "devices.json"
    path.write_text(text)
    with pytest.raises(DeviceError, match="cannot read"):
        read(path)


def garbled_window(**change):
    figures = window_figures()
    hand = dict(figures["hand"], **change.pop("hand", {}))
    return json.dumps(dict(devices(), nfet_01v8=dict(devices()["nfet_01v8"], window=dict(figures, hand=hand, **change))))


@pytest.mark.parametrize("text", [
    garbled_window(m="1.51"),
    garbled_window(dibl=None),
    garbled_window(dibl_spread=[0.056, float("nan")]),
    garbled_window(dibl_spread=[0.056]),
    garbled_window(hand={"ratio_error": True}),
    garbled_window(hand={"passed": "yes"}),
    json.dumps(dict(devices(), nfet_01v8=dict(devices()["nfet_01v8"], window={"m": 1.51}))),
])
def test_read_a_garbled_window_fails(tmp_path, text):
    path = tmp_path / "devices.json"
    path.write_text(text)
    with pytest.raises(DeviceError, match="cannot read"):
        read(path)


# COMMAND

def run_main(tmp_path, monkeypatch, measured):
    def fake_measure(kit, config, supplies, folder):
        if isinstance(measured, Exception):
            raise measured
        return measured
    monkeypatch.setattr(ensub.devices, "measure", fake_measure)
    project = SimpleNamespace(kit=None, config={"simulation": {"options": OPTIONS}}, build=tmp_path,
                              ladder_supplies=lambda: SUPPLIES)
    return ensub.devices.main(project, SimpleNamespace())


def test_command_passes_and_writes_the_figures(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, devices())
    assert read(tmp_path / "devices" / "devices.json") == devices()
    out = capsys.readouterr().out
    assert "hand check nfet_01v8" in out and "window" not in out


def test_command_prints_the_window(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, with_window(devices()))
    assert "window pfet_01v8_hvt 0.4 to 0.5 V: m 1.5100" in capsys.readouterr().out


@pytest.mark.parametrize("measured", [devices(passed=False), devices(off_passed=False), devices(vth=0.55),
                                      with_window(devices(), passed=False), DeviceError("no on current")])
def test_command_fails(tmp_path, monkeypatch, measured):
    assert not run_main(tmp_path, monkeypatch, measured)


# BENCH

def test_bench_on_the_kit_models(kit, config, tmp_path):
    assert study_fit(config) == (0.5, 0.4)
    measured = measure(kit, config, [1.8, 0.6, 0.5, 0.4], tmp_path)
    for device in ("nfet_01v8", "pfet_01v8_hvt"):
        figures = measured[device]
        assert figures["hand"]["passed"]
        assert figures["vth_cc_sat"] < figures["vth_cc"]
        assert on_current(measured, device, 0.6) < on_current(measured, device, 1.8)
        assert figures["off_check"]["passed"] and figures["off_check"]["vdd"] == 0.4
        assert figures["off_current"]["0.6"] < 1e-6 * on_current(measured, device, 0.6)
        assert figures["off_tightened"]["current"] == pytest.approx(figures["off_current"]["0.4"], rel=0.1)

        # study window
        assert 1 < figures["window"]["m"] < 3
        assert 0 < figures["window"]["dibl"] < 0.5
        assert figures["window"]["hand"]["passed"]

    # the saturation sweep ends at the first on-current point; echo prints six digits
    vgs, current = read_columns(tmp_path / "saturation.txt", 1)
    assert vgs[-1] == pytest.approx(1.8)
    assert abs(current[-1]) == pytest.approx(on_current(measured, "pfet_01v8_hvt", 1.8), rel=1e-5)
