import math
import os
import re
import subprocess
import sys

DECK = "bench/blocks/plate_amp_gain.sp"


def read_gain(log):
    found = re.findall(r"^gain = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("expected one gain line, found %d" % len(found))
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise ValueError("gain is not a positive number: %s" % found[0])
    return value


def difference_pct(extracted, schematic):
    return 100.0 * abs(extracted - schematic) / schematic


def simulate(folder, name, netlist):
    with open(DECK) as source:
        deck = source.read()
    deck = deck.replace("HEADER", os.environ["SIGNOFF_HEADER"]).replace("NETLIST", netlist)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as target:
        target.write(deck)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, name + ".log"), "w") as target:
        target.write(log)
    if run.returncode != 0:
        raise RuntimeError("ngspice failed on %s" % path)
    return read_gain(log)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    extracted = simulate(folder, "extracted", os.environ["SIGNOFF_NETLIST"])
    schematic = simulate(folder, "schematic", os.path.abspath("ip/plate_amp.sp"))
    print("gain = %.5f" % extracted)
    print("gain_schematic = %.5f" % schematic)
    print("gain_vs_schematic_pct = %.4f" % difference_pct(extracted, schematic))


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        sys.exit("plate_amp_gain: %s" % error)
