"""Ripple of each plate amplifier in 10 us windows at three epochs of the 1 ms drift run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CHOPPER = 200e3
WINDOW = 10e-6
EPOCHS = (250e-6, 500e-6, 950e-6)
WINDOWS = 5
# a held pair is read 1.5 us after its transfer starts and just before its next one
SETTLED = 1.5e-6


def held_drift(time, correction, first, start, stop):
    """Largest change of a held correction between its serves, from start to stop, with its sign."""
    serves = np.arange(first, stop, measure.SERVE_PERIOD)
    serves = serves[(serves >= start) & (serves + measure.SERVE_PERIOD <= stop)]
    if len(serves) == 0:
        raise measure.MeasureError(f"no whole hold between {start} and {stop}")
    held = np.interp(serves + measure.SERVE_PERIOD, time, correction) - np.interp(serves + SETTLED, time, correction)
    return float(held[np.argmax(np.abs(held))])


def figures(data):
    time = data["time"]
    result = {}
    for plate in ("a", "b"):
        for epoch in EPOCHS:
            label = f"{round(epoch * 1e6)}"
            amplitudes = []
            for k in range(WINDOWS):
                start = epoch + k * WINDOW
                amplitude = measure.tone(time, data[f"v{plate}"], CHOPPER, start, start + WINDOW)
                result[f"ripple_{plate}_{round(start * 1e6)}_uv"] = amplitude * 1e6
                amplitudes.append(amplitude)
            result[f"ripple_{plate}_{label}_max_uv"] = max(amplitudes) * 1e6
        first = result[f"ripple_{plate}_{round(EPOCHS[0] * 1e6)}_max_uv"]
        last = result[f"ripple_{plate}_{round(EPOCHS[-1] * 1e6)}_max_uv"]
        result[f"ripple_{plate}_growth"] = last / first
        result[f"hold_{plate}_uv"] = held_drift(time, data[f"hold_{plate}"], measure.FIRST_SERVE[plate],
                                                EPOCHS[0], time[-1]) * 1e6
        # the common mode of the pair, which the loop itself does not see
        common = data[f"hold_{plate}_cm"]
        for epoch in EPOCHS:
            result[f"hold_{plate}_cm_{round(epoch * 1e6)}_mv"] = measure.mean(
                time, common, epoch, epoch + WINDOWS * WINDOW) * 1e3
        steps = measure.serve_changes(time, common, measure.serve_times(plate, EPOCHS[0], time[-1]))
        result[f"hold_{plate}_cm_step_uv"] = measure.largest(steps) * 1e6
    for epoch in EPOCHS:
        result[f"vout_{round(epoch * 1e6)}_mv"] = measure.mean(
            time, data["vout"], epoch, epoch + WINDOWS * WINDOW) * 1e3
    return result


COLUMNS = ["vout", "va", "vb", "hold_a", "hold_b", "hold_a_cm", "hold_b_cm"]

if __name__ == "__main__":
    sys.exit(measure.report("drift", "drift.dat", COLUMNS, figures, sys.argv))
