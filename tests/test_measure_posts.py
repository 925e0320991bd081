import math
import sys

import numpy as np
import pytest

from post_helpers import ROOT, run_post, write

sys.path.insert(0, str(ROOT / "measure"))

# CRYSTAL AND ITS LOADS
L1 = 6.9e-3
C1 = 0.02e-12
R1 = 35.0
C_LOAD = 10e-12 * 61e-12 / 71e-12
F_EXPECTED = 1 / (2 * math.pi * math.sqrt(L1 * C1)) * (1 + C1 / (2 * (7e-12 + C_LOAD)))
DECAY_LIMIT = R1 / (4 * L1)
VDD = 1.2



def test_expected_crystal_frequency():
    assert F_EXPECTED == pytest.approx(13.55686e6, rel=1e-6)


# XTAL
def xtal_record(folder, f, drift=-250.0):
    time = np.arange(0, 20e-6, 0.18e-9)
    xg = 0.37 + drift * time + 0.37 * np.exp(-R1 / (2 * L1) * time) * np.sin(2 * np.pi * f * time)
    write(folder / "xtal.txt", [time, xg])


@pytest.mark.parametrize("ppm", [50.0, -20.0])
def test_xtal_known_error(tmp_path, ppm):
    xtal_record(tmp_path, F_EXPECTED * (1 + ppm * 1e-6))
    done, figures = run_post("xtal_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["err_ppm"] == pytest.approx(ppm, abs=0.5)
    assert figures["f_mhz"] == pytest.approx(F_EXPECTED * (1 + ppm * 1e-6) / 1e6, rel=1e-7)
    assert set(figures) == {"err_ppm", "f_mhz"}


# OSC
def osc_record(folder, f=13.5565e6, decay=0.0, duty=0.5, clock=None, span=26e-6, start=0.0,
               step=0.5e-9, spike=None, arm_growth=None, ok_after=15e-6):
    time = start + np.arange(0, span + step / 2, step)
    theta = 2 * np.pi * f * (time - start)
    envelope = np.exp(-decay * (time - start))
    xg = 0.8 + 0.45 * envelope * np.sin(theta)
    xs = 0.5 + 0.3 * envelope * np.sin(theta)
    bufin = 0.6 + 0.5 * envelope * np.sin(theta)
    if clock is None:
        clock = VDD * np.clip(0.5 + 5 * (np.sin(theta) - math.cos(math.pi * duty)), 0, 1)
    if spike is not None:
        at, node, value = spike
        {"xg": xg, "xs": xs, "bufin": bufin}[node][np.argmin(abs(time - at))] = value
    write(folder / "osc.txt", [time, clock, time, xg, time, xs, time, bufin])
    # motional current, a quarter period behind XG, with its own envelope when asked
    arm_envelope = envelope if arm_growth is None else np.exp(arm_growth * (time - start))
    write(folder / "osc_arm.txt", [time, 0.6e-3 * arm_envelope * np.sin(theta - np.pi / 2)])
    clk, clkok = gated_clock(time, clock, ok_after)
    write(folder / "osc_clk.txt", [time, clk, time, clkok])
    return time, theta


def gated_clock(time, clock, ok_after, opens=1):
    """CLKOK rising 2 ns after CLKRAW's first rising edge past ok_after, and CLK passing CLKRAW from the
    `opens`-th low phase after it, as the latch does for opens = 1."""
    high = clock >= VDD / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    rises = rises[time[rises] > ok_after]
    if len(rises) == 0:
        return np.zeros_like(time), np.zeros_like(time)
    ok_time = time[rises[0]] + 2e-9
    clkok = VDD * np.clip((time - ok_time) / 1e-9, 0, 1)
    opening = falls[time[falls] > ok_time][opens - 1]
    return np.where(np.arange(len(time)) >= opening, clock, 0.0), clkok


def test_osc_running(tmp_path):
    osc_record(tmp_path, duty=0.3)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["freq_mhz"] == pytest.approx(13.5565, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(30, abs=0.2)
    assert figures["good_cycles_pct"] == pytest.approx(100)
    assert figures["drift_pct_100us"] == pytest.approx(0, abs=0.01)
    expected = {"xg_top_v": 0.05, "xg_bottom_v": 0.35, "xs_top_v": -0.4, "xs_bottom_v": 0.2,
                "bufin_top_v": -0.1, "bufin_bottom_v": 0.1}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_osc_steady_envelope_has_no_drift(tmp_path):
    osc_record(tmp_path)
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["drift_pct_100us"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("percent", [1.5, -1.0, 20.0])
def test_osc_drift_of_the_motional_current(tmp_path, percent):
    # the envelope changes by `percent` over 100 us; a factor of 2 or a swapped sign misses by far
    osc_record(tmp_path, arm_growth=math.log(1 + percent / 100) / 100e-6)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["drift_pct_100us"] == pytest.approx(percent, rel=0.01, abs=0.01)


def test_osc_drift_reads_the_window_only(tmp_path):
    # a fast decay before the window, as the bias settles, must not enter the figure
    time, _ = osc_record(tmp_path, span=60e-6, start=0.0)
    arm = np.loadtxt(tmp_path / "osc_arm.txt")
    early = time < 20e-6
    arm[early, 1] *= np.exp(-5000 * (time[early] - 20e-6))
    np.savetxt(tmp_path / "osc_arm.txt", arm, fmt="%.10e")
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["drift_pct_100us"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("name, garbled", [("osc_arm.txt", "0 1e-3\n1e-9 oops\n"),
                                           ("osc_clk.txt", "0 0 0 0\n1e-9 1.2 1e-9 nan\n")])
def test_osc_needs_each_record(tmp_path, name, garbled):
    osc_record(tmp_path)
    (tmp_path / name).unlink()
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0 and not figures
    assert "missing" in done.stderr and name in done.stderr
    (tmp_path / name).write_text(garbled)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0 and not figures
    assert "garbled" in done.stderr


@pytest.mark.parametrize("name", ["osc_arm.txt", "osc_clk.txt"])
def test_osc_record_of_another_run_fails(tmp_path, name):
    osc_record(tmp_path)
    data = np.loadtxt(tmp_path / name)
    np.savetxt(tmp_path / name, data[:-10], fmt="%.10e")
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0 and not figures
    assert "not of one run" in done.stderr


def test_osc_oxide_stress_of_the_running_window(tmp_path):
    # XG's top, 1.25 V, is the largest of the node-to-rail and XG-to-XS voltages of the record
    osc_record(tmp_path)
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["oxide_max_v"] == pytest.approx(1.25, abs=1e-3)
    figures = run_post("osc_post.py", tmp_path, vdd="1.32")[1]
    assert figures["oxide_max_v"] == pytest.approx(1.25, abs=1e-3)


@pytest.mark.parametrize("node, value, expected", [
    ("xg", 1.6, 1.6),      # gate against VSS
    ("xg", -0.4, 1.6),     # VDD against the gate
    ("bufin", 1.55, 1.55),
    ("xs", -0.35, 1.55),   # VDD against XS
])
@pytest.mark.parametrize("at", [10.5e-6, 25.5e-6])
def test_osc_oxide_stress_picks_the_largest(tmp_path, node, value, expected, at):
    osc_record(tmp_path, spike=(at, node, value))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["oxide_max_v"] == pytest.approx(expected, abs=1e-6)


def test_osc_oxide_stress_between_gate_and_source():
    # at XG's peak of 1.25 V, XS pulled to -0.28 V puts 1.53 V from gate to source, more than either
    # node sees against a rail
    from osc_post import oxide_stress
    xg = np.array([0.8, 0.35, 1.25])
    xs = np.array([0.5, 0.5, -0.28])
    bufin = np.full(3, 0.6)
    for order in (slice(None), slice(None, None, -1)):
        assert oxide_stress(xg[order], xs[order], bufin, 1.2) == pytest.approx(1.53)
    assert oxide_stress(xg, np.full(3, 0.5), bufin, 1.2) == pytest.approx(1.25)


def test_osc_top_follows_vdd(tmp_path):
    osc_record(tmp_path)
    figures = run_post("osc_post.py", tmp_path, vdd="1.08")[1]
    assert figures["xg_top_v"] == pytest.approx(0.17, abs=1e-3)


@pytest.mark.parametrize("at", [10.5e-6, 25.5e-6])
def test_osc_extremes_at_either_end(tmp_path, at):
    osc_record(tmp_path, spike=(at, "xs", 1.4))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["xs_top_v"] == pytest.approx(0.2, abs=1e-6)
    osc_record(tmp_path, spike=(at, "bufin", -0.25))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["bufin_bottom_v"] == pytest.approx(-0.25, abs=1e-6)


def test_osc_ignores_the_record_before_the_window(tmp_path):
    osc_record(tmp_path, spike=(5e-6, "xg", 1.6))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["xg_top_v"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("factor, good", [(0.8, 100.0), (1.25, 0.0), (-1.0, 100.0)])
def test_osc_envelope_rule_either_side(tmp_path, factor, good):
    osc_record(tmp_path, decay=factor * DECAY_LIMIT)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["good_cycles_pct"] == pytest.approx(good)


def test_osc_dead_amplifier_fails_runs(tmp_path):
    # a ring-down at R1/(2 L1) keeps CLKRAW rail to rail at the crystal's period
    osc_record(tmp_path, decay=R1 / (2 * L1))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["good_cycles_pct"] == 0
    assert figures["freq_mhz"] == pytest.approx(13.5565, rel=1e-6)


def test_osc_clock_off_the_crystal_period(tmp_path):
    time = np.arange(0, 26e-6 + 0.25e-9, 0.5e-9)
    clock = VDD * np.clip(0.5 + 20 * np.sin(2 * np.pi * 13.5565e6 * 1.02 * time), 0, 1)
    osc_record(tmp_path, clock=clock)
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["good_cycles_pct"] == 0
    # the clipped clock's crossings on a 0.5 ns grid read the period to a few ppm over the 16 us window
    assert figures["freq_mhz"] == pytest.approx(13.5565 * 1.02, rel=1e-5)


def test_osc_clock_that_stops_halfway(tmp_path):
    time = np.arange(0, 26e-6 + 0.25e-9, 0.5e-9)
    running = VDD * np.clip(0.5 + 5 * np.sin(2 * np.pi * 13.5565e6 * time), 0, 1)
    osc_record(tmp_path, clock=np.where(time < 18e-6, running, 0.0))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["good_cycles_pct"] == pytest.approx(50, abs=0.5)


def test_osc_clock_that_never_toggles(tmp_path):
    # no CLKRAW edge to count, so CLKOK never rises and the post fails after printing the rest
    time = np.arange(0, 26e-6 + 0.25e-9, 0.5e-9)
    osc_record(tmp_path, clock=np.zeros_like(time))
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0
    assert "CLKOK does not rise" in done.stderr
    assert figures["good_cycles_pct"] == 0
    assert "freq_mhz" not in figures and "duty_pct" not in figures
    assert "clk_lost_edges" not in figures


def test_osc_too_few_crystal_periods_fail(tmp_path):
    osc_record(tmp_path, f=0.2e6)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0 and not figures
    assert "periods" in done.stderr


def test_osc_record_shorter_than_the_window_fails(tmp_path):
    osc_record(tmp_path, span=12e-6)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0 and not figures


def test_osc_needs_vdd(tmp_path):
    osc_record(tmp_path)
    done, figures = run_post("osc_post.py", tmp_path, vdd=None)
    assert done.returncode != 0 and not figures
    assert "SIGNOFF_VDD" in done.stderr


def test_osc_time_columns_must_agree(tmp_path):
    osc_record(tmp_path)
    data = np.loadtxt(tmp_path / "osc.txt")
    data[100, 4] += 1e-12
    np.savetxt(tmp_path / "osc.txt", data, fmt="%.10e")
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0 and not figures


# OSC CLOCK GATE
PERIOD = 1 / 13.5565e6


def rewrite_logic(folder, clk=None, clkok=None):
    data = np.loadtxt(folder / "osc_clk.txt")
    if clk is not None:
        data[:, 1] = clk
    if clkok is not None:
        data[:, 3] = clkok
    np.savetxt(folder / "osc_clk.txt", data, fmt="%.10e")


@pytest.mark.parametrize("duty", [0.3, 0.45, 0.6])
def test_osc_gate_passes_whole_phases(tmp_path, duty):
    osc_record(tmp_path, duty=duty)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["clk_early_edges"] == 0
    assert figures["clk_lost_edges"] == 0
    # the clipped sine's high phase on a 0.5 ns grid
    assert figures["clk_short_pct"] == pytest.approx(100 * duty, abs=1.0)
    assert "CLKOK rises at 15.0" in done.stderr


def test_osc_gate_inverted_clk_reads_the_other_phase(tmp_path):
    time, _ = osc_record(tmp_path, duty=0.3)
    clk = np.loadtxt(tmp_path / "osc_clk.txt")[:, 1]
    open_time = time[np.argmax(clk > VDD / 2)]
    rewrite_logic(tmp_path, clk=np.where(time >= open_time, VDD - clk, 0.0))
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["clk_short_pct"] == pytest.approx(70, abs=1.0)


@pytest.mark.parametrize("opens, lost", [(2, 1), (4, 3)])
def test_osc_gate_opening_late_loses_edges(tmp_path, opens, lost):
    time, _ = osc_record(tmp_path)
    clock = np.loadtxt(tmp_path / "osc.txt")[:, 1]
    clk, clkok = gated_clock(time, clock, 15e-6, opens=opens)
    rewrite_logic(tmp_path, clk=clk, clkok=clkok)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["clk_lost_edges"] == lost
    assert figures["clk_early_edges"] == 0


@pytest.mark.parametrize("early", [1, 3])
def test_osc_gate_edges_while_clkok_is_low(tmp_path, early):
    time, _ = osc_record(tmp_path)
    clock = np.loadtxt(tmp_path / "osc.txt")[:, 1]
    clk = np.loadtxt(tmp_path / "osc_clk.txt")[:, 1]
    # CLK opened in the low phase `early` CLKRAW edges before its first edge after CLKOK
    opening = np.argmax(clk > VDD / 2) - int(round((early + 0.25) * PERIOD / 0.5e-9))
    rewrite_logic(tmp_path, clk=np.where(np.arange(len(time)) >= opening, clock, 0.0))
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["clk_early_edges"] == early
    assert figures["clk_lost_edges"] == 0


def test_osc_gate_extra_clk_edge_reads_negative(tmp_path):
    time, _ = osc_record(tmp_path)
    clk = np.loadtxt(tmp_path / "osc_clk.txt")[:, 1]
    # a 5 ns glitch in a low phase after CLKOK
    at = np.argmax(time > 20e-6)
    low = at + np.argmax(clk[at:] < 0.01)
    clk[low:low + 10] = VDD
    rewrite_logic(tmp_path, clk=clk)
    figures = run_post("osc_post.py", tmp_path)[1]
    assert figures["clk_lost_edges"] == -1
    assert figures["clk_short_pct"] == pytest.approx(100 * 5e-9 / PERIOD, abs=1.0)


@pytest.mark.parametrize("first, second", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_osc_gate_shortest_of_two_cut_pulses(tmp_path, first, second):
    time, _ = osc_record(tmp_path)
    clk = np.loadtxt(tmp_path / "osc_clk.txt")[:, 1]
    for at, width in ((16e-6, first), (22e-6, second)):
        rise = np.nonzero((clk[:-1] < VDD / 2) & (clk[1:] >= VDD / 2) & (time[1:] > at))[0][0] + 1
        cut = rise + int(round(width / 0.5e-9))
        clk[cut:cut + int(round(0.6 * PERIOD / 0.5e-9))] = 0.0
    rewrite_logic(tmp_path, clk=clk)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["clk_short_pct"] == pytest.approx(100 * 10e-9 / PERIOD, abs=0.5)
    assert figures["clk_lost_edges"] == 0


@pytest.mark.parametrize("ok_after, message", [(5e-6, "high from the window's start"),
                                                (10.3e-6, "fewer than 10"), (25.5e-6, "fewer than 10"),
                                                (30e-6, "CLKOK does not rise")])
def test_osc_gate_clkok_outside_the_window_fails(tmp_path, ok_after, message):
    osc_record(tmp_path, ok_after=ok_after)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "clk_short_pct" not in figures and "freq_mhz" in figures


def test_osc_gate_clkok_that_falls_fails(tmp_path):
    time, _ = osc_record(tmp_path)
    clkok = np.loadtxt(tmp_path / "osc_clk.txt")[:, 3]
    clkok[time > 22e-6] = 0.0
    rewrite_logic(tmp_path, clkok=clkok)
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0
    assert "CLKOK falls at 22" in done.stderr


@pytest.mark.parametrize("column", ["clk", "clkok"])
def test_osc_gate_unknown_output_fails(tmp_path, column):
    time, _ = osc_record(tmp_path)
    values = np.loadtxt(tmp_path / "osc_clk.txt")[:, 1 if column == "clk" else 3]
    values[(time > 12e-6) & (time < 12.02e-6)] = VDD / 2
    rewrite_logic(tmp_path, **{column: values})
    done, figures = run_post("osc_post.py", tmp_path)
    assert done.returncode != 0
    assert "unknown or stuck" in done.stderr


# RN
def test_rn_between_sweep_points(tmp_path):
    frequency = np.array([13.50e6, 13.525e6, 13.55e6, 13.575e6, 13.60e6])
    real = np.array([-150.0, -170.0, -200.0, -100.0, -90.0])
    write(tmp_path / "rn.txt", [frequency, real, np.full(5, -700.0)])
    done, figures = run_post("rn_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"rn_ohm": pytest.approx(160.0, abs=1e-6)}


def test_rn_on_a_single_point(tmp_path):
    write(tmp_path / "rn.txt", [np.array([13.56e6]), np.array([-187.5]), np.array([-700.0])])
    figures = run_post("rn_post.py", tmp_path)[1]
    assert figures["rn_ohm"] == pytest.approx(187.5)


def test_rn_positive_resistance_reads_negative(tmp_path):
    frequency = np.linspace(13.5e6, 13.6e6, 5)
    write(tmp_path / "rn.txt", [frequency, np.full(5, 40.0), np.full(5, -700.0)])
    figures = run_post("rn_post.py", tmp_path)[1]
    assert figures["rn_ohm"] == pytest.approx(-40.0)


@pytest.mark.parametrize("low, high", [(13.0e6, 13.5e6), (13.6e6, 14.0e6)])
def test_rn_outside_the_sweep_fails(tmp_path, low, high):
    frequency = np.linspace(low, high, 5)
    write(tmp_path / "rn.txt", [frequency, np.full(5, -200.0), np.full(5, -700.0)])
    done, figures = run_post("rn_post.py", tmp_path)
    assert done.returncode != 0 and not figures
    assert "outside" in done.stderr


# BAD INPUT
GARBLED = {
    "xtal_post.py": ("xtal.txt", "0.0 0.1\n1e-9 oops\n"),
    "osc_post.py": ("osc.txt", "0 1 0 2 0 3 0\n"),
    "rn_post.py": ("rn.txt", "13.5e6 -200\n13.6e6 -190\n"),
}


@pytest.mark.parametrize("script", sorted(GARBLED))
def test_missing_empty_and_garbled_files_fail(tmp_path, script):
    name, text = GARBLED[script]
    done, figures = run_post(script, tmp_path)
    assert done.returncode != 0 and not figures
    assert "missing" in done.stderr
    (tmp_path / name).write_text("")
    done, figures = run_post(script, tmp_path)
    assert done.returncode != 0 and not figures
    assert "empty" in done.stderr
    (tmp_path / name).write_text(text)
    done, figures = run_post(script, tmp_path)
    assert done.returncode != 0 and not figures
    assert "garbled" in done.stderr
