import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import hold_cm  # noqa: E402
import measure  # noqa: E402

STEP = 20e-9


def served(time, first, start, pump, ratio):
    """A level that each serve takes from s to pump + ratio * s, 0.6 us after the serve starts."""
    value = np.full_like(time, start)
    level = start
    for serve in np.arange(first, time[-1], measure.SERVE_PERIOD):
        level = pump + ratio * level
        value[time >= serve + 0.6e-6] = level
    return value


def steps(time, changes):
    value = np.zeros_like(time)
    for at, change in changes:
        value[time >= at] += change
    return value


def run(ratio_a=0.5, ratio_b=0.6, diff_a=(), diff_b=(), stop=150e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    return {
        "time": time,
        "hold_a_cm": served(time, 10e-6, 0.1, 200e-6, ratio_a),
        "hold_b_cm": served(time, 0.0, 0.1, -50e-6, ratio_b),
        "hold_a_diff": 1e-3 + steps(time, diff_a),
        "hold_b_diff": -2e-3 + steps(time, diff_b),
    }


def test_time_constant_pump_and_settled_level():
    values = hold_cm.figures(run())
    assert values["hold_cm_tau_a_us"] == pytest.approx(20 / math.log(2), rel=1e-3)
    assert values["hold_cm_tau_b_us"] == pytest.approx(20 / math.log(1 / 0.6), rel=1e-3)
    assert values["hold_cm_pump_a_uv"] == pytest.approx(200, rel=1e-3)
    assert values["hold_cm_pump_b_uv"] == pytest.approx(-50, rel=1e-3)
    assert values["hold_cm_settled_a_mv"] == pytest.approx(0.4, rel=1e-3)
    assert values["hold_cm_settled_b_mv"] == pytest.approx(-0.125, rel=1e-3)


def test_slow_return_of_milliseconds():
    values = hold_cm.figures(run(ratio_a=math.exp(-20 / 2400)))
    assert values["hold_cm_tau_a_us"] == pytest.approx(2400, rel=1e-3)


def test_worst_time_constant_in_either_order():
    assert hold_cm.figures(run(0.5, 0.6))["hold_cm_tau_us"] == pytest.approx(20 / math.log(1 / 0.6), rel=1e-3)
    assert hold_cm.figures(run(0.6, 0.5))["hold_cm_tau_us"] == pytest.approx(20 / math.log(1 / 0.6), rel=1e-3)


def test_largest_change_of_the_difference_in_either_order():
    larger = [(31e-6, 3e-6), (71e-6, 4e-6)]
    smaller = [(41e-6, -5e-6)]
    values = hold_cm.figures(run(diff_a=larger, diff_b=smaller))
    assert values["hold_diff_change_a_uv"] == pytest.approx(7, rel=1e-3)
    assert values["hold_diff_change_b_uv"] == pytest.approx(5, rel=1e-3)
    assert values["hold_diff_change_uv"] == pytest.approx(7, rel=1e-3)
    swapped = hold_cm.figures(run(diff_a=smaller, diff_b=larger))
    assert swapped["hold_diff_change_uv"] == pytest.approx(7, rel=1e-3)


def test_change_in_the_first_serve_counts():
    values = hold_cm.figures(run(diff_a=[(10.6e-6, -9e-6)]))
    assert values["hold_diff_change_a_uv"] == pytest.approx(9, rel=1e-3)


def test_common_mode_that_does_not_return_fails():
    with pytest.raises(measure.MeasureError):
        hold_cm.figures(run(ratio_a=1.0))


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        hold_cm.figures(run(stop=100e-6))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "hold_cm.dat").write_text(
        "time hold_a_cm hold_b_cm hold_a_diff hold_b_diff\n0 0.1 0.1 0 0\n1e-8 0.1 nan 0 0\n")
    assert measure.report("hold_cm", "hold_cm.dat", hold_cm.COLUMNS, hold_cm.figures, ["x", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / "hold_cm.dat").write_text("time hold_a_cm hold_b_cm\n0 0.1 0.1\n1e-8 0.1 0.1\n")
    assert measure.report("hold_cm", "hold_cm.dat", hold_cm.COLUMNS, hold_cm.figures, ["x", str(tmp_path)]) == 1
