import json
from pathlib import Path

from .arcs import capacitance_states, disable_edges, edges, inputs_of, leakage_states
from .benches import DisablePoint, Point, Setting, charge_deck, edge_start, leakage_deck, ramp_times, window
from .grids import (KIT_MAX_ADDED, KIT_MAX_ROUNDS, MAX_EXTENSIONS, MAX_ROUNDS, RUNG_MAX_ADDED, RUNG_MAX_ROUNDS, Grid,
                    axis_ratio, crossing_misses, crossing_probes, disable_probes, extended_slews, find_misses, highest_kept, probes, refine)
from .kit import kit_subckt
from .runner import EDGE_START, LOAD_UNIT, TIME_UNIT, DisableRender, FixedRender, Job, RunError, TransitionRender
from .selection import selected_centres, selection_on
from .simulation import disable_reltol, point_counts
from .spice import model_lines

SMALLEST_EXTERNAL_LOAD = 0.1e-15
RAISED_LOAD_MARGIN = 0.5e-15
CHARGE_RAMP = 100e-12
CHARGE_SETTLE = 2e-9
OUTPUT_STEP = 0.05   # share of VDD stepped at each rail on a three-state output


class CharacteriseError(RunError):
    pass


def settings_for(kit, config, corner, header, cells, netlists):
    lines = model_lines(kit, corner)
    return {cell.name: Setting(cell.name, kit_subckt(kit, cell.name).ports, str(netlists[cell.name]), corner,
                               lines, config["simulation"]["options"], header,
                               config["simulation"].get("load_index", "total"),
                               point_counts(config["simulation"], corner), disable_reltol(config["simulation"]))
            for cell in cells}


def charge_swings(cell, pin, vdd):
    """(start, end) levels of the charge benches: a full swing on inputs, a small step at each rail on Z."""
    if cell.pins[pin].direction == "input":
        return [(0.0, vdd)]
    step = OUTPUT_STEP * vdd
    return [(0.0, step), (vdd, vdd - step), (0.0, vdd)]


def is_full_swing(start, end, vdd):
    return abs(end - start) > 2 * OUTPUT_STEP * vdd


def pin_jobs(cell, setting):
    """Charge and leakage decks of one cell. The ramp and settling time follow the corner's time scale,
    because the inner nodes of a cell at a low rung settle orders of magnitude more slowly."""
    scale = setting.corner.get("time_scale", 1.0)
    jobs = []
    for pin in [p.name for p in cell.pins.values()]:
        states = capacitance_states(cell, pin)
        for start, end in charge_swings(cell, pin, setting.vdd):
            half = cell.pins[pin].direction == "output" and is_full_swing(start, end, setting.vdd)
            parts = ("first", "second", "halffirst", "halfsecond") if half else ("first", "second")
            names = [f"q{part}{n}" for n in range(len(states)) for part in parts]
            names += [f"i{level}{n}" for n in range(len(states)) for level in ("start", "middle", "end")]
            jobs.append(Job(cell.name, f"capacitance {pin} from {start:g} V",
                            FixedRender(charge_deck(setting, pin, states, start, end, CHARGE_RAMP * scale,
                                                    CHARGE_SETTLE * scale, half)),
                            names, {"pin": pin, "direction": cell.pins[pin].direction, "states": states,
                                   "start": start, "end": end, "vdd": setting.vdd, "ramp": CHARGE_RAMP * scale,
                                   "settle": CHARGE_SETTLE * scale}))
    states = leakage_states(cell)
    jobs.append(Job(cell.name, "leakage", FixedRender(leakage_deck(setting, [s for _, s in states])),
                    [f"leakage{n}" for n in range(len(states))], {"when": [w for w, _ in states]}))
    return jobs


def without_leakage(values, count, ramp, settle):
    """The charges less the DC current that flows through the pin at each level (leakage of the off
    devices), which a low rung's long settling time would otherwise count as charge. During a ramp the
    current is taken as the mean of the two levels' currents."""
    corrected = dict(values)
    for n in range(count):
        start, middle, end = (values[f"i{level}{n}"] for level in ("start", "middle", "end"))
        corrected[f"qfirst{n}"] = values[f"qfirst{n}"] - (start + middle) / 2 * ramp - middle * settle
        corrected[f"qsecond{n}"] = values[f"qsecond{n}"] - (middle + end) / 2 * ramp - end * settle
        if f"qhalffirst{n}" in values:
            corrected[f"qhalffirst{n}"] = values[f"qhalffirst{n}"] - start * ramp / 2
            corrected[f"qhalfsecond{n}"] = values[f"qhalfsecond{n}"] - middle * ramp / 2
    return corrected


def charge_capacitance(values, count, start, end):
    """Per state: capacitance (F) over the first and the second ramp; a charge of the wrong sign is an error."""
    found = []
    for n in range(count):
        first = -values[f"qfirst{n}"] / (end - start)
        second = -values[f"qsecond{n}"] / (start - end)
        if first <= 0 or second <= 0:
            raise CharacteriseError(f"charge of the wrong sign in state {n}: {first:g} F, {second:g} F")
        found.append((first, second))
    return found


def input_capacitance(per_state):
    """Input pin: rise over the rising ramp, fall over the falling one, each the larger over side states."""
    rise = max(r for r, _ in per_state)
    fall = max(f for _, f in per_state)
    return {"rise_capacitance": rise / LOAD_UNIT, "fall_capacitance": fall / LOAD_UNIT,
            "capacitance": (rise + fall) / 2 / LOAD_UNIT}


def bus_loads(values, states, vdd):
    """Charge a disabled driver takes from its Z over each full-swing edge, and from the rail to the
    midpoint, per state of its inputs, as capacitance (pF). The charge deck ramps Z from 0 to VDD and back."""
    loads = []
    for n, state in enumerate(states):
        figures = {"rise_full": -values[f"qfirst{n}"] / vdd, "fall_full": values[f"qsecond{n}"] / vdd,
                   "rise_half": -values[f"qhalffirst{n}"] / (vdd / 2), "fall_half": values[f"qhalfsecond{n}"] / (vdd / 2)}
        wrong = [key for key, value in figures.items() if value <= 0]
        if wrong:
            raise CharacteriseError(f"charge of the wrong sign in state {n}: {', '.join(wrong)}")
        loads.append(dict({key: value / LOAD_UNIT for key, value in figures.items()}, state=state))
    return loads


DEFINITIONS = ("rail", "mean", "max")


def z_definition(config):
    definition = config["simulation"].get("z_capacitance", "rail")
    if definition not in DEFINITIONS:
        raise CharacteriseError(f"unknown z_capacitance definition {definition}; known: {', '.join(DEFINITIONS)}")
    return definition


def z_capacitances(rail, loads):
    """The Z pin capacitance under each definition: the driver-off Z node at the rails, and the mean
    and the largest of the full-swing charges over the states and both edges."""
    full = [entry[key] for entry in loads for key in ("rise_full", "fall_full")]
    return {"rail": rail, "mean": sum(full) / len(full), "max": max(full)}


def output_capacitance_at_rails(per_rail):
    """Three-state output: at each rail the smallest over driver-off states, then the larger rail.

    The smallest state is the one whose series device at that rail is off, so the value is the Z node
    itself. In the other state an inner stack node follows Z and adds its own charge.
    """
    return max(min((a + b) / 2 for a, b in per_state) for per_state in per_rail) / LOAD_UNIT


def pin_results(jobs, values, definition="rail"):
    pins = {}
    rails = {}
    leakage = None
    for job, result in zip(jobs, values):
        if job.what == "leakage":
            leakage = [{"when": when, "value": result[f"leakage{n}"] / 1e-9}
                       for n, when in enumerate(job.context["when"])]
            continue
        context = job.context
        result = without_leakage(result, len(context["states"]), context["ramp"], context["settle"])
        try:
            per_state = charge_capacitance(result, len(context["states"]), context["start"], context["end"])
        except CharacteriseError as error:
            raise CharacteriseError(f"{job.cell}/{context['pin']} from {context['start']:g} V: {error}") from None
        entry = pins.setdefault(context["pin"], {"direction": context["direction"], "states": context["states"],
                                                 "per_state_pf": {}})
        entry["per_state_pf"][f"{context['start']:g} to {context['end']:g}"] = [[a / LOAD_UNIT, b / LOAD_UNIT] for a, b in per_state]
        if context["direction"] == "output" and is_full_swing(context["start"], context["end"], context["vdd"]):
            try:
                entry["bus_load_pf"] = bus_loads(result, context["states"], context["vdd"])
            except CharacteriseError as error:
                raise CharacteriseError(f"{job.cell}/{context['pin']} full swing: {error}") from None
            continue
        rails.setdefault(context["pin"], []).append(per_state)
    for pin, entry in pins.items():
        if entry["direction"] == "input":
            entry.update(input_capacitance(rails[pin][0]))
            continue
        if "bus_load_pf" not in entry:
            raise CharacteriseError(f"{pin}: no full-swing charge bench")
        entry["definitions"] = z_capacitances(output_capacitance_at_rails(rails[pin]), entry["bus_load_pf"])
        entry["definition"] = definition
        entry["capacitance"] = entry["definitions"][definition]
    return pins, leakage


def external_loads(index_2, z_capacitance, convention="total"):
    """Index points (pF) and external capacitors (F) under the total-net-capacitance convention.

    The index is the total net capacitance, which holds the driver's own Z capacitance, so the bench
    places index minus C_Z. Points that leave less than 0.1 fF outside the cell are dropped. One point
    at C_Z + 0.5 fF takes their place unless a kept point already lies below it.
    """
    if convention == "external":
        return [(value, value * LOAD_UNIT) for value in index_2], []
    if convention != "total":
        raise CharacteriseError(f"unknown load index convention {convention}")
    points = []
    raised = []
    floor = z_capacitance + RAISED_LOAD_MARGIN / LOAD_UNIT
    for value in index_2:
        external = value * LOAD_UNIT - z_capacitance * LOAD_UNIT
        if external < SMALLEST_EXTERNAL_LOAD:
            raised.append(value)
            continue
        points.append((value, external))
    if raised and (not points or points[0][0] > floor):
        points.insert(0, (floor, RAISED_LOAD_MARGIN))
    return points, raised


def estimates(corner, load, slew):
    """Rough delay and output slew (s) for the window, from the corner's drive estimate."""
    estimate = corner["estimate"]
    rc = estimate["drive_kohm"] * 1e3 * load
    delay = estimate["intrinsic_ns"] * TIME_UNIT + rc + 0.5 * slew * TIME_UNIT
    return delay, 2.2 * rc + estimate["intrinsic_ns"] * TIME_UNIT


def bench_kind(edge):
    return "enable" if edge.hold is not None else "data"


def transition_job(cell, setting, edge, slew, loads, context):
    """One deck: one input slew across the given (index, external) loads."""
    ramp = ramp_times(setting.header.driver_waveform, slew)[-1] * TIME_UNIT
    intrinsic = setting.corner["estimate"]["intrinsic_ns"] * TIME_UNIT
    points = []
    for column, (_, external) in enumerate(loads):
        delay, output_slew = estimates(setting.corner, external, slew)
        start = edge_start(edge, setting.corner, EDGE_START, setting.hold_history)
        points.append(Point(column, external, window(start, ramp, delay, intrinsic, output_slew),
                            setting.count(bench_kind(edge))))
    names = [f"{kind}{p.index}" for p in points for kind in ("delay", "slew")]
    return Job(cell.name, f"{edge.name} slew {slew:g}", TransitionRender(setting, edge, slew, points), names,
               dict(context, slew=slew, loads=loads))


def kit_grids(cells, settings, capacitances, edges_of):
    """Every edge of every cell on the kit's axes, keyed by (cell, edge name)."""
    grids = {}
    for cell in cells:
        setting = settings[cell.name]
        for edge in edges_of(cell):
            shape = edge.arc.tables[edge.table_names[0]]
            loads, raised = external_loads(shape.index_2, capacitances[cell.name], setting.load_index)
            grids[(cell.name, edge.name)] = (cell, edge, Grid(list(shape.index_1), loads), raised)
    return grids


def refine_rounds(grids, fill, measure, kinds=("delay", "slew"), rounds=MAX_ROUNDS):
    """Fill every grid's missing rows, probe the grids not yet settled, and refine where a probe misses,
    for at most the given rounds; the last grid is probed once more.
    fill() simulates the missing rows; measure(keys, round) returns {key: {probe: (delay, slew)}}."""
    unverified = set(grids)
    for round_number in range(rounds + 1):
        fill()
        measured = measure(sorted(unverified), round_number + 1)
        for key in unverified:
            grids[key][2].misses = find_misses(grids[key][2], measured[key], kinds=kinds)
        if round_number == rounds:
            break
        unverified = {key for key in unverified if refine(grids[key][2])}
        if not unverified:
            break
    return grids


def fill_transitions(grids, settings, runner, label):
    """Simulate every missing row of the transition grids, one deck a row."""
    jobs = []
    for key, (cell, edge, grid, _) in grids.items():
        for slew in grid.missing_rows():
            loads = [load for load in grid.loads if (slew, load[0]) not in grid.delay]
            jobs.append(transition_job(cell, settings[cell.name], edge, slew, loads, {"key": key}))
    for job, result in zip(jobs, runner.run(jobs, f"{label} tables")):
        grid = grids[job.context["key"]][2]
        for column, (index, _) in enumerate(job.context["loads"]):
            grid.delay[(job.context["slew"], index)] = result[f"delay{column}"] / TIME_UNIT
            grid.slew[(job.context["slew"], index)] = result[f"slew{column}"] / TIME_UNIT


# Probes of one slew share a deck, at most this many loads to a deck: with the cell centres probed a slew
# midpoint carries up to one probe a load interval, and one long deck held the round's last worker. Eight
# against four took 0.96 of the CPU a table point and 0.97 of the wall time on einvp_2 and einvp_8 at
# tt_025C_1v80 (four workers each, run side by side, 2026-12-21).
PROBE_LOADS_PER_DECK = 8


def probe_jobs(grids, wanted, settings):
    """One deck for each slew of the wanted probes, {key: [(slew, index, axis, interval)]}, split so that no
    deck holds more than PROBE_LOADS_PER_DECK loads."""
    jobs = []
    for key, group in wanted.items():
        cell, edge, grid, _ = grids[key]
        by_slew = {}
        for probe in group:
            by_slew.setdefault(probe[0], []).append(probe)
        for slew, probes_at_slew in by_slew.items():
            for start in range(0, len(probes_at_slew), PROBE_LOADS_PER_DECK):
                chunk = probes_at_slew[start:start + PROBE_LOADS_PER_DECK]
                loads = [(probe[1], external_at(grid, probe[1])) for probe in chunk]
                jobs.append(transition_job(cell, settings[cell.name], edge, slew, loads,
                                           {"key": key, "probes": chunk}))
    return jobs


def measure_transitions(grids, wanted, settings, runner, label):
    """Delay and slew (ns) at the wanted probes, {key: [(slew, index, axis, interval)]} (probe_jobs)."""
    jobs = probe_jobs(grids, wanted, settings)
    measured = {key: {} for key in wanted}
    for job, result in zip(jobs, runner.run(jobs, label)):
        for column, probe in enumerate(job.context["probes"]):
            measured[job.context["key"]][probe] = (
                result[f"delay{column}"] / TIME_UNIT, result[f"slew{column}"] / TIME_UNIT)
    return measured


def remembered(known, wanted, simulate):
    """The value of every wanted probe, {key: {probe: value}}, simulating only the probes whose point (slew,
    index) no earlier round simulated. A probe's value depends on its point alone, while its interval number
    shifts as points join the axis, so known maps {key: {(slew, index): value}} and is kept across rounds."""
    fresh = {key: [probe for probe in group if probe[:2] not in known.setdefault(key, {})]
             for key, group in wanted.items()}
    for key, values in simulate(fresh).items():
        for probe, value in values.items():
            known[key][probe[:2]] = value
    return {key: {probe: known[key][probe[:2]] for probe in group} for key, group in wanted.items()}


def refine_transitions(grids, settings, runner, label, rounds=MAX_ROUNDS, select=False, watch=None):
    """select probes only the cell centres that the table's own estimate selects (ensub.selection);
    watch(round, {key: grid}, measured) sees every round's grids and probe values before refinement."""
    known = {}

    def wanted(key):
        grid = grids[key][2]
        return probes(grid, selected_centres(grid) if select else None)

    def measure(keys, round_number):
        found = remembered(known, {key: wanted(key) for key in keys},
                           lambda fresh: measure_transitions(grids, fresh, settings, runner,
                                                             f"{label} probes round {round_number}"))
        if watch is not None:
            watch(round_number, {key: grids[key][2] for key in keys}, found)
        return found

    return refine_rounds(grids, lambda: fill_transitions(grids, settings, runner, label), measure, rounds=rounds)


def build_grids(cells, settings, capacitances, runner, label, select=False, watch=None):
    """Simulate every arc edge on the kit grid, then refine where interpolation misses a probe. Since cell
    centres are probed, the kit corner takes caps of its own, set while every centre was probed (ensub.grids.KIT_MAX_ADDED): with six points in three rounds einvp_8's A to
    Z and enable fall still missed half the bound by 2.7 % at 1.29 to 1.5 ns and 16.5 to 31 fF (CI run at
    551af5f, 2026-12-21), so both arcs were left out at the kit corner; ensub.grids gives the caps."""
    grids = kit_grids(cells, settings, capacitances, edges)
    for _, _, grid, _ in grids.values():
        grid.max_added = KIT_MAX_ADDED
    return refine_transitions(grids, settings, runner, label, KIT_MAX_ROUNDS, select, watch)


def disable_job(cell, setting, edge, slews, load, context):
    """One deck: every given slew of a disable edge at one external load."""
    points = []
    for index, slew in enumerate(slews):
        ramp = ramp_times(setting.header.driver_waveform, slew)[-1] * TIME_UNIT
        delay, output_slew = estimates(setting.corner, load, slew)
        stop = window(EDGE_START, ramp, delay, setting.corner["estimate"]["intrinsic_ns"] * TIME_UNIT, output_slew)
        points.append(DisablePoint(index, slew, load, stop, setting.count("disable")))
    return Job(cell.name, f"{edge.name} slews {', '.join(f'{s:g}' for s in slews)}",
               DisableRender(setting, edge, points), [f"delay{p.index}" for p in points],
               dict(context, slews=slews, load=load))


def fill_disables(grids, settings, runner, label):
    jobs = []
    for key, (cell, edge, grid, _) in grids.items():
        slews = grid.missing_rows()
        if slews:
            jobs.append(disable_job(cell, settings[cell.name], edge, slews, grid.loads[0][1], {"key": key}))
    for job, result in zip(jobs, runner.run(jobs, f"{label} disable tables")):
        grid = grids[job.context["key"]][2]
        for n, slew in enumerate(job.context["slews"]):
            for index in grid.index_2():
                grid.delay[(slew, index)] = result[f"delay{n}"] / TIME_UNIT
                grid.slew[(slew, index)] = 0.0


def measure_disables(grids, wanted, settings, runner, label):
    """Disable delay (ns) at the wanted probes, one deck a grid, at the grid's first load."""
    jobs = []
    for key, group in wanted.items():
        if not group:
            continue
        cell, edge, grid, _ = grids[key]
        jobs.append(disable_job(cell, settings[cell.name], edge, [probe[0] for probe in group],
                                grid.loads[0][1], {"key": key, "probes": group}))
    measured = {key: {} for key in wanted}
    for job, result in zip(jobs, runner.run(jobs, label)):
        for n, probe in enumerate(job.context["probes"]):
            measured[job.context["key"]][probe] = (result[f"delay{n}"] / TIME_UNIT, None)
    return measured


def refine_disables(grids, settings, runner, label, rounds=MAX_ROUNDS):
    def measure(keys, round_number):
        return measure_disables(grids, {key: disable_probes(grids[key][2]) for key in keys}, settings, runner,
                                f"{label} disable probes round {round_number}")

    return refine_rounds(grids, lambda: fill_disables(grids, settings, runner, label), measure, kinds=("delay",),
                         rounds=rounds)


def build_disable_grids(cells, settings, capacitances, runner, label):
    """Disable rows at the smallest load, written across the load index, refined along the slew axis."""
    return refine_disables(kit_grids(cells, settings, capacitances, disable_edges), settings, runner, label)


# LADDER RUNGS

def extend_axes(data, disable, settings, runner, label, derate):
    """Extend every input pin's slew axis at the kit's ratio until it covers the largest output slew of
    the cell's own A to Z tables at the largest load. Each round fills the A to Z rows first, because
    slower inputs can give slower outputs. Returns {cell: reach} with whether it was covered."""
    combinational = {key: value for key, value in data.items() if value[1].arc.timing_type == "combinational"}
    ratios = {key: axis_ratio(grid.slews) for key, (_, _, grid, _) in list(data.items()) + list(disable.items())}
    reach = {}
    for round_number in range(MAX_EXTENSIONS + 1):
        fill_transitions(combinational, settings, runner, f"{label} A to Z round {round_number + 1}")
        reach = {}
        for (cell_name, _), (_, _, grid, _) in combinational.items():
            largest = grid.index_2()[-1]
            reach[cell_name] = max(reach.get(cell_name, 0.0), max(grid.slew[(s, largest)] * derate for s in grid.slews))
        grew = False
        for grids in (data, disable):
            for key, (cell, _, grid, _) in grids.items():
                extended = extended_slews(grid.slews, reach[cell.name], ratios[key])
                grew |= key in combinational and len(extended) > len(grid.slews)
                grid.slews = extended
        if not grew:
            return {cell: {"reach": value, "covered": True} for cell, value in reach.items()}
    return {cell: {"reach": value, "covered": False} for cell, value in reach.items()}


def pin_of(edge):
    return edge.arc.related_pin


def crossing_records(cell, edge, measured, misses, top=None, slews=None):
    """Every crossing probe with its verdict; a probe above top lies past a cut of its pin and is not judged.
    With slews (the axis the probes were placed on), a slew-axis probe is above top when its whole interval
    is, so a crossing in the interval that set the cut keeps its verdict."""
    missed = {(miss["slew"], miss["index"]) for miss in misses}
    records = []
    for probe, value in sorted(measured.items()):
        start = slews[probe[3]] if slews is not None and probe[2] == "slew" else probe[0]
        above = top is not None and start > top
        records.append({"cell": cell.name, "arc": edge.name, "pin": pin_of(edge), "slew": probe[0],
                        "index": probe[1], "axis": probe[2], "delay": value[0],
                        "verdict": "above the cut" if above else "miss" if probe[:2] in missed else "pass",
                        "missed": None if above else probe[:2] in missed})
    return records


def cut_pins(data, disable, measured):
    """Apply the crossing rule. A data or enable crossing that misses ends its pin's slew axis below the
    interval; a disable crossing that misses inside the kept axis leaves its arc out. Returns the cuts
    {(cell, pin): cut} and every crossing probe with its verdict."""
    cuts = {}
    found = []
    for key, (cell, edge, grid, _) in data.items():
        misses = crossing_misses(grid, {probe: value[0] for probe, value in measured[key].items()})
        found.append((cell, edge, key, misses, list(grid.slews)))
        for miss in misses:
            kept = highest_kept(grid.slews, miss)
            pin = (cell.name, pin_of(edge))
            rank = float("-inf") if kept is None else kept
            if pin not in cuts or rank < cuts[pin]["rank"]:
                cuts[pin] = {"kept": kept, "rank": rank, "arc": edge.name, "miss": miss, "top": grid.slews[-1]}
    # a data or enable crossing in an interval above its pin's cut lies in the range the cut removes
    crossings = []
    for cell, edge, key, misses, slews in found:
        cut = cuts.get((cell.name, pin_of(edge)))
        top = None if cut is None or cut["kept"] is None else cut["kept"]
        crossings += crossing_records(cell, edge, measured[key], misses, top, slews)
    for grids in (data, disable):
        for key, (cell, edge, grid, _) in grids.items():
            cut = cuts.get((cell.name, pin_of(edge)))
            if cut is None:
                continue
            if cut["kept"] is None or sum(s <= cut["kept"] for s in grid.slews) < 2:
                grid.misses = grid.misses + [dict(cut["miss"], kind="crossing below the second row")]
                continue
            grid.slews = [s for s in grid.slews if s <= cut["kept"]]
            # a refinement miss above the kept axis lies in the range the cut removes from the table
            grid.misses = [miss for miss in grid.misses if miss["slew"] <= cut["kept"]]
    for key, (cell, edge, grid, _) in disable.items():
        inside = {probe: value for probe, value in measured[key].items() if probe[0] <= grid.slews[-1]}
        misses = crossing_misses(grid, {probe: value[0] for probe, value in inside.items()})
        crossings += crossing_records(cell, edge, measured[key], misses, grid.slews[-1])
        grid.misses = grid.misses + misses
    return {pin: {k: v for k, v in cut.items() if k != "rank"} for pin, cut in cuts.items()}, crossings


def build_rung_grids(cells, settings, capacitances, runner, label, derate, select=False, watch=None):
    """Grids of a ladder rung: the kit's axes, each pin's slew axis extended, refinement, then a probe at
    every crossing and the cuts that follow from it."""
    data = kit_grids(cells, settings, capacitances, edges)
    disable = kit_grids(cells, settings, capacitances, disable_edges)
    for _, _, grid, _ in list(data.values()) + list(disable.values()):
        grid.max_added = RUNG_MAX_ADDED
    reach = extend_axes(data, disable, settings, runner, label, derate)
    refine_transitions(data, settings, runner, label, RUNG_MAX_ROUNDS, select, watch)
    refine_disables(disable, settings, runner, label, RUNG_MAX_ROUNDS)
    measured = measure_transitions(data, {key: crossing_probes(grid) for key, (_, _, grid, _) in data.items()},
                                   settings, runner, f"{label} crossing probes")
    measured.update(measure_disables(disable, {key: crossing_probes(grid, one_column=True)
                                               for key, (_, _, grid, _) in disable.items()},
                                     settings, runner, f"{label} disable crossing probes"))
    cuts, crossings = cut_pins(data, disable, measured)
    grids = dict(data)
    grids.update(disable)
    return grids, cuts, crossings, reach


def external_at(grid, index):
    """External capacitor at an index point; the offset to the index is the same on the whole axis."""
    known_index, external = grid.loads[-1]
    return external + (index - known_index) * LOAD_UNIT


def arc_results(grids, cell_name, derate):
    tables = {}
    for (name, _), (cell, edge, grid, raised) in grids.items():
        if name != cell_name:
            continue
        key = (edge.arc.related_pin, edge.arc.timing_type)
        entry = tables.setdefault(key, {
            "pin": edge.arc.pin, "related_pin": edge.arc.related_pin, "timing_type": edge.arc.timing_type,
            "timing_sense": edge.arc.timing_sense, "tables": {}, "raised": raised, "misses": {}})
        delay_name = edge.table_names[0]
        template = edge.arc.tables[delay_name].template
        entry["tables"][delay_name] = {"template": template, "index_1": grid.slews, "index_2": grid.index_2(),
                                       "values": grid.table(grid.delay)}
        if edge.disable:
            entry["tables"][f"{edge.output_edge}_transition"] = {"template": "scalar", "values": [[0.0]]}
        else:
            entry["tables"][edge.table_names[1]] = {
                "template": template, "index_1": grid.slews, "index_2": grid.index_2(),
                "values": [[v * derate for v in row] for row in grid.table(grid.slew)]}
        entry["misses"][edge.output_edge] = grid.misses
    return list(tables.values())


def characterise(kit, config, corner, header, cells, netlists, runner, results_folder, select=None, watch=None):
    """Results of every cell at one corner. select: whether refinement probes only the centres that
    ensub.selection chooses, by default as [refinement] selection gives for the corner's class; watch sees
    every probe round of the transition grids (refine_transitions)."""
    select = selection_on(config, corner) if select is None else select
    settings = settings_for(kit, config, corner, header, cells, netlists)
    definition = z_definition(config)
    first = {cell.name: pin_jobs(cell, settings[cell.name]) for cell in cells}
    flat = [job for cell in cells for job in first[cell.name]]
    values = runner.run(flat, f"{corner['name']} pins")
    position = 0
    summary = {}
    for cell in cells:
        count = len(first[cell.name])
        pins, leakage = pin_results(first[cell.name], values[position:position + count], definition)
        position += count
        summary[cell.name] = {"cell": cell.name, "corner": corner, "pins": pins, "leakage": leakage,
                              "inputs": inputs_of(cell), "netlist": str(netlists[cell.name])}
    capacitances = {cell.name: output_capacitance(summary[cell.name], cell) for cell in cells}
    derate = header.attributes["slew_derate_from_library"]
    if corner.get("rung"):
        grids, cuts, crossings, reach = build_rung_grids(cells, settings, capacitances, runner, corner["name"], derate,
                                                           select, watch)
        for cell in cells:
            summary[cell.name]["ladder"] = {
                "reach": reach[cell.name],
                "cuts": [dict(cut, pin=pin) for (name, pin), cut in sorted(cuts.items()) if name == cell.name],
                "crossings": [entry for entry in crossings if entry["cell"] == cell.name]}
    else:
        grids = build_grids(cells, settings, capacitances, runner, corner["name"], select, watch)
        grids.update(build_disable_grids(cells, settings, capacitances, runner, corner["name"]))
    for cell in cells:
        summary[cell.name]["arcs"] = arc_results(grids, cell.name, derate)
        path = Path(results_folder) / corner["name"] / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(summary[cell.name], indent=1))
    return summary


def output_capacitance(summary, cell):
    outputs = [p.name for p in cell.pins.values() if p.direction == "output"]
    return summary["pins"][outputs[0]]["capacitance"]
