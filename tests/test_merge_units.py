import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_units  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B OUT VSS
X0 A x sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 A x sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 A A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 OUT x sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 B x sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 A x sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 out x VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 A OUT 1.5e-16
.ends cell
"""


def test_units_between_the_same_nets_become_one_instance():
    lines, units = merge_units.merge(EXTRACTED.splitlines(True))
    assert units[("A", "x", "sky130_fd_pr__cap_mim_m3_1", "3", "3")] == 3
    assert units[("OUT", "x", "sky130_fd_pr__cap_mim_m3_1", "3", "3")] == 1
    assert units[("B", "x", "sky130_fd_pr__cap_mim_m3_1", "3", "3")] == 1
    assert "Xunits0 A x sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=3 mult=3" in lines
    assert not any(" A A " in line for line in lines)
    assert lines[-1] == ".ends cell"
    assert "Cw0 A OUT 1.5e-16" in lines
    assert any(line.startswith("X6 out x VSS VSS") for line in lines)


def test_plate_order_is_kept():
    flipped = EXTRACTED.replace("X3 OUT x", "X3 x OUT")
    _, units = merge_units.merge(flipped.splitlines(True))
    assert units[("x", "OUT", "sky130_fd_pr__cap_mim_m3_1", "3", "3")] == 1
    assert ("OUT", "x", "sky130_fd_pr__cap_mim_m3_1", "3", "3") not in units


def test_garbled_or_incomplete_netlists_fail():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(EXTRACTED.replace("l=3 w=3\nX1", "l=3 w=3 m=2\nX1").splitlines(True))
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(EXTRACTED.replace(".ends cell\n", "").splitlines(True))
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([line for line in EXTRACTED.splitlines(True) if "cap_mim" not in line])


def test_missing_file_fails(tmp_path):
    assert merge_units.main(["merge_units.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    assert merge_units.main(["merge_units.py", str(source), str(tmp_path / "out.spice")]) == 0
    assert "m=3 mult=3" in (tmp_path / "out.spice").read_text()
