import copy
import dataclasses
import json
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from . import ladder
from .arcs import disable_edges, edges, outputs_of
from .characterise import (bench_kind, disable_job, is_full_swing, pin_jobs, settings_for, transition_job,
                           without_leakage)
from .grids import CROSSING_PS
from .interp import bilinear
from .outputs import report_path
from .runner import LOAD_UNIT, TIME_UNIT, read_record, timed_job, write_record
from .simulation import BENCH_KINDS, CORNER_CLASSES, corner_class
from .spice import SpiceError, deck_key

TODAY = {"data": 2000, "enable": 2000, "disable": 2000, "charge": 50, "path": 2000, "two_stage": 2000}
COUNTS = {"data": (2000, 1000, 400, 200, 100), "enable": (2000, 1000, 400, 200, 100),
          "disable": (2000, 1000, 400, 200, 100), "charge": (50, 25, 10, 5),
          "path": (2000, 1000, 400, 200, 100), "two_stage": (2000, 1000, 400, 200, 100)}
DEFAULT_TRTOL = 7          # ngspice's own, which today's options leave in force
# trtol=1 stalled whole decks (ebufn_8's disable deck at tt_025C_1v80 ran past 200 s against 5 s), so it is
# not among the candidates
TRTOLS = (7, 3, 2)
REFERENCE_RELTOL = 1e-5
REFERENCE_FACTOR = 4       # the reference runs a quarter of today's step
TENTH_PCT = 0.5            # a tenth of the bound of 5 % or 2 ps
TENTH_PS = 0.2
STUDY_SUPPLIES = (0.80, 0.40, 0.35)
DISABLE_SUPPLIES = (0.50, 0.40)
DISABLE_CELLS = ("sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_2")
PATH_CASES = (0, 2, 4, 6)  # one edge of each named path of synth/tristate_bus.v
TWO_STAGE_LOAD = 0.010     # pF


class StudyError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    corner: str
    kind: str
    klass: str
    build: object                # callable(counts, options) -> Job
    table: float = None          # crossing probes: the table's delay at the probe, s
    crossing: bool = False


def setting_options(options, trtol, reference=False):
    words = [word for word in options.split() if not word.startswith("trtol=")]
    if reference:
        words = [f"reltol={REFERENCE_RELTOL:g}" if word.startswith("reltol=") else word for word in words]
    if trtol != DEFAULT_TRTOL:
        words.append(f"trtol={trtol:g}")
    return " ".join(words)


def settings():
    """Every (name, counts a kind, trtol) of the study: today's setting first, then the reference, then each
    count list at each trtol. A setting changes one kind's count at a time, because a deck is of one kind."""
    found = [("today", dict(TODAY), DEFAULT_TRTOL), ("reference", {k: v * REFERENCE_FACTOR for k, v in TODAY.items()},
                                                      DEFAULT_TRTOL)]
    for trtol in TRTOLS:
        for position in range(max(len(c) for c in COUNTS.values())):
            counts = {kind: COUNTS[kind][min(position, len(COUNTS[kind]) - 1)] for kind in BENCH_KINDS}
            if counts == TODAY and trtol == DEFAULT_TRTOL:
                continue
            found.append((f"{position}/{trtol}", counts, trtol))
    return found


# DECKS OF THE STUDY

def study_corners(project):
    kit = dict(project.kit_corner(), time_scale=1.0)
    on_currents, threshold = project.device_figures()
    rungs = [ladder.rung_corner(project.config, vdd, kit, on_currents, threshold)
             for vdd in sorted(set(STUDY_SUPPLIES) | set(DISABLE_SUPPLIES), reverse=True)]
    return [kit] + rungs


def results_of(project, corner, cell):
    path = project.results(corner, cell)
    return json.loads(path.read_text()) if path.is_file() else None


def arc_table(result, edge):
    for arc in result["arcs"]:
        if arc["related_pin"] == edge.arc.related_pin and arc["timing_type"] == edge.arc.timing_type:
            return arc["tables"].get(edge.table_names[0])
    return None


def with_simulation(config, counts, options):
    changed = copy.deepcopy(config)
    changed["simulation"]["options"] = options
    changed["simulation"]["points"] = {kind: {klass: counts[kind] for klass in CORNER_CLASSES} for kind in BENCH_KINDS}
    return changed


def cell_cases(project, header, cell, corner, netlists):
    """Data and enable decks at the kit's first slew and at a slow slew (the kit's last scaled by the
    corner's time scale), each across the first and last index load, a disable deck of each edge at both
    slews, the full-swing Z charge deck, and a probe at every judged crossing of the corner's results."""
    klass = corner_class(corner)
    result = results_of(project, corner, cell.name)
    cases = []

    def setting(counts, options):
        base = settings_for(project.kit, project.config, corner, header, [cell], netlists)[cell.name]
        return dataclasses.replace(base, points=counts, options=options)

    def add(kind, what, make, **more):
        cases.append(Case(f"{corner['name']} {cell.name} {what}", corner["name"], kind, klass,
                          lambda counts, options: make(setting(counts, options)), **more))

    transitions = edges(cell)
    slow = transitions[0].arc.tables[transitions[0].table_names[0]].index_1[-1] * corner["time_scale"]
    for kind in ("data", "enable"):
        found = [edge for edge in transitions if bench_kind(edge) == kind]
        for edge, slew in zip(found, (None, slow)):
            shape = edge.arc.tables[edge.table_names[0]]
            slew = shape.index_1[0] if slew is None else slew
            loads = [(index, index * LOAD_UNIT) for index in (shape.index_2[0], shape.index_2[-1])]
            add(kind, f"{edge.name} slew {slew:.4g} ns",
                lambda s, edge=edge, slew=slew, loads=loads: transition_job(cell, s, edge, slew, loads, {}))
    full_axis = cell.name in DISABLE_CELLS and corner.get("vdd") in DISABLE_SUPPLIES and result is not None
    for edge in disable_edges(cell):
        shape = edge.arc.tables[edge.table_names[0]]
        slews = [shape.index_1[0], slow]
        if full_axis:
            slews = arc_table(result, edge)["index_1"]
        add("disable", f"{edge.name} slews {slews[0]:.4g} to {slews[-1]:.4g} ns",
            lambda s, edge=edge, slews=slews, load=shape.index_2[0]: disable_job(cell, s, edge, slews,
                                                                                 load * LOAD_UNIT, {}))
    output = outputs_of(cell)[0].name
    add("charge", f"{output} full-swing charge",
        lambda s: [job for job in pin_jobs(cell, s) if job.context.get("pin") == output
                   and is_full_swing(job.context["start"], job.context["end"], job.context["vdd"])][0])
    for crossing in (result or {}).get("ladder", {}).get("crossings", []):
        if crossing["missed"] is None:
            continue
        edge = [e for e in transitions + disable_edges(cell) if e.name == crossing["arc"]][0]
        table = arc_table(result, edge)
        capacitance = result["pins"][output]["capacitance"]
        load = (crossing["index"] - capacitance) * LOAD_UNIT
        model = bilinear(table["index_1"], table["index_2"], table["values"], crossing["slew"], crossing["index"])
        what = f"{edge.name} crossing at {crossing['slew']:.4g} ns, {crossing['index'] * 1000:.4g} fF"
        if edge.disable:
            add("disable", what, lambda s, edge=edge, slew=crossing["slew"], load=load: disable_job(
                cell, s, edge, [slew], load, {}), table=model * TIME_UNIT, crossing=True)
        else:
            add(bench_kind(edge), what, lambda s, edge=edge, slew=crossing["slew"],
                load=[(crossing["index"], load)]: transition_job(cell, s, edge, slew, load, {}),
                table=model * TIME_UNIT, crossing=True)
    return cases


def path_cases(project, header, corners, netlists):
    """Cases of synth/tristate_bus.v as mapped onto the kit corner's library, at every study corner. The
    design and OpenSTA's paths come from the kit corner; only the deck changes with the corner."""
    from .libread import read_library
    from .paths import design_paths, disabled_arcs, parse_sta, path_deck, run_sta
    from .runner import FixedRender, Job
    from .synth import map_design

    kit = corners[0]
    library_path = project.library(kit)
    if not library_path.is_file():
        raise StudyError(f"no library at the kit corner for the path decks: {library_path}")
    library = read_library(library_path)
    folder = project.build / "steps" / "paths"
    mapping = map_design(library_path, folder, library)
    timed = design_paths(mapping.design.top)
    cases_of = [timed.cases[n] for n in PATH_CASES]
    _, cells = project.kit_cells()
    disabled = {case.name: disabled_arcs(mapping.netlist, cells, case.held) for case in cases_of}
    setting = timed.settings[0]
    written = parse_sta(run_sta("write", library_path, mapping.netlist_path, mapping.design.top, setting, cases_of,
                                folder / "steps.sdf", folder / "sta.log", disabled), cases_of, ("cased", "open"))
    found = []
    for corner in corners:
        for case in cases_of:
            def make(counts, options, corner=corner, case=case):
                config = with_simulation(project.config, counts, options)
                text, names = path_deck(project.kit, config, corner, header, mapping.netlist, netlists, case, setting,
                                        written[("cased", case.name)])
                return Job(mapping.netlist.module, case.name, FixedRender(text), names, {})
            found.append(Case(f"{corner['name']} path {case.name} {case.start} {case.start_edge}", corner["name"],
                              "path", corner_class(corner), make))
    return found


def two_stage_cases(project, header, corner, netlists):
    """The two-stage chain runs at the kit corner alone, so it is studied there."""
    from .runner import FixedRender, Job
    from .twostage import NODES, chain_deck

    found = []
    for edge in ("rise", "fall"):
        def make(counts, options, edge=edge):
            shim = SimpleNamespace(config=with_simulation(project.config, counts, options), kit=project.kit)
            return Job("two_stage", f"out {edge}", FixedRender(chain_deck(shim, header, corner, netlists,
                                                                          TWO_STAGE_LOAD, edge)), list(NODES), {})
        found.append(Case(f"{corner['name']} two-stage out {edge} at {TWO_STAGE_LOAD * 1000:g} fF", corner["name"],
                          "two_stage", corner_class(corner), make))
    return found


def require_results(project, corners, cells):
    """The disable axes of einvn_1 and einvp_2 come from the results of their rungs, which must be there."""
    missing = [str(project.results(corner, cell.name)) for corner in corners if corner.get("vdd") in DISABLE_SUPPLIES
               for cell in cells if cell.name in DISABLE_CELLS and not project.results(corner, cell.name).is_file()]
    if missing:
        raise StudyError("no results to take the disable axes from (characterise configs/ci_ladder.toml first): "
                         + ", ".join(missing))


def study_cases(project):
    header, cells = project.kit_cells()
    netlists = project.netlists(cells)
    corners = study_corners(project)
    require_results(project, corners, cells)
    cases = []
    for corner in corners:
        if corner.get("vdd") in DISABLE_SUPPLIES and corner.get("vdd") not in STUDY_SUPPLIES:
            chosen = [cell for cell in cells if cell.name in DISABLE_CELLS]
            cases += [case for cell in chosen for case in cell_cases(project, header, cell, corner, netlists)
                      if case.kind == "disable"]
            continue
        for cell in cells:
            cases += cell_cases(project, header, cell, corner, netlists)
    studied = [corner for corner in corners if corner.get("vdd") in STUDY_SUPPLIES or not corner.get("rung")]
    cases += path_cases(project, header, studied, netlists)
    cases += two_stage_cases(project, header, corners[0], netlists)
    return cases


# RUNS

def run_all(jobs, folder, workers, retries):
    """Every job once, without the project's cache, since CPU is the figure; a run recorded under
    folder/runs by its deck text is read back with its CPU, and jobs of the same text run once.
    Returns [(values, cpu, failure)]."""
    records = Path(folder) / "runs"
    keys = [deck_key(job.render()) for job in jobs]
    known = {}
    for key in set(keys):
        entry = read_record(records, key)
        if entry is not None:
            known[key] = (*entry, None)
    pending = {}
    for n, key in enumerate(keys):
        if key not in known and key not in pending:
            pending[key] = n
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(timed_job, jobs[n], None, Path(folder) / "work", retries): key
                   for key, n in pending.items()}
        for done, future in enumerate(as_completed(futures), 1):
            key = futures[future]
            try:
                values, _, missing, cpu = future.result()
            except SpiceError as error:
                known[key] = (None, None, str(error)[-300:])
                continue
            if missing:
                known[key] = (values, cpu, f"no value for {', '.join(missing)}")
                continue
            known[key] = (values, cpu, None)
            write_record(records, key, values, cpu)
            if done % 50 == 0:
                print(f"steps: {done} of {len(futures)} decks", flush=True)
    return [known[key] for key in keys]


# DEVIATION AND CHOICE

def measured(job, values):
    """The figures of one deck that the study compares: delays and slews in s, and the Z charges less the
    leakage that the charge bench subtracts."""
    if "states" in job.context:
        context = job.context
        values = without_leakage(values, len(context["states"]), context["ramp"], context["settle"])
        return {name: value for name, value in values.items() if name.startswith("q")}
    return {name: values[name] for name in job.names}


def allowed(name, reference):
    if name.startswith("q"):
        return TENTH_PCT / 100 * abs(reference)
    return max(TENTH_PCT / 100 * abs(reference), TENTH_PS * 1e-12)


def worst_share(figures, reference):
    """The largest deviation from the reference over a tenth of the bound, and its figure's name."""
    missing = sorted(set(reference) - set(figures))
    if missing:
        raise StudyError(f"measures missing against the reference: {', '.join(missing)}")
    shares = {name: abs(figures[name] - reference[name]) / allowed(name, reference[name]) for name in reference}
    name = max(shares, key=lambda key: (shares[key], key))
    return shares[name], name


def crossing_miss(value, table):
    return abs(value - table) * 1e12 > CROSSING_PS


@dataclass
class Record:
    case: str
    kind: str
    klass: str
    setting: str
    count: int
    trtol: float
    cpu: float = None
    share: float = None          # worst deviation over a tenth of the bound, non-crossing cases
    figure: str = None
    value: float = None          # the worst figure, or a crossing probe's delay
    reference: float = None      # the reference's value of that figure, or the table at a crossing
    miss: bool = None            # crossing cases: the verdict
    failure: str = None


def passes(record, today):
    """A record meets the rule: it ran, it takes no more CPU than today's run of the same deck, and it is
    within a tenth of the bound, or at a crossing keeps today's verdict. Where today's setting itself is past
    the tenth on the deck, the record must be no further from the reference than today's, because a slow edge
    at 0.35 V is up to 4.2 % from the reference at today's setting and no setting of the study meets the
    tenth on every deck there."""
    if record.failure is not None:
        return False
    if record.cpu > today.cpu:
        return False
    if record.miss is not None:
        return record.miss == today.miss
    return record.share <= max(1.0, today.share)


def choose(records):
    """The trtol and, for each kind and class, the count of the cheapest passing setting. Every deck of a
    kind and class must pass at that count and trtol; a trtol is possible only where every studied kind and
    class has a passing count. Today's setting is a candidate like any other. Returns (trtol, {(kind, class):
    count}, {trtol: total CPU}); raises StudyError where no trtol is possible."""
    today = {record.case: record for record in records if record.setting == "today"}
    groups = {}
    cases = {}
    for record in records:
        groups.setdefault((record.kind, record.klass), {}).setdefault((record.count, record.trtol), {})[record.case] = record
        cases.setdefault((record.kind, record.klass), set()).add(record.case)
    missing = sorted({case for found in cases.values() for case in found} - set(today))
    if missing:
        raise StudyError(f"no run at today's setting of {', '.join(missing)}")
    totals = {}
    choices = {}
    for trtol in sorted({record.trtol for record in records}):
        chosen = {}
        total = 0.0
        for group, found in sorted(cases.items()):
            best = None
            for (count, candidate_trtol), by_case in groups[group].items():
                if candidate_trtol != trtol or set(by_case) != found:
                    continue
                if all(passes(record, today[case]) for case, record in by_case.items()):
                    cpu = sum(record.cpu for record in by_case.values())
                    if best is None or (cpu, -count) < (best[1], -best[0]):
                        best = (count, cpu)
            if best is None:
                chosen = None
                break
            chosen[group] = best[0]
            total += best[1]
        if chosen is not None:
            totals[trtol] = total
            choices[trtol] = chosen
    if not totals:
        raise StudyError("no trtol leaves every kind and class a passing count")
    trtol = min(totals, key=lambda key: (totals[key], -key))
    return trtol, choices[trtol], totals


# STUDY

def plan(cases, options):
    """(case, setting name, count, trtol, job) for every case and setting, each (case, count, trtol) once;
    crossing probes are judged by their verdict and run no reference."""
    found = []
    seen = set()
    for case in cases:
        for name, counts, trtol in settings():
            key = (case.name, counts[case.kind], trtol, name == "reference")
            if key in seen or (case.crossing and name == "reference"):
                continue
            seen.add(key)
            job = case.build(counts, setting_options(options, trtol, reference=name == "reference"))
            found.append((case, name, counts[case.kind], trtol, job))
    return found


def judge(planned, results):
    """Records of every run against its case's reference. A failed reference or today's run fails the study."""
    references = {}
    problems = []
    for (case, name, _, _, job), (values, _, failure) in zip(planned, results):
        if name in ("reference", "today") and failure is not None:
            problems.append(f"{case.name}: {name} run failed: {failure}")
        elif name == "reference":
            references[case.name] = measured(job, values)
    if problems:
        raise StudyError("\n  ".join(["the study cannot judge:"] + problems))
    records = []
    for (case, name, count, trtol, job), (values, cpu, failure) in zip(planned, results):
        if name == "reference":
            continue
        record = Record(case.name, case.kind, case.klass, name, count, trtol, cpu, failure=failure)
        if failure is None:
            figures = measured(job, values)
            if case.crossing:
                record.miss = crossing_miss(figures["delay0"], case.table)
                record.figure, record.value, record.reference = "delay0", figures["delay0"], case.table
            else:
                record.share, record.figure = worst_share(figures, references[case.name])
                record.value, record.reference = figures[record.figure], references[case.name][record.figure]
        records.append(record)
    return records


def main(project, arguments):
    path = report_path(arguments.output, project.build, "steps.md", arguments.run)
    cases = study_cases(project)
    planned = plan(cases, project.config["simulation"]["options"])
    print(f"steps: {len(cases)} decks, {len(planned)} runs", flush=True)
    results = run_all([entry[4] for entry in planned], project.build / "steps", project.workers,
                      project.config["simulation"]["retries"])
    records = judge(planned, results)
    trtol, counts, totals = choose(records)
    folder = project.build / "steps"
    (folder / "steps.json").write_text(json.dumps({"trtol": trtol, "counts": {f"{k}/{c}": n for (k, c), n in counts.items()},
                                                  "totals": totals, "records": [dataclasses.asdict(r) for r in records]},
                                                 indent=1))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(records, trtol, counts, totals, arguments.run or "not named", disable_rows(planned, results),
                           project.config["simulation"]["points"]))
    print(f"wrote {path}")
    return True


# REPORT

def disable_rows(planned, results):
    """Today's disable delay against the reference at every slew of the full-axis disable decks."""
    runs = {}
    for (case, name, _, _, job), (values, _, failure) in zip(planned, results):
        if case.kind == "disable" and name in ("today", "reference") and " slews " in case.name and failure is None:
            runs.setdefault(case.name, {})[name] = (job, values)
    rows = []
    for name, found in sorted(runs.items()):
        if len(found) < 2 or not any(cell in name for cell in DISABLE_CELLS) or not any(
                name.startswith(ladder.corner_name("tt", 25, vdd)) for vdd in DISABLE_SUPPLIES):
            continue
        job, today = found["today"]
        reference = found["reference"][1]
        for n, slew in enumerate(job.context["slews"]):
            value, wanted = today[f"delay{n}"], reference[f"delay{n}"]
            rows.append((name.split(" slews ")[0], slew, value, wanted, abs(value - wanted) / allowed("delay", wanted)))
    return rows


def time_text(seconds):
    for unit, scale in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds / 1e-12:.3g} ps"


def report(records, trtol, counts, totals, run, disable, configured):
    lines = ["# Step and trtol study", "",
             f"Run: {run}. `ensub report steps` ran each deck below at today's setting ({TODAY['data']} time points a "
             f"window, {TODAY['charge']} a charge ramp, ngspice's trtol of {DEFAULT_TRTOL}), at a converged reference "
             f"(reltol {REFERENCE_RELTOL:g}, a quarter of today's step) and at every count of its bench kind under "
             f"every trtol of {', '.join(str(t) for t in TRTOLS)}, one deck at a time with one thread. A share is the "
             f"worst deviation of a deck's delays, slews or charges from the reference over a tenth of the bound "
             f"({TENTH_PCT:g} % or {TENTH_PS:g} ps, whichever is larger). A crossing probe is judged by its verdict "
             f"against the table ({CROSSING_PS:g} ps), not by its share.", "",
             "A setting passes a kind and class of corner when every deck of them ran, took no more CPU than today's "
             "setting on that deck, and kept a share of at most 1, or no more than today's where today's is above 1, "
             "or at a crossing probe today's verdict. The chosen trtol is the one of least total CPU among those "
             "that leave every kind and class a passing count, and each kind and class takes its passing count of "
             "least CPU.", "",
             "## Choice", "",
             f"trtol {trtol:g}. Total CPU of the chosen counts under each possible trtol: "
             + ", ".join(f"{t:g}: {v:.0f} s" for t, v in sorted(totals.items())) + ".", "",
             "| bench kind | class | count | configured | today | decks | CPU today (s) | CPU chosen (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for (kind, klass), count in sorted(counts.items()):
        mine = [r for r in records if r.kind == kind and r.klass == klass]
        today = sum(r.cpu for r in mine if r.setting == "today")
        chosen = {r.case: r for r in mine if r.count == count and r.trtol == trtol}
        lines.append(f"| {kind} | {klass} | {count} | {configured[kind][klass]} | {TODAY[kind]} | {len(chosen)} | {today:.1f} | "
                     f"{sum(r.cpu for r in chosen.values()):.1f} |")
    lines += ["", "## Every setting", "",
              "| bench kind | class | count | trtol | decks | CPU (s) | CPU / today | worst share | worst deck | "
              "failed | verdicts turned | slower than today |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    today = {r.case: r for r in records if r.setting == "today"}
    groups = {}
    for record in records:
        groups.setdefault((record.kind, record.klass, -record.count, -record.trtol), {})[record.case] = record
    for (kind, klass, count, trtol_key), found in sorted(groups.items()):
        ran = [r for r in found.values() if r.failure is None]
        cpu = sum(r.cpu for r in ran)
        base = sum(today[r.case].cpu for r in ran)
        shares = [r for r in ran if r.share is not None]
        worst = max(shares, key=lambda r: (r.share, r.case)) if shares else None
        turned = sum(1 for r in ran if r.miss is not None and r.miss != today[r.case].miss)
        slower = sum(1 for r in ran if r.cpu > today[r.case].cpu)
        lines.append(f"| {kind} | {klass} | {-count} | {-trtol_key:g} | {len(found)} | {cpu:.1f} | "
                     f"{cpu / base if base else float('nan'):.2f} | {worst.share if worst else float('nan'):.2f} | "
                     f"{worst.case + ' ' + worst.figure if worst else ''} | {len(found) - len(ran)} | {turned} | {slower} |")
    past = sorted((r for r in records if r.setting == "today" and r.share is not None and r.share > 1.0),
                  key=lambda r: (-r.share, r.case))
    if past:
        lines += ["", "## Decks past a tenth of the bound at today's setting", "",
                  "Each is held at the chosen setting to no further from the reference than today's.", "",
                  "| deck | figure | today | reference | share |", "|---|---|---|---|---|"]
        lines += [f"| {r.case} | {r.figure} | {time_text(r.value)} | {time_text(r.reference)} | {r.share:.2f} |"
                  for r in past]
    failed = [r for r in records if r.failure is not None]
    if failed:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {r.case}, count {r.count}, trtol {r.trtol:g}: {r.failure}" for r in failed]
    crossings = sorted({r.case for r in records if r.miss is not None})
    if crossings:
        lines += ["", "## Crossing probes", "", "| deck | table | today | verdict today | verdicts turned at |",
                  "|---|---|---|---|---|"]
        for case in crossings:
            base = today[case]
            turned = [f"{r.count}/{r.trtol:g}" for r in records if r.case == case and r.miss is not None
                      and r.miss != base.miss]
            lines.append(f"| {case} | {time_text(base.reference)} | {time_text(base.value)} | "
                         f"{'miss' if base.miss else 'pass'} | {', '.join(turned) or 'none'} |")
    if disable:
        lines += ["", "## Disable delays at today's setting", "",
                  "Every slew of the disable tables of einvn_1 and einvp_2 in the results of the corners below, "
                  "today's setting against the reference. A share far above 1 lies beside the delay's zero crossing "
                  "along the slew axis.", "",
                  "| deck | slew (ns) | today | reference | share |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {slew:.4g} | {time_text(value)} | {time_text(wanted)} | {share:.2f} |"
                  for name, slew, value, wanted, share in disable]
    return "\n".join(lines) + "\n"
