import json
import math
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_columns
from .spice import SpiceError, deck_header, model_lines, ngspice_version, option_value, run_deck, template, tighten

DEVICES = ("nfet_01v8", "pfet_01v8_hvt")
POLARITY = {"nfet_01v8": 1, "pfet_01v8_hvt": -1}
THRESHOLD_DEVICE = "nfet_01v8"   # the rung count is taken against this device

# BENCH
PROCESS = "tt"
TEMP = 25.0           # C
WIDTH = 1.0           # um
LENGTH = 0.15         # um
LINEAR_VDS = 0.05     # V
SATURATION_VDS = 1.8  # V, also the top of the gate sweep
SWEEP_STEP = 0.001    # V
MAX_STEP = 0.005      # V, coarsest gate step that extract accepts

# EXTRACTION
CURRENT_PER_SQUARE = 100e-9   # A, constant-current threshold per W/L
MIN_FIT_POINTS = 5
HAND_LIMIT = 0.05

# CODATA 2018, exact in the 2019 SI
BOLTZMANN = 1.380649e-23             # J/K
ELEMENTARY_CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15                # K

WAVEFORMS = ("linear.txt", "saturation.txt", "drain.txt")
WINDOW_WAVEFORMS = ("window_high.txt", "window_low.txt")   # |VDS| at VDD1, at VDD2
MARGIN_OPTIONS = ("gmin", "abstol")   # the option currents set beside the off current


class DeviceError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / ELEMENTARY_CHARGE


# SWEEP READING

def checked_sweep(vgs, ids):
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.ndim != 1 or vgs.shape != ids.shape or vgs.size < 3:
        raise DeviceError(f"sweep of {vgs.size} gate voltages and {ids.size} currents")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise DeviceError("sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise DeviceError("gate voltages of the sweep do not rise")
    if np.any(ids <= 0):
        raise DeviceError("sweep holds a current magnitude of zero or below")
    return vgs, ids


def crossing(vgs, ids, current):
    """Gate voltage of the first upward crossing of current, with log|ID| linear between points."""
    if ids[0] >= current:
        raise DeviceError(f"current {ids[0]:.4g} A at VGS {vgs[0]:g} V is already at or above {current:.4g} A")
    rising = np.nonzero((ids[:-1] < current) & (ids[1:] >= current))[0]
    if rising.size == 0:
        raise DeviceError(f"current never reaches {current:.4g} A up to VGS {vgs[-1]:g} V "
                          f"(largest {ids.max():.4g} A)")
    k = rising[0]
    return float(read_off(vgs[k:k + 2], ids[k:k + 2], np.log10(current), inverse=True))


def read_off(vgs, ids, value, inverse=False):
    """log|ID| interpolated linearly in VGS, or the VGS of a given log|ID| when inverse."""
    logs = np.log10(ids)
    if inverse:
        return np.interp(value, logs, vgs)
    if not vgs[0] <= value <= vgs[-1]:
        raise DeviceError(f"VGS {value:.4g} V lies outside the sweep {vgs[0]:g} to {vgs[-1]:g} V")
    return float(10 ** np.interp(value, vgs, logs))


# THRESHOLD, SWING AND HAND CHECK

def constant_current_threshold(vgs, ids, w_over_l):
    vgs, ids = checked_sweep(vgs, ids)
    return crossing(vgs, ids, CURRENT_PER_SQUARE * w_over_l)


def max_gm_threshold(vgs, ids, vds):
    """Linear-region extrapolation: where the tangent at the largest gm meets ID = 0, less VDS/2."""
    vgs, ids = checked_sweep(vgs, ids)
    gm = np.gradient(ids, vgs)
    k = int(np.argmax(gm))
    if gm[k] <= 0:
        raise DeviceError("transconductance is nowhere positive")
    return float(vgs[k] - ids[k] / gm[k] - vds / 2)


def hand_check(vgs, ids, v_top, swing_mv, m, temp_c=TEMP):
    """Currents read off the sweep one fitted swing apart below v_top, their ratio and m from them."""
    vgs, ids = checked_sweep(vgs, ids)
    v_bottom = v_top - swing_mv / 1000
    i_top = read_off(vgs, ids, v_top)
    i_bottom = read_off(vgs, ids, v_bottom)
    ratio = i_top / i_bottom
    if ratio <= 1:
        raise DeviceError(f"current does not rise from {v_bottom:.4g} V to {v_top:.4g} V")
    m_hand = (v_top - v_bottom) / (thermal_voltage(temp_c) * math.log(ratio))
    ratio_error = ratio / 10 - 1
    m_error = m_hand / m - 1
    return {"v_top": v_top, "v_bottom": v_bottom, "i_top": i_top, "i_bottom": i_bottom, "ratio": ratio,
            "ratio_error": ratio_error, "m_hand": m_hand, "m_fit": m, "m_error": m_error,
            "passed": bool(abs(ratio_error) <= HAND_LIMIT and abs(m_error) <= HAND_LIMIT)}


def extract(vgs, ids, w_over_l, vds, temp_c=TEMP):
    """Thresholds, swing and slope factor of one gate sweep at low VDS; ids are magnitudes."""
    vgs, ids = checked_sweep(vgs, ids)
    # a sweep written with the largest step differs from it by rounding only
    step = float(np.max(np.diff(vgs)))
    if step > MAX_STEP * (1 + 1e-9):
        raise DeviceError(f"gate step {step * 1000:.3g} mV is coarser than {MAX_STEP * 1000:g} mV")

    current = CURRENT_PER_SQUARE * w_over_l
    v_top = crossing(vgs, ids, current)
    below = vgs <= v_top
    v_bottom = crossing(vgs[below], ids[below], current / 10)

    # decade fit
    inside = (vgs >= v_bottom) & (vgs <= v_top)
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise DeviceError(f"only {np.count_nonzero(inside)} sweep points from {v_bottom:.4g} V to {v_top:.4g} V")
    slope = np.polyfit(vgs[inside], np.log10(ids[inside]), 1)[0]
    if slope <= 0:
        raise DeviceError(f"log10|ID| falls over the decade below {v_top:.4g} V")
    swing_mv = 1000 / slope
    m = swing_mv / 1000 / (thermal_voltage(temp_c) * math.log(10))

    return {"vth_cc": v_top, "vth_gm": max_gm_threshold(vgs, ids, vds), "swing_mv": swing_mv, "m": m,
            "fit": {"vgs": [v_bottom, v_top], "current": [current / 10, current],
                    "points": int(np.count_nonzero(inside))},
            "hand": hand_check(vgs, ids, v_top, swing_mv, m, temp_c)}


# STUDY WINDOW

def study_fit(config):
    """VDD1 and VDD2 of the [study] fit, or None without a [study] section."""
    if "study" not in config:
        return None
    fit = config["study"].get("fit")
    if not isinstance(fit, list) or len(fit) != 2:
        raise DeviceError(f"[study] fit must hold two supplies, VDD1 and VDD2: {fit!r}")
    if not all(finite(v) for v in fit):
        raise DeviceError(f"[study] fit holds a value that is not a number: {fit!r}")
    vdd1, vdd2 = (float(v) for v in fit)
    if not SATURATION_VDS >= vdd1 > vdd2 > 0:
        raise DeviceError(f"[study] fit must satisfy {SATURATION_VDS:g} V >= VDD1 > VDD2 > 0: {fit!r}")
    return vdd1, vdd2


def window_hand_check(vgs, ids, vdd1, vdd2, m, eta, on_ratio, temp_c=TEMP):
    """m from the currents at the window ends of the VDS = VDD2 sweep, and the on-current ratio
    from the operating points against the ratio the window figures predict."""
    vgs, ids = checked_sweep(vgs, ids)
    vt = thermal_voltage(temp_c)
    i_top = read_off(vgs, ids, vdd1)
    i_bottom = read_off(vgs, ids, vdd2)
    if i_top <= i_bottom:
        raise DeviceError(f"current does not rise from {vdd2:.4g} V to {vdd1:.4g} V")
    m_hand = (vdd1 - vdd2) / (vt * math.log(i_top / i_bottom))
    m_error = m_hand / m - 1
    predicted = math.exp((1 + eta) * (vdd1 - vdd2) / (m * vt))
    ratio_error = on_ratio / predicted - 1
    return {"i_top": i_top, "i_bottom": i_bottom, "m_hand": m_hand, "m_fit": m, "m_error": m_error,
            "on_ratio": on_ratio, "predicted_ratio": predicted, "ratio_error": ratio_error,
            "passed": bool(abs(m_error) <= HAND_LIMIT and abs(ratio_error) <= HAND_LIMIT)}


def window(high, low, vdd1, vdd2, on_ratio, temp_c=TEMP):
    """m and the DIBL coefficient between VDD2 and VDD1 from gate sweeps at |VDS| = VDD1 (high) and
    VDD2 (low); each sweep is a pair of gate voltages and current magnitudes."""
    vgs, ids_high = checked_sweep(*high)
    vgs_low, ids_low = checked_sweep(*low)
    if vgs_low.shape != vgs.shape or not np.allclose(vgs_low, vgs, rtol=0, atol=1e-9):
        raise DeviceError("the two window sweeps do not share their gate voltages")

    # ngspice writes the sweep values with rounding, so the window ends get a microvolt of slack
    inside = (vgs >= vdd2 - 1e-6) & (vgs <= vdd1 + 1e-6)
    points = int(np.count_nonzero(inside))
    if points < MIN_FIT_POINTS:
        raise DeviceError(f"only {points} sweep points from {vdd2:.4g} V to {vdd1:.4g} V")

    # slope factor at VDS = VDD2
    vt = thermal_voltage(temp_c)
    slope = np.polyfit(vgs[inside], np.log10(ids_low[inside]), 1)[0]
    if slope <= 0:
        raise DeviceError(f"log10|ID| falls from {vdd2:.4g} V to {vdd1:.4g} V")
    m = 1 / (slope * vt * math.log(10))

    # DIBL coefficient
    etas = m * vt * np.log(ids_high[inside] / ids_low[inside]) / (vdd1 - vdd2)
    eta = float(np.mean(etas))

    return {"vdd1": vdd1, "vdd2": vdd2, "points": points, "m": m, "dibl": eta,
            "dibl_spread": [float(etas.min()), float(etas.max())],
            "hand": window_hand_check(vgs, ids_low, vdd1, vdd2, m, eta, on_ratio, temp_c)}


# OFF CURRENT

def drain_check(vds, ids, vdd, off):
    """The off current from the operating point at vdd against the drain sweep at VGS = 0, a second
    simulation of the same bias read through another analysis; |ID| is interpolated in log."""
    vds = np.asarray(vds, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    if vds.size < 3 or vds.shape != ids.shape or not np.all(np.isfinite(ids)) or np.any(np.diff(vds) <= 0):
        raise DeviceError("drain sweep is too short, ragged, non-finite or not rising")
    if not vds[0] <= vdd <= vds[-1]:
        raise DeviceError(f"VDS {vdd:g} V lies outside the drain sweep {vds[0]:g} to {vds[-1]:g} V")
    above = vds > 0
    if np.any(ids[above] <= 0):
        raise DeviceError("drain sweep holds a current of zero at a positive VDS")
    swept = float(10 ** np.interp(vdd, vds[above], np.log10(ids[above])))
    error = off / swept - 1
    return {"vdd": vdd, "operating_point": off, "drain_sweep": swept, "error": error,
            "passed": bool(abs(error) <= HAND_LIMIT)}


def option_margins(devices, options, vdd):
    """Each device's off current at vdd beside gmin times vdd and abstol, with their ratios."""
    try:
        gmin, abstol = (option_value(options, name) for name in MARGIN_OPTIONS)
    except SpiceError as error:
        raise DeviceError(str(error)) from None
    rows = []
    for device in DEVICES:
        try:
            off = devices[device]["off_current"][supply_key(vdd)]
        except KeyError:
            raise DeviceError(f"no off current of {device} measured at {vdd:g} V") from None
        tight = devices[device]["off_tightened"]
        if not math.isclose(tight["vdd"], vdd):
            raise DeviceError(f"the off current of {device} with tightened options is at {tight['vdd']:g} V, not {vdd:g} V")
        rows.append({"device": device, "vdd": vdd, "off_current": off, "gmin_current": gmin * vdd, "abstol": abstol,
                     "over_gmin": off / (gmin * vdd), "over_abstol": off / abstol,
                     "tightened": tight["current"], "change": tight["current"] / off - 1})
    return rows


# BENCH

def supply_key(vdd):
    return f"{vdd:g}"


def device_deck(device, lines, options, supplies, fit=None):
    # The pfet sources are placed from ground to the gate and drain, so that its gate and drain go
    # below its grounded source and bulk while the swept values rise from 0 V as for the nfet.
    def terminals(node):
        return f"{node} 0" if POLARITY[device] > 0 else f"0 {node}"

    gate = f"vg {terminals('g')} 0"
    drain = f"vd {terminals('d')} {LINEAR_VDS:g}"
    points = "".join(template("device_on").format(index=index, vdd=f"{vdd:g}") for index, vdd in enumerate(supplies))
    sweeps = ""
    if fit is not None:
        sweeps = template("device_window").format(vdd1=f"{fit[0]:g}", vdd2=f"{fit[1]:g}", top=f"{SATURATION_VDS:g}",
                                                  step=f"{SWEEP_STEP:g}")
    header = deck_header(f"device bench {device} {PROCESS} {TEMP:g}C", lines, [], options, TEMP)
    return template("device").format(header=header, model=f"sky130_fd_pr__{device}", width=f"{WIDTH:g}",
                                     length=f"{LENGTH:g}", gate_source=gate, drain_source=drain,
                                     top=f"{SATURATION_VDS:g}", step=f"{SWEEP_STEP:g}",
                                     saturation=f"{SATURATION_VDS:g}", window_sweeps=sweeps.rstrip("\n"),
                                     on_points=points.rstrip("\n"),
                                     tight_options=tighten(options), lowest=f"{min(supplies):g}")


def run_device(device, lines, options, supplies, folder, fit=None):
    folder = Path(folder)
    for name in WAVEFORMS + WINDOW_WAVEFORMS:
        (folder / name).unlink(missing_ok=True)
    values = run_deck(device_deck(device, lines, options, supplies, fit), folder)
    names = WAVEFORMS + (WINDOW_WAVEFORMS if fit is not None else ())
    try:
        waves = {name: read_columns(folder / name, 1) for name in names}
    except MeasureError as error:
        raise DeviceError(f"{device}: {error}") from None
    linear, saturation, drain = (waves[name] for name in WAVEFORMS)

    # ngspice can stop a dc sweep early and still write the rows it reached
    rows = int(round(SATURATION_VDS / SWEEP_STEP)) + 1
    for name, (vgs, _) in waves.items():
        if vgs.size != rows or not math.isclose(vgs[-1], SATURATION_VDS, abs_tol=SWEEP_STEP / 10):
            raise DeviceError(f"{device}: {name} holds {vgs.size} of {rows} points up to {vgs[-1]:g} V")

    w_over_l = WIDTH / LENGTH
    try:
        figures = extract(linear[0], np.abs(linear[1]), w_over_l, LINEAR_VDS)
        figures["vth_cc_sat"] = constant_current_threshold(saturation[0], np.abs(saturation[1]), w_over_l)
    except DeviceError as error:
        raise DeviceError(f"{device}: {error}") from None
    figures["dibl"] = (figures["vth_cc"] - figures["vth_cc_sat"]) / (SATURATION_VDS - LINEAR_VDS)

    for kind in ("on", "off"):
        figures[f"{kind}_current"] = {}
        for index, vdd in enumerate(supplies):
            value = values.get(f"{kind}{index}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise DeviceError(f"{device}: no {kind} current at {vdd:g} V (read {value!r})")
            figures[f"{kind}_current"][supply_key(vdd)] = value
    lowest = min(supplies)
    tight = values.get("tight_off")
    if tight is None or not math.isfinite(tight) or tight <= 0:
        raise DeviceError(f"{device}: no off current with tightened options at {lowest:g} V (read {tight!r})")
    figures["off_tightened"] = {"vdd": lowest, "current": tight}
    try:
        figures["off_check"] = drain_check(drain[0], drain[1], lowest, figures["off_current"][supply_key(lowest)])
    except DeviceError as error:
        raise DeviceError(f"{device}: {error}") from None

    # study window
    if fit is not None:
        vdd1, vdd2 = fit
        on_ratio = figures["on_current"][supply_key(vdd1)] / figures["on_current"][supply_key(vdd2)]
        high, low = ((waves[name][0], np.abs(waves[name][1])) for name in WINDOW_WAVEFORMS)
        try:
            figures["window"] = window(high, low, vdd1, vdd2, on_ratio)
        except DeviceError as error:
            raise DeviceError(f"{device}: {error}") from None
    return figures


def measure(kit, config, supplies, folder):
    supplies = [float(vdd) for vdd in supplies]
    if not supplies:
        raise DeviceError("no supplies to measure the on current at")
    outside = [vdd for vdd in supplies if not 0 < vdd <= SATURATION_VDS]
    if outside:
        raise DeviceError(f"supplies outside 0 to {SATURATION_VDS:g} V: {outside}")
    if len({supply_key(vdd) for vdd in supplies}) != len(supplies):
        raise DeviceError(f"supplies repeat: {supplies}")
    fit = study_fit(config)
    if fit is not None:
        missing = [vdd for vdd in fit if supply_key(vdd) not in {supply_key(v) for v in supplies}]
        if missing:
            raise DeviceError(f"[study] fit supplies {missing} V are not among the measured supplies")

    lines = model_lines(kit, {"process": PROCESS})
    options = config["simulation"]["options"]
    devices = {"simulator": ngspice_version(), "temp": TEMP, "process": PROCESS, "width_um": WIDTH,
               "length_um": LENGTH, "options": options}
    for device in DEVICES:
        devices[device] = run_device(device, lines, options, supplies, folder, fit)
    return devices


# QUERIES

def on_current(devices, device, vdd):
    try:
        return devices[device]["on_current"][supply_key(vdd)]
    except KeyError:
        raise DeviceError(f"no on current of {device} measured at {vdd:g} V") from None


def weaker_device(devices, vdd):
    return min(DEVICES, key=lambda device: on_current(devices, device, vdd))


def rungs_below_threshold(devices, rungs):
    threshold = devices[THRESHOLD_DEVICE]["vth_cc"]
    return [rung for rung in rungs if rung < threshold]


def require_rungs_below(devices, rungs, count=3):
    below = rungs_below_threshold(devices, rungs)
    if len(below) < count:
        threshold = devices[THRESHOLD_DEVICE]["vth_cc"]
        raise DeviceError(f"{len(below)} of the rungs {', '.join(f'{r:g}' for r in rungs)} V lie below the "
                          f"{THRESHOLD_DEVICE} Vth of {threshold:.4g} V, {count} are needed")
    return below


# DEVICES.JSON

FIGURES = ("vth_cc", "vth_gm", "vth_cc_sat", "swing_mv", "m", "dibl")
WINDOW_FIGURES = ("vdd1", "vdd2", "points", "m", "dibl")
WINDOW_HAND_FIGURES = ("i_top", "i_bottom", "m_hand", "m_fit", "m_error", "on_ratio", "predicted_ratio", "ratio_error")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def write(devices, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(devices, indent=1) + "\n")
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"device figures missing, run ensub devices: {path}")
    try:
        devices = json.loads(path.read_text())
        for device in DEVICES:
            figures = devices[device]
            values = ([figures[name] for name in FIGURES] + list(figures["on_current"].values())
                      + list(figures["off_current"].values()))
            if not all(finite(v) for v in values):
                raise ValueError(f"{device} holds a value that is not a finite number")
            for kind in ("on_current", "off_current"):
                if not figures[kind] or min(figures[kind].values()) <= 0:
                    raise ValueError(f"{device} holds no positive {kind.replace('_', ' ')}")
            tight = figures["off_tightened"]["current"]
            if not finite(tight) or tight <= 0:
                raise ValueError(f"{device} holds no positive off current with tightened options")
            if not isinstance(figures["hand"]["passed"], bool) or not isinstance(figures["off_check"]["passed"], bool):
                raise ValueError(f"{device} hand check or off-current check has no outcome")
            if "window" in figures:
                check_window(device, figures["window"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DeviceError(f"cannot read {path}: {error}") from None
    return devices


def check_window(device, figures):
    values = ([figures[name] for name in WINDOW_FIGURES] + list(figures["dibl_spread"])
              + [figures["hand"][name] for name in WINDOW_HAND_FIGURES])
    if len(figures["dibl_spread"]) != 2 or not all(finite(v) for v in values):
        raise ValueError(f"{device} window holds a value that is not a finite number")
    if not isinstance(figures["hand"]["passed"], bool):
        raise ValueError(f"{device} window check has no outcome")


# COMMAND

def summary(device, figures):
    currents = ", ".join(f"{key} V {value * 1e6:.4g} uA" for key, value in figures["on_current"].items())
    return (f"{device}: Vth {figures['vth_cc']:.4f} V (constant current), {figures['vth_gm']:.4f} V (max gm), "
            f"{figures['vth_cc_sat']:.4f} V at {SATURATION_VDS:g} V, S {figures['swing_mv']:.2f} mV/decade, "
            f"m {figures['m']:.3f}, DIBL {figures['dibl'] * 1000:.1f} mV/V, on current {currents}, off current "
            + ", ".join(f"{key} V {value:.3g} A" for key, value in figures["off_current"].items()))


def off_summary(device, check):
    outcome = "pass" if check["passed"] else "FAIL"
    return (f"off-current check {device}: {check['operating_point']:.4g} A at VGS 0, VDS {check['vdd']:g} V from the "
            f"operating point against {check['drain_sweep']:.4g} A from the drain sweep ({check['error']:+.2%}), "
            f"limit {HAND_LIMIT:.0%}: {outcome}")


def margin_summary(row):
    return (f"{row['device']} at {row['vdd']:g} V: off current {row['off_current']:.3g} A, "
            f"{row['over_gmin']:.3g} times gmin x VDD ({row['gmin_current']:.3g} A), "
            f"{row['over_abstol']:.3g} times abstol ({row['abstol']:.3g} A); with gmin, abstol and chgtol ten times "
            f"smaller {row['tightened']:.3g} A ({row['change']:+.2%})")


def hand_summary(device, hand):
    outcome = "pass" if hand["passed"] else "FAIL"
    return (f"hand check {device}: I({hand['v_top']:.4f} V) / I({hand['v_bottom']:.4f} V) = {hand['ratio']:.4f} "
            f"({hand['ratio_error']:+.2%}), m {hand['m_hand']:.4f} from the two currents against {hand['m_fit']:.4f} fitted "
            f"({hand['m_error']:+.2%}), limit {HAND_LIMIT:.0%}: {outcome}")


def window_summary(device, figures):
    hand = figures["hand"]
    outcome = "pass" if hand["passed"] else "FAIL"
    low, high = figures["dibl_spread"]
    return (f"window {device} {figures['vdd2']:g} to {figures['vdd1']:g} V: m {figures['m']:.4f} over "
            f"{figures['points']} points, DIBL coefficient {figures['dibl']:.4f} ({low:.4f} to {high:.4f}), "
            f"m {hand['m_hand']:.4f} from the currents at the window ends ({hand['m_error']:+.2%}), on-current "
            f"ratio {hand['on_ratio']:.4f} from the operating points against {hand['predicted_ratio']:.4f} from m and "
            f"the DIBL coefficient ({hand['ratio_error']:+.2%}), limit {HAND_LIMIT:.0%}: {outcome}")


def main(project, arguments):
    folder = Path(project.build) / "devices"
    supplies = project.ladder_supplies()
    try:
        devices = measure(project.kit, project.config, supplies, folder / "run")
    except (DeviceError, SpiceError) as error:
        print(f"ensub devices: {error}", file=sys.stderr)
        return False
    print(f"wrote {write(devices, folder / 'devices.json')}")

    for device in DEVICES:
        print(summary(device, devices[device]))
    passed = True
    for device in DEVICES:
        print(hand_summary(device, devices[device]["hand"]))
        print(off_summary(device, devices[device]["off_check"]))
        passed &= devices[device]["hand"]["passed"] and devices[device]["off_check"]["passed"]
        if "window" in devices[device]:
            print(window_summary(device, devices[device]["window"]))
            passed &= devices[device]["window"]["hand"]["passed"]
    try:
        for row in option_margins(devices, project.config["simulation"]["options"], min(supplies)):
            print(margin_summary(row))
    except DeviceError as error:
        print(f"ensub devices: {error}", file=sys.stderr)
        passed = False

    try:
        below = require_rungs_below(devices, supplies)
        print(f"supplies below the {THRESHOLD_DEVICE} Vth: {', '.join(f'{r:g}' for r in below)} V")
    except DeviceError as error:
        print(f"ensub devices: {error}", file=sys.stderr)
        passed = False
    return passed
