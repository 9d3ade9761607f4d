import re
from dataclasses import dataclass

import numpy as np

from .kit import join_continuations
from .measure import DISABLE_SHARE
from .nets import NetlistError, Nets
from .spice import deck_header, netlist_copy, template, with_option

DISABLE_RAMP = 20e-12
HOLD_INTRINSICS = 30   # hold length before an enable edge, in intrinsic delays
# The hold closes over 10 ps. It is a conductance that follows the control voltage, which starts and stops
# without a jump. An ngspice sw switch stalled the transient ("timestep too small" in the switch) on einvp_2's
# enable fall at 0.35 V: at 136 fF when it closed in 0.1 ps, and at 1.59 fF and a 2.2 ms slew when it closed
# in 10 ps.
HOLD_CLOSING = 10e-12
HOLD_CONDUCTANCE = 1e-2   # S, the 100 ohm of the switch it replaced

SUPPLY_NODES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}


@dataclass
class Setting:
    """What every deck of one cell at one corner shares."""
    cell: str
    ports: list
    netlist: str
    corner: dict
    model_lines: tuple
    options: str
    header: object  # kit Liberty header
    load_index: str = "total"  # "external" places the whole index on Z, for comparison only
    points: dict = None   # time points of each bench kind (ensub.simulation.point_counts)
    disable_reltol: float = None   # reltol of the disable benches, where it differs from options
    hold_history: str = "short"   # enable benches: "dc" holds Z at the other rail from the operating point

    @property
    def vdd(self):
        return self.corner["vdd"]

    def count(self, kind):
        if not self.points or kind not in self.points:
            raise BenchError(f"{self.cell} at {self.corner['name']}: no point count for the {kind} bench")
        return self.points[kind]

    def node(self, pin):
        return SUPPLY_NODES.get(pin, pin.lower())

    def dut_nodes(self):
        return " ".join(self.node(p) for p in self.ports)

    def deck_start(self, title, options=None):
        return deck_header(f"{title} {self.cell} {self.corner['name']}", self.model_lines,
                           [self.netlist], options or self.options, self.corner["temp"])

    def disable_options(self):
        """The options with the disable benches' own reltol. At reltol 1e-4 einvp_2's disable rise at
        tt_025C_0v40 and 10 ps came out 2.4 % early against a converged run, four times the points did not
        move it, and reltol 1e-5 met the converged value."""
        if self.disable_reltol is None:
            return self.options
        return with_option(self.options, "reltol", self.disable_reltol)

    def threshold(self, kind, edge):
        return self.header.attributes[f"{kind}_threshold_pct_{edge}"] / 100.0 * self.vdd

    def sources(self, state):
        return "\n".join(f"v{pin.lower()} {self.node(pin)} 0 {value * self.vdd:g}" for pin, value in sorted(state.items()))

    def alters(self, state):
        return "\n".join(f"alter @v{pin.lower()}[dc] = {value * self.vdd:g}" for pin, value in sorted(state.items()))


def fmt(value):
    return f"{value:.6g}"


def fmt_time(value):
    """A time point of a PWL source. Six digits are not enough at a low rung, where a ramp of a few
    picoseconds starts after a hold of microseconds and its points would print as one."""
    return f"{value:.12g}"


def ramp_times(waveform, slew):
    """Times of the normalized driver waveform at one input slew (all in the library time unit)."""
    slews = np.asarray(waveform["index_1"])
    table = np.asarray(waveform["values"])
    times = []
    for column in range(table.shape[1]):
        if slew <= slews[-1]:
            times.append(float(np.interp(slew, slews, table[:, column])))
        else:
            slope = (table[-1, column] - table[-2, column]) / (slews[-1] - slews[-2])
            times.append(float(table[-1, column] + slope * (slew - slews[-1])))
    return times


def ramp_pwl(waveform, slew, start, vdd, rising, time_unit):
    levels = waveform["index_2"]
    points = [(0.0, 0.0 if rising else vdd)]
    for level, time in zip(levels, ramp_times(waveform, slew)):
        voltage = level * vdd if rising else (1 - level) * vdd
        points.append((start + time * time_unit, voltage))
    return " ".join(f"{fmt_time(t)} {fmt(v)}" for t, v in points), points[-1][0]


def window(start, ramp, delay, intrinsic, output_slew):
    """Transient length: edge start, full ramp, 20 delays or intrinsic delays, 3 output slews."""
    return start + ramp + 20 * max(abs(delay), intrinsic) + 3 * output_slew


@dataclass
class Point:
    index: int
    load: float   # external capacitor in F
    stop: float   # s
    points: int = 2000

    @property
    def step(self):
        return self.stop / self.points


def edge_start(edge, corner, first_edge, history="short"):
    """Time of the measured input edge. Enable edges first drive Z to its final level, disable, then hold
    Z at the other rail for a settling time, so the inner stack nodes carry a recent history. With the
    "dc" history Z sits at the other rail from the operating point on, as on a bus held for long."""
    if edge.hold is None or edge.disable or history == "dc":
        return first_edge
    return first_edge + DISABLE_RAMP + HOLD_INTRINSICS * corner["estimate"]["intrinsic_ns"] * 1e-9


def hold_source(output, hold_voltage, release, close=None):
    """The source that holds output at hold_voltage until release: from the operating point when close is
    None, else closing over HOLD_CLOSING from close."""
    times = dict(release=fmt_time(release), released=fmt_time(release + 1e-13))
    if close is None:
        return template("hold_dc").format(hold_voltage=fmt(hold_voltage), output=output,
                                          conductance=fmt(HOLD_CONDUCTANCE), **times)
    return template("hold").format(hold_voltage=fmt(hold_voltage), output=output, conductance=fmt(HOLD_CONDUCTANCE),
                                   close=fmt_time(close), closed=fmt_time(close + HOLD_CLOSING), **times)


def transition_deck(setting, edge, slew, points, first_edge, time_unit):
    rising_input = edge.input_edge == "rise"
    start = edge_start(edge, setting.corner, first_edge, setting.hold_history)
    pwl, _ = ramp_pwl(setting.header.driver_waveform, slew, start, setting.vdd, rising_input, time_unit)
    output = setting.node(edge.arc.pin)
    hold = ""
    if edge.hold is not None and setting.hold_history == "dc":
        hold = hold_source(output, edge.hold * setting.vdd, start)
    elif edge.hold is not None:
        on_level = setting.vdd if rising_input else 0.0
        off_level = setting.vdd - on_level
        pwl = (f"0 {fmt(on_level)} {fmt_time(first_edge)} {fmt(on_level)} {fmt_time(first_edge + DISABLE_RAMP)} "
               f"{fmt(off_level)} "
               + pwl.split(" ", 2)[2])
        hold = hold_source(output, edge.hold * setting.vdd, start, first_edge + DISABLE_RAMP)
    if edge.output_edge == "rise":
        slew_start = setting.threshold("slew_lower", "rise")
        slew_end = setting.threshold("slew_upper", "rise")
    else:
        slew_start = setting.threshold("slew_upper", "fall")
        slew_end = setting.threshold("slew_lower", "fall")
    blocks = []
    for point in points:
        blocks.append(template("transition_point").format(
            load=fmt(point.load), step=fmt(point.step), stop=fmt(point.stop), index=point.index,
            input=setting.node(edge.arc.related_pin), output=output,
            input_mid=fmt(setting.threshold("input", edge.input_edge)), input_edge=edge.input_edge,
            output_mid=fmt(setting.threshold("output", edge.output_edge)), output_edge=edge.output_edge,
            slew_start=fmt(slew_start), slew_end=fmt(slew_end)))
    title = f"transition {edge.name} slew {fmt(slew)}"
    return template("transition").format(
        header=setting.deck_start(title), dut_nodes=setting.dut_nodes(), cell=setting.cell, vdd=fmt(setting.vdd),
        side_sources=setting.sources(edge.side), input=setting.node(edge.arc.related_pin), input_pwl=pwl,
        output=output, hold=hold, points="\n".join(blocks))


@dataclass
class DisablePoint:
    index: int
    slew: float   # library time unit
    load: float   # external capacitor in F
    stop: float   # s
    points: int = 2000

    @property
    def step(self):
        return self.stop / self.points


FET_MODEL = re.compile(r"[np]fet")


class BenchError(ValueError):
    pass


def stack_reference(netlist, cell, output, supply):
    """Copy of the cell whose output stack takes its supply-side rail from an extra last port, STACK.

    The stack is every transistor reached from the output net through drains and sources short of the
    rails. Only their terminals on the given supply move, so internal stages keep the true supply and
    the supply's extracted resistors stay as they are.
    """
    lines = join_continuations(netlist)
    try:
        nets = Nets("\n".join(lines), f"{cell} netlist")
        for net in (output, supply):
            nets.net(net)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    devices = {}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][0].lower() in "xm" and FET_MODEL.search(words[5]):
            devices[number] = words
    group = {output}
    moved = set()
    grown = True
    while grown:
        grown = False
        for number, words in devices.items():
            ends = (nets.net(words[1]), nets.net(words[3]))
            if not group.intersection(ends):
                continue
            for net in ends:
                if net == supply:
                    moved.add(number)
                elif net not in group and net not in SUPPLY_NODES:
                    group.add(net)
                    grown = True
    if not moved:
        raise BenchError(f"{cell}: no transistor of the {output} stack reaches {supply}")
    copied = []
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != cell:
                raise BenchError(f"netlist holds {words[1]}, not {cell}")
            line = " ".join([words[0], f"{cell}_stack"] + words[2:] + ["STACK"])
        elif number in moved:
            line = " ".join(["STACK" if k in (1, 3) and nets.net(word) == supply else word
                             for k, word in enumerate(words)])
        copied.append(line)
    return "\n".join(copied)


def disable_deck(setting, edge, points, first_edge, time_unit):
    """Disable edge at several slews, on two copies of the cell with Z held at the same level.

    In the second copy the output stack's rail on Z's previous side sits at that level too, so no
    channel current flows there and its current is the coupling alone, taken at the same node voltages.
    """
    rising_input = edge.input_edge == "rise"
    output = setting.node(edge.arc.pin)
    supply = "VPWR" if edge.rail else "VGND"
    reference = stack_reference(netlist_copy(setting.netlist), setting.cell, edge.arc.pin, supply)
    waves = [ramp_pwl(setting.header.driver_waveform, p.slew, first_edge, setting.vdd, rising_input, time_unit)[0]
             for p in points]
    blocks = [template("disable_point").format(
        input_pwl=wave, load=fmt(point.load), step=fmt(point.step), stop=fmt(point.stop), index=point.index,
        input=setting.node(edge.arc.related_pin), input_mid=fmt(setting.threshold("input", edge.input_edge)),
        input_edge=edge.input_edge) for wave, point in zip(waves, points)]
    title = f"disable {edge.name} slews {' '.join(fmt(p.slew) for p in points)}"
    rail_nodes = " ".join(f"{output}_rail" if p == edge.arc.pin else setting.node(p) for p in setting.ports)
    return template("disable").format(
        header=setting.deck_start(title, setting.disable_options()), reference_subckt=reference,
        dut_nodes=setting.dut_nodes(),
        rail_nodes=f"{rail_nodes} stack_rail", cell=setting.cell, vdd=fmt(setting.vdd),
        side_sources=setting.sources(edge.side), input=setting.node(edge.arc.related_pin), input_pwl=waves[0],
        output=output, hold_voltage=fmt(edge.hold * setting.vdd), rail_output=f"{output}_rail",
        points="\n".join(blocks))


def release_deck(setting, edge, slew, load, on_current, stop, first_edge, time_unit):
    """Second disable bench: Z released into a resistor divider between the rails, no ideal source.

    The divider's Thevenin resistance is the hold share of VDD over the on current, and its voltage lies
    just past the hold level, so that the divider draws the threshold share of the on current at the hold
    level. Z passes the hold level toward mid-rail when the cell's current there has fallen to that share.
    """
    rising_input = edge.input_edge == "rise"
    wave, _ = ramp_pwl(setting.header.driver_waveform, slew, first_edge, setting.vdd, rising_input, time_unit)
    hold = edge.hold * setting.vdd
    thevenin_resistance = abs(hold - edge.rail * setting.vdd) / on_current
    toward_middle = 1 if edge.rail == 0 else -1
    thevenin = hold + toward_middle * DISABLE_SHARE * on_current * thevenin_resistance
    to_vdd = thevenin_resistance * setting.vdd / thevenin
    to_ground = thevenin_resistance * setting.vdd / (setting.vdd - thevenin)
    far, near = (to_vdd, to_ground) if edge.rail == 0 else (to_ground, to_vdd)
    return template("disable_release").format(
        header=setting.deck_start(f"disable release {edge.name} slew {fmt(slew)}", setting.disable_options()),
        dut_nodes=setting.dut_nodes(),
        cell=setting.cell, vdd=fmt(setting.vdd), side_sources=setting.sources(edge.side),
        input=setting.node(edge.arc.related_pin), input_pwl=wave, output=setting.node(edge.arc.pin),
        far_rail="vgnd" if edge.rail else "vpwr", near_rail="vpwr" if edge.rail else "vgnd",
        far_resistance=fmt(far), near_resistance=fmt(near), load=fmt(load), step=fmt(stop / setting.count("disable")), stop=fmt(stop),
        input_mid=fmt(setting.threshold("input", edge.input_edge)), input_edge=edge.input_edge,
        departure_level=fmt(hold))


def charge_deck(setting, pin, states, start_level, end_level, ramp, settle, half=False):
    """Charge into one pin over a ramp from start_level to end_level and back, for each side state.
    With half, also the charge over each ramp's first half, up to the pin's midpoint."""
    t1 = settle
    t2 = t1 + ramp
    t3 = t2 + settle
    t4 = t3 + ramp
    t5 = t4 + settle
    levels = ((0, start_level), (t1, start_level), (t2, end_level), (t3, end_level), (t4, start_level),
              (t5, start_level))
    pwl = " ".join(f"{fmt(t)} {fmt(v)}" for t, v in levels)
    blocks = []
    for index, state in enumerate(states):
        halves = template("charge_half").format(index=index, first_from=fmt(t1), first_half=fmt(t1 + ramp / 2),
                                                second_from=fmt(t3), second_half=fmt(t3 + ramp / 2))
        blocks.append(template("charge_state").format(
            alters=setting.alters(state), step=fmt(ramp / setting.count("charge")), stop=fmt(t5), index=index,
            first_from=fmt(t1), first_to=fmt(t3), second_from=fmt(t3), second_to=fmt(t5),
            second_settled=fmt(t5 - settle / 100),
            half=halves.rstrip() if half else ""))
    return template("charge").format(
        header=setting.deck_start(f"charge {pin} {fmt(start_level)} to {fmt(end_level)}"),
        dut_nodes=setting.dut_nodes(), cell=setting.cell, vdd=fmt(setting.vdd),
        side_sources=setting.sources(states[0]), pin=setting.node(pin), pin_pwl=pwl, states="\n".join(blocks))


def leakage_deck(setting, states):
    pins = sorted(states[0])
    power = " + ".join([f"vvpwr#branch*{fmt(setting.vdd)}", f"vvpb#branch*{fmt(setting.vdd)}"] +
                       [f"v{p.lower()}#branch*v({setting.node(p)})" for p in pins])
    blocks = [template("leakage_state").format(alters=setting.alters(state), index=index, power=power)
              for index, state in enumerate(states)]
    return template("leakage").format(
        header=setting.deck_start("leakage"), dut_nodes=setting.dut_nodes(), cell=setting.cell,
        vdd=fmt(setting.vdd), side_sources=setting.sources(states[0]), states="\n".join(blocks))


def pin_ac_deck(setting, pin, states, bias, frequency):
    blocks = [template("pin_ac_state").format(alters=setting.alters(state), index=index, frequency=fmt(frequency))
              for index, state in enumerate(states)]
    return template("pin_ac").format(
        header=setting.deck_start(f"ac capacitance {pin}"), dut_nodes=setting.dut_nodes(), cell=setting.cell,
        vdd=fmt(setting.vdd), side_sources=setting.sources(states[0]), pin=setting.node(pin), bias=fmt(bias),
        states="\n".join(blocks))
