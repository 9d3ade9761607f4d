import os
from collections import defaultdict
from pathlib import Path

from .study import (BIN_EDGES, EQUATIONS, PAPER, PAPER_COLUMNS, PAPER_LAMBDA, PAPER_STEP, STAND_IN, TITLES, StudyError, bin_labels, histogram, kind_of,
                    mean_magnitude, median, stands_in, summary, text_histogram, worst)

KIND_ORDER = ("data", "enable", "disable")
MARKS = {"eq10": "10", "eq11": "11", "eq13": "13", "eq13t": "13t", "zero": "zero-fit"}


def percent(value, sign=True):
    if value is None:
        return "none"
    return f"{value * 100:+.1f}" if sign else f"{value * 100:.1f}"


def time_text(arc):
    if arc["slope_time"] is None:
        return f"none: {arc['time_reason']}"
    return f"{arc['slope_time']:.4g} ({arc['time_points']} points)"


def residual_text(found):
    if not found or not found["count"]:
        return "none"
    return f"{percent(found['median'])}, {percent(found['worst'])}"


def short(cell):
    return cell.split("__")[-1]


def grouped(predictions, source):
    """{(corner, kind): [records]} of one source, in corner order."""
    groups = defaultdict(list)
    for record in predictions:
        if record["source"] == source:
            groups[(record["corner"], record["kind"])].append(record)
    return groups


def corner_groups(study, source):
    """(corner, kind, records) of one source, in corner and kind order, where the kind has records."""
    groups = grouped(study["predictions"], source)
    for corner in study["corners"]:
        for kind in KIND_ORDER:
            records = groups.get((corner["name"], kind))
            if records:
                yield corner, kind, records


def pooled(records, name):
    return [e for record in records for e in record["errors"][name]]


def error_table(study, source):
    """Median and worst error per corner and kind; the counts are Eq. 13's, and another column's count is
    given beside it where it differs."""
    header = "| corner | from | kind | points | outside | excluded | " + " | ".join(
        f"{TITLES[name]} median, worst (%)" for name in EQUATIONS) + " |"
    lines = [header, "|" + "---|" * (6 + len(EQUATIONS))]
    for corner, kind, records in corner_groups(study, source):
        first = records[0]
        name = corner["name"] + (" (fit)" if first["fit_rung"] else "")
        count = {key: {eq: sum(r[key][eq] for r in records) for eq in EQUATIONS}
                 for key in ("points", "outside", "excluded", "undefined")}
        cells = []
        for equation in EQUATIONS:
            errors = pooled(records, equation)
            text = f"{percent(median(errors))}, {percent(worst(errors))}"
            if count["undefined"][equation]:
                text += f" ({count['undefined'][equation]} undefined)"
            elif count["points"][equation] != count["points"]["eq13"]:
                text += f" ({count['points'][equation]} points)"
            cells.append(text)
        lines.append(f"| {name} | {first['base']} | {kind} | {count['points']['eq13']} | {count['outside']['eq13']} "
                     f"| {count['excluded']['eq13']} | " + " | ".join(cells) + " |")
    if len(lines) == 2:
        lines.append("| none |" + " |" * (5 + len(EQUATIONS)))
    return lines


def named_errors(records, name):
    return [point["predicted"][name] / point["simulated"] - 1 for r in records for point in [r["named"]]
            if point and point["simulated"] > 0 and point["predicted"][name]]


def named_table(study):
    """Median and worst error at the smallest slew and load of each arc, predicted from VDD1."""
    lines = ["| corner | kind | arcs | " + " | ".join(f"{TITLES[name]} median, worst (%)" for name in EQUATIONS) + " |",
             "|" + "---|" * (3 + len(EQUATIONS))]
    for corner, kind, records in corner_groups(study, "VDD1"):
        name = corner["name"] + (" (fit)" if records[0]["fit_rung"] else "")
        cells = []
        for equation in EQUATIONS:
            errors = named_errors(records, equation)
            cells.append(f"{percent(median(errors))}, {percent(worst(errors))}")
        lines.append(f"| {name} | {kind} | {len(named_errors(records, 'eq13'))} | " + " | ".join(cells) + " |")
    if len(lines) == 2:
        lines.append("| none |" + " |" * (2 + len(EQUATIONS)))
    return lines


def verdict_entry(record):
    passing = [MARKS[name] for name in EQUATIONS if stands_in(record, name)]
    worst11, worst13 = worst(record["errors"]["eq11"]), worst(record["errors"]["eq13"])
    if worst11 is None:
        return "no points"
    mark = f" ({', '.join(passing)})" if passing else ""
    return f"{percent(worst11)} / {percent(worst13)}{mark}{' L' if record['left_out'] else ''}"


def stand_in_counts(study, source):
    """How many arc and corner pairs outside the fit rungs each column can stand in at, and the total."""
    counts = defaultdict(int)
    total = 0
    for record in study["predictions"]:
        if record["source"] != source or record["fit_rung"]:
            continue
        total += 1
        flags = {name: stands_in(record, name) for name in EQUATIONS}
        for name, flag in flags.items():
            counts[name] += flag
        counts["paper"] += any(flags[name] for name in PAPER_COLUMNS)
    return counts, total


def verdict_lines(study):
    corners = [c for c in study["corners"] if c["name"] != study["base"]]
    records = {(r["cell"], r["arc"], r["edge"], r["corner"]): r for r in study["predictions"] if r["source"] == "VDD1"}
    lines = ["| cell | arc | edge | " + " | ".join(c["name"] for c in corners) + " |", "|" + "---|" * (3 + len(corners))]
    for arc in study["arcs"]:
        row = [verdict_entry(records[(arc["cell"], arc["arc"], arc["edge"], corner["name"])]) for corner in corners]
        lines.append(f"| {short(arc['cell'])} | {arc['arc']} | {arc['edge']} | " + " | ".join(row) + " |")
    return lines


def histogram_rows(study):
    lines = ["| corner | kind | equation | " + " | ".join(bin_labels()) + " |", "|" + "---|" * (3 + len(BIN_EDGES) + 1)]
    for corner, kind, records in corner_groups(study, "VDD1"):
        for name in ("eq11", "eq13"):
            counts = histogram(pooled(records, name))
            lines.append(f"| {corner['name']} | {kind} | {TITLES[name]} | " + " | ".join(map(str, counts)) + " |")
    return lines


def histogram_text(study):
    blocks = []
    for corner, kind, records in corner_groups(study, "VDD1"):
        for name in ("eq11", "eq13"):
            title = f"{corner['name']} {kind} {TITLES[name]}, signed error predicted from {records[0]['base']}"
            blocks.append(text_histogram(title, pooled(records, name)))
    return "\n\n".join(blocks)


def below(study):
    return [c["name"] for c in study["corners"] if c["vdd"] < study["threshold"] and c["name"] != study["base"]]


def paper_step(study, record):
    """Whether a prediction from the rung above spans no more than the paper's largest supply step."""
    supply = {c["name"]: c["vdd"] for c in study["corners"]}
    return supply[record["base"]] - record["vdd"] <= PAPER_STEP + 1e-9


def paper_lines(study):
    names = set(below(study))
    chosen = [r for r in study["predictions"] if r["corner"] in names and not r["fit_rung"]
              and (r["source"] != "above" or paper_step(study, r))]
    table1 = [e for r in chosen if r["source"] == "VDD1" and r["eq6"] for e in r["eq6"]]
    named = {name: named_errors([r for r in chosen if r["source"] == "VDD1"], name) for name in ("eq11", "eq13")}
    magnitude = {"average": mean_magnitude, "best": lambda e: min(map(abs, e)) if e else None,
                 "worst": lambda e: max(map(abs, e)) if e else None}
    lines = ["| figure | paper (PTM 16 nm inverter) | ours from VDD1 | ours from VDD1, smallest slew and load "
             f"| ours from the rung above, {PAPER_STEP * 1000:g} mV steps |", "|---|---|---|---|---|"]
    for figure in ("average", "worst"):
        lines.append(f"| Table 1, Eq. 6 {figure} | {PAPER['table1'][figure] * 100:.1f} % "
                     f"| {percent(magnitude[figure](table1), False)} % ({len(table1)} points at the smallest slew) "
                     "| not made | not made |")
    for name in ("eq11", "eq13"):
        errors = {source: [e for r in chosen if r["source"] == source for e in r["errors"][name]]
                  for source in ("VDD1", "above")}
        for figure, pick in magnitude.items():
            lines.append(f"| Table 2, {TITLES[name]} {figure} | {PAPER[name][figure] * 100:.1f} % | "
                         f"{percent(pick(errors['VDD1']), False)} % ({len(errors['VDD1'])} points) | "
                         f"{percent(pick(named[name]), False)} % ({len(named[name])} points) | "
                         f"{percent(pick(errors['above']), False)} % ({len(errors['above'])} points) |")
    return lines


def lambda_lines(study, figures):
    lines = []
    for device in ("nfet_01v8", "pfet_01v8_hvt"):
        arcs = [a for a in study["arcs"] if a["device"] == device]
        if not arcs:
            continue
        eta = figures[device]["window"]["dibl"]
        lam11 = median([a["lambda_eq11"] for a in arcs])
        lam13 = median([a["lambda_eq13"] for a in arcs])
        implied = 2 * (1 + eta)
        steps = [a["step_slope_eq13"] * a["m"] for a in arcs if a["step_slope_eq13"] is not None]
        step = f"{median(steps):.3g} ({median(steps) / implied:.3g})" if steps else "none"
        scaled = [a["slope_time"] * a["m"] for a in arcs if a["slope_time"] is not None]
        step += f" | {median(scaled):.3g} ({median(scaled) / implied:.3g})" if scaled else " | none"
        lines.append(f"| {device} | {len(arcs)} | {min(a['lambda_eq11'] for a in arcs):.3g} to "
                     f"{max(a['lambda_eq11'] for a in arcs):.3g} (median {lam11:.3g}) | "
                     f"{min(a['lambda_eq13'] for a in arcs):.3g} to {max(a['lambda_eq13'] for a in arcs):.3g} "
                     f"(median {lam13:.3g}) | {eta:.4f} | {implied:.3g} | {lam13 / implied:.3g} | {step} | "
                     f"{lam11 / PAPER_LAMBDA:.3g} |")
    return lines


def render(run, study, figures, plots, folder):
    vdd1, vdd2 = study["vdd1"], study["vdd2"]
    lines = ["# Model study", "",
             f"Written by `ensub study`. Run: {run}.", "",
             f"Every cell, arc and edge is fitted on VDD1 = {vdd1:g} V and VDD2 = {vdd2:g} V at VT = "
             f"{study['vt'] * 1000:.3f} mV. The signed error is predicted over simulated delay less one, so a "
             f"negative error is a model faster than ngspice. A point enters only where both delays are positive, "
             f"and a predicted point must lie inside the table it is predicted from. The method is in doc/study.md. "
             f"These are study figures and no bound of CI is set on them.", "",
             "## Devices", "",
             "| device | m, study window | DIBL, study window | m, decade below Vth | DIBL at Vth | 2 (1 + DIBL, window) |",
             "|---|---|---|---|---|---|"]
    for device in ("nfet_01v8", "pfet_01v8_hvt"):
        found = figures[device]
        lines.append(f"| {device} | {found['window']['m']:.4g} | {found['window']['dibl']:.4f} | {found['m']:.4g} "
                     f"| {found['dibl']:.4f} | {2 * (1 + found['window']['dibl']):.4g} |")

    lines += ["", "## Fits", "",
              f"lambda/m by least squares of ln(tau2/tau1) over the grid points common to {vdd1:g} and {vdd2:g} V, "
              "lambda with the window m of the edge's device, I0/K and C_int from a line of delay against load at the "
              "smallest slew of VDD1 (A to Z and enable arcs only). The Eq. 11 slope is also given from the one point at "
              "the smallest slew and load, the step input and light load of the paper's own simulations. The Eq. 13 residual is the median and worst "
              "in-sample error of Eq. 13 at VDD2, and the line residual the worst of the load line at VDD1. The time-scaled "
              "fit is the Eq. 13 slope at which the VDD1 table, with its slews and delays both multiplied by the ratio, "
              "matches the VDD2 table on the mean of ln(predicted/simulated), found by bisection in ln R. Left out names the fit rungs at which the arc is left out of the library.", "",
              "| cell | arc | edge | device | lambda/m Eq. 11 | lambda Eq. 11 | lambda/m Eq. 13 | lambda Eq. 13 "
              "| lambda/m Eq. 11, smallest slew and load | lambda/m Eq. 13, time-scaled fit | I0/K (A) "
              "| C_int (fF) | line residual | points | excluded | Eq. 13 residual (%) | left out |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for arc in study["arcs"]:
        load = arc["load"]
        if load is None:
            i0, c_int, residual = "disable, not fitted", "", ""
        elif not load["fitted"]:
            i0, c_int, residual = load["reason"], "", ""
        else:
            i0, c_int, residual = f"{load['i0_over_k']:.4g}", f"{load['c_int_ff']:.4g}", f"{load['worst_residual'] * 100:.1f} %"
        lines.append(f"| {short(arc['cell'])} | {arc['arc']} | {arc['edge']} | {arc['device']} | {arc['slope_eq11']:.4g} "
                     f"| {arc['lambda_eq11']:.4g} | {arc['slope_eq13']:.4g} | {arc['lambda_eq13']:.4g} "
                     f"| {'none' if arc['step_slope_eq11'] is None else format(arc['step_slope_eq11'], '.4g')} "
                     f"| {time_text(arc)} | {i0} | {c_int} "
                     f"| {residual} | {arc['points']} | {arc['excluded']} | {residual_text(arc['residual'].get('eq13'))} "
                     f"| {', '.join(arc['left_out']) or 'no'} |")

    lines += ["", "## Errors from VDD1", "",
              f"Every corner predicted from the {vdd1:g} V table point by point, at the same slew and load, pooled over "
              "the arcs of each kind. Outside counts target points beyond the VDD1 table, excluded those with a delay of "
              "zero or below. Eq. 10 is undefined where its bracket is zero or negative.", ""]
    lines += error_table(study, "VDD1")
    lines += ["", "## Errors from VDD1 with the slew axis scaled", "",
              f"The same predictions with the {vdd1:g} V table read at the target slew divided by the column's ratio, so "
              "that slews and delays scale together, as in a library scaled in time. A target point whose scaled slew "
              "lies outside the VDD1 table is counted as outside.", ""]
    lines += error_table(study, "scaled")
    lines += ["", "## Errors from the rung above", "",
              f"Every corner below the nfet_01v8 Vth ({study['threshold']:.3f} V) predicted point by point from the "
              "corner just above it, with the same fitted lambda/m. (fit) marks a target that is a fit rung.", ""]
    lines += error_table(study, "above")

    lines += ["", "## At the smallest slew and load", "",
              "The one point of each arc closest to the paper's own simulations (a step input and a light load), at the "
              f"target's smallest slew and load, predicted from {vdd1:g} V.", ""]
    lines += named_table(study)

    counts, total = stand_in_counts(study, "VDD1")
    scaled, _ = stand_in_counts(study, "scaled")
    lines += ["", "## Verdicts", "",
              f"Each entry is the worst Eq. 11 and Eq. 13 error (%) at that corner, predicted point by point from "
              f"{vdd1:g} V. The columns in brackets (10, 11, 13, 13t for the time-scaled fit, zero-fit) have every point "
              f"within {STAND_IN * 100:g} percent, so the model can stand in there. L marks an arc left out of that "
              "corner's library (its table is still ngspice's).", "",
              f"Outside the fit rungs the paper's model (Eq. 10, 11 or 13 with either fit) can stand in at "
              f"{counts['paper']} of {total} arc and corner pairs point by point, and at {scaled['paper']} with the slew "
              "axis scaled.", "",
              "| column | " + " | ".join(TITLES[name] for name in EQUATIONS) + " |", "|" + "---|" * (1 + len(EQUATIONS)),
              "| point by point | " + " | ".join(str(counts[name]) for name in EQUATIONS) + " |",
              "| slew axis scaled | " + " | ".join(str(scaled[name]) for name in EQUATIONS) + " |", ""]
    lines += verdict_lines(study)

    lines += ["", "## Histograms", "",
              f"Counts of the signed error predicted from {vdd1:g} V, without (Eq. 11) and with (Eq. 13) the compensation "
              "factor. Each bin holds its lower edge. `ensub study` prints the same histograms as bars.", ""]
    lines += histogram_rows(study)

    lines += ["", "## Beside the paper", "",
              "The paper's figures are for a PTM 16 nm inverter with a 1 aF load and a step input, from 0.15 to 0.4 V with "
              "supply steps up to 50 mV (Table 1 over 0.2 to 0.4 V). They are set beside ours for comparison only. Its "
              "Table 2 heads the supply models Eq. (5) and Eq. (6) with compensation factor, which the text of its section "
              "4 gives as Eq. 11 and Eq. 13. Ours are magnitudes over every point of the rungs below the nfet_01v8 Vth "
              f"other than the fit rungs, and from the rung above only where it lies at most {PAPER_STEP * 1000:g} mV "
              f"higher. Eq. 6 is taken at the smallest slew with the load fit of {vdd1:g} V.", ""]
    lines += paper_lines(study)

    lines += ["", "## The fitted lambda", "",
              "Eq. 13 has the form of the zero-fit ratio with lambda/(2m) in place of (1 + eta)/m. A cell whose delay "
              "follows the current of its device at VGS = VDS = VDD therefore gives lambda = 2 (1 + eta) from the Eq. 13 fit, "
              "in which the 1 is the gate drive and eta the DIBL coefficient. The last column sets the Eq. 11 median "
              f"beside the paper's PTM value of {PAPER_LAMBDA:g}.", "",
              "| device | arcs | lambda, Eq. 11 | lambda, Eq. 13 | eta, window | 2 (1 + eta) | Eq. 13 median over 2 (1 + eta) "
              "| Eq. 13 median at the smallest slew and load (over 2 (1 + eta)) "
              "| Eq. 13 median, time-scaled fit (over 2 (1 + eta)) | Eq. 11 median over the paper's lambda |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    lines += lambda_lines(study, figures)

    lines += ["", "## Plots", "",
              "Delay at the smallest slew and load of each corner, simulated and predicted from VDD1, for every arc of a "
              "cell; and the error histograms of each kind by corner."]
    relative = Path(os.path.relpath(plots, folder))
    lines += [""] + [f"- {relative / name}" for name in plot_names(study)]
    return "\n".join(lines) + "\n"


# PLOTS

def plot_names(study):
    cells = sorted({arc["cell"] for arc in study["arcs"]})
    return [f"ladder-{short(cell)}.png" for cell in cells] + [f"errors-{kind}.png" for kind in KIND_ORDER
                                                               if any(a["kind"] == kind for a in study["arcs"])]


STYLE = {"eq10": ("tab:gray", ":"), "eq11": ("tab:blue", "--"), "eq13": ("tab:red", "-"), "eq13t": ("tab:purple", "-"),
         "zero": ("tab:green", "-.")}


def plot(study, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    records = {(r["cell"], r["arc"], r["edge"], r["corner"]): r for r in study["predictions"] if r["source"] == "VDD1"}
    corners = study["corners"]
    metadata = {"Software": None}

    # ladders
    for cell in sorted({arc["cell"] for arc in study["arcs"]}):
        arcs = [arc for arc in study["arcs"] if arc["cell"] == cell]
        names = sorted({arc["arc"] for arc in arcs}, key=lambda a: KIND_ORDER.index(kind_of(a)))
        figure, axes = plt.subplots(2, len(names), figsize=(4.2 * len(names), 7), squeeze=False)
        for column, name in enumerate(names):
            for row, edge in enumerate(("cell_rise", "cell_fall")):
                axis = axes[row][column]
                fit = next(arc for arc in arcs if arc["arc"] == name and arc["edge"] == edge)
                simulated, predicted = [], defaultdict(list)
                for corner in corners:
                    if corner["name"] == study["base"]:
                        continue
                    point = records[(cell, name, edge, corner["name"])]["named"]
                    if point is None:
                        continue
                    simulated.append((corner["vdd"], point["simulated"]))
                    for equation, value in point["predicted"].items():
                        if value is not None and value > 0:
                            predicted[equation].append((corner["vdd"], value))
                positive = [(v, d) for v, d in simulated if d > 0]
                if positive:
                    axis.plot(*zip(*positive), "ko", label="ngspice")
                for equation, values in predicted.items():
                    color, line = STYLE[equation]
                    axis.plot(*zip(*values), color=color, linestyle=line, label=TITLES[equation])
                axis.axvline(study["vdd1"], color="0.8", linewidth=0.8)
                axis.axvline(study["vdd2"], color="0.8", linewidth=0.8)
                axis.set_yscale("log")
                axis.set_title(f"{name} {edge}\n{fit['device']}, lambda/m {fit['slope_eq13']:.3g} (Eq. 13)", fontsize=9)
                axis.set_xlabel("VDD (V)")
                axis.set_ylabel("delay (ns)")
                axis.grid(True, which="both", alpha=0.3)
        axes[0][0].legend(fontsize=8)
        figure.suptitle(f"{short(cell)}: smallest slew and load, predicted from {study['vdd1']:g} V")
        figure.tight_layout()
        figure.savefig(folder / f"ladder-{short(cell)}.png", dpi=80, metadata=metadata)
        plt.close(figure)

    # error histograms
    groups = grouped(study["predictions"], "VDD1")
    edges = [x / 100 for x in range(-100, 205, 5)]
    for kind in KIND_ORDER:
        shown = [c for c in corners if groups.get((c["name"], kind))]
        if not shown:
            continue
        columns = min(len(shown), 4)
        rows = -(-len(shown) // columns)
        figure, axes = plt.subplots(rows, columns, figsize=(3.6 * columns, 2.8 * rows), squeeze=False)
        for number, corner in enumerate(shown):
            axis = axes[number // columns][number % columns]
            for name in ("eq11", "eq13"):
                errors = [min(max(e, edges[0]), edges[-1] - 1e-9) for e in pooled(groups[(corner["name"], kind)], name)]
                color, _ = STYLE[name]
                axis.hist(errors, bins=edges, histtype="step", color=color, label=TITLES[name])
            axis.axvspan(-STAND_IN, STAND_IN, color="0.9")
            axis.set_title(corner["name"], fontsize=9)
            axis.set_xlabel("signed error")
        for number in range(len(shown), rows * columns):
            axes[number // columns][number % columns].axis("off")
        axes[0][0].legend(fontsize=8)
        figure.suptitle(f"{kind} arcs, predicted from {study['vdd1']:g} V (clipped to -100 and +200 %)")
        figure.tight_layout()
        figure.savefig(folder / f"errors-{kind}.png", dpi=80, metadata=metadata)
        plt.close(figure)


# RECORD

def record(study):
    """study.json: the fits and a summary of every prediction, without the point errors."""
    predictions = []
    for r in study["predictions"]:
        entry = {key: r[key] for key in ("cell", "arc", "edge", "kind", "source", "base", "corner", "vdd", "fit_rung",
                                         "left_out", "scaled", "points", "outside", "excluded", "undefined", "named")}
        entry["errors"] = {name: summary(r["errors"][name]) for name in EQUATIONS}
        entry["stands_in"] = {name: stands_in(r, name) for name in EQUATIONS}
        entry["eq6"] = None if r["eq6"] is None else summary(r["eq6"])
        predictions.append(entry)
    if not predictions:
        raise StudyError("the study predicted nothing")
    return {key: study[key] for key in ("vdd1", "vdd2", "base", "vt", "threshold", "arcs")} | {
        "corners": [c["name"] for c in study["corners"]], "predictions": predictions}
