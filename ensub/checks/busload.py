"""ensub check busload: the inner stack node of a disabled einvp_2, estimated from its extracted
netlist and the nfet_01v8 capacitance parameters, against the rail-step bench."""
import json
import re

from ..nets import NetlistError, Nets
from .common import CheckError, Comparison, summarise, write_report

NAME = "busload"
CELL = "sky130_fd_sc_hd__einvp_2"
NODE = "a_204_47#"        # between the A and the TE pull-down stacks, next to Z
OUTPUT = "Z"
ON = {"A": 1, "TE": 0}     # disabled, the A device joins the node to Z
OFF = {"A": 0, "TE": 0}    # disabled, the node is cut off from Z
RAIL_STEP = "0 to 0.09"
BOUND_PCT = 30.0
EPSILON_OX = 3.9 * 8.854e-3   # fF/um

# sky130 combined models at tt: continuous/models_fet.spice, bin nshort_model.40 (l 0.15 um, w 0.65 um),
# with sw_nsd_pw_cj from continuous/parameters_fet_tt.spice. Zero bias, because the rail step at 0 V
# moves the node by 90 mV only.
NFET_01V8 = {
    "model": "sky130_fd_pr__nfet_01v8",
    "toxe_um": 4.148e-3,
    "dlc_um": 9.87908e-3,
    "cjs": 1.35,            # fF/um2, area junction
    "cjsws": 0.0367354,     # fF/um, sidewall away from the gate
    "cjswgs": 0.238233,     # fF/um, sidewall along the gate
    "cgdo": 0.2449068,      # fF/um, overlap
}

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
CAPACITOR = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+([-+.0-9eE]+)(f?)\s*$")   # Magic writes fF, or a bare 0
PARAMETER = re.compile(r"(\w+)=(\S+)")


def read_devices(text):
    """Transistors (drain, gate, source, model, parameters) and capacitors (a, b, fF) of a Magic netlist,
    each node given as its net."""
    try:
        nets = Nets(text)
    except NetlistError as error:
        raise CheckError(str(error)) from None
    devices, capacitors = [], []
    for line in text.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            if not match:
                raise CheckError(f"unparsed device line: {line!r}")
            drain, gate, source, _, model, rest = match.groups()
            try:
                parameters = {key: float(value) for key, value in PARAMETER.findall(rest)}
            except ValueError:
                raise CheckError(f"unparsed device parameters: {line!r}") from None
            missing = {"w", "l", "ad", "as", "pd", "ps"} - set(parameters)
            if missing:
                raise CheckError(f"device without {', '.join(sorted(missing))}: {line!r}")
            devices.append((nets.net(drain), nets.net(gate), nets.net(source), model, parameters))
        elif line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise CheckError(f"unparsed capacitor line: {line!r}")
            try:
                value = float(match.group(3)) * (1.0 if match.group(4) else 1e15)
            except ValueError:
                raise CheckError(f"unparsed capacitor line: {line!r}") from None
            capacitors.append((nets.net(match.group(1)), nets.net(match.group(2)), value))
    if not devices:
        raise CheckError("no devices in the netlist")
    return devices, capacitors


def inner_estimate(text, node, output, gates_on, parameters=NFET_01V8):
    """Capacitance (fF) that the node adds to the output when the devices between them conduct:
    wiring to every net but the output, junction and overlap at each terminal on the node, and the
    channel of each conducting device between node and output. Returns (total, parts)."""
    devices, capacitors = read_devices(text)
    wiring = sum(value for a, b, value in capacitors if node in (a, b) and output not in (a, b))
    junction = overlap = channel = 0.0
    touching = 0
    for drain, gate, source, model, p in devices:
        for terminal, area, perimeter in ((drain, p["ad"], p["pd"]), (source, p["as"], p["ps"])):
            if terminal != node:
                continue
            if model != parameters["model"]:
                raise CheckError(f"{node} touches a {model}; the estimate has parameters for {parameters['model']} only")
            touching += 1
            width = p["w"]
            junction += area * parameters["cjs"] + (perimeter - width) * parameters["cjsws"] + width * parameters["cjswgs"]
            overlap += width * parameters["cgdo"]
        if {drain, source} == {node, output}:
            if gate not in gates_on:
                raise CheckError(f"{node} to {output} through a device whose gate {gate} has no level")
            if gates_on[gate]:
                cox = EPSILON_OX / parameters["toxe_um"]
                channel += cox * p["w"] * (p["l"] - 2 * parameters["dlc_um"])
    if not touching:
        raise CheckError(f"no device terminal on {node}")
    parts = {"wiring": wiring, "junction": junction, "overlap": overlap, "channel": channel}
    return sum(parts.values()), parts


def measured_inner(result, output=OUTPUT, on=ON, off=OFF, step=RAIL_STEP):
    """The rail-step bench's capacitance with the node joined to Z less that with it cut off (fF)."""
    try:
        pin = result["pins"][output]
        states = pin["states"]
        values = pin["per_state_pf"][step]
    except KeyError as error:
        raise CheckError(f"results have no {error} for {output}") from None
    found = {}
    for state, (rise, fall) in zip(states, values):
        for label, wanted in (("on", on), ("off", off)):
            if state == wanted:
                found[label] = (rise + fall) / 2 * 1000
    if set(found) != {"on", "off"}:
        raise CheckError(f"results of {output} hold no state {on if 'on' not in found else off}")
    return found["on"] - found["off"]


def compare(netlist_text, result):
    estimate, parts = inner_estimate(netlist_text, NODE, OUTPUT, {"A": ON["A"], "TE": ON["TE"]})
    measured = measured_inner(result)
    if measured <= 0:
        raise CheckError(f"the rail step gives {measured:.3g} fF for {NODE}")
    detail = ", ".join(f"{key} {value:.3f}" for key, value in parts.items())
    return Comparison(f"{CELL} {NODE} joined to Z (estimate: {detail} fF)", estimate, measured,
                      measured * BOUND_PCT / 100.0)


def main(project, arguments):
    failures, comparisons = [], []
    # the estimate takes the tt parameters at full gate drive, so it is made at the kit corner only
    for corner in [corner for corner in project.corners() if not corner.get("rung")]:
        try:
            netlist = project.netlist(CELL)
            results = project.results(corner, CELL)
            for path in (netlist, results):
                if not path.is_file():
                    raise CheckError(f"missing: {path}")
            comparisons.append(compare(netlist.read_text(), json.loads(results.read_text())))
        except CheckError as error:
            failures.append(f"{corner['name']}: {error}")
        except json.JSONDecodeError as error:
            failures.append(f"{corner['name']}: results of {CELL} unreadable: {error}")
    write_report(project.checks / f"{NAME}.json", NAME, comparisons, failures)
    for comparison in comparisons:
        print(f"check {NAME}: {comparison.what}: {comparison.model:.3f} fF against the bench's {comparison.reference:.3f} fF")
    return summarise(f"check {NAME}", comparisons, failures)
