"""Bus paths: one enabled three-state driver and one or three disabled drivers of the same cell on
one net, the disabled drivers' data input held at 0 or at 1."""
import re
from dataclasses import dataclass

from .arcs import inputs_of, outputs_of
from .logic import evaluate, tokens
from .paths import BOUND_PCT, Case, PathError, Setting
from .pending import scoped_rows
from .synth import Instance, Netlist

COUNTS = (1, 3)            # disabled drivers on the bus
STATES = (0, 1)            # data input of every disabled driver
EDGES = ("rise", "fall")   # of the bus
SETTING = Setting("bus", 0.05, (("z", 0.005),))
ROW_PREFIX = "ensub:bus:"
ROW_KEY = re.compile(rf"{re.escape(ROW_PREFIX)}(?P<corner>[^/\s]+)/(?P<cell>[^/\s]+)/\S+")


def short(cell):
    return cell.split("__")[-1]


@dataclass(frozen=True)
class Pins:
    data: str
    enable: str
    output: str
    enabled: int           # enable level that turns the driver on
    inverting: bool


def driver_pins(cell):
    """Data, enable and output pin of a three-state driver, from its function and three_state."""
    outputs = outputs_of(cell)
    if len(outputs) != 1 or not outputs[0].three_state or not outputs[0].function:
        raise PathError(f"{cell.name}: not a three-state driver with one output")
    output = outputs[0]
    inputs = inputs_of(cell)
    enables = [pin for pin in inputs if pin in tokens(output.three_state)]
    data = [pin for pin in inputs if pin not in enables]
    if len(enables) != 1 or len(data) != 1:
        raise PathError(f"{cell.name}: expected one data and one enable input, got {data} and {enables}")
    off = [level for level in (0, 1) if evaluate(output.three_state, {enables[0]: level})]
    if len(off) != 1:
        raise PathError(f"{cell.name}: three_state {output.three_state} does not depend on {enables[0]}")
    low = evaluate(output.function, {data[0]: 0})
    high = evaluate(output.function, {data[0]: 1})
    if low == high:
        raise PathError(f"{cell.name}: function {output.function} does not depend on {data[0]}")
    return Pins(data[0], enables[0], output.name, 1 - off[0], bool(low))


def bus_netlist(cell, count, library):
    """u0 enabled drives z from a; u1 onwards are disabled, their data input on a_off.
    library: the written library as libread.read_library gives it."""
    if cell.name not in library:
        raise PathError(f"bus netlist: {cell.name} is not in the library")
    pins = driver_pins(cell)
    missing = [pin for pin in (pins.data, pins.enable, pins.output) if pin not in library[cell.name]["directions"]]
    if missing:
        raise PathError(f"bus netlist: {cell.name} in the library has no pin {', '.join(missing)}")
    netlist = Netlist(f"bus_{short(cell.name)}_{count}", inputs=["a", "en", "a_off", "en_off"], outputs=["z"])
    netlist.instances.append(Instance(cell.name, "u0", {pins.data: "a", pins.enable: "en", pins.output: "z"}))
    for number in range(1, count + 1):
        netlist.instances.append(Instance(cell.name, f"u{number}",
                                          {pins.data: "a_off", pins.enable: "en_off", pins.output: "z"}))
    return netlist


def verilog(netlist):
    """The netlist in the form that ensub.synth.read_netlist reads."""
    ports = netlist.inputs + netlist.outputs
    lines = [f"module {netlist.module}({', '.join(ports)});"]
    lines += [f"  input {name};" for name in netlist.inputs]
    lines += [f"  output {name};" for name in netlist.outputs]
    lines += [f"  wire {name};" for name in netlist.wires]
    for instance in netlist.instances:
        connections = [f"    .{pin}({net})" for pin, net in instance.pins.items()]
        lines.append(f"  {instance.cell} {instance.name} (")
        lines.append(",\n".join(connections))
        lines.append("  );")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def bus_cases(cell, count):
    pins = driver_pins(cell)
    cases = []
    for state in STATES:
        for edge in EDGES:
            start_edge = {"rise": "fall", "fall": "rise"}[edge] if pins.inverting else edge
            held = (("a_off", state), ("en", pins.enabled), ("en_off", 1 - pins.enabled))
            cases.append(Case(f"{short(cell.name)}/{count}off/A{state}", "a", start_edge, "z", edge, held))
    return cases


def row_key(corner, case):
    return f"{ROW_PREFIX}{corner}/{case.path}/{case.end_edge}"


def result_key(result):
    """A bus stage (ensub.busstage) names its own row; a bus case is keyed by its end edge at z."""
    return getattr(result, "key", None) or row_key(result.corner, result.case)


@dataclass
class Judgement:
    key: str
    verdict: str     # pass, listed miss, miss, row without a miss, row without a case, unreadable row
    error_pct: float = None


def judge(results, rows, corners, cells):
    """Each bus result against the bound and the pending rows: a miss is listed when a row names it,
    and a row whose case passes, or names no case that ran, is an error. Only rows of the corners and
    cells that ran (corners: names; cells: kit names) are judged; a row of another corner or cell is
    left alone, and a row that does not read as CORNER/CELL/... is an error."""
    scope = {(corner, short(cell)) for corner in corners for cell in cells}
    keyed, unreadable = scoped_rows(rows, ROW_PREFIX, ROW_KEY, scope)
    judgements = []
    seen = set()
    for result in results:
        key = result_key(result)
        seen.add(key)
        if result.passed:
            verdict = "row without a miss" if key in keyed else "pass"
        else:
            verdict = "listed miss" if key in keyed else "miss"
        judgements.append(Judgement(key, verdict, result.error_pct))
    for key in sorted(set(keyed) - seen):
        judgements.append(Judgement(key, "row without a case"))
    judgements += [Judgement(key, "unreadable row") for key in unreadable]
    return judgements


def failed(judgements):
    return [j for j in judgements if j.verdict not in ("pass", "listed miss")]


def describe(judgement):
    if judgement.error_pct is None:
        return f"{judgement.key}: {judgement.verdict}"
    return f"{judgement.key}: {judgement.verdict}, {judgement.error_pct:+.1f} % (bound {BOUND_PCT:g} %)"
