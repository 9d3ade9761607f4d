from dataclasses import dataclass, field

import numpy as np

from .nets import NetlistError, Nets, device_terminals, element_lines


class ResistanceError(ValueError):
    pass


@dataclass
class Stage:
    """One net of an output stack and the device terminals on it that carry the stack current."""
    net: str
    inward: list = field(default_factory=list)    # nodes on the supply side of the current path through the net
    outward: list = field(default_factory=list)   # nodes on the output side
    inward_at: list = field(default_factory=list)    # (device, word position) of each inward device terminal
    outward_at: list = field(default_factory=list)


def stack_devices(text, kind):
    """(name, drain node, source node) of every transistor of a kind (pfet or nfet)."""
    found = []
    for _, words in element_lines(text):
        terminals = device_terminals(words)
        if terminals and kind in words[5]:
            found.append((words[0], terminals[0], terminals[2]))
    return found


def output_stack(text, output, supply, kind, source="netlist"):
    """The stages from the output net to the supply through series transistors of one kind.

    Each stage's devices must lead to one next net, so a stack that branches fails. The output stage's
    outward terminal is the output port, and the supply stage's inward terminal is the supply port.
    """
    try:
        nets = Nets(text, source)
        nets.net(output)
        nets.net(supply)
    except NetlistError as error:
        raise ResistanceError(str(error)) from None
    devices = stack_devices(text, kind)
    stages = [Stage(output, outward=[output])]
    used = set()
    while stages[-1].net != supply:
        current = stages[-1]
        step = [(name, a, b) for name, a, b in devices if name not in used
                and current.net in (nets.net(a), nets.net(b))]
        if not step:
            raise ResistanceError(f"{source}: no {kind} leads on from {current.net} toward {supply}")
        onward = set()
        following = Stage("")
        for name, a, b in step:
            (here, at_here), (there, at_there) = ((a, 1), (b, 3)) if nets.net(a) == current.net else ((b, 3), (a, 1))
            current.inward.append(here)
            current.inward_at.append((name, at_here))
            following.outward.append(there)
            following.outward_at.append((name, at_there))
            onward.add(nets.net(there))
            used.add(name)
        if len(onward) != 1:
            raise ResistanceError(f"{source}: the {kind} stack branches from {current.net} to {', '.join(sorted(onward))}")
        following.net = onward.pop()
        if following.net in [stage.net for stage in stages]:
            raise ResistanceError(f"{source}: the {kind} stack returns to {following.net}")
        stages.append(following)
    stages[-1].inward = [supply]
    return stages


def net_resistors(nets, net):
    return [r for r in nets.resistors if nets.net(r.first) == net]


def nodal_resistance(resistors, sources, sinks):
    """Mean voltage of the source nodes less that of the sink nodes, with a unit current split evenly
    over the sources and drawn evenly from the sinks (ohm). Nodes joined by no resistor are one node
    only when they carry the same name."""
    nodes = sorted({r.first for r in resistors} | {r.second for r in resistors} | set(sources) | set(sinks))
    if not sources or not sinks:
        raise ResistanceError("nodal resistance needs sources and sinks")
    if len(nodes) == 1:
        return 0.0
    index = {node: n for n, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for r in resistors:
        if r.ohms <= 0:
            raise ResistanceError(f"{r.name} has no positive resistance")
        a, b = index[r.first], index[r.second]
        if a == b:
            continue
        g = 1.0 / r.ohms
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    current = np.zeros(len(nodes))
    for node in sources:
        current[index[node]] += 1.0 / len(sources)
    for node in sinks:
        current[index[node]] -= 1.0 / len(sinks)
    ground = index[sinks[0]]
    keep = [n for n in range(len(nodes)) if n != ground]
    reduced = conductance[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise ResistanceError("the sources and sinks are not joined by the resistors: " + ", ".join(nodes))
    voltage = np.zeros(len(nodes))
    voltage[keep] = np.linalg.solve(reduced, current[keep])
    return float(np.mean([voltage[index[n]] for n in sources]) - np.mean([voltage[index[n]] for n in sinks]))


def stage_resistances(text, output, supply, kind, source="netlist"):
    """{net: ohm} of every stage of the output stack, current from its inward to its outward terminals."""
    nets = Nets(text, source)
    return {stage.net: nodal_resistance(net_resistors(nets, stage.net), stage.inward, stage.outward)
            for stage in output_stack(text, output, supply, kind, source)}


# DC DECK OF ONE NET

def dc_deck(resistors, sources, sinks, current=1e-3):
    """ngspice deck of a net's resistors with the current split over the sources and the first sink
    grounded; it prints the voltage of every source and sink node."""
    nodes = sorted({r.first for r in resistors} | {r.second for r in resistors} | set(sources) | set(sinks))
    alias = {node: f"n{n}" for n, node in enumerate(nodes)}
    lines = [f"* nodal resistance, {len(resistors)} resistors"]
    lines += [f"r{n} {alias[r.first]} {alias[r.second]} {r.ohms:.9g}" for n, r in enumerate(resistors)]
    lines += [f"iin{n} 0 {alias[node]} {current / len(sources):.9g}" for n, node in enumerate(sources)]
    lines += [f"vsink0 {alias[sinks[0]]} 0 0"]
    lines += [f"iout{n} {alias[node]} 0 {current / len(sinks):.9g}" for n, node in enumerate(sinks[1:], start=1)]
    if len(sinks) > 1:
        # the first sink's source takes the whole current, so it returns the share of the other sinks
        lines += [f"iback 0 {alias[sinks[0]]} {current * (len(sinks) - 1) / len(sinks):.9g}"]
    lines += [".control", "op"]
    lines += [f"echo ENSUB {alias[node]} $&v({alias[node]})" for node in sorted(set(sources) | set(sinks))]
    lines += ["echo ENSUB done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", alias


def dc_resistance(values, alias, sources, sinks, current=1e-3):
    """Nodal resistance from the voltages the DC deck printed."""
    try:
        source_volts = [values[alias[node]] for node in sources]
        sink_volts = [values[alias[node]] for node in sinks]
    except KeyError as error:
        raise ResistanceError(f"the DC deck printed no voltage for {error}") from None
    if any(value is None for value in source_volts + sink_volts):
        raise ResistanceError("the DC deck printed a voltage that is not a number")
    return float((np.mean(source_volts) - np.mean(sink_volts)) / current)


# LUMPED NETLIST

def lumped_netlist(text, output, supply, kind, resistances, source="netlist"):
    """The netlist with each stage's nodal resistance as one resistor in series with its terminals.

    On the output stage the stack's device terminals move to a new node joined to the port by the
    resistor. On every other stage the output-side device terminals move to a new node joined to the
    rest of the net by the resistor.
    """
    nets = Nets(text, source)
    if nets.resistors:
        raise ResistanceError(f"{source}: the lumped copy needs a netlist without resistors")
    stages = output_stack(text, output, supply, kind, source)
    moved = {}
    added = []
    for number, stage in enumerate(stages):
        if stage.net not in resistances:
            raise ResistanceError(f"no resistance given for {stage.net}")
        node = f"lumped{number}"
        for device, position in (stage.inward_at if stage.net == output else stage.outward_at):
            moved[(device, position)] = node
        added.append(f"Rlumped{number} {node} {stage.net} {resistances[stage.net]:.6g}")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and any((words[0], position) in moved for position in (1, 3)):
            for position in (1, 3):
                words[position] = moved.get((words[0], position), words[position])
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            lines += added
        lines.append(line)
    return "\n".join(lines) + "\n"


# LAYER BREAKDOWN

def layer_breakdown(alone, full):
    """Per net, the resistance each layer class gives when it alone is extracted, largest first, and what
    the full network has beyond their sum (contacts and sheets in parallel do not add exactly).

    alone maps a class to {net: ohm}; full maps a net to the full network's ohm.
    """
    nets = sorted({net for figures in alone.values() for net in figures})
    rows = {}
    for net in nets:
        if net not in full:
            raise ResistanceError(f"no full figure for {net}")
        layers = sorted(((layer, figures.get(net, 0.0)) for layer, figures in alone.items()),
                        key=lambda item: (-item[1], item[0]))
        rows[net] = {"full": full[net], "layers": layers, "rest": full[net] - sum(value for _, value in layers)}
    return rows
