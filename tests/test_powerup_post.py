import numpy as np
import pytest

from post_helpers import run_post, write

VDD = 1.2
# EN low and high again, the loss of VDD (10 us run only) and the run's end, as in the decks
RUNS = {
    "10u": {"ramp": 10e-6, "en_low": 36e-6, "en_high": 41e-6, "loss": 68e-6, "stop": 93e-6},
    "1u": {"ramp": 1e-6, "en_low": 30e-6, "en_high": 35e-6, "loss": None, "stop": 62e-6},
}


def run_record(ramp, enl_up=25e-6, clear_delay=20e-6, clk_peak=0.0, clkok_peak=0.0, vddl_top=1.0,
               enl_falls=True, stop=None, held=None, loss=True):
    """VDD ramping from 0, EN on VDD and low for 5 us, VDDL on VDD while EN is high (up to vddl_top of it),
    ENL high from enl_up and again clear_delay after EN's second rise, CLK and CLKOK with one bump each; in
    the 10 us run VDD then falls in 1 us, stays off 10 us and returns in 1 us, with ENL low from the fall
    until `held` after VDD is back at 90% (None: to the end)."""
    run = RUNS[ramp]
    stop = stop or run["stop"]
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    supply = VDD * np.clip(time / run["ramp"], 0, 1)
    lost = np.zeros_like(time, dtype=bool)
    if run["loss"] is not None and loss:
        start = run["loss"]
        supply = np.where(time > start, VDD * np.clip(1 - (time - start) / 1e-6, 0, 1), supply)
        supply = np.where(time > start + 11e-6, VDD * np.clip((time - start - 11e-6) / 1e-6, 0, 1), supply)
        lost = time > start
    low = (time >= run["en_low"]) & (time < run["en_high"])
    enable = np.where(low, 0.0, supply)
    vddl = np.where(low, 0.0, vddl_top * supply)
    enl = np.where(time >= enl_up, VDD, 0.0)
    if enl_falls:
        enl = np.where(low | ((time >= run["en_high"]) & (time < run["en_high"] + clear_delay)), 0.0, enl)
    if lost.any():
        back = run["loss"] + 11e-6 + 0.9e-6
        release = np.inf if held is None else back + held
        enl = np.where(lost & (time < release), 0.0, enl)
    clk = clk_peak * np.exp(-((time - 2e-6) / 0.3e-6) ** 2)
    clkok = clkok_peak * np.exp(-((time - 3e-6) / 0.3e-6) ** 2)
    return time, [supply, enable, vddl, enl, clk, clkok]


def post(folder, ramp="10u", vdd="1.2", args=None, **kwargs):
    time, vectors = run_record(ramp, **kwargs)
    columns = []
    for vector in vectors:
        columns += [time, vector]
    write(folder / f"powerup_{ramp}.txt", columns)
    return run_post("powerup_post.py", folder, vdd=vdd, args=[ramp] if args is None else args)


def assert_fails(done, figures, word):
    assert done.returncode != 0 and not figures
    assert word in done.stderr


# KNOWN FIGURES
def test_known_figures_slow_ramp(tmp_path):
    done, figures = post(tmp_path, "10u", enl_up=25e-6, clear_delay=20e-6, clk_peak=0.06, held=12e-6)
    assert done.returncode == 0, done.stderr
    # VDDL reaches 90% at 9 us; VDDL is back within one sample of EN's rise at 41 us
    assert figures["margin_up_us"] == pytest.approx(16.0, abs=0.02)
    assert figures["margin_again_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["clear_margin_us"] == pytest.approx(16.0, abs=0.02)
    assert figures["clear_delay_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["enl_up_us"] == pytest.approx(25.0, abs=0.02)
    # room: EN falls at 36 us, VDD is lost at 68.1 us (90% on the way down)
    assert figures["room_up_us"] == pytest.approx(11.0, abs=0.02)
    assert figures["room_again_us"] == pytest.approx(68.1 - 61.0, abs=0.02)
    assert figures["brownout_low_us"] == pytest.approx(12.0, abs=0.02)
    assert figures["clk_peak_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["clkok_peak_pct"] == pytest.approx(0.0, abs=1e-6)


def test_known_figures_fast_ramp(tmp_path):
    done, figures = post(tmp_path, "1u", enl_up=17e-6, clear_delay=18e-6, clkok_peak=0.03)
    assert done.returncode == 0, done.stderr
    assert figures["margin_up_us"] == pytest.approx(16.1, abs=0.02)
    assert figures["margin_again_us"] == pytest.approx(18.0, abs=0.02)
    assert figures["clear_delay_us"] == pytest.approx(18.0, abs=0.02)
    assert figures["room_up_us"] == pytest.approx(13.0, abs=0.02)
    assert figures["room_again_us"] == pytest.approx(62.0 - 53.0, abs=0.02)
    assert figures["clkok_peak_pct"] == pytest.approx(2.5, rel=1e-3)
    assert "brownout_low_us" not in figures


# THE LESSER MARGIN, EITHER WAY ROUND
@pytest.mark.parametrize("swap", [False, True])
def test_least_margin_in_either_release(tmp_path, swap):
    early, late = (12e-6, 25e-6)
    up, delay = (early, late) if swap else (late, early)
    done, figures = post(tmp_path, "10u", enl_up=up, clear_delay=delay, held=15e-6)
    assert done.returncode == 0, done.stderr
    expected = 3.0 if swap else 12.0
    assert figures["clear_margin_us"] == pytest.approx(expected, abs=0.02)


# ENL BEFORE VDDL: A NEGATIVE MARGIN
def test_clear_released_early_reads_negative(tmp_path):
    done, figures = post(tmp_path, "10u", enl_up=5e-6, held=15e-6)
    assert done.returncode == 0, done.stderr
    assert figures["margin_up_us"] == pytest.approx(-4.0, abs=0.02)
    assert figures["clear_margin_us"] == pytest.approx(-4.0, abs=0.02)


# THE LOSS OF VDD
def test_brownout_still_low_at_the_end_is_a_bound(tmp_path):
    done, figures = post(tmp_path, "10u", held=None)
    assert done.returncode == 0, done.stderr
    # VDD is back at 90% at 79.9 us, the run ends at 93 us
    assert figures["brownout_low_us"] == pytest.approx(13.1, abs=0.02)
    assert "bound" in done.stdout


def test_brownout_short_clear_reads_short(tmp_path):
    done, figures = post(tmp_path, "10u", held=2e-6)
    assert done.returncode == 0, done.stderr
    assert figures["brownout_low_us"] == pytest.approx(2.0, abs=0.02)


def test_brownout_without_clear_reads_zero(tmp_path):
    time_enl_high = {"held": 0.0}
    done, figures = post(tmp_path, "10u", **time_enl_high)
    assert done.returncode == 0, done.stderr
    assert figures["brownout_low_us"] == pytest.approx(0.0, abs=0.02)


def test_brownout_missing_fails(tmp_path):
    done, figures = post(tmp_path, "10u", loss=False)
    assert_fails(done, figures, "VDD is never lost")


# WHAT MUST FAIL
def test_enl_never_rising_fails(tmp_path):
    done, figures = post(tmp_path, "1u", enl_up=200e-6, enl_falls=False)
    assert_fails(done, figures, "ENL never rises after the ramp")


def test_enl_never_rising_again_fails(tmp_path):
    done, figures = post(tmp_path, "1u", clear_delay=60e-6)
    assert_fails(done, figures, "ENL never rises after EN rises again")


def test_enl_rising_again_only_after_the_loss_fails(tmp_path):
    done, figures = post(tmp_path, "10u", clear_delay=40e-6, held=15e-6)
    assert_fails(done, figures, "ENL never rises after EN rises again")


def test_vddl_short_of_ninety_percent_fails(tmp_path):
    done, figures = post(tmp_path, "10u", vddl_top=0.85, held=15e-6)
    assert_fails(done, figures, "VDDL never reaches 90%")


def test_enl_not_falling_with_en_fails(tmp_path):
    done, figures = post(tmp_path, "1u", enl_falls=False)
    assert_fails(done, figures, "ENL is not low")


def test_short_run_fails(tmp_path):
    done, figures = post(tmp_path, "1u", stop=55e-6)
    assert_fails(done, figures, "stops at")


def test_missing_run_fails(tmp_path):
    post(tmp_path, "10u", held=15e-6)
    done, figures = run_post("powerup_post.py", tmp_path, args=["1u"])
    assert_fails(done, figures, "powerup_1u.txt")


def test_unknown_ramp_fails(tmp_path):
    done, figures = post(tmp_path, "1u", args=["5u"])
    assert_fails(done, figures, "usage")


def test_garbled_run_fails(tmp_path):
    post(tmp_path, "1u")
    path = tmp_path / "powerup_1u.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done, figures = run_post("powerup_post.py", tmp_path, args=["1u"])
    assert done.returncode != 0 and not figures


def test_vdd_of_another_corner_fails(tmp_path):
    done, figures = post(tmp_path, "1u", vdd="1.08")
    assert_fails(done, figures, "VDD ends at")
