"""Figures of the start-up bench from its wrdata file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CLOCK = 2.5e-6
RAMP = 0.0
ENABLE = 80e-6
SEGMENTS = {"ramp": (RAMP, 60e-6), "enable": (ENABLE, 130e-6)}
TOLERANCE = {"vcm": 0.01, "ipa": 0.01, "ipb": 0.01}
COMMON_MODE_V = 0.010
CHOPPER = 200e3
RIPPLE_DELAY = 40e-6
RIPPLE_WINDOW = 10e-6


def clock_means(time, value, start, stop):
    count = int((stop - start) / CLOCK + 1e-6)
    edges = start + CLOCK * np.arange(count)
    return edges + CLOCK, np.array([measure.mean(time, value, edge, edge + CLOCK) for edge in edges])


def settle_time(data, start, stop, vdd):
    """Time after start from which every quantity stays near its final value, clock by clock, and READY is high."""
    time = data["time"]
    ends, vcm = clock_means(time, data["vcm"], start, stop)
    bad = np.zeros(len(ends), dtype=bool)
    for name, tolerance in TOLERANCE.items():
        values = vcm if name == "vcm" else clock_means(time, data[name], start, stop)[1]
        final = values[-1]
        if final <= 0:
            raise measure.MeasureError(f"{name} ends at {final}, not above zero")
        bad |= np.abs(values - final) > tolerance * final
    for name in ("cm_a", "cm_b", "cm_out"):
        values = clock_means(time, data[name], start, stop)[1]
        bad |= np.abs(values - values[-1]) > COMMON_MODE_V
    ready = np.array([np.interp(end, time, data["ready"]) for end in ends]) > vdd / 2
    bad |= ~ready
    if bad[-1]:
        raise measure.MeasureError(f"not settled by the end of the segment at {stop}")
    last_bad = np.nonzero(bad)[0]
    settled = ends[last_bad[-1]] if len(last_bad) else start
    return (settled - start) * 1e6


def init_release(data, start, stop, vdd):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    high = data["init"][inside] > vdd / 2
    falls = time[inside][1:][high[:-1] & ~high[1:]]
    if len(falls) != 1:
        raise measure.MeasureError(f"INIT fell {len(falls)} times between {start} and {stop}")
    return falls[0]


def figures(data, vdd):
    result = {}
    for name, (start, stop) in SEGMENTS.items():
        result[f"settle_{name}_us"] = settle_time(data, start, stop, vdd)
        release = init_release(data, start, stop, vdd)
        result[f"init_release_{name}_us"] = (release - start) * 1e6
        for plate in ("a", "b"):
            result[f"input_cm_{plate}_{name}_v"] = float(np.interp(release, data["time"], data[f"in_{plate}"]))
    # ripple still left from the release with full-scale field
    release = init_release(data, *SEGMENTS["enable"], vdd)
    start = release + RIPPLE_DELAY
    for plate in ("a", "b"):
        left = measure.tone(data["time"], data[f"v{plate}"], CHOPPER, start, start + RIPPLE_WINDOW)
        result[f"ripple_{plate}_left_uv"] = left * 1e6
    return result


COLUMNS = ["supply", "ready", "init", "vcm", "cm_a", "cm_b", "cm_out", "in_a", "in_b", "ipa", "ipb", "va", "vb"]

if __name__ == "__main__":
    sys.exit(measure.report("startup", "startup.dat", COLUMNS, lambda data: figures(data, measure.supply(sys.argv)), sys.argv))
