import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "blocks"))
import plate_amp_gain  # noqa: E402


def log(*lines):
    return "\n".join(["Circuit: plate_amp closed-loop chopped gain", "outavg = 7.5e-02"] + list(lines)) + "\n"


def test_gain_is_read_from_its_own_line():
    assert plate_amp_gain.read_gain(log("gain = 49.8856")) == pytest.approx(49.8856)
    assert plate_amp_gain.read_gain(log("gain = 2.49e+01")) == pytest.approx(24.9)


def test_difference_is_relative_to_the_schematic_in_either_order():
    assert plate_amp_gain.difference_pct(50.5, 50.0) == pytest.approx(1.0)
    assert plate_amp_gain.difference_pct(49.5, 50.0) == pytest.approx(1.0)
    assert plate_amp_gain.difference_pct(50.0, 49.5) == pytest.approx(1.0101, abs=1e-4)
    assert plate_amp_gain.difference_pct(25.0, 50.0) == pytest.approx(50.0)
    assert plate_amp_gain.difference_pct(50.0, 50.0) == 0.0


def test_missing_or_garbled_gain_fails():
    with pytest.raises(ValueError):
        plate_amp_gain.read_gain(log())
    with pytest.raises(ValueError):
        plate_amp_gain.read_gain(log("gain = 49.9", "gain = 50.1"))
    with pytest.raises(ValueError):
        plate_amp_gain.read_gain(log("gain = nan"))
    with pytest.raises(ValueError):
        plate_amp_gain.read_gain(log("gain = -49.9"))
    with pytest.raises(ValueError):
        plate_amp_gain.read_gain(log("gain = 4x.9"))
