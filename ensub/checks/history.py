import dataclasses
import json
import re
from dataclasses import dataclass

from ..arcs import edges
from ..bus import short
from ..characterise import external_loads, settings_for, transition_job
from ..extract import ExtractError
from ..interp import bilinear
from ..kit import KitError
from ..libread import LibraryError, read_library
from ..outputs import report_path
from ..pending import PENDING, gives_figure, read_pending, scoped_rows
from ..runner import TIME_UNIT, Runner, RunError
from ..spice import SpiceError
from .arcs import SENSE_KEYS, find_timing
from .common import ERROR_PCT, ERROR_PS, CheckError, timing_bound, written_edges

NAME = "check history"
ENABLE = "three_state_enable"
ROW_PREFIX = "ensub:history:"
ROW_KEY = re.compile(rf"{re.escape(ROW_PREFIX)}(?P<corner>[^/\s]+)/(?P<cell>[^/\s]+)/[^/\s]+/(?:rise|fall)/[^/\s]+"
                     r"(?:/slew)?")   # a delay, or the output slew with /slew
SLEW_REGIONS = ("fast", "slow")     # first and last index_1
LOAD_REGIONS = ("light", "heavy")   # first and last index_2


@dataclass(frozen=True)
class Fixed:
    cell: str          # short name
    related_pin: str
    edge: str          # output edge
    slew: float        # ns
    index: float       # pF, total net capacitance
    corner: str = None  # None: the kit corner

    @property
    def region(self):
        return f"{self.slew:g}ns-{self.index * 1000:g}fF"

    def matches(self, cell, edge, corner, kit_corner):
        return ((self.corner or kit_corner) == corner and short(cell.name) == self.cell
                and edge.arc.related_pin == self.related_pin and edge.output_edge == self.edge)


# Off-grid points whose long hold was slower than the table at two reviews (design review L5 and the review
# of 53cd31e), at the kit corner, and the enable points of the two fresh draws of the review of 11fdb21
# (seeds 20261221 and 20261222), whose separate script gave a delay or slew more than 5 % or 2 ps from the
# table after the long hold. Each runs whenever its corner and cell are configured.
FIXED = (Fixed("einvp_2", "TE", "fall", 1.302, 0.005229),
         Fixed("einvn_4", "TE_B", "rise", 0.1015, 0.006918),
         Fixed("einvp_2", "TE", "rise", 5.038, 0.008425, "tt_025C_0v50"),
         Fixed("ebufn_8", "TE_B", "fall", 45.6, 0.08039, "tt_025C_0v60"),
         Fixed("einvn_1", "TE_B", "rise", 3596, 0.004949, "tt_025C_0v60"),
         Fixed("einvn_4", "TE_B", "rise", 5333, 0.05268, "tt_025C_0v60"),
         Fixed("einvn_4", "TE_B", "rise", 162.5, 0.007766, "tt_025C_0v60"),
         Fixed("einvp_2", "TE", "rise", 0.01207, 0.004153, "tt_025C_0v60"),
         Fixed("einvp_2", "TE", "fall", 3475, 0.003033, "tt_025C_0v60"),
         Fixed("einvp_8", "TE", "rise", 0.9261, 0.02772, "tt_025C_0v60"),
         Fixed("einvn_1", "TE_B", "rise", 9.694e5, 0.004949, "tt_025C_0v35"),
         Fixed("einvn_4", "TE_B", "rise", 1.708e6, 0.05268, "tt_025C_0v35"),
         Fixed("einvn_4", "TE_B", "rise", 1.13e4, 0.007766, "tt_025C_0v35"),
         Fixed("einvp_2", "TE", "rise", 0.01304, 0.004153, "tt_025C_0v35"),
         Fixed("einvp_2", "TE", "fall", 7.033e5, 0.003033, "tt_025C_0v35"))


@dataclass
class HistoryPoint:
    corner: str
    cell: str          # short name
    arc: str           # RELATED-PIN, as TE-Z
    edge: str          # output edge
    region: str
    slew: float        # ns
    index: float       # pF
    table: float       # ps, the written table at the point
    long: float        # ps, the enable bench after the DC hold
    kind: str = "delay"   # or "slew": the output transition, derated as the library's

    @property
    def key(self):
        key = f"{ROW_PREFIX}{self.corner}/{self.cell}/{self.arc}/{self.edge}/{self.region}"
        return key if self.kind == "delay" else f"{key}/{self.kind}"

    @property
    def slower(self):
        return self.long - self.table

    @property
    def difference_pct(self):
        return None if self.table == 0 else self.slower / abs(self.table) * 100.0

    @property
    def allowed(self):
        return timing_bound(self.long)

    @property
    def beyond(self):
        """A delay: slower than the table by more than the bound; a faster long hold passes. A slew: apart
        from the table by more than the bound either way, since the next stage's delay follows the slew in both
        directions."""
        if self.kind == "slew":
            return abs(self.slower) > self.allowed
        return self.slower > self.allowed


@dataclass
class Judgement:
    key: str
    verdict: str       # pass, listed miss, miss, row without a figure, row without a miss, row without a point,
                       # unreadable row
    point: HistoryPoint = None


# POINTS

def enable_table(library, cell, edge):
    """The delay and the transition table of an enable edge, and the Z capacitance."""
    if cell.name not in library:
        raise CheckError(f"{cell.name} is not in the library")
    own = library[cell.name]
    try:
        timing = find_timing(own, edge.arc.related_pin, edge.arc.pin, SENSE_KEYS[edge.arc.timing_sense])
    except CheckError as error:
        raise CheckError(f"{cell.name} {edge.name}: {error}") from None
    for name in edge.table_names[:2]:
        if name not in timing["tables"]:
            raise CheckError(f"{cell.name} {edge.name}: no {name} table in the library")
    if edge.arc.pin not in own["pins"] or own["pins"][edge.arc.pin] is None:
        raise CheckError(f"{cell.name}: no capacitance on {edge.arc.pin} in the library")
    delay, slew = (timing["tables"][name] for name in edge.table_names[:2])
    if (delay[0], delay[1]) != (slew[0], slew[1]):
        raise CheckError(f"{cell.name} {edge.name}: the delay and transition tables have other axes")
    return delay, slew, own["pins"][edge.arc.pin]


def external_load(cell, edge, index, z_capacitance, convention):
    loads, _ = external_loads([index], z_capacitance, convention)
    if not loads or loads[0][0] != index:
        raise CheckError(f"{cell.name} {edge.name}: index {index * 1000:.4g} fF leaves no external load beside "
                         f"Z at {z_capacitance * 1000:.4g} fF")
    return loads[0]


def history_points(cells, settings, library, corner, kit_corner):
    """Enable decks with the DC hold: one per slew region of each enable edge across both load regions,
    and one for each fixed point of the edge at its corner (a name; a fixed point without a corner is
    the kit corner's)."""
    jobs = []
    for cell in cells:
        setting = dataclasses.replace(settings[cell.name], hold_history="dc")
        for edge in written_edges(library, cell, edges(cell), "check history"):
            if edge.arc.timing_type != ENABLE:
                continue
            (index_1, index_2, values), (_, _, slews), z_capacitance = enable_table(library, cell, edge)
            arc = f"{edge.arc.related_pin}-{edge.arc.pin}"
            wanted = [(slew_region, index_1[row], [(load_region, index_2[column]) for load_region, column
                                                   in zip(LOAD_REGIONS, (0, -1))])
                      for slew_region, row in zip(SLEW_REGIONS, (0, -1))]
            wanted += [(None, fixed.slew, [(fixed.region, fixed.index)]) for fixed in FIXED
                       if fixed.matches(cell, edge, corner, kit_corner)]
            for slew_region, slew, loads in wanted:
                regions = [region if slew_region is None else f"{slew_region}-{region}" for region, _ in loads]
                placed = [external_load(cell, edge, index, z_capacitance, setting.load_index) for _, index in loads]
                table = [bilinear(index_1, index_2, values, slew, index) * 1000.0 for _, index in loads]
                table_slew = [bilinear(index_1, index_2, slews, slew, index) * 1000.0 for _, index in loads]
                jobs.append(transition_job(cell, setting, edge, slew, placed, {
                    "corner": corner, "cell": short(cell.name), "arc": arc, "edge": edge.output_edge,
                    "regions": regions, "table": table, "table_slew": table_slew}))
    return jobs


def collect(jobs, values, derate):
    """A delay and a slew point for each load of each job; the slew is derated as the library's is."""
    points = []
    for job, result in zip(jobs, values):
        context = job.context
        for column, ((index, _), region, table, table_slew) in enumerate(zip(
                context["loads"], context["regions"], context["table"], context["table_slew"])):
            common = (context["corner"], context["cell"], context["arc"], context["edge"], region, context["slew"],
                      index)
            points.append(HistoryPoint(*common, table, result[f"delay{column}"] / TIME_UNIT * 1000.0))
            points.append(HistoryPoint(*common, table_slew, result[f"slew{column}"] / TIME_UNIT * 1000.0 * derate,
                                       "slew"))
    return points


# JUDGEMENT

def judge(results, rows, ran):
    """Each point against the bound and the pending rows. ran holds the (corner, short cell) pairs whose
    points came back; a row of any other pair is left alone, and a row that does not read as
    CORNER/CELL/ARC/EDGE/REGION fails."""
    keyed, unreadable = scoped_rows(rows, ROW_PREFIX, ROW_KEY, ran)
    judgements = []
    seen = set()
    for point in results:
        seen.add(point.key)
        row = keyed.get(point.key)
        if point.beyond:
            if row is None:
                verdict = "miss"
            else:
                verdict = "listed miss" if gives_figure(row.reason) else "row without a figure"
        else:
            verdict = "pass" if row is None else "row without a miss"
        judgements.append(Judgement(point.key, verdict, point))
    judgements += [Judgement(key, "row without a point") for key in sorted(set(keyed) - seen)]
    judgements += [Judgement(key, "unreadable row") for key in unreadable]
    return judgements


def failed(judgements):
    return [j for j in judgements if j.verdict not in ("pass", "listed miss")]


def slowest(points):
    """The delay point whose long hold is slowest against its table, in ps."""
    delays = [point for point in points if point.kind == "delay"]
    if not delays:
        raise CheckError("no delay point was run")
    return max(delays, key=lambda point: point.slower)


def furthest(points):
    """The slew point whose long hold lies furthest from its table either way, in ps."""
    slews = [point for point in points if point.kind == "slew"]
    if not slews:
        raise CheckError("no slew point was run")
    return max(slews, key=lambda point: abs(point.slower))


# REPORT

def percent(value):
    return "n/a" if value is None else f"{value:+.1f}"


def describe(judgement):
    point = judgement.point
    if point is None:
        return f"{judgement.key}: {judgement.verdict}"
    return (f"{judgement.key}: table {point.table:.1f} ps, long hold {point.long:.1f} ps "
            f"({point.slower:+.1f} ps, {percent(point.difference_pct)} %, bound {point.allowed:.2f} ps), "
            f"{judgement.verdict}")


def table(judgements):
    lines = ["| corner | cell | arc | edge | region | figure | slew (ns) | load (fF) | table (ps) | long hold (ps) "
             "| difference (%) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for judgement in judgements:
        p = judgement.point
        if p is None:
            continue
        lines.append(f"| {p.corner} | {p.cell} | {p.arc} | {p.edge} | {p.region} | {p.kind} | {p.slew:.4g} "
                     f"| {p.index * 1000:.4g} | {p.table:.1f} | {p.long:.1f} | {percent(p.difference_pct)} "
                     f"| {judgement.verdict} |")
    return "\n".join(lines)


def report(run, judgements, failures):
    points = [j.point for j in judgements if j.point is not None]
    rows = [j for j in judgements if j.point is None]
    kit_fixed = "; ".join(f"{point.cell} {point.related_pin}-Z {point.edge} at {point.slew:g} ns and "
                          f"{point.index * 1000:g} fF" for point in FIXED if point.corner is None)
    rung_fixed = "; ".join(f"{point.corner} {point.cell} {point.related_pin}-Z {point.edge} at {point.slew:g} ns and "
                           f"{point.index * 1000:g} fF" for point in FIXED if point.corner is not None)
    text = f"""# Enable delay and slew after a long hold

Written by `ensub check history`. Run: {run}.

The enable bench of the libraries holds Z at the other rail for a short time before the enable edge.
Here the same bench holds Z there from the DC operating point, as on a bus that has been idle for long,
and the switch opens at the start of the enable ramp. It runs at the four corners of every written
enable table (fast and slow are the first and last slew, light and heavy the first and last load) and
at fixed off-grid points, whose region is their slew and load: at the kit corner {kit_fixed}; on the
rungs {rung_fixed}. A fixed point runs where its corner and cell are configured.
The load is the index, the total net capacitance, so the bench places the index minus the written Z
capacitance. The table value is read by bilinear interpolation, and the difference is taken over it.
Each point gives the delay and the output slew (derated as the library's).

A delay fails when the long hold is slower than the table by more than {ERROR_PCT:g} % of the long hold or
{ERROR_PS:g} ps, whichever is larger; a faster long hold passes. A slew fails when it lies that far from
the table either way. Such a point stands in signoff/pending under {ROW_PREFIX}CORNER/CELL/ARC/EDGE/REGION,
with /slew after a slew.

"""
    if points:
        misses = sum(point.beyond for point in points)
        text += table(judgements) + "\n\n"
        text += f"{misses} of {len(points)} points lie beyond the bound."
        if any(point.kind == "delay" for point in points):
            top = slowest(points)
            text += (f" The slowest delay against its table is {top.key[len(ROW_PREFIX):]}, {top.slower:+.1f} ps "
                     f"({percent(top.difference_pct)} %).")
        if any(point.kind == "slew" for point in points):
            top = furthest(points)
            text += (f" The slew furthest from its table is {top.key[len(ROW_PREFIX):]}, {top.slower:+.1f} ps "
                     f"({percent(top.difference_pct)} %).")
        text += "\n"
    else:
        text += "No point was run.\n"
    if rows:
        text += "\nPending rows that match no point:\n\n" + "\n".join(f"- {j.key}: {j.verdict}" for j in rows) + "\n"
    if failures:
        text += "\nThe check could not run everywhere:\n\n" + "\n".join(f"- {failure}" for failure in failures) + "\n"
    return text


def record(judgement):
    p = judgement.point
    entry = {"key": judgement.key, "verdict": judgement.verdict}
    if p is not None:
        entry.update({"corner": p.corner, "cell": p.cell, "arc": p.arc, "edge": p.edge, "region": p.region,
                      "kind": p.kind, "slew": p.slew, "index": p.index, "table_ps": p.table, "long_hold_ps": p.long,
                      "difference_pct": p.difference_pct, "allowed_ps": p.allowed})
    return entry


# CHECK

def main(project, arguments, pending=PENDING):
    run = getattr(arguments, "run", None)
    output = report_path(getattr(arguments, "output", None), project.build, "history.md", run)
    failures = []
    points = []
    ran = set()
    try:
        header, cells = project.kit_cells()
        netlists = project.netlists(cells)
        kit_corner = project.kit_corner()["name"]
        runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
        for corner in project.corners():
            try:
                library = read_library(project.library(corner))
                settings = settings_for(project.kit, project.config, corner, header, cells, netlists)
                jobs = history_points(cells, settings, library, corner["name"], kit_corner)
                points += collect(jobs, runner.run(jobs, f"{corner['name']} long hold"),
                                  header.attributes["slew_derate_from_library"])
                ran |= {(corner["name"], short(cell.name)) for cell in cells}
            except (CheckError, LibraryError, RunError, SpiceError) as error:
                failures.append(f"{corner['name']}: {error}")
    except (ExtractError, KitError, CheckError) as error:
        failures.append(str(error))
    rows, problems = read_pending(pending)
    failures += problems
    judgements = judge(points, rows, ran)

    out = project.checks / "history.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"check": "history", "failures": failures,
                               "points": [record(j) for j in judgements]}, indent=1))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(report(run or "not named", judgements, failures))
    print(f"{NAME}: wrote {output}")

    for failure in failures:
        print(f"{NAME}: FAIL {failure}")
    for judgement in judgements:
        label = {"pass": "ok  ", "listed miss": "MISS"}.get(judgement.verdict, "FAIL")
        print(f"{NAME}: {label} {describe(judgement)}")
    if any(point.kind == "delay" for point in points):
        top = slowest(points)
        print(f"{NAME}: slowest delay {top.key}: {top.slower:+.1f} ps ({percent(top.difference_pct)} %)")
    if any(point.kind == "slew" for point in points):
        top = furthest(points)
        print(f"{NAME}: slew furthest from its table {top.key}: {top.slower:+.1f} ps ({percent(top.difference_pct)} %)")
    passed = not failures and bool(points) and not failed(judgements)
    print(f"{NAME}: {'PASS' if passed else 'FAIL'}")
    return passed
