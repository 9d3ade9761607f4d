from pathlib import Path

import numpy as np

from .grids import max_capacitance
from .kit import KitError, cut_liberty

TABLE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def number(value):
    return f"{value:.10g}"


def quoted_list(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        if isinstance(value, str):
            self.line(f'{name} : "{value}";')
        else:
            self.line(f"{name} : {number(value)};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, table):
        self.open(f'{name} ("{template}")')
        if template == "scalar":
            self.line(f"values({quoted_list(table['values'][0])});")
            self.close()
            return
        self.line(f"index_1({quoted_list(table['index_1'])});")
        if "index_2" in table:
            self.line(f"index_2({quoted_list(table['index_2'])});")
        rows = [quoted_list(row) for row in table["values"]]
        self.line("values(" + ", \\\n".join(("    " * (self.depth + 1) + r) if n else r for n, r in enumerate(rows)) + ");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


HEADER_STRINGS = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                  "pulling_resistance_unit")
HEADER_NUMBERS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                  "default_max_transition")


def library_name(library, corner):
    return f"ensub_{library}__{corner['name']}"


class LibertyError(ValueError):
    pass


def voltage_map(kit_map, vdd, names):
    """The kit's voltage_map entries that the cells' pg_pins name, at the corner's supply."""
    missing = sorted(set(names) - set(kit_map))
    if missing:
        raise LibertyError(f"the kit's voltage_map has no {', '.join(missing)}")
    return {name: (vdd if value > 0 else 0.0) for name, value in kit_map.items() if name in names}


def supply_names(cells):
    return {pg["voltage_name"] for cell in cells for pg in cell.pg_pins if "voltage_name" in pg}


def pin_slews(result, pin):
    """Largest input slew of any written table of the arcs from one input pin."""
    slews = [v for arc in result.get("arcs", []) if arc["related_pin"] == pin and not missed(arc)
             for table in arc["tables"].values() for v in table.get("index_1", [])]
    return max(slews) if slews else None


def worst_output_slews(result):
    """Largest output slew at each load index of the cell's transition tables (loads in pF, sorted)."""
    columns = []
    for arc in result.get("arcs", []):
        for name, table in arc["tables"].items():
            if name.endswith("_transition") and "index_2" in table:
                columns.append((table["index_2"], [max(column) for column in zip(*table["values"])]))
    loads = sorted({load for index_2, _ in columns for load in index_2})
    return loads, [max(float(np.interp(load, index_2, worst)) for index_2, worst in columns) for load in loads]


def rung_limits(cells, results):
    """max_capacitance of each cell's output at a rung: the kit's value, or the largest index load whose
    output slews all stay within the rung's smallest input max_transition where that is less."""
    slews = [slew for cell in cells for pin in cell.pins.values() if pin.direction == "input"
             for slew in [pin_slews(results[cell.name], pin.name)] if slew is not None]
    if not slews:
        raise LibertyError("no input pin of the rung has a written table, so it has no max_transition")
    limit = min(slews)
    limits = {}
    for cell in cells:
        kit = [pin.max_capacitance for pin in cell.pins.values() if pin.direction == "output"][0]
        loads, worst = worst_output_slews(results[cell.name])
        if not loads:
            raise LibertyError(f"{cell.name} has no transition table to set max_capacitance from")
        chosen = max_capacitance(kit, loads, worst, limit)
        limits[cell.name] = {"max_capacitance": loads[0] if chosen is None else chosen, "transition_limit": limit,
                             "within": chosen is not None}
    return limits


def write_header(out, header, corner, results, names, limits=None):
    for key in HEADER_STRINGS:
        out.attribute(key, header.attributes[key])
    load_value, load_unit = header.attributes["capacitive_load_unit"]
    out.line(f'capacitive_load_unit({number(load_value)}, "{load_unit}");')
    for key in HEADER_NUMBERS:
        if key == "default_max_transition" and limits:
            out.attribute(key, min(limit["transition_limit"] for limit in limits.values()))
            continue
        out.attribute(key, header.attributes[key])
    out.attribute("nom_process", 1.0)
    out.attribute("nom_temperature", corner["temp"])
    out.attribute("nom_voltage", corner["vdd"])
    out.attribute("default_operating_conditions", corner["name"])
    out.open(f'operating_conditions ("{corner["name"]}")')
    out.attribute("process", 1.0)
    out.attribute("temperature", corner["temp"])
    out.attribute("voltage", corner["vdd"])
    out.close()
    for name, value in voltage_map(header.voltage_map, corner["vdd"], names).items():
        out.line(f'voltage_map("{name}", {number(value)});')
    used = sorted({table["template"] for result in results.values() for arc in result.get("arcs", [])
                   for table in arc["tables"].values() if table["template"] != "scalar"}
                  | {header.driver_waveform["template"]})
    for name in used:
        shape = header.templates[name]
        out.open(f'lu_table_template ("{name}")')
        for n, variable in enumerate(shape["variables"], 1):
            out.attribute(f"variable_{n}", variable)
        for n, index in enumerate(shape["indices"], 1):
            out.line(f"index_{n}({quoted_list(index)});")
        out.close()
    wave = header.driver_waveform
    out.open(f'normalized_driver_waveform ("{wave["template"]}")')
    if wave["name"]:
        out.attribute("driver_waveform_name", wave["name"])
    out.line(f"index_1({quoted_list(wave['index_1'])});")
    out.line(f"index_2({quoted_list(wave['index_2'])});")
    rows = [quoted_list(row) for row in wave["values"]]
    out.line("values(" + ", \\\n".join(("    " * (out.depth + 1) + r) if n else r for n, r in enumerate(rows)) + ");")
    out.close()


def missed(arc):
    """An arc whose grid still misses a probe after refinement is left out of the library."""
    return any(arc.get("misses", {}).values())


def write_cell(out, cell, result, limits=None):
    out.open(f'cell ("{cell.name}")')
    out.attribute("area", cell.area)
    for key, value in cell.attributes.items():
        out.attribute(key, value)
    leakage = result["leakage"]
    out.attribute("cell_leakage_power", sum(entry["value"] for entry in leakage) / len(leakage))
    for entry in leakage:
        out.open("leakage_power ()")
        out.attribute("value", entry["value"])
        out.attribute("when", entry["when"])
        out.close()
    for pg in cell.pg_pins:
        out.open(f'pg_pin ("{pg["name"]}")')
        for key in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if key in pg:
                out.attribute(key, pg[key])
        out.close()
    for pin in cell.pins.values():
        measured = result["pins"][pin.name]
        out.open(f'pin ("{pin.name}")')
        out.attribute("direction", pin.direction)
        out.attribute("capacitance", measured["capacitance"])
        if pin.direction == "input":
            out.attribute("rise_capacitance", measured["rise_capacitance"])
            out.attribute("fall_capacitance", measured["fall_capacitance"])
        for key in ("related_power_pin", "related_ground_pin", "function", "three_state"):
            if getattr(pin, key):
                out.attribute(key, getattr(pin, key))
        arcs = [arc for arc in result.get("arcs", []) if arc["pin"] == pin.name and not missed(arc)]
        indices = [v for arc in result.get("arcs", []) for table in arc["tables"].values()
                   for v in table.get("index_1", [])]
        largest_slew = pin_slews(result, pin.name) if pin.direction == "input" else None
        if largest_slew is not None:
            out.attribute("max_transition", largest_slew)
        if pin.direction == "output":
            if limits is not None:
                out.attribute("max_capacitance", limits["max_capacitance"])
            elif pin.max_capacitance is not None:
                out.attribute("max_capacitance", pin.max_capacitance)
            out.attribute("max_transition", max(indices))
        for arc in arcs:
            out.open("timing ()")
            out.attribute("related_pin", arc["related_pin"])
            out.attribute("timing_sense", arc["timing_sense"])
            out.attribute("timing_type", arc["timing_type"])
            for name in TABLE_ORDER:
                if name in arc["tables"]:
                    out.table(name, arc["tables"][name]["template"], arc["tables"][name])
            out.close()
        out.close()
    out.close()


def write_sample(path, library_path, cells):
    """The header and the named cell groups of a written library, in the given order, as a committed
    sample holds them."""
    if not Path(library_path).is_file():
        raise LibertyError(f"sample of {library_path}: the library is missing")
    try:
        text = cut_liberty(Path(library_path).read_text(), cells)
    except KitError as error:
        raise LibertyError(f"sample of {library_path}: {error}") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_library(path, library, header, corner, cells, results):
    out = Writer()
    out.line("/* Generated by ensub liberty from ENSUB's own ngspice runs. */")
    out.open(f'library ("{library_name(library, corner)}")')
    limits = rung_limits(cells, results) if corner.get("rung") else {}
    write_header(out, header, corner, results, supply_names(cells), limits)
    for cell in cells:
        write_cell(out, cell, results[cell.name], limits.get(cell.name))
    out.close()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(out.text())
    return path
