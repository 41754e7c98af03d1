import os
import re
import subprocess

import pytest

CASE = os.path.join(os.path.dirname(__file__), "cases", "plate_model.sp")

# arm 1-2 is 4 ohm high: the sense pair reads 0.4995 mV low in s1 and s3, high in s2 and s4
OFFSET = 0.4995e-3
SIGNS = {1: -1, 2: 1, 3: -1, 4: 1}


def readings():
    run = subprocess.run(["ngspice", "-b", os.path.basename(CASE)], cwd=os.path.dirname(CASE),
                         capture_output=True, text=True, timeout=120, check=True)
    found = {}
    hall = None
    for line in run.stdout.splitlines():
        match = re.match(r"hall = (\S+)", line)
        if match:
            hall = match.group(1)
            continue
        match = re.match(r"phase(\d) = (\S+)", line.strip())
        if match:
            found[(hall, int(match.group(1)))] = float(match.group(2))
    assert len(found) == 8, f"expected eight readings, got {found}"
    return found


def test_sense_pair_reads_hall_plus_offset():
    found = readings()
    for phase in range(1, 5):
        zero = found[("0", phase)]
        full = found[("1.5m", phase)]
        assert zero == pytest.approx(SIGNS[phase] * OFFSET, rel=0.01)
        assert full - zero == pytest.approx(1.5e-3, rel=0.005)
