"""ensub report probes: refinement's selected centres (ensub.selection) run beside full probing on the same tables.

The corners are the kit corner with the configuration's cells, the rungs of the CI ladder configuration with its
cells, and the six cells at tt_025C_0v80 and tt_025C_0v35. Each corner is characterised twice: first with every
cell centre probed, where every round's grids and probe values are kept, then with the selected centres alone.
In each round of full probing the selection is computed on the same grid, so a centre that full probing found
past half the bound (2.5 % or 1 ps) and the selection did not choose is one that the selection passed by. Both
ways share one record of decks with their ngspice CPU (ensub.runner.recorded_job), so a deck that both need runs
once and each way is charged its CPU. The selection is fit to be switched on for a class of corners only where it
passed by no centre there."""
import json
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ladder
from .characterise import characterise
from .grids import misses_half_bound
from .interp import bilinear
from .outputs import report_path
from .runner import Runner
from .selection import KINDS, choose
from .simulation import CORNER_CLASSES, corner_class

COMMAND = "ensub report probes"
CI_LADDER = "ci_ladder.toml"      # beside the project's configuration
STUDY_SUPPLIES = (0.80, 0.35)
WAYS = ("full", "selected")


class ProbeReportError(RuntimeError):
    pass


def scopes(project, config_path):
    """[(corner, cell names)] of the report, each corner once."""
    from .cli import load_config
    kit = dict(project.kit_corner(), time_scale=1.0)
    on_currents, threshold = project.device_figures()
    ci = load_config(Path(config_path).parent / CI_LADDER)
    found = [(kit, list(project.cells))]
    for vdd in ladder.built_supplies(ci, project.top_rung()):
        found.append((ladder.rung_corner(project.config, vdd, kit, on_currents, threshold), list(ci["cells"])))
    for vdd in STUDY_SUPPLIES:
        found.append((ladder.rung_corner(project.config, vdd, kit, on_currents, threshold), list(project.cells)))
    names = [corner["name"] for corner, _ in found]
    if len(set(names)) != len(names):
        raise ProbeReportError(f"a corner of the report comes twice: {names}")
    return found


class Watch:
    """Every probe round of one corner's transition grids under full probing: the grid and its centre values."""

    def __init__(self):
        self.rounds = []
        self.lock = threading.Lock()

    def __call__(self, round_number, grids, measured):
        with self.lock:
            for key, grid in sorted(grids.items()):
                self.rounds.append({
                    "cell": key[0], "edge": key[1], "round": round_number, "slews": list(grid.slews),
                    "loads": grid.index_2(), "delay": grid.table(grid.delay), "slew": grid.table(grid.slew),
                    "centres": [{"cell": list(probe[3]), "slew": probe[0], "index": probe[1], "delay": values[0],
                                 "output_slew": values[1]}
                                for probe, values in sorted(measured[key].items(), key=lambda item: str(item[0]))
                                if probe[2] == "centre"]})


@dataclass
class Centre:
    """One centre probe of full probing, judged against the grid of its round."""
    corner: str
    cell: str
    edge: str
    kind: str          # delay or slew
    round: int
    slew: float        # ns
    index: float       # pF
    table: float       # ns, bilinear on the grid
    probe: float       # ns, simulated
    estimate: float    # ns, the cell's estimate for this table
    selected: bool     # the selection chose this centre in this round (for either table)
    turn_only: bool = False   # chosen for a second difference that changes sign, not for its estimate

    @property
    def error_ps(self):
        return (self.table - self.probe) * 1000

    @property
    def missed(self):
        return misses_half_bound(self.table, self.probe)


def judge(corner, snapshot):
    """The Centre of each table at every centre probe of one round's grid."""
    slews, loads = snapshot["slews"], snapshot["loads"]
    choice = choose(slews, loads, {kind: snapshot[kind] for kind in KINDS})
    by_cell = {(kind, e.cell): e.error for kind, found in choice.estimates.items() for e in found or []}
    if not snapshot["centres"]:
        raise ProbeReportError(f"{corner} {snapshot['cell']} {snapshot['edge']} round {snapshot['round']}: "
                               f"no centre probe under full probing")
    centres = []
    for probe in snapshot["centres"]:
        cell = tuple(probe["cell"])
        for kind, value in (("delay", probe["delay"]), ("slew", probe["output_slew"])):
            model = bilinear(slews, loads, snapshot[kind], probe["slew"], probe["index"])
            centres.append(Centre(corner, snapshot["cell"], snapshot["edge"], kind, snapshot["round"], probe["slew"],
                                  probe["index"], model, value, by_cell.get((kind, cell)), cell in choice.chosen,
                                  cell in choice.chosen and cell not in choice.by_estimate))
    return centres


def estimates_of(snapshot):
    """The estimate of every cell of each table of one round, for the record: {kind: [[k, j, estimate ns, turns,
    quarter bound ns]]}, or None where an axis has too few points."""
    choice = choose(snapshot["slews"], snapshot["loads"], {kind: snapshot[kind] for kind in KINDS})
    return {kind: None if found is None else [[*e.cell, e.error, e.turns, e.quarter] for e in found]
            for kind, found in choice.estimates.items()}


def passed_by(centres):
    return [c for c in centres if c.missed and not c.selected]


def passed_by_estimate(centres):
    """The centres past half the bound that the estimate alone, without the turn rule, would have passed by."""
    return [c for c in centres if c.missed and (not c.selected or c.turn_only)]


def worst(centres):
    """The centre with the largest error in ps; None for none."""
    return max(centres, key=lambda c: abs(c.error_ps), default=None)


def tally(centres):
    """Distinct centre points of a corner (a point probed in several rounds counts once): probed, selected in
    some round, selected in every such round for a turn alone, past half the bound in some round, passed by in
    some round, and passed by in some round by the estimate alone."""
    points = {}
    for c in centres:
        entry = points.setdefault((c.cell, c.edge, c.slew, c.index),
                                  {"selected": False, "by_estimate": False, "missed": False, "passed": False,
                                   "estimate_passed": False})
        entry["selected"] |= c.selected
        entry["by_estimate"] |= c.selected and not c.turn_only
        entry["missed"] |= c.missed
        entry["passed"] |= c.missed and not c.selected
        entry["estimate_passed"] |= c.missed and (not c.selected or c.turn_only)
    return {"centres": len(points), "selected": sum(e["selected"] for e in points.values()),
            "turn_only": sum(e["selected"] and not e["by_estimate"] for e in points.values()),
            "missed": sum(e["missed"] for e in points.values()), "passed": sum(e["passed"] for e in points.values()),
            "estimate_passed": sum(e["estimate_passed"] for e in points.values())}


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def verdicts(rows):
    """{class: (on, passed-by centres)} from [(class, centres)]: a class is fit for the selection only where
    it passed by no centre; a class with no corner gets no verdict."""
    found = {}
    for klass, centres in rows:
        found.setdefault(klass, []).extend(passed_by(centres))
    return {klass: (not missed, missed) for klass, missed in found.items()}


def render(run, corners, figures, classes):
    lines = [f"# Refinement probes: the selected centres beside full probing", "",
             f"Generated by `{COMMAND}` (ensub/probereport.py) from the run {run}. Each corner was characterised "
             f"with every cell centre probed and then with the centres that the table's own estimate selects "
             f"(ensub/selection.py: h²/8 and k²/8 times the second differences, the largest magnitude at the four "
             f"corners, a quarter of the bound, and every cell across which a second difference changes sign). "
             f"In every round of full probing the selection was computed on the same grid. A centre past half the "
             f"bound (2.5 % or 1 ps) is one that refinement acts on; one the selection did not choose in that "
             f"round is passed by. Decks and ngspice CPU are the runner's count for each way's whole "
             f"characterisation of the corner (pins, tables, probes, disable and crossing decks); a deck both ways "
             f"need ran once and is charged to each at its recorded CPU.", "",
             "The column 'by the estimate alone' counts the centres past half the bound that the selection would "
             "have passed by without its turn rule; it is a figure for the rule, not a way that ran.", "",
             "| corner | class | cells | centres | selected | of them for a turn alone | past half the bound | passed by | "
             "by the estimate alone | decks full / selected | ngspice CPU full / selected (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, klass, cells, centres in corners:
        t = tally(centres)
        f = {way: figures[way].get(corner, {"decks": 0, "cpu_seconds": 0.0}) for way in WAYS}
        lines.append(f"| {corner} | {klass} | {len(cells)} | {t['centres']} | {t['selected']} | {t['turn_only']} | {t['missed']} | "
                     f"{t['passed']} | {t['estimate_passed']} | {f['full']['decks']} / {f['selected']['decks']} | "
                     f"{f['full']['cpu_seconds']:.0f} / {f['selected']['cpu_seconds']:.0f} |")
    lines += ["", "## Verdict by class of corners", ""]
    for klass in CORNER_CLASSES:
        if klass not in classes:
            lines.append(f"- {klass}: no corner of this class ran; full probing stays.")
            continue
        on, missed = classes[klass]
        if on:
            lines.append(f"- {klass}: the selection passed by no centre past half the bound; it may be switched on.")
        else:
            top = worst(missed)
            lines.append(f"- {klass}: the selection passed by {len(missed)} centre probes past half the bound "
                         f"(worst {top.corner} {short(top.cell)} {top.edge} {top.kind} at {top.slew:.4g} ns, "
                         f"{top.index * 1000:.4g} fF: table {top.table * 1000:.4g} ps, probe {top.probe * 1000:.4g} "
                         f"ps); full probing stays.")
    lines += ["", "## Centres passed by", ""] + passed_table([c for _, _, _, centres in corners for c in passed_by(centres)])
    lines += ["", "## Centres the estimate alone would have passed by", ""] + passed_table(
        [c for _, _, _, centres in corners for c in passed_by_estimate(centres)])
    return "\n".join(lines) + "\n"


def passed_table(missed_all):
    lines = []
    if not missed_all:
        lines.append("None.")
    else:
        lines += ["| corner | cell | edge | table | round | slew (ns) | index (fF) | table (ps) | probe (ps) | error (ps) | "
                  "estimate (ps) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in sorted(missed_all, key=lambda c: -abs(c.error_ps)):
            estimate = "none" if c.estimate is None else f"{c.estimate * 1000:.3g}"
            lines.append(f"| {c.corner} | {short(c.cell)} | {c.edge} | {c.kind} | {c.round} | {c.slew:.4g} | "
                         f"{c.index * 1000:.4g} | {c.table * 1000:.4g} | {c.probe * 1000:.4g} | {c.error_ps:+.3g} | "
                         f"{estimate} |")
    return lines


def run_corner(project, corner, cells, header, netlists, runners, folder):
    """Both ways at one corner, full probing first; the full way's rounds are written to
    build/probes/full-CORNER.json as soon as it ends. Returns the full way's Watch."""
    watch = Watch()
    for way in WAYS:
        characterise(project.kit, project.config, corner, header, cells, netlists, runners[way], folder / way / "results",
                     way == "selected", watch if way == "full" else None)
        if way == "full":
            (folder / f"full-{corner['name']}.json").write_text(json.dumps(watch.rounds))
    return watch


def run_ways(project, plan, header, cells, netlists, records, folder):
    """Every corner in a thread of its own, both ways on one pool of workers; each way keeps its own count."""
    retries = project.config["simulation"]["retries"]
    runners = {way: Runner(folder / way, project.workers, retries, records=records) for way in WAYS}
    with runners["full"].shared(), ThreadPoolExecutor(max_workers=len(plan)) as threads:
        runners["selected"].pool = runners["full"].pool
        futures = {corner["name"]: threads.submit(run_corner, project, corner,
                                                  [cell for cell in cells if cell.name in names], header, netlists,
                                                  runners, folder)
                   for corner, names in plan}
        errors = [error for error in (future.exception() for future in futures.values()) if error]
    if errors:
        raise errors[0]
    return {way: runner.by_corner for way, runner in runners.items()}, \
        {name: future.result() for name, future in futures.items()}


def main(project, arguments):
    output = report_path(arguments.output, project.build, "probes.md", arguments.run)
    folder = project.build / "probes"
    plan = scopes(project, arguments.config)
    header, cells = project.kit_cells()
    netlists = project.netlists(cells)
    records = folder / "record"
    folder.mkdir(parents=True, exist_ok=True)
    figures, watches = run_ways(project, plan, header, cells, netlists, records, folder)
    corners = []
    for corner, names in plan:
        centres = [c for snapshot in watches[corner["name"]].rounds for c in judge(corner["name"], snapshot)]
        corners.append((corner["name"], corner_class(corner), names, centres))
    classes = verdicts([(klass, centres) for _, klass, _, centres in corners])
    for watch in watches.values():
        for snapshot in watch.rounds:
            snapshot["estimates"] = estimates_of(snapshot)
    (folder / "probes.json").write_text(json.dumps({
        "run": arguments.run, "figures": figures,
        "rounds": {name: watch.rounds for name, watch in watches.items()}}))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(arguments.run, corners, figures, classes))
    for name, klass, _, centres in corners:
        t = tally(centres)
        print(f"probes: {name} ({klass}): {t['centres']} centres, {t['selected']} selected, {t['missed']} past half "
              f"the bound, {t['passed']} passed by; decks {figures['full'].get(name, {}).get('decks')} full, "
              f"{figures['selected'].get(name, {}).get('decks')} selected")
    print(f"probes: wrote {output}")
    return True
