import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
R1 = 35.0
L1 = 6.9e-3
F0 = 13.56e6


def run_post(folder, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    done = subprocess.run([sys.executable, "measure/pn_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def write(folder, inoise, power, frequency=F0):
    (folder / "pn.txt").write_text(f" {frequency:.8e}  {inoise:.8e}\n")
    (folder / "pn_power.txt").write_text(f" {frequency:.8e}  {power:.8e}\n")


def expected(factor, power, kelvin):
    q = 2 * math.pi * F0 * L1 / R1
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power * (1 + (F0 / (2 * q * 10e3)) ** 2))


@pytest.mark.parametrize("factor", [2.0, 8.0])
def test_known_noise_factor(tmp_path, factor):
    kelvin = 300.15
    write(tmp_path, math.sqrt(factor * 4 * BOLTZMANN * kelvin * R1), 12.6e-6)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["noise_factor"] == pytest.approx(factor, rel=1e-6)
    assert figures["pn10k_dbc"] == pytest.approx(expected(factor, 12.6e-6, kelvin), abs=0.01)


def test_more_power_lowers_the_estimate(tmp_path):
    inoise = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * R1)
    write(tmp_path, inoise, 1e-6)
    _, low_power = run_post(tmp_path)
    write(tmp_path, inoise, 4e-6)
    _, high_power = run_post(tmp_path)
    assert low_power["pn10k_dbc"] - high_power["pn10k_dbc"] == pytest.approx(6.02, abs=0.01)


def test_noise_below_the_resistor_fails(tmp_path):
    write(tmp_path, 0.5 * math.sqrt(4 * BOLTZMANN * 300.15 * R1), 12.6e-6)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "pn10k_dbc" not in figures


def test_wrong_frequency_fails(tmp_path):
    write(tmp_path, 1e-9, 12.6e-6, frequency=1e6)
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "carrier" in done.stderr


def test_missing_and_garbled_inputs_fail(tmp_path):
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "pn.txt").write_text("13.56e6 noise\n")
    (tmp_path / "pn_power.txt").write_text("13.56e6 1e-5\n")
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "garbled" in done.stderr
    write(tmp_path, 1e-9, 12.6e-6)
    done, _ = run_post(tmp_path, temp="warm")
    assert done.returncode != 0
