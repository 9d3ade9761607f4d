"""ensub report centres: the centre of every cell of every A to Z and enable table of the written libraries,
simulated once and read from the table by bilinear interpolation as OpenSTA reads it.

Refinement (ensub.grids) probes the interval midpoints along the four edges of a table and the centre of its
last cell, so a table that bends inside its grid goes unseen there. This measurement tells whether
refinement must probe interior centres too: a centre that misses half the bound (2.5 % or 1 ps) is one that
refinement would have acted on. One deck a slew interval carries the centres of every load interval. The
enable decks use the table's own bench (the short hold), so the figure is the interpolation error alone.
Disable tables are left out: their rows do not depend on the load (ensub.grids.disable_probes), so their
centres are the slew midpoints that refinement probes already."""
import json
from dataclasses import dataclass

from .arcs import edges
from .characterise import external_loads, settings_for, transition_job
from .checks.arcs import SENSE_KEYS, find_timing
from .checks.common import CheckError, timing_bound, written_edges
from .extract import ExtractError
from .grids import misses_half_bound
from .interp import bilinear
from .kit import KitError
from .libread import LibraryError, read_library
from .outputs import report_path
from .runner import TIME_UNIT, Runner, RunError
from .spice import SpiceError

COMMAND = "ensub report centres"
TYPES = ("combinational", "three_state_enable")


@dataclass
class Centre:
    corner: str
    cell: str
    edge: str          # edge name, as A-Z/combinational/fall
    table: str         # Liberty table name
    row: int           # slew interval
    column: int        # load interval
    slew: float        # ns
    index: float       # pF
    model: float       # ps, bilinear on the table
    measured: float    # ps

    @property
    def error_pct(self):
        return None if self.measured == 0 else (self.model - self.measured) / abs(self.measured) * 100.0

    @property
    def half(self):
        return misses_half_bound(self.model / 1000.0, self.measured / 1000.0)

    @property
    def beyond(self):
        return abs(self.model - self.measured) > timing_bound(self.measured)

    @property
    def share(self):
        """The error as a share of the half bound."""
        return abs(self.model - self.measured) / max(abs(self.measured) * 0.025, 1.0)


def centre_jobs(cells, settings, library, corner):
    """One deck for each slew interval of each A to Z and enable edge, over the centres of its load intervals."""
    jobs = []
    for cell in cells:
        if cell.name not in library:
            raise CheckError(f"{cell.name} is not in the library")
        own = library[cell.name]
        setting = settings[cell.name]
        for edge in written_edges(library, cell, edges(cell), COMMAND):
            if edge.arc.timing_type not in TYPES:
                continue
            timing = find_timing(own, edge.arc.related_pin, edge.arc.pin, SENSE_KEYS[edge.arc.timing_sense])
            index_1, index_2, _ = timing["tables"][edge.table_names[0]]
            if len(index_1) < 2 or len(index_2) < 2:
                raise CheckError(f"{cell.name} {edge.name}: a table of one row or column has no cell")
            middles = [(index_2[k] + index_2[k + 1]) / 2 for k in range(len(index_2) - 1)]
            loads, raised = external_loads(middles, own["pins"][edge.arc.pin], setting.load_index)
            if raised:
                raise CheckError(f"{cell.name} {edge.name}: a load centre lies below the Z capacitance")
            for row in range(len(index_1) - 1):
                slew = (index_1[row] + index_1[row + 1]) / 2
                jobs.append(transition_job(cell, setting, edge, slew, loads, {
                    "corner": corner, "edge": edge, "timing": timing, "row": row}))
    return jobs


def collect(jobs, values, derate):
    centres = []
    for job, result in zip(jobs, values):
        edge = job.context["edge"]
        tables = job.context["timing"]["tables"]
        for column, (index, _) in enumerate(job.context["loads"]):
            measured = ((edge.table_names[0], result[f"delay{column}"] / TIME_UNIT),
                        (edge.table_names[1], result[f"slew{column}"] / TIME_UNIT * derate))
            for name, value in measured:
                index_1, index_2, table = tables[name]
                model = bilinear(index_1, index_2, table, job.context["slew"], index)
                centres.append(Centre(job.context["corner"], job.cell, edge.name, name, job.context["row"], column,
                                      job.context["slew"], index, model * 1000.0, value * 1000.0))
    return centres


def worst(centres):
    """The centre whose error takes the most of the half bound."""
    if not centres:
        raise CheckError("no centre was simulated")
    return max(centres, key=lambda centre: centre.share)


def short(name):
    return name.replace("sky130_fd_sc_hd__", "")


def pct(value):
    return "n/a" if value is None else f"{value:+.1f} %"


def render(run, centres, failures, decks):
    lines = [f"<!-- generated by {COMMAND}; do not edit -->", "# Interior centres of the tables", "",
             f"Run: {run}. The centre of every cell of every A to Z and enable table (delay and slew), "
             f"simulated once ({decks} decks, one a slew interval with the load centres as columns) and read "
             f"from the table by bilinear interpolation. Half the bound is 2.5 % or 1 ps, whichever is larger, "
             f"the mark at which refinement adds points; the bound is 5 % or 2 ps. Error is the table against "
             f"the simulation. Disable tables are left out: their rows do not depend on the load, and refinement "
             f"probes their slew midpoints already.", "",
             "| corner | centres | beyond half the bound | beyond the bound | worst (share of half the bound) |",
             "|---|---|---|---|---|"]
    for corner in sorted({c.corner for c in centres}, key=lambda name: [c.corner for c in centres].index(name)):
        own = [c for c in centres if c.corner == corner]
        top = worst(own)
        lines.append(f"| {corner} | {len(own)} | {sum(c.half for c in own)} | {sum(c.beyond for c in own)} | "
                     f"{short(top.cell)} {top.edge} {top.table} at {top.slew:.4g} ns, {top.index * 1000:.4g} fF: "
                     f"{pct(top.error_pct)} ({top.share:.2f}) |")
    beyond = sorted([c for c in centres if c.beyond], key=lambda c: -c.share)
    lines += ["", f"Centres beyond the bound ({len(beyond)}):", ""]
    if beyond:
        lines += ["| corner | cell | edge | table | slew (ns) | load (fF) | table value (ps) | simulated (ps) | error |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += [f"| {c.corner} | {short(c.cell)} | {c.edge} | {c.table} | {c.slew:.4g} | {c.index * 1000:.4g} | "
                  f"{c.model:.4g} | {c.measured:.4g} | {pct(c.error_pct)} |" for c in beyond]
    else:
        lines.append("None.")
    tables = {}
    for c in centres:
        tables.setdefault((c.corner, c.cell, c.edge, c.table), []).append(c)
    missed = {key: items for key, items in tables.items() if any(c.half for c in items)}
    lines += ["", f"Tables with a centre beyond half the bound: {len(missed)} of {len(tables)}.", ""]
    if failures:
        lines += ["The measurement could not run everywhere:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def record(centre):
    return dict(vars(centre), error_pct=centre.error_pct, half=centre.half, beyond=centre.beyond)


def main(project, arguments):
    output = report_path(arguments.output, project.build, "centres.md", arguments.run)
    centres, failures, decks = [], [], 0
    try:
        header, cells = project.kit_cells()
        netlists = project.netlists(cells)
        runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
        derate = header.attributes["slew_derate_from_library"]
        for corner in project.corners():
            try:
                library = read_library(project.library(corner))
                settings = settings_for(project.kit, project.config, corner, header, cells, netlists)
                jobs = centre_jobs(cells, settings, library, corner["name"])
                centres += collect(jobs, runner.run(jobs, f"{corner['name']} centres"), derate)
                decks += len(jobs)
            except (CheckError, LibraryError, RunError, SpiceError) as error:
                failures.append(f"{corner['name']}: {error}")
    except (ExtractError, KitError) as error:
        failures.append(str(error))
    figures = project.checks / "centres.json"
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text(json.dumps({"failures": failures, "decks": decks,
                                   "centres": [record(c) for c in centres]}, indent=1))
    if not centres:
        failures.append("no centre was simulated")
    for failure in failures:
        print(f"centres: FAIL {failure}")
    if centres:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(render(arguments.run or "not named", centres, failures, decks))
        top = worst(centres)
        print(f"centres: {len(centres)} centres, {sum(c.half for c in centres)} beyond half the bound, "
              f"{sum(c.beyond for c in centres)} beyond the bound; worst {top.corner} {short(top.cell)} {top.edge} "
              f"{top.table} {pct(top.error_pct)}")
        print(f"centres: wrote {output}")
    return not failures
