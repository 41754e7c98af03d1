"""Draws the datasheet plots from a channel bench run folder.

Usage: python3 doc/plots/channel_plots.py RUN_FOLDER OUTPUT_FOLDER LABEL
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench", "post"))
import measure  # noqa: E402


def main(folder, output, label):
    data = measure.load(os.path.join(folder, "channel.dat"), ["vout", "va", "vb"])
    time = data["time"] * 1e6

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time, data["vout"], linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title(f"channel output, {label}", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "channel_output.png"))

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, (start, stop), title in zip(axes, [(40, 50), (250, 260)], ["loop held open", "loop closed"]):
        inside = (time >= start) & (time <= stop)
        axis.plot(time[inside], data["va"][inside] * 1e3, linewidth=0.6)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("AP - AN (mV)")
    figure.suptitle(f"plate amplifier A output, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "ripple_a.png"))


if __name__ == "__main__":
    main(*sys.argv[1:4])
