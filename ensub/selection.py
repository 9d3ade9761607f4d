"""Refinement probes chosen by the interpolation error that a table predicts (doc/method.md, Grids).

Bilinear interpolation at the centre of a cell errs by about h**2/8 times the second derivative along the slew
axis plus k**2/8 times that along the load axis, h and k the cell's widths. The second derivatives come from
the second differences of the table's own points on its uneven index: the three-point difference at an interior
point, and at the first and last point that of the three points at that end (one-sided). A cell's estimate is
the largest magnitude of that sum at its four corners, never their mean: on einvp_2's A to Z rise_transition at
tt_025C_1v80 the corners gave +0.78, +3.21, -1.06 and -0.86 ps, whose mean passes a centre that missed by
2.21 ps (design review K3). A centre is simulated where the estimate exceeds a quarter of the bound, and always
where a second difference along either axis changes sign across the cell."""
import math
from dataclasses import dataclass

from .simulation import CORNER_CLASSES, corner_class

QUARTER_PCT = 1.25    # a quarter of the bound of 5 % or 2 ps
QUARTER_PS = 0.5
KINDS = ("delay", "slew")


class SelectionError(ValueError):
    pass


def second_derivatives(axis, values):
    """The second derivative at every point of one line of a table; None when the axis has fewer than three
    points, since no second difference exists there."""
    if len(axis) != len(values):
        raise SelectionError(f"{len(values)} values on an axis of {len(axis)} points")
    for value in list(axis) + list(values):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SelectionError(f"not a number in a table or its axis: {value!r}")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise SelectionError(f"axis not strictly rising: {list(axis)}")
    if len(axis) < 3:
        return None
    inner = [2 * ((values[i + 1] - values[i]) / (axis[i + 1] - axis[i])
                  - (values[i] - values[i - 1]) / (axis[i] - axis[i - 1])) / (axis[i + 1] - axis[i - 1])
             for i in range(1, len(axis) - 1)]
    return [inner[0]] + inner + [inner[-1]]


@dataclass
class CellEstimate:
    """The estimate of one cell, (slew interval, load interval), in the table's unit."""
    cell: tuple
    corners: list      # the estimated centre error at each corner: (k, j), (k, j+1), (k+1, j), (k+1, j+1)
    turns: bool        # a second difference along either axis changes sign across the cell
    quarter: float     # a quarter of the bound at the smallest corner value

    @property
    def error(self):
        return max(abs(value) for value in self.corners)

    @property
    def selected(self):
        return self.turns or self.error > self.quarter


def quarter_bound(value_ns):
    return max(abs(value_ns) * QUARTER_PCT / 100, QUARTER_PS / 1000)


def table_estimates(slews, loads, table):
    """A CellEstimate for every cell of a table of values in ns (rows along slews, columns along loads);
    None when an axis has fewer than three points."""
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise SelectionError(f"a table of {len(table)} rows does not fit axes of {len(slews)} by {len(loads)} points")
    columns = [second_derivatives(slews, [row[j] for row in table]) for j in range(len(loads))]
    rows = [second_derivatives(loads, row) for row in table]
    if columns[0] is None or rows[0] is None:
        return None
    estimates = []
    for k in range(len(slews) - 1):
        h = slews[k + 1] - slews[k]
        for j in range(len(loads) - 1):
            w = loads[j + 1] - loads[j]
            corners = [(a, b) for a in (k, k + 1) for b in (j, j + 1)]
            along_slew = [columns[b][a] for a, b in corners]
            along_load = [rows[a][b] for a, b in corners]
            turns = any(min(line) < 0 < max(line) for line in (along_slew, along_load))
            smallest = min(abs(table[a][b]) for a, b in corners)
            estimates.append(CellEstimate((k, j), [h * h / 8 * s + w * w / 8 * l for s, l in zip(along_slew, along_load)],
                                          turns, quarter_bound(smallest)))
    return estimates


@dataclass
class Choice:
    """The centres of one grid's tables that refinement simulates, and why."""
    estimates: dict     # kind -> [CellEstimate], or None where an axis has too few points
    chosen: set         # cells (slew interval, load interval) that any table selects
    by_estimate: set    # cells that any table selects by its estimate alone, without the turn rule


def choose(slews, loads, tables):
    """The Choice on tables {kind: rows of values in ns} sharing the axes slews and loads. Every cell is chosen,
    by its estimate too, where an axis has too few points for a second difference."""
    every = {(k, j) for k in range(len(slews) - 1) for j in range(len(loads) - 1)}
    estimates = {kind: table_estimates(slews, loads, table) for kind, table in tables.items()}
    if any(found is None for found in estimates.values()):
        return Choice(estimates, every, every)
    chosen = {e.cell for found in estimates.values() for e in found if e.selected}
    by_estimate = {e.cell for found in estimates.values() for e in found if e.error > e.quarter}
    return Choice(estimates, chosen, by_estimate)


def grid_choice(grid, kinds=KINDS):
    """The Choice of a refinement grid (ensub.grids.Grid); a missing point fails."""
    tables = {}
    for kind in kinds:
        try:
            tables[kind] = grid.table(getattr(grid, kind))
        except KeyError as error:
            raise SelectionError(f"the {kind} table has no value at {error.args[0]}") from None
    return choose(grid.slews, grid.index_2(), tables)


def selected_centres(grid, kinds=KINDS):
    """The cells (slew interval, load interval) whose centre refinement simulates: those that any table of
    the grid selects, and every cell where an axis has too few points for a second difference."""
    return grid_choice(grid, kinds).chosen


def selection_classes(config):
    """The classes of corners on which refinement probes only the selected centres, from [refinement]
    selection."""
    table = config.get("refinement")
    if not isinstance(table, dict) or "selection" not in table:
        raise SelectionError("the configuration has no [refinement] selection")
    classes = table["selection"]
    if not isinstance(classes, list) or any(not isinstance(c, str) for c in classes):
        raise SelectionError(f"[refinement] selection is {classes!r}, not a list of corner classes")
    unknown = [c for c in classes if c not in CORNER_CLASSES]
    if unknown or len(set(classes)) != len(classes):
        raise SelectionError(f"[refinement] selection is {classes!r}; each of {', '.join(CORNER_CLASSES)} at most once")
    return tuple(classes)


def selection_on(config, corner):
    return corner_class(corner) in selection_classes(config)
