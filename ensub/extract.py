import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from .kit import kit_subckt, parse_subckts
from .nets import NODE_SUFFIX, NetlistError, Nets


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


# RESISTANCE CLASSES
# Lines of the extract section of the kit's Magic technology file, by the layer whose resistance they
# give: sheet resistance ('resist', milliohm per square) or resistance per contact cut ('contact',
# milliohm). A variant sets the lines of the classes it drops to zero in a copy of the file, in every
# corner block, and Magic then leaves those resistors out.
RESISTANCE_CLASSES = {
    "ndiffc": ("contact", ("ndc,nsc", "ndic,ndilvtc,nndic")),
    "pdiffc": ("contact", ("pdc,psc", "pdic,pdilvtc,pdihvtc")),
    "ndiff": ("resist", ("(*ndiff,nsd)/active",)),
    "pdiff": ("resist", ("(*pdiff,*psd)/active",)),
    "polyc": ("contact", ("pc,xpc",)),
    "poly": ("resist", ("(allpolynonres)/active",)),
    "li1": ("resist", ("(allli)/locali",)),
    "mcon": ("contact", ("mcon",)),
    "met1": ("resist", ("(allm1)/metal1",)),
    "well": ("resist", ("(pwell,isosub)/well", "(nwell)/well")),
}

# parasitics setting: None for capacitance only, else the resistance classes left out
VARIANTS = {
    "c": None,
    "rc": (),
    "rc_wires": ("ndiffc", "pdiffc"),       # no diffusion contacts
    "rc_ncontacts": ("pdiffc",),            # n+ diffusion contacts, no p+ ones
    "rc_pcontacts": ("ndiffc",),            # p+ diffusion contacts, no n+ ones
}


def technology_copy(text, dropped):
    """The technology file with the resistance lines of the dropped classes set to zero."""
    for name in dropped:
        if name not in RESISTANCE_CLASSES:
            raise ExtractError(f"unknown resistance class {name}")
        keyword, types = RESISTANCE_CLASSES[name]
        for layer in types:
            pattern = re.compile(rf"^(\s*{keyword}\s+{re.escape(layer)}\s+)\d+", re.M)
            text, count = pattern.subn(r"\g<1>0", text)
            if not count:
                raise ExtractError(f"no '{keyword} {layer}' line in the technology file")
    return text


def magic_script(mag, work, output, parasitics):
    body = (MAGIC_C if VARIANTS[parasitics] is None else MAGIC_RC).format(work=work)
    return (f"load {mag}\nselect top cell\nextract path {work}\n{body}"
            f"ext2spice -p {work} -o {output}\nquit -noprompt\n")


def magic_startup(kit, work, dropped):
    """The kit's .magicrc, loading a technology copy when resistance classes are dropped."""
    text = kit.magicrc.read_text()
    if not dropped:
        return text
    match = re.search(r"^tech load (\S+)$", text, re.M)
    if not match:
        raise ExtractError(f"no 'tech load' line in {kit.magicrc}")
    original = Path(match.group(1).replace("$PDK_ROOT", str(kit.root)))
    copy = work / original.name
    copy.write_text(technology_copy(original.read_text(), dropped))
    return text[:match.start(1)] + str(copy) + text[match.end(1):]


def run_magic(kit, cell, parasitics, dropped=None):
    if parasitics not in VARIANTS:
        raise ExtractError(f"unknown parasitics setting {parasitics!r}; known: {', '.join(VARIANTS)}")
    if dropped is None:
        dropped = VARIANTS[parasitics] or ()
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix=f"ensub_magic_{cell}_") as work:
        work = Path(work)
        raw = work / f"{cell}.spice"
        (work / ".magicrc").write_text(magic_startup(kit, work, dropped))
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


def node_rank(node, ports):
    """Which name a merged node keeps: a port, then a device terminal, then an inner node."""
    if node in ports or not NODE_SUFFIX.match(node):
        return (0, node)
    if re.search(r"\.t\d+$", node):
        return (1, node)
    return (2, node)


def merge_resistors(text, limit, source="netlist"):
    """Short every resistor below limit ohms: its two nodes become one, which keeps the name of a port,
    else of a device terminal. A resistor or capacitor left with both ends on one node is dropped too."""
    try:
        nets = Nets(text, source)
    except NetlistError as error:
        raise ExtractError(str(error)) from None
    ports = set(nets.ports)
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for resistor in nets.resistors:
        if resistor.ohms < limit:
            first, second = root(resistor.first), root(resistor.second)
            if first != second:
                keep, drop = sorted((first, second), key=lambda node: node_rank(node, ports))
                parent[drop] = keep
    merged = {resistor.line for resistor in nets.resistors if resistor.ohms < limit}
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if number in merged:
            continue
        if words and not words[0].startswith((".", "*", "+")):
            words = [words[0]] + [root(word) if word in parent else word for word in words[1:]]
            if words[0][0].lower() in "rc" and words[1] == words[2]:
                continue
            line = " ".join(words)
        lines.append(line)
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


def extract_cell(kit, cell, folder, parasitics, merge_limit=0.0):
    reference = kit_subckt(kit, cell)
    netlist = clean_netlist(run_magic(kit, cell, parasitics), cell, reference.ports)
    if merge_limit > 0:
        netlist = merge_resistors(netlist, merge_limit, f"{cell} ({parasitics})")
    extracted = parse_subckts(netlist)[cell]
    differences = compare_devices(reference, extracted)
    if differences:
        raise ExtractError(f"{cell} disagrees with the kit's SPICE view:\n  " + "\n  ".join(differences))
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} extracted by Magic ({parasitics}) from {kit.mag(cell).name}\n" + netlist)
    return path
