import json
from pathlib import Path

from .grids import CROSSING_PS, HALF_BOUND_PCT, HALF_BOUND_PS
from .liberty import missed, pin_slews, rung_limits
from .outputs import report_path

CHECKS = ("arcs", "disable", "options", "paths", "history")


class ReportError(RuntimeError):
    pass


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} missing: {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"cannot read {what} {path}: {error}") from None


def load_results(project, corners, cells):
    results = {}
    for corner in corners:
        for cell in cells:
            results[(corner["name"], cell.name)] = read_json(project.results(corner, cell.name),
                                                              f"results of {cell.name} at {corner['name']}")
    return results


def check_worst(report, corner, kind=None):
    """The worst comparison of a check report at one corner, as (share of the bound, what); kind picks the
    stand-in items ("stand-in", signoff item names) or the direct runs ("direct")."""
    chosen = []
    for comparison in report["comparisons"]:
        if comparison.get("corner") != corner:
            continue
        item = "/delay/" in comparison["what"] or "/slew/" in comparison["what"]
        if kind == "stand-in" and not item or kind == "direct" and item:
            continue
        chosen.append(comparison)
    if not chosen:
        return None
    top = max(chosen, key=lambda c: c["share"])
    return top["share"], top["what"], top["model"], top["reference"], len(chosen)


def figure(found):
    if found is None:
        return "nothing compared"
    share, what, model, reference, count = found
    return f"{share * 100:.0f} % of the bound over {count} ({what}: {model:.4g} against {reference:.4g} ps)"


def miss_share(miss):
    """A refinement or crossing miss as a share of the bound it missed: 2 ps at a crossing, half the check's
    bound (2.5 % or 1 ps) in refinement. Table and probe are in ns."""
    error = abs(miss["probe"] - miss["table"]) * 1000
    if miss["kind"].startswith("crossing"):
        return error / CROSSING_PS
    return error / max(abs(miss["probe"]) * 1000 * HALF_BOUND_PCT / 100, HALF_BOUND_PS)


def worst_miss(arc):
    """The miss of a left-out arc with the largest share of its bound, over both edges."""
    misses = [miss for edge in arc.get("misses", {}).values() for miss in edge]
    if not misses:
        raise ReportError(f"{arc['related_pin']}-{arc['pin']} {arc['timing_type']} is left out with no miss")
    return max(misses, key=miss_share)


def miss_text(miss):
    where = f"{miss['slew']:.5g} ns and {miss['index'] * 1000:.4g} fF"
    table, probe = miss["table"] * 1000, miss["probe"] * 1000
    if miss["kind"].startswith("crossing"):
        return f"{miss['kind']} probe at {where} gives {probe:.4g} ps where the table is zero (bound 2 ps)"
    return (f"{miss['kind']} probe at {where}: table {table:.5g} ps, ngspice {probe:.5g} ps "
            f"({(table - probe) / abs(probe) * 100:+.1f} %, refinement bound 2.5 % or 1 ps)")


def axis_text(slews):
    return f"{slews[0]:.4g} to {slews[-1]:.5g} ns, {len(slews)} points"


def rung_rows(corner, cells, results):
    by_cell = {cell.name: results[(corner["name"], cell.name)] for cell in cells}
    limits = rung_limits(cells, by_cell) if corner.get("rung") else {}
    rows = []
    for cell in cells:
        result = by_cell[cell.name]
        inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
        slews = {pin: sorted({v for arc in result["arcs"] if arc["related_pin"] == pin
                              for table in arc["tables"].values() for v in table.get("index_1", [])})
                 for pin in inputs}
        sizes = sorted({(len(table["index_1"]), len(table["index_2"])) for arc in result["arcs"]
                        for table in arc["tables"].values() if "index_2" in table})
        left_out = [f"{arc['related_pin']}-{arc['pin']} {arc['timing_type']}: {miss_text(worst_miss(arc))}"
                    for arc in result["arcs"] if missed(arc)]
        limit = limits.get(cell.name)
        rows.append({
            "cell": cell.name.split("__")[-1],
            "axes": "; ".join(f"{pin} {axis_text(axis)}" for pin, axis in slews.items() if axis),
            "max_transition": ", ".join(f"{pin} {pin_slews(result, pin):.5g}" for pin in inputs
                                        if pin_slews(result, pin) is not None),
            "max_capacitance": "kit value" if limit is None else
            f"{limit['max_capacitance'] * 1000:.4g} fF" + ("" if limit["within"] else " (no load within the limit)"),
            "sizes": ", ".join(f"{rows_}x{columns}" for rows_, columns in sizes),
            "reach": result.get("ladder", {}).get("reach"),
            "left_out": left_out,
            "cuts": result.get("ladder", {}).get("cuts", []),
            "crossings": result.get("ladder", {}).get("crossings", [])})
    return rows


HISTORY_PREFIX = "ensub:history:"


def history_text(records, corner):
    """The enable history cell of one corner: points beyond the bound of the points run, and the pending rows
    of the corner that matched no point. Such a record carries only its key and verdict; ensub check history
    fails on it, and the report names it rather than counting it as a point."""
    points = [r for r in records if "corner" in r and r["corner"] == corner]
    rows = [r for r in records if "corner" not in r
            and r.get("key", "").startswith(f"{HISTORY_PREFIX}{corner}/")]
    text = f"{sum(r['verdict'] in ('miss', 'listed miss') for r in points)} of {len(points)}"
    if rows:
        text += f" ({len(rows)} pending rows match no point)"
    return text


def render(run, corners, cells, results, checks, subtraction=()):
    lines = ["# Supply ladder", "",
             f"Written by `ensub report ladder`. Run: {run}.", "",
             "Every rung is tt at 25 C. The slew axis of each input pin is the kit's seven points plus points at the "
             "kit's ratio until the largest A to Z output slew at the largest load is covered, and refinement adds up "
             "to twelve points per axis in up to five rounds. Every interval where "
             "a delay changes sign is probed at its interpolated zero, with a 2 ps bound. A data or enable arc that "
             "misses there ends its pin's axis below the interval, and a disable arc that misses is left out. "
             "Figures are shares of each check's bound (5 % or 2 ps). The stand-in reads signoff's ladder report, so it has no items at tt_025C_1v80, and a rung whose disable arcs are all left out has no disable comparison.", "",
             "## Rungs", "",
             "| rung | VDD (V) | time scale | weaker device | intrinsic estimate (ns) | arcs left out | cuts | crossings (missed) |",
             "|---|---|---|---|---|---|---|---|"]
    per_rung = {}
    for corner in corners:
        rows = rung_rows(corner, cells, results)
        per_rung[corner["name"]] = rows
        crossings = [c for row in rows for c in row["crossings"]]
        lines.append(f"| {corner['name']} | {corner['vdd']:g} | {corner.get('time_scale', 1.0):.4g} "
                     f"| {corner.get('weaker_device', 'kit corner')} | {corner['estimate']['intrinsic_ns']:.4g} "
                     f"| {sum(len(r['left_out']) for r in rows)} | {sum(len(r['cuts']) for r in rows)} "
                     f"| {len(crossings)} ({sum(c['verdict'] == 'miss' for c in crossings)}) |")
    lines += ["", "## Axes and limits", "",
              "| rung | cell | input slew axes | max_transition (ns) | max_capacitance of Z | table sizes (slews x loads) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        for row in per_rung[corner["name"]]:
            lines.append(f"| {corner['name']} | {row['cell']} | {row['axes']} | {row['max_transition']} "
                         f"| {row['max_capacitance']} | {row['sizes']} |")
    lines += ["", "## Crossings", "",
              "| rung | cell | arc | slew (ns) | load (fF) | probe delay (ps) | verdict |", "|---|---|---|---|---|---|---|"]
    count = 0
    for corner in corners:
        for row in per_rung[corner["name"]]:
            for c in row["crossings"]:
                count += 1
                lines.append(f"| {corner['name']} | {row['cell']} | {c['arc']} | {c['slew']:.5g} | {c['index'] * 1000:.4g} "
                             f"| {c['delay'] * 1000:.3g} | {c['verdict']} |")
    if not count:
        lines.append("| none | | | | | | |")
    lines += ["", "## Named misses", ""]
    named = []
    for corner in corners:
        for row in per_rung[corner["name"]]:
            named += [f"- {corner['name']} {row['cell']}: {arc} left out" for arc in row["left_out"]]
            named += [f"- {corner['name']} {row['cell']}: {cut['pin']} axis ends at {cut['kept']:.5g} ns "
                      f"(was {cut['top']:.5g} ns), {cut['arc']} crossing probe at {cut['miss']['slew']:.5g} ns "
                      f"{cut['miss']['probe'] * 1000:.3g} ps against {cut['miss']['table'] * 1000:.3g} ps"
                      for cut in row["cuts"]]
    lines += named or ["None."]
    lines += ["", "## Worst figures", "",
              "| rung | stand-in on signoff's items | off-grid direct runs | disable off-grid | options and step |",
              "|---|---|---|---|---|"]
    for corner in corners:
        name = corner["name"]
        lines.append(f"| {name} | {figure(check_worst(checks['arcs'], name, 'stand-in'))} "
                     f"| {figure(check_worst(checks['arcs'], name, 'direct'))} "
                     f"| {figure(check_worst(checks['disable'], name))} | {figure(check_worst(checks['options'], name))} |")
    lines += ["", "## Disable subtraction", "",
              "einvp_2's disable edges at the design review's 0.1 us (where the axis holds it) and at the largest slew "
              "of the axis, at the smallest load, measured with the coupled current of the rail-held copy subtracted "
              "(the table's measure) and without it (`ensub check disable`, build/checks/disable-subtraction.json).", "",
              "| rung | edge | slew (ns) | table (ps) | with the subtraction (ps) | without (ps) |", "|---|---|---|---|---|---|"]
    for record in subtraction:
        table = "left out" if record["table_ps"] is None else f"{record['table_ps']:.5g}"
        lines.append(f"| {record['corner']} | {record['edge']} | {record['slew_ns']:.5g} | {table} "
                     f"| {record['subtracted_ps']:.5g} | {record['raw_ps']:.5g} |")
    if not subtraction:
        lines.append("| none | | | | | |")
    lines += ["", "## Paths, bus paths and enable history", "",
              "Whole paths are held to 10 %. A bus case or enable history point that misses stands in signoff/pending by "
              "name.", "",
              "| rung | whole paths within 10 % | worst whole path | bus cases that miss | enable history points beyond 5 % or 2 ps |",
              "|---|---|---|---|---|"]
    for corner in corners:
        name = corner["name"]
        paths = [r for r in checks["paths"]["paths"] if r["corner"] == name]
        bus = [r for r in checks["paths"]["bus"] if r["corner"] == name]
        top = max(paths, key=lambda r: abs(r["error_pct"])) if paths else None
        worst = f"{top['error_pct']:+.1f} % ({top['setting']} {top['case']})" if top else "not run"
        lines.append(f"| {name} | {sum(r['passed'] for r in paths)} of {len(paths)} | {worst} "
                     f"| {sum(r['verdict'] in ('miss', 'listed miss') for r in bus)} of {len(bus)} "
                     f"| {history_text(checks['history']['points'], name)} |")
    return "\n".join(lines) + "\n"


def main(project, arguments):
    output = report_path(arguments.output, project.build, "ladder.md", arguments.run)
    try:
        header, cells = project.kit_cells()
        corners = project.corners()
        results = load_results(project, corners, cells)
        checks = {name: read_json(project.checks / f"{name}.json", f"check {name} report") for name in CHECKS}
        subtraction = read_json(project.checks / "disable-subtraction.json",
                                "disable subtraction record")["points"]
        text = render(arguments.run, corners, cells, results, checks, subtraction)
    except ReportError as error:
        print(f"ladder report: FAIL {error}")
        return False
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"ladder report: wrote {output}")
    return True
