import json
import re
from dataclasses import dataclass
from pathlib import Path

from ..arcs import edges
from ..characterise import transition_job
from ..interp import bilinear
from ..bus import short
from ..pending import PENDING, gives_figure, read_pending, scoped_rows
from ..runner import LOAD_UNIT, TIME_UNIT
from .common import CheckError, Comparison, run_check, timing_bound, written_edges

ITEM_NAME = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^/~-]+)-(?P<pin>[^/~]+)"
                       r"(?:~(?P<sense>pos|neg))?/(?P<edge>rise|fall)(?P<off_grid>/between|/bend\d+)?$")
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


def items_of_corner(items, corner):
    """The items of one corner; those of other corners are left to their own library."""
    return [item for item in items if parse_item(item)["corner"] == corner]


def compare_items(items, library):
    """Our table at the item's slew and at its load plus our Z capacitance, against the item's ngspice values."""
    comparisons = []
    for item in items:
        parsed = parse_item(item)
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


# FIXED OFF-GRID CASES

FIXED_PREFIX = "ensub:offgrid:"
FIXED_KEY = re.compile(rf"{re.escape(FIXED_PREFIX)}(?P<corner>[^/\s]+)/(?P<cell>[^/\s]+)/[^/\s]+/(?:rise|fall)/"
                       r"(?:cell_rise|cell_fall|rise_transition|fall_transition)/[^/\s]+")


@dataclass(frozen=True)
class FixedCase:
    corner: str
    cell: str          # short name
    related_pin: str
    edge: str          # output edge
    slew: float        # ns
    index: float       # pF, total net capacitance

    @property
    def region(self):
        return f"{self.slew:g}ns-{self.index * 1000:g}fF"

    def matches(self, cell, edge, corner):
        return (corner == self.corner and short(cell.name) == self.cell and edge.arc.related_pin == self.related_pin
                and edge.output_edge == self.edge and edge.arc.timing_type == "combinational")

    def key(self, edge, table):
        return f"{FIXED_PREFIX}{self.corner}/{self.cell}/{edge.arc.related_pin}-{edge.arc.pin}/{self.edge}/{table}/{self.region}"


# Data-arc points of the review of 11fdb21 (seed 20261222) whose table missed a separate script's run by
# more than 5 % or 2 ps; the enable points of that review run with the long hold in ensub check history.
FIXED = (FixedCase("tt_025C_0v35", "ebufn_8", "A", "fall", 1.17e6, 0.2122),)


def fixed_jobs(cells, settings, library, corner):
    """A direct run at each fixed case of this corner whose cell and arc the library holds."""
    jobs = []
    for cell in cells:
        for edge in written_edges(library, cell, edges(cell), "check arcs"):
            for fixed in FIXED:
                if not fixed.matches(cell, edge, corner):
                    continue
                own = library[cell.name]
                timing = find_timing(own, edge.arc.related_pin, edge.arc.pin, SENSE_KEYS[edge.arc.timing_sense])
                external = (fixed.index - own["pins"][edge.arc.pin]) * LOAD_UNIT
                if external <= 0:
                    raise CheckError(f"{fixed.key(edge, edge.table_names[0])}: the index lies below the Z capacitance")
                jobs.append(transition_job(cell, settings[cell.name], edge, fixed.slew, [(fixed.index, external)],
                                           {"edge": edge, "timing": timing, "fixed": fixed}))
    return jobs


def judge_fixed(comparisons, rows, ran):
    """Mark each fixed case's miss that a pending row lists with a figure; the problems are a row whose case
    passes, a row without a figure, a row of a corner and cell that ran with no such case, and a row that
    does not read."""
    keyed, unreadable = scoped_rows(rows, FIXED_PREFIX, FIXED_KEY, ran)
    problems = [f"{key}: pending row does not read as {FIXED_PREFIX}CORNER/CELL/ARC/EDGE/TABLE/REGION"
                for key in unreadable]
    seen = set()
    for comparison in comparisons:
        if comparison.key is None:
            continue
        seen.add(comparison.key)
        row = keyed.get(comparison.key)
        if row is None:
            continue
        if comparison.passed:
            problems.append(f"{comparison.key}: pending row, but the case is within its bound "
                            f"({comparison.share * 100:.0f} % of it)")
        elif not gives_figure(row.reason):
            problems.append(f"{comparison.key}: pending row without a figure")
        else:
            comparison.listed = True
    problems += [f"{key}: pending row without a fixed case" for key in sorted(set(keyed) - seen)]
    return problems


def off_grid_points(axis, interior=2):
    """Midpoint of the last interval and of one interior interval."""
    if len(axis) < 3:
        raise CheckError("an axis of fewer than three points has no interior interval")
    return [(axis[-2] + axis[-1]) / 2, (axis[interior] + axis[interior + 1]) / 2]


def direct_jobs(cells, settings, library):
    jobs = []
    for cell in cells:
        own = library[cell.name]
        for edge in written_edges(library, cell, edges(cell), "check arcs"):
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
        fixed = job.context.get("fixed")
        for column, (load, _) in enumerate(job.context["loads"]):
            measured = {edge.table_names[0]: result[f"delay{column}"] / TIME_UNIT,
                        edge.table_names[1]: result[f"slew{column}"] / TIME_UNIT * derate}
            for name, reference in measured.items():
                index_1, index_2, table = tables[name]
                model = bilinear(index_1, index_2, table, job.context["slew"], load) * 1000.0
                reference *= 1000.0
                comparisons.append(Comparison(f"{job.cell} {edge.name} {name} at {job.context['slew']:.4g} ns, "
                                              f"{load * 1000:.4g} fF" + (" (fixed case)" if fixed else ""),
                                              model, reference, timing_bound(reference),
                                              key=fixed.key(edge, name) if fixed else None))
    return comparisons


# ITEMS THAT SIGNOFF'S OWN BENCH CANNOT JUDGE

def benched_items(rows):
    """Item names that a pending row names exactly (no wildcard) under an arcs key with a 'tool:' reason.
    Such a row says that signoff's own bench differs from ours at that item for a reason other than the
    load offset, so the item is judged against a direct run of our bench at its point instead."""
    names = set()
    for row in rows:
        words = row.key.split(":", 2)
        if len(words) == 3 and words[1] == "arcs" and "*" not in words[2] and row.reason.startswith("tool:"):
            names.add(words[2])
    return names


def item_edge(cell, parsed):
    """The benched edge that an arcs item names."""
    output_edge = parsed["table"].split("_")[-1] if parsed["table"].startswith("cell_") else parsed["table"].split("_")[0]
    found = [edge for edge in edges(cell) if edge.arc.related_pin == parsed["related"] and edge.arc.pin == parsed["pin"]
             and edge.output_edge == output_edge
             and (parsed["sense"] is None or edge.arc.timing_sense == SENSES[parsed["sense"]])]
    if len(found) != 1:
        raise CheckError(f"{len(found)} benched edges match {parsed['cell']} {parsed['related']}-{parsed['pin']} "
                         f"{parsed['table']}")
    return found[0]


def item_jobs(items, cells, settings, library):
    """A direct run of our bench at each item's slew and at its load plus our Z capacitance."""
    by_name = {cell.name: cell for cell in cells}
    jobs = []
    for item in items:
        parsed = parse_item(item)
        if parsed["cell"] not in by_name or parsed["cell"] not in library:
            raise CheckError(f"{item['name']}: {parsed['cell']} is not characterised here")
        cell = by_name[parsed["cell"]]
        edge = item_edge(cell, parsed)
        timing = find_timing(library[cell.name], parsed["related"], parsed["pin"], parsed["sense"])
        load = parsed["load"] + library[cell.name]["pins"][parsed["pin"]]
        external = parsed["load"] * LOAD_UNIT
        jobs.append(transition_job(cell, settings[cell.name], edge, parsed["slew"], [(load, external)],
                                   {"edge": edge, "timing": timing, "item": item["name"]}))
    return jobs


def compare_item_runs(jobs, values, derate):
    """The item's own table against our direct run at its point."""
    comparisons = []
    for job, result in zip(jobs, values):
        edge = job.context["edge"]
        name = job.context["item"]
        table = edge.table_names[0] if "/delay/" in name else edge.table_names[1]
        scale = 1.0 if "/delay/" in name else derate
        reference = result["delay0" if "/delay/" in name else "slew0"] / TIME_UNIT * scale * 1000.0
        index_1, index_2, values_ = job.context["timing"]["tables"][table]
        load = job.context["loads"][0][0]
        model = bilinear(index_1, index_2, values_, job.context["slew"], load) * 1000.0
        comparisons.append(Comparison(f"{name} (our bench at the item's point)", model, reference,
                                      timing_bound(reference)))
    return comparisons


def main(project, arguments, pending=PENDING):
    rows, problems = read_pending(pending)
    if problems:
        for problem in problems:
            print(f"check arcs: FAIL {problem}")
        return False
    benched = benched_items(rows)
    report = {}
    row_problems = []

    def compare_corner(corner, library, cells, settings, runner, header):
        derate = header.attributes["slew_derate_from_library"]
        comparisons = []
        if arguments.report:
            if "items" not in report:
                report["items"] = report_items(arguments.report)
            items = items_of_corner(report["items"], corner["name"])
            comparisons += compare_items([item for item in items if item["name"] not in benched], library)
            own = item_jobs([item for item in items if item["name"] in benched], cells, settings, library)
            comparisons += compare_item_runs(own, runner.run(own, f"{corner['name']} items on our bench"), derate)
        jobs = direct_jobs(cells, settings, library) + fixed_jobs(cells, settings, library, corner["name"])
        values = runner.run(jobs, f"{corner['name']} off-grid")
        direct = compare_direct(jobs, values, derate)
        row_problems.extend(judge_fixed(direct, rows, {(corner["name"], short(cell.name)) for cell in cells}))
        return comparisons + direct

    return run_check(project, "arcs", compare_corner, row_problems)
