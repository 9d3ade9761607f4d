import json

from ..arcs import edges
from ..characterise import external_loads, settings_for, transition_job
from ..extract import VARIANTS, ExtractError, extract_cell
from ..kit import KitError
from ..libread import LibraryError, read_library
from ..nets import NetlistError, Nets
from ..resistance import (ResistanceError, dc_deck, dc_resistance, lumped_netlist, net_resistors, nodal_resistance,
                          output_stack)
from ..runner import TIME_UNIT, Runner, RunError
from ..spice import SpiceError, run_deck
from .common import CheckError, Comparison, summarise, write_report

NAME = "resistance"
CELL = "sky130_fd_sc_hd__ebufn_8"
RELATED_PIN = "A"
EDGE = "rise"
SLEW = 0.05313      # ns
INDEX = 0.3906      # pF, total net capacitance
AGREE_PCT = 25.0    # lumped slew increase against the extracted network's
DC_PCT = 0.5        # nodal resistance against the DC deck of its net
STACK = ("Z", "VPWR", "pfet")


def stage_checks(text, folder):
    """Nodal resistance of each pull-up stage, each against an ngspice DC run of its net."""
    nets = Nets(text, CELL)
    resistances = {}
    comparisons = []
    for stage in output_stack(text, *STACK, source=CELL):
        resistors = net_resistors(nets, stage.net)
        computed = nodal_resistance(resistors, stage.inward, stage.outward)
        deck, alias = dc_deck(resistors, stage.inward, stage.outward)
        values = run_deck(deck, folder / f"dc-{stage.net.strip('#')}")
        measured = dc_resistance(values, alias, stage.inward, stage.outward)
        resistances[stage.net] = computed
        comparisons.append(Comparison(f"{CELL} nodal resistance of {stage.net} ({len(resistors)} resistors, "
                                      f"{len(stage.inward)} to {len(stage.outward)} terminals), ohm",
                                      computed, measured, abs(measured) * DC_PCT / 100.0))
    return resistances, comparisons


def find_edge(cell):
    for edge in edges(cell):
        if (edge.arc.related_pin == RELATED_PIN and edge.output_edge == EDGE
                and edge.arc.timing_type == "combinational"):
            return edge
    raise CheckError(f"{cell.name} has no {RELATED_PIN} to Z {EDGE} edge")


def slews(project, header, cell, netlists, z_capacitance):
    """Output slew (ps) at the point for each named netlist."""
    corner = project.kit_corner()
    edge = find_edge(cell)
    loads, _ = external_loads([INDEX], z_capacitance, project.config["simulation"].get("load_index", "total"))
    if not loads or loads[0][0] != INDEX:
        raise CheckError(f"index {INDEX} pF leaves no external load beside Z")
    runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
    jobs = []
    for name, path in netlists.items():
        setting = settings_for(project.kit, project.config, dict(corner, time_scale=1.0), header, [cell],
                               {cell.name: path})[cell.name]
        jobs.append(transition_job(cell, setting, edge, SLEW, loads, {"netlist": name}))
    values = runner.run(jobs, "resistance point")
    return {job.context["netlist"]: value["slew0"] / TIME_UNIT * 1000.0 for job, value in zip(jobs, values)}


def slew_comparison(measured, parasitics, resistances):
    """The lumped netlist's slew increase over C-only against the extracted network's (ps)."""
    missing = {"c", "chosen", "lumped"} - set(measured)
    if missing:
        raise CheckError(f"no slew from the {', '.join(sorted(missing))} netlist")
    chosen_rise = measured["chosen"] - measured["c"]
    lumped_rise = measured["lumped"] - measured["c"]
    if chosen_rise <= 0:
        raise CheckError(f"the {parasitics} netlist is not slower than the C-only one "
                         f"({measured['chosen']:.1f} against {measured['c']:.1f} ps)")
    lumped = " + ".join(f"{net} {ohms:.1f}" for net, ohms in resistances.items())
    return Comparison(f"{CELL} {RELATED_PIN}-Z {EDGE} slew increase over C-only at {SLEW} ns and {INDEX} pF, "
                      f"lumped {lumped} ohm against {parasitics} (ps)",
                      lumped_rise, chosen_rise, chosen_rise * AGREE_PCT / 100.0)


def main(project, arguments):
    failures, comparisons = [], []
    figures = {}
    folder = project.checks / NAME
    try:
        parasitics = project.config["extract"]["parasitics"]
        if VARIANTS.get(parasitics) is None:
            raise CheckError(f"the configured netlists ({parasitics}) carry no resistance to check")
        header, cells = project.kit_cells()
        cell = [cell for cell in cells if cell.name == CELL]
        if not cell:
            raise CheckError(f"{CELL} is not in the configuration")
        chosen = project.netlist(CELL)
        if not chosen.is_file():
            raise CheckError(f"missing: {chosen}")
        resistances, found = stage_checks(chosen.read_text(), folder)
        comparisons += found
        plain = extract_cell(project.kit, CELL, folder / "c", "c")
        lumped = folder / "lumped" / f"{CELL}.spice"
        lumped.parent.mkdir(parents=True, exist_ok=True)
        lumped.write_text(lumped_netlist(plain.read_text(), *STACK, resistances, source=str(plain)))
        library = read_library(project.library(project.kit_corner()))
        z_capacitance = library.get(CELL, {}).get("pins", {}).get("Z")
        if z_capacitance is None:
            raise CheckError(f"no Z capacitance of {CELL} in the library")
        measured = slews(project, header, cell[0], {"c": plain, "chosen": chosen, "lumped": lumped}, z_capacitance)
        comparisons.append(slew_comparison(measured, parasitics, resistances))
        figures = {"resistances_ohm": resistances, "slews_ps": measured}
    except (CheckError, ExtractError, KitError, LibraryError, NetlistError, ResistanceError, RunError,
            SpiceError) as error:
        failures.append(str(error))
    write_report(folder.parent / f"{NAME}.json", NAME, comparisons, failures)
    (folder.parent / f"{NAME}-figures.json").write_text(json.dumps(figures, indent=1))
    for comparison in comparisons:
        print(f"check {NAME}: {comparison.what}: {comparison.model:.2f} against {comparison.reference:.2f}")
    if figures:
        print(f"check {NAME}: slews " + ", ".join(f"{name} {value:.1f} ps" for name, value in figures["slews_ps"].items()))
    return summarise(f"check {NAME}", comparisons, failures)
