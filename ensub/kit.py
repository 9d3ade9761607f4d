import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty


class KitError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return root


@dataclass
class Kit:
    pdk: str
    library: str
    liberty_name: str
    models_name: str
    root: Path = field(default_factory=pdk_root)

    @classmethod
    def from_config(cls, config):
        kit = config["kit"]
        return cls(kit["pdk"], kit["library"], kit["liberty"], kit["models"])

    @property
    def base(self):
        path = self.root / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.pdk} not found under {self.root}")
        return path

    @property
    def ref(self):
        path = self.base / "libs.ref" / self.library
        if not path.is_dir():
            raise KitError(f"library {self.library} not found in {self.base}")
        return path

    def existing(self, path):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    @property
    def liberty(self):
        return self.existing(self.ref / "lib" / self.liberty_name)

    @property
    def spice(self):
        return self.existing(self.ref / "spice" / f"{self.library}.spice")

    def mag(self, cell):
        return self.existing(self.ref / "mag" / f"{cell}.mag")

    @property
    def magicrc(self):
        return self.existing(self.base / "libs.tech" / "magic" / f"{self.pdk}.magicrc")

    @property
    def models(self):
        return self.existing(self.base / self.models_name)

    def liberty_files(self):
        return sorted((self.ref / "lib").glob(f"{self.library}__*.lib"))


# SPICE VIEW

@dataclass
class Device:
    name: str
    model: str
    terminals: tuple
    w: float
    l: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


_SCALE = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15, "k": 1e3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[unmpfk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    mantissa, suffix = match.groups()
    if suffix == "meg":
        return float(mantissa) * 1e6
    return float(mantissa) * _SCALE[suffix or ""]


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_subckts(text, unit_scale=1.0):
    """Subcircuits of a SPICE file. unit_scale multiplies bare W and L values."""
    subckts = {}
    current = None
    for line in join_continuations(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = Subckt(words[1], words[2:], [])
            subckts[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    positional.append(word)
            if "w" not in params or "l" not in params:
                continue
            model = positional[-1]
            current.devices.append(Device(
                words[0], model, tuple(positional[:-1]),
                _length(params["w"], unit_scale), _length(params["l"], unit_scale)))
    return subckts


def _length(text, unit_scale):
    value = spice_number(text)
    if re.search(r"[a-z]$", text.strip().lower()):
        return value
    return value * unit_scale


def kit_subckt_text(kit, cell):
    """The cell's .subckt block of the kit's SPICE view, as written there."""
    text = kit.spice.read_text()
    block = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise KitError(f"{cell} not in {kit.spice}")
    return block.group(0)


def kit_subckt(kit, cell):
    return parse_subckts(kit_subckt_text(kit, cell))[cell]


# LIBERTY

def _string(value):
    return str(value).strip('"')


def cut_liberty(text, cells):
    """Header and the named cell groups of a Liberty file, closed as a library."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise KitError("no cell group in the Liberty file")
    parts = [text[:first.start()]]
    for cell in cells:
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
        if not match:
            raise KitError(f"{cell} not in the Liberty file")
        depth = 0
        for position in range(match.end() - 1, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise KitError(f"unclosed cell group {cell}")
        parts.append(text[match.start():position + 1])
    parts.append("\n}\n")
    return "\n".join(parts)


@dataclass
class TableShape:
    template: str
    index_1: list
    index_2: list


@dataclass
class Timing:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict  # name -> TableShape, or None for a scalar


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    max_capacitance: float = None
    max_transition: float = None
    related_power_pin: str = None
    related_ground_pin: str = None


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list
    pins: dict
    timings: list
    leakage_when: list
    attributes: dict


@dataclass
class Header:
    name: str
    attributes: dict
    operating_conditions: dict
    templates: dict
    driver_waveform: dict
    voltage_map: dict


HEADER_KEYS = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition",
]


def _float_list(group, name):
    return [float(x) for x in np.asarray(group.get_array(name)).ravel()]


def read_header(library):
    attributes = {}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"kit Liberty header lacks {key}")
        attributes[key] = value if isinstance(value, (int, float)) else _string(value)
    load_unit = library.get_attributes("capacitive_load_unit")
    if not load_unit:
        raise KitError("kit Liberty header lacks capacitive_load_unit")
    attributes["capacitive_load_unit"] = (float(load_unit[0][0]), _string(load_unit[0][1]))
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        conditions[_string(group.args[0])] = {
            key: float(group[key]) for key in ("voltage", "process", "temperature")}
    templates = {}
    for group in library.get_groups("lu_table_template"):
        variables = [_string(group[f"variable_{n}"]) for n in (1, 2, 3) if group.get(f"variable_{n}")]
        indices = [_float_list(group, f"index_{n}") for n in range(1, len(variables) + 1)]
        templates[_string(group.args[0])] = {"variables": variables, "indices": indices}
    waves = library.get_groups("normalized_driver_waveform")
    if not waves:
        raise KitError("kit Liberty header lacks normalized_driver_waveform")
    wave = waves[0]
    driver_waveform = {
        "template": _string(wave.args[0]),
        "name": _string(wave.get("driver_waveform_name") or ""),
        "index_1": _float_list(wave, "index_1"),
        "index_2": _float_list(wave, "index_2"),
        "values": np.asarray(wave.get_array("values")).tolist(),
    }
    voltage_map = {}
    for args in library.get_attributes("voltage_map"):
        voltage_map[_string(args[0])] = float(args[1])
    return Header(_string(library.args[0]), attributes, conditions, templates, driver_waveform, voltage_map)


def read_cell(group):
    name = _string(group.args[0])
    pg_pins = []
    for pg in group.get_groups("pg_pin"):
        entry = {"name": _string(pg.args[0])}
        for key in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if pg.get(key) is not None:
                entry[key] = _string(pg[key])
        pg_pins.append(entry)
    pins = {}
    timings = []
    for pin_group in group.get_groups("pin"):
        pin = Pin(_string(pin_group.args[0]), _string(pin_group["direction"]))
        for key in ("function", "three_state", "related_power_pin", "related_ground_pin"):
            if pin_group.get(key) is not None:
                setattr(pin, key, _string(pin_group[key]))
        for key in ("max_capacitance", "max_transition"):
            if pin_group.get(key) is not None:
                setattr(pin, key, float(pin_group[key]))
        pins[pin.name] = pin
        for timing in pin_group.get_groups("timing"):
            tables = {}
            for table in timing.groups:
                if table.group_name not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    continue
                template = _string(table.args[0])
                if template == "scalar":
                    tables[table.group_name] = None
                else:
                    tables[table.group_name] = TableShape(
                        template, _float_list(table, "index_1"), _float_list(table, "index_2"))
            timings.append(Timing(pin.name, _string(timing["related_pin"]), _string(timing["timing_type"]),
                                  _string(timing["timing_sense"]), tables))
    leakage_when = [_string(g["when"]) for g in group.get_groups("leakage_power") if g.get("when")]
    attributes = {key: _string(group[key]) for key in ("driver_waveform_rise", "driver_waveform_fall")
                  if group.get(key) is not None}
    return Cell(name, float(group["area"]), pg_pins, pins, timings, leakage_when, attributes)


def read_kit_liberty(path, cells):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    library = parse_liberty(cut_liberty(path.read_text(), cells))
    header = read_header(library)
    found = {}
    for group in library.get_groups("cell"):
        cell = read_cell(group)
        found[cell.name] = cell
    return header, [found[name] for name in cells]


def kit_corner_name(liberty_name, corners):
    """The configured corner named in the kit Liberty file name; the longest name wins."""
    stem = Path(liberty_name).stem
    names = [corner["name"] for corner in corners if corner["name"] in stem]
    return max(names, key=len) if names else None
