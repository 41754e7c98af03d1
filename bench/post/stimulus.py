"""Figures of the stimulus bench from its wrdata file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# stimulus at the amplifier input at each temperature of the specification, mV
LEVELS_MV = {-40: 0.26, 27: 0.49, 80: 0.67}

# whole spin periods, seconds
OFF = (10e-6, 20e-6)
POL_LOW = (30e-6, 40e-6)
POL_HIGH = (50e-6, 60e-6)
HALL = (70e-6, 80e-6)


def demodulated(data, name, window, threshold):
    """Mean of the input times the chopper sign, over the time that either chopper phase conducts."""
    time = data["time"]
    sign = np.where(data["c1"] > threshold, 1.0, 0.0) - np.where(data["c2"] > threshold, 1.0, 0.0)
    conducting = measure.mean(time, np.abs(sign), *window)
    if conducting < 0.5:
        raise measure.MeasureError(f"the chopper phases conduct for only {conducting:.0%} of {window}")
    return measure.mean(time, data[name] * sign, *window) / conducting


def level(temp):
    for nominal, value in LEVELS_MV.items():
        if abs(temp - nominal) < 0.5:
            return value
    raise measure.MeasureError(f"no stimulus level is specified at {temp} C")


def figures(data, vdd, temp):
    threshold = vdd / 2
    target = level(temp)
    result = {}
    errors = []
    for plate in ("a", "b"):
        name = "v" + plate
        off = demodulated(data, name, OFF, threshold)
        low = demodulated(data, name, POL_LOW, threshold)
        high = demodulated(data, name, POL_HIGH, threshold)
        hall = demodulated(data, name, HALL, threshold) - off
        if abs(hall) < 1e-5:
            raise measure.MeasureError(f"plate {plate} shows no hall voltage to take the sign from")
        # signed as a hall voltage, so a stimulus of the wrong sign reads negative
        stimulus = (low - high) / 2 * np.sign(hall) * 1e3
        result[f"stim_{plate}_mv"] = stimulus
        errors.append(abs(stimulus / target - 1) * 100)
    result["stim_level_mv"] = target
    result["stim_error_pct"] = max(errors)
    return result


def temperature(argv):
    """The corner's temperature: from the sign-off tool, or the third argument."""
    return float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else float(argv[3])


COLUMNS = ["va", "vb", "c1", "c2", "stim", "pol"]

if __name__ == "__main__":
    sys.exit(measure.report("stimulus", "stimulus.dat", COLUMNS,
                            lambda data: figures(data, measure.supply(sys.argv), temperature(sys.argv)), sys.argv))
