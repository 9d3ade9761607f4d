from dataclasses import dataclass, field

from .interp import bilinear

HALF_BOUND_PCT = 2.5
HALF_BOUND_PS = 1.0
MAX_ADDED = 6      # the disable grids of the kit corner
MAX_ROUNDS = 3
# A rung's slew axis runs from 10 ps to the microseconds or milliseconds of its slowest output, about 25 points
# against the kit's 7, and below threshold the enable and data delays bend down towards zero at the slowest
# slews. With six added points in three rounds einvp_2's enable fall at 0.40 V still missed by 7.7 % at 818 us.
RUNG_MAX_ADDED = 12
RUNG_MAX_ROUNDS = 5
# The transition grids of the kit corner, set while every cell centre was probed (ensub.characterise.build_grids):
# with six points in three rounds, and with twelve in five, einvp_8's enable fall at tt_025C_1v80 still missed
# half the bound by 2.6 % at 30.98 fF, between loads of 23.7 and 38.3 fF, after the load points had gone to its
# zero crossing near 14 fF; with 24 in six rounds it met every probe (2026-12-21). On the CI rungs twelve in five
# rounds left no arc out, and 24 in six added points in ranges that the crossing cuts then removed.
KIT_MAX_ADDED = 24
KIT_MAX_ROUNDS = 6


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
    max_added: int = MAX_ADDED   # refinement points per axis

    def index_2(self):
        return [index for index, _ in self.loads]

    def table(self, values):
        return [[values[(s, index)] for index in self.index_2()] for s in self.slews]

    def missing_rows(self):
        """Slews whose row lacks a value at any load; each is one deck."""
        return [s for s in self.slews if any((s, index) not in self.delay for index in self.index_2())]

    def interpolate(self, values, slew, index):
        return bilinear(self.slews, self.index_2(), self.table(values), slew, index)


def sign_changes(grid, one_column=False):
    """(axis, interval, line, first, second) for every interval where the delay changes sign: along the slew
    axis in each column (line is the column's load index), and along the load axis in each row (line is the
    row number). one_column reads the slew axis in the first column only."""
    slews, loads = grid.slews, grid.index_2()
    for index in loads[:1] if one_column else loads:
        for k in range(len(slews) - 1):
            first, second = grid.delay[(slews[k], index)], grid.delay[(slews[k + 1], index)]
            if first * second < 0:
                yield "slew", k, index, first, second
    if not one_column:
        for row, slew in enumerate(slews):
            for k in range(len(loads) - 1):
                first, second = grid.delay[(slew, loads[k])], grid.delay[(slew, loads[k + 1])]
                if first * second < 0:
                    yield "load", k, row, first, second


def probes(grid, centres=None):
    """Probe points: interval midpoints along the four edges, the centre of every cell (or of the cells in
    centres, (slew interval, load interval) pairs, as ensub.selection chooses them), and beside every sign
    change of the delay. A centre's interval is the pair (slew interval, load interval). The centres
    are probed because a table can bend inside its grid where no edge probe looks: on the CI rungs 126 of
    7172 centres missed half the bound and 16 the bound, every one of them a transition table overstated by
    5.0 to 6.0 % (ensub report centres on the CI ladder libraries of 68c9aff, 2026-12-21)."""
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
    for axis, k, line, _, _ in sign_changes(grid):
        if axis == "slew":
            found.add(((slews[k] + slews[k + 1]) / 2, line, "slew", k))
        else:
            found.add((slews[line], (loads[k] + loads[k + 1]) / 2, "load", k))
    for k in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            if centres is None or (k, j) in centres:
                found.add(((slews[k] + slews[k + 1]) / 2, (loads[j] + loads[j + 1]) / 2, "centre", (k, j)))
    return sorted(found, key=lambda probe: (probe[0], probe[1], probe[2], str(probe[3])))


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
    # a centre's interval is a pair and an edge probe's a number, so they sort by text
    for (slew, index, axis, interval), (delay, output_slew) in sorted(
            measured.items(), key=lambda item: (*item[0][:3], str(item[0][3]))):
        for kind, values, value in (("delay", grid.delay, delay), ("slew", grid.slew, output_slew)):
            if kind not in kinds:
                continue
            model = grid.interpolate(values, slew, index)
            if misses_half_bound(model, value):
                misses.append({"axis": axis, "interval": interval, "kind": kind, "slew": slew, "index": index,
                               "table": model, "probe": value})
    return misses


def refine(grid):
    """Add the midpoint of every interval with a miss, within the cap; True if the grid grew. A miss at
    the centre of a cell adds the midpoints of its slew and its load interval."""
    grew = False
    slews = list(grid.slews)
    centre = [m["interval"] for m in grid.misses if m["axis"] == "centre"]
    for k in sorted({m["interval"] for m in grid.misses if m["axis"] == "slew"} | {k for k, _ in centre}):
        if grid.added_slews < grid.max_added:
            slews.append((grid.slews[k] + grid.slews[k + 1]) / 2)
            grid.added_slews += 1
            grew = True
    loads = list(grid.loads)
    for k in sorted({m["interval"] for m in grid.misses if m["axis"] == "load"} | {j for _, j in centre}):
        if grid.added_loads < grid.max_added:
            index = (grid.loads[k][0] + grid.loads[k + 1][0]) / 2
            loads.append((index, (grid.loads[k][1] + grid.loads[k + 1][1]) / 2))
            grid.added_loads += 1
            grew = True
    grid.slews = sorted(slews)
    grid.loads = sorted(loads)
    return grew


# LADDER AXES

CROSSING_PS = 2.0      # a probe at a zero crossing is held to the floor of the bound alone
MAX_EXTENSIONS = 4     # rounds of slew-axis extension on a rung


def axis_ratio(slews):
    """Mean ratio between neighbouring points of a geometric axis such as the kit's slew index."""
    if len(slews) < 2 or slews[0] <= 0:
        raise ValueError(f"not a slew axis: {slews}")
    return (slews[-1] / slews[0]) ** (1 / (len(slews) - 1))


def extended_slews(slews, reach, ratio):
    """The axis with points above its last at the given ratio until one reaches or passes reach."""
    if ratio <= 1:
        raise ValueError(f"an axis ratio of {ratio} never reaches {reach}")
    extended = list(slews)
    while extended[-1] < reach:
        point = float(f"{extended[-1] * ratio:.6g}")
        if point <= extended[-1]:
            raise ValueError(f"an axis ratio of {ratio} does not grow past {extended[-1]} at six digits")
        extended.append(point)
    return extended


def crossing_probes(grid, one_column=False):
    """A probe at the interpolated zero of every interval along either axis where the delay changes sign.
    one_column: the rows do not depend on the load (disable tables), so only the first column is read."""
    slews, loads = grid.slews, grid.index_2()
    found = []
    for axis, k, line, first, second in sign_changes(grid, one_column):
        if axis == "slew":
            found.append((slews[k] + (slews[k + 1] - slews[k]) * first / (first - second), line, "slew", k))
        else:
            found.append((slews[line], loads[k] + (loads[k + 1] - loads[k]) * first / (first - second), "load", line))
    return found


def crossing_misses(grid, measured):
    """Crossing probes where the table is more than CROSSING_PS from the simulated delay.
    measured maps (slew, index, axis, interval) to the delay in ns."""
    misses = []
    for probe, delay in sorted(measured.items()):
        slew, index, axis, interval = probe
        model = grid.interpolate(grid.delay, slew, index)
        if abs(model - delay) * 1000 > CROSSING_PS:
            misses.append({"axis": axis, "interval": interval, "kind": "crossing", "slew": slew, "index": index,
                           "table": model, "probe": delay})
    return misses


def highest_kept(slews, miss):
    """The largest slew an axis keeps below a crossing miss: the lower end of a slew interval, or the row
    below the one whose load interval missed. None when nothing lies below."""
    if miss["axis"] == "slew":
        return slews[miss["interval"]]
    row = miss["interval"]
    return slews[row - 1] if row > 0 else None


def max_capacitance(kit_value, loads, worst_slews, limit):
    """The kit's max_capacitance, or the largest index load up to which every output slew stays within
    limit where that is less. worst_slews[k] is the largest output slew at loads[k]. None when even the
    smallest load exceeds the limit."""
    chosen = None
    for load, slew in zip(loads, worst_slews):
        if slew > limit:
            break
        chosen = load
    if chosen is None:
        return None
    return chosen if kit_value is None else min(kit_value, chosen)
