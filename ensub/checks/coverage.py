import json
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from ..kit import KitError, kit_corner_name
from ..libread import TABLE_NAMES
from ..pending import PENDING, Arc, Part, gives_figure, read_pending
from .common import CheckError

NAME = "check coverage"


# EXPECTED AND FOUND

def expected_arcs(cells):
    """Kit cell name -> arc -> names of the delay and transition tables, scalar ones included."""
    expected = {}
    for cell in cells:
        arcs = expected.setdefault(cell.name, {})
        for timing in cell.timings:
            arc = Arc(timing.pin, timing.related_pin, timing.timing_type)
            names = arcs.setdefault(arc, set())
            names.update(name for name in timing.tables if name in TABLE_NAMES)
    return expected


def _text(value):
    return str(value).strip('"')


def library_arcs(text, source="library"):
    """Cell name -> arc -> names of the table groups in a Liberty text, whatever their template."""
    try:
        library = parse_liberty(text)
    except (ParserError, ValueError) as error:
        raise CheckError(f"cannot read {source}: {error}") from error
    found = {}
    for cell in library.get_groups("cell"):
        arcs = found.setdefault(_text(cell.args[0]), {})
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related_pin = timing.get("related_pin")
                if related_pin is None:
                    raise CheckError(f"cannot read {source}: a timing group of {_text(cell.args[0])}/"
                                     f"{_text(pin.args[0])} has no related_pin")
                # Liberty's default timing type, when the group leaves it out
                timing_type = _text(timing.get("timing_type", "combinational"))
                arc = Arc(_text(pin.args[0]), _text(related_pin), timing_type)
                names = arcs.setdefault(arc, set())
                names.update(table.group_name for table in timing.groups if table.group_name in TABLE_NAMES)
    return found


def read_library_arcs(path):
    """Arcs of a written library, or None when the file is missing."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    return library_arcs(text, path)


def expected_parts(corner, expected):
    parts = [Part(corner)]
    for cell, arcs in expected.items():
        parts.append(Part(corner, cell))
        for arc, names in sorted(arcs.items()):
            parts.append(Part(corner, cell, arc))
            parts += [Part(corner, cell, arc, name) for name in sorted(names)]
    return parts


def absent_parts(corner, expected, found):
    """The outermost absent parts of one corner; found is None when its library is missing."""
    if found is None:
        return [Part(corner)]
    absent = []
    for cell, arcs in expected.items():
        if cell not in found:
            absent.append(Part(corner, cell))
            continue
        for arc, names in sorted(arcs.items()):
            if arc not in found[cell]:
                absent.append(Part(corner, cell, arc))
                continue
            absent += [Part(corner, cell, arc, name) for name in sorted(names - found[cell][arc])]
    return absent


def present_parts(parts, absent):
    return [part for part in parts if not any(gone.holds(part) for gone in absent)]


# JUDGEMENT

def judge_absent(absent, rows, kit_corner, source=PENDING):
    """Excused parts and failures: a row excuses a part off the kit corner when it gives a figure."""
    excused = []
    failures = []
    for part in absent:
        what = part.name if part.cell else f"the library of {part.corner}"
        naming = [row for row in rows if row.part == part.named]
        if part.corner == kit_corner:
            suffix = f"; {naming[0].label} does not excuse the kit corner" if naming else ""
            failures.append(f"{what} is absent at the kit corner{suffix}")
            continue
        figured = [row for row in naming if gives_figure(row.reason)]
        if figured:
            excused.append({"part": part.name, "key": figured[0].key, "reason": figured[0].reason})
        elif naming:
            failures.append(f"{what} is absent and {naming[0].label} gives no measured error or failure")
        else:
            failures.append(f"{what} is absent and {source} has no row for it")
    return excused, failures


def unused_rows(rows, absent, parts=None):
    """Rows that name a part which is present; with parts, only rows of the parts this configuration expects."""
    named = {part.named for part in absent}
    expected = None if parts is None else {part.named for part in parts}
    return [row for row in rows if row.part is not None and row.part not in named
            and (expected is None or row.part in expected)]


def judge_reference(report):
    """Failure text unless the reference check of a signoff report passed."""
    try:
        section = report["checks"]["reference"]
    except (KeyError, TypeError):
        return "the signoff report has no reference check"
    status = section.get("status") if isinstance(section, dict) else None
    if status != "pass":
        return f"the reference check of the signoff report is {status!r}, not 'pass'"
    return None


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        return f"signoff report missing: {path}"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        return f"cannot read signoff report {path}: {error}"
    failure = judge_reference(report)
    return f"{failure} ({path})" if failure else None


def count_line(parts, absent, excused):
    kinds = {"corners": 0, "cells": 0, "arcs": 0, "tables": 0}
    for part in parts:
        kind = "tables" if part.table else "arcs" if part.arc else "cells" if part.cell else "corners"
        kinds[kind] += 1
    found = len(present_parts(parts, absent))
    expected = ", ".join(f"{kind} {count}" for kind, count in kinds.items())
    return f"{found} of {len(parts)} parts found (expected {expected}); {len(excused)} absent parts excused"


# RUNGS AND CUTS

RUNG_PREFIX = "ensub:ladder:"
CUT_PREFIX = "ensub:cut:"


def judge_rungs(unbuilt, built, rows):
    """Every listed rung that is not built needs a row ensub:ladder:CORNER; a row of a built rung is stale,
    and a row naming no listed rung is an error."""
    failures = []
    named = {row.key[len(RUNG_PREFIX):]: row for row in rows if row.key.startswith(RUNG_PREFIX)}
    for corner in unbuilt:
        if corner not in named:
            failures.append(f"rung {corner} is listed, not built, and has no {RUNG_PREFIX}{corner} row")
    for corner, row in named.items():
        if corner in built:
            failures.append(f"{row.label} names a rung that this configuration builds")
        elif corner not in unbuilt:
            failures.append(f"{row.label} names no listed rung")
    return failures


def cut_key(corner, cell, pin):
    return f"{CUT_PREFIX}{corner}/{cell}/{pin}"


def judge_cuts(cuts, rows):
    """cuts maps (corner, cell) that ran to {pin: cut}. Every cut needs a row that gives its figure, and a
    row of a corner and cell that ran must name a cut found there."""
    failures = []
    keyed = {row.key: row for row in rows if row.key.startswith(CUT_PREFIX)}
    found = set()
    for (corner, cell), pins in cuts.items():
        for pin, cut in pins.items():
            key = cut_key(corner, cell, pin)
            found.add(key)
            row = keyed.get(key)
            if row is None:
                what = "the whole axis is" if cut["kept"] is None else f"slews above {cut['kept']:g} ns are"
                failures.append(f"{corner} {cell} {pin}: {what} cut and {key} is not listed")
            elif not gives_figure(row.reason):
                failures.append(f"{row.label} gives no measured figure")
    for key, row in keyed.items():
        words = key[len(CUT_PREFIX):].split("/")
        if len(words) != 3 or not all(words):
            failures.append(f"{row.label} is not of the form {CUT_PREFIX}CORNER/CELL/PIN")
            continue
        corner, cell, _ = words
        if (corner, cell) in cuts and key not in found:
            failures.append(f"{row.label} names no cut of this run")
    return failures


# MAIN

def main(project, arguments, pending=PENDING):
    failures = []
    parts = []
    absent = []
    unread = []
    excused = []
    rows, problems = read_pending(pending)
    failures += problems

    # the reference rule belongs to the kit configuration, whose report holds the kit corner
    ladder_only = bool(project.config.get("ladder_only"))
    report = Path(arguments.report) if arguments.report else project.build / "signoff" / "kit" / "report.json"
    if ladder_only:
        print(f"{NAME}: the configuration builds ladder rungs only, so signoff's reference check is not read")
    else:
        reference = read_reference(report)
        if reference:
            failures.append(reference)

    corners = project.corners()
    kit_corner = kit_corner_name(project.config["kit"]["liberty"], corners)
    if not corners:
        failures.append("the configuration has no corners")
    if kit_corner is None and not ladder_only:
        failures.append(f"no configured corner is the kit corner of {project.config['kit']['liberty']}")

    unbuilt = project.unbuilt_rungs() if hasattr(project, "unbuilt_rungs") else None
    if unbuilt is not None:
        failures += judge_rungs(unbuilt, [corner["name"] for corner in corners], rows)
    try:
        cuts = project.cuts() if hasattr(project, "cuts") else {}
    except KitError as error:
        failures.append(str(error))
        cuts = {}
    failures += judge_cuts(cuts, rows)

    try:
        expected = expected_arcs(project.kit_cells()[1])
    except KitError as error:
        failures.append(f"cannot read the kit cells: {error}")
        expected = None

    if expected is not None:
        for corner in corners:
            name = corner["name"]
            parts += expected_parts(name, expected)
            try:
                found = read_library_arcs(project.library(corner))
            except CheckError as error:
                failures.append(str(error))
                unread.append(Part(name))
                continue
            absent += absent_parts(name, expected, found)
        excused, missing = judge_absent(absent, rows, kit_corner, pending)
        failures += missing

    unused = unused_rows(rows, absent, parts)
    path = project.checks / "coverage.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "check": "coverage", "kit_corner": kit_corner, "report": str(report),
        "expected": [part.name for part in parts],
        "found": [part.name for part in present_parts(parts, absent + unread)],
        "absent": [part.name for part in absent],
        "excused": excused,
        "unused_rows": [{"key": row.key, "line": row.line} for row in unused],
        "failures": failures}, indent=1))

    for failure in failures:
        print(f"{NAME}: FAIL {failure}")
    for row in unused:
        print(f"{NAME}: {row.label} names a part that is not absent")
    print(f"{NAME}: {count_line(parts, absent + unread, excused)}")
    passed = not failures and bool(parts)
    print(f"{NAME}: {'PASS' if passed else 'FAIL'}")
    return passed
