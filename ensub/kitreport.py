import csv
import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path


from .interp import bilinear
from .kit import KitError, cut_liberty
from .libread import TABLE_NAMES, LibraryError, library_tables, read_library
from .measure import finite_number
from .outputs import report_path

COMMAND = "ensub report kit-corner"
COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
CLASSES = {"combinational": "data", "three_state_enable": "enable", "three_state_disable": "disable"}
TITLES = {"data": "Data arcs", "enable": "Enable arcs", "disable": "Disable arcs"}
DISABLE_TABLES = ("cell_rise", "cell_fall")
KIT_FLOOR_PS = 1e-3
REPRODUCED_PCT = 0.01
NO_DISABLE = "our library has no disable table"
NO_ENTRIES = "signoff's CSV holds no entries"
CELL_BOUND_PCT = 10.0   # the specification's kit median, held by each cell's data entries too


class ReportError(RuntimeError):
    pass


@dataclass
class Row:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    table: str
    index: tuple
    own_ps: float
    kit_ps: float


@dataclass
class Entry:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    table: str
    slew: float
    load: float
    own_ps: float
    kit_ps: float

    @property
    def error(self):
        return entry_error(self.own_ps, self.kit_ps)


@dataclass
class Summary:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    table: str
    count: int
    median: float = None
    worst: Entry = None
    missing: str = ""


# ENTRIES

# error of one entry, as signoff's reference check: |own - kit| / max(|kit|, 1e-15 s), in percent
def entry_error(own_ps, kit_ps):
    return 100.0 * abs(own_ps - kit_ps) / max(abs(kit_ps), KIT_FLOOR_PS)


def number(text, what, line):
    return finite_number(text, f"line {line}: {what}", ReportError)


def parse_rows(text):
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise ReportError(f"the header is not {','.join(COLUMNS)}")
    rows = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ReportError(f"line {line}: {len(fields)} fields instead of {len(COLUMNS)}: {','.join(fields)!r}")
        cell, arc, timing_type, table, index, own, kit = fields
        related_pin, _, pin = arc.partition("-")
        if not related_pin or not pin or "-" in pin or "@" in pin:
            raise ReportError(f"line {line}: arc {arc!r} is not RELATED-PIN")
        if timing_type not in CLASSES:
            raise ReportError(f"line {line}: timing type {timing_type!r} is not one of {', '.join(CLASSES)}")
        if table not in TABLE_NAMES:
            raise ReportError(f"line {line}: table {table!r} is not one of {', '.join(TABLE_NAMES)}")
        position = index.split()
        if len(position) != 2 or not all(part.isdigit() for part in position):
            raise ReportError(f"line {line}: index {index!r} is not two whole numbers")
        rows.append(Row(cell, related_pin, pin, timing_type, table, (int(position[0]), int(position[1])),
                        number(own, "own_ps", line), number(kit, "kit_ps", line)))
    if not rows:
        raise ReportError("no entries")
    return rows


def find_timing(library, cell, related_pin, pin, timing_type):
    found = [timing for timing in library.get(cell, {}).get("timings", [])
             if (timing["related_pin"], timing["pin"], timing["timing_type"]) == (related_pin, pin, timing_type)]
    if len(found) > 1:
        raise ReportError(f"{cell} has {len(found)} {timing_type} arcs {related_pin} to {pin}")
    return found[0] if found else None


def locate(rows, library):
    """Entries at our grid points. Each own value must match our library, or signoff read another one."""
    entries = []
    for row in rows:
        timing = find_timing(library, row.cell, row.related_pin, row.pin, row.timing_type)
        where = f"{row.cell} {row.related_pin} to {row.pin} {row.timing_type} {row.table}"
        if timing is None or row.table not in timing["tables"]:
            raise ReportError(f"{where} is in signoff's CSV but not in our library")
        index_1, index_2, values = timing["tables"][row.table]
        i, j = row.index
        if i >= len(index_1) or j >= len(index_2):
            raise ReportError(f"{where}: index {i} {j} lies outside our {len(index_1)} by {len(index_2)} table")
        ours_ps = values[i][j] * 1000.0
        if not math.isclose(ours_ps, row.own_ps, rel_tol=1e-5, abs_tol=1e-6):
            raise ReportError(f"{where} at {i} {j}: signoff has {row.own_ps} ps, our library {ours_ps:.6g} ps")
        entries.append(Entry(row.cell, row.related_pin, row.pin, row.timing_type, row.table, index_1[i], index_2[j],
                             row.own_ps, row.kit_ps))
    return entries


# SUMMARIES

def summarise(entries):
    groups = {}
    for entry in entries:
        key = (entry.cell, entry.related_pin, entry.pin, entry.timing_type, entry.table)
        groups.setdefault(key, []).append(entry)
    return [Summary(*key, count=len(group), median=statistics.median(entry.error for entry in group),
                    worst=max(group, key=lambda entry: entry.error))
            for key, group in groups.items()]


def cell_medians(entries, cells):
    """Median error of each cell's data entries, enable entries and both together (signoff's entries)."""
    medians = {}
    for cell in cells:
        data = [entry.error for entry in entries if entry.cell == cell and entry.timing_type == "combinational"]
        enable = [entry.error for entry in entries if entry.cell == cell and entry.timing_type == "three_state_enable"]
        medians[cell] = {"data_pct": statistics.median(data) if data else None,
                         "enable_pct": statistics.median(enable) if enable else None,
                         "both_pct": statistics.median(data + enable) if data + enable else None,
                         "entries": len(data) + len(enable)}
    return medians


def above_bound(medians, bound=CELL_BOUND_PCT):
    """{cell: data median} of the cells whose data median lies above the bound; a cell without one fails."""
    missing = [cell for cell, figures in medians.items() if figures["data_pct"] is None]
    if missing:
        raise ReportError(f"no data entries for {', '.join(missing)}")
    return {cell: figures["data_pct"] for cell, figures in medians.items() if figures["data_pct"] > bound}


def choose(candidates, bound=CELL_BOUND_PCT):
    """The netlist variant to build the libraries from, and the cells it leaves above the bound.

    candidates maps a variant to (overall median, {cell: medians}). Among the variants that leave no
    cell's data median above the bound the lower overall median is taken; where every variant leaves
    one, the lower overall median is taken all the same.
    """
    if not candidates:
        raise ReportError("no candidate netlists")
    above = {name: above_bound(cells, bound) for name, (_, cells) in candidates.items()}
    clean = [name for name in candidates if not above[name]]
    best = min(clean or candidates, key=lambda name: (candidates[name][0], name))
    return best, above[best]


def compare_disable(cell, related_pin, pin, kit_tables, own_tables):
    """Entries at the kit's grid points, ours interpolated bilinearly there.

    Both tables map a name to (index_1, index_2, values) in ns and pF. A table that ours lacks is left to the caller.
    """
    entries = []
    for name in (name for name in DISABLE_TABLES if name in own_tables):
        kit_slews, kit_loads, kit_values = kit_tables[name]
        own_slews, own_loads, own_values = own_tables[name]
        for i, slew in enumerate(kit_slews):
            for j, load in enumerate(kit_loads):
                own_ps = bilinear(own_slews, own_loads, own_values, slew, load) * 1000.0
                entries.append(Entry(cell, related_pin, pin, "three_state_disable", name, slew, load, own_ps,
                                     kit_values[i][j] * 1000.0))
    return entries


def kit_disable_tables(text, cells):
    """{cell: [(related_pin, pin, {name: (index_1, index_2, values)})]} of the kit's three_state_disable arcs."""
    library = library_tables(cut_liberty(text, cells))
    return {cell: [(timing["related_pin"], timing["pin"],
                    {name: table for name, table in timing["tables"].items() if name in DISABLE_TABLES})
                   for timing in entry["timings"] if timing["timing_type"] == "three_state_disable"]
            for cell, entry in library.items()}


def disable_entries(kit_arcs, library):
    """Entries of the kit's disable arcs against ours, and a row without a number for each table that ours lacks."""
    entries = []
    missing = []
    for cell, arcs in kit_arcs.items():
        if not arcs:
            raise ReportError(f"the kit Liberty has no three_state_disable arc for {cell}")
        for related_pin, pin, kit_tables in arcs:
            lacking = [name for name in DISABLE_TABLES if name not in kit_tables]
            if lacking:
                raise ReportError(f"the kit Liberty has no {' or '.join(lacking)} table for {cell} "
                                  f"{related_pin} to {pin}")
            timing = find_timing(library, cell, related_pin, pin, "three_state_disable")
            own_tables = timing["tables"] if timing else {}
            missing += [Summary(cell, related_pin, pin, "three_state_disable", name, 0, missing=NO_DISABLE)
                        for name in DISABLE_TABLES if name not in own_tables]
            entries += compare_disable(cell, related_pin, pin, kit_tables, own_tables)
    return entries, missing


# SIGNOFF OUTPUT

def signoff_median(report, corner):
    path = Path(report)
    if not path.is_file():
        raise ReportError(f"signoff report missing: {path}")
    try:
        figures = json.loads(path.read_text()).get("figures", {})
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    for kind in ("extracted", "plain"):
        name = f"kit_median_error_{corner}_{kind}_pct"
        if name in figures:
            return float(figures[name])
    raise ReportError(f"{path} holds no kit median error figure for {corner}")


def kit_corner(project):
    name = project.kit.liberty.name
    found = [corner for corner in project.corners() if corner["name"] in name]
    if len(found) != 1:
        raise ReportError(f"{len(found)} corners of the configuration are named in {name}, expected one")
    return found[0]


# RENDERING

def short(cell):
    return cell.split("__")[-1]


def percent(value):
    return f"{value:.2f}"


def record(summary):
    """A summary as plain values, the form that the JSON holds and the Markdown is rendered from."""
    worst = summary.worst
    return {"cell": summary.cell, "related_pin": summary.related_pin, "pin": summary.pin,
            "timing_type": summary.timing_type, "table": summary.table, "entries": summary.count,
            "median_pct": summary.median, "missing": summary.missing,
            "worst": None if worst is None else {"error_pct": worst.error, "slew_ns": worst.slew, "load_pf": worst.load,
                                                 "own_ps": worst.own_ps, "kit_ps": worst.kit_ps}}


def table_lines(records):
    lines = ["| Cell | Arc | Table | Entries | Median % | Worst % | Slew (ns) | Load (pF) | Own (ps) | Kit (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in records:
        arc = f"{row['related_pin']} to {row['pin']}" if row["pin"] else ""
        start = f"| {short(row['cell'])} | {arc} | {row['table']} | {row['entries']} |"
        worst = row["worst"]
        if worst is None:
            lines.append(f"{start} {row['missing']} | | | | | |")
            continue
        lines.append(f"{start} {percent(row['median_pct'])} | {percent(worst['error_pct'])} | {worst['slew_ns']:.4g} | "
                     f"{worst['load_pf']:.4g} | {worst['own_ps']:.1f} | {worst['kit_ps']:.1f} |")
    return lines


def disable_sentence(from_kit, cells):
    if not from_kit:
        return "The CSV held disable entries for every cell."
    return (f"The CSV held no disable entries for {from_kit} of the {cells} cells, and for those we compare at the "
            f"kit's grid points with ours interpolated bilinearly there.")


def render_markdown(note):
    classes = note["classes"]
    lines = [f"<!-- generated by {COMMAND}; do not edit -->",
             f"# Kit corner {note['corner']}, arc by arc",
             "",
             f"We compared the delay and slew tables of our library `{note['library']}` with the kit's "
             f"`{note['kit_liberty']}`, for the {len(note['cells'])} cells of the configuration. "
             f"The figures come from {note['run']}, and signoff's output was read from `{note['signoff']}`. "
             f"Data and enable entries are those of `{note['csv']}`, where signoff evaluates the kit's table at each "
             f"of our grid points that lies inside the kit's range. "
             f"The error of an entry is |own - kit| / |kit|, as signoff's reference check computes it.",
             "",
             "Disable values come from the kit's tables when signoff's CSV has none, and they are not written into "
             "any library. " + disable_sentence(len(note["disable_from_kit"]), len(note["cells"])),
             "",
             "Each row gives the worst entry of its table with the slew and load where it lies. "
             "Cells are named without the library prefix.",
             ""]
    for timing_type, name in CLASSES.items():
        lines += [f"## {TITLES[name]} ({timing_type})", ""]
        lines += table_lines(classes[name]["arcs"])
        lines.append("")
    lines += ["## Cells", "",
              "Medians over each cell's entries of signoff's CSV.", "",
              "| Cell | Entries | Data median % | Enable median % | Both % |",
              "|---|---|---|---|---|"]
    for cell, figures in note["cell_medians"].items():
        lines.append(f"| {short(cell)} | {figures['entries']} | {percent_or_none(figures['data_pct'])} | "
                     f"{percent_or_none(figures['enable_pct'])} | {percent_or_none(figures['both_pct'])} |")
    above = note["cells_above"]
    counted = "one cell" if len(above) == 1 else f"{len(above)} cells"
    lines += ["", (f"The data median of {counted} lies above {CELL_BOUND_PCT:g} %: "
                   + ", ".join(f"{short(cell)} {value:.2f} %" for cell, value in above.items()) + ".")
              if above else f"No cell's data median lies above {CELL_BOUND_PCT:g} %.", ""]
    lines += ["## Medians", "",
              "| Class | Entries | Median % |",
              "|---|---|---|"]
    for timing_type, name in CLASSES.items():
        median = classes[name]["median_pct"]
        lines.append(f"| {name} ({timing_type}) | {classes[name]['entries']} | "
                     f"{'no entries' if median is None else percent(median)} |")
    lines += ["",
              f"Over all {note['csv_entries']} entries of signoff's CSV the median error is "
              f"{note['csv_median_pct']:.4f} %, beside the {note['signoff_median_pct']:.4f} % that signoff reports.",
              ""]
    if note["failures"]:
        lines += ["## Failures", "", "The comparison is incomplete, so the report fails.", ""]
        lines += [f"- {failure}" for failure in note["failures"]]
        lines.append("")
    return "\n".join(lines)


def percent_or_none(value):
    return "none" if value is None else percent(value)


def class_line(name, figures):
    median = figures["median_pct"]
    text = f"kit-corner {name}: {figures['entries']} entries, median "
    text += "none" if median is None else f"{median:.2f} %"
    measured = [row for row in figures["arcs"] if row["worst"]]
    if measured:
        top = max(measured, key=lambda row: row["worst"]["error_pct"])
        text += (f", worst {top['worst']['error_pct']:.2f} % in {short(top['cell'])} "
                 f"{top['related_pin']} to {top['pin']} {top['table']}")
    unmeasured = len(figures["arcs"]) - len(measured)
    if unmeasured:
        text += f", {unmeasured} tables without a number"
    return text


# COMMAND

def collect(project, arguments):
    """The figures of the note, as plain values, with a list of failures."""
    corner = kit_corner(project)
    folder = Path(arguments.report) if arguments.report else project.build / "signoff" / "kit"
    path = folder / "models" / f"reference.{corner['name']}.csv"
    if not path.is_file():
        raise ReportError(f"signoff CSV missing: {path}")
    try:
        rows = parse_rows(path.read_text())
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None
    signoff_pct = signoff_median(folder / "report.json", corner["name"])
    csv_median = statistics.median(entry_error(row.own_ps, row.kit_ps) for row in rows)
    failures = []
    if abs(csv_median - signoff_pct) > REPRODUCED_PCT:
        failures.append(f"the median of the CSV, {csv_median:.4f} %, is not signoff's {signoff_pct:.4f} %")

    # entries from signoff
    library_path = project.library(corner)
    library = read_library(library_path)
    entries = locate(rows, library)
    cells = project.config["cells"]
    missing = []
    for timing_type in ("combinational", "three_state_enable"):
        found = {entry.cell for entry in entries if entry.timing_type == timing_type}
        for cell in cells:
            if cell not in found:
                missing.append(Summary(cell, "", "", timing_type, "", 0, missing=NO_ENTRIES))

    # disable entries from the kit
    from_kit = [cell for cell in cells
                if not any(entry.cell == cell and entry.timing_type == "three_state_disable" for entry in entries)]
    if from_kit:
        kit_arcs = kit_disable_tables(project.kit.liberty.read_text(), from_kit)
        kit_entries, kit_missing = disable_entries(kit_arcs, library)
        entries += kit_entries
        missing += kit_missing
    lacking = {}
    for summary in missing:
        arc = f" {summary.related_pin} to {summary.pin}" if summary.pin else ""
        lacking.setdefault(f"{summary.cell}{arc} {summary.timing_type}: {summary.missing}", []).append(summary.table)
    failures += [what + (f" ({', '.join(tables)})" if any(tables) else "") for what, tables in lacking.items()]

    # classes
    order = {cell: position for position, cell in enumerate(cells)}

    def place(summary):
        table = TABLE_NAMES.index(summary.table) if summary.table else -1
        return order.get(summary.cell, len(order)), summary.cell, summary.related_pin, summary.pin, table

    summaries = summarise(entries) + missing
    classes = {}
    for timing_type, name in CLASSES.items():
        errors = [entry.error for entry in entries if entry.timing_type == timing_type]
        chosen = sorted((summary for summary in summaries if summary.timing_type == timing_type), key=place)
        classes[name] = {"timing_type": timing_type, "entries": len(errors),
                         "median_pct": statistics.median(errors) if errors else None,
                         "arcs": [record(summary) for summary in chosen]}
    medians = cell_medians(entries, cells)
    try:
        cells_above = above_bound(medians)
    except ReportError as error:
        failures.append(str(error))
        cells_above = {}
    return {"command": COMMAND, "run": arguments.run, "corner": corner["name"], "signoff": str(folder),
            "parasitics": project.config["extract"]["parasitics"], "cell_medians": medians, "cells_above": cells_above,
            "csv": str(path), "library": str(library_path), "kit_liberty": project.kit.liberty.name,
            "cells": cells, "disable_from_kit": from_kit, "classes": classes, "csv_entries": len(rows),
            "csv_median_pct": csv_median, "signoff_median_pct": signoff_pct, "failures": failures}


def main(project, arguments):
    output = report_path(arguments.output, project.build, "kit-corner.md", arguments.run)
    try:
        note = collect(project, arguments)
    except (ReportError, LibraryError, KitError) as error:
        print(f"kit-corner: FAIL {error}")
        return False

    # write
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render_markdown(note))
    figures = project.checks / "kit-corner.json"
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text(json.dumps(dict(note, passed=not note["failures"]), indent=1))

    # print
    for name, values in note["classes"].items():
        print(class_line(name, values))
    for failure in note["failures"]:
        print(f"kit-corner: FAIL {failure}")
    return not note["failures"]
