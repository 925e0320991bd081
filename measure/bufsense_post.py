"""Buffer sensitivity: smallest XG sine that toggles CLKRAW, and the quiet noise against the hysteresis."""

import math
import os

import numpy as np

from waveform import MeasureError, crossings, main, read_columns, read_wrdata, report, run_dir, supply_voltage

F_DRIVE = 13.56e6
MIN_NOISE_POINTS = 50
MIN_SWEEP_POINTS = 100


# NOISE
def integrated_noise(frequency, density):
    """RMS of a noise density (V/sqrt(Hz)) over the record, trapezoids in frequency."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise record: frequency is not positive and rising")
    if np.any(density < 0):
        raise MeasureError("noise record: a negative density")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


# TRIP POINTS
def trip_point(level_in, level_out, threshold):
    """Input level where the output crosses threshold, exactly once, in a DC sweep of either direction."""
    order = np.argsort(level_in, kind="stable")
    swept, output = level_in[order], level_out[order]
    if np.any(np.diff(swept) <= 0):
        raise MeasureError("trip sweep: repeated input levels")
    found = np.concatenate([crossings(swept, output, threshold, "rising"),
                            crossings(swept, output, threshold, "falling")])
    if len(found) != 1:
        raise MeasureError(f"trip sweep: the output crosses {threshold:.3g} V {len(found)} times, not once")
    return float(found[0])


def hysteresis_margin(rest, trip_rise, trip_fall, noise):
    """Distance from the rest level to the nearer trip point, in units of the rms noise."""
    if trip_rise <= trip_fall:
        raise MeasureError(f"no hysteresis: rising trip {trip_rise:.4g} V, falling trip {trip_fall:.4g} V")
    if noise <= 0:
        raise MeasureError("noise is not positive")
    return min(trip_rise - rest, rest - trip_fall) / noise


# TOGGLE
def rail_transitions(time, clock, vdd):
    """Times at which the clock enters one rail band (below 10% or above 90% of VDD) from the other."""
    low, high = 0.1 * vdd, 0.9 * vdd
    band = np.where(clock <= low, -1, np.where(clock >= high, 1, 0))
    times = []
    state = 0
    for index in np.nonzero(band)[0]:
        if band[index] != state:
            if state != 0:
                times.append(time[index])
            state = band[index]
    return np.array(times)


def toggle_amplitude(time, xg, clock, vdd, transitions=2):
    """Peak XG amplitude over the drive period that ends at the clock's second rail-to-rail transition."""
    found = rail_transitions(time, clock, vdd)
    if len(found) < transitions:
        top = (xg.max() - xg.min()) / 2
        raise MeasureError(f"CLKRAW made {len(found)} rail-to-rail transitions, with XG up to {top * 1e3:.3g} mV")
    at = found[transitions - 1]
    recent = (time >= at - 1 / F_DRIVE) & (time <= at)
    if np.count_nonzero(recent) < 10:
        raise MeasureError("toggle record: too few samples in the drive period before the toggle")
    return float(xg[recent].max() - xg[recent].min()) / 2


def measure():
    vdd = supply_voltage()
    folder = run_dir()

    rest_data = read_columns(os.path.join(folder, "sense_rest.txt"), 4, min_rows=1)
    rest, state = rest_data[0, 1], rest_data[0, 3]
    # a bistable stage's operating point can land on its unstable middle
    if 0.1 * vdd < state < 0.9 * vdd:
        raise MeasureError(f"the Schmitt trigger rests at {state:.3g} V, between its states")

    noise_data = read_columns(os.path.join(folder, "sense_noise.txt"), 2, min_rows=MIN_NOISE_POINTS)
    noise = integrated_noise(noise_data[:, 0], noise_data[:, 1])

    trips = {}
    for direction in ("rising", "falling"):
        data = read_columns(os.path.join(folder, f"sense_{direction}.txt"), 4, min_rows=MIN_SWEEP_POINTS)
        trips[direction] = trip_point(data[:, 1], data[:, 3], vdd / 2)

    path = os.path.join(folder, "sense_toggle.txt")
    time, data = read_wrdata(path, 2)
    toggle = toggle_amplitude(time, data[:, 0], data[:, 1], vdd)

    report({
        "toggle_mv": toggle * 1e3,
        "noise_uv": noise * 1e6,
        "noise_margin": hysteresis_margin(rest, trips["rising"], trips["falling"], noise),
        "rest_v": rest,
        "trip_rise_v": trips["rising"],
        "trip_fall_v": trips["falling"],
    })


if __name__ == "__main__":
    main(measure)
