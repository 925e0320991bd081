"""Whole circuit running: frequency, duty and good cycles of CLKRAW, node extremes and the motional current's
envelope drift, in the last 16 us."""

import os
import sys

import numpy as np

from waveform import (MeasureError, crossings, duty_cycle, envelope_decay_rate, envelope_drift_pct, good_cycles,
                      main, mean_period, midline, read_wrdata, report, run_dir, supply_voltage, window)

WINDOW = 16e-6
MIN_PERIODS = 10

# CRYSTAL
R1 = 35.0
L1 = 6.9e-3
# A dead amplifier rings the crystal down at R1/(2 L1); half that is the most decay allowed
DECAY_LIMIT = R1 / (4 * L1)

NODES = ("clkraw", "xg", "xs", "bufin")

# Drift of the motional current's envelope is stated per 100 us
DRIFT_SPAN = 100e-6


def measure():
    vdd = supply_voltage()
    path = os.path.join(run_dir(), "osc.txt")
    time, data = read_wrdata(path, len(NODES))
    stop = time[-1]
    start = stop - WINDOW
    # the deck may start saving a hair after the window's start
    if time[0] > start + 0.01 * WINDOW:
        raise MeasureError(f"{path} spans {(stop - time[0]) * 1e6:.3g} us, less than the 16 us window")
    nodes = {}
    for number, name in enumerate(NODES):
        window_time, nodes[name] = window(time, data[:, number], start, stop)

    # MOTIONAL CURRENT
    arm_path = os.path.join(run_dir(), "osc_arm.txt")
    arm_time, arm = read_wrdata(arm_path, 1)
    if not np.array_equal(arm_time, time):
        raise MeasureError(f"{arm_path} and {path} are not of one run: their time columns differ")
    motional = window(time, arm[:, 0], start, stop)[1]
    time = window_time

    # CRYSTAL PERIOD AND ENVELOPE
    xg = nodes["xg"]
    xg_rising = crossings(time, xg, midline(time, xg, MIN_PERIODS), "rising")
    xg_period = mean_period(xg_rising, MIN_PERIODS)
    decay = envelope_decay_rate(time, xg, MIN_PERIODS)
    print(f"XG period {xg_period * 1e9:.6g} ns, envelope decay {decay:.6g} per second"
          f" (limit {DECAY_LIMIT:.6g})", file=sys.stderr)

    # CLOCK
    clock = nodes["clkraw"]
    figures = {}
    clock_rising = crossings(time, clock, vdd / 2, "rising")
    clock_periods = len(clock_rising) - 1
    if clock_periods >= MIN_PERIODS:
        figures["freq_mhz"] = 1e-6 / mean_period(clock_rising, MIN_PERIODS)
        figures["duty_pct"] = 100 * duty_cycle(time, clock, vdd / 2, MIN_PERIODS)
    else:
        # no frequency or duty to print, but a measured 0 good cycles
        print(f"CLKRAW has {max(clock_periods, 0)} periods in the window:"
              " freq_mhz and duty_pct not measured", file=sys.stderr)
    if decay > DECAY_LIMIT:
        print("XG's envelope decays faster than R1/(4 L1): no good cycle", file=sys.stderr)
        figures["good_cycles_pct"] = 0.0
    else:
        # whole crystal periods that any running clock completes in the window
        expected = int(np.floor((time[-1] - time[0]) / xg_period)) - 1
        figures["good_cycles_pct"] = good_cycles(time, clock, vdd, xg_period, expected_periods=expected)

    figures["drift_pct_100us"] = envelope_drift_pct(time, motional, DRIFT_SPAN, MIN_PERIODS)

    # EXTREMES
    for name in NODES[1:]:
        figures[f"{name}_top_v"] = float(nodes[name].max()) - vdd
        figures[f"{name}_bottom_v"] = float(nodes[name].min())
    figures["oxide_max_v"] = oxide_stress(nodes["xg"], nodes["xs"], nodes["bufin"], vdd)
    report(figures)


def oxide_stress(xg, xs, bufin, vdd):
    """Largest voltage that a gate oxide on these nodes can see: each node against VSS and VDD, and XG
    against XS (T1's gate and source), sample by sample."""
    stress = [np.abs(xg - xs)]
    for node in (xg, xs, bufin):
        stress.extend((np.abs(node), np.abs(vdd - node)))
    return float(np.max(stress))


if __name__ == "__main__":
    main(measure)
