"""Whole timed paths of a mapped bus design (ensub.synth.DESIGNS): OpenSTA arrivals, the same chains in
ngspice, the SDF round trip, and a sum of one path's arcs recomputed from the Liberty tables."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .benches import DISABLE_RAMP, HOLD_INTRINSICS, SUPPLY_NODES, fmt, fmt_time, hold_source, ramp_pwl
from .interp import bilinear
from .kit import kit_subckt
from .logic import TOKEN, evaluate
from .measure import finite_number
from .runner import EDGE_START, TIME_UNIT, FixedRender, Job
from .simulation import point_counts
from .spice import deck_header, model_lines, template

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
BOUND_PCT = 10.0          # whole timed paths, the brief's bound
SDF_ARRIVAL_PS = 0.5      # arrivals before and after read_sdf, SDF written with 5 digits in ns
SUM_PCT = 1.0             # recomputed sum of arcs against OpenSTA's arrival
WINDOW = 3e-9             # s after the input edge ends, at least
WINDOW_INTRINSICS = 15    # per stage, in intrinsic delays of the corner estimate

# synth/tristate_bus.v. Every net is driven in every case: bus_a, bus_b, wide, y and q each have one driver on.
PATHS = {
    "data": "d0 through ebufn_2, einvn_1, einvp_2 and einvn_4 to q, data arcs only",
    "enable": "oe0_n falling, through the three_state_enable arc of ebufn_2, then einvn_1, einvp_2 and einvn_4 to q",
    "largest": "d2 through einvp_2, einvp_8 and ebufn_8 to y",
    "smallest": "d1 through ebufn_2 and einvn_1 to m",
}
DATA_HELD = {"oe0_n": 0, "oe1_n": 1, "d1": 0, "en_n": 0, "te0": 1, "te1": 0, "d2": 0, "te2": 1, "oe2_n": 0}
LARGEST_HELD = {"oe0_n": 0, "d0": 0, "oe1_n": 1, "d1": 0, "en_n": 0, "te0": 0, "te1": 1, "te2": 1, "oe2_n": 0}
SMALLEST_HELD = {"oe0_n": 1, "d0": 0, "oe1_n": 0, "en_n": 0, "te0": 0, "te1": 1, "d2": 0, "te2": 1, "oe2_n": 0}
ENABLE_HELD = {key: value for key, value in DATA_HELD.items() if key != "oe0_n"}


@dataclass(frozen=True)
class Case:
    path: str
    start: str
    start_edge: str
    end: str
    end_edge: str
    held: tuple                # ((port, 0 or 1), ...)
    hold: tuple = None         # (net, level) held before an enable edge, released at the edge

    @property
    def name(self):
        return f"{self.path}:{self.start}-{self.start_edge}:{self.end}-{self.end_edge}"


def _held(values, **more):
    return tuple(sorted(dict(values, **more).items()))


CASES = (
    Case("data", "d0", "rise", "q", "fall", _held(DATA_HELD)),
    Case("data", "d0", "fall", "q", "rise", _held(DATA_HELD)),
    Case("enable", "oe0_n", "fall", "q", "fall", _held(ENABLE_HELD, d0=1), ("bus_a", 0)),
    Case("enable", "oe0_n", "fall", "q", "rise", _held(ENABLE_HELD, d0=0), ("bus_a", 1)),
    Case("largest", "d2", "rise", "y", "rise", _held(LARGEST_HELD)),
    Case("largest", "d2", "fall", "y", "fall", _held(LARGEST_HELD)),
    Case("smallest", "d1", "rise", "m", "fall", _held(SMALLEST_HELD)),
    Case("smallest", "d1", "fall", "m", "rise", _held(SMALLEST_HELD)),
)


@dataclass(frozen=True)
class Setting:
    name: str
    input_slew: float          # ns, on every input
    loads: tuple               # ((output port, pF), ...)


SETTINGS = (
    Setting("light", 0.1, (("m", 0.005), ("q", 0.01), ("y", 0.02))),
    Setting("heavy", 0.5, (("m", 0.02), ("q", 0.05), ("y", 0.1))),
)

# synth/tristate_bus_inverting.v. bus_b, m and q each have one driver on in every case.
INVERTING_PATHS = {
    "data": "d0 through einvp_2, einvn_1 and einvp_2 to q, data arcs only",
    "enable": "te0 rising, through the three_state_enable arc of einvp_2, then einvn_1 and einvp_2 to q",
    "stage": "en_n falling, through the three_state_enable arc of einvn_1, then einvp_2 to q",
}
INVERTING_DATA_HELD = {"te0": 1, "te1": 0, "d1": 0, "en_n": 0, "te2": 1}
INVERTING_ENABLE_HELD = {key: value for key, value in INVERTING_DATA_HELD.items() if key != "te0"}
INVERTING_STAGE_HELD = {key: value for key, value in INVERTING_DATA_HELD.items() if key != "en_n"}
INVERTING_CASES = (
    Case("data", "d0", "rise", "q", "fall", _held(INVERTING_DATA_HELD)),
    Case("data", "d0", "fall", "q", "rise", _held(INVERTING_DATA_HELD)),
    Case("enable", "te0", "rise", "q", "fall", _held(INVERTING_ENABLE_HELD, d0=1), ("bus_b", 1)),
    Case("enable", "te0", "rise", "q", "rise", _held(INVERTING_ENABLE_HELD, d0=0), ("bus_b", 0)),
    Case("stage", "en_n", "fall", "q", "fall", _held(INVERTING_STAGE_HELD, d0=1), ("m", 0)),
    Case("stage", "en_n", "fall", "q", "rise", _held(INVERTING_STAGE_HELD, d0=0), ("m", 1)),
)
INVERTING_SETTINGS = tuple(Setting(setting.name, setting.input_slew,
                                   tuple((port, load) for port, load in setting.loads if port in ("m", "q")))
                           for setting in SETTINGS)


@dataclass(frozen=True)
class DesignPaths:
    paths: dict        # path name -> what it crosses
    cases: tuple
    settings: tuple


DESIGN_PATHS = {
    "tristate_bus": DesignPaths(PATHS, CASES, SETTINGS),
    "tristate_bus_inverting": DesignPaths(INVERTING_PATHS, INVERTING_CASES, INVERTING_SETTINGS),
}


class PathError(RuntimeError):
    pass


def design_paths(top):
    if top not in DESIGN_PATHS:
        raise PathError(f"no timed paths for the design {top}")
    return DESIGN_PATHS[top]


def case_problems(netlist, case, pins):
    """Where a case would leave the mapped design floating or fighting: an input that is neither held nor
    the start port, a held port that is not an input, a driven net with no driver on, or more than one,
    once the start port has made its edge, or an enable case that holds a net its start port does not
    switch. pins: cell name -> ensub.bus.Pins."""
    inputs = set(netlist.inputs)
    held = dict(case.held)
    problems = []
    if case.start not in inputs:
        problems.append(f"{case.name}: start port {case.start} is not an input")
    if case.start in held:
        problems.append(f"{case.name}: start port {case.start} is also held")
    problems += [f"{case.name}: held port {port} is not an input" for port in sorted(set(held) - inputs)]
    problems += [f"{case.name}: input {port} is neither held nor the start port"
                 for port in sorted(inputs - set(held) - {case.start})]
    levels = dict(held, **{case.start: 1 if case.start_edge == "rise" else 0})
    drivers = {}
    switched = set()
    for instance in netlist.instances:
        if instance.cell not in pins:
            problems.append(f"{case.name}: {instance.name} is {instance.cell}, not a known three-state driver")
            continue
        cell = pins[instance.cell]
        net = instance.pins.get(cell.output)
        enable = instance.pins.get(cell.enable)
        drivers.setdefault(net, 0)
        if enable == case.start:
            switched.add(net)
        if enable not in levels:
            problems.append(f"{case.name}: the enable of {instance.name} ({enable}) is not a held input")
        elif levels[enable] == cell.enabled:
            drivers[net] += 1
    problems += [f"{case.name}: {net} has {count} drivers on" for net, count in sorted(drivers.items()) if count != 1]
    if case.hold is not None and case.hold[0] not in switched:
        problems.append(f"{case.name}: held net {case.hold[0]} is not driven from the start port's enable")
    return problems


# OPENSTA

@dataclass
class StaPath:
    points: list = field(default_factory=list)   # (pin, edge, arrival ns, slew ns)
    nets: dict = field(default_factory=dict)     # net -> capacitance pF, as OpenSTA sums it
    end_edge: str = None
    arrival: float = None


LINE = re.compile(r"^(POINT|NET|ARRIVAL) (\S+) (\S+) (.*)$")


def parse_sta(output, cases, tags):
    """StaPath keyed by (tag, case name) from the lines of sta/paths.tcl. Every case must come back
    once under every tag; a warning, an error or a line that does not parse fails."""
    problems = [line for line in output.splitlines() if re.match(r"^\s*(Warning|Error)\b", line)]
    if problems:
        raise PathError("sta reported: " + "; ".join(problems[:5]))
    names = {case.name for case in cases}
    paths = {}
    for line in output.splitlines():
        if not re.match(r"^(POINT|NET|ARRIVAL) ", line):
            continue
        match = LINE.match(line)
        if not match:
            raise PathError(f"unparsed sta line: {line!r}")
        kind, tag, name, rest = match.groups()
        if tag not in tags or name not in names:
            raise PathError(f"sta line for an unknown case: {line!r}")
        path = paths.setdefault((tag, name), StaPath())
        words = rest.split()
        if kind == "POINT":
            if len(words) != 4 or words[1] not in ("rise", "fall"):
                raise PathError(f"unparsed sta line: {line!r}")
            path.points.append((words[0], words[1], finite_number(words[2], f"arrival at {words[0]}", PathError),
                                finite_number(words[3], f"slew at {words[0]}", PathError)))
        elif kind == "NET":
            if len(words) != 2:
                raise PathError(f"unparsed sta line: {line!r}")
            path.nets[words[0]] = finite_number(words[1], f"capacitance of {words[0]}", PathError)
        else:
            if len(words) != 2 or words[0] not in ("rise", "fall"):
                raise PathError(f"unparsed sta line: {line!r}")
            if path.arrival is not None:
                raise PathError(f"{tag} {name}: arrival reported twice")
            path.end_edge = words[0]
            path.arrival = finite_number(words[1], f"arrival of {name}", PathError)
    for tag in tags:
        for case in cases:
            path = paths.get((tag, case.name))
            if path is None or path.arrival is None or not path.points:
                raise PathError(f"sta gave no arrival for {tag} {case.name}:\n{output[-1500:]}")
            if path.end_edge != case.end_edge:
                raise PathError(f"{tag} {case.name}: sta ends on {path.end_edge}, the case on {case.end_edge}")
    return paths


def disabled_arcs(netlist, cells, held):
    """(instance, input, output) for the data arcs of every three-state output that the held ports turn off:
    every pin that the output's three_state condition names sits on a held port, and the condition is true
    there; the data inputs are the cell's other inputs. OpenSTA cannot tell that such a driver is off, and
    it keeps the largest slew of all drivers of a net, so sta/paths.tcl disables these arcs for the case."""
    values = dict(held)
    by_name = {cell.name: cell for cell in cells}
    arcs = []
    for instance in netlist.instances:
        if instance.cell not in by_name:
            raise PathError(f"{instance.name} is a {instance.cell}, which the configuration does not hold")
        cell = by_name[instance.cell]
        for pin in cell.pins.values():
            if pin.direction != "output" or not pin.three_state:
                continue
            names = {token for token in TOKEN.findall(pin.three_state) if token in cell.pins}
            if not names or any(instance.pins.get(name) not in values for name in names):
                continue
            if evaluate(pin.three_state, {name: values[instance.pins[name]] for name in names}):
                arcs += [(instance.name, data.name, pin.name) for data in cell.pins.values()
                         if data.direction == "input" and data.name not in names]
    return sorted(set(arcs))


def tcl_cases(cases, disabled=None):
    """The cases for sta/paths.tcl: name, start, edges, held ports and the arcs (instance, from, to) disabled."""
    items = []
    for case in cases:
        held = " ".join(f"{port} {value}" for port, value in case.held)
        off = " ".join(" ".join(arc) for arc in (disabled or {}).get(case.name, ()))
        items.append(f"{{{case.name} {case.start} {case.start_edge} {case.end} {case.end_edge} {{{held}}} {{{off}}}}}")
    return " ".join(items)


def run_sta(mode, library, netlist, top, setting, cases, sdf, log, disabled=None, net_loads=()):
    """sta/paths.tcl in write, read or time mode (time: the cases with case analysis, no SDF), with the
    arcs of disabled (case name to (instance, from, to)) disabled for their case and the wire loads of
    net_loads ((net, pF), ...) on internal nets; returns the full output."""
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    environment = dict(os.environ, ENSUB_LIBERTY=str(Path(library).resolve()), ENSUB_TOP=top,
                       ENSUB_NETLIST=str(Path(netlist).resolve()), ENSUB_INPUT_SLEW=fmt(setting.input_slew),
                       ENSUB_LOADS=" ".join(f"{port} {fmt(load)}" for port, load in setting.loads),
                       ENSUB_NET_LOADS=" ".join(f"{net} {fmt(load)}" for net, load in net_loads),
                       ENSUB_CASES=tcl_cases(cases, disabled), ENSUB_SDF=str(Path(sdf).resolve()) if sdf else "",
                       ENSUB_MODE=mode)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(output)
    if result.returncode != 0:
        raise PathError(f"sta exited {result.returncode} ({mode}, {setting.name}):\n{output[-1500:]}")
    return output


# SDF

ANNOTATION_ROW = re.compile(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)
UNANNOTATED = re.compile(r"^\s*delay\s+(\S+)/(\S+) -> (\S+)/(\S+)\s*$", re.M)


@dataclass
class Annotation:
    total: int
    annotated: int
    three_state: int      # unannotated arcs from an enable pin of a three-state output
    other: list           # any other unannotated arc


def parse_annotation(output, netlist, enable_pins):
    """report_annotated_delay -report_unannotated: cell arc counts, and the unannotated arcs sorted
    into those from a three-state enable pin and the rest."""
    row = ANNOTATION_ROW.search(output)
    if not row:
        raise PathError("no cell arcs row in report_annotated_delay")
    total, annotated, missing = (int(x) for x in row.groups())
    if annotated + missing != total:
        raise PathError(f"report_annotated_delay: {annotated} + {missing} is not {total}")
    if "Unannotated Arcs" not in output:
        raise PathError("report_annotated_delay lists no unannotated arcs section")
    cells = {instance.name: instance.cell for instance in netlist.instances}
    three_state = 0
    other = []
    for instance, pin, to_instance, _ in UNANNOTATED.findall(output):
        if instance == to_instance and pin in enable_pins.get(cells.get(instance), ()):
            three_state += 1
        else:
            other.append(f"{instance}/{pin}")
    if three_state + len(other) != missing:
        raise PathError(f"report_annotated_delay: {missing} unannotated cell arcs, {three_state + len(other)} listed")
    return Annotation(total, annotated, three_state, other)


# NGSPICE

def node(net):
    return net.lower()


def instance_lines(kit, netlist):
    lines = []
    for instance in netlist.instances:
        ports = kit_subckt(kit, instance.cell).ports
        nodes = []
        for port in ports:
            if port in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[port])
            elif port in instance.pins:
                nodes.append(node(instance.pins[port]))
            else:
                raise PathError(f"{instance.name} ({instance.cell}): port {port} is not connected")
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    return "\n".join(lines)


def stage_count(sta_path):
    return sum(1 for pin, *_ in sta_path.points if pin.endswith("/Z"))


def threshold(header, kind, edge, vdd):
    return header.attributes[f"{kind}_threshold_pct_{edge}"] / 100.0 * vdd


def measure_lines(measures, case, after, header, vdd):
    """One meas per (name, net, edge) from the start port's edge, both searched after the time after. The
    time prints with twelve digits: at a low rung the edge follows a hold of a millisecond, and six digits
    put td past the edge (1.4226 ms against an edge at 1.4225969 ms at 0.35 V)."""
    lines = []
    for name, net, edge in measures:
        lines.append(f"meas tran {name} trig v({node(case.start)}) val={fmt(threshold(header, 'input', case.start_edge, vdd))} "
                     f"td={fmt_time(after)} {case.start_edge}=1 targ v({node(net)}) "
                     f"val={fmt(threshold(header, 'output', edge, vdd))} td={fmt_time(after)} {edge}=1")
        lines.append(f"echo ENSUB {name} $&{name}")
    return lines


def path_deck(kit, config, corner, header, netlist, netlists, case, setting, sta_path):
    """ngspice deck of the whole mapped design for one case: the start port ramps with the kit's
    driver waveform at the setting's slew, the others are held, the outputs carry the setting's loads.
    An enable case first drives the start net's bus to its final level, disables it, holds the bus at
    the other level as the characterisation bench does, and releases it at the measured edge."""
    vdd = corner["vdd"]
    rising = case.start_edge == "rise"
    intrinsic = corner["estimate"]["intrinsic_ns"] * 1e-9
    hold = ""
    if case.hold is not None:
        start = EDGE_START + DISABLE_RAMP + HOLD_INTRINSICS * intrinsic
        pwl, ramp_end = ramp_pwl(header.driver_waveform, setting.input_slew, start, vdd, rising, TIME_UNIT)
        on_level = vdd if rising else 0.0
        off_level = vdd - on_level
        pwl = (f"0 {fmt(on_level)} {fmt_time(EDGE_START)} {fmt(on_level)} {fmt_time(EDGE_START + DISABLE_RAMP)} "
               f"{fmt(off_level)} " + pwl.split(" ", 2)[2])
        net, level = case.hold
        hold = hold_source(node(net), level * vdd, start, EDGE_START + DISABLE_RAMP)
        after = start - 1e-12
    else:
        start = EDGE_START
        pwl, ramp_end = ramp_pwl(header.driver_waveform, setting.input_slew, start, vdd, rising, TIME_UNIT)
        after = 0.0
    stop = ramp_end + max(WINDOW, WINDOW_INTRINSICS * stage_count(sta_path) * intrinsic)
    held = "\n".join(f"v{port} {node(port)} 0 {fmt(value * vdd)}" for port, value in case.held)
    loads = "\n".join(f"c{port} {node(port)} 0 {fmt(load * 1e-12)}" for port, load in setting.loads)
    cells = sorted({instance.cell for instance in netlist.instances})
    title = f"path {case.name} {setting.name} {corner['name']}"
    measures = [("arrival", case.end, case.end_edge)]
    for pin, edge, *_ in sta_path.points:
        if pin.endswith("/Z"):
            net = netlist.net_of(*pin.split("/"))
            measures.append((f"stage_{node(net)}", net, edge))
    lines = measure_lines(measures, case, after, header, vdd)
    return template("path").format(
        header=deck_header(title, model_lines(kit, corner), [netlists[cell] for cell in cells],
                           config["simulation"]["options"], corner["temp"]),
        instances=instance_lines(kit, netlist), vdd=fmt(vdd), held=held, start=node(case.start), input_pwl=pwl,
        loads=loads, hold=hold, step=fmt(stop / point_counts(config["simulation"], corner)["path"]), stop=fmt(stop),
        measures="\n".join(lines)), [name for name, _, _ in measures]


def path_jobs(kit, config, corner, header, netlist, netlists, setting, sta_paths, cases=CASES):
    jobs = []
    for case in cases:
        text, names = path_deck(kit, config, corner, header, netlist, netlists, case, setting,
                                sta_paths[("cased", case.name)])
        jobs.append(Job(netlist.module, f"{case.name} {setting.name}", FixedRender(text), names,
                        {"case": case.name, "setting": setting.name}))
    return jobs


# COMPARISON

@dataclass
class PathResult:
    corner: str
    setting: str
    case: Case
    sta: float       # ns
    spice: float     # ns
    kit: float = None                              # ns, OpenSTA on the kit's own library, for comparison
    stages: dict = field(default_factory=dict)     # ngspice arrival at each net of the path, ns
    net_capacitance: float = None                  # pF, what OpenSTA sums on the end net

    @property
    def error_pct(self):
        return (self.sta - self.spice) / self.spice * 100.0

    @property
    def passed(self):
        return abs(self.error_pct) <= BOUND_PCT


def worst_path(results):
    if not results:
        raise PathError("no path was compared")
    return max(results, key=lambda r: abs(r.error_pct))


# SUM OF ARCS FROM THE LIBERTY TABLES

def arc_tables(library, cell, related_pin, pin, kinds):
    for timing in library[cell]["timings"]:
        if timing["pin"] == pin and timing["related_pin"] == related_pin and timing["timing_type"] in kinds:
            return timing
    raise PathError(f"{cell}: no {'/'.join(kinds)} arc {related_pin} to {pin} in the library")


def next_edge(timing, edge):
    if timing["timing_sense"] == "positive_unate":
        return edge
    if timing["timing_sense"] == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise PathError(f"timing_sense {timing['timing_sense']} is neither unate")


def arc_sum(library, netlist, sta_path, start_edge):
    """Sum of the path's data arcs, each looked up in the library's own tables at the slew and net
    capacitance that OpenSTA reports at the arc's pins, with the edge carried from arc to arc by each
    arc's timing_sense. Returns (total ns, stages); fails where OpenSTA's edge at a pin differs from
    the carried one. The slew is OpenSTA's, not carried: OpenSTA keeps the largest slew over all arcs
    into a driver pin, the three-state enable arcs of a shared bus included."""
    cells = {instance.name: instance.cell for instance in netlist.instances}
    points = sta_path.points
    edge = start_edge
    if points[0][1] != edge:
        raise PathError(f"sta starts on {points[0][1]}, the case on {edge}")
    total = 0.0
    stages = []
    for (pin_in, edge_in, _, slew), (pin_out, edge_out, _, _) in zip(points, points[1:]):
        instance, related = pin_in.split("/") if "/" in pin_in else (None, None)
        if instance is None or not pin_out.startswith(instance + "/"):
            continue
        if edge_in != edge:
            raise PathError(f"at {pin_in}: sta has {edge_in}, the carried edge is {edge}")
        out_pin = pin_out.split("/")[1]
        timing = arc_tables(library, cells[instance], related, out_pin, ("combinational",))
        edge = next_edge(timing, edge)
        if edge_out != edge:
            raise PathError(f"at {pin_out}: sta has {edge_out}, {cells[instance]} {related} to {out_pin} "
                            f"({timing['timing_sense']}) gives {edge}")
        net = netlist.net_of(instance, out_pin)
        if net not in sta_path.nets:
            raise PathError(f"sta reported no capacitance for {net}")
        load = sta_path.nets[net]
        delay = bilinear(*timing["tables"][f"cell_{edge}"], slew, load)
        stages.append({"instance": instance, "cell": cells[instance], "arc": f"{related}-{out_pin}", "edge": edge,
                       "slew": slew, "load": load, "delay": delay})
        total += delay
    if not stages:
        raise PathError("no arcs on the path")
    return total, stages
