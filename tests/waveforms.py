"""Synthetic drive waveforms shared by the tests of the bench post scripts."""

import numpy as np

EDGE = 2e-9


def trapezoid(time, pulses, height=1.0):
    """Pulses of height with linear edges of EDGE between their 50% points."""
    value = np.zeros_like(time)
    for start, stop in pulses:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((stop - time) / EDGE + 0.5, 0, 1)
        value = np.maximum(value, np.minimum(rise, fall))
    return height * value
