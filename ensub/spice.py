import hashlib
import json
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from importlib import resources


class SpiceError(RuntimeError):
    pass


def require_ngspice():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")


@lru_cache(maxsize=None)
def ngspice_version():
    require_ngspice()
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {result.stdout[:200]}")
    return match.group(0)


@lru_cache(maxsize=None)
def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=None)
def expand_section(library, section):
    """The .param and .include lines of one .lib section, with absolute include paths."""
    library = Path(library)
    lines = []
    inside = False
    for line in library.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
            continue
        if words[0].lower() == ".endl" and inside:
            return tuple(lines)
        if inside and words[0].lower() == ".param":
            lines.append(line.strip())
        elif inside and words[0].lower() == ".include":
            target = (library.parent / words[1].strip("\"'")).resolve()
            if not target.is_file():
                raise SpiceError(f"{library} section {section} includes a missing {target}")
            lines.append(f".include {target}")
        elif inside and not words[0].startswith("*"):
            raise SpiceError(f"unexpected line in section {section} of {library}: {line}")
    raise SpiceError(f"no section {section} in {library}")


TIGHTENED = ("gmin", "abstol", "chgtol")   # the options that set the smallest currents ngspice resolves


def model_lines(kit, corner):
    return expand_section(str(kit.models), corner["process"])


def option_value(options, name):
    """The value of one option in an option string; a missing option is an error."""
    match = re.search(rf"\b{name}=([0-9.eE+-]+)", options)
    if not match:
        raise SpiceError(f"simulator options lack {name}: {options}")
    return float(match.group(1))


def with_option(options, name, value):
    """The option string with one option set to value, replaced where present and added where not."""
    words = [word for word in options.split() if not word.startswith(f"{name}=")]
    return " ".join(words + [f"{name}={value:g}"])


def tighten(options, factor=0.1):
    """The option string with gmin, abstol and chgtol multiplied by factor; each must be present."""
    for name in TIGHTENED:
        value = option_value(options, name)
        options = re.sub(rf"\b{name}=[0-9.eE+-]+", f"{name}={value * factor:g}", options)
    return options


def template(name):
    return resources.files("ensub.decks").joinpath(f"{name}.sp").read_text()


def netlist_copy(path):
    """The cell netlist as it goes into a deck, copied in so that the deck text carries it whole."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"netlist missing: {path}")
    return path.read_text().strip()


def deck_header(title, model_lines, netlists, options, temp):
    """Title, hashes of the model files, models, a copy of each netlist, and options."""
    includes = [line.split(None, 1)[1] for line in model_lines if line.lower().startswith(".include")]
    lines = [f"* {title}", f"* simulator {ngspice_version()}"]
    lines += [f"* sha256 {file_hash(path)} {path}" for path in includes]
    lines += list(model_lines)
    lines += [netlist_copy(n) for n in netlists]
    lines += [f".option {options}", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def deck_key(text):
    return hashlib.sha256(text.encode()).hexdigest()


RESULT = re.compile(r"^ENSUB\s+(\S+)\s*(\S*)\s*$", re.M)


def parse_results(output):
    """Values printed as 'ENSUB name value'; a name with no number maps to None."""
    values = {}
    for name, text in RESULT.findall(output):
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = None
    return values


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if path.is_file():
            return json.loads(path.read_text())
        return None

    def put(self, key, values):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(values))
        temporary.replace(path)


def run_deck(text, folder):
    """Run one deck in batch mode in its own folder with one thread; return printed values."""
    require_ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} in {folder}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    if "ENSUB done" not in result.stdout:
        raise SpiceError(f"deck in {folder} did not reach its end:\n{result.stdout[-1500:]}")
    return parse_results(result.stdout)
