"""Figures of the spin edge bench from its wrdata file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from phase_driver import crossings  # noqa: E402

SENSE = ["senpa", "senna", "senpb", "sennb"]
OTA = ["ota_a", "ota_b"]
COLUMNS = ["init", *SENSE, *OTA, *(f"sk{k}" for k in range(1, 5)), *(f"bk{k}" for k in range(1, 5))]

# the loop is given half a clock after init before the first edge counts
SETTLE = 1.25e-6
# reference level just before the outgoing sense drive falls, and the deadband after it, which ends
# where the chopper phases start
REFERENCE = (-25e-9, -5e-9)
DEADBAND = 160e-9
FEWEST_EDGES = 3


def release(time, init, supply):
    falls = crossings(time, init, supply / 2, False)
    if not len(falls):
        raise measure.MeasureError("init is never released")
    return falls[-1]


def spin_edges(data, supply, start):
    """Falls of the outgoing sense drives after start, with the phase of each."""
    edges = []
    for phase in range(1, 5):
        falls = crossings(data["time"], data[f"sk{phase}"], supply / 2, False)
        edges += [(fall, phase) for fall in falls if fall >= start]
    return sorted(edges)


def excursion(time, value, edge):
    """Largest distance of value from its level just before edge, through the deadband."""
    level = measure.mean(time, value, edge + REFERENCE[0], edge + REFERENCE[1])
    return -measure.minimum(time, -np.abs(value - level), edge + REFERENCE[1], edge + DEADBAND)


def figures(data, supply):
    time = data["time"]
    start = release(time, data["init"], supply) + SETTLE
    edges = [edge for edge in spin_edges(data, supply, start) if edge[0] + DEADBAND <= time[-1]]
    if len(edges) < FEWEST_EDGES:
        raise measure.MeasureError(f"{len(edges)} spin edges after init, fewer than {FEWEST_EDGES}")

    dips, kicks, waits, closes = [], [], [], []
    for edge, outgoing in edges:
        dips += [excursion(time, data[name], edge) for name in SENSE]
        kicks += [excursion(time, data[name], edge) for name in OTA]

        incoming = outgoing % 4 + 1
        rises = crossings(time, data[f"sk{incoming}"], supply / 2, True)
        rises = rises[(rises > edge) & (rises < edge + DEADBAND)]
        if not len(rises):
            raise measure.MeasureError(f"sense drive {incoming} does not rise after the edge at {edge} s")
        bias_falls = crossings(time, data[f"bk{outgoing}"], supply / 2, False)
        bias_falls = bias_falls[(bias_falls > edge) & (bias_falls < edge + DEADBAND)]
        if not len(bias_falls):
            raise measure.MeasureError(f"bias drive {outgoing} does not fall after the edge at {edge} s")
        waits.append(rises[0] - bias_falls[0])
        closes.append(rises[0] - edge)

    return {
        "sense_dip_mv": max(dips) * 1e3,
        "ota_kick_mv": max(kicks) * 1e3,
        "sense_wait_ns": min(waits) * 1e9,
        "sense_close_ns": max(closes) * 1e9,
    }


def main(argv):
    return measure.report_at_supply("spin_edge", "spin_edge.dat", COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
