from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibraryError(RuntimeError):
    pass


def _text(value):
    return str(value).strip('"')


def read_library(path):
    """Cells of a written Liberty file: pin capacitances, pin directions with whether each is three-state,
    and timing tables (values in library units)."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"library missing: {path}")
    return library_tables(path.read_text())


def library_tables(text):
    """read_library on Liberty text."""
    library = parse_liberty(text)
    cells = {}
    for cell in library.get_groups("cell"):
        pins = {}
        directions = {}
        timings = []
        for pin in cell.get_groups("pin"):
            name = _text(pin.args[0])
            pins[name] = float(pin["capacitance"]) if pin.get("capacitance") is not None else None
            direction = pin.get("direction")
            directions[name] = (_text(direction) if direction is not None else None, pin.get("three_state") is not None)
            for timing in pin.get_groups("timing"):
                tables = {}
                for table in timing.groups:
                    if table.group_name not in TABLE_NAMES or table.get("index_1") is None:
                        continue
                    tables[table.group_name] = (
                        [float(x) for x in np.asarray(table.get_array("index_1")).ravel()],
                        [float(x) for x in np.asarray(table.get_array("index_2")).ravel()],
                        np.asarray(table.get_array("values")).tolist())
                timings.append({"pin": name, "related_pin": _text(timing["related_pin"]),
                                "timing_type": _text(timing["timing_type"]),
                                "timing_sense": _text(timing["timing_sense"]), "tables": tables})
        cells[_text(cell.args[0])] = {"pins": pins, "directions": directions, "timings": timings}
    return cells
