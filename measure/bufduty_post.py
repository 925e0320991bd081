"""Buffer duty and supply current for each XG amplitude of the duty bench, and the worst of each."""

import os

import numpy as np

from waveform import MeasureError, duty_cycle, main, read_wrdata, report, run_dir, supply_voltage, window

AMPLITUDES_MV = (350, 400, 600)
# the first microseconds hold the AC coupling's settling
WINDOW = (3e-6, 8e-6)
MIN_PERIODS = 40


def worst_duty(duties):
    """The duty farthest from 50%."""
    return max(duties, key=lambda duty: abs(duty - 50))


def measure():
    vdd = supply_voltage()
    path = os.path.join(run_dir(), "duty.txt")
    # clock, then current, for each amplitude
    time, data = read_wrdata(path, 2 * len(AMPLITUDES_MV))
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1] * (1 - 1e-6):
        raise MeasureError(f"{path} does not span {WINDOW[0] * 1e6:g} to {WINDOW[1] * 1e6:g} us")

    figures = {}
    for number, amplitude in enumerate(AMPLITUDES_MV):
        span, clock = window(time, data[:, 2 * number], *WINDOW)
        _, current = window(time, data[:, 2 * number + 1], *WINDOW)
        if clock.min() > 0.1 * vdd or clock.max() < 0.9 * vdd:
            raise MeasureError(f"CLKRAW at {amplitude} mV swings {clock.min():.3g} to {clock.max():.3g} V,"
                               " not rail to rail")
        figures[f"duty_{amplitude}_pct"] = 100 * duty_cycle(span, clock, vdd / 2, MIN_PERIODS)
        # the sense source sits in the supply line, so its current is positive when drawn
        figures[f"idd_{amplitude}_ua"] = 1e6 * float(np.trapezoid(current, span) / (span[-1] - span[0]))
    figures["duty_pct"] = worst_duty([figures[f"duty_{amplitude}_pct"] for amplitude in AMPLITUDES_MV])
    figures["idd_ua"] = max(figures[f"idd_{amplitude}_ua"] for amplitude in AMPLITUDES_MV)
    report(figures)


if __name__ == "__main__":
    main(measure)
