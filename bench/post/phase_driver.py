"""Figures of the phase driver bench from its wrdata file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SPIN_PERIOD = 10e-6
# the first spin period is skipped, because the transfer window is set only by its fourth clock
FIRST_PERIOD = 1
# a pulse is any excursion above a quarter of the supply, where a logic gate downstream begins to
# conduct, so a partial glitch counts as well
LEVEL = 0.25


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, value, level):
    """(start, stop) of every whole pulse above level."""
    starts = crossings(time, value, level, True)
    stops = crossings(time, value, level, False)
    stops = stops[stops > starts[0]] if len(starts) else stops
    count = min(len(starts), len(stops))
    return list(zip(starts[:count], stops[:count]))


def figures(data, supply):
    time = data["time"]
    periods = int(round((time[-1] - time[0]) / SPIN_PERIOD - 0.5))
    if periods <= FIRST_PERIOD:
        raise measure.MeasureError(f"run of {time[-1]} s holds no whole spin period after the first")
    start, stop = FIRST_PERIOD * SPIN_PERIOD, periods * SPIN_PERIOD
    inside = [pulse for pulse in pulses(time, data["p2"], LEVEL * supply)
              if start <= pulse[0] < stop]
    counts = [sum(1 for pulse in inside if k * SPIN_PERIOD <= pulse[0] < (k + 1) * SPIN_PERIOD)
              for k in range(FIRST_PERIOD, periods)]
    if not inside:
        raise measure.MeasureError("no transfer pulse")

    stretch = []
    for phase in range(1, 5):
        spin_falls = crossings(time, data[f"sk{phase}"], supply / 2, False)
        bias_falls = crossings(time, data[f"bk{phase}"], supply / 2, False)
        for fall in spin_falls[(spin_falls >= start) & (spin_falls < stop)]:
            later = bias_falls[bias_falls >= fall]
            if len(later):
                stretch.append(later[0] - fall)
    if not stretch:
        raise measure.MeasureError("no bias drive edge")

    return {
        "p2_pulses_min": min(counts),
        "p2_pulses_max": max(counts),
        "p2_shortest_us": min(stop_ - start_ for start_, stop_ in inside) * 1e6,
        "bias_stretch_min_ns": min(stretch) * 1e9,
        "bias_stretch_max_ns": max(stretch) * 1e9,
    }


COLUMNS = ["p2", "sk1", "sk2", "sk3", "sk4", "bk1", "bk2", "bk3", "bk4"]


def main(argv):
    return measure.report_at_supply("phase_driver", "phase_driver.dat", COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
