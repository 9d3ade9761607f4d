import dataclasses

from ..arcs import disable_edges, edges, outputs_of
from .. import spice
from ..characterise import disable_job, external_loads, transition_job
from ..runner import TIME_UNIT
from ..simulation import scaled
from ..spice import SpiceError
from .arcs import SENSE_KEYS, find_timing
from .disable import find_disable
from .common import CheckError, Comparison, run_check, timing_bound, written_edges

FIRST_POINT = 0
LARGEST_SLEW = -1


def tighten(options, factor=0.1):
    """The option string with gmin, abstol and chgtol multiplied by factor; each must be present."""
    try:
        return spice.tighten(options, factor)
    except SpiceError as error:
        raise CheckError(str(error)) from None


def variants(setting):
    """The two reruns of a point: gmin, abstol and chgtol ten times smaller, and a step ten times smaller."""
    return {"tightened options": dataclasses.replace(setting, options=tighten(setting.options)),
            "tenth step": dataclasses.replace(setting, points=scaled(setting.points, 10))}


def point_jobs(cells, settings, library):
    """Each arc edge's first table point again under every variant, and its largest slew at the first load
    again at the tenth step."""
    jobs = []
    for cell in cells:
        changed = variants(settings[cell.name])
        for variant, setting in changed.items():
            jobs += cell_jobs(cell, setting, library, variant)
        jobs += cell_jobs(cell, changed["tenth step"], library, "tenth step, largest slew", LARGEST_SLEW)
    return jobs


def shaped(table, label):
    """The table, once its values fill its slew and load axes, so that a row index names the same slew
    on the axis and in the values."""
    index_1, index_2, values = table
    if not index_1 or not index_2 or len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CheckError(f"{label}: {len(values)} rows of values do not fill {len(index_1)} slews "
                         f"by {len(index_2)} loads")
    return table


def edge_tables(timing, edge, label):
    """The delay and slew tables of a transition edge, on the same axes."""
    missing = [name for name in edge.table_names[:2] if name not in timing["tables"]]
    if missing:
        raise CheckError(f"{label}: no {' or '.join(missing)} table")
    delays, slews = (shaped(timing["tables"][name], f"{label} {name}") for name in edge.table_names[:2])
    if delays[:2] != slews[:2]:
        raise CheckError(f"{label}: the {edge.table_names[0]} and {edge.table_names[1]} axes differ")
    return delays, slews


def cell_jobs(cell, setting, library, variant, row=FIRST_POINT):
    """A rerun of each written arc edge at the given row (slew) of its table and the first load."""
    if cell.name not in library:
        raise CheckError(f"{cell.name} is not in the library")
    jobs = []
    own = library[cell.name]
    capacitance = own["pins"][outputs_of(cell)[0].name]
    for edge in written_edges(library, cell, edges(cell), "check options"):
        label = f"{cell.name} {edge.name}"
        timing = find_timing(own, edge.arc.related_pin, edge.arc.pin, SENSE_KEYS[edge.arc.timing_sense])
        (index_1, index_2, delays), (_, _, slews) = edge_tables(timing, edge, label)
        loads, _ = external_loads(index_2[:1], capacitance, setting.load_index)
        if loads[0][0] != index_2[0]:
            raise CheckError(f"{label}: first index {index_2[0]} leaves no external load")
        jobs.append(transition_job(cell, setting, edge, index_1[row], loads,
                                   {"edge": edge, "variant": variant,
                                    "table": (delays[row][0] * 1000, slews[row][0] * 1000)}))

    # a disable table's rows hold one delay at every load, so the first load stands for the row
    for edge in written_edges(library, cell, disable_edges(cell), "check options"):
        label = f"{cell.name} {edge.name} {edge.table_names[0]}"
        index_1, index_2, delays = shaped(find_disable(own, edge.arc.related_pin, edge.arc.pin, edge.table_names[0]),
                                          label)
        loads, _ = external_loads(index_2[:1], capacitance, setting.load_index)
        jobs.append(disable_job(cell, setting, edge, [index_1[row]], loads[0][1],
                                {"edge": edge, "variant": variant, "table": (delays[row][0] * 1000,)}))
    return jobs


def compare(jobs, values, derate):
    """The library's table point against its rerun under the job's variant."""
    comparisons = []
    for job, result in zip(jobs, values):
        rerun = [result["delay0"] / TIME_UNIT * 1000]
        if not job.context["edge"].disable:
            rerun.append(result["slew0"] / TIME_UNIT * 1000 * derate)
        for kind, model, reference in zip(("delay", "slew"), job.context["table"], rerun):
            comparisons.append(Comparison(f"{job.cell} {job.context['edge'].name} {kind} ({job.context['variant']})",
                                          model, reference,
                                          timing_bound(reference)))
    return comparisons


def main(project, arguments):
    def compare_corner(corner, library, cells, settings, runner, header):
        jobs = point_jobs(cells, settings, library)
        return compare(jobs, runner.run(jobs, f"{corner['name']} tightened options and step"),
                       header.attributes["slew_derate_from_library"])

    return run_check(project, "options", compare_corner)
