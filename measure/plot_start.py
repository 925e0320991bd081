"""Plot XG and CLKRAW over the first microsecond of an osc run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from waveform import MeasureError, read_wrdata  # noqa: E402

SPAN = 1e-6


def plot(run_folder, out_png):
    path = os.path.join(run_folder, "osc.txt")
    time, data = read_wrdata(path, 4)
    keep = time <= time[0] + SPAN
    if keep.sum() < 100:
        raise MeasureError(f"{path} holds too few samples in its first microsecond")
    micro = time[keep] * 1e6

    figure, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot(micro, data[keep, 1], label="XG", linewidth=1.2)
    axis.plot(micro, data[keep, 0], label="CLKRAW", linewidth=1.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.1, 1.7)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8, ncol=2, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(out_png)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_start.py RUN_FOLDER OUT.png")
    try:
        plot(argv[1], argv[2])
    except MeasureError as error:
        sys.exit(f"plot_start: {error}")


if __name__ == "__main__":
    main(sys.argv)
