import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from .kit import kit_subckt, parse_subckts


class ExtractError(RuntimeError):
    pass


MAGIC_RC = """\
extract do resistance
extract all
ext2sim labels on
ext2sim -p {work}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
"""

MAGIC_C = """\
extract all
ext2spice lvs
ext2spice cthresh 0
"""


def magic_script(mag, work, output, parasitics):
    body = {"rc": MAGIC_RC, "c": MAGIC_C}[parasitics].format(work=work)
    return (f"load {mag}\nselect top cell\nextract path {work}\n{body}"
            f"ext2spice -p {work} -o {output}\nquit -noprompt\n")


def run_magic(kit, cell, parasitics):
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix=f"ensub_magic_{cell}_") as work:
        work = Path(work)
        raw = work / f"{cell}.spice"
        (work / ".magicrc").write_text(kit.magicrc.read_text())
        (work / "extract.tcl").write_text(magic_script(kit.mag(cell), work, raw, parasitics))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", ".magicrc", "extract.tcl"],
                                cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not raw.is_file():
            raise ExtractError(f"magic failed on {cell}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return raw.read_text()


def capacitors(parasitics):
    """Capacitor lines in a fixed order and numbering; Magic writes them in a different order each run."""
    return [f"C{n} {' '.join(fields)}" for n, fields in enumerate(sorted(parasitics))]


def clean_netlist(text, cell, ports):
    """Keep one subcircuit, put its ports in the kit order and strip Magic's FLOATING tags."""
    lines = []
    parasitics = []
    inside = False
    found = False
    for line in text.splitlines():
        if "**FLOATING" in line:
            line = line.split("**FLOATING")[0].rstrip()
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != cell:
                raise ExtractError(f"unexpected subcircuit {words[1]} in the extraction of {cell}")
            if sorted(words[2:]) != sorted(ports):
                raise ExtractError(f"{cell}: extracted ports {words[2:]} differ from the kit's {ports}")
            line = f".subckt {cell} {' '.join(ports)}"
            inside = found = True
        elif words and words[0].lower() == ".ends":
            inside = False
            lines += capacitors(parasitics)
            lines.append(".ends")
            continue
        if inside and words and words[0][0].lower() == "c":
            parasitics.append(words[1:])
        elif inside:
            lines.append(line)
    if not found:
        raise ExtractError(f"no subcircuit {cell} in the extraction")
    return "\n".join(lines) + "\n"


def device_key(device):
    return (device.model, round(device.w, 4), round(device.l, 4))


def compare_devices(reference, extracted):
    """Differences in device count, type, W and L between two subcircuits; empty when they agree."""
    want = Counter(device_key(d) for d in reference.devices)
    have = Counter(device_key(d) for d in extracted.devices)
    differences = []
    for key in sorted(set(want) | set(have)):
        if want[key] != have[key]:
            model, w, l = key
            differences.append(f"{model} w={w} l={l}: kit {want[key]}, extracted {have[key]}")
    return differences


def extract_cell(kit, cell, folder, parasitics):
    reference = kit_subckt(kit, cell)
    netlist = clean_netlist(run_magic(kit, cell, parasitics), cell, reference.ports)
    extracted = parse_subckts(netlist)[cell]
    differences = compare_devices(reference, extracted)
    if differences:
        raise ExtractError(f"{cell} disagrees with the kit's SPICE view:\n  " + "\n  ".join(differences))
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} extracted by Magic ({parasitics}) from {kit.mag(cell).name}\n" + netlist)
    return path
