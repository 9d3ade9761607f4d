import json

from . import devices, ladder
from .arcs import disable_edges, edges
from .characterise import (extend_axes, fill_disables, fill_transitions, kit_grids, output_capacitance, pin_jobs,
                           pin_results, settings_for, z_definition)
from .grids import axis_ratio, crossing_probes
from .kit import KitError
from .outputs import report_path
from .runner import Runner

CELLS = ("sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvn_1")
SUPPLIES = (0.50, 0.40, 0.35)


def survey_grids(cells, settings, capacitances):
    """Every arc edge at the smallest and largest index load, on the kit's slew axis from its first point."""
    data = kit_grids(cells, settings, capacitances, edges)
    disable = kit_grids(cells, settings, capacitances, disable_edges)
    for _, _, grid, _ in list(data.values()) + list(disable.values()):
        ratio = axis_ratio(grid.slews)
        grid.slews = [grid.slews[0], float(f"{grid.slews[0] * ratio:.6g}")]
        grid.loads = [grid.loads[0], grid.loads[-1]]
    return data, disable


def sign_changes(grid, one_column):
    """Each interval where the delay changes sign: the load, the interval's slews and delays, and the
    linearly interpolated zero."""
    found = []
    for zero, index, axis, interval in crossing_probes(grid, one_column):
        if axis != "slew":
            continue
        low, high = grid.slews[interval], grid.slews[interval + 1]
        found.append({"index": index, "slews": [low, high], "delays": [grid.delay[(low, index)], grid.delay[(high, index)]],
                      "zero": zero})
    return found


def run_rung(project, vdd, header, cells, netlists, runner, on_currents):
    corner = ladder.rung_corner(project.config, vdd, project.kit_corner(), on_currents, project.device_figures()[1])
    settings = settings_for(project.kit, project.config, corner, header, cells, netlists)
    capacitances = {}
    for cell in cells:
        jobs = pin_jobs(cell, settings[cell.name])
        pins, _ = pin_results(jobs, runner.run(jobs, f"survey {corner['name']} {cell.name} pins"),
                              z_definition(project.config))
        capacitances[cell.name] = output_capacitance({"pins": pins}, cell)
    data, disable = survey_grids(cells, settings, capacitances)
    derate = header.attributes["slew_derate_from_library"]
    reach = extend_axes(data, disable, settings, runner, f"survey {corner['name']}", derate)
    fill_transitions(data, settings, runner, f"survey {corner['name']}")
    fill_disables(disable, settings, runner, f"survey {corner['name']}")
    rows = []
    for grids, one_column in ((data, False), (disable, True)):
        for (cell_name, _), (_, edge, grid, _) in grids.items():
            loads = grid.index_2()[:1] if one_column else grid.index_2()
            rows.append({"corner": corner["name"], "cell": cell_name, "arc": edge.name,
                         "slews": [grid.slews[0], grid.slews[-1]], "points": len(grid.slews),
                         "reach": reach[cell_name]["reach"],
                         "delays": {f"{index:g}": [grid.delay[(grid.slews[0], index)], grid.delay[(grid.slews[-1], index)]]
                                    for index in loads},
                         "changes": sign_changes(grid, one_column)})
    return rows


def table(rows):
    lines = ["| rung | cell | arc | slews (ns) | load (fF) | delay at first and last slew (ns) | sign changes |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        for index, (first, last) in row["delays"].items():
            changes = [c for c in row["changes"] if f"{c['index']:g}" == index]
            text = "; ".join(f"{c['delays'][0]:.4g} ns at {c['slews'][0]:.4g} ns to {c['delays'][1]:.4g} ns at "
                             f"{c['slews'][1]:.4g} ns, zero near {c['zero']:.4g} ns" for c in changes) or "none"
            lines.append(f"| {row['corner']} | {row['cell'].split('__')[-1]} | {row['arc']} "
                         f"| {row['slews'][0]:g} to {row['slews'][1]:.4g} | {float(index) * 1000:.3g} "
                         f"| {first:.4g}, {last:.4g} | {text} |")
    return "\n".join(lines)


def main(project, arguments):
    folder = project.build / "survey"
    output = report_path(getattr(arguments, "output", None), project.build, "survey.md", None, folder="survey")
    header, all_cells = project.kit_cells()
    cells = [cell for cell in all_cells if cell.name in CELLS]
    if len(cells) != len(CELLS):
        raise KitError(f"the survey needs {', '.join(CELLS)} in the configuration")
    netlists = project.netlists(cells)
    measured = devices.read(project.devices_path())
    on_currents = {name: entry["on_current"] for name, entry in measured.items() if name in devices.DEVICES}
    runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
    rows = []
    for vdd in SUPPLIES:
        rows += run_rung(project, vdd, header, cells, netlists, runner, on_currents)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "survey.json").write_text(json.dumps(rows, indent=1))
    output.write_text(table(rows) + "\n")
    print(table(rows))
    print(f"wrote {output}")
    return True
