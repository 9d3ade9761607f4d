import json
from dataclasses import asdict, dataclass
from pathlib import Path

from ..libread import LibraryError, read_library

ERROR_PCT = 5.0
ERROR_PS = 2.0


class CheckError(RuntimeError):
    pass


@dataclass
class Comparison:
    what: str
    model: float       # ps, or the figure's unit
    reference: float
    allowed: float
    key: str = None       # the pending row that may list a miss of a fixed case
    listed: bool = False  # a miss that such a row lists with its figure: printed, and it fails nothing

    @property
    def error(self):
        return abs(self.model - self.reference)

    @property
    def share(self):
        """Error as a share of what is allowed; above 1 fails."""
        return self.error / self.allowed

    @property
    def passed(self):
        return self.error <= self.allowed


def written_edges(library, cell, found, label):
    """The edges whose arc the library holds. An arc left out at a corner is named here and left to
    ensub check coverage, which requires its pending row."""
    if cell.name not in library:
        raise CheckError(f"{cell.name} is not in the library")
    timings = library[cell.name]["timings"]
    kept = []
    for edge in found:
        if any(t["related_pin"] == edge.arc.related_pin and t["pin"] == edge.arc.pin
               and t["timing_type"] == edge.arc.timing_type for t in timings):
            kept.append(edge)
        else:
            print(f"{label}: {cell.name} {edge.name} is left out of the library, so it is not checked here")
    return kept


def timing_bound(reference_ps, percent=ERROR_PCT, floor_ps=ERROR_PS):
    return max(abs(reference_ps) * percent / 100.0, floor_ps)


def worst(comparisons):
    if not comparisons:
        raise CheckError("nothing was compared")
    return max(comparisons, key=lambda c: c.share)


def run_check(project, name, compare_corner, problems=None):
    """Run compare_corner(corner, library, cells, settings, runner, header) on every corner and report.
    problems is a list that compare_corner may fill with failures that belong to no one comparison."""
    from ..characterise import settings_for
    from ..runner import Runner

    failures = []
    comparisons = []
    corners = []
    header, cells = project.kit_cells()
    runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
    netlists = {cell.name: project.netlist(cell.name) for cell in cells}
    for corner in project.corners():
        try:
            library = read_library(project.library(corner))
            settings = settings_for(project.kit, project.config, corner, header, cells, netlists)
            found = compare_corner(corner, library, cells, settings, runner, header)
            comparisons += found
            corners += [corner["name"]] * len(found)
        except (CheckError, LibraryError) as error:
            failures.append(f"{corner['name']}: {error}")
    failures += problems or []
    write_report(project.checks / f"{name}.json", name, comparisons, failures, corners)
    if runner.simulated:
        print(f"check {name}: decks simulated {runner.simulated}, from cache {runner.hits}, ngspice CPU "
              f"{runner.cpu_seconds:.1f} s, {runner.cpu_seconds / runner.simulated:.2f} s a deck")
    return summarise(f"check {name}", comparisons, failures)


def write_report(path, name, comparisons, failures, corners=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    corners = corners or [None] * len(comparisons)
    path.write_text(json.dumps({"check": name, "failures": failures,
                                "comparisons": [dict(asdict(c), share=c.share, passed=c.passed, corner=corner)
                                                for c, corner in zip(comparisons, corners)]},
                               indent=1))


def summarise(name, comparisons, failures):
    for failure in failures:
        print(f"{name}: FAIL {failure}")
    for comparison in comparisons:
        if not comparison.passed:
            label = f"MISS (listed as {comparison.key})" if comparison.listed else "FAIL"
            print(f"{name}: {label} {comparison.what}: model {comparison.model:.4g}, reference "
                  f"{comparison.reference:.4g}, error {comparison.error:.3g} of {comparison.allowed:.3g} allowed")
    if comparisons:
        top = worst(comparisons)
        print(f"{name}: {sum(c.passed for c in comparisons)} of {len(comparisons)} within bound; worst {top.what}: "
              f"model {top.model:.4g}, reference {top.reference:.4g}, error {top.error:.3g} of {top.allowed:.3g} allowed")
    passed = not failures and bool(comparisons) and all(c.passed or c.listed for c in comparisons)
    print(f"{name}: {'PASS' if passed else 'FAIL'}")
    return passed
