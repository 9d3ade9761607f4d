import dataclasses
import re

from ..arcs import edges, outputs_of
from ..characterise import TIME_UNIT, external_loads, transition_job
from .common import CheckError, Comparison, run_check, timing_bound

TIGHTENED = ("gmin", "abstol", "chgtol")


def tighten(options, factor=0.1):
    """The option string with gmin, abstol and chgtol multiplied by factor; each must be present."""
    for name in TIGHTENED:
        pattern = rf"\b{name}=([0-9.eE+-]+)"
        match = re.search(pattern, options)
        if not match:
            raise CheckError(f"simulator options lack {name}: {options}")
        options = re.sub(pattern, f"{name}={float(match.group(1)) * factor:g}", options)
    return options


def point_jobs(cells, settings, library):
    """One point per arc edge, at the smallest slew and load, with the usual and the tightened options."""
    jobs = []
    for cell in cells:
        setting = settings[cell.name]
        tightened = dataclasses.replace(setting, options=tighten(setting.options))
        capacitance = library[cell.name]["pins"][outputs_of(cell)[0].name]
        for edge in edges(cell):
            shape = edge.arc.tables[edge.table_names[0]]
            loads, _ = external_loads(shape.index_2[:1], capacitance, setting.load_index)
            for variant, chosen in (("usual", setting), ("tightened", tightened)):
                jobs.append(transition_job(cell, chosen, edge, shape.index_1[0], loads,
                                           {"edge": edge, "variant": variant}))
    return jobs


def compare(jobs, values):
    usual = {}
    comparisons = []
    for job, result in zip(jobs, values):
        key = (job.cell, job.context["edge"].name)
        measured = (result["delay0"] / TIME_UNIT * 1000, result["slew0"] / TIME_UNIT * 1000)
        if job.context["variant"] == "usual":
            usual[key] = measured
            continue
        if key not in usual:
            raise CheckError(f"{key}: no run with the usual options")
        for kind, tight, normal in zip(("delay", "slew"), measured, usual[key]):
            comparisons.append(Comparison(f"{job.cell} {job.context['edge'].name} {kind}", normal, tight,
                                          timing_bound(tight)))
    return comparisons


def main(project, arguments):
    def compare_corner(corner, library, cells, settings, runner, header):
        jobs = point_jobs(cells, settings, library)
        return compare(jobs, runner.run(jobs, f"{corner['name']} tightened options"))

    return run_check(project, "options", compare_corner)
