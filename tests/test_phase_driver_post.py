import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import measure  # noqa: E402
import phase_driver  # noqa: E402
from waveforms import trapezoid  # noqa: E402

SUPPLY = 1.8
STEP = 1e-9


def train(transfers, stretch=35e-9, stop=52e-6):
    """Wrdata columns with transfer pulses and spin and bias drives of the bench timing."""
    time = np.arange(0, stop, STEP)
    data = {"time": time, "p2": trapezoid(time, transfers, SUPPLY)}
    for phase in range(1, 5):
        spin = [(k * 10e-6 + (phase - 1) * 2.5e-6 + 30e-9, k * 10e-6 + phase * 2.5e-6 + 10e-9)
                for k in range(6)]
        data[f"sk{phase}"] = trapezoid(time, spin, SUPPLY)
        data[f"bk{phase}"] = trapezoid(time, [(a, b + stretch) for a, b in spin], SUPPLY)
    return data


def once_per_period():
    return [(k * 10e-6 + 40e-9, k * 10e-6 + 1.25e-6) for k in range(6)]


def test_one_pulse_per_period():
    values = phase_driver.figures(train(once_per_period()), SUPPLY)
    assert values["p2_pulses_min"] == 1
    assert values["p2_pulses_max"] == 1
    assert values["p2_shortest_us"] == pytest.approx(1.21, abs=0.005)
    assert values["bias_stretch_min_ns"] == pytest.approx(35, abs=0.5)
    assert values["bias_stretch_max_ns"] == pytest.approx(35, abs=0.5)


def test_glitch_at_second_clock_is_counted():
    glitches = [(k * 10e-6 + 2.5e-6, k * 10e-6 + 2.51e-6) for k in range(6)]
    values = phase_driver.figures(train(once_per_period() + glitches), SUPPLY)
    assert values["p2_pulses_min"] == 2
    assert values["p2_pulses_max"] == 2
    # width at a quarter of the supply, half an edge wider than at its 50% points
    assert values["p2_shortest_us"] == pytest.approx(0.011, abs=0.0003)


def test_glitch_below_half_supply_is_counted():
    data = train(once_per_period())
    time = data["time"]
    partial = 0.35 * trapezoid(time, [(32.5e-6, 32.51e-6)], SUPPLY)
    data["p2"] = np.maximum(data["p2"], partial)
    values = phase_driver.figures(data, SUPPLY)
    assert values["p2_pulses_min"] == 1
    assert values["p2_pulses_max"] == 2


def test_missing_pulse_in_one_period():
    pulses = once_per_period()
    del pulses[3]
    values = phase_driver.figures(train(pulses), SUPPLY)
    assert values["p2_pulses_min"] == 0
    assert values["p2_pulses_max"] == 1


def test_shortest_and_stretch_pick_the_worst_in_either_order():
    for widths in ([1.2e-6, 0.6e-6], [0.6e-6, 1.2e-6]):
        pulses = [(k * 10e-6 + 40e-9, k * 10e-6 + 40e-9 + widths[k % 2]) for k in range(6)]
        values = phase_driver.figures(train(pulses), SUPPLY)
        assert values["p2_shortest_us"] == pytest.approx(0.6, abs=0.005)
    data = train(once_per_period(), stretch=20e-9)
    late = train(once_per_period(), stretch=50e-9)
    data["bk3"] = late["bk3"]
    values = phase_driver.figures(data, SUPPLY)
    assert values["bias_stretch_min_ns"] == pytest.approx(20, abs=0.5)
    assert values["bias_stretch_max_ns"] == pytest.approx(50, abs=0.5)


def test_no_pulse_fails():
    with pytest.raises(measure.MeasureError):
        phase_driver.figures(train([]), SUPPLY)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        phase_driver.figures(train(once_per_period(), stop=12e-6), SUPPLY)


def write(folder, data):
    names = ["time", *phase_driver.COLUMNS]
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(folder / "phase_driver.dat", rows, header=" ".join(names), comments="")


def test_good_file_reads(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path, train(once_per_period()))
    assert phase_driver.main(["phase_driver.py", str(tmp_path), str(SUPPLY)]) == 0


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "phase_driver.dat").write_text("time p2 sk1\n0 0 x\n1e-9 0.1 0\n")
    assert phase_driver.main(["phase_driver.py", str(tmp_path), str(SUPPLY)]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert phase_driver.main(["phase_driver.py", str(tmp_path), str(SUPPLY)]) == 1
