"""Extracted netlist with its parallel MIM units merged into one instance per net pair.

Every unit extracted as a device of its own made a whole-channel run about a third slower. The
merged instance has m and mult equal to the unit count, as the schematic does, so the capacitance
is the same and the array keeps one mismatch draw scaled to its area. Shorted dummies are dropped.
"""

import re
import sys
from collections import Counter

UNIT = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_\d)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class NetlistError(Exception):
    pass


def merge(lines):
    body, units = [], Counter()
    ends = None
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected")
        match = UNIT.match(text)
        if match:
            top, bottom, model, rest = match.groups()
            parameters = dict(PARAMETER.findall(rest))
            if set(parameters) != {"w", "l"}:
                raise NetlistError(f"line {number}: unit with parameters {sorted(parameters)}")
            if top != bottom:
                units[(top, bottom, model, parameters["w"], parameters["l"])] += 1
            continue
        if text.lower().startswith(".ends"):
            ends = text
            continue
        body.append(text)
    if ends is None or not any(line.lower().startswith(".subckt") for line in body):
        raise NetlistError("no complete subcircuit")
    if not units:
        raise NetlistError("no MIM units found")
    merged = [f"Xunits{index} {top} {bottom} {model} w={width} l={length} m={count} mult={count}"
              for index, ((top, bottom, model, width, length), count) in enumerate(sorted(units.items()))]
    return body + merged + [ends], units


def main(argv):
    if len(argv) != 3:
        print("usage: merge_units.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines, units = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for (top, bottom, _, _, _), count in sorted(units.items()):
        print(f"{top} {bottom}: {count} units")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
