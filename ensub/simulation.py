BENCH_KINDS = ("data", "enable", "disable", "charge", "path", "two_stage")
CORNER_CLASSES = ("kit", "above", "below")   # the kit corner, rungs above and below the nfet_01v8 Vth


class SimulationError(ValueError):
    pass


def corner_class(corner):
    """The class of a corner dict: a rung carries its own, every other corner is a kit corner."""
    if not corner.get("rung"):
        return "kit"
    found = corner.get("class")
    if found not in CORNER_CLASSES[1:]:
        raise SimulationError(f"rung {corner.get('name')} has no class above or below the threshold: {found!r}")
    return found


def rung_class(vdd, threshold):
    return "above" if vdd > threshold else "below"


def point_counts(simulation, corner):
    """Time points of each bench kind at one corner, from [simulation.points]: a window's points for the
    transient benches, a ramp's points for the charge bench."""
    table = simulation.get("points")
    if not isinstance(table, dict):
        raise SimulationError("[simulation] has no points table")
    chosen = corner_class(corner)
    counts = {}
    for kind in BENCH_KINDS:
        entry = table.get(kind)
        if not isinstance(entry, dict) or chosen not in entry:
            raise SimulationError(f"[simulation.points] gives no {kind} count for the {chosen} class")
        count = entry[chosen]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SimulationError(f"[simulation.points] {kind}.{chosen} is {count!r}, not a positive count")
        counts[kind] = count
    unknown = set(table) - set(BENCH_KINDS)
    if unknown:
        raise SimulationError(f"[simulation.points] names unknown bench kinds: {', '.join(sorted(unknown))}")
    return counts


def disable_reltol(simulation):
    value = simulation.get("disable_reltol")
    if not isinstance(value, float) or not 0 < value < 1:
        raise SimulationError(f"[simulation] disable_reltol is {value!r}, not a tolerance between 0 and 1")
    return value


def scaled(counts, factor):
    return {kind: count * factor for kind, count in counts.items()}
