import math
import shutil

import numpy as np
import pytest

from post_helpers import ROOT, run_post, write

CASES = ROOT / "tests" / "cases"
VDD = 1.2
F_DRIVE = 13.56e6



def assert_fails(done, figures, word):
    assert done.returncode != 0 and not figures
    assert word in done.stderr


# LOOP: TIAN'S PROBE ON A KNOWN LOOP
# The gate side is a capacitance to ground; the driving side is a controlled source -A(s) v(in)
# behind a resistance, so the loop gain is A / (1 + s R C). Each probe run is solved as a circuit.
FREQUENCY = np.logspace(3, 10, 281)
R_DRIVE = 2e6
C_GATE = 100e-15


def probe_runs(gain):
    s = 2j * np.pi * FREQUENCY
    admittance = s * C_GATE
    runs = []
    for probe_voltage, probe_current in ((1, 0), (0, 1)):
        voltage = np.empty_like(s)
        current = np.empty_like(s)
        for k in range(len(s)):
            # KCL at the gate side, then at the driving side; the probe source holds v(in) - v(rfb)
            matrix = np.array([[admittance[k], 1], [-(gain[k] + 1) / R_DRIVE, 1]])
            voltage[k], current[k] = np.linalg.solve(matrix, [probe_current, -probe_voltage / R_DRIVE])
        runs.append((voltage, current))
    return runs


def write_probe(folder, runs):
    for name, (voltage, current) in zip(("loop_voltage.txt", "loop_current.txt"), runs):
        write(folder / name, [FREQUENCY, voltage.real, voltage.imag, FREQUENCY, current.real, current.imag])


def margin_by_bisection(loop_gain):
    """Phase margin of a loop gain function of frequency with one unity crossing, found independently."""
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(np.angle(loop_gain(low))), low


def two_pole(f, dc=30.0, pole=3e5):
    return dc / (1 + 1j * f / pole)


@pytest.mark.parametrize("pole", [3e5, 1e5])
def test_loop_known_margin(tmp_path, pole):
    runs = probe_runs(two_pole(FREQUENCY, pole=pole))
    write_probe(tmp_path, runs)
    done, figures = run_post("loop_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    margin, unity = margin_by_bisection(
        lambda f: two_pole(f, pole=pole) / (1 + 2j * np.pi * f * R_DRIVE * C_GATE))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.01)


def test_loop_positive_feedback_fails(tmp_path):
    runs = probe_runs(-two_pole(FREQUENCY))
    write_probe(tmp_path, runs)
    assert_fails(*run_post("loop_post.py", tmp_path), "not negative")


def test_loop_gain_below_one_fails(tmp_path):
    runs = probe_runs(two_pole(FREQUENCY, dc=0.8))
    write_probe(tmp_path, runs)
    assert_fails(*run_post("loop_post.py", tmp_path), "never crosses")


def unilateral_runs(gain):
    """Probe runs of a loop whose driving side is stiff and gate side open: the loop gain is `gain`."""
    ones = np.ones_like(gain)
    return [(1 / (1 + gain), 0 * ones), (0 * ones, ones)]


def double_crossing(first_margin, second_margin):
    """Loop gain that falls through 1 twice (near 1 MHz and 100 MHz) with the given phase margins."""
    log_f = np.log10(FREQUENCY)
    log_magnitude = np.interp(log_f, [3, 6, 7, 8, 10], [2, 0, -0.3, 0, -2]) * math.log(10)
    near_second = np.clip((log_f - 6.5) / 1.0, 0, 1)
    phase = np.radians(-180 + first_margin + (second_margin - first_margin) * near_second)
    return np.exp(log_magnitude + 1j * phase)


@pytest.mark.parametrize("first, second", [(45.0, 75.0), (75.0, 45.0)])
def test_loop_least_margin_of_two_crossings(tmp_path, first, second):
    gain = double_crossing(first, second)
    # phase near 0 at DC for a positive loop gain: replace the first decade's phase
    gain[:40] = np.abs(gain[:40])
    write_probe(tmp_path, unilateral_runs(gain))
    done, figures = run_post("loop_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["pm_deg"] == pytest.approx(45.0, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(1e8, rel=0.02)


def test_loop_frequencies_must_agree(tmp_path):
    runs = probe_runs(two_pole(FREQUENCY))
    write_probe(tmp_path, runs)
    data = np.loadtxt(tmp_path / "loop_current.txt")
    data[:, 0] *= 1.001
    data[:, 3] *= 1.001
    np.savetxt(tmp_path / "loop_current.txt", data, fmt="%.10e")
    assert_fails(*run_post("loop_post.py", tmp_path), "different frequencies")


@pytest.mark.parametrize("name", ["loop_voltage.txt", "loop_current.txt"])
def test_loop_missing_and_empty_runs_fail(tmp_path, name):
    runs = probe_runs(two_pole(FREQUENCY))
    write_probe(tmp_path, runs)
    (tmp_path / name).unlink()
    assert_fails(*run_post("loop_post.py", tmp_path), "missing")
    (tmp_path / name).write_text("")
    assert_fails(*run_post("loop_post.py", tmp_path), "empty")


def test_loop_truncated_run_fails(tmp_path):
    runs = probe_runs(two_pole(FREQUENCY))
    write_probe(tmp_path, runs)
    shutil.copy(CASES / "bufloop_truncated.txt", tmp_path / "loop_current.txt")
    assert_fails(*run_post("loop_post.py", tmp_path), "garbled")


# SENSE: NOISE, HYSTERESIS AND TOGGLE AMPLITUDE
NOISE_DENSITY = 1e-6
NOISE_CORNER = 1e6
# a one-pole density integrated from 1 kHz to 10 GHz
NOISE_RMS = NOISE_DENSITY * math.sqrt(NOISE_CORNER * (math.atan(1e10 / NOISE_CORNER)
                                                      - math.atan(1e3 / NOISE_CORNER)))
TRIP_RISE = 0.80
TRIP_FALL = 0.40
XG_BIAS = 0.84


def schmitt_sweep(swept, trip):
    """Inverting Schmitt trigger in a DC sweep: output VDD below the trip point, 0 above, 2 mV wide."""
    return VDD * np.clip(0.5 - (swept - trip) / 2e-3, 0, 1)


def toggle_record(threshold=12e-3, step=0.5e-9, start_low=False, runt=None, stop=8e-6, lower=None):
    """XG: a 13.56 MHz sine growing 2.5 mV/us from 1 us. CLKRAW: XG's comparator, falling above +threshold
    and rising below -lower (-threshold unless given)."""
    lower = threshold if lower is None else lower
    time = np.arange(0, stop + step / 2, step)
    amplitude = np.clip(2.5e3 * (time - 1e-6), 0, None)
    swing = amplitude * np.sin(2 * np.pi * F_DRIVE * time)
    clock = np.empty_like(time)
    state = 0.0 if start_low else VDD
    for index, value in enumerate(swing):
        if value > threshold:
            state = 0.0
        elif value < -lower:
            state = VDD
        clock[index] = state
    if runt is not None:
        # half swings below the toggle amplitude, which must not count
        partial = (np.abs(swing) > runt) & (amplitude < threshold)
        clock = np.where(partial, VDD / 2, clock)
    return time, XG_BIAS + swing, clock


def write_sense(folder, rest=0.62, state=0.0, noise=None, trips=(TRIP_RISE, TRIP_FALL), toggle=None):
    (folder / "sense_rest.txt").write_text(f" {VDD:.10e}  {rest:.10e}  {VDD:.10e}  {state:.10e} \n")
    frequency = np.logspace(3, 10, 351)
    if noise is None:
        noise = NOISE_DENSITY / np.sqrt(1 + (frequency / NOISE_CORNER) ** 2)
    write(folder / "sense_noise.txt", [frequency, noise])
    sweep = np.arange(0, 1 + 0.25e-3, 0.5e-3)
    rising = schmitt_sweep(sweep * VDD, trips[0])
    falling = schmitt_sweep(sweep[::-1] * VDD, trips[1])
    write(folder / "sense_rising.txt", [sweep, sweep * VDD, sweep, rising])
    write(folder / "sense_falling.txt", [sweep[::-1], sweep[::-1] * VDD, sweep[::-1], falling])
    time, xg, clock = toggle_record() if toggle is None else toggle
    write(folder / "sense_toggle.txt", [time, xg, time, clock])


def test_sense_known_figures(tmp_path):
    write_sense(tmp_path, rest=0.65)
    done, figures = run_post("bufsense_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert NOISE_RMS == pytest.approx(1.25288e-3, rel=1e-4)
    assert figures["noise_uv"] == pytest.approx(NOISE_RMS * 1e6, rel=2e-3)
    assert figures["trip_rise_v"] == pytest.approx(TRIP_RISE, abs=1e-3)
    assert figures["trip_fall_v"] == pytest.approx(TRIP_FALL, abs=1e-3)
    assert figures["rest_v"] == pytest.approx(0.65)
    assert figures["noise_margin"] == pytest.approx(0.15 / NOISE_RMS, rel=1e-2)
    assert figures["toggle_mv"] == pytest.approx(12.0, abs=0.3)


@pytest.mark.parametrize("rest, nearer", [(0.65, 0.15), (0.52, 0.12)])
def test_sense_nearer_trip_point_either_side(tmp_path, rest, nearer):
    write_sense(tmp_path, rest=rest)
    figures = run_post("bufsense_post.py", tmp_path)[1]
    assert figures["noise_margin"] == pytest.approx(nearer / NOISE_RMS, rel=1e-2)


def test_sense_rest_outside_the_hysteresis_reads_negative(tmp_path):
    write_sense(tmp_path, rest=0.85)
    figures = run_post("bufsense_post.py", tmp_path)[1]
    assert figures["noise_margin"] == pytest.approx(-0.05 / NOISE_RMS, rel=1e-2)


def test_sense_noise_scales_with_density(tmp_path):
    frequency = np.logspace(3, 10, 351)
    write_sense(tmp_path, noise=2 * NOISE_DENSITY / np.sqrt(1 + (frequency / NOISE_CORNER) ** 2))
    figures = run_post("bufsense_post.py", tmp_path)[1]
    assert figures["noise_uv"] == pytest.approx(2e6 * NOISE_RMS, rel=2e-3)


@pytest.mark.parametrize("threshold", [12e-3, 30e-3])
def test_sense_toggle_amplitude(tmp_path, threshold):
    write_sense(tmp_path, toggle=toggle_record(threshold=threshold, stop=1.5e-6 + threshold / 2.5e3))
    done, figures = run_post("bufsense_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["toggle_mv"] == pytest.approx(threshold * 1e3, abs=0.3)


# A rest level off the middle of the hysteresis flips CLKRAW once at the nearer trip point, and only the
# farther one starts the toggling: the drawn buffer flipped at 22.5 mV and toggled from 27.1 mV.
@pytest.mark.parametrize("upper, lower", [(22e-3, 27e-3), (27e-3, 22e-3)])
def test_sense_toggle_reads_the_farther_trip_point(tmp_path, upper, lower):
    write_sense(tmp_path, toggle=toggle_record(threshold=upper, lower=lower, stop=1.5e-6 + 30e-3 / 2.5e3))
    done, figures = run_post("bufsense_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["toggle_mv"] == pytest.approx(27.0, abs=0.3)


def test_sense_toggle_either_start_state_and_runts(tmp_path):
    write_sense(tmp_path, toggle=toggle_record(start_low=True, runt=5e-3))
    figures = run_post("bufsense_post.py", tmp_path)[1]
    assert figures["toggle_mv"] == pytest.approx(12.0, abs=0.3)


def test_sense_clock_that_never_toggles_fails(tmp_path):
    write_sense(tmp_path, toggle=toggle_record(threshold=50e-3))
    assert_fails(*run_post("bufsense_post.py", tmp_path), "rail-to-rail transitions")


def test_sense_single_flip_is_no_toggle(tmp_path):
    time, xg, clock = toggle_record(threshold=12e-3)
    flipped = np.argmax(clock < VDD / 2)
    write_sense(tmp_path, toggle=(time, xg, np.where(np.arange(len(time)) < flipped, VDD, 0.0)))
    assert_fails(*run_post("bufsense_post.py", tmp_path), "1 rail-to-rail transitions")


def test_sense_half_swings_do_not_toggle(tmp_path):
    time, xg, clock = toggle_record(threshold=12e-3)
    write_sense(tmp_path, toggle=(time, xg, 0.3 + clock / 2))
    assert_fails(*run_post("bufsense_post.py", tmp_path), "rail-to-rail transitions")


@pytest.mark.parametrize("state, good", [(0.0, True), (VDD, True), (0.6, False), (0.2, False)])
def test_sense_schmitt_must_rest_at_a_rail(tmp_path, state, good):
    write_sense(tmp_path, state=state)
    done, figures = run_post("bufsense_post.py", tmp_path)
    if good:
        assert done.returncode == 0, done.stderr
    else:
        assert_fails(done, figures, "between its states")


def test_sense_without_hysteresis_fails(tmp_path):
    write_sense(tmp_path, trips=(0.6, 0.6))
    assert_fails(*run_post("bufsense_post.py", tmp_path), "no hysteresis")


def test_sense_swapped_sweeps_fail(tmp_path):
    write_sense(tmp_path, trips=(TRIP_FALL, TRIP_RISE))
    assert_fails(*run_post("bufsense_post.py", tmp_path), "no hysteresis")


def test_sense_needs_vdd(tmp_path):
    write_sense(tmp_path)
    assert_fails(*run_post("bufsense_post.py", tmp_path, vdd=None), "SIGNOFF_VDD")


def test_sense_nan_noise_fails(tmp_path):
    write_sense(tmp_path)
    shutil.copy(CASES / "bufsense_noise_nan.txt", tmp_path / "sense_noise.txt")
    assert_fails(*run_post("bufsense_post.py", tmp_path), "nan")


@pytest.mark.parametrize("name", ["sense_rest.txt", "sense_noise.txt", "sense_rising.txt",
                                  "sense_falling.txt", "sense_toggle.txt"])
def test_sense_missing_and_garbled_files_fail(tmp_path, name):
    write_sense(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(*run_post("bufsense_post.py", tmp_path), "missing")
    shutil.copy(CASES / "buf_ngspice_error.txt", tmp_path / name)
    assert_fails(*run_post("bufsense_post.py", tmp_path), "garbled")


# DUTY AND CURRENT
def square(time, duty):
    """Steep-edged clock, high where sin(wt) is above cos(pi duty)."""
    excess = np.sin(2 * np.pi * F_DRIVE * time) - math.cos(math.pi * duty)
    return VDD * np.clip(0.5 + 20 * excess, 0, 1)


def write_duty(folder, duties, currents_ua, stop=8e-6, swing=1.0):
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    columns = []
    for duty, current in zip(duties, currents_ua):
        ripple = 1 + 0.5 * np.sin(2 * np.pi * 2 * F_DRIVE * time)
        columns += [time, swing * square(time, duty / 100), time, current * 1e-6 * ripple]
    write(folder / "duty.txt", columns)


@pytest.mark.parametrize("duties, worst", [((47.0, 50.0, 53.5), 53.5), ((46.0, 50.5, 53.0), 46.0),
                                           ((53.5, 50.0, 47.0), 53.5), ((53.0, 50.5, 46.0), 46.0)])
def test_duty_worst_of_three(tmp_path, duties, worst):
    write_duty(tmp_path, duties, (7.0, 6.0, 4.5))
    done, figures = run_post("bufduty_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    for amplitude, duty in zip((350, 400, 600), duties):
        assert figures[f"duty_{amplitude}_pct"] == pytest.approx(duty, abs=0.1)
    assert figures["duty_pct"] == pytest.approx(worst, abs=0.1)


@pytest.mark.parametrize("currents", [(7.0, 6.0, 4.5), (4.5, 6.0, 7.0)])
def test_duty_current_is_the_largest(tmp_path, currents):
    write_duty(tmp_path, (50.0, 50.0, 50.0), currents)
    figures = run_post("bufduty_post.py", tmp_path)[1]
    for amplitude, current in zip((350, 400, 600), currents):
        assert figures[f"idd_{amplitude}_ua"] == pytest.approx(current, abs=0.02)
    assert figures["idd_ua"] == pytest.approx(7.0, abs=0.02)


def test_duty_clock_short_of_the_rails_fails(tmp_path):
    write_duty(tmp_path, (50.0, 50.0, 50.0), (7.0, 6.0, 4.5), swing=0.85)
    assert_fails(*run_post("bufduty_post.py", tmp_path), "not rail to rail")


def test_duty_record_shorter_than_the_window_fails(tmp_path):
    write_duty(tmp_path, (50.0, 50.0, 50.0), (7.0, 6.0, 4.5), stop=6e-6)
    assert_fails(*run_post("bufduty_post.py", tmp_path), "does not span")


def test_duty_needs_vdd(tmp_path):
    write_duty(tmp_path, (50.0, 50.0, 50.0), (7.0, 6.0, 4.5))
    assert_fails(*run_post("bufduty_post.py", tmp_path, vdd=None), "SIGNOFF_VDD")


def test_duty_time_columns_must_agree(tmp_path):
    write_duty(tmp_path, (50.0, 50.0, 50.0), (7.0, 6.0, 4.5))
    data = np.loadtxt(tmp_path / "duty.txt")
    data[200, 8] += 1e-12
    np.savetxt(tmp_path / "duty.txt", data, fmt="%.10e")
    assert_fails(*run_post("bufduty_post.py", tmp_path), "time columns differ")


def test_duty_missing_empty_and_garbled_files_fail(tmp_path):
    assert_fails(*run_post("bufduty_post.py", tmp_path), "missing")
    (tmp_path / "duty.txt").write_text("")
    assert_fails(*run_post("bufduty_post.py", tmp_path), "empty")
    shutil.copy(CASES / "buf_ngspice_error.txt", tmp_path / "duty.txt")
    assert_fails(*run_post("bufduty_post.py", tmp_path), "garbled")
