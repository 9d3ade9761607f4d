import copy
import os
import re
import shutil
import subprocess
from pathlib import Path

from .arcs import OPPOSITE
from .benches import SUPPLY_NODES, fmt, ramp_pwl
from .characterise import CharacteriseError, characterise
from .kit import kit_subckt, read_kit_liberty
from .liberty import write_library
from .measure import finite_number
from .outputs import report_path
from .runner import EDGE_START, TIME_UNIT, FixedRender, Job, Runner
from .simulation import point_counts
from .spice import deck_header, file_hash, model_lines, template

FIRST = "sky130_fd_sc_hd__einvp_2"
SECOND = "sky130_fd_sc_hd__ebufn_2"
FIRST_NODES = {"A": "in", "TE": "en", "Z": "mid"}
SECOND_NODES = {"A": "mid", "TE_B": "en_b", "Z": "out"}
CORNER = "tt_025C_1v80"
INPUT_SLEW = 0.1          # ns
LOADS = (0.010, 0.002)    # pF on out
EDGES = ("rise", "fall")  # of out, and of mid
NODES = ("mid", "out")
WINDOW = 3e-9             # s after the input edge ends
SCRIPT = Path("sta/two_stage.tcl")
ARRIVAL = re.compile(r"^ARRIVAL\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class StaError(RuntimeError):
    pass


def parse_arrivals(output):
    """Arrivals (ns) keyed by (edge of out, node) from the ARRIVAL lines of two_stage.tcl."""
    arrivals = {}
    for edge, node, text in ARRIVAL.findall(output):
        value = finite_number(text, f"arrival {edge} {node}", StaError)
        if (edge, node) in arrivals:
            raise StaError(f"arrival {edge} {node} reported twice")
        arrivals[(edge, node)] = value
    expected = {(edge, node) for edge in EDGES for node in NODES}
    if set(arrivals) != expected:
        missing = sorted(expected - set(arrivals))
        extra = sorted(set(arrivals) - expected)
        raise StaError(f"sta arrivals missing {missing}, unexpected {extra}:\n{output[-1500:]}")
    return arrivals


def run_sta(library, load, log):
    if shutil.which("sta") is None:
        raise StaError("sta is not on PATH")
    environment = dict(os.environ, ENSUB_LIBERTY=str(Path(library).resolve()), ENSUB_INPUT_SLEW=fmt(INPUT_SLEW),
                       ENSUB_OUTPUT_LOAD=fmt(load))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                            env=environment)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StaError(f"sta exited {result.returncode} on {library}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return parse_arrivals(result.stdout)


def find_corner(project):
    for corner in project.corners():
        if corner["name"] == CORNER:
            return corner
    raise CharacteriseError(f"corner {CORNER} is not in the configuration")


def external_library(project, header, cells, corner, netlists):
    config = copy.deepcopy(project.config)
    config["build"] = str(project.build / "twostage" / "external")
    config["cells"] = [cell.name for cell in cells]
    config["simulation"]["load_index"] = "external"
    build = Path(config["build"])
    runner = Runner(build, project.workers, config["simulation"]["retries"])
    results = characterise(project.kit, config, corner, header, cells, netlists, runner, build / "results")
    return write_library(build / "lib" / f"ensub__{corner['name']}.lib", project.kit.library, header, corner, cells,
                         results)


def nodes(kit, cell, mapping):
    names = dict(SUPPLY_NODES, **mapping)
    ports = kit_subckt(kit, cell).ports
    unknown = [port for port in ports if port not in names]
    if unknown:
        raise CharacteriseError(f"{cell}: no chain node for {', '.join(unknown)}")
    return " ".join(names[port] for port in ports)


def chain_deck(project, header, corner, netlists, load, edge):
    simulation = project.config["simulation"]
    vdd = corner["vdd"]
    input_edge = OPPOSITE[edge]
    pwl, ramp_end = ramp_pwl(header.driver_waveform, INPUT_SLEW, EDGE_START, vdd, input_edge == "rise", TIME_UNIT)
    stop = ramp_end + WINDOW
    title = f"two stage {FIRST} to {SECOND} out {edge} load {fmt(load)} pF {corner['name']}"
    return template("two_stage").format(
        header=deck_header(title, model_lines(project.kit, corner), [netlists[FIRST], netlists[SECOND]],
                           simulation["options"], corner["temp"]),
        first_nodes=nodes(project.kit, FIRST, FIRST_NODES), first_cell=FIRST,
        second_nodes=nodes(project.kit, SECOND, SECOND_NODES), second_cell=SECOND,
        vdd=fmt(vdd), input_pwl=pwl, load=fmt(load * 1e-12), step=fmt(stop / point_counts(simulation, corner)["two_stage"]),
        stop=fmt(stop), input_edge=input_edge, output_edge=edge,
        input_mid=fmt(header.attributes[f"input_threshold_pct_{input_edge}"] / 100 * vdd),
        output_mid=fmt(header.attributes[f"output_threshold_pct_{edge}"] / 100 * vdd))


def simulate_chain(project, header, corner, netlists):
    """ngspice arrivals (ns) keyed by (load, edge of out, node)."""
    jobs = [Job("two_stage", f"out {edge} at {load * 1000:g} fF",
                FixedRender(chain_deck(project, header, corner, netlists, load, edge)), list(NODES),
                {"load": load, "edge": edge})
            for load in LOADS for edge in EDGES]
    runner = Runner(project.build / "twostage", project.workers, project.config["simulation"]["retries"])
    arrivals = {}
    for job, values in zip(jobs, runner.run(jobs, "two stage")):
        for node in NODES:
            arrivals[(job.context["load"], job.context["edge"], node)] = values[node] / TIME_UNIT
    return arrivals


def error_pct(model, reference):
    return (model - reference) / reference * 100


def table(node, sta, spice):
    lines = ["| load on out (fF) | out edge | STA total (ps) | STA external (ps) | ngspice (ps) "
             "| error total | error external |",
             "|---|---|---|---|---|---|---|"]
    for load in LOADS:
        for edge in EDGES:
            total = sta["total"][load][(edge, node)]
            external = sta["external"][load][(edge, node)]
            reference = spice[(load, edge, node)]
            lines.append(f"| {load * 1000:g} | {edge} | {total * 1000:.1f} | {external * 1000:.1f} "
                         f"| {reference * 1000:.1f} | {error_pct(total, reference):+.1f} % "
                         f"| {error_pct(external, reference):+.1f} % |")
    return "\n".join(lines)


def worst(sta, spice, convention):
    return max(abs(error_pct(sta[convention][load][(edge, node)], spice[(load, edge, node)]))
               for load in LOADS for edge in EDGES for node in NODES)


def report(command, date, libraries, sta, spice, run=None):
    made = f"{run} (`{command}`, {date})" if run else f"`{command}`, {date}"
    listed = ", ".join(f"{convention} `{path}` (sha256 {file_hash(path)[:12]})"
                       for convention, path in libraries.items())
    return f"""# Two-stage path and the load index convention

We time u1 {FIRST} (A = in, TE = 1, Z = mid) driving u2 {SECOND} (A = mid, TE_B = 0, Z = out)
at {CORNER}, input slew {fmt(INPUT_SLEW * 1000)} ps on in, external load on out only. The "total" library's benches
place index_2 minus C_Z on Z, the "external" library's place the whole index_2; OpenSTA adds the driver's Z pin
capacitance to each net under both. The reference is ngspice on the chain of the two Magic netlists, input shaped by
the kit's driver waveform. Arrivals run from 50 % of in to 50 % of the node; error is STA minus ngspice over ngspice.

Run: {made}.
Libraries: {listed}.

## Arrival at out

{table("out", sta, spice)}

## Arrival at mid (u1/Z)

{table("mid", sta, spice)}

Largest error over both tables: total {worst(sta, spice, "total"):.1f} %,
external {worst(sta, spice, "external"):.1f} %.
"""


def main(project, arguments):
    run = getattr(arguments, "run", None)
    output = report_path(getattr(arguments, "output", None), project.build, "two-stage.md", run)
    corner = find_corner(project)
    load_index = project.config["simulation"].get("load_index", "total")
    if load_index != "total":
        raise CharacteriseError(f"the configuration's load_index is {load_index}; the project library must be total")
    header, cells = read_kit_liberty(project.kit.liberty, [FIRST, SECOND])
    netlists = project.netlists(cells)
    libraries = {"total": project.library(corner)}
    if not libraries["total"].is_file():
        raise CharacteriseError(f"library missing, run ensub run: {libraries['total']}")

    # external convention library
    libraries["external"] = external_library(project, header, cells, corner, netlists)

    # OpenSTA on both libraries
    sta = {}
    for convention, library in libraries.items():
        sta[convention] = {load: run_sta(library, load, project.build / "twostage" / "sta" /
                                         f"{convention}-{load * 1000:g}fF.log")
                           for load in LOADS}

    # ngspice on the chain
    spice = simulate_chain(project, header, corner, netlists)

    command = f"ensub --config {arguments.config}"
    if arguments.workers:
        command += f" --workers {arguments.workers}"
    command += " twostage"
    date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    text = report(command, date, libraries, sta, spice, run)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text)
    print(f"wrote {output}")
