import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import measure  # noqa: E402
import selftest  # noqa: E402

VDD = 1.8


def pulse(time, edges, width=2.5e-6):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = VDD
    return value


def record(healthy_pass=True, open_pass=False, strobes=(288.75e-6, 371.25e-6, 478.75e-6, 561.25e-6), earlier=0.0):
    time = np.arange(0, 566e-6 + 1e-9, 20e-9)
    vout = np.zeros_like(time)
    vout[time < 190e-6] = earlier
    vout[(time > 210e-6) & (time < 290e-6)] = 0.3
    vout[(time > 292e-6) & (time < 372e-6)] = -0.2
    vout[(time > 376e-6) & (time < 390e-6)] = 0.01
    passed = np.zeros_like(time)
    if healthy_pass:
        passed[(time > 373.75e-6) & (time < 376e-6)] = VDD
    if open_pass:
        passed[(time > 563.75e-6)] = VDD
    return {"time": time, "vout": vout, "pass": passed, "strobe": pulse(time, strobes),
            "stim": np.zeros_like(time), "test": np.zeros_like(time)}


def test_healthy_and_open():
    result = selftest.figures(record(), VDD)
    assert result["pass_healthy"] == 1
    assert result["fail_open"] == 1
    assert result["stim_positive_mv"] == pytest.approx(300, rel=1e-3)
    assert result["stim_negative_mv"] == pytest.approx(-200, rel=1e-3)
    assert result["stim_input_uv"] == pytest.approx(250e-3 / 600 * 1e6, rel=1e-3)
    assert result["offset_after_mv"] == pytest.approx(10, rel=1e-3)


def test_failures_are_reported():
    assert selftest.figures(record(healthy_pass=False), VDD)["pass_healthy"] == 0
    assert selftest.figures(record(open_pass=True), VDD)["fail_open"] == 0


def test_missing_strobe_fails():
    with pytest.raises(measure.MeasureError):
        selftest.figures(record(strobes=(288.75e-6, 371.25e-6, 478.75e-6)), VDD)
    with pytest.raises(measure.MeasureError):
        selftest.figures(record(strobes=(288.75e-6, 478.75e-6, 561.25e-6)), VDD)


def test_unsettled_output_fails():
    assert selftest.figures(record(earlier=0.8e-3), VDD)["pass_healthy"] == 1
    with pytest.raises(measure.MeasureError):
        selftest.figures(record(earlier=1.2e-3), VDD)
    with pytest.raises(measure.MeasureError):
        selftest.figures(record(earlier=-1.2e-3), VDD)
