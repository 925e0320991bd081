"""Negative resistance at 13.56 MHz from the .ac sweep with 1 A into XG."""

import os

import numpy as np

from waveform import MeasureError, main, read_columns, report, run_dir

F_CARRIER = 13.56e6


def negative_resistance(frequency, real, at=F_CARRIER):
    """-Re(V/I) at `at` with I = 1 A, straight-line between sweep points."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("garbled sweep: frequency does not rise")
    # a one-point sweep at the carrier is printed with ten digits
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"{at / 1e6:.6g} MHz lies outside the sweep, {frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz")
    return -float(np.interp(at, frequency, real))


def measure():
    path = os.path.join(run_dir(), "rn.txt")
    data = read_columns(path, 3, min_rows=1)
    report({"rn_ohm": negative_resistance(data[:, 0], data[:, 1])})


if __name__ == "__main__":
    main(measure)
