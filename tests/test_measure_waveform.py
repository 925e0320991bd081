import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from waveform import (MeasureError, crossings, cycle_extremes, duty_cycle,  # noqa: E402
                      envelope_decay_rate, envelope_drift_pct, frequency, good_cycles, midline, read_columns)

F_CARRIER = 13.56e6
PERIOD = 1 / F_CARRIER
VDD = 1.2


def square(time, duty, vdd=VDD, f=F_CARRIER):
    """Steep-edged square: high where sin(wt) is above cos(pi duty)."""
    excess = np.sin(2 * np.pi * f * time) - math.cos(math.pi * duty)
    return vdd * np.clip(0.5 + 20 * excess, 0, 1)


# CROSSINGS
def test_rising_and_falling_crossings_of_a_sine():
    time = np.arange(0, 5 * PERIOD, 0.1e-9)
    values = 0.7 + 0.4 * np.sin(2 * np.pi * F_CARRIER * time + 0.3)
    rising = crossings(time, values, 0.7, "rising")
    falling = crossings(time, values, 0.7, "falling")
    phase = 0.3 / (2 * np.pi) * PERIOD
    assert np.allclose(rising, np.arange(1, 6) * PERIOD - phase, atol=1e-12)
    assert np.allclose(falling, (np.arange(5) + 0.5) * PERIOD - phase, atol=1e-12)


def test_crossing_edge_must_be_named():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1, "up")


# FREQUENCY AND DUTY
def test_square_of_30_percent_duty():
    time = np.arange(0, 3e-6, 0.1e-9)
    clock = square(time, 0.30)
    assert frequency(time, clock, VDD / 2) == pytest.approx(F_CARRIER, rel=1e-6)
    # swapped edges would read 70%
    assert duty_cycle(time, clock, VDD / 2) == pytest.approx(0.30, abs=2e-3)


def test_sine_frequency_on_an_offset():
    f = 13.5565e6
    time = np.arange(0, 10e-6, 0.18e-9)
    values = 0.8 + 0.45 * np.sin(2 * np.pi * f * time)
    assert frequency(time, values, 0.8) == pytest.approx(f, rel=1e-7)


def test_too_few_periods_fail():
    time = np.arange(0, 5 * PERIOD, 0.1e-9)
    with pytest.raises(MeasureError):
        frequency(time, square(time, 0.5), VDD / 2)
    with pytest.raises(MeasureError):
        duty_cycle(time, square(time, 0.5), VDD / 2)


def test_drifting_bias_needs_the_midline():
    # 5 mV of drift over 20 us on a 0.37 V ring, as the crystal deck's kick leaks away
    f = 13.5569e6
    time = np.arange(0, 20e-6, 0.18e-9)
    values = 0.37 - 250 * time + 0.37 * np.sin(2 * np.pi * f * time)
    fixed = frequency(time, values, float(values.mean()))
    followed = frequency(time, values, midline(time, values))
    assert abs(fixed / f - 1) > 3e-6
    assert followed == pytest.approx(f, rel=1e-7)


# EXTREMES
def test_cycle_extremes_in_both_orders():
    time = np.arange(0, 4 * PERIOD, 0.1e-9)
    edges = np.arange(5) * PERIOD
    rising = 1 + np.floor(time / PERIOD)
    for peaks in (rising, 5 - rising):
        values = peaks * np.sin(2 * np.pi * F_CARRIER * time)
        low, high = cycle_extremes(time, values, edges)
        expected = peaks[np.searchsorted(time, edges[:-1] + PERIOD / 2)]
        assert np.allclose(high, expected, rtol=1e-3)
        assert np.allclose(low, -expected, rtol=1e-3)


# ENVELOPE
@pytest.mark.parametrize("rate", [2536.0, -2536.0, 634.0])
def test_envelope_rate_of_decaying_and_growing_sines(rate):
    time = np.arange(0, 40e-6, 0.5e-9)
    values = 0.8 + 0.45 * np.exp(-rate * time) * np.sin(2 * np.pi * 13.5565e6 * time)
    assert envelope_decay_rate(time, values) == pytest.approx(rate, rel=0.01)


@pytest.mark.parametrize("percent", [2.0, -2.0, -0.5])
def test_envelope_drift_over_a_span(percent):
    # a 40 us record of a sine whose envelope changes by `percent` every 100 us
    rate = math.log(1 + percent / 100) / 100e-6
    time = np.arange(0, 40e-6, 0.5e-9)
    values = 0.6e-3 * np.exp(rate * time) * np.sin(2 * np.pi * 13.5565e6 * time)
    assert envelope_drift_pct(time, values, 100e-6) == pytest.approx(percent, rel=0.01)
    assert envelope_drift_pct(time, values, 50e-6) == pytest.approx(100 * math.expm1(rate * 50e-6), rel=0.01)


def test_envelope_drift_needs_a_span():
    time = np.arange(0, 5e-6, 0.5e-9)
    values = np.sin(2 * np.pi * 13.5565e6 * time)
    for span in (0.0, -100e-6, float("nan")):
        with pytest.raises(ValueError):
            envelope_drift_pct(time, values, span)


# GOOD CYCLES
def test_good_cycles_period_rule():
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = square(time, 0.5)
    assert good_cycles(time, clock, VDD, PERIOD * 1.005) == pytest.approx(100)
    assert good_cycles(time, clock, VDD, PERIOD * 0.995) == pytest.approx(100)
    assert good_cycles(time, clock, VDD, PERIOD * 1.02) == 0
    assert good_cycles(time, clock, VDD, PERIOD / 2) == 0


def test_good_cycles_swing_rule_on_both_rails():
    time = np.arange(0, 2e-6, 0.1e-9)
    odd = np.floor(time / PERIOD) % 2 == 1
    for clipped in (np.where(odd, np.minimum(square(time, 0.5), 0.85 * VDD), square(time, 0.5)),
                    np.where(odd, np.maximum(square(time, 0.5), 0.15 * VDD), square(time, 0.5))):
        share = good_cycles(time, clipped, VDD, PERIOD)
        assert 40 < share < 60


def test_clock_that_stops_counts_against_the_crystal_periods():
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = np.where(time < 1e-6, square(time, 0.5), 0.0)
    periods = int(2e-6 / PERIOD) - 1
    assert good_cycles(time, clock, VDD, PERIOD) == pytest.approx(100)
    assert good_cycles(time, clock, VDD, PERIOD, expected_periods=periods) == pytest.approx(50, abs=5)


def test_still_clock_has_no_good_cycle():
    time = np.arange(0, 2e-6, 0.1e-9)
    assert good_cycles(time, np.zeros_like(time), VDD, PERIOD, expected_periods=26) == 0
    assert good_cycles(time, np.full_like(time, VDD), VDD, PERIOD, expected_periods=26) == 0


# INPUT
def test_bad_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_columns(tmp_path / "none.txt", 2)
    cases = {"empty.txt": "", "blank.txt": "\n\n",
             "text.txt": "time value\n1 2\n", "columns.txt": "0 1\n1 2 3\n", "nan.txt": "0 1\n1 nan\n"}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            read_columns(tmp_path / name, 2)
