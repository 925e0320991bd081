"""Plot the crystal's motional current from EN to CLKOK on the model, one curve for each corner's model run."""

import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from waveform import MeasureError, cycle_extremes, read_wrdata  # noqa: E402

SPAN = 5e-6     # envelope window, many carrier periods at the waveform's 100 ns spacing


def envelope(time, values, span=SPAN):
    """Half the peak-to-peak of values over consecutive windows of span: window centres and amplitudes."""
    edges = np.arange(time[0], time[-1] + span / 2, span)
    if len(edges) < 3:
        raise MeasureError("the waveform spans fewer than two envelope windows")
    index = np.searchsorted(time, edges)
    if np.any(np.diff(index) < 5):
        raise MeasureError("an envelope window holds fewer than five samples")
    low, high = cycle_extremes(time, values, edges)
    centres = 0.5 * (time[index[:-1]] + time[index[1:] - 1])
    return centres, 0.5 * (high - low)


def printed(log_text, name):
    """A positive figure that the model bench printed once as `name = number`."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the bench's log holds no single {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} is not a positive number")
    return value


def corner_curve(folder):
    """Envelope of the motional current up to CLKOK, CLKOK's time and the running motional current."""
    with open(os.path.join(folder, "command.log"), encoding="utf-8", errors="replace") as handle:
        log = handle.read()
    rise = printed(log, "t_clkok_ms") * 1e-3
    running = printed(log, "im_run_ma") * 1e-3
    # the written waveform runs on past the stop at CLKOK, padded with zeros
    time, data = read_wrdata(os.path.join(folder, "startup.txt"), 2, min_rows=100)
    if time[-1] < rise:
        raise MeasureError("the waveform ends before CLKOK")
    keep = time <= rise
    centres, amplitudes = envelope(time[keep], data[keep, 0])
    return centres, amplitudes, rise, running


def plot(folders, labels, out_png):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder, label in zip(folders, labels):
        centres, amplitudes, rise, running = corner_curve(folder)
        line, = axis.semilogy(centres * 1e3, amplitudes * 1e6, label=label, linewidth=1.2)
        axis.axvline(rise * 1e3, color=line.get_color(), linestyle="--", linewidth=0.9)
        axis.axhline(running * 1e6, color=line.get_color(), linestyle=":", linewidth=0.9)
        axis.annotate(f"CLKOK {rise * 1e3:.2f} ms", (rise * 1e3, 2e-3), rotation=90, fontsize=7,
                      color=line.get_color(), ha="right", va="bottom")
    axis.set_xlabel("time after EN rises (ms)")
    axis.set_ylabel("motional current (uA)")
    axis.set_xlim(0, None)
    axis.set_ylim(1e-3, 2e3)
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower right", fontsize=8, framealpha=0.9)
    axis.set_title("model from 1 nA; dotted: running current on the model, dashed: CLKOK", fontsize=8)
    figure.tight_layout()
    figure.savefig(out_png)
    plt.close(figure)


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        sys.exit("usage: plot_startup_model.py OUT.png RUN_FOLDER LABEL [RUN_FOLDER LABEL ...]")
    try:
        plot(argv[2::2], argv[3::2], argv[1])
    except (MeasureError, OSError) as error:
        sys.exit(f"plot_startup_model: {error}")


if __name__ == "__main__":
    main(sys.argv)
