import itertools
from dataclasses import dataclass, field

from .logic import evaluate

BENCHED_TYPES = ("combinational", "three_state_enable")
DISABLE_TYPES = ("three_state_disable",)
HOLD_SHARE = 0.1   # disable bench: Z held this share of VDD from the previous rail toward mid-rail
OPPOSITE = {"rise": "fall", "fall": "rise"}


class ArcError(ValueError):
    pass


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict


@dataclass
class Edge:
    arc: Arc
    output_edge: str
    input_edge: str
    side: dict
    hold: float = None  # level Z is held at before the edge, as a share of VDD
    table_names: tuple = field(default=())
    rail: int = None    # disable arcs: the level Z had before the edge

    @property
    def disable(self):
        return self.arc.timing_type in DISABLE_TYPES

    @property
    def name(self):
        return f"{self.arc.related_pin}-{self.arc.pin}/{self.arc.timing_type}/{self.output_edge}"


def inputs_of(cell):
    return [p.name for p in cell.pins.values() if p.direction == "input"]


def outputs_of(cell):
    return [p for p in cell.pins.values() if p.direction == "output"]


def assignments(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def input_edge_for(sense, output_edge):
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return OPPOSITE[output_edge]
    raise ArcError(f"timing_sense {sense} is not benched")


def level(edge):
    return 1 if edge == "rise" else 0


def combinational_edge(cell, output, arc, output_edge):
    others = [p for p in inputs_of(cell) if p != arc.related_pin]
    input_edge = input_edge_for(arc.timing_sense, output_edge)
    for side in assignments(others):
        before = dict(side, **{arc.related_pin: 1 - level(input_edge)})
        after = dict(side, **{arc.related_pin: level(input_edge)})
        if output.three_state and (evaluate(output.three_state, before) or evaluate(output.three_state, after)):
            continue
        if evaluate(output.function, before) == 1 - level(output_edge) and \
                evaluate(output.function, after) == level(output_edge):
            return Edge(arc, output_edge, input_edge, side)
    raise ArcError(f"{cell.name}: no side state gives {arc.related_pin} {input_edge} -> {output.name} {output_edge}")


def enable_edge(cell, output, arc, output_edge):
    others = [p for p in inputs_of(cell) if p != arc.related_pin]
    for side in assignments(others):
        off = dict(side, **{arc.related_pin: 0})
        on = dict(side, **{arc.related_pin: 1})
        for before, after in ((off, on), (on, off)):
            if evaluate(output.three_state, before) and not evaluate(output.three_state, after) \
                    and evaluate(output.function, after) == level(output_edge):
                input_edge = "rise" if after[arc.related_pin] else "fall"
                return Edge(arc, output_edge, input_edge, side, hold=1 - level(output_edge))
    raise ArcError(f"{cell.name}: no state enables {output.name} {output_edge} from {arc.related_pin}")


def disable_edge(cell, output, arc, output_edge):
    """cell_rise of a disable arc is 0 to Z and cell_fall is 1 to Z."""
    rail = 1 - level(output_edge)
    others = [p for p in inputs_of(cell) if p != arc.related_pin]
    for side in assignments(others):
        off = dict(side, **{arc.related_pin: 0})
        on = dict(side, **{arc.related_pin: 1})
        for before, after in ((off, on), (on, off)):
            if not evaluate(output.three_state, before) and evaluate(output.three_state, after) \
                    and evaluate(output.function, before) == rail:
                input_edge = "rise" if after[arc.related_pin] else "fall"
                hold = HOLD_SHARE if rail == 0 else 1 - HOLD_SHARE
                return Edge(arc, output_edge, input_edge, side, hold=hold, table_names=(f"cell_{output_edge}",),
                            rail=rail)
    raise ArcError(f"{cell.name}: no state disables {output.name} from {rail} through {arc.related_pin}")


def edges(cell, types=BENCHED_TYPES):
    """Every benched arc and output edge of a kit cell of the given timing types, with its side state."""
    found = []
    for output in outputs_of(cell):
        for timing in cell.timings:
            if timing.pin != output.name or timing.timing_type not in types:
                continue
            arc = Arc(output.name, timing.related_pin, timing.timing_type, timing.timing_sense, timing.tables)
            for output_edge in ("rise", "fall"):
                if timing.timing_type == "combinational":
                    edge = combinational_edge(cell, output, arc, output_edge)
                elif timing.timing_type in DISABLE_TYPES:
                    found.append(disable_edge(cell, output, arc, output_edge))
                    continue
                else:
                    edge = enable_edge(cell, output, arc, output_edge)
                edge.table_names = (f"cell_{output_edge}", f"{output_edge}_transition")
                found.append(edge)
    return found


def disable_edges(cell):
    return edges(cell, DISABLE_TYPES)


def capacitance_states(cell, pin):
    """Side states for a pin's charge-over-swing bench. Outputs are benched with the driver off."""
    if cell.pins[pin].direction == "input":
        return list(assignments([p for p in inputs_of(cell) if p != pin]))
    output = cell.pins[pin]
    if not output.three_state:
        raise ArcError(f"{cell.name}/{pin} is not a three-state output")
    return [state for state in assignments(inputs_of(cell)) if evaluate(output.three_state, state)]


def leakage_states(cell):
    """The kit's leakage conditions, each with the input state that meets it."""
    pins = inputs_of(cell)
    found = []
    for when in cell.leakage_when:
        matches = [state for state in assignments(pins) if evaluate(when, state)]
        if len(matches) != 1:
            raise ArcError(f"{cell.name}: leakage condition {when} names {len(matches)} input states")
        found.append((when, matches[0]))
    if not found:
        raise ArcError(f"{cell.name}: the kit gives no leakage conditions")
    return found
