import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import measure  # noqa: E402
import stimulus  # noqa: E402

VDD = 1.8


def record(stim_a=0.49e-3, stim_b=0.49e-3, hall=1e-3, offset=0.3e-3, sign_a=1.0):
    """Square waves as the matrices deliver them: sense swapped in S2 and S4, chopper deadband 170 ns."""
    time = np.arange(0, 80e-6 + 1e-9, 10e-9)
    clock = np.floor(time / 2.5e-6).astype(int)
    inside = time - clock * 2.5e-6
    conducting = (inside > 0.18e-6) & (inside < 2.48e-6)
    odd = clock % 2 == 1
    c1 = np.where(conducting & ~odd, VDD, 0.0)
    c2 = np.where(conducting & odd, VDD, 0.0)
    chop = np.where(odd, -1.0, 1.0)
    polarity = np.where(time < 40e-6, 1.0, -1.0) * (time >= 20e-6) * (time < 60e-6)
    field = (time >= 60e-6) * hall
    # deadband garbage that the demodulation must ignore
    garbage = np.where(conducting, 0.0, 5e-3)
    va = offset + chop * (sign_a * stim_a * polarity + field) + garbage
    vb = -offset + chop * (stim_b * polarity + field) + garbage
    return {"time": time, "va": va, "vb": vb, "c1": c1, "c2": c2,
            "stim": np.zeros_like(time), "pol": np.zeros_like(time)}


def test_levels_at_each_temperature():
    result = stimulus.figures(record(), VDD, 27)
    assert result["stim_a_mv"] == pytest.approx(0.49, rel=1e-3)
    assert result["stim_b_mv"] == pytest.approx(0.49, rel=1e-3)
    assert result["stim_error_pct"] == pytest.approx(0, abs=0.2)
    result = stimulus.figures(record(0.26e-3, 0.26e-3), VDD, -40)
    assert result["stim_level_mv"] == 0.26
    assert result["stim_error_pct"] == pytest.approx(0, abs=0.2)
    assert stimulus.figures(record(0.67e-3, 0.67e-3), VDD, 80)["stim_level_mv"] == 0.67


def test_worst_plate_in_both_orders():
    assert stimulus.figures(record(0.539e-3, 0.49e-3), VDD, 27)["stim_error_pct"] == pytest.approx(10, rel=1e-2)
    assert stimulus.figures(record(0.49e-3, 0.539e-3), VDD, 27)["stim_error_pct"] == pytest.approx(10, rel=1e-2)
    assert stimulus.figures(record(0.98e-3, 0.49e-3), VDD, 27)["stim_error_pct"] == pytest.approx(100, rel=1e-2)


def test_wrong_sign_reads_negative():
    result = stimulus.figures(record(sign_a=-1.0), VDD, 27)
    assert result["stim_a_mv"] == pytest.approx(-0.49, rel=1e-3)
    assert result["stim_error_pct"] == pytest.approx(200, rel=1e-2)


def test_bad_inputs_fail():
    with pytest.raises(measure.MeasureError):
        stimulus.figures(record(), VDD, 50)
    with pytest.raises(measure.MeasureError):
        stimulus.figures(record(hall=0.0), VDD, 27)
    short = {name: values[:4000] for name, values in record().items()}
    with pytest.raises(measure.MeasureError):
        stimulus.figures(short, VDD, 27)
    stuck = record()
    stuck["c1"][:] = 0
    stuck["c2"][:] = 0
    with pytest.raises(measure.MeasureError):
        stimulus.figures(stuck, VDD, 27)


def test_missing_file_fails(tmp_path):
    assert measure.report("stimulus", "stimulus.dat", stimulus.COLUMNS, lambda data: {}, ["", str(tmp_path)]) == 1
    (tmp_path / "stimulus.dat").write_text("time va\n0 nan\n")
    assert measure.report("stimulus", "stimulus.dat", stimulus.COLUMNS, lambda data: {}, ["", str(tmp_path)]) == 1
