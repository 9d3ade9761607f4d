import re
from dataclasses import dataclass
from pathlib import Path

PENDING = Path("signoff/pending")

# PENDING ROW KEYS

CELL = r"(?P<cell>[^/\s]+)"
CORNER = r"(?P<corner>[^/\s]+)"
ARC = r"(?P<related_pin>[^/\s-]+)-(?P<pin>[^/\s]+)/(?P<timing_type>[^/\s]+)"
OWN_PREFIX = "ensub:absent:"
ROW_KEYS = (
    # own rows: corner, cell, arc
    re.compile(rf"ensub:absent:{CORNER}"),
    re.compile(rf"ensub:absent:{CELL}/{CORNER}"),
    re.compile(rf"ensub:absent:{CELL}/{CORNER}/{ARC}"),
    # signoff's rows, of any name: corner, cell
    re.compile(rf"[^:\s]+:liberty:{CORNER}/present"),
    re.compile(rf"[^:\s]+:liberty:{CELL}/{CORNER}/present"),
)
UNITS = ("%", "ps", "ns", "us", "fF", "pF", "mV")
FIGURE = re.compile(r"\d(?:\.\d+)?(?:[eE][-+]?\d+)?\s*(?:" + "|".join(map(re.escape, UNITS)) + r")(?![A-Za-z])")
FAILURE = re.compile(r"\bfail(?:ed|s)\b", re.I)


@dataclass(frozen=True, order=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str

    @property
    def name(self):
        return f"{self.related_pin}-{self.pin}/{self.timing_type}"


@dataclass(frozen=True)
class Part:
    corner: str
    cell: str = None
    arc: Arc = None
    table: str = None

    @property
    def name(self):
        if self.cell is None:
            return self.corner
        words = [self.cell, self.corner]
        if self.arc is not None:
            words.append(self.arc.name)
        if self.table is not None:
            words.append(self.table)
        return "/".join(words)

    @property
    def named(self):
        """The part a pending row has to name: a table is excused by the row of its arc."""
        return Part(self.corner, self.cell, self.arc)

    def holds(self, other):
        pairs = ((self.corner, other.corner), (self.cell, other.cell), (self.arc, other.arc),
                 (self.table, other.table))
        return all(mine is None or mine == theirs for mine, theirs in pairs)


@dataclass
class Row:
    line: int
    key: str
    reason: str
    part: Part = None

    @property
    def label(self):
        return f"{self.key} (line {self.line})"


# PENDING ROWS

def gives_figure(reason):
    return bool(FIGURE.search(reason) or FAILURE.search(reason))


def row_part(key):
    for form in ROW_KEYS:
        match = form.fullmatch(key)
        if match:
            fields = match.groupdict()
            arc = Arc(fields["pin"], fields["related_pin"], fields["timing_type"]) if "pin" in fields else None
            return Part(fields["corner"], fields.get("cell"), arc)
    return None


def parse_pending(text, source=PENDING):
    """Rows of the pending list and the lines that could not be read; rows of other checks keep no part."""
    rows = []
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) < 2:
            problems.append(f"{source} line {number} has a key but no reason: {stripped!r}")
            continue
        key, reason = words
        part = row_part(key)
        if part is None and key.startswith(OWN_PREFIX):
            problems.append(f"{source} line {number}: {key} is not a known form of an absent part")
            continue
        rows.append(Row(number, key, reason, part))
    return rows, problems


def read_pending(path=PENDING):
    """parse_pending on the list's file; a missing file is a problem."""
    path = Path(path)
    if not path.is_file():
        return [], [f"pending list missing: {path}"]
    return parse_pending(path.read_text(), path)


def scoped_rows(rows, prefix, key_form, scope):
    """The rows under prefix whose key reads as key_form (a regex with corner and cell groups) and whose
    (corner, cell) lies in scope, keyed by their key, and the keys that do not read."""
    keyed = {}
    unreadable = []
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        match = key_form.fullmatch(row.key)
        if match is None:
            unreadable.append(row.key)
        elif (match["corner"], match["cell"]) in scope:
            keyed[row.key] = row
    return keyed, unreadable
