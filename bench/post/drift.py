"""Ripple of each plate amplifier in 10 us windows at three epochs of the 1 ms drift run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CHOPPER = 200e3
WINDOW = 10e-6
EPOCHS = (250e-6, 500e-6, 950e-6)
WINDOWS = 5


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
    for epoch in EPOCHS:
        result[f"vout_{round(epoch * 1e6)}_mv"] = measure.mean(
            time, data["vout"], epoch, epoch + WINDOWS * WINDOW) * 1e3
    return result


COLUMNS = ["vout", "va", "vb"]

if __name__ == "__main__":
    sys.exit(measure.report("drift", "drift.dat", COLUMNS, figures, sys.argv))
