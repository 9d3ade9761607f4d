"""Bus stages: a three-state driver onto a shared bus and the stage that the bus feeds, in a handover from
a twin that has just let go and in the light bus state, at the kit corner."""
from dataclasses import dataclass

from .benches import fmt, fmt_time
from .bus import ROW_PREFIX, driver_pins, short
from .kit import KitError, cut_liberty, kit_subckt_text
from .libread import library_tables
from .paths import BOUND_PCT, Case, PathError, instance_lines, node, threshold
from .runner import TIME_UNIT, FixedRender, Job
from .simulation import point_counts
from .spice import deck_header, model_lines, template
from .synth import Instance, Netlist

DRIVE_CELLS = ("inv_2", "inv_1")   # kit cells from the ideal source to the start pin
LOAD_CELL = "inv_1"                # kit cell on the receiver's output
DRIVE_EDGE = 50e-12         # s, ideal source edge
DRIVE_RESISTANCE = 200.0    # ohm, source to the first kit inverter
WIRE = 5e-15                # F on the bus and on the receiver's output
RELEASE = 1.0e-9            # s, the twin's enable edge starts
TAKEOVER = 1.5e-9           # s, the source edge towards the enable of the driver under test
LIGHT_EDGE = 1.0e-9         # s, the source edge towards A in the light state
WINDOW = 3e-9               # s after the last source edge


@dataclass(frozen=True)
class StageCase:
    cell: str            # driver under test, short name
    receiver: str        # the sample cell on the bus, enabled
    kind: str            # handover or light
    bus_edge: str
    copies: int = 1      # disabled drivers of the same cell on the bus
    copies_data: int = None   # light state: the held A of the copies

    @property
    def path(self):
        if self.kind == "handover":
            return f"{self.cell}/handover"
        return f"{self.cell}/{self.copies}off/A{self.copies_data}"

    @property
    def key(self):
        return f"{self.path}/{self.bus_edge}/{self.receiver}"


CASES = (
    StageCase("einvp_2", "ebufn_2", "handover", "rise"),
    StageCase("einvp_2", "ebufn_2", "handover", "fall"),
    StageCase("ebufn_2", "einvp_2", "handover", "rise"),
    StageCase("ebufn_2", "einvp_2", "handover", "fall"),
    StageCase("einvp_2", "ebufn_2", "light", "fall", 1, 1),
    StageCase("einvp_2", "ebufn_2", "light", "fall", 3, 1),
)


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def full_name(cells, name):
    found = [cell for cell in cells if short(cell) == name]
    if len(found) != 1:
        raise PathError(f"bus stage: {name} is not a cell of the configuration")
    return found[0]


@dataclass
class Stage:
    case: StageCase
    netlist: Netlist     # the cells of the library, for OpenSTA
    sta_case: Case       # start port and edge, held ports, end edge at out
    start_pin: str       # net of the driver's input pin that the kit inverters drive
    enabled: int         # enable level that turns the driver and its twin on


def stage_netlist(case, cells, library):
    """u0 drives bus from its data or enable port; u1 onwards are the twin or the disabled copies; rx is the
    receiver, enabled, onto out. cells: kit cells by name; library: the written library (libread)."""
    names = {role: full_name(cells, name) for role, name in (("cell", case.cell), ("receiver", case.receiver))}
    for name in names.values():
        if name not in library:
            raise PathError(f"bus stage {case.key}: {name} is not in the library")
    pins = driver_pins(cells[names["cell"]])
    receiver = driver_pins(cells[names["receiver"]])
    final = 1 if case.bus_edge == "rise" else 0

    def data_for(level):
        return 1 - level if pins.inverting else level

    netlist = Netlist(f"stage_{case.key.replace('/', '_')}", outputs=["out"])
    netlist.instances.append(Instance(names["cell"], "u0", {pins.data: "a", pins.enable: "en", pins.output: "bus"}))
    held = {"en_rx": receiver.enabled}
    if case.kind == "handover":
        if case.copies != 1:
            raise PathError(f"bus stage {case.key}: a handover has one twin")
        netlist.instances.append(Instance(names["cell"], "u1", {pins.data: "a_off", pins.enable: "en_off",
                                                                pins.output: "bus"}))
        held.update(a=data_for(final), a_off=data_for(1 - final), en_off=1 - pins.enabled)
        start, start_edge = "en", "rise" if pins.enabled == 1 else "fall"
    elif case.kind == "light":
        if case.copies_data not in (0, 1) or case.copies < 1:
            raise PathError(f"bus stage {case.key}: the light state needs the copies' A and at least one copy")
        for number in range(1, case.copies + 1):
            netlist.instances.append(Instance(names["cell"], f"u{number}", {pins.data: "a_off", pins.enable: "en_off",
                                                                            pins.output: "bus"}))
        held.update(en=pins.enabled, a_off=case.copies_data, en_off=1 - pins.enabled)
        start, start_edge = "a", opposite(case.bus_edge) if pins.inverting else case.bus_edge
    else:
        raise PathError(f"bus stage {case.key}: unknown kind {case.kind}")
    netlist.instances.append(Instance(names["receiver"], "rx", {receiver.data: "bus", receiver.enable: "en_rx",
                                                                receiver.output: "out"}))
    netlist.inputs = ["a", "en", "a_off", "en_off", "en_rx"]
    netlist.wires = ["bus"]
    end_edge = opposite(case.bus_edge) if receiver.inverting else case.bus_edge
    sta_case = Case(case.path, start, start_edge, "out", end_edge, tuple(sorted(held.items())))
    return Stage(case, netlist, sta_case, start, pins.enabled)


def kit_cell(kit, name):
    return f"{kit.library}__{name}"


def load_pin_capacitance(kit):
    """The A pin capacitance of the receiver's load inverter, in pF, from the kit's Liberty."""
    cell = kit_cell(kit, LOAD_CELL)
    try:
        cells = library_tables(cut_liberty(kit.liberty.read_text(), [cell]))
    except (KitError, OSError, ValueError) as error:
        raise PathError(f"bus stage: cannot read {cell} from the kit's Liberty: {error}")
    value = cells.get(cell, {}).get("pins", {}).get("A")
    if not value or value <= 0:
        raise PathError(f"bus stage: the kit's Liberty gives {cell} no A pin capacitance")
    return value


def slew_thresholds(header, edge, vdd):
    lower, upper = (threshold(header, kind, edge, vdd) for kind in ("slew_lower", "slew_upper"))
    return (lower, upper) if edge == "rise" else (upper, lower)


def crossing_lines(name, net, edge, after, header, vdd, kind="output"):
    """The time of net's delay threshold crossing (kind: input or output threshold) and its slew between
    the slew thresholds, both after after."""
    first, second = slew_thresholds(header, edge, vdd)
    td = fmt_time(after)
    return [f"meas tran t_{name} when v({net})={fmt(threshold(header, kind, edge, vdd))} {edge}=1 td={td}",
            f"meas tran s_{name} trig v({net}) val={fmt(first)} {edge}=1 td={td} "
            f"targ v({net}) val={fmt(second)} {edge}=1 td={td}",
            f"echo ENSUB t_{name} $&t_{name}", f"echo ENSUB s_{name} $&s_{name}"]


def stage_deck(kit, config, corner, header, stage, netlists):
    """Twin or copies, the receiver with its kit inv_1 and wire on out, and the kit inverters that drive
    the start pin from an ideal edge through DRIVE_RESISTANCE."""
    vdd = corner["vdd"]
    case, sta_case = stage.case, stage.sta_case
    source_edge = sta_case.start_edge   # two inverters between the source and the start pin
    low, high = (0.0, vdd) if source_edge == "rise" else (vdd, 0.0)
    edge_time = TAKEOVER if case.kind == "handover" else LIGHT_EDGE
    drive_pwl = f"0 {fmt(low)} {fmt_time(edge_time)} {fmt(low)} {fmt_time(edge_time + DRIVE_EDGE)} {fmt(high)}"
    held = dict(sta_case.held)
    sources = []
    if case.kind == "handover":
        # the twin drives the bus to the other level until its enable is released
        on, off = (vdd, 0.0) if stage.enabled == 1 else (0.0, vdd)
        sources.append(f"ven_off en_off 0 pwl(0 {fmt(on)} {fmt_time(RELEASE)} {fmt(on)} "
                       f"{fmt_time(RELEASE + DRIVE_EDGE)} {fmt(off)})")
        del held["en_off"]
    held_lines = "\n".join(f"v{port} {node(port)} 0 {fmt(value * vdd)}" for port, value in sorted(held.items())
                           if port != sta_case.start)
    drive = [Instance(kit_cell(kit, DRIVE_CELLS[0]), "drive1", {"A": "drive_in", "Y": "drive_mid"}),
             Instance(kit_cell(kit, DRIVE_CELLS[1]), "drive2", {"A": "drive_mid", "Y": stage.start_pin}),
             Instance(kit_cell(kit, LOAD_CELL), "load", {"A": "out", "Y": "load_out"})]
    kit_netlist = Netlist("kit", instances=drive)
    cells = sorted({instance.cell for instance in stage.netlist.instances})
    after = edge_time - 1e-12
    stop = edge_time + DRIVE_EDGE + WINDOW
    measures = (crossing_lines("in", stage.start_pin, sta_case.start_edge, after, header, vdd, "input")
                + crossing_lines("bus", "bus", case.bus_edge, after, header, vdd)
                + crossing_lines("out", "out", sta_case.end_edge, after, header, vdd))
    text = template("bus_stage").format(
        header=deck_header(f"bus stage {case.key} {corner['name']}", model_lines(kit, corner),
                           [netlists[cell] for cell in cells], config["simulation"]["options"], corner["temp"]),
        kit_cells="\n".join(kit_subckt_text(kit, kit_cell(kit, name))
                             for name in sorted(set(DRIVE_CELLS) | {LOAD_CELL})),
        instances="\n".join([instance_lines(kit, stage.netlist), instance_lines(kit, kit_netlist)]),
        vdd=fmt(vdd), held=held_lines, drive_pwl=drive_pwl, drive_resistance=fmt(DRIVE_RESISTANCE),
        sources="\n".join(sources), loads=f"cbus bus 0 {fmt(WIRE)}\ncout out 0 {fmt(WIRE)}",
        step=fmt(stop / point_counts(config["simulation"], corner)["path"]), stop=fmt(stop),
        measures="\n".join(measures))
    return text, [f"{kind}_{name}" for name in ("in", "bus", "out") for kind in ("t", "s")]


def stage_job(kit, config, corner, header, stage, netlists):
    text, names = stage_deck(kit, config, corner, header, stage, netlists)
    return Job(stage.netlist.module, f"bus stage {stage.case.key}", FixedRender(text), names,
               {"case": stage.case.key})


@dataclass
class StageResult:
    corner: str
    case: StageCase
    spice: dict       # t_in, s_in, ... in ns
    sta: dict         # stage, path, bus_slew in ns, from OpenSTA
    kit: dict = None  # the same from OpenSTA on the kit's own library

    @property
    def key(self):
        return f"{ROW_PREFIX}{self.corner}/{self.case.key}"

    @property
    def spice_path(self):
        return self.spice["t_out"] - self.spice["t_in"]

    @property
    def spice_stage(self):
        return self.spice["t_bus"] - self.spice["t_in"]

    @property
    def error_pct(self):
        return (self.sta["path"] - self.spice_path) / self.spice_path * 100.0

    @property
    def passed(self):
        return abs(self.error_pct) <= BOUND_PCT


def spice_values(values, names):
    """The deck's values in ns; a missing crossing or a non-positive slew fails."""
    result = {}
    for name in names:
        value = values.get(name)
        if value is None:
            raise PathError(f"bus stage: ngspice gave no {name}")
        result[name] = value / TIME_UNIT
    for name in names:
        if name.startswith("s_") and result[name] <= 0:
            raise PathError(f"bus stage: slew {name} is {result[name]} ns")
    return result


def sta_values(sta_path, start):
    """Stage delay onto the bus, the bus slew and the path's arrival at out, from OpenSTA's points."""
    points = {pin: (arrival, slew) for pin, _, arrival, slew in sta_path.points}
    if start not in points or "u0/Z" not in points or "out" not in points:
        raise PathError(f"bus stage: OpenSTA's path lacks {start}, u0/Z or out: {sorted(points)}")
    return {"stage": points["u0/Z"][0] - points[start][0], "bus_slew": points["u0/Z"][1],
            "path": points["out"][0] - points[start][0]}
