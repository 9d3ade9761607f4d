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
    """Each arc edge's first table point again under every variant."""
    jobs = []
    for cell in cells:
        for variant, changed in variants(settings[cell.name]).items():
            jobs += cell_jobs(cell, changed, library, variant)
    return jobs


def cell_jobs(cell, setting, library, variant):
    if cell.name not in library:
        raise CheckError(f"{cell.name} is not in the library")
    jobs = []
    own = library[cell.name]
    capacitance = own["pins"][outputs_of(cell)[0].name]
    for edge in written_edges(library, cell, edges(cell), "check options"):
        timing = find_timing(own, edge.arc.related_pin, edge.arc.pin, SENSE_KEYS[edge.arc.timing_sense])
        index_1, index_2, delays = timing["tables"][edge.table_names[0]]
        slews = timing["tables"][edge.table_names[1]][2]
        loads, _ = external_loads(index_2[:1], capacitance, setting.load_index)
        if loads[0][0] != index_2[0]:
            raise CheckError(f"{cell.name} {edge.name}: first index {index_2[0]} leaves no external load")
        jobs.append(transition_job(cell, setting, edge, index_1[0], loads,
                                   {"edge": edge, "variant": variant,
                                    "table": (delays[0][0] * 1000, slews[0][0] * 1000)}))
    for edge in written_edges(library, cell, disable_edges(cell), "check options"):
        index_1, index_2, delays = find_disable(own, edge.arc.related_pin, edge.arc.pin, edge.table_names[0])
        loads, _ = external_loads(index_2[:1], capacitance, setting.load_index)
        jobs.append(disable_job(cell, setting, edge, index_1[:1], loads[0][1],
                                {"edge": edge, "variant": variant, "table": (delays[0][0] * 1000,)}))
    return jobs


def compare(jobs, values, derate):
    """The library's first point against the same bench with the tightened options."""
    comparisons = []
    for job, result in zip(jobs, values):
        tightened = [result["delay0"] / TIME_UNIT * 1000]
        if not job.context["edge"].disable:
            tightened.append(result["slew0"] / TIME_UNIT * 1000 * derate)
        for kind, model, reference in zip(("delay", "slew"), job.context["table"], tightened):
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
