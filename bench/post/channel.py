"""Figures of the channel bench from its wrdata file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NOMINAL_CURRENT = 0.5e-3
CHOPPER = 200e3

# windows, seconds
OPEN_LOOP = (40e-6, 60e-6)
SETTLED = (250e-6, 300e-6)
RIPPLE_WINDOW = 10e-6
SPIN_PERIOD = (250e-6, 260e-6)
ZERO = (290e-6, 300e-6)
A_ONLY = (310e-6, 320e-6)
BOTH = (330e-6, 340e-6)
BOTH_NEGATIVE = (350e-6, 360e-6)


def hall(data, plate, window):
    """Hall voltage that the plate model produced: r_h times the measured bias current."""
    time = data["time"]
    return (measure.mean(time, data[f"hall_{plate}"], *window)
            * measure.mean(time, data[f"ip{plate}"], *window) / NOMINAL_CURRENT)


def figures(data):
    time, vout = data["time"], data["vout"]
    level = {name: measure.mean(time, vout, *window) for name, window in
             [("zero", ZERO), ("a", A_ONLY), ("both", BOTH), ("negative", BOTH_NEGATIVE)]}
    hall_a = {name: hall(data, "a", window) for name, window in
              [("zero", ZERO), ("a", A_ONLY), ("both", BOTH), ("negative", BOTH_NEGATIVE)]}
    hall_b = {name: hall(data, "b", window) for name, window in
              [("zero", ZERO), ("a", A_ONLY), ("both", BOTH), ("negative", BOTH_NEGATIVE)]}

    gain_a = (level["a"] - level["zero"]) / (hall_a["a"] - hall_a["zero"])
    gain_b = (level["both"] - level["a"]) / (hall_b["both"] - hall_b["a"])
    step_both = (hall_a["both"] - hall_a["zero"] + hall_b["both"] - hall_b["zero"]) / 2
    gain = (level["both"] - level["zero"]) / step_both
    step_full = (hall_a["both"] - hall_a["negative"] + hall_b["both"] - hall_b["negative"]) / 2
    fs_gain = (level["both"] - level["negative"]) / step_full

    offset = measure.mean(time, vout, *SETTLED) / gain
    result = {
        "gain_a": gain_a,
        "gain_b": gain_b,
        "gain": gain,
        "fs_gain": fs_gain,
        "gain_mismatch_pct": measure.mismatch_pct(gain_a, gain_b),
        "offset_uv": abs(offset) * 1e6,
        "idd_ma": measure.mean(time, data["idd"], *SETTLED) * 1e3,
        "plate_a_ma": measure.mean(time, data["ipa"], *SETTLED) * 1e3,
        "plate_b_ma": measure.mean(time, data["ipb"], *SETTLED) * 1e3,
        "plate_min_ma": min(measure.minimum(time, data["ipa"], *SPIN_PERIOD),
                            measure.minimum(time, data["ipb"], *SPIN_PERIOD)) * 1e3,
    }
    result["plate_ma"] = measure.farthest([result["plate_a_ma"], result["plate_b_ma"]], NOMINAL_CURRENT * 1e3)
    for plate in ("a", "b"):
        opened = measure.tone(time, data[f"v{plate}"], CHOPPER, *OPEN_LOOP)
        # the ripple's phase alternates between serve periods, so a 50 us figure would average it away
        closed = measure.largest_tone(time, data[f"v{plate}"], CHOPPER, *SETTLED, RIPPLE_WINDOW)
        result[f"ripple_{plate}_open_mv"] = opened * 1e3
        result[f"ripple_{plate}_closed_uv"] = closed * 1e6
        result[f"ripple_{plate}_db"] = measure.ratio_db(opened, closed)
        # the common mode of the hold pair, which the loop does not act on, read before each serve
        steps = measure.serve_changes(time, data[f"hold_{plate}_cm"], measure.serve_times(plate, *SETTLED))
        result[f"hold_{plate}_cm_step_uv"] = abs(measure.largest(steps)) * 1e6
    return result


COLUMNS = ["vout", "va", "vb", "idd", "ipa", "ipb", "hall_a", "hall_b", "hold_a_cm", "hold_b_cm"]

if __name__ == "__main__":
    sys.exit(measure.report("channel", "channel.dat", COLUMNS, figures, sys.argv))
