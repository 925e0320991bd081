"""Loop gain from Tian's two probe runs: phase margin and unity-gain frequency."""

import math
import os

import numpy as np

from waveform import MeasureError, main, read_columns, report, run_dir

MIN_POINTS = 20


def read_probe_run(path):
    """Frequency, node voltage and probe current (complex) of one AC run."""
    data = read_columns(path, 6, min_rows=MIN_POINTS)
    frequency = data[:, 0]
    if not np.array_equal(data[:, 3], frequency):
        raise MeasureError(f"garbled {path}: the frequency columns differ")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"garbled {path}: frequency is not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def tian_loop_gain(voltage_run, current_run):
    """Return ratio T, positive at DC for negative feedback.

    The probe is a series source, + on the loop's input side, and a shunt current into that side.
    Each run gives the input side's voltage and the series source's current (SPICE sign).
    """
    v_voltage, i_voltage = voltage_run
    v_current, i_current = current_run
    determinant = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    return -1 / (1 - 1 / determinant)


def unity_crossings(frequency, gain):
    """Log-interpolated frequencies where |gain| falls through 1, with the phase there."""
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    found = []
    for index in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        found.append((math.exp(log_f), phase[index] + share * (phase[index + 1] - phase[index])))
    return found


def phase_margin(frequency, gain):
    """Least phase margin over the unity crossings (degrees) and the highest crossing (Hz)."""
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero somewhere: the probe runs are broken")
    if abs(gain[0]) < 1:
        raise MeasureError(f"loop gain is {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz: it never crosses 1")
    if abs(gain[-1]) >= 1:
        raise MeasureError(f"loop gain is still {abs(gain[-1]):.3g} at {frequency[-1]:.3g} Hz")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: the feedback is not negative")
    crossings = unity_crossings(frequency, gain)
    margins = [180 + math.degrees(phase) for _, phase in crossings]
    return min(margins), max(f for f, _ in crossings)


def measure():
    folder = run_dir()
    voltage_path = os.path.join(folder, "loop_voltage.txt")
    current_path = os.path.join(folder, "loop_current.txt")
    frequency, *voltage_run = read_probe_run(voltage_path)
    frequency_current, *current_run = read_probe_run(current_path)
    if not np.array_equal(frequency, frequency_current):
        raise MeasureError("the two probe runs have different frequencies")
    gain = tian_loop_gain(voltage_run, current_run)
    margin, unity = phase_margin(frequency, gain)
    report({"pm_deg": margin, "ugf_hz": unity, "dc_gain_db": 20 * math.log10(abs(gain[0]))})


if __name__ == "__main__":
    main(measure)
