import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import drift  # noqa: E402
import measure  # noqa: E402

STEP = 20e-9


def run(amplitude_a, amplitude_b, stop=1000e-6):
    """Square ripple whose sign flips every serve period, with a per-window amplitude."""
    time = np.arange(0, stop + STEP / 2, STEP)
    window = np.floor(time / 10e-6)
    serve = np.where(window % 2 == 0, 1.0, -1.0)
    square = np.sign(np.sin(2 * math.pi * 200e3 * time + 1e-9))
    return {
        "time": time,
        "va": 0.01 + serve * square * amplitude_a(time),
        "vb": -0.02 + serve * square * amplitude_b(time),
        "vout": np.full_like(time, 1e-3),
        "hold_a": np.zeros_like(time),
        "hold_b": np.zeros_like(time),
        "hold_a_cm": np.zeros_like(time),
        "hold_b_cm": np.zeros_like(time),
    }


def test_flat_ripple_reads_four_over_pi():
    values = drift.figures(run(lambda t: 30e-6 + 0 * t, lambda t: 10e-6 + 0 * t))
    assert values["ripple_a_250_max_uv"] == pytest.approx(4 / math.pi * 30, rel=0.01)
    assert values["ripple_b_950_max_uv"] == pytest.approx(4 / math.pi * 10, rel=0.01)
    assert values["ripple_a_growth"] == pytest.approx(1.0, rel=0.01)
    assert values["vout_500_mv"] == pytest.approx(1.0, rel=1e-6)


def test_growth_and_worst_window_in_either_order():
    rising = drift.figures(run(lambda t: 10e-6 + 20e-3 * t, lambda t: 30e-6 - 20e-3 * t))
    assert rising["ripple_a_growth"] == pytest.approx((10 + 20 * 0.995) / (10 + 20 * 0.295), rel=0.02)
    assert rising["ripple_b_growth"] == pytest.approx((30 - 20 * 0.955) / (30 - 20 * 0.255), rel=0.02)
    assert rising["ripple_a_950_max_uv"] > rising["ripple_a_950_uv"]
    assert rising["ripple_b_950_max_uv"] == pytest.approx(rising["ripple_b_950_uv"], rel=1e-9)


def test_one_loud_window_sets_the_epoch():
    def amplitude(t):
        return np.where((t >= 520e-6) & (t < 530e-6), 80e-6, 5e-6)
    values = drift.figures(run(amplitude, amplitude))
    assert values["ripple_a_500_max_uv"] == pytest.approx(4 / math.pi * 80, rel=0.01)
    assert values["ripple_a_510_uv"] == pytest.approx(4 / math.pi * 5, rel=0.02)


def staircase(time, first, held, served):
    """A correction that moves by held between serves and by served in each transfer."""
    value = np.zeros_like(time)
    for start in np.arange(first, time[-1], 20e-6):
        value[time >= start + 40e-9] += served
        later = np.clip((time - start - 1.5e-6) / 18.5e-6, 0, 1)
        value += held * np.where(time >= start + 1.5e-6, later, 0)
    return value


def test_held_drift_per_serve_with_sign_in_either_order():
    data = run(lambda t: 1e-5 + 0 * t, lambda t: 1e-5 + 0 * t)
    time = data["time"]
    data["hold_a"] = staircase(time, 10e-6, -3e-6, 50e-6)
    data["hold_b"] = staircase(time, 0.0, 2e-6, -40e-6)
    values = drift.figures(data)
    assert values["hold_a_uv"] == pytest.approx(-3.0, abs=0.05)
    assert values["hold_b_uv"] == pytest.approx(2.0, abs=0.05)


def test_common_mode_level_and_step_per_serve_with_sign():
    data = run(lambda t: 1e-5 + 0 * t, lambda t: 1e-5 + 0 * t)
    time = data["time"]
    data["hold_a_cm"] = 5e-3 + staircase(time, 10e-6, 0.0, 4e-6)
    data["hold_b_cm"] = -2e-3 + staircase(time, 0.0, 0.0, -7e-6)
    values = drift.figures(data)
    assert values["hold_a_cm_step_uv"] == pytest.approx(4.0, abs=0.01)
    assert values["hold_b_cm_step_uv"] == pytest.approx(-7.0, abs=0.01)
    assert values["hold_a_cm_250_mv"] == pytest.approx(5.0 + 4e-3 * 13.8, abs=1e-4)
    assert values["hold_b_cm_950_mv"] == pytest.approx(-2.0 - 7e-3 * 49.2, abs=1e-4)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        drift.figures(run(lambda t: 0 * t + 1e-5, lambda t: 0 * t + 1e-5, stop=600e-6))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "drift.dat").write_text("time vout va vb hold_a hold_b hold_a_cm hold_b_cm\n0 0 0 nan 0 0 0 0\n1e-8 0 0 0 0 0 0 0\n")
    assert measure.report("drift", "drift.dat", drift.COLUMNS, drift.figures, ["x", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / "drift.dat").write_text("time vout va\n0 0 0\n1e-8 0 0\n")
    assert measure.report("drift", "drift.dat", drift.COLUMNS, drift.figures, ["x", str(tmp_path)]) == 1
