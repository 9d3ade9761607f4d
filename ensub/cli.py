import argparse
import json
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import devices, ladder
from .characterise import CharacteriseError, characterise
from .extract import ExtractError, extract_cell
from .kit import Kit, KitError, kit_corner_name, read_kit_liberty
from .liberty import LibertyError, missed, write_library, write_sample
from .outputs import OutputError, report_path
from .runner import Runner, RunError
from .probereport import ProbeReportError
from .selection import SelectionError
from .simulation import SimulationError
from .steps import StudyError
from .spice import SpiceError
from .twostage import StaError, main as twostage


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"configuration {path} not found")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    if "base" in config:
        base = load_config(path.parent / config.pop("base"))
        for key, value in config.items():
            if isinstance(value, dict) and isinstance(base.get(key), dict):
                base[key] = dict(base[key], **value)
            else:
                base[key] = value
        config = base
    return config


def checks_folder(build, config):
    """build/checks/CONFIG, CONFIG the configuration file's name without .toml."""
    return Path(build) / "checks" / Path(config).stem


class Project:
    def __init__(self, arguments):
        self.config = load_config(arguments.config)
        self.kit = Kit.from_config(self.config)
        self.build = Path(self.config.get("build", "build"))
        # check files of this configuration: two configurations may share one build folder
        self.checks = checks_folder(self.build, arguments.config)
        self.workers = arguments.workers or os.cpu_count()
        self.cells = self.config["cells"]
        self._corners = None
        self._top_rung = None

    def netlist(self, cell):
        return self.build / "netlists" / f"{cell}.spice"

    def netlists(self, cells):
        """Netlist path of each cell; fails where one is not extracted yet."""
        netlists = {cell.name: self.netlist(cell.name) for cell in cells}
        missing = [str(path) for path in netlists.values() if not path.is_file()]
        if missing:
            raise ExtractError("netlists missing, run ensub extract: " + ", ".join(missing))
        return netlists

    def library(self, corner):
        return self.build / "lib" / f"ensub__{corner['name']}.lib"

    def sample(self, corner):
        return self.build / "lib" / "sample" / f"ensub__{corner['name']}.lib"

    def samples(self):
        """Cells of the committed Liberty sample of each corner, by corner name."""
        return self.config.get("liberty", {}).get("sample", {})

    def results(self, corner, cell):
        return self.build / "results" / corner["name"] / f"{cell}.json"

    def kit_corner(self):
        """The configured corner that the kit Liberty file is named after; the rungs scale its estimate."""
        name = kit_corner_name(self.config["kit"]["liberty"], self.config["corner"])
        if name is None:
            raise KitError(f"no configured corner is the kit corner of {self.config['kit']['liberty']}")
        return [corner for corner in self.config["corner"] if corner["name"] == name][0]

    def top_rung(self):
        """Read once a command, because it reads the header of every Liberty file of the kit."""
        if self._top_rung is None:
            self._top_rung = ladder.top_rung(self.kit.liberty_files(), self.kit.library)
        return self._top_rung

    def ladder_supplies(self):
        """Every supply the device bench measures: the kit corner's and every listed rung."""
        return [self.kit_corner()["vdd"]] + ladder.listed_supplies(self.config, self.top_rung())

    def devices_path(self):
        return self.build / "devices" / "devices.json"

    def rungs(self):
        if not ladder.ladder_enabled(self.config):
            return []
        on_currents, threshold = self.device_figures()
        return ladder.rung_corners(self.config, self.top_rung(), self.kit_corner(), on_currents, threshold)

    def device_figures(self):
        """On currents of both devices and the nfet_01v8 Vth (constant current) from the device bench."""
        measured = devices.read(self.devices_path())
        on_currents = {name: entry["on_current"] for name, entry in measured.items() if name in devices.DEVICES}
        return on_currents, measured[devices.THRESHOLD_DEVICE]["vth_cc"]

    def unbuilt_rungs(self):
        """Rungs of the ladder below lowest_built, or None where the configuration selects its rungs."""
        if not ladder.ladder_enabled(self.config) or "select" in self.config["ladder"]:
            return None
        settings = self.config["ladder"]
        top = self.top_rung()
        built = ladder.built_supplies(self.config, top)
        return [ladder.corner_name(settings["process"], settings["temp"], vdd)
                for vdd in ladder.listed_supplies(self.config, top) if vdd not in built]

    def cuts(self):
        """{(corner, cell): {pin: cut}} from the results of every rung that was characterised."""
        found = {}
        for corner in self.corners():
            if not corner.get("rung"):
                continue
            for cell in self.cells:
                path = self.results(corner, cell)
                if not path.is_file():
                    continue
                result = json.loads(path.read_text())
                if "cuts" not in result.get("ladder", {}):
                    raise KitError(f"{path} is a rung result without its ladder section")
                found[(corner["name"], cell)] = {cut["pin"]: cut for cut in result["ladder"]["cuts"]}
        return found

    def corners(self):
        if self._corners is None:
            kit = [] if self.config.get("ladder_only") else [dict(c, time_scale=1.0) for c in self.config["corner"]]
            self._corners = kit + self.rungs()
        return self._corners

    def kit_cells(self):
        return read_kit_liberty(self.kit.liberty, self.cells)


def command_extract(project, arguments):
    for cell in project.cells:
        setting = project.config["extract"]
        path = extract_cell(project.kit, cell, project.build / "netlists", setting["parasitics"],
                            setting.get("merge_ohms", 0.0))
        print(f"extracted {path}")


def command_devices(project, arguments):
    if not devices.main(project, arguments):
        raise SystemExit(1)


def command_survey(project, arguments):
    from . import survey
    survey.main(project, arguments)


def command_scope(project, arguments):
    rungs = ladder.scope_rungs(project.config, project.top_rung())
    if not rungs:
        raise KitError(f"{arguments.config} builds no rung")
    command = f"ensub --config {arguments.config} signoff-scope {arguments.name}"
    path = Path(arguments.output or f"signoff/ladder-{arguments.name}.toml")
    path.write_text(ladder.scope_text(arguments.name, project.cells, rungs, project.config["ladder"]["temp"], command,
                                      project.config["simulation"]["options"], project.samples()))
    print(f"wrote {path}")


def command_characterise(project, arguments):
    header, cells = project.kit_cells()
    if arguments.cell:
        unknown = set(arguments.cell) - {cell.name for cell in cells}
        if unknown:
            raise KitError(f"not in the configuration: {', '.join(sorted(unknown))}")
        cells = [cell for cell in cells if cell.name in arguments.cell]
    netlists = project.netlists(cells)
    runner = Runner(project.build, project.workers, project.config["simulation"]["retries"])
    corners = project.corners()
    # corners in threads on one pool, so that one corner's last long decks of a round leave no core idle
    with runner.shared(), ThreadPoolExecutor(max_workers=max(1, len(corners))) as threads:
        futures = [threads.submit(characterise, project.kit, project.config, corner, header, cells, netlists, runner,
                                  project.build / "results") for corner in corners]
        errors = [error for error in (future.exception() for future in futures) if error]
    for error in errors[1:]:
        print(f"characterise: {error}", file=sys.stderr)
    if errors:
        raise errors[0]
    per_deck = f", {runner.cpu_seconds / runner.simulated:.2f} s a deck" if runner.simulated else ""
    print(f"decks simulated {runner.simulated}, from cache {runner.hits}, ngspice CPU {runner.cpu_seconds:.0f} s{per_deck}")
    for name, figures in sorted(runner.by_corner.items()):
        if figures["points"]:
            print(f"{name}: {figures['decks']} decks, {figures['points']} table points, ngspice CPU "
                  f"{figures['cpu_seconds']:.0f} s, {figures['cpu_seconds'] / figures['points']:.3f} s a table point")
    # the figures of the last run that simulated, so that a run from the cache keeps the time of the decks
    record = project.checks / "characterise.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    if runner.simulated:
        record.write_text(json.dumps({"cells": [cell.name for cell in cells], "simulated": runner.simulated,
                                      "cached": runner.hits, "cpu_seconds": runner.cpu_seconds,
                                      "corners": runner.by_corner}, indent=1))


def command_liberty(project, arguments):
    header, cells = project.kit_cells()
    samples = project.samples()
    for corner in project.corners():
        results = {}
        for cell in cells:
            path = project.results(corner, cell.name)
            if not path.is_file():
                raise CharacteriseError(f"no results for {cell.name} at {corner['name']}: {path}")
            results[cell.name] = json.loads(path.read_text())
        path = write_library(project.library(corner), project.kit.library, header, corner, cells, results)
        print(f"wrote {path}")
        if corner["name"] in samples:
            print(f"wrote {write_sample(project.sample(corner), path, samples[corner['name']])}")
        for name, result in results.items():
            for arc in filter(missed, result["arcs"]):
                for edge, misses in arc["misses"].items():
                    for miss in misses:
                        print(f"left out {name} {arc['related_pin']}-{arc['pin']} {arc['timing_type']} {edge}: "
                              f"{miss['kind']} at {miss['slew']:.4g} ns, {miss['index'] * 1000:.4g} fF, "
                              f"table {miss['table'] * 1000:.4g} ps, probe {miss['probe'] * 1000:.4g} ps")


def command_check(project, arguments):
    from .checks import (arcs, busload, coverage, disable, history, mapping, options, outcap, paths, resistance,
                         signoffoptions)
    failed = False
    simulated = (("signoff-options", signoffoptions), ("outcap", outcap), ("busload", busload), ("options", options), ("arcs", arcs),
                 ("disable", disable), ("history", history), ("mapping", mapping), ("paths", paths),
                 ("resistance", resistance))
    for name, check in simulated + (("coverage", coverage),):
        if arguments.which == name:
            failed |= not check.main(project, arguments)
        elif arguments.which == "all" and name != "coverage":
            # --output names the paths report; history keeps its own under the build folder
            own = arguments if name == "paths" else argparse.Namespace(**dict(vars(arguments), output=None))
            failed |= not check.main(project, own)
    if failed:
        raise SystemExit(1)


def command_report(project, arguments):
    from . import candidates, centres, kitreport, ladderreport, probereport, resistancereport, steps
    report = {"centres": centres, "kit-corner": kitreport, "ladder": ladderreport, "netlists": candidates,
              "probes": probereport, "resistance": resistancereport, "steps": steps}[arguments.which]
    if not report.main(project, arguments):
        raise SystemExit(1)


def command_run(project, arguments):
    # refuse a paths report that needs a run before the hour of characterisation, not after it
    report_path(arguments.output, project.build, "paths.md", arguments.run)
    command_extract(project, arguments)
    if ladder.ladder_enabled(project.config):
        command_devices(project, arguments)
    command_characterise(project, arguments)
    command_liberty(project, arguments)
    arguments.which = "all"
    command_check(project, arguments)


def command_study(project, arguments):
    from . import study
    if not study.main(project, arguments):
        raise SystemExit(1)


def command_twostage(project, arguments):
    twostage(project, arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ensub")
    parser.add_argument("--config", default="configs/ensub.toml")
    parser.add_argument("--workers", type=int, default=None)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("extract")
    commands.add_parser("devices")
    characterise_parser = commands.add_parser("characterise")
    characterise_parser.add_argument("--cell", action="append", default=[],
                                     help="characterise only this cell of the configuration (repeatable)")
    commands.add_parser("liberty")
    check = commands.add_parser("check")
    check.add_argument("which", choices=["signoff-options", "outcap", "busload", "options", "arcs", "disable", "history",
                                         "mapping", "paths", "resistance", "coverage", "all"])
    check.add_argument("--report", default=None,
                       help="signoff report.json: arcs items for the stand-in, the reference check for coverage")
    check.add_argument("--run", default=None, help="paths, history: the run that made the figures, named in the report")
    check.add_argument("--output", default=None,
                       help="paths, history: where the report goes (default build/reports/paths.md, history.md); "
                            "a file outside the build folder needs --run")
    report = commands.add_parser("report")
    report.add_argument("which", choices=["centres", "kit-corner", "ladder", "netlists", "probes", "resistance", "steps"])
    report.add_argument("--report", default=None, help="signoff output folder of the kit configuration")
    report.add_argument("--candidate", action="append", default=[],
                        help="netlists: NAME=CONFIG of a candidate whose checks have run (repeatable)")
    report.add_argument("--run", required=True, help="the run that made the figures, named in the report")
    report.add_argument("--output", default=None,
                        help="default build/reports/kit-corner.md, ladder.md, netlists.md, probes.md, resistance.md, "
                             "steps.md")
    run = commands.add_parser("run")
    run.add_argument("--report", default=None)
    run.add_argument("--run", default=None, help="the run that made the figures, named in the check reports")
    run.add_argument("--output", default=None, help="where check paths writes its report (default build/reports/paths.md)")
    run.set_defaults(cell=[])
    survey_parser = commands.add_parser("survey", help="sign changes of einvp_2 and einvn_1 delays at 0.50, 0.40, 0.35 V")
    survey_parser.add_argument("--output", default=None, help="default build/survey/survey.md")
    scope = commands.add_parser("signoff-scope", help="write the corners and cells of a ladder scope for signoff")
    scope.add_argument("name", help="the scope, ci or full")
    scope.add_argument("--output", default=None, help="default signoff/ladder-NAME.toml")
    study_parser = commands.add_parser("study", help="fit and test the supply ratios of Eq. 10, 11 and 13 on the rungs")
    study_parser.add_argument("--run", required=True, help="the run that made the figures, named in the report")
    study_parser.add_argument("--output", default=None, help="default build/reports/study.md")
    study_parser.add_argument("--plots", default=None, help="folder of the PNG plots (default beside the report, study/)")
    twostage_parser = commands.add_parser("twostage")
    twostage_parser.add_argument("--run", default=None, help="the run that made the figures, named in the report")
    twostage_parser.add_argument("--output", default=None,
                                 help="where the report goes (default build/reports/two-stage.md); a file outside "
                                      "the build folder needs --run")
    arguments = parser.parse_args(argv)
    handlers = {"extract": command_extract, "devices": command_devices, "characterise": command_characterise, "liberty": command_liberty,
                "check": command_check, "report": command_report, "run": command_run, "twostage": command_twostage,
                "signoff-scope": command_scope, "survey": command_survey, "study": command_study}
    try:
        handlers[arguments.command](Project(arguments), arguments)
    except (KitError, ExtractError, SpiceError, RunError, StaError, devices.DeviceError, LibertyError,
            OutputError, SimulationError, StudyError, SelectionError, ProbeReportError) as error:
        print(f"ensub: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
