import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "post"))
import measure  # noqa: E402
import spin_edge  # noqa: E402
from waveforms import trapezoid  # noqa: E402

SUPPLY = 1.8
STEP = 1e-9
CLOCK = 2.5e-6
LEVEL = 0.35
RELEASE = 3.75e-6
STOP = 16e-6


def edge(clock):
    """The spin edge that starts clock, where the outgoing sense drive falls."""
    return clock * CLOCK + 10e-9


def train(stretch=35e-9, wait=15e-9, stop=STOP):
    """Wrdata columns of quiet edges: drives with the bench timing, flat sense nodes and ota inputs."""
    time = np.arange(0, stop, STEP)
    data = {"time": time, "init": SUPPLY * trapezoid(time, [(-1e-6, RELEASE)])}
    clocks = range(int(stop / CLOCK) + 1)
    for phase in range(1, 5):
        own = [clock for clock in clocks if clock % 4 == phase - 1]
        bias = [(edge(clock) + 20e-9, edge(clock + 1) + stretch) for clock in own]
        sense = [(edge(clock) + stretch + wait, edge(clock + 1)) for clock in own]
        data[f"bk{phase}"] = SUPPLY * trapezoid(time, bias)
        data[f"sk{phase}"] = SUPPLY * trapezoid(time, sense)
    for name in spin_edge.SENSE:
        data[name] = np.full_like(time, LEVEL)
    for name in spin_edge.OTA:
        data[name] = np.zeros_like(time)
    return data


def bump(data, name, clock, height, delay=40e-9, width=10e-9):
    """Adds a pulse of height to one column, delay after the spin edge of clock."""
    start = edge(clock) + delay
    data[name] = data[name] + height * trapezoid(data["time"], [(start, start + width)])


def test_quiet_edges():
    values = spin_edge.figures(train(), SUPPLY)
    assert values["sense_dip_mv"] == pytest.approx(0, abs=1e-9)
    assert values["ota_kick_mv"] == pytest.approx(0, abs=1e-9)
    assert values["sense_wait_ns"] == pytest.approx(15, abs=0.1)
    assert values["sense_close_ns"] == pytest.approx(50, abs=0.1)


def test_dip_and_kick_have_their_size_and_either_sign():
    data = train()
    bump(data, "senna", 3, -0.120)
    bump(data, "ota_b", 4, -0.030)
    bump(data, "ota_a", 5, 0.010)
    values = spin_edge.figures(data, SUPPLY)
    assert values["sense_dip_mv"] == pytest.approx(120, rel=1e-3)
    assert values["ota_kick_mv"] == pytest.approx(30, rel=1e-3)


def test_worst_edge_and_node_in_either_order():
    for first, second in ([0.040, 0.060], [0.060, 0.040]):
        data = train()
        bump(data, "senpa", 2, -first)
        bump(data, "sennb", 5, -second)
        bump(data, "ota_a", 2, first / 4)
        bump(data, "ota_b", 5, second / 4)
        values = spin_edge.figures(data, SUPPLY)
        assert values["sense_dip_mv"] == pytest.approx(60, rel=1e-3)
        assert values["ota_kick_mv"] == pytest.approx(15, rel=1e-3)


def test_shortest_wait_and_latest_close_in_either_order():
    for early, late in (("sk2", "sk4"), ("sk4", "sk2")):
        data = train(wait=15e-9)
        data[early] = train(wait=4e-9)[early]
        data[late] = train(wait=30e-9)[late]
        values = spin_edge.figures(data, SUPPLY)
        assert values["sense_wait_ns"] == pytest.approx(4, abs=0.1)
        assert values["sense_close_ns"] == pytest.approx(65, abs=0.1)


def test_sense_drive_before_the_bias_drive_reads_negative():
    values = spin_edge.figures(train(wait=-3e-9), SUPPLY)
    assert values["sense_wait_ns"] == pytest.approx(-3, abs=0.1)


def test_excursion_is_taken_from_the_level_before_the_edge():
    data = train()
    data["senpb"] = np.where(data["time"] > edge(3) + 50e-9, LEVEL + 0.005, LEVEL)
    values = spin_edge.figures(data, SUPPLY)
    assert values["sense_dip_mv"] == pytest.approx(5, rel=1e-3)


def test_edges_before_the_loop_settles_are_left_out():
    data = train()
    bump(data, "ota_a", 1, 0.200)
    values = spin_edge.figures(data, SUPPLY)
    assert values["ota_kick_mv"] == pytest.approx(0, abs=1e-9)


def test_init_never_released_fails():
    data = train()
    data["init"] = np.full_like(data["time"], SUPPLY)
    with pytest.raises(measure.MeasureError):
        spin_edge.figures(data, SUPPLY)


def test_too_few_edges_fails():
    with pytest.raises(measure.MeasureError):
        spin_edge.figures(train(stop=9e-6), SUPPLY)


def test_sense_drive_that_never_rises_fails():
    data = train()
    data["sk3"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        spin_edge.figures(data, SUPPLY)


def write(path, data, names):
    """Every fifth point, so that the edges stay resolved."""
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows[::5]:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_file_reads_back(tmp_path, capsys):
    data = train()
    bump(data, "ota_a", 3, 0.012, width=100e-9)
    write(tmp_path / "spin_edge.dat", data, ["time", *spin_edge.COLUMNS])
    assert spin_edge.main(["spin_edge.py", str(tmp_path), str(SUPPLY)]) == 0
    assert "ota_kick_mv = 12" in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    names = ["time", *(name for name in spin_edge.COLUMNS if name != "ota_a")]
    write(tmp_path / "spin_edge.dat", train(), names)
    assert spin_edge.main(["spin_edge.py", str(tmp_path), str(SUPPLY)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "spin_edge.dat").write_text("time init senpa\n0 0 x\n1e-9 0.1 0\n")
    assert spin_edge.main(["spin_edge.py", str(tmp_path), str(SUPPLY)]) == 1


def test_missing_file_fails(tmp_path):
    assert spin_edge.main(["spin_edge.py", str(tmp_path), str(SUPPLY)]) == 1
