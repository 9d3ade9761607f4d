"""ensub check paths: whole timed paths of the mapped design (the one that the library's cells call for)
in OpenSTA against ngspice on the chain of extracted cells, on every library of the configuration; the SDF
round trip; one path's arcs summed from the Liberty tables; bus paths of every cell beside disabled copies
of itself."""
import json
import math
import struct
from dataclasses import asdict, dataclass

from ..bus import (COUNTS, ROW_PREFIX, SETTING as BUS_SETTING, bus_cases, bus_netlist, describe, driver_pins, failed,
                   judge, verilog)
from ..busstage import (CASES as STAGE_CASES, DRIVE_EDGE, DRIVE_RESISTANCE, RELEASE, TAKEOVER, WIRE, StageResult,
                        load_pin_capacitance, spice_values, stage_job, stage_netlist, sta_values)
from ..extract import ExtractError
from ..kit import KitError
from ..libread import LibraryError, read_library
from ..outputs import report_path
from ..pending import PENDING, gives_figure, read_pending
from ..paths import (BOUND_PCT, SDF_ARRIVAL_PS, SUM_PCT, PathError, PathResult, Setting, arc_sum, case_problems,
                     design_paths, disabled_arcs, parse_annotation, parse_sta, path_jobs, run_sta, worst_path)
from ..runner import TIME_UNIT, Runner, RunError
from ..spice import SpiceError
from ..synth import DESIGNS, MappingError, map_design
from .common import CheckError

NAME = "check paths"
SUM_PATH = "data"


def enable_pins(library):
    pins = {}
    for cell, data in library.items():
        pins[cell] = {t["related_pin"] for t in data["timings"]
                      if t["timing_type"] in ("three_state_enable", "three_state_disable")}
    return pins


SDF_ROW = "ensub:sdf-arrival:"
RESOLUTION = "resolution"   # SDF_ROW + CORNER/resolution: the corner's arrivals that OpenSTA cannot resolve to the bound


@dataclass
class SdfJudgement:
    key: str
    verdict: str     # pass, listed miss, miss, below resolution, row without a figure, row without a miss,
                     # row without an arrival, resolution without a row
    moved_ps: float = None
    before_ps: float = None
    after_ps: float = None
    spacing_ps: float = None


def as_float32(value):
    """The 32-bit float nearest to a value: OpenSTA prints its arrivals with six decimals, enough to recover
    the float it holds."""
    return struct.unpack("f", struct.pack("f", value))[0]


def float32_spacing_ps(arrival_ns):
    """The spacing of 32-bit floats at an arrival in ns, in ps. OpenSTA holds delays and arrivals as 32-bit
    floats, and write_sdf prints a delay that read_sdf rounds to one again, so an arrival can come back one
    spacing away; from 8192 ns up the spacing is larger than SDF_ARRIVAL_PS."""
    if arrival_ns == 0:
        return 0.0
    _, exponent = math.frexp(abs(arrival_ns))
    return 2.0 ** (exponent - 24) * 1000.0


def sdf_check(written, back, annotation, setting, cases):
    """Each case's arrival before and after read_sdf (ns), and the unannotated arcs other than three-state
    ones as problems."""
    arrivals = [{"case": case.name, "before": written[("open", case.name)].arrival,
                 "after": back[("open", case.name)].arrival} for case in cases]
    problems = []
    if annotation.other:
        problems.append(f"{setting.name}: arcs not annotated from the SDF: {', '.join(annotation.other)}")
    return arrivals, problems


def sdf_key(corner, setting, case):
    return f"{SDF_ROW}{corner}/{setting}/{case}"


def judge_sdf(sdfs, rows):
    """Each arrival of the SDF round trip against SDF_ARRIVAL_PS. A move beyond it is a listed miss when a
    row with a figure names it, a row whose arrival stays within it is an error, and so is a row of a
    checked corner that names no arrival; rows of corners that were not checked are left alone.

    Where one 32-bit float spacing of the arrival exceeds the bound, the bound cannot be resolved: a move of
    at most one spacing is 'below resolution', which the corner's row CORNER/resolution must list with its
    figure, and a larger move is judged as a miss. The corner row is an error where no arrival of its checked
    corner lies beyond resolution."""
    checked = {sdf["corner"] for sdf in sdfs}
    listed = {row.key: row for row in rows if row.key.startswith(SDF_ROW)}
    judgements = []
    unresolved = {}
    for sdf in sdfs:
        for arrival in sdf["arrivals"]:
            key = sdf_key(sdf["corner"], sdf["setting"], arrival["case"])
            moved = abs(arrival["after"] - arrival["before"]) * 1000
            before, after = as_float32(arrival["before"]), as_float32(arrival["after"])
            spacing = float32_spacing_ps(max(abs(before), abs(after)))
            if moved <= SDF_ARRIVAL_PS:
                verdict = "row without a miss" if key in listed else "pass"
            elif spacing > SDF_ARRIVAL_PS and abs(after - before) * 1000 <= spacing and key not in listed:
                verdict = "below resolution"
            elif key not in listed:
                verdict = "miss"
            else:
                verdict = "listed miss" if gives_figure(listed[key].reason) else "row without a figure"
            if spacing > SDF_ARRIVAL_PS:
                unresolved.setdefault(sdf["corner"], []).append(key)
            judgements.append(SdfJudgement(key, verdict, moved, arrival["before"] * 1000, arrival["after"] * 1000,
                                           spacing))
    for corner in sorted(checked):
        key = f"{SDF_ROW}{corner}/{RESOLUTION}"
        if corner in unresolved and key not in listed:
            judgements.append(SdfJudgement(key, "resolution without a row"))
        elif corner in unresolved and not gives_figure(listed[key].reason):
            judgements.append(SdfJudgement(key, "row without a figure"))
        elif corner not in unresolved and key in listed:
            judgements.append(SdfJudgement(key, "row without a miss"))
    seen = {judgement.key for judgement in judgements} | {f"{SDF_ROW}{corner}/{RESOLUTION}" for corner in unresolved}
    judgements += [SdfJudgement(key, "row without an arrival") for key in sorted(listed)
                   if key not in seen and key[len(SDF_ROW):].split("/")[0] in checked]
    return judgements


def describe_sdf(judgement):
    if judgement.moved_ps is None:
        return f"{judgement.key}: {judgement.verdict}"
    return (f"{judgement.key}: {judgement.verdict}, moved {judgement.moved_ps:.2f} ps ({judgement.before_ps:.2f} ps "
            f"before read_sdf, {judgement.after_ps:.2f} ps after, bound {SDF_ARRIVAL_PS:g} ps, one 32-bit float "
            f"spacing {judgement.spacing_ps:.3g} ps)")


def sum_check(library, netlist, sta, setting, cases, corner):
    """The data path's arrival against the sum of its arcs from the Liberty tables."""
    rows = []
    problems = []
    summed = [case for case in cases if case.path == SUM_PATH]
    if not summed:
        raise PathError(f"{netlist.module} has no {SUM_PATH} case to sum")
    for case in summed:
        path = sta[("cased", case.name)]
        total, stages = arc_sum(library, netlist, path, case.start_edge)
        error = (total - path.arrival) / path.arrival * 100
        rows.append({"corner": corner, "case": case.name, "setting": setting.name, "sum": total, "sta": path.arrival,
                     "error_pct": error, "stages": stages})
        if abs(error) > SUM_PCT:
            problems.append(f"{setting.name} {case.name}: sum of arcs {total * 1000:.2f} ps, "
                            f"sta {path.arrival * 1000:.2f} ps ({error:+.2f} %)")
    return rows, problems


def corner_paths(project, corner, header, netlists, runner, library, pins, cells):
    """The design that the corner's library calls for, mapped and timed. Returns the results, the sum
    rows, the SDF rows, the problems and the design used (a row for the report)."""
    library_path = project.library(corner)
    mapping = map_design(library_path, project.build / "mapping" / corner["name"], library)
    top = mapping.design.top
    timed = design_paths(top)
    cases = timed.cases
    problems = [problem for case in cases for problem in case_problems(mapping.netlist, case, pins)]
    if problems:
        raise PathError(f"the cases of {top} do not fit its mapped netlist: " + "; ".join(problems))
    used = {"corner": corner["name"], "design": f"synth/{mapping.design.source.name}", "top": top,
            "counts": mapping.counts, "paths": timed.paths}
    folder = project.build / "paths" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    disabled = {case.name: disabled_arcs(mapping.netlist, cells, case.held) for case in cases}
    results, sums, sdfs = [], [], []
    for setting in timed.settings:
        sdf = folder / f"{top}.{setting.name}.sdf"
        written = parse_sta(run_sta("write", library_path, mapping.netlist_path, top, setting, cases, sdf,
                                    folder / f"sta-write.{setting.name}.log", disabled), cases, ("cased", "open"))
        read_output = run_sta("read", library_path, mapping.netlist_path, top, setting, cases, sdf,
                              folder / f"sta-read.{setting.name}.log")
        back = parse_sta(read_output, cases, ("open",))
        annotation = parse_annotation(read_output, mapping.netlist, enable_pins(library))
        arrivals, sdf_problems = sdf_check(written, back, annotation, setting, cases)
        problems += sdf_problems
        sdfs.append(dict(asdict(annotation), corner=corner["name"], setting=setting.name, sdf=str(sdf),
                         arrivals=arrivals))
        rows, sum_problems = sum_check(library, mapping.netlist, written, setting, cases, corner["name"])
        sums += rows
        problems += sum_problems
        kit = None
        if corner["name"] in project.kit.liberty_name:
            kit = parse_sta(run_sta("time", project.kit.liberty, mapping.netlist_path, top, setting, cases, None,
                                    folder / f"sta-kit.{setting.name}.log", disabled), cases, ("cased",))
        jobs = path_jobs(project.kit, project.config, corner, header, mapping.netlist, netlists, setting, written,
                         cases)
        values = runner.run(jobs, f"{corner['name']} paths {setting.name}")
        for case, job, value in zip(cases, jobs, values):
            results.append(PathResult(
                corner["name"], setting.name, case, written[("cased", case.name)].arrival, value["arrival"] / TIME_UNIT,
                kit[("cased", case.name)].arrival if kit else None,
                {name: value[name] / TIME_UNIT for name in job.names if name != "arrival"}))
    return results, sums, sdfs, problems, used


def corner_bus(project, corner, header, cells, netlists, runner, library):
    """Every configured cell as a bus driver with one and with three disabled copies on its net."""
    library_path = project.library(corner)
    folder = project.build / "paths" / corner["name"] / "bus"
    folder.mkdir(parents=True, exist_ok=True)
    timed = []
    problems = []
    for cell in cells:
        for count in COUNTS:
            try:
                netlist = bus_netlist(cell, count, library)
                path = folder / f"{netlist.module}.v"
                path.write_text(verilog(netlist))
                cases = bus_cases(cell, count)
                disabled = {case.name: disabled_arcs(netlist, cells, case.held) for case in cases}
                sta = parse_sta(run_sta("time", library_path, path, netlist.module, BUS_SETTING, cases, None,
                                        folder / f"sta.{netlist.module}.log", disabled), cases, ("cased",))
                kit = None
                if corner["name"] in project.kit.liberty_name:
                    kit = parse_sta(run_sta("time", project.kit.liberty, path, netlist.module, BUS_SETTING, cases,
                                            None, folder / f"sta-kit.{netlist.module}.log", disabled), cases,
                                    ("cased",))
                jobs = path_jobs(project.kit, project.config, corner, header, netlist, netlists, BUS_SETTING, sta,
                                 cases)
            except PathError as error:
                problems.append(f"{cell.name} with {count} disabled: {str(error)[:300]}")
                continue
            timed.append((cases, jobs, sta, kit))
    values = runner.run([job for _, jobs, _, _ in timed for job in jobs], f"{corner['name']} bus paths")
    results = []
    position = 0
    for cases, jobs, sta, kit in timed:
        for case, job in zip(cases, jobs):
            value = values[position]
            position += 1
            path = sta[("cased", case.name)]
            if case.end not in path.nets:
                raise PathError(f"{case.name}: sta reported no capacitance for {case.end}")
            results.append(PathResult(
                corner["name"], BUS_SETTING.name, case, path.arrival, value["arrival"] / TIME_UNIT,
                kit[("cased", case.name)].arrival if kit else None,
                {name: value[name] / TIME_UNIT for name in job.names if name != "arrival"}, path.nets[case.end]))
    return results, problems


def corner_stages(project, corner, header, cells, netlists, runner, library):
    """The bus stages of busstage.CASES: ngspice first, then OpenSTA at the input slew that ngspice
    measured at the start pin, on the written library and on the kit's."""
    library_path = project.library(corner)
    folder = project.build / "paths" / corner["name"] / "stage"
    folder.mkdir(parents=True, exist_ok=True)
    by_name = {cell.name: cell for cell in cells}
    stages = [stage_netlist(case, by_name, library) for case in STAGE_CASES]
    jobs = [stage_job(project.kit, project.config, corner, header, stage, netlists) for stage in stages]
    values = runner.run(jobs, f"{corner['name']} bus stages")
    receiver_load = load_pin_capacitance(project.kit) + WIRE / 1e-12
    results = []
    for stage, job, value in zip(stages, jobs, values):
        spice = spice_values(value, job.names)
        path = folder / f"{stage.netlist.module}.v"
        path.write_text(verilog(stage.netlist))
        setting = Setting("stage", spice["s_in"], (("out", receiver_load),))
        cases = [stage.sta_case]
        disabled = {stage.sta_case.name: disabled_arcs(stage.netlist, cells, stage.sta_case.held)}
        timed = {}
        libraries = [("ours", library_path)]
        if corner["name"] in project.kit.liberty_name:
            libraries.append(("kit", project.kit.liberty))
        for tag, liberty in libraries:
            output = run_sta("time", liberty, path, stage.netlist.module, setting, cases, None,
                             folder / f"sta-{tag}.{stage.netlist.module}.log", disabled, (("bus", WIRE / 1e-12),))
            sta = parse_sta(output, cases, ("cased",))[("cased", stage.sta_case.name)]
            timed[tag] = sta_values(sta, stage.sta_case.start)
        results.append(StageResult(corner["name"], stage.case, spice, timed["ours"], timed.get("kit")))
    return results


def table(results):
    lines = ["| corner | setting | path | start | end | STA (ps) | ngspice (ps) | error | STA on the kit's library (ps) "
             "| its error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        if r.kit is None:
            kit = "| not run | |"
        else:
            kit = f"| {r.kit * 1000:.1f} | {(r.kit - r.spice) / r.spice * 100:+.1f} % |"
        lines.append(f"| {r.corner} | {r.setting} | {r.case.path} | {r.case.start} {r.case.start_edge} "
                     f"| {r.case.end} {r.case.end_edge} | {r.sta * 1000:.1f} | {r.spice * 1000:.1f} "
                     f"| {r.error_pct:+.1f} % {kit}")
    return "\n".join(lines)


def settings_text(settings):
    return "; ".join(f"{s.name}: input slew {s.input_slew * 1000:g} ps, loads "
                     + ", ".join(f"{port} {load * 1000:g} fF" for port, load in s.loads) for s in settings)


def design_section(designs):
    """Which design each corner mapped, and the paths and settings of every design used."""
    lines = ["| corner | design | mapped cells |", "|---|---|---|"]
    for used in designs:
        cells = ", ".join(f"{count} {name.split('__')[-1]}" for name, count in sorted(used["counts"].items()))
        lines.append(f"| {used['corner']} | {used['design']} | {cells} |")
    for design in dict.fromkeys(used["design"] for used in designs):
        used = next(item for item in designs if item["design"] == design)
        timed = design_paths(used["top"])
        lines += ["", f"Paths of {design}:"]
        lines += [f"- {name}: {text}" for name, text in timed.paths.items()]
        lines += ["", f"Settings of {design}: {settings_text(timed.settings)}."]
    return "\n".join(lines)


def report(run, results, sums, sdfs, designs, sdf_judgements=()):
    choices = "\n".join(f"- synth/{design.source.name}: "
                         + ", ".join(name.split("__")[-1] for name in sorted(design.cells)) for design in DESIGNS)
    top = worst_path(results)
    sum_lines = "\n".join(f"| {row['corner']} | {row['setting']} | {row['case']} | {row['sum'] * 1000:.2f} "
                          f"| {row['sta'] * 1000:.2f} | {row['error_pct']:+.3f} % |" for row in sums)
    sdf_lines = "\n".join(f"| {s['corner']} | {s['setting']} | {s['total']} | {s['annotated']} | {s['three_state']} "
                          f"| {len(s['other'])} |" for s in sdfs)
    moved = [j for j in sdf_judgements if j.verdict != "pass"]
    sdf_moves = ("\nArrivals that moved further than the bound:\n\n" + "\n".join(f"- {describe_sdf(j)}" for j in moved)
                 + "\n") if moved else ""
    return f"""# Whole timed paths

Written by `ensub check paths`. Run: {run}.

Yosys (synth/map.tcl) maps onto each library the design whose cells are exactly the library's:
{choices}

OpenSTA (sta/paths.tcl) times each case in max analysis (min analysis is not run), with set_case_analysis
on the held inputs, set_input_transition on every input and set_load on the outputs. ngspice simulates the whole mapped design, every cell from its
Magic netlist, with the same held inputs, loads and input slew (the kit's driver waveform). Arrival runs
from 50 % of the start port to 50 % of the end port; error is STA minus ngspice over ngspice; the bound is
{BOUND_PCT:g} % per path. The last two columns time the same netlist with the kit's own Liberty at the kit
corner, for comparison only: no bound is set on them.

## Designs

{design_section(designs)}

## Paths

{table(results)}

Largest error: {top.error_pct:+.1f} % ({top.corner} {top.setting} {top.case.name}).

## Sum of arcs

The {SUM_PATH} path's arrival against the sum of its arcs, each read from the library's own tables by
ensub.interp at the slew and net capacitance that OpenSTA reports at its pins, the edge carried from arc to
arc by each arc's timing_sense (bound {SUM_PCT:g} %).

| corner | setting | case | sum (ps) | STA (ps) | difference |
|---|---|---|---|---|---|
{sum_lines}

## SDF

OpenSTA writes the SDF (write_sdf) and a second OpenSTA run reads it back (read_sdf); every arrival must
stay within {SDF_ARRIVAL_PS:g} ps, and an arrival that moves further stands in signoff/pending under
{SDF_ROW}CORNER/SETTING/CASE with its figure. OpenSTA holds delays and arrivals as 32-bit floats, whose
spacing exceeds {SDF_ARRIVAL_PS:g} ps from 8192 ns up; there a move of up to one spacing is below the tool's
resolution, and the corner's row {SDF_ROW}CORNER/{RESOLUTION} lists it, while a larger move is a miss.
OpenSTA 3.1.0 writes each three-state arc as an IOPATH with two values,
which read_sdf does not annotate onto the three_state_enable and three_state_disable arcs; those arcs are
counted here and listed in signoff/pending.

| corner | setting | cell arcs | annotated | three-state, not annotated | other, not annotated |
|---|---|---|---|---|---|
{sdf_lines}
{sdf_moves}"""


def bus_table(results, judgements):
    lines = ["| corner | cell | disabled drivers | their A | bus edge | net in STA (fF) | STA (ps) | ngspice (ps) "
             "| error | STA on the kit's library (ps) | its error | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r, judgement in zip(results, judgements):
        cell, count, state = r.case.path.split("/")
        kit = "| not run | " if r.kit is None else f"| {r.kit * 1000:.1f} | {(r.kit - r.spice) / r.spice * 100:+.1f} % "
        lines.append(f"| {r.corner} | {cell} | {count[:-3]} | {state[1:]} | {r.case.end_edge} "
                     f"| {r.net_capacitance * 1000:.2f} | {r.sta * 1000:.1f} | {r.spice * 1000:.1f} "
                     f"| {r.error_pct:+.1f} % {kit}| {judgement.verdict} |")
    return "\n".join(lines)


def bus_section(bus, judgements):
    if not bus:
        return ""
    top = worst_path(bus)
    misses = [j for j in judgements if j.verdict in ("listed miss", "miss")]
    return f"""
## Bus paths

Each cell drives a bus net z from A with its enable on, beside {" or ".join(str(c) for c in COUNTS)} disabled copies of the
same cell whose A is held at 0 or at 1. The input slew is {BUS_SETTING.input_slew * 1000:g} ps and z carries
{BUS_SETTING.loads[0][1] * 1000:g} fF. OpenSTA sums every driver's Z pin capacitance on z; ngspice runs the extracted
netlist of every driver. The bound is {BOUND_PCT:g} % per case. A miss stands in signoff/pending under
ensub:bus:CORNER/CELL/Noff/Astate/EDGE.

{bus_table(bus, judgements)}

Largest error: {top.error_pct:+.1f} % ({top.corner} {top.case.name}); {len(misses)} of {len(bus)} cases miss the bound.
"""


def stage_table(results, judgements):
    lines = ["| case | receiver | input slew (ps) | stage onto the bus, ngspice / STA (ps) "
             "| bus slew, ngspice / STA (ps) | path, ngspice / STA (ps) | error | STA on the kit's library (ps) "
             "| its error | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r, judgement in zip(results, judgements):
        spice, sta = r.spice, r.sta
        if r.kit is None:
            kit = "| not run | "
        else:
            kit = f"| {r.kit['path'] * 1000:.1f} | {(r.kit['path'] - r.spice_path) / r.spice_path * 100:+.1f} % "
        lines.append(f"| {r.case.path} {r.case.bus_edge} | {r.case.receiver} | {spice['s_in'] * 1000:.1f} "
                     f"| {r.spice_stage * 1000:.1f} / {sta['stage'] * 1000:.1f} "
                     f"| {spice['s_bus'] * 1000:.1f} / {sta['bus_slew'] * 1000:.1f} "
                     f"| {r.spice_path * 1000:.1f} / {sta['path'] * 1000:.1f} | {r.error_pct:+.1f} % {kit}"
                     f"| {judgement.verdict} |")
    return "\n".join(lines)


def stage_section(stages, judgements):
    if not stages:
        return ""
    return f"""
## Bus stages

At {stages[0].corner} only. Each driver takes a bus whose other drivers are its own cell, and the bus feeds
the A pin of the other sample cell, enabled, whose output carries {WIRE * 1e15:g} fF and a kit inv_1. In a
handover a twin drives the bus to the other level, its enable is released at {RELEASE * 1e9:g} ns, and at
{TAKEOVER * 1e9:g} ns the driver under test, disabled from the start, is enabled (three_state_enable arc). In
the light state the driver drives the bus from A beside one or three disabled copies whose A is held. The
start pin is driven from an ideal {DRIVE_EDGE * 1e12:g} ps edge through {DRIVE_RESISTANCE:g} ohm and a kit inv_2
and inv_1, the bus carries {WIRE * 1e15:g} fF of wire, and OpenSTA times the path at the input slew that
ngspice measured there. The path runs from 50 % of the start pin to 50 % of the receiver's output; the bound
is {BOUND_PCT:g} % per path, and a miss stands in signoff/pending under {ROW_PREFIX}CORNER/CASE/EDGE/RECEIVER.

{stage_table(stages, judgements)}
"""


def main(project, arguments, pending=PENDING):
    run = getattr(arguments, "run", None)
    output = report_path(getattr(arguments, "output", None), project.build, "paths.md", run)
    failures = []
    results, bus, stages, sums, sdfs, designs = [], [], [], [], [], []
    ran = []
    cells = []
    try:
        header, cells = project.kit_cells()
        pins = {cell.name: driver_pins(cell) for cell in cells}
        netlists = project.netlists(cells)
        runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
        for corner in project.corners():
            try:
                library = read_library(project.library(corner))
            except LibraryError as error:
                failures.append(f"{corner['name']}: {error}")
                continue
            try:
                corner_results, corner_sums, corner_sdfs, problems, used = corner_paths(
                    project, corner, header, netlists, runner, library, pins, cells)
                results += corner_results
                sums += corner_sums
                sdfs += corner_sdfs
                designs.append(used)
                failures += [f"{corner['name']}: {problem}" for problem in problems]
            except (PathError, MappingError, CheckError, RunError, SpiceError) as error:
                failures.append(f"{corner['name']}: {error}")
            ran.append(corner["name"])
            try:
                corner_bus_results, problems = corner_bus(project, corner, header, cells, netlists, runner,
                                                          library)
                bus += corner_bus_results
                failures += [f"{corner['name']} bus paths: {problem}" for problem in problems]
            except (PathError, CheckError, RunError, SpiceError) as error:
                failures.append(f"{corner['name']} bus paths: {error}")
            if corner["name"] == project.kit_corner()["name"]:
                try:
                    stages += corner_stages(project, corner, header, cells, netlists, runner, library)
                except (PathError, CheckError, RunError, SpiceError, KitError) as error:
                    failures.append(f"{corner['name']} bus stages: {error}")
    except (ExtractError, KitError, PathError) as error:
        failures.append(str(error))
    rows, problems = read_pending(pending)
    failures += problems
    judgements = judge(bus + stages, rows, ran, [cell.name for cell in cells]) if bus or stages else []
    sdf_judgements = judge_sdf(sdfs, rows)
    out = project.checks / "paths.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({
        "check": "paths", "failures": failures, "designs": designs, "sums": sums, "sdf": sdfs,
        "sdf_arrivals": [asdict(judgement) for judgement in sdf_judgements],
        "paths": [{"corner": r.corner, "setting": r.setting, "case": r.case.name, "sta": r.sta, "spice": r.spice,
                   "error_pct": r.error_pct, "passed": r.passed, "kit_sta": r.kit, "stages": r.stages}
                  for r in results],
        "bus": [{"corner": r.corner, "case": r.case.name, "net_capacitance": r.net_capacitance, "sta": r.sta,
                 "spice": r.spice, "error_pct": r.error_pct, "kit_sta": r.kit, "key": j.key, "verdict": j.verdict}
                for r, j in zip(bus, judgements)],
        "stages": [{"corner": r.corner, "case": r.case.key, "spice": r.spice, "sta": r.sta, "kit_sta": r.kit,
                    "error_pct": r.error_pct, "key": j.key, "verdict": j.verdict}
                   for r, j in zip(stages, judgements[len(bus):])]}, indent=1))
    if results or bus or stages:
        output.parent.mkdir(parents=True, exist_ok=True)
        if results:
            text = report(run or "not named", results, sums, sdfs, designs, sdf_judgements)
        else:
            text = f"# Whole timed paths\n\nWritten by `ensub check paths`. Run: {run or 'not named'}.\n\nNo whole path was timed.\n"
        output.write_text(text + bus_section(bus, judgements[:len(bus)])
                          + stage_section(stages, judgements[len(bus):]))
        print(f"{NAME}: wrote {output}")
    for failure in failures:
        print(f"{NAME}: FAIL {failure}")
    for used in designs:
        print(f"{NAME}: {used['corner']} timed {used['design']}")
    for r in results:
        print(f"{NAME}: {'ok  ' if r.passed else 'FAIL'} {r.corner} {r.setting} {r.case.name}: "
              f"sta {r.sta * 1000:.1f} ps, ngspice {r.spice * 1000:.1f} ps, {r.error_pct:+.1f} % "
              f"(bound {BOUND_PCT:g} %)")
    if results:
        top = worst_path(results)
        print(f"{NAME}: worst {top.corner} {top.setting} {top.case.name}: {top.error_pct:+.1f} %")
    for judgement in judgements:
        label = {"pass": "ok  ", "listed miss": "MISS"}.get(judgement.verdict, "FAIL")
        print(f"{NAME}: {label} bus {describe(judgement)}")
    for judgement in sdf_judgements:
        if judgement.verdict != "pass":
            label = {"listed miss": "MISS", "below resolution": "OPEN"}.get(judgement.verdict, "FAIL")
            print(f"{NAME}: {label} sdf {describe_sdf(judgement)}")
    bus_failures = failed(judgements)
    sdf_failures = [j for j in sdf_judgements if j.verdict not in ("pass", "listed miss", "below resolution")]
    passed = (not failures and bool(results) and all(r.passed for r in results) and bool(bus)
              and not bus_failures and not sdf_failures)
    print(f"{NAME}: {'PASS' if passed else 'FAIL'}")
    return passed
