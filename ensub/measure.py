import math
from pathlib import Path

import numpy as np

DISABLE_SHARE = 0.1   # the disable delay ends where the on current has fallen to this share


class MeasureError(ValueError):
    pass


def finite_number(text, what, error=MeasureError):
    """A number read from a tool's output; raises error where it is not a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is {text}")
    return value


def read_columns(path, count):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then count vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform missing: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != count + 1:
        raise MeasureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, expected {count + 1}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} holds a non-finite value or a time that goes back")
    return [data[:, n] for n in range(count + 1)]


def disable_crossing(times, current, edge_start, point, share=DISABLE_SHARE):
    """Last instant after edge_start at which |current| falls through share of its value at edge_start.

    The current must stay below the threshold from that instant to the end of the window, so a
    window that ends before the current has settled is an error, not a value.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.size < 3 or times.size != current.size:
        raise MeasureError(f"{point}: waveform too short or ragged")
    if not times[0] <= edge_start < times[-1]:
        raise MeasureError(f"{point}: edge start {edge_start:g} s outside the window")
    on = abs(float(np.interp(edge_start, times, current)))
    if on == 0.0:
        raise MeasureError(f"{point}: no on current before the edge")
    threshold = share * on
    magnitude = np.abs(current)
    if magnitude[-1] >= threshold:
        raise MeasureError(f"{point}: current {magnitude[-1]:.3g} A at the end of the window, above "
                           f"{share:.0%} of the on current {on:.3g} A")
    falling = np.nonzero((magnitude[:-1] >= threshold) & (magnitude[1:] < threshold) & (times[1:] > edge_start))[0]
    if falling.size == 0:
        raise MeasureError(f"{point}: current never falls through {share:.0%} of the on current {on:.3g} A")
    k = falling[-1]
    return float(times[k] + crossing_fraction(magnitude[k], magnitude[k + 1], threshold) * (times[k + 1] - times[k])), on


def crossing_fraction(first, second, threshold):
    """Where between two samples the magnitude falls through threshold. The channel current decays
    exponentially as the enable ramp turns the stack off, so the samples are joined in the logarithm; a
    straight line between samples h apart on a decay of time constant tau is late by about h^2 / (8 tau),
    0.5 ns for the 14.8 ns step of a 445 ns disable deck at 0.50 V. A sample at zero is joined by a line."""
    if second > 0:
        return math.log(first / threshold) / math.log(first / second)
    return (first - threshold) / (first - second)


def disable_current(held, rail, subtract=True):
    """The current whose fall ends the disable delay: the held copy's current less the current of the copy
    whose stack rail sits at the hold level, which carries the coupled current alone. Without the
    subtraction it is the held copy's current, kept only to put the size of the subtraction on record."""
    held = np.asarray(held, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if held.shape != rail.shape:
        raise MeasureError(f"held and rail-held currents differ in length: {held.size} and {rail.size}")
    return held - rail if subtract else held
