import re
from pathlib import Path

from .kit import KitError
from .simulation import rung_class

SUPPLY_IN_NAME = re.compile(r"_(\d+)v(\d+)(?=_|$)")
CONDITIONS = re.compile(r'operating_conditions\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{(.*?)\}', re.S)
VOLTAGE = re.compile(r"\bvoltage\s*:\s*([-+0-9.eE]+)\s*;")
FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.M)
HEADER_LINES = 2000   # the operating conditions sit in the first few dozen lines of every kit file


class LadderError(KitError):
    pass


def corner_name(process, temp, vdd):
    """Kit-style corner name: tt_025C_0v60, ss_n40C_1v28."""
    temperature = f"n{abs(round(temp)):02d}" if temp < 0 else f"{round(temp):03d}"
    volts, hundredths = divmod(round(vdd * 100), 100)
    return f"{process}_{temperature}C_{volts}v{hundredths:02d}"


def read_header(path):
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle):
            if number >= HEADER_LINES or FIRST_CELL.match(line):
                break
            lines.append(line)
    return "".join(lines)


def kit_supply(path):
    """Supply of one kit Liberty file, from its name and from its operating_conditions, which must agree."""
    path = Path(path)
    stem = path.stem.split("__", 1)[-1]
    named = SUPPLY_IN_NAME.search(stem)
    if not named:
        raise LadderError(f"{path.name}: no supply in the file name")
    from_name = float(f"{named.group(1)}.{named.group(2)}")
    header = read_header(path)
    voltages = [float(match.group(1)) for _, body in CONDITIONS.findall(header)
                for match in [VOLTAGE.search(body)] if match]
    if not voltages:
        raise LadderError(f"{path.name}: no operating_conditions voltage in the header")
    if any(abs(voltage - from_name) > 1e-6 for voltage in voltages):
        raise LadderError(f"{path.name}: the name gives {from_name:g} V, operating_conditions "
                          + ", ".join(f"{v:g} V" for v in voltages))
    return from_name


def top_rung(files, library):
    """Lowest supply of any shipped Liberty file of the library."""
    files = [Path(f) for f in files if Path(f).name.startswith(f"{library}__")]
    if not files:
        raise LadderError(f"no Liberty file of {library} to read the top rung from")
    return min(kit_supply(path) for path in files)


def ladder_enabled(config):
    """Whether the configuration builds any rung: it has a [ladder] section that is not switched off."""
    return "ladder" in config and config["ladder"].get("enabled", True)


def ladder_settings(config):
    settings = config.get("ladder")
    if settings is None:
        raise LadderError("the configuration has no [ladder] section")
    for key in ("process", "temp", "rungs"):
        if key not in settings:
            raise LadderError(f"[ladder] lacks {key}")
    return settings


def listed_supplies(config, top):
    """Every rung of the ladder, top first; the listed rungs must lie below the top and fall."""
    rungs = [float(v) for v in ladder_settings(config)["rungs"]]
    if rungs != sorted(rungs, reverse=True) or len(set(rungs)) != len(rungs):
        raise LadderError(f"[ladder] rungs must fall: {rungs}")
    if rungs and rungs[0] >= top:
        raise LadderError(f"[ladder] rung {rungs[0]:g} V is not below the top rung {top:g} V")
    return [top] + rungs


def built_supplies(config, top):
    """The rungs this configuration builds: the top rung and either the selected rungs or every rung down
    to lowest_built."""
    settings = ladder_settings(config)
    if not settings.get("enabled", True):
        return []
    supplies = listed_supplies(config, top)
    if "select" in settings:
        chosen = [float(v) for v in settings["select"]]
        unknown = [v for v in chosen if v not in supplies]
        if unknown:
            raise LadderError(f"[ladder] select names supplies that are not rungs: {unknown}")
        return [top] + [v for v in supplies[1:] if v in chosen]
    if "lowest_built" not in settings:
        raise LadderError("[ladder] needs select or lowest_built")
    return [v for v in supplies if v >= float(settings["lowest_built"]) - 1e-9]


def time_scale(reference_vdd, vdd, on_currents):
    """Delay scale from the reference supply to a rung: (VDD / VDD_ref) times the on-current ratio of
    the device that is weaker at the rung. on_currents maps device -> {supply text: A}."""
    def current(device, supply):
        try:
            value = on_currents[device][f"{supply:g}"]
        except KeyError:
            raise LadderError(f"no on current of {device} at {supply:g} V; run ensub devices") from None
        if not value > 0:
            raise LadderError(f"on current of {device} at {supply:g} V is {value}")
        return value

    if not on_currents:
        raise LadderError("no device on currents; run ensub devices")
    weaker = min(on_currents, key=lambda device: current(device, vdd))
    return vdd / reference_vdd * current(weaker, reference_vdd) / current(weaker, vdd), weaker


def rung_corner(config, vdd, reference, on_currents, threshold):
    """Corner dict of one rung, with its window estimate scaled from the reference corner and its class
    above or below the given nfet_01v8 Vth, which sets its point counts."""
    settings = ladder_settings(config)
    scale, weaker = time_scale(reference["vdd"], vdd, on_currents)
    estimate = reference["estimate"]
    return {"name": corner_name(settings["process"], settings["temp"], vdd), "process": settings["process"],
            "vdd": vdd, "temp": settings["temp"], "rung": True, "time_scale": scale, "weaker_device": weaker,
            "class": rung_class(vdd, threshold),
            "estimate": {"intrinsic_ns": estimate["intrinsic_ns"] * scale, "drive_kohm": estimate["drive_kohm"] * scale}}


def rung_corners(config, top, reference, on_currents, threshold):
    """Corner dicts of the built rungs."""
    return [rung_corner(config, vdd, reference, on_currents, threshold) for vdd in built_supplies(config, top)]


# SIGN-OFF SCOPES

def scope_text(name, cells, rungs, temp, command, options, samples=None):
    """The corners and cells of one ladder scope, for signoff/ladder.toml to include, the committed Liberty
    sample of each of its corners that has one, and our simulator options for signoff's own decks."""
    lines = [f"# Ladder scope {name}. Written by `{command}`; edit the configuration, not this file.", ""]
    for corner, vdd in rungs:
        lines += ["[[corner]]", f'name = "{corner}"', f"vdd = {vdd:g}", f"temp = {temp:g}",
                  f'lib = ["$build/lib/ensub__{corner}.lib"]', ""]
    for corner, _ in rungs:
        if corner in (samples or {}):
            lines += ["[[rebuilt]]", f'committed = "libs/ensub__{corner}.lib"',
                      f'built = "$build/lib/sample/ensub__{corner}.lib"', ""]
    lines += ["[library]", "cells = ["] + [f'    "{cell}",' for cell in cells] + ["]",
              'extracted = "$build/netlists/{cell}.spice"', "",
              "# our benches' simulator options ([simulation] options), so that signoff's decks run at the same gmin",
              "[spice]", f'options = "{options}"']
    return "\n".join(lines) + "\n"


def scope_rungs(config, top):
    settings = ladder_settings(config)
    return [(corner_name(settings["process"], settings["temp"], vdd), vdd) for vdd in built_supplies(config, top)]
