import numpy as np
import pytest

from post_helpers import run_post, write

VDD = 1.2
EN_LOW = 45e-6
EN_HIGH = 50e-6


def run_record(ramp, enl_up=25e-6, clear_delay=20e-6, clk_peak=0.0, clkok_peak=0.0, vddl_top=1.0,
               enl_falls=True, stop=85e-6):
    """VDD ramping from 0, EN on VDD and low from 45 to 50 us, VDDL on VDD while EN is high (up to
    vddl_top of it), ENL high from enl_up and again clear_delay after EN's second rise, CLK and CLKOK
    with one bump each."""
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    supply = VDD * np.clip(time / ramp, 0, 1)
    low = (time >= EN_LOW) & (time < EN_HIGH)
    enable = np.where(low, 0.0, supply)
    vddl = np.where(low, 0.0, vddl_top * supply)
    enl = np.where(time >= enl_up, VDD, 0.0)
    if enl_falls:
        enl = np.where(low | ((time >= EN_HIGH) & (time < EN_HIGH + clear_delay)), 0.0, enl)
    clk = clk_peak * np.exp(-((time - 2e-6) / 0.3e-6) ** 2)
    clkok = clkok_peak * np.exp(-((time - 3e-6) / 0.3e-6) ** 2)
    return time, [supply, enable, vddl, enl, clk, clkok]


def write_run(folder, ramp, **kwargs):
    time, vectors = run_record(float(ramp[:-1]) * 1e-6, **kwargs)
    columns = []
    for vector in vectors:
        columns += [time, vector]
    write(folder / f"powerup_{ramp}.txt", columns)


def post(folder, ten=None, one=None):
    write_run(folder, "10u", **(ten or {}))
    write_run(folder, "1u", **(one or {}))
    return run_post("powerup_post.py", folder)


def assert_fails(done, figures, word):
    assert done.returncode != 0 and not figures
    assert word in done.stderr


# KNOWN FIGURES
def test_known_figures(tmp_path):
    done, figures = post(tmp_path, ten={"enl_up": 25e-6, "clear_delay": 20e-6, "clk_peak": 0.06},
                         one={"enl_up": 17e-6, "clear_delay": 18e-6, "clkok_peak": 0.03})
    assert done.returncode == 0, done.stderr
    # VDDL reaches 90% at 0.9 of the ramp: 9 us and 0.9 us
    assert figures["margin_up_us_10us"] == pytest.approx(16.0, abs=0.02)
    assert figures["margin_up_us_1us"] == pytest.approx(16.1, abs=0.02)
    # VDDL is back within one sample of EN's rise
    assert figures["margin_again_us_10us"] == pytest.approx(20.0, abs=0.02)
    assert figures["clear_delay_us_1us"] == pytest.approx(18.0, abs=0.02)
    assert figures["enl_up_us_1us"] == pytest.approx(17.0, abs=0.02)
    assert figures["clk_peak_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["clkok_peak_pct"] == pytest.approx(2.5, rel=1e-3)
    assert figures["clear_margin_us"] == pytest.approx(16.0, abs=0.02)
    assert figures["clear_delay_us"] == pytest.approx(20.0, abs=0.02)


# WORST OF THE RUNS, IN BOTH ORDERS
@pytest.mark.parametrize("swap", [False, True])
def test_worst_in_either_run(tmp_path, swap):
    high = {"clk_peak": 0.09, "clkok_peak": 0.01, "enl_up": 30e-6, "clear_delay": 15e-6}
    low = {"clk_peak": 0.03, "clkok_peak": 0.06, "enl_up": 12e-6, "clear_delay": 22e-6}
    ten, one = (low, high) if swap else (high, low)
    done, figures = post(tmp_path, ten=ten, one=one)
    assert done.returncode == 0, done.stderr
    assert figures["clk_peak_pct"] == pytest.approx(7.5, rel=1e-3)
    assert figures["clkok_peak_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["clear_delay_us"] == pytest.approx(22.0, abs=0.02)
    # the least margin: ENL 12 us into the 10 us ramp (3 us after VDDL's 90%), or the shortest delay
    expected = 3.0 if swap else 11.1
    assert figures["clear_margin_us"] == pytest.approx(expected, abs=0.02)


def test_margin_after_en_can_be_the_least(tmp_path):
    done, figures = post(tmp_path, ten={"clear_delay": 4e-6}, one={"clear_delay": 6e-6})
    assert done.returncode == 0, done.stderr
    assert figures["clear_margin_us"] == pytest.approx(4.0, abs=0.02)


# ENL BEFORE VDDL: A NEGATIVE MARGIN
def test_clear_released_early_reads_negative(tmp_path):
    done, figures = post(tmp_path, ten={"enl_up": 5e-6})
    assert done.returncode == 0, done.stderr
    assert figures["margin_up_us_10us"] == pytest.approx(-4.0, abs=0.02)
    assert figures["clear_margin_us"] == pytest.approx(-4.0, abs=0.02)


# WHAT MUST FAIL
def test_enl_never_rising_fails(tmp_path):
    done, figures = post(tmp_path, one={"enl_up": 200e-6, "enl_falls": False})
    assert_fails(done, figures, "ENL never rises after the ramp")


def test_enl_never_rising_again_fails(tmp_path):
    done, figures = post(tmp_path, ten={"clear_delay": 60e-6})
    assert_fails(done, figures, "ENL never rises after EN rises again")


def test_vddl_short_of_ninety_percent_fails(tmp_path):
    done, figures = post(tmp_path, ten={"vddl_top": 0.85})
    assert_fails(done, figures, "VDDL never reaches 90%")


def test_enl_not_falling_with_en_fails(tmp_path):
    done, figures = post(tmp_path, one={"enl_falls": False})
    assert_fails(done, figures, "ENL is not low")


def test_short_run_fails(tmp_path):
    done, figures = post(tmp_path, ten={"stop": 80e-6})
    assert_fails(done, figures, "stops at")


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "10u")
    done, figures = run_post("powerup_post.py", tmp_path)
    assert_fails(done, figures, "powerup_1u.txt")


def test_garbled_run_fails(tmp_path):
    post(tmp_path)
    path = tmp_path / "powerup_1u.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done, figures = run_post("powerup_post.py", tmp_path)
    assert done.returncode != 0 and not figures


def test_vdd_of_another_corner_fails(tmp_path):
    post(tmp_path)
    done, figures = run_post("powerup_post.py", tmp_path, vdd="1.08")
    assert_fails(done, figures, "VDD ends at")
