from ..arcs import capacitance_states, outputs_of
from ..benches import pin_ac_deck
from ..characterise import z_definition
from ..runner import LOAD_UNIT, FixedRender, Job
from .common import CheckError, Comparison, run_check

BOUND_PCT = 20.0
FREQUENCY = 1e6


def rail_capacitance(per_rail):
    """The written definition, from AC values: smallest driver-off state at each rail, then the larger rail."""
    if not per_rail or not all(per_rail):
        raise CheckError("no AC capacitance to compare")
    return max(min(values) for values in per_rail)


def ac_jobs(cells, settings):
    jobs = []
    for cell in cells:
        setting = settings[cell.name]
        for output in outputs_of(cell):
            states = capacitance_states(cell, output.name)
            for bias in (0.0, setting.vdd):
                jobs.append(Job(cell.name, f"ac {output.name} at {bias:g} V",
                                FixedRender(pin_ac_deck(setting, output.name, states, bias, FREQUENCY)),
                                [f"capacitance{n}" for n in range(len(states))],
                                {"pin": output.name, "states": states}))
    return jobs


def compare(jobs, values, library):
    grouped = {}
    for job, result in zip(jobs, values):
        per_state = [result[f"capacitance{n}"] for n in range(len(job.context["states"]))]
        if any(v <= 0 for v in per_state):
            raise CheckError(f"{job.cell} {job.what}: AC capacitance not positive: {per_state}")
        grouped.setdefault((job.cell, job.context["pin"]), []).append(per_state)
    comparisons = []
    for (cell, pin), per_rail in grouped.items():
        if cell not in library or library[cell]["pins"].get(pin) is None:
            raise CheckError(f"{cell}/{pin} has no capacitance in the library")
        reference = rail_capacitance(per_rail) / LOAD_UNIT
        comparisons.append(Comparison(f"{cell}/{pin}", library[cell]["pins"][pin], reference,
                                      abs(reference) * BOUND_PCT / 100.0))
    return comparisons


def main(project, arguments):
    definition = z_definition(project.config)
    if definition != "rail":
        print(f"check outcap: FAIL the AC analysis measures the rail definition, the configuration writes {definition}")
        return False

    def compare_corner(corner, library, cells, settings, runner, header):
        jobs = ac_jobs(cells, settings)
        return compare(jobs, runner.run(jobs, f"{corner['name']} output capacitance"), library)

    return run_check(project, "outcap", compare_corner)
