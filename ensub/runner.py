import os
import re
import resource
import sys
import threading
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager, nullcontext
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from .benches import DisablePoint, Point, Setting, disable_deck, transition_deck
from .measure import MeasureError, disable_crossing, disable_current, read_columns
from .spice import Cache, SpiceError, deck_key, run_deck

TIME_UNIT = 1e-9   # library time unit, s
LOAD_UNIT = 1e-12  # library capacitance unit, F
EDGE_START = 20e-12


# a log file gets a line every 30 s and no cursor moves, which concurrent corners' bars would otherwise write
BAR = {"mininterval": 0.1}
LOG_BAR = {"mininterval": 30, "position": 0}


class RunError(RuntimeError):
    pass


@dataclass
class Job:
    cell: str
    what: str
    render: object   # callable(stretch) -> deck text, picklable
    names: list      # values that must come back
    context: dict = field(default_factory=dict)


@dataclass
class TransitionRender:
    setting: Setting
    edge: object
    slew: float
    points: list
    stretchable = True

    def __call__(self, stretch=1.0, only=None):
        points = [Point(p.index, p.load, p.stop * stretch, p.points) for p in self.points
                  if only is None or p.index in only]
        return transition_deck(self.setting, self.edge, self.slew, points, EDGE_START, TIME_UNIT)


@dataclass
class DisableRender:
    setting: Setting
    edge: object
    points: list   # DisablePoint
    stretchable = True

    def __call__(self, stretch=1.0, only=None):
        points = [DisablePoint(p.index, p.slew, p.load, p.stop * stretch, p.points) for p in self.points
                  if only is None or p.index in only]
        return disable_deck(self.setting, self.edge, points, EDGE_START, TIME_UNIT)

    def collect(self, values, folder):
        """Disable delay of each point from the held and the rail-held currents written by the deck."""
        return self.measure(values, folder, {"delay": True})

    def measure(self, values, folder, kinds):
        """Values named kind+index for each point; kinds maps each name to whether the rail-held copy's
        current is subtracted before the crossing is searched."""
        for point in self.points:
            index = point.index
            if f"middle{index}" not in values:
                continue
            middle = values[f"middle{index}"]
            label = f"{self.setting.cell} {self.edge.name} at {point.slew:.4g} ns"
            try:
                if middle is None:
                    raise MeasureError(f"{label}: the input never crossed its threshold")
                path = Path(folder) / f"disable{index}.txt"
                times, held, rail = read_columns(path, 2)
                path.unlink()
            except MeasureError as error:
                values.update({f"{name}{index}": None for name in kinds})
                values[f"reason{index}"] = str(error)
                continue
            for name, subtract in kinds.items():
                try:
                    crossing, on = disable_crossing(times, disable_current(held, rail, subtract), EDGE_START, label)
                    values[f"{name}{index}"] = crossing - middle
                    if subtract:
                        values[f"on{index}"] = on
                except MeasureError as error:
                    values[f"{name}{index}"] = None
                    values[f"reason{index}"] = str(error)
        return values


@dataclass
class FixedRender:
    text: str
    stretchable = False

    def __call__(self, stretch=1.0, only=None):
        return self.text


def run_job(job, cache_folder, run_root, retries):
    """One deck, from the cache when its text was run before; no cache_folder runs it always, as a
    benchmark must. Returns (values, hit, missing)."""
    cache = Cache(cache_folder) if cache_folder else None
    text = job.render()
    key = deck_key(text)
    cached = cache.get(key) if cache else None
    if cached is not None:
        return cached, True, []
    folder = Path(run_root) / f"worker-{os.getpid()}"
    collect = getattr(job.render, "collect", lambda values, folder: values)
    values = collect(run_deck(text, folder), folder)
    missing = [n for n in job.names if values.get(n) is None]
    stretch = 1.0
    for _ in range(retries):
        if not missing or not job.render.stretchable:
            break
        stretch *= 10
        indices = {point_index(n) for n in missing}
        again = collect(run_deck(job.render(stretch, indices), folder), folder)
        values.update({n: v for n, v in again.items()
                       if n in missing or (n not in job.names and point_index(n) in indices)})
        missing = [n for n in job.names if values.get(n) is None]
    if not missing:
        values = {n: v for n, v in values.items() if not n.startswith("reason")}
        if cache:
            cache.put(key, values)
    return values, False, missing


def timed_job(job, cache_folder, run_root, retries):
    """run_job, and the CPU seconds of the ngspice runs it waited for."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values, hit, missing = run_job(job, cache_folder, run_root, retries)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, hit, missing, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_record(records, key):
    """(values, CPU seconds) of the deck with this key in a record of benchmark runs, or None. A record is
    kept apart from the project's cache because it holds the CPU of the run that made each deck
    (ensub report steps and probes)."""
    found = Cache(records).get(key)
    return None if found is None else (found["values"], found["cpu"])


def write_record(records, key, values, cpu):
    Cache(records).put(key, {"values": values, "cpu": cpu})


def recorded_job(job, records, run_root, retries):
    """timed_job for a benchmark of two ways that share decks (ensub report probes): a deck whose text is in
    the record returns the values and CPU recorded when it ran, so that each way is charged the CPU of every
    deck it needs while each deck runs once. Never counted as a cache hit."""
    key = deck_key(job.render())
    found = read_record(records, key)
    if found is not None:
        return found[0], False, [], found[1]
    values, _, missing, seconds = timed_job(job, None, run_root, retries)
    if not missing:
        write_record(records, key, values, seconds)
    return values, False, missing, seconds


def table_points(job):
    """Table points that one deck simulates: a load of a transition deck or a slew of a disable deck; none
    for a charge, leakage or path deck."""
    return len(getattr(job.render, "points", []))


def point_index(name):
    match = re.search(r"\d+$", name)
    return int(match.group()) if match else None


class Runner:
    def __init__(self, build, workers, retries, records=None):
        """records: a folder of decks with their CPU (recorded_job) used instead of the project's cache."""
        self.cache = Path(build) / "cache"
        self.records = records
        self.runs = Path(build) / "runs"
        self.workers = workers
        self.retries = retries
        self.simulated = 0
        self.hits = 0
        self.cpu_seconds = 0.0   # ngspice CPU time of the simulated decks
        self.by_corner = {}      # first word of a run's label: simulated decks, table points and CPU seconds
        self.pool = None
        self.lock = threading.Lock()

    @contextmanager
    def shared(self):
        """One pool of workers for every run() inside, from any thread, so that the decks of several corners
        fill the cores together and the workers never exceed the count."""
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            # a forking pool starts every worker at its first task; start them here, before any thread
            pool.submit(int).result()
            self.pool = pool
            try:
                yield self
            finally:
                self.pool = None

    def run(self, jobs, label):
        results = [None] * len(jobs)
        failures = []
        own = ProcessPoolExecutor(max_workers=self.workers) if self.pool is None else nullcontext(self.pool)
        with own as pool, \
                tqdm(total=len(jobs), desc=label, unit="deck", **BAR if sys.stderr.isatty() else LOG_BAR) as bar:
            task, store = (timed_job, self.cache) if self.records is None else (recorded_job, self.records)
            futures = {pool.submit(task, job, store, self.runs, self.retries): n for n, job in enumerate(jobs)}
            for future in as_completed(futures):
                n = futures[future]
                try:
                    values, hit, missing, seconds = future.result()
                except SpiceError as error:
                    failures.append(f"{jobs[n].cell} {jobs[n].what}: {error}")
                    bar.update(1)
                    continue
                with self.lock:
                    self.hits += hit
                    self.simulated += not hit
                    self.cpu_seconds += seconds
                    if not hit:
                        figures = self.by_corner.setdefault(label.split()[0], {"decks": 0, "points": 0, "cpu_seconds": 0.0})
                        figures["decks"] += 1
                        figures["points"] += table_points(jobs[n])
                        figures["cpu_seconds"] += seconds
                if missing:
                    reasons = sorted({values[f"reason{point_index(m)}"] for m in missing
                                      if values.get(f"reason{point_index(m)}")})
                    failures.append(f"{jobs[n].cell} {jobs[n].what}: no value for {', '.join(missing)} "
                                    f"after {self.retries} longer windows" + "".join(f"; {r}" for r in reasons))
                results[n] = values
                bar.update(1)
                bar.set_postfix(simulated=self.simulated, cached=self.hits, refresh=False)
        if failures:
            raise RunError("failed points, no value substituted:\n  " + "\n  ".join(failures))
        return results
