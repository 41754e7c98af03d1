import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import channel  # noqa: E402
import measure  # noqa: E402

STEP = 20e-9


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def square(time, amplitude, frequency):
    return amplitude * np.sign(np.sin(2 * math.pi * frequency * time + 1e-9))


def test_mean_of_offset_square():
    time = grid(100e-6)
    value = 0.25 + square(time, 1.0, 200e3)
    assert measure.mean(time, value, 20e-6, 70e-6) == pytest.approx(0.25, abs=2e-3)


def test_tone_of_square_is_four_over_pi():
    time = grid(100e-6)
    value = 0.3 + square(time, 2e-3, 200e3) + 1e-3 * np.sin(2 * math.pi * 400e3 * time)
    assert measure.tone(time, value, 200e3, 40e-6, 60e-6) == pytest.approx(4 / math.pi * 2e-3, rel=0.01)


def test_tone_needs_whole_periods():
    time = grid(100e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, square(time, 1, 200e3), 200e3, 40e-6, 61e-6)


def test_window_outside_run_fails():
    time = grid(50e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 40e-6, 60e-6)


def test_ratio_db_sign_and_order():
    assert measure.ratio_db(20e-3, 1e-3) == pytest.approx(26.0206, abs=1e-3)
    assert measure.ratio_db(1e-3, 20e-3) == pytest.approx(-26.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.ratio_db(0.0, 1e-3)


def test_mismatch_either_order():
    assert measure.mismatch_pct(300.0, 297.0) == pytest.approx(1.0050, rel=1e-3)
    assert measure.mismatch_pct(297.0, 300.0) == pytest.approx(1.0050, rel=1e-3)


def test_minimum_picks_lowest_in_window():
    time = grid(20e-6)
    value = np.full_like(time, 0.5e-3)
    value[(time > 5e-6) & (time < 5.1e-6)] = 0.2e-3
    value[(time > 15e-6) & (time < 15.1e-6)] = 0.1e-3
    assert measure.minimum(time, value, 0, 10e-6) == pytest.approx(0.2e-3)
    assert measure.minimum(time, value, 10e-6, 20e-6) == pytest.approx(0.1e-3)


def synthetic_channel(gain_a, gain_b, offset, current_a=0.5e-3, current_b=0.5e-3):
    time = grid(360e-6)
    hall_a = np.select([time < 300.01e-6, time < 340.01e-6], [0.0, 1.5e-3], -1.5e-3)
    hall_b = np.select([time < 320.01e-6, time < 340.01e-6], [0.0, 1.5e-3], -1.5e-3)
    ipa = np.full_like(time, current_a)
    ipb = np.full_like(time, current_b)
    real_a = hall_a * current_a / 0.5e-3
    real_b = hall_b * current_b / 0.5e-3
    vout = gain_a * real_a + gain_b * real_b + offset * (gain_a + gain_b)
    open_ripple = square(time, 50e-3, 200e3) * (time < 60e-6)
    closed_ripple = square(time, 1e-3, 200e3) * (time >= 60e-6)
    data = {
        "time": time, "vout": vout, "idd": np.full_like(time, 2.5e-3),
        "ipa": ipa, "ipb": ipb, "hall_a": hall_a, "hall_b": hall_b,
        "va": open_ripple + closed_ripple, "vb": 0.5 * (open_ripple + closed_ripple),
        "hold_a_cm": np.zeros_like(time), "hold_b_cm": np.zeros_like(time),
    }
    return data


def test_channel_gains_offset_and_ripple():
    result = channel.figures(synthetic_channel(303.0, 297.0, -20e-6, current_a=0.45e-3))
    assert result["gain_a"] == pytest.approx(303.0, rel=1e-3)
    assert result["gain_b"] == pytest.approx(297.0, rel=1e-3)
    assert result["gain"] == pytest.approx(600.0 * (0.45 * 303 + 0.5 * 297) / (0.475 * 600), rel=2e-3)
    assert result["gain_mismatch_pct"] == pytest.approx(2.0, rel=1e-2)
    assert result["offset_uv"] == pytest.approx(20.0 * 600 / result["gain"], rel=2e-3)
    assert result["idd_ma"] == pytest.approx(2.5, rel=1e-6)
    assert result["ripple_a_db"] == pytest.approx(20 * math.log10(50), abs=0.05)
    assert result["ripple_b_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def flipping_tone(time, amplitude, frequency, period):
    """A square tone whose sign flips every period, as the ripple does between serve periods."""
    sign = np.where(np.floor(time / period + 1e-9) % 2 == 0, 1.0, -1.0)
    return sign * square(time, amplitude, frequency)


def test_largest_tone_sees_a_tone_that_flips_every_window():
    time = grid(100e-6)
    value = flipping_tone(time, 1e-3, 200e3, 10e-6)
    assert measure.tone(time, value, 200e3, 40e-6, 80e-6) < 1e-5
    assert measure.largest_tone(time, value, 200e3, 40e-6, 90e-6, 10e-6) == pytest.approx(
        4 / math.pi * 1e-3, rel=0.01)


def test_largest_tone_picks_the_largest_window_in_either_order():
    time = grid(60e-6)
    rising = square(time, 1e-3, 200e3) * np.where(time < 30e-6, 1.0, 3.0)
    falling = square(time, 1e-3, 200e3) * np.where(time < 30e-6, 3.0, 1.0)
    for value in (rising, falling):
        assert measure.largest_tone(time, value, 200e3, 10e-6, 50e-6, 10e-6) == pytest.approx(
            4 / math.pi * 3e-3, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.largest_tone(time, rising, 200e3, 10e-6, 45e-6, 10e-6)


def test_farthest_from_nominal_either_order():
    assert measure.farthest([0.49, 0.52], 0.5) == 0.52
    assert measure.farthest([0.52, 0.49], 0.5) == 0.52
    assert measure.farthest([0.47, 0.51], 0.5) == 0.47
    with pytest.raises(measure.MeasureError):
        measure.farthest([], 0.5)


def test_channel_ripple_is_the_worst_window_and_plate_current_the_worst_plate():
    data = synthetic_channel(300.0, 300.0, 0.0, current_a=0.51e-3, current_b=0.47e-3)
    time = data["time"]
    settled = time >= 60e-6
    data["va"] = square(time, 50e-3, 200e3) * (time < 60e-6) + flipping_tone(time, 2e-3, 200e3, 10e-6) * settled
    result = channel.figures(data)
    assert result["ripple_a_closed_uv"] == pytest.approx(4 / math.pi * 2e3, rel=0.01)
    assert result["ripple_a_db"] == pytest.approx(20 * math.log10(25), abs=0.05)
    assert result["plate_ma"] == pytest.approx(0.47, rel=1e-6)
    swapped = channel.figures(synthetic_channel(300.0, 300.0, 0.0, current_a=0.47e-3, current_b=0.51e-3))
    assert swapped["plate_ma"] == pytest.approx(0.47, rel=1e-6)
    assert swapped["plate_a_ma"] == pytest.approx(0.47, rel=1e-6)


def test_channel_swapped_paths():
    forward = channel.figures(synthetic_channel(297.0, 303.0, 20e-6))
    assert forward["gain_a"] == pytest.approx(297.0, rel=1e-3)
    assert forward["gain_b"] == pytest.approx(303.0, rel=1e-3)
    assert forward["gain_mismatch_pct"] == pytest.approx(2.0, rel=1e-2)
    assert forward["fs_gain"] == pytest.approx(600.0, rel=1e-3)


def test_load_rejects_missing_and_garbled(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time vout\n0 1\n1e-9 2\n")
    assert measure.load(good, ["vout"])["vout"][1] == 2
    with pytest.raises(measure.MeasureError):
        measure.load(good, ["vout", "va"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vout\n0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.load(garbled, ["vout"])
    short = tmp_path / "short.dat"
    short.write_text("time vout\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.load(short, ["vout"])
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.dat", ["vout"])


def test_report_prints_figures_or_fails(tmp_path, capsys):
    (tmp_path / "run.dat").write_text("time vout\n0 1\n1e-6 3\n")
    status = measure.report("bench", "run.dat", ["vout"], lambda data: {"peak_v": data["vout"].max()},
                            ["post", str(tmp_path)])
    assert status == 0
    assert capsys.readouterr().out == "peak_v = 3\n"
    assert measure.report("bench", "run.dat", ["vb"], lambda data: {}, ["post", str(tmp_path)]) == 1
    assert measure.report("bench", "absent.dat", ["vout"], lambda data: {}, ["post", str(tmp_path)]) == 1


def ramp_per_serve(time, plate, level, step):
    """A held level that moves by step at the start of every serve of its amplifier."""
    first = measure.FIRST_SERVE[plate]
    serves = np.floor((time - first) / measure.SERVE_PERIOD) + 1
    return level + step * np.clip(serves, 0, None)


def test_serve_times_of_each_amplifier():
    assert measure.serve_times("a", 250e-6, 300e-6) == pytest.approx([250e-6, 270e-6, 290e-6])
    assert measure.serve_times("b", 250e-6, 300e-6) == pytest.approx([260e-6, 280e-6, 300e-6])


def test_serve_changes_read_before_each_serve():
    time = grid(320e-6)
    value = ramp_per_serve(time, "a", 3e-3, 5e-6)
    changes = measure.serve_changes(time, value, [250e-6, 270e-6, 290e-6])
    assert changes == pytest.approx([5e-6, 5e-6], abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.serve_changes(time, value, [250e-6])
    with pytest.raises(measure.MeasureError):
        measure.serve_changes(time, value, [250e-6, 270e-6], lead=0.5e-6, width=1e-6)


def test_largest_keeps_sign_in_either_order():
    assert measure.largest([2e-6, -5e-6, 4e-6]) == -5e-6
    assert measure.largest([-5e-6, 2e-6, 6e-6]) == 6e-6
    with pytest.raises(measure.MeasureError):
        measure.largest([])


def test_channel_hold_common_mode_step_of_each_amplifier():
    data = synthetic_channel(300.0, 300.0, 0.0)
    time = data["time"]
    data["hold_a_cm"] = ramp_per_serve(time, "a", 1e-3, 240e-6)
    data["hold_b_cm"] = ramp_per_serve(time, "b", -1e-3, -3e-6)
    result = channel.figures(data)
    assert result["hold_a_cm_step_uv"] == pytest.approx(240.0, rel=1e-3)
    assert result["hold_b_cm_step_uv"] == pytest.approx(3.0, rel=1e-3)
    data["hold_a_cm"], data["hold_b_cm"] = data["hold_b_cm"], ramp_per_serve(time, "b", 0.0, 240e-6)
    swapped = channel.figures(data)
    assert swapped["hold_b_cm_step_uv"] == pytest.approx(240.0, rel=1e-3)
