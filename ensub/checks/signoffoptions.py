"""ensub check signoff-options: every signoff configuration that names corners runs its simulations at the
simulator options of our own benches ([simulation] options of the configuration).

Without `[spice] options` signoff's decks run at ngspice's default gmin of 1e-12 S, which at 0.40 V moved a
floating Z by 14 to 33 mV before the enable ramp and einvp_2's enable rise by 8 % (doc/method.md, Sign-off
options). The option string is written once, in the configuration; the ladder scope files get it from
`ensub signoff-scope`, signoff/kit.toml carries a copy, and this check fails where any copy differs."""
import json
import tomllib
from pathlib import Path

from .common import CheckError

NAME = "check signoff-options"
FOLDER = Path("signoff")


def parse_options(text, where):
    """name=value pairs of an ngspice .option string, by lower-case name; a word without '=' is an error."""
    if not isinstance(text, str) or not text.strip():
        raise CheckError(f"{where}: no option string")
    found = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise CheckError(f"{where}: option word {word!r} is not NAME=VALUE")
        name = name.lower()
        if name in found:
            raise CheckError(f"{where}: option {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value.lower()
    return found


def differences(ours, theirs):
    """Each option that one string sets and the other does not, or sets to another value."""
    lines = []
    for name in sorted(set(ours) | set(theirs)):
        if name not in theirs:
            lines.append(f"{name} missing (ours {ours[name]:g})" if isinstance(ours[name], float)
                         else f"{name} missing (ours {ours[name]})")
        elif name not in ours:
            lines.append(f"{name}={theirs[name]} is not one of our options")
        elif ours[name] != theirs[name]:
            lines.append(f"{name}={theirs[name]} against ours {ours[name]}")
    return lines


def judge_file(path, ours):
    """The differences of one signoff configuration's [spice] options from ours; a configuration without
    [[corner]] runs no simulation of its own and gives none."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    if not config.get("corner"):
        return None
    spice = config.get("spice", {})
    if "options" not in spice:
        return [f"{path} names corners and sets no [spice] options"]
    return [f"{path}: {line}" for line in differences(ours, parse_options(spice["options"], f"{path} [spice] options"))]


def judge(files, options):
    """Failures over every file, and the files judged (those that name corners)."""
    ours = parse_options(options, "[simulation] options")
    failures, judged = [], []
    for path in files:
        found = judge_file(path, ours)
        if found is not None:
            judged.append(str(path))
            failures += found
    if not judged:
        raise CheckError(f"no signoff configuration with corners among {', '.join(map(str, files)) or 'no files'}")
    return failures, judged


def main(project, arguments, folder=FOLDER):
    files = sorted(Path(folder).glob("*.toml"))
    try:
        failures, judged = judge(files, project.config["simulation"]["options"])
    except CheckError as error:
        failures, judged = [str(error)], []
    report = project.checks / "signoff-options.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"check": "signoff-options", "options": project.config["simulation"]["options"],
                                  "judged": judged, "failures": failures}, indent=1))
    for path in judged:
        print(f"{NAME}: judged {path}")
    for failure in failures:
        print(f"{NAME}: FAIL {failure}")
    print(f"{NAME}: {'FAIL' if failures else 'PASS'}")
    return not failures
