from dataclasses import dataclass, field

from .interp import bilinear

HALF_BOUND_PCT = 2.5
HALF_BOUND_PS = 1.0
MAX_ADDED = 6
MAX_ROUNDS = 3


@dataclass
class Grid:
    """One arc edge's axes and measured delay and slew, in library units (ns, pF)."""
    slews: list
    loads: list          # (index, external capacitor in F)
    delay: dict = field(default_factory=dict)   # (slew, index) -> ns
    slew: dict = field(default_factory=dict)
    added_slews: int = 0
    added_loads: int = 0
    misses: list = field(default_factory=list)

    def index_2(self):
        return [index for index, _ in self.loads]

    def table(self, values):
        return [[values[(s, index)] for index in self.index_2()] for s in self.slews]

    def missing_rows(self):
        """Slews whose row lacks a value at any load; each is one deck."""
        return [s for s in self.slews if any((s, index) not in self.delay for index in self.index_2())]

    def interpolate(self, values, slew, index):
        return bilinear(self.slews, self.index_2(), self.table(values), slew, index)


def probes(grid):
    """Probe points: interval midpoints along the four edges, and beside every sign change of the delay."""
    slews, loads = grid.slews, grid.index_2()
    found = set()
    for k in range(len(slews) - 1):
        middle = (slews[k] + slews[k + 1]) / 2
        for index in (loads[0], loads[-1]):
            found.add((middle, index, "slew", k))
    for k in range(len(loads) - 1):
        middle = (loads[k] + loads[k + 1]) / 2
        for slew in (slews[0], slews[-1]):
            found.add((slew, middle, "load", k))
    for row, slew in enumerate(slews):
        for k in range(len(loads) - 1):
            if grid.delay[(slew, loads[k])] * grid.delay[(slew, loads[k + 1])] < 0:
                found.add((slew, (loads[k] + loads[k + 1]) / 2, "load", k))
    for column, index in enumerate(loads):
        for k in range(len(slews) - 1):
            if grid.delay[(slews[k], index)] * grid.delay[(slews[k + 1], index)] < 0:
                found.add(((slews[k] + slews[k + 1]) / 2, index, "slew", k))
    return sorted(found)


def disable_probes(grid):
    """A disable row does not depend on the load, so only the slew intervals are probed, at the first load."""
    index = grid.index_2()[0]
    return [((grid.slews[k] + grid.slews[k + 1]) / 2, index, "slew", k) for k in range(len(grid.slews) - 1)]


def misses_half_bound(model_ns, measured_ns):
    error_ps = abs(model_ns - measured_ns) * 1000
    return error_ps > max(abs(measured_ns) * 1000 * HALF_BOUND_PCT / 100, HALF_BOUND_PS)


def find_misses(grid, measured, kinds=("delay", "slew")):
    """Probes that bilinear interpolation on the grid misses by more than half the bound.

    measured maps (slew, index, axis, interval) to (delay, slew) in ns.
    """
    misses = []
    for (slew, index, axis, interval), (delay, output_slew) in sorted(measured.items()):
        for kind, values, value in (("delay", grid.delay, delay), ("slew", grid.slew, output_slew)):
            if kind not in kinds:
                continue
            model = grid.interpolate(values, slew, index)
            if misses_half_bound(model, value):
                misses.append({"axis": axis, "interval": interval, "kind": kind, "slew": slew, "index": index,
                               "table": model, "probe": value})
    return misses


def refine(grid):
    """Add the midpoint of every interval with a miss, within the cap; True if the grid grew."""
    grew = False
    slews = list(grid.slews)
    for k in sorted({m["interval"] for m in grid.misses if m["axis"] == "slew"}):
        if grid.added_slews < MAX_ADDED:
            slews.append((grid.slews[k] + grid.slews[k + 1]) / 2)
            grid.added_slews += 1
            grew = True
    loads = list(grid.loads)
    for k in sorted({m["interval"] for m in grid.misses if m["axis"] == "load"}):
        if grid.added_loads < MAX_ADDED:
            index = (grid.loads[k][0] + grid.loads[k + 1][0]) / 2
            loads.append((index, (grid.loads[k][1] + grid.loads[k + 1][1]) / 2))
            grid.added_loads += 1
            grew = True
    grid.slews = sorted(slews)
    grid.loads = sorted(loads)
    return grew
