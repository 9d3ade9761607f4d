import json
from dataclasses import dataclass, replace

from ..arcs import disable_edges
from ..benches import ramp_times, release_deck, window
from ..characterise import disable_job, estimates
from ..interp import bilinear
from ..runner import EDGE_START, LOAD_UNIT, TIME_UNIT, DisableRender, FixedRender, Job
from .arcs import off_grid_points
from .common import CheckError, Comparison, run_check, timing_bound, written_edges

DISABLE = "three_state_disable"
RELEASE_CELL = "sky130_fd_sc_hd__einvp_2"
RELEASE_SLEW_INDEX = -2    # second slowest kit slew, where 0 to Z and 1 to Z differ by a factor of six at 1.8 V


def find_disable(cell, related, pin, table):
    found = [t for t in cell["timings"] if t["related_pin"] == related and t["pin"] == pin
             and t["timing_type"] == DISABLE and table in t["tables"]]
    if len(found) != 1:
        raise CheckError(f"{len(found)} {DISABLE} groups with {table} match {related}-{pin}")
    return found[0]["tables"][table]


# OFF-GRID RUNS

def direct_jobs(cells, settings, library):
    jobs = []
    for cell in cells:
        if cell.name not in library:
            raise CheckError(f"{cell.name} is not in the library")
        own = library[cell.name]
        for edge in written_edges(library, cell, disable_edges(cell), "check disable"):
            index_1, index_2, values = find_disable(own, edge.arc.related_pin, edge.arc.pin, edge.table_names[0])
            z_capacitance = own["pins"][edge.arc.pin]
            slews = off_grid_points(index_1)
            for load in off_grid_points(index_2):
                jobs.append(disable_job(cell, settings[cell.name], edge, slews, (load - z_capacitance) * LOAD_UNIT,
                                        {"edge": edge, "table": (index_1, index_2, values), "index": load}))
    return jobs


def compare_direct(jobs, values):
    comparisons = []
    for job, result in zip(jobs, values):
        index_1, index_2, table = job.context["table"]
        load = job.context["index"]
        for n, slew in enumerate(job.context["slews"]):
            model = bilinear(index_1, index_2, table, slew, load) * 1000.0
            reference = result[f"delay{n}"] / TIME_UNIT * 1000.0
            comparisons.append(Comparison(f"{job.cell} {job.context['edge'].name} at {slew:.4g} ns, {load * 1000:.4g} fF",
                                          model, reference, timing_bound(reference)))
    return comparisons


# THE SUBTRACTION ON RECORD

SUBTRACTION_CELL = "sky130_fd_sc_hd__einvp_2"
REVIEW_SLEW_NS = 100.0   # the design review's case: 0.7 nA coupled against a 25 pA threshold at 0.40 V and 0.1 us
SUBTRACTION_TITLE = "* disable bench measured with and without the subtraction of the rail-held copy's current\n"


@dataclass
class SubtractionRender(DisableRender):
    """The disable bench, measured with the subtraction (delay) and without it (raw). The deck carries one
    more comment line, so the cache keeps these values apart from the table's."""

    def __call__(self, stretch=1.0, only=None):
        return SUBTRACTION_TITLE + super().__call__(stretch, only)

    def collect(self, values, folder):
        return self.measure(values, folder, {"delay": True, "raw": False})


def result_axes(result, related, table):
    """Slew and load axes of a disable table in a cell's results, which keep an arc left out of the library."""
    for arc in result.get("arcs", []):
        if arc.get("related_pin") == related and arc.get("timing_type") == DISABLE and table in arc.get("tables", {}):
            entry = arc["tables"][table]
            return entry["index_1"], entry["index_2"]
    raise CheckError(f"the results hold no {DISABLE} {table} table of {related}")


def subtraction_slews(index_1):
    """The slews of the record: the review's case of 0.1 us where the axis holds it, and the axis's largest."""
    inside = [REVIEW_SLEW_NS] if index_1[0] < REVIEW_SLEW_NS < index_1[-1] else []
    return inside + [index_1[-1]]


def subtraction_jobs(cells, settings, library, result):
    """One deck per disable edge of einvp_2 at its table's smallest load, at subtraction_slews of its axis. The
    axes come from the cell's results, so an arc left out of the library still gets its record."""
    chosen = [cell for cell in cells if cell.name == SUBTRACTION_CELL]
    if not chosen:
        raise CheckError(f"{SUBTRACTION_CELL} is not characterised, so the subtraction has no point")
    cell = chosen[0]
    own = library.get(cell.name)
    if own is None:
        raise CheckError(f"{cell.name} is not in the library")
    jobs = []
    for edge in disable_edges(cell):
        index_1, index_2 = result_axes(result, edge.arc.related_pin, edge.table_names[0])
        slews = subtraction_slews(index_1)
        tables = [None] * len(slews)
        if any(t["timing_type"] == DISABLE and t["related_pin"] == edge.arc.related_pin for t in own["timings"]):
            written_1, written_2, values = find_disable(own, edge.arc.related_pin, edge.arc.pin, edge.table_names[0])
            if written_1[-1] != index_1[-1] or written_2[0] != index_2[0]:
                raise CheckError(f"{cell.name} {edge.name}: the library's axes differ from the results'")
            tables = [bilinear(written_1, written_2, values, slew, index_2[0]) * 1000.0 for slew in slews]
        external = (index_2[0] - own["pins"][edge.arc.pin]) * LOAD_UNIT
        job = disable_job(cell, settings[cell.name], edge, slews, external,
                          {"edge": edge, "tables": tables, "index": index_2[0]})
        jobs.append(replace(job, render=SubtractionRender(job.render.setting, job.render.edge, job.render.points),
                            names=[f"{kind}{n}" for n in range(len(slews)) for kind in ("delay", "raw")]))
    return jobs


def compare_subtraction(jobs, values, corner):
    """The subtracted delay against the table, and the records of both values."""
    comparisons = []
    records = []
    for job, result in zip(jobs, values):
        edge = job.context["edge"]
        for n, (slew, table) in enumerate(zip(job.context["slews"], job.context["tables"])):
            subtracted = result[f"delay{n}"] / TIME_UNIT * 1000.0
            raw = result[f"raw{n}"] / TIME_UNIT * 1000.0
            if table is not None:
                comparisons.append(Comparison(f"{job.cell} {edge.name} at {slew:.4g} ns, "
                                              f"{job.context['index'] * 1000:.4g} fF, subtracted, against the table",
                                              table, subtracted, timing_bound(subtracted)))
            records.append({"corner": corner, "cell": job.cell, "edge": edge.name, "slew_ns": slew,
                            "load_pf": job.context["index"], "table_ps": table,
                            "subtracted_ps": subtracted, "raw_ps": raw})
    return comparisons, records


def subtraction_line(record):
    table = "the arc is left out" if record["table_ps"] is None else f"table {record['table_ps']:.5g} ps"
    return (f"{record['corner']} {record['cell']} {record['edge']} at {record['slew_ns']:.4g} ns ({table}): "
            f"{record['subtracted_ps']:.5g} ps with the subtraction, {record['raw_ps']:.5g} ps without "
            f"({record['raw_ps'] - record['subtracted_ps']:+.4g} ps)")


# RELEASE BENCH

@dataclass
class ReleaseComparison(Comparison):
    """Passes when the table lies between half the release delay and the release delay itself, because
    the release bench adds the time Z takes to travel to the hold level."""

    @property
    def error(self):
        return abs(self.model - 0.75 * self.reference)


def release_point(cells, library):
    """The release comparison's cell, edges and table point: the smallest load and one fixed slew."""
    chosen = [cell for cell in cells if cell.name == RELEASE_CELL]
    if not chosen:
        raise CheckError(f"{RELEASE_CELL} is not characterised, so the release bench has no point")
    cell = chosen[0]
    if cell.name not in library:
        raise CheckError(f"{cell.name} is not in the library")
    own = library[cell.name]
    points = []
    for edge in disable_edges(cell):
        index_1, index_2, values = find_disable(own, edge.arc.related_pin, edge.arc.pin, edge.table_names[0])
        kit_slew = edge.arc.tables[edge.table_names[0]].index_1[RELEASE_SLEW_INDEX]
        rows = [row for row, slew in enumerate(index_1) if abs(slew - kit_slew) <= 1e-9 * kit_slew]
        if not rows:
            raise CheckError(f"{cell.name} {edge.name}: the table has no row at the kit's slew {kit_slew:g} ns")
        points.append((edge, index_1[rows[0]], index_2[0], values[rows[0]][0] * 1000.0))
    return cell, points


def release_jobs(cell, setting, points, z_capacitance, on_currents):
    jobs = []
    for (edge, slew, load, table_ps), on in zip(points, on_currents):
        external = (load - z_capacitance) * LOAD_UNIT
        delay, output_slew = estimates(setting.corner, external, slew)
        ramp = ramp_times(setting.header.driver_waveform, slew)[-1] * TIME_UNIT
        stop = window(EDGE_START, ramp, delay, setting.corner["estimate"]["intrinsic_ns"] * TIME_UNIT, output_slew)
        text = release_deck(setting, edge, slew, external, on, stop, EDGE_START, TIME_UNIT)
        jobs.append(Job(cell.name, f"{edge.name} release at {slew:.4g} ns", FixedRender(text),
                        ["middle", "departure"], {"edge": edge, "table": table_ps}))
    return jobs


def compare_release(jobs, values):
    """Table against the release bench on both edges, and a guard that the point tells the edges apart."""
    comparisons = []
    for job, result in zip(jobs, values):
        reference = (result["departure"] - result["middle"]) / TIME_UNIT * 1000.0
        if reference <= 0:
            raise CheckError(f"{job.cell} {job.context['edge'].name}: release delay {reference:.4g} ps is not positive")
        comparisons.append(ReleaseComparison(f"{job.cell} {job.context['edge'].name} against the release bench",
                                             job.context["table"], reference, 0.25 * reference))
    if len(comparisons) != 2:
        raise CheckError(f"the release bench needs both disable edges, got {len(comparisons)}")
    first, second = comparisons
    if ReleaseComparison("", second.reference, first.reference, first.allowed).passed or \
            ReleaseComparison("", first.reference, second.reference, second.allowed).passed:
        raise CheckError("the release point cannot tell a swapped edge from agreement: "
                         f"{first.reference:.4g} ps against {second.reference:.4g} ps")
    return comparisons


def main(project, arguments):
    records = []

    def compare_corner(corner, library, cells, settings, runner, header):
        jobs = direct_jobs(cells, settings, library)
        values = runner.run(jobs, f"{corner['name']} disable off-grid")
        comparisons = compare_direct(jobs, values)

        path = project.results(corner, SUBTRACTION_CELL)
        if not path.is_file():
            raise CheckError(f"no results of {SUBTRACTION_CELL} at {corner['name']}: {path}")
        subtraction = subtraction_jobs(cells, settings, library, json.loads(path.read_text()))
        found, recorded = compare_subtraction(subtraction, runner.run(subtraction, f"{corner['name']} disable "
                                                                       "with and without the subtraction"),
                                              corner["name"])
        comparisons += found
        records.extend(recorded)
        for record in recorded:
            print(f"check disable: {subtraction_line(record)}")

        # The release bench is the one-point second simulation of the disable delay, and its band was set
        # at the kit corner. On a rung the 0 to Z delay of einvp_2 is a few picoseconds or negative at every
        # kit slew (6.6 ps at 0.01 ns and 1.28 V), far below the time Z needs to reach the hold level.
        if corner.get("rung"):
            print(f"check disable: {corner['name']}: the release bench is run at the kit corner only")
            return comparisons

        # the on current is the DC state before the edge, so any off-grid run of the edge gives it
        on_currents = {(job.cell, job.context["edge"].name): result["on0"] for job, result in zip(jobs, values)}
        cell, points = release_point(cells, library)
        setting = settings[cell.name]
        z_capacitance = library[cell.name]["pins"][points[0][0].arc.pin]
        releases = release_jobs(cell, setting, points, z_capacitance,
                                [on_currents[(cell.name, edge.name)] for edge, _, _, _ in points])
        return comparisons + compare_release(releases, runner.run(releases, f"{corner['name']} disable release"))

    passed = run_check(project, "disable", compare_corner)
    path = project.checks / "disable-subtraction.json"
    path.write_text(json.dumps({"points": records}, indent=1) + "\n")
    return passed
