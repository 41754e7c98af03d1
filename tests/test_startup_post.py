import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import measure  # noqa: E402
import startup  # noqa: E402

VDD = 1.8


def record(enable_settle=10e-6, ramp_settle=20e-6, cm_late=0.0):
    time = np.arange(0, 155e-6 + 1e-9, 20e-9)
    data = {"time": time}
    vcm = np.full_like(time, 0.9)
    current = np.full_like(time, 0.5e-3)
    ready = np.full_like(time, VDD)
    init = np.zeros_like(time)
    for start, settle in ((startup.ENABLE, enable_settle), (startup.RAMP, ramp_settle)):
        early = (time >= start) & (time < start + settle)
        vcm[early] = 0.5
        current[early] = 0.1e-3
        ready[(time >= start) & (time < start + 1e-6)] = 0
        init[(time >= start + 1e-6) & (time < start + 21.25e-6)] = VDD
        cm = vcm.copy()
    cm[(time >= startup.ENABLE) & (time < startup.ENABLE + cm_late)] += 0.05
    data.update(supply=np.full_like(time, VDD), ready=ready, init=init, vcm=vcm, cm_a=cm, cm_b=vcm.copy(),
                cm_out=vcm.copy(), in_a=vcm.copy(), in_b=vcm.copy(), ipa=current, ipb=current.copy())
    # ripple from the release with field: 20 mV until 35 us after INIT falls, then 2 mV on a, 0.5 mV on b
    release = startup.ENABLE + 21.25e-6
    chop = np.sign(np.sin(2 * np.pi * 200e3 * time + 1e-9))
    late = time >= release + 35e-6
    data["va"] = chop * np.where(late, 2e-3, 20e-3)
    data["vb"] = chop * np.where(late, 0.5e-3, 20e-3)
    return data


def test_settle_times_follow_the_slowest_quantity():
    result = startup.figures(record(enable_settle=10e-6, ramp_settle=20e-6), VDD)
    assert result["settle_enable_us"] == pytest.approx(10.0, abs=2.6)
    assert result["settle_ramp_us"] == pytest.approx(20.0, abs=2.6)
    later = startup.figures(record(enable_settle=10e-6, cm_late=30e-6), VDD)
    assert later["settle_enable_us"] == pytest.approx(30.0, abs=2.6)


def test_segments_in_either_order():
    first = startup.figures(record(enable_settle=20e-6, ramp_settle=5e-6), VDD)
    assert first["settle_enable_us"] > first["settle_ramp_us"]
    second = startup.figures(record(enable_settle=5e-6, ramp_settle=20e-6), VDD)
    assert second["settle_enable_us"] < second["settle_ramp_us"]


def test_init_release_and_input_level():
    result = startup.figures(record(), VDD)
    assert result["init_release_enable_us"] == pytest.approx(21.25, abs=0.05)
    assert result["input_cm_a_enable_v"] == pytest.approx(0.9, abs=1e-6)


def test_ripple_left_after_release():
    result = startup.figures(record(), VDD)
    assert result["ripple_a_left_uv"] == pytest.approx(4 / np.pi * 2e3, rel=0.02)
    assert result["ripple_b_left_uv"] == pytest.approx(4 / np.pi * 0.5e3, rel=0.02)


def test_missing_ripple_column_fails(tmp_path):
    data = record()
    del data["vb"]
    with pytest.raises(KeyError):
        startup.figures(data, VDD)


def test_unsettled_segment_fails():
    data = record()
    data["ready"][data["time"] > 120e-6] = 0
    with pytest.raises(measure.MeasureError):
        startup.figures(data, VDD)
