"""Figures of the self-test bench from its wrdata file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

GAIN = 600

# windows and instants, seconds
EARLIER = (180e-6, 190e-6)
BEFORE = (190e-6, 200e-6)
HEALTHY = (200e-6, 376e-6)
HEALTHY_PASS = 375e-6
AFTER = (378e-6, 388e-6)
OPEN = (390e-6, 566e-6)

# largest change of the output mean between the two windows before the test, volts
SETTLED = 1e-3


def rising_edges(time, value, threshold, start, stop):
    inside = (time >= start) & (time <= stop)
    high = value[inside] > threshold
    return time[inside][1:][high[1:] & ~high[:-1]]


def level_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise measure.MeasureError(f"{instant} is outside the run")
    return float(np.interp(instant, time, value))


def figures(data, vdd):
    time, vout = data["time"], data["vout"]
    threshold = vdd / 2
    healthy_strobes = rising_edges(time, data["strobe"], threshold, *HEALTHY)
    open_strobes = rising_edges(time, data["strobe"], threshold, *OPEN)
    if len(healthy_strobes) != 2:
        raise measure.MeasureError(f"healthy test strobed {len(healthy_strobes)} times, not twice")
    if len(open_strobes) != 2:
        raise measure.MeasureError(f"test with the stimulus held low strobed {len(open_strobes)} times, not twice")

    baseline = measure.mean(time, vout, *BEFORE)
    drift = baseline - measure.mean(time, vout, *EARLIER)
    if abs(drift) > SETTLED:
        raise measure.MeasureError(f"the output moved by {drift * 1e3:.3g} mV in the 10 us before the test")
    positive = measure.mean(time, vout, healthy_strobes[0] - 10e-6, healthy_strobes[0])
    negative = measure.mean(time, vout, healthy_strobes[1] - 10e-6, healthy_strobes[1])
    open_pass = data["pass"][(time >= OPEN[0]) & (time <= OPEN[1])]
    return {
        "pass_healthy": 1 if level_at(time, data["pass"], HEALTHY_PASS) > threshold else 0,
        "fail_open": 1 if np.max(open_pass) < threshold else 0,
        "stim_positive_mv": (positive - baseline) * 1e3,
        "stim_negative_mv": (negative - baseline) * 1e3,
        "stim_input_uv": (positive - negative) / 2 / GAIN * 1e6,
        "offset_after_mv": measure.mean(time, vout, *AFTER) * 1e3,
    }


COLUMNS = ["vout", "pass", "strobe", "stim", "test"]

if __name__ == "__main__":
    sys.exit(measure.report("selftest", "selftest.dat", COLUMNS, lambda data: figures(data, measure.supply(sys.argv)), sys.argv))
