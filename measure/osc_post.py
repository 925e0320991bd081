"""Whole circuit running: frequency, duty and good cycles of CLKRAW, node extremes, the motional current's
envelope drift, and CLK against CLKRAW around CLKOK's rise, in the last 16 us."""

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

# Longest time a logic output may take between 10% and 90% of VDD
UNKNOWN_TIME = 5e-9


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

    # LOGIC OUTPUTS
    logic_path = os.path.join(run_dir(), "osc_clk.txt")
    logic_time, logic = read_wrdata(logic_path, 2)
    if not np.array_equal(logic_time, time):
        raise MeasureError(f"{logic_path} and {path} are not of one run: their time columns differ")
    clk = window(time, logic[:, 0], start, stop)[1]
    clkok = window(time, logic[:, 1], start, stop)[1]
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

    # CLOCK GATE
    # The analog figures are printed even when the gate's can't be taken, and the post still fails.
    try:
        gate = clock_gate(time, clock, clk, clkok, vdd)
    except MeasureError:
        report(figures)
        raise
    figures.update(gate)
    report(figures)


def clock_gate(time, clkraw, clk, clkok, vdd):
    """CLK rising edges while CLKOK is low, CLKRAW rising edges after CLKOK rose that CLK misses, and CLK's
    shortest high phase after CLKOK rose over CLKRAW's mean period. CLKOK must rise once in the record,
    with MIN_PERIODS of CLKRAW's rising edges before it and after it, and stay high."""
    for name, values in (("CLK", clk), ("CLKOK", clkok)):
        check_logic_levels(time, values, vdd, name)
    ok_rising = crossings(time, clkok, vdd / 2, "rising")
    ok_falling = crossings(time, clkok, vdd / 2, "falling")
    if clkok[0] >= vdd / 2:
        raise MeasureError(f"CLKOK is high from the window's start at {time[0] * 1e6:.4g} us, so no CLKRAW"
                           " edge is seen gated")
    if len(ok_rising) == 0:
        raise MeasureError("CLKOK does not rise in the window")
    if len(ok_falling) > 0:
        raise MeasureError(f"CLKOK falls at {ok_falling[0] * 1e6:.4g} us while EN is high")
    ok_time = ok_rising[0]

    raw_rising = crossings(time, clkraw, vdd / 2, "rising")
    before = np.count_nonzero(raw_rising < ok_time)
    after = np.count_nonzero(raw_rising > ok_time)
    if before < MIN_PERIODS or after < MIN_PERIODS:
        raise MeasureError(f"CLKOK rises at {ok_time * 1e6:.4g} us with {before} CLKRAW edges before it and"
                           f" {after} after it in the window, fewer than {MIN_PERIODS} on a side")
    print(f"CLKOK rises at {ok_time * 1e6:.6g} us", file=sys.stderr)

    clk_rising = crossings(time, clk, vdd / 2, "rising")
    clk_falling = crossings(time, clk, vdd / 2, "falling")
    early = np.count_nonzero(np.interp(clk_rising, time, clkok) < vdd / 2)
    passed = clk_rising[clk_rising > ok_time]
    lost = after - len(passed)

    # high phases that end inside the window
    ends = np.searchsorted(clk_falling, passed, side="right")
    whole = ends < len(clk_falling)
    if not np.any(whole):
        raise MeasureError("CLK has no whole high phase after CLKOK rose")
    shortest = float(np.min(clk_falling[ends[whole]] - passed[whole]))
    return {"clk_early_edges": float(early), "clk_lost_edges": float(lost),
            "clk_short_pct": 100 * shortest / mean_period(raw_rising, MIN_PERIODS)}


def check_logic_levels(time, values, vdd, name):
    """A logic output between 10% and 90% of VDD for longer than UNKNOWN_TIME is unknown or stuck between
    levels; the bridge's edges take 1 ns."""
    between = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    edges = np.diff(between.astype(int))
    starts = np.nonzero(edges == 1)[0] + 1
    stops = np.nonzero(edges == -1)[0] + 1
    if between[0]:
        starts = np.insert(starts, 0, 0)
    if between[-1]:
        stops = np.append(stops, len(values))
    for first, end in zip(starts, stops):
        # from the last level sample before to the first after
        span = time[min(end, len(time) - 1)] - time[max(first - 1, 0)]
        if span > UNKNOWN_TIME:
            raise MeasureError(f"{name} stays between 10% and 90% of VDD for {span * 1e9:.3g} ns from"
                               f" {time[first] * 1e6:.6g} us: unknown or stuck")


def oxide_stress(xg, xs, bufin, vdd):
    """Largest voltage that a gate oxide on these nodes can see: each node against VSS and VDD, and XG
    against XS (T1's gate and source), sample by sample."""
    stress = [np.abs(xg - xs)]
    for node in (xg, xs, bufin):
        stress.extend((np.abs(node), np.abs(vdd - node)))
    return float(np.max(stress))


if __name__ == "__main__":
    main(measure)
