"""Waveform measurements shared by the posts: crossings, frequency, duty, extremes, envelope, good cycles."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that can't be decided from the data."""


# INPUT
def run_dir():
    """The run folder the deck wrote into."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def supply_voltage():
    """VDD of the corner, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive voltage: {text!r}")
    return vdd


def read_columns(path, columns, min_rows=2):
    """Numeric table of exactly `columns` columns, every value finite."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(
                    f"garbled data file {path}: line {number} has {len(fields)} columns, not {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"garbled data file {path}: line {number} is not numeric") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"garbled data file {path}: line {number} holds nan or inf")
            rows.append(values)
    if not rows:
        raise MeasureError(f"empty data file {path}")
    if len(rows) < min_rows:
        raise MeasureError(f"data file {path} holds {len(rows)} rows, fewer than {min_rows}")
    return np.array(rows)


def read_wrdata(path, vectors, min_rows=2):
    """Time and an array of `vectors` columns from ngspice's wrdata, which writes a time column before each
    vector; every time column must be the same and run forwards."""
    data = read_columns(path, 2 * vectors, min_rows=min_rows)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"garbled {path}: the time columns differ")
    check_time(time, path)
    return time, data[:, 1::2]


def check_time(time, path="data"):
    """Time must not run backwards and must span something."""
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"garbled {path}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"garbled {path}: time spans nothing")


def window(time, values, start, stop):
    """Samples with start <= t <= stop."""
    keep = (time >= start) & (time <= stop)
    return time[keep], values[keep]


# CROSSINGS
def crossings(time, values, level, edge):
    """Interpolated times where values cross level, edge 'rising' or 'falling'.

    The level is a number or an array, one value a sample (a mid-line that follows a drift).
    Rising is a sample below the level followed by one at or above it, falling the reverse,
    so the two kinds strictly alternate.
    """
    time = np.asarray(time, dtype=float)
    excess = np.asarray(values, dtype=float) - level
    above = excess >= 0
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    e0 = excess[index]
    e1 = excess[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 - e0 * (t1 - t0) / (e1 - e0)


def midline(time, values, min_periods=10):
    """Mid-line of an oscillation on a drifting bias.

    Each cycle (cut at rising crossings of the mean) gives (max + min)/2 at its middle; the
    mid-line joins these by straight lines. Crossing a fixed level instead would turn a drift
    of the bias into a drift of phase, which reads as a frequency error.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rising = crossings(time, values, float(np.mean(values)), "rising")
    if len(rising) - 1 < min_periods:
        raise MeasureError(f"{max(len(rising) - 1, 0)} periods in the window, fewer than {min_periods}")
    low, high = cycle_extremes(time, values, rising)
    middle = (rising[:-1] + rising[1:]) / 2
    return np.interp(time, middle, (low + high) / 2)


# FREQUENCY AND DUTY
def mean_period(rising, min_periods):
    """Mean period from rising crossings: first to last over the count between."""
    periods = len(rising) - 1
    if periods < min_periods:
        raise MeasureError(f"{max(periods, 0)} periods in the window, fewer than {min_periods}")
    return (rising[-1] - rising[0]) / periods


def frequency(time, values, level, min_periods=10):
    """Frequency averaged over the rising crossings of the record."""
    return 1.0 / mean_period(crossings(time, values, level, "rising"), min_periods)


def duty_cycle(time, values, level, min_periods=10):
    """High time over period, each period from one rising crossing to the next, averaged."""
    rising = crossings(time, values, level, "rising")
    falling = crossings(time, values, level, "falling")
    if len(rising) - 1 < min_periods:
        raise MeasureError(f"{max(len(rising) - 1, 0)} periods in the window, fewer than {min_periods}")
    # first falling edge after each rising one
    after = np.searchsorted(falling, rising[:-1], side="right")
    high = falling[after] - rising[:-1]
    period = np.diff(rising)
    return float(np.mean(high / period))


# EXTREMES
def cycle_extremes(time, values, edges):
    """Lowest and highest sample in each interval between consecutive edge times."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    bounds = np.searchsorted(time, edges)
    low = []
    high = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        segment = values[start:stop]
        if segment.size == 0:
            raise MeasureError("an interval between edges holds no sample")
        low.append(segment.min())
        high.append(segment.max())
    return np.array(low), np.array(high)


# ENVELOPE
def envelope_decay_rate(time, values, min_periods=10):
    """Decay rate (per second, positive when the envelope falls) of a sine's envelope.

    Cycles are cut at rising crossings of the mid-line; each cycle's amplitude is half its
    peak to peak, placed at the cycle's middle; the rate is minus the slope of a straight-line fit
    of log amplitude against time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rising = crossings(time, values, midline(time, values, min_periods), "rising")
    if len(rising) - 1 < min_periods:
        raise MeasureError(f"{max(len(rising) - 1, 0)} periods for the envelope, fewer than {min_periods}")
    low, high = cycle_extremes(time, values, rising)
    amplitude = (high - low) / 2
    if np.any(amplitude <= 0):
        raise MeasureError("a cycle without swing in the envelope")
    middle = (rising[:-1] + rising[1:]) / 2
    slope = np.polyfit(middle - middle[0], np.log(amplitude), 1)[0]
    return float(-slope)


def envelope_drift_pct(time, values, span, min_periods=10):
    """Signed change of a sine's envelope over `span` seconds, in percent, at the rate fitted over the record."""
    if not span > 0:
        raise ValueError(f"span must be positive, not {span!r}")
    return 100.0 * math.expm1(-envelope_decay_rate(time, values, min_periods) * span)


# GOOD CYCLES
def good_cycles(time, clock, vdd, reference_period, expected_periods=0):
    """Percent of clock periods at the reference period (within 1%) that swing rail to rail.

    A period runs from one rising crossing of VDD/2 to the next; it is good when its length is
    within 1% of reference_period and the clock goes below 10% and above 90% of VDD inside it.
    The share is taken over the clock's periods or expected_periods, whichever is more, so a
    clock that stops early in the window does not count only its running part.
    A clock that never toggles has no good period: 0.
    """
    rising = crossings(time, clock, vdd / 2, "rising")
    periods = max(len(rising) - 1, 0)
    total = max(periods, int(expected_periods))
    if periods == 0:
        return 0.0
    length = np.diff(rising)
    low, high = cycle_extremes(time, clock, rising)
    on_time = np.abs(length - reference_period) <= 0.01 * reference_period
    full_swing = (low < 0.1 * vdd) & (high > 0.9 * vdd)
    return 100.0 * float(np.count_nonzero(on_time & full_swing)) / total


# OUTPUT
def report(figures):
    """Print each figure as `name = number`."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


def main(measure):
    """Run a post, turning a MeasureError into a message and exit status 1."""
    try:
        measure()
    except MeasureError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)
