import json
import re
from pathlib import Path

from ..arcs import edges
from ..characterise import LOAD_UNIT, TIME_UNIT, transition_job
from ..interp import bilinear
from .common import CheckError, Comparison, run_check, timing_bound

ITEM_NAME = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^/~-]+)-(?P<pin>[^/~]+)"
                       r"(?:~(?P<sense>pos|neg))?/(?P<edge>rise|fall)(?P<between>/between)?$")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ITEM_TEXT = re.compile(rf"the table gives (?P<table>{NUMBER}) ps at slew (?P<slew>{NUMBER}) ps \([^)]*\), "
                       rf"load (?P<load>{NUMBER}) fF")
SENSES = {"pos": "positive_unate", "neg": "negative_unate"}
SENSE_KEYS = {sense: key for key, sense in SENSES.items()}
SIMULATED_TYPES = ("combinational", "three_state_enable")


def table_name(kind, edge):
    return f"cell_{edge}" if kind == "delay" else f"{edge}_transition"


def find_timing(cell, related, pin, sense):
    found = [t for t in cell["timings"] if t["related_pin"] == related and t["pin"] == pin
             and t["timing_type"] in SIMULATED_TYPES and (sense is None or t["timing_sense"] == SENSES[sense])]
    if len(found) != 1:
        raise CheckError(f"{len(found)} timing groups match {related}-{pin}")
    return found[0]


def parse_item(item):
    """Cell, corner, table name, timing key, slew (ns), load (pF) and ngspice values (ps) of an arcs item."""
    name = ITEM_NAME.match(item.get("name", ""))
    text = ITEM_TEXT.search(item.get("text", ""))
    values = item.get("ngspice_ps")
    if not name or not text or not isinstance(values, list) or not values \
            or not all(isinstance(v, (int, float)) for v in values):
        raise CheckError(f"cannot read arcs item {item.get('name')!r}: {item.get('text')!r}")
    return {"cell": name["cell"], "corner": name["corner"], "table": table_name(name["kind"], name["edge"]),
            "related": name["related"], "pin": name["pin"], "sense": name["sense"],
            "slew": float(text["slew"]) / 1000.0, "load": float(text["load"]) / 1000.0, "ngspice": values}


def report_items(report_path):
    path = Path(report_path)
    if not path.is_file():
        raise CheckError(f"signoff report missing: {path}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["arcs"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"no arcs section in {path}: {error}") from error
    return [item for item in items
            if item.get("status") == "fail" and re.search(r"/(delay|slew)/", item.get("name", ""))]


def compare_items(items, library, corner=None):
    """Our table at the item's slew and at its load plus our Z capacitance, against the item's ngspice values.
    With a corner, the items of other corners are left to their own library."""
    comparisons = []
    for item in items:
        parsed = parse_item(item)
        if corner is not None and parsed["corner"] != corner:
            continue
        if parsed["cell"] not in library:
            raise CheckError(f"{parsed['cell']} is not in the library")
        cell = library[parsed["cell"]]
        timing = find_timing(cell, parsed["related"], parsed["pin"], parsed["sense"])
        if parsed["table"] not in timing["tables"]:
            raise CheckError(f"{item['name']}: no {parsed['table']} table")
        index_1, index_2, values = timing["tables"][parsed["table"]]
        own_load = parsed["load"] + cell["pins"][parsed["pin"]]
        model = bilinear(index_1, index_2, values, parsed["slew"], own_load) * 1000.0
        for reference in parsed["ngspice"]:
            comparisons.append(Comparison(item["name"], model, reference, timing_bound(reference)))
    return comparisons


def off_grid_points(axis, interior=2):
    """Midpoint of the last interval and of one interior interval."""
    if len(axis) < 3:
        raise CheckError("an axis of fewer than three points has no interior interval")
    return [(axis[-2] + axis[-1]) / 2, (axis[interior] + axis[interior + 1]) / 2]


def direct_jobs(cells, settings, library):
    jobs = []
    for cell in cells:
        own = library[cell.name]
        for edge in edges(cell):
            timing = find_timing(own, edge.arc.related_pin, edge.arc.pin, SENSE_KEYS[edge.arc.timing_sense])
            index_1, index_2, _ = timing["tables"][edge.table_names[0]]
            z_capacitance = own["pins"][edge.arc.pin]
            loads = [(load, (load - z_capacitance) * LOAD_UNIT) for load in off_grid_points(index_2)]
            for slew in off_grid_points(index_1):
                jobs.append(transition_job(cell, settings[cell.name], edge, slew, loads,
                                           {"edge": edge, "timing": timing}))
    return jobs


def compare_direct(jobs, values, derate):
    comparisons = []
    for job, result in zip(jobs, values):
        edge = job.context["edge"]
        tables = job.context["timing"]["tables"]
        for column, (load, _) in enumerate(job.context["loads"]):
            measured = {edge.table_names[0]: result[f"delay{column}"] / TIME_UNIT,
                        edge.table_names[1]: result[f"slew{column}"] / TIME_UNIT * derate}
            for name, reference in measured.items():
                index_1, index_2, table = tables[name]
                model = bilinear(index_1, index_2, table, job.context["slew"], load) * 1000.0
                reference *= 1000.0
                comparisons.append(Comparison(f"{job.cell} {edge.name} {name} at {job.context['slew']:.4g} ns, "
                                              f"{load * 1000:.4g} fF", model, reference, timing_bound(reference)))
    return comparisons


def main(project, arguments):
    def compare_corner(corner, library, cells, settings, runner, header):
        comparisons = compare_items(report_items(arguments.report), library, corner["name"]) if arguments.report else []
        jobs = direct_jobs(cells, settings, library)
        values = runner.run(jobs, f"{corner['name']} off-grid")
        return comparisons + compare_direct(jobs, values, header.attributes["slew_derate_from_library"])

    return run_check(project, "arcs", compare_corner)
