"""Waveform measurements shared by the bench post scripts."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    try:
        table = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if len(table) != len(rows):
        raise MeasureError(f"{path}: {len(rows) - len(table)} rows of the wrong width")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in ("time", *names) if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return columns


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    slack = 1e-12
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"window {start} to {stop} is outside the run ({time[0]} to {time[-1]})")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time average over [start, stop]."""
    inside = _window(time, start, stop)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise MeasureError(f"window {start} to {stop} holds fewer than two points")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def minimum(time, value, start, stop):
    inside = _window(time, start, stop)
    return float(np.min(value[inside]))


def tone(time, value, frequency, start, stop):
    """Peak amplitude of the component at frequency over a whole number of its periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window {start} to {stop} is not a whole number of periods")
    inside = _window(time, start, stop)
    t, v = time[inside], value[inside]
    phase = 2 * math.pi * frequency * t
    span = t[-1] - t[0]
    in_phase = np.trapezoid(v * np.cos(phase), t) * 2 / span
    quadrature = np.trapezoid(v * np.sin(phase), t) * 2 / span
    return float(math.hypot(in_phase, quadrature))


def largest_tone(time, value, frequency, start, stop, window):
    """Largest peak amplitude at frequency among the consecutive windows that tile [start, stop]."""
    count = (stop - start) / window
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise MeasureError(f"{start} to {stop} is not a whole number of {window} s windows")
    edges = start + window * np.arange(round(count))
    return max(tone(time, value, frequency, edge, edge + window) for edge in edges)


# amplifier A transfers in the first 1.25 us of the spin periods that start at 10 us + 20 us k, B in
# those that start at 20 us k
SERVE_PERIOD = 20e-6
FIRST_SERVE = {"a": 10e-6, "b": 0.0}


def serve_times(plate, start, stop):
    """Starts of the serves of amplifier plate from start to stop, both included."""
    first = FIRST_SERVE[plate]
    count = int(np.floor((stop - first) / SERVE_PERIOD + 1e-6))
    times = [first + k * SERVE_PERIOD for k in range(count + 1)]
    return [t for t in times if start - 1e-12 <= t <= stop + 1e-12]


def serve_changes(time, value, serves, lead=1e-6, width=0.8e-6):
    """Changes of value between readings taken just before consecutive serves.

    Each reading is the mean over width, ending lead - width before its serve starts, where the held
    pair is quiet. Returns one change for each pair of consecutive serves.
    """
    serves = sorted(serves)
    if len(serves) < 2:
        raise MeasureError("fewer than two serves to compare")
    if not 0 < width <= lead:
        raise MeasureError(f"reading of {width} s does not end before its serve ({lead} s ahead)")
    readings = [mean(time, value, serve - lead, serve - lead + width) for serve in serves]
    return [after - before for before, after in zip(readings, readings[1:])]


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


def farthest(values, nominal):
    """The value farthest from nominal."""
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=lambda value: abs(value - nominal))


def ratio_db(before, after):
    """How far after lies below before, in dB."""
    if before <= 0 or after <= 0:
        raise MeasureError(f"ratio of non-positive amplitudes {before} and {after}")
    return 20 * math.log10(before / after)


def mismatch_pct(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def supply(argv):
    """The corner's supply: from the sign-off tool, or the second argument."""
    return float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(argv[2])


def report_at_supply(bench, filename, columns, figures, argv):
    """As report, for figures that also take the corner's supply."""
    try:
        level = supply(argv)
    except (KeyError, IndexError, ValueError):
        print(f"{bench}: supply unknown, give it after the folder", file=sys.stderr)
        return 1
    return report(bench, filename, columns, lambda data: figures(data, level), argv)


def report(bench, filename, columns, figures, argv):
    """Prints a bench's figures from its wrdata file; returns 1, with the reason, when any is missing."""
    try:
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
        values = figures(load(os.path.join(folder, filename), columns))
    except (MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
