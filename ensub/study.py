import json
import math
import statistics
from bisect import bisect_right
from pathlib import Path

import numpy as np

from . import devices, ladder
from .interp import bilinear
from .ladderreport import ReportError, read_json
from .liberty import missed
from .outputs import report_path

KINDS = {"combinational": "data", "three_state_enable": "enable", "three_state_disable": "disable"}
EDGES = ("cell_rise", "cell_fall")

# The device whose current sets each edge. A data or enable edge is set by the device that drives Z to its
# new level. A disable edge measures the current of the device that drove Z before the edge: the pull-down
# from 0 (cell_rise, 0 to Z) and the pull-up from 1 (cell_fall, 1 to Z).
DEVICE = {("data", "cell_rise"): "pfet_01v8_hvt", ("data", "cell_fall"): "nfet_01v8",
          ("enable", "cell_rise"): "pfet_01v8_hvt", ("enable", "cell_fall"): "nfet_01v8",
          ("disable", "cell_rise"): "nfet_01v8", ("disable", "cell_fall"): "pfet_01v8_hvt"}

EQUATIONS = ("eq10", "eq11", "eq13", "eq13t", "zero")
TITLES = {"eq10": "Eq. 10", "eq11": "Eq. 11", "eq13": "Eq. 13", "eq13t": "Eq. 13 time-scaled fit", "zero": "zero-fit"}
PAPER_COLUMNS = ("eq10", "eq11", "eq13", "eq13t")   # the paper's ratios, whatever their fit
STAND_IN = 0.10            # every point of an arc and rung within this, the model can stand in there
BIN_EDGES = (-0.50, -0.25, -0.10, -0.05, 0.0, 0.05, 0.10, 0.25, 0.50, 1.00)   # signed error, bins closed below
SAME = 1e-9                # relative tolerance of a common grid point
FLAT = 1e-6                # a delay row that rises less than this share over the load axis has no load fit
TIME_BRACKET = (math.log(1.0001), math.log(1e4))   # ln of the delay ratio searched by the time-scaled fit
TIME_STEPS = 50                                     # bisections, ln R to 1e-14
BAR = 40                   # characters of the longest histogram bar

# "Analytical Delay and Variations Modeling in the Subthreshold Region", Table 1 (Eq. 6 against the
# alpha-power law, 0.2 to 0.4 V) and Table 2 (the supply models without and with the compensation factor)
PAPER = {"table1": {"average": 0.165, "worst": 0.334},
         "eq11": {"average": 0.274, "best": 0.004, "worst": 1.317},
         "eq13": {"average": 0.146, "best": 0.001, "worst": 0.791}}
PAPER_LAMBDA = 0.1
PAPER_STEP = 0.05   # V, the largest supply step of its Fig. 3


class StudyError(RuntimeError):
    pass


# TABLES

class Table:
    def __init__(self, slews, loads, values):
        self.slews = [float(s) for s in slews]
        self.loads = [float(c) for c in loads]
        self.values = [[float(v) for v in row] for row in values]
        if len(self.slews) < 2 or len(self.loads) < 2:
            raise ValueError(f"a {len(self.slews)} by {len(self.loads)} table")
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError("values do not match the index")
        if any(b <= a for a, b in zip(self.slews, self.slews[1:])) or any(b <= a for a, b in zip(self.loads, self.loads[1:])):
            raise ValueError("an index does not rise")
        if not all(math.isfinite(v) for row in self.values for v in row):
            raise ValueError("a value is not a finite number")

    def points(self):
        for i, slew in enumerate(self.slews):
            for j, load in enumerate(self.loads):
                yield slew, load, self.values[i][j]

    def inside(self, slew, load):
        return (self.slews[0] * (1 - SAME) <= slew <= self.slews[-1] * (1 + SAME)
                and self.loads[0] * (1 - SAME) <= load <= self.loads[-1] * (1 + SAME))

    def at(self, slew, load):
        """The table's value at a point inside it, interpolated between grid points and never extrapolated."""
        if not self.inside(slew, load):
            raise StudyError(f"{slew:.5g} ns, {load * 1000:.4g} fF lies outside the table")
        slew = min(max(slew, self.slews[0]), self.slews[-1])
        load = min(max(load, self.loads[0]), self.loads[-1])
        return bilinear(self.slews, self.loads, self.values, slew, load)


def index_of(axis, value):
    k = bisect_right(axis, value * (1 + SAME)) - 1
    if k >= 0 and math.isclose(axis[k], value, rel_tol=SAME):
        return k
    return None


def delay_tables(result, path):
    """{(arc, edge): (Table, left out)} of one cell's results; arc is 'A-Z combinational'."""
    tables = {}
    try:
        for arc in result["arcs"]:
            if arc["timing_type"] not in KINDS:
                continue
            name = f"{arc['related_pin']}-{arc['pin']} {arc['timing_type']}"
            for edge in EDGES:
                table = arc["tables"][edge]
                tables[(name, edge)] = (Table(table["index_1"], table["index_2"], table["values"]), missed(arc))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"cannot read the delay tables of {path}: {error!r}") from None
    if not tables:
        raise StudyError(f"{path} holds no delay table")
    return tables


def kind_of(arc):
    return KINDS[arc.split(" ", 1)[1]]


# RATIOS

def step(v1, v2, vt):
    """(VDD1 - VDD2) / (2 VT), the factor of lambda/m in the exponent of Eq. 11 and Eq. 13."""
    return (v1 - v2) / (2 * vt)


def eq11(slope, v1, v2, vt):
    return math.exp(slope * step(v1, v2, vt))


def eq13(slope, v1, v2, vt):
    return v2 / v1 * eq11(slope, v1, v2, vt)


def bracket(lam, m, vdd, vt):
    """The bracket of Eq. 9 as printed, with lambda and m; its supply ratio is Eq. 10."""
    drive = lam * vdd + m * vt
    return drive / 2 - drive / math.exp(lam * vdd / (2 * m * vt)) - drive / math.exp(lam * vdd / (m * vt))


def eq10(lam, m, v1, v2, vt):
    """Eq. 10, or None where the bracket is zero or negative at either supply and the ratio is no delay ratio."""
    low, high = bracket(lam, m, v2, vt), bracket(lam, m, v1, vt)
    if low <= 0 or high <= 0:
        return None
    return v1 * low / (v2 * high)


def zero_fit(m, eta, v1, v2, vt):
    """Eq. 6 with both the gate drive and the drain bias at VDD, from the device bench alone."""
    return v2 / v1 * math.exp((1 + eta) * (v1 - v2) / (m * vt))


def ratios(fit, v1, v2, vt):
    """Predicted delay ratio tau(v2) / tau(v1) of each column."""
    return {"eq10": eq10(fit["lambda_eq11"], fit["m"], v1, v2, vt),
            "eq11": eq11(fit["slope_eq11"], v1, v2, vt),
            "eq13": eq13(fit["slope_eq13"], v1, v2, vt),
            "eq13t": None if fit["slope_time"] is None else eq13(fit["slope_time"], v1, v2, vt),
            "zero": zero_fit(fit["m"], fit["eta"], v1, v2, vt)}


# FIT

def common_points(first, second):
    """Grid points that both tables hold, as (slew, load, tau1, tau2), and the count left out because a
    delay is zero or negative on either table."""
    pairs, excluded = [], 0
    for slew, load, tau1 in first.points():
        i, j = index_of(second.slews, slew), index_of(second.loads, load)
        if i is None or j is None:
            continue
        tau2 = second.values[i][j]
        if tau1 > 0 and tau2 > 0:
            pairs.append((slew, load, tau1, tau2))
        else:
            excluded += 1
    return pairs, excluded


def fit_slope(pairs, v1, v2, vt, compensated):
    """lambda/m by least squares of ln(tau2/tau1) over the pairs, through zero, for Eq. 11 or (compensated)
    Eq. 13."""
    if not pairs:
        raise StudyError("no grid point with a positive delay on both fit rungs")
    x = step(v1, v2, vt)
    if x <= 0:
        raise StudyError(f"VDD1 {v1:g} V must lie above VDD2 {v2:g} V")
    offset = math.log(v2 / v1) if compensated else 0.0
    # through zero with one x for every point, the least-squares slope is the mean of y over x
    return statistics.fmean(math.log(tau2 / tau1) - offset for _, _, tau1, tau2 in pairs) / x


def scaled_residuals(first, second, ratio):
    """ln(ratio tau1(slew / ratio) / tau2(slew)) over the grid points of the second table whose scaled slew lies
    inside the first and whose delays are positive."""
    residuals = []
    for slew, load, tau2 in second.points():
        origin = slew / ratio
        if tau2 <= 0 or not first.inside(origin, load):
            continue
        tau1 = first.at(origin, load)
        if tau1 > 0:
            residuals.append(math.log(ratio * tau1 / tau2))
    return residuals


def fit_time_scaled(first, second, v1, v2, vt):
    """lambda/m of Eq. 13 for a table scaled in time: the ratio R at which R tau1(slew / R) matches tau2 on the
    mean of the log residuals, by bisection in ln R. Returns (slope, points, None), or (None, 0, reason) where
    the mean does not change sign over the bracket."""
    def mean(log_ratio):
        residuals = scaled_residuals(first, second, math.exp(log_ratio))
        return (statistics.fmean(residuals) if residuals else None), len(residuals)

    low, high = TIME_BRACKET
    (at_low, _), (at_high, _) = mean(low), mean(high)
    if at_low is None or at_high is None or not at_low < 0 < at_high:
        return None, 0, "no change of sign over the bracket"
    for _ in range(TIME_STEPS):
        middle = (low + high) / 2
        value, points = mean(middle)
        if value is None:
            return None, 0, f"no point at a ratio of {math.exp(middle):.4g}"
        if value < 0:
            low = middle
        else:
            high = middle
    return (middle - math.log(v2 / v1)) / step(v1, v2, vt), points, None


def load_fit(table, vdd, slope, vt):
    """Eq. 6 at vdd: a line of delay against load on the smallest slew, I0/K from its slope and C_int from its
    intercept. The exponent takes half the Eq. 13 slope, the one choice under which the ratio of Eq. 6 between
    two supplies is Eq. 13; the paper's Eq. 6 and Eq. 11 differ by that factor 2."""
    loads = np.array(table.loads)
    delays = np.array(table.values[0])
    gradient, intercept = np.polyfit(loads, delays, 1)
    # a flat row fits a slope of rounding size and either sign
    if gradient * (loads[-1] - loads[0]) <= FLAT * np.mean(np.abs(delays)):
        return {"fitted": False, "reason": f"delay does not grow with load ({gradient:.3g} ns/pF)"}
    fitted = gradient * loads + intercept
    seconds_per_farad = gradient * 1e3   # ns/pF
    return {"fitted": True, "slew": table.slews[0], "slope_ns_per_pf": float(gradient), "intercept_ns": float(intercept),
            "i0_over_k": vdd / (seconds_per_farad * math.exp(slope * vdd / (2 * vt))),
            "c_int_ff": float(intercept / gradient * 1000),
            "worst_residual": float(np.max(np.abs(fitted / delays - 1)))}


def eq6(load, vdd, slope, vt, c_load):
    """Delay (ns) of Eq. 6 at vdd and a load (pF) from the load fit at VDD1."""
    seconds = vdd * (c_load + load["c_int_ff"] / 1000) * 1e-12 / (load["i0_over_k"] * math.exp(slope * vdd / (2 * vt)))
    return seconds * 1e9


def eq6_errors(fit, target, vdd, vt):
    """Eq. 6 against the target's row at the load fit's slew, or None where the arc has no load fit or the
    target has no such row; loads with a delay of zero or below are left out."""
    load = fit["load"]
    if not load or not load["fitted"]:
        return None
    row = index_of(target.slews, load["slew"])
    if row is None:
        return None
    return [eq6(load, vdd, fit["slope_eq13"], vt, c) / tau - 1
            for c, tau in zip(target.loads, target.values[row]) if tau > 0]


def window(figures, device, v1, v2):
    """m and eta of the device bench's study window, which must span the fit rungs."""
    try:
        found = figures[device]["window"]
        span, m, eta = (found["vdd1"], found["vdd2"]), found["m"], found["dibl"]
    except (KeyError, TypeError):
        raise StudyError(f"the device figures hold no study window for {device}, run ensub devices") from None
    if not (math.isclose(span[0], v1) and math.isclose(span[1], v2)):
        raise StudyError(f"the study window of {device} spans {span[1]:g} to {span[0]:g} V, the fit {v2:g} to {v1:g} V; "
                         "run ensub devices")
    return m, eta


def fit_arc(first, second, kind, edge, v1, v2, vt, figures):
    device = DEVICE[(kind, edge)]
    m, eta = window(figures, device, v1, v2)
    pairs, excluded = common_points(first, second)
    slope11 = fit_slope(pairs, v1, v2, vt, False)
    slope13 = fit_slope(pairs, v1, v2, vt, True)
    slope_time, time_points, time_reason = fit_time_scaled(first, second, v1, v2, vt)
    fit = {"device": device, "m": m, "eta": eta, "slope_eq11": slope11, "slope_eq13": slope13,
           "lambda_eq11": slope11 * m, "lambda_eq13": slope13 * m, "points": len(pairs), "excluded": excluded,
           "slope_time": slope_time, "time_points": time_points, "time_reason": time_reason}
    # the paper's own setting: a step input and the lightest load
    step_pair = [pair for pair in pairs if pair[0] == first.slews[0] and pair[1] == first.loads[0]]
    fit["step_slope_eq11"] = fit_slope(step_pair, v1, v2, vt, False) if step_pair else None
    fit["step_slope_eq13"] = fit_slope(step_pair, v1, v2, vt, True) if step_pair else None
    fit["residual"] = {name: summary([tau1 * ratio / tau2 - 1 for _, _, tau1, tau2 in pairs])
                       for name, ratio in ratios(fit, v1, v2, vt).items() if ratio is not None}
    # a disable row is one run written across the loads, so it has no load slope (design review L4)
    fit["load"] = None if kind == "disable" else load_fit(first, v1, slope13, vt)
    return fit


# PREDICTION

def predict(base, target, fit, v_base, v_target, vt, scaled=False):
    """Every grid point of the target table predicted from the base table with each column. Point by point
    the base is read at the same slew; scaled, at the slew divided by the column's ratio, as a library scaled
    in time would be. A point outside the base table, or with a delay of zero or below on either side, is
    counted and left out."""
    columns = ratios(fit, v_base, v_target, vt)
    record = {"scaled": scaled, "named": None, "eq6": None,
              **{key: {name: 0 for name in EQUATIONS} for key in ("points", "outside", "excluded", "undefined")},
              "errors": {name: [] for name in EQUATIONS}}
    for slew, load, simulated in target.points():
        readings = {}   # point by point every column reads the base at the same slew
        for name, ratio in columns.items():
            if ratio is None:
                record["undefined"][name] += 1
                continue
            origin = slew / ratio if scaled else slew
            if origin not in readings:
                readings[origin] = base.at(origin, load) if base.inside(origin, load) else None
            tau = readings[origin]
            if tau is None:
                record["outside"][name] += 1
                continue
            if tau <= 0 or simulated <= 0:
                record["excluded"][name] += 1
                continue
            record["points"][name] += 1
            record["errors"][name].append(tau * ratio / simulated - 1)
    return record


def worst(errors):
    """The error of largest magnitude, with its sign; the first of two equal magnitudes."""
    if not errors:
        return None
    return max(errors, key=abs)


def median(errors):
    return statistics.median(errors) if errors else None


def mean_magnitude(errors):
    return sum(abs(e) for e in errors) / len(errors) if errors else None


def summary(errors):
    errors = [float(e) for e in errors]
    return {"count": len(errors), "median": median(errors), "worst": worst(errors), "mean_abs": mean_magnitude(errors),
            "within": sum(abs(e) <= STAND_IN for e in errors)}


def stands_in(record, name):
    """Every point predicted, and every point within STAND_IN; a point outside the base table is no miss."""
    errors = record["errors"][name]
    return bool(errors) and record["undefined"][name] == 0 and all(abs(e) <= STAND_IN for e in errors)


# HISTOGRAMS

def bin_of(error):
    """Index of the bin of a signed error; each bin holds its lower edge."""
    return bisect_right(BIN_EDGES, error)


def bin_labels():
    labels = [f"< {BIN_EDGES[0] * 100:g} %"]
    labels += [f"{low * 100:g} to {high * 100:g} %" for low, high in zip(BIN_EDGES, BIN_EDGES[1:])]
    return labels + [f">= {BIN_EDGES[-1] * 100:g} %"]


def histogram(errors):
    counts = [0] * (len(BIN_EDGES) + 1)
    for error in errors:
        counts[bin_of(error)] += 1
    return counts


def text_histogram(title, errors):
    counts = histogram(errors)
    top = max(counts) or 1
    width = max(len(label) for label in bin_labels())
    lines = [f"{title} ({len(errors)} points)"]
    for label, count in zip(bin_labels(), counts):
        lines.append(f"  {label:>{width}} | {'#' * math.ceil(count * BAR / top):<{BAR}} {count}")
    return "\n".join(lines)


# STUDY

def corner_of(corners, vdd):
    found = [corner for corner in corners if math.isclose(corner["vdd"], vdd, abs_tol=1e-9)]
    if not found:
        raise StudyError(f"the fit supply {vdd:g} V is not a corner of the configuration")
    return found[0]


def fit_supplies(config):
    try:
        found = devices.study_fit(config)
    except devices.DeviceError as error:
        raise StudyError(str(error)) from None
    if found is None:
        raise StudyError("the configuration needs [study] fit = [VDD1, VDD2]")
    return found


def run_study(corners, cells, tables, figures, v1, v2):
    """Fits on the two fit rungs and predictions of every other corner, from VDD1 and from the rung above.
    tables is {(corner name, cell): {(arc, edge): (Table, left out)}}."""
    corners = sorted(corners, key=lambda corner: -corner["vdd"])
    first, second = corner_of(corners, v1), corner_of(corners, v2)
    temps = {corner["temp"] for corner in corners}
    if len(temps) != 1:
        raise StudyError(f"the corners lie at more than one temperature: {sorted(temps)}")
    vt = devices.thermal_voltage(temps.pop())
    threshold = figures[devices.THRESHOLD_DEVICE]["vth_cc"]
    above = {corners[k]["name"]: corners[k - 1] for k in range(1, len(corners)) if corners[k]["vdd"] < threshold}

    arcs, predictions = [], []
    for cell in cells:
        fit_tables = tables[(first["name"], cell)]
        for (arc, edge), (base, left_base) in fit_tables.items():
            kind = kind_of(arc)
            try:
                other, left_other = tables[(second["name"], cell)][(arc, edge)]
            except KeyError:
                raise StudyError(f"{cell} {arc} {edge} has no table at {second['name']}") from None
            try:
                fit = fit_arc(base, other, kind, edge, v1, v2, vt, figures)
            except StudyError as error:
                raise StudyError(f"{cell} {arc} {edge}: {error}") from None
            left_out = [name for name, left in ((first["name"], left_base), (second["name"], left_other)) if left]
            arcs.append(dict(fit, cell=cell, arc=arc, edge=edge, kind=kind, left_out=left_out))

            for corner in corners:
                try:
                    target, left_target = tables[(corner["name"], cell)][(arc, edge)]
                except KeyError:
                    raise StudyError(f"{cell} {arc} {edge} has no table at {corner['name']}") from None
                sources = []
                if corner["name"] != first["name"]:
                    sources += [("VDD1", first, base, False), ("scaled", first, base, True)]
                if corner["name"] in above:
                    upper = above[corner["name"]]
                    sources.append(("above", upper, tables[(upper["name"], cell)][(arc, edge)][0], False))
                for source, origin, table, scaled in sources:
                    record = predict(table, target, fit, origin["vdd"], corner["vdd"], vt, scaled)
                    if source == "VDD1":
                        record["named"] = named_point(table, target, fit, origin["vdd"], corner["vdd"], vt)
                        record["eq6"] = eq6_errors(fit, target, corner["vdd"], vt)
                    predictions.append(dict(record, cell=cell, arc=arc, edge=edge, kind=kind, source=source,
                                            base=origin["name"], corner=corner["name"], vdd=corner["vdd"],
                                            fit_rung=corner["name"] in (first["name"], second["name"]),
                                            left_out=left_target))
    return {"vdd1": v1, "vdd2": v2, "base": first["name"], "vt": vt, "threshold": threshold, "corners": corners, "arcs": arcs,
            "predictions": predictions}


def named_point(base, target, fit, v_base, v_target, vt):
    """The smallest slew and load of the target, the step-like point of the paper, simulated and predicted."""
    slew, load = target.slews[0], target.loads[0]
    if not base.inside(slew, load):
        return None
    tau = base.at(slew, load)
    return {"slew": slew, "load": load, "simulated": target.values[0][0],
            "predicted": {name: None if ratio is None else tau * ratio
                          for name, ratio in ratios(fit, v_base, v_target, vt).items()}}


def load_tables(project, corners, cells):
    tables = {}
    for corner in corners:
        for cell in cells:
            path = project.results(corner, cell)
            try:
                result = read_json(path, f"results of {cell} at {corner['name']}")
            except ReportError as error:
                raise StudyError(str(error)) from None
            tables[(corner["name"], cell)] = delay_tables(result, path)
    return tables


def study_corners(project):
    """Every corner of the configuration at the ladder's process and temperature."""
    if not ladder.ladder_enabled(project.config):
        raise StudyError("the configuration builds no supply ladder to study")
    settings = project.config["ladder"]
    return [corner for corner in project.corners()
            if corner["process"] == settings["process"] and corner["temp"] == settings["temp"]]


def main(project, arguments):
    from . import studyreport
    output = report_path(arguments.output, project.build, "study.md", arguments.run)
    try:
        v1, v2 = fit_supplies(project.config)
        figures = devices.read(project.devices_path())
        corners = study_corners(project)
        tables = load_tables(project, corners, project.cells)
        study = run_study(corners, project.cells, tables, figures, v1, v2)
        plots = Path(arguments.plots) if arguments.plots else output.parent / "study"
        text = studyreport.render(arguments.run, study, figures, plots, output.parent)
        summary_record = studyreport.record(study)
        studyreport.plot(study, plots)
    except (StudyError, devices.DeviceError) as error:
        print(f"study: FAIL {error}")
        return False

    for arc in study["arcs"]:
        print(f"fit {arc['cell']} {arc['arc']} {arc['edge']}: lambda/m {arc['slope_eq11']:.4g} (Eq. 11), "
              f"{arc['slope_eq13']:.4g} (Eq. 13), {arc['points']} points, {arc['excluded']} excluded")
    print(studyreport.histogram_text(study))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    path = project.build / "study" / "study.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary_record, indent=1) + "\n")
    print(f"study: wrote {output}, {path} and the plots in {plots}")
    return True
