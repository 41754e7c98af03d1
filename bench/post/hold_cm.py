"""Return of the hold pairs' common mode from the hold_cm bench's wrdata file."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# the first serve of each amplifier follows the operating point, not a settled clock, so the fit
# starts at the second
FIT = (25e-6, 150e-6)
START = 5e-6
# each reading is the mean over 0.8 us that ends 0.2 us before a serve starts
LEAD = 1e-6
WIDTH = 0.8e-6


def readings(time, value, serves):
    return np.array([measure.mean(time, value, serve - LEAD, serve - LEAD + WIDTH) for serve in serves])


def ratio_per_serve(levels):
    """Fraction of the common mode left after each serve, with the charge that a serve adds.

    Each serve takes level s to pump + ratio * s, so the change is a straight line in s.
    """
    if len(levels) < 3:
        raise measure.MeasureError("fewer than three serves to fit")
    changes = np.diff(levels)
    slope, pump = np.polyfit(levels[:-1], changes, 1)
    ratio = 1 + slope
    if not 0 < ratio < 1:
        raise measure.MeasureError(f"the common mode does not return (ratio {ratio:.4g} per serve)")
    return ratio, pump


def figures(data):
    time = data["time"]
    result = {}
    for plate in ("a", "b"):
        serves = measure.serve_times(plate, *FIT)
        ratio, pump = ratio_per_serve(readings(time, data[f"hold_{plate}_cm"], serves))
        result[f"hold_cm_tau_{plate}_us"] = measure.SERVE_PERIOD / math.log(1 / ratio) * 1e6
        result[f"hold_cm_pump_{plate}_uv"] = pump * 1e6
        result[f"hold_cm_settled_{plate}_mv"] = pump / (1 - ratio) * 1e3
        # the correction must stay put while the common mode returns
        held = readings(time, data[f"hold_{plate}_diff"], measure.serve_times(plate, START, FIT[1]))
        result[f"hold_diff_change_{plate}_uv"] = float(np.max(np.abs(held - held[0]))) * 1e6
    result["hold_cm_tau_us"] = max(result["hold_cm_tau_a_us"], result["hold_cm_tau_b_us"])
    result["hold_diff_change_uv"] = max(result["hold_diff_change_a_uv"], result["hold_diff_change_b_uv"])
    return result


COLUMNS = ["hold_a_cm", "hold_b_cm", "hold_a_diff", "hold_b_diff"]

if __name__ == "__main__":
    sys.exit(measure.report("hold_cm", "hold_cm.dat", COLUMNS, figures, sys.argv))
