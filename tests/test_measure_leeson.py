import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from leeson import noise_factor, phase_noise_dbc  # noqa: E402

F0 = 13.56e6


def test_floor_of_a_noiseless_amplifier():
    # 2kT/P_s at 300 K and 1 mW: 8.2839e-18, -170.818 dB
    assert phase_noise_dbc(1.0, 1e-3, F0, 1e4, 1e9, temperature=300) == pytest.approx(-170.818, abs=0.01)


def test_corner_of_the_resonator():
    # at df = f0/(2 Q_L) the close-in term equals the floor: 3.01 dB up
    corner = F0 / (2 * 1e4)
    assert phase_noise_dbc(1.0, 1e-3, F0, 1e4, corner, temperature=300) == pytest.approx(-167.808, abs=0.01)


def test_known_point_at_10_khz():
    # f0/(2 Q_L df) = 0.678: 1 + 0.4597, 1.643 dB over a floor doubled by F = 2
    value = phase_noise_dbc(2.0, 1e-3, F0, 1e3, 1e4, temperature=300)
    assert value == pytest.approx(-170.818 + 3.010 + 1.643, abs=0.01)


def test_close_in_slope_is_20_db_a_decade():
    near = phase_noise_dbc(1.5, 1e-4, F0, 5e3, 1.0, temperature=300)
    far = phase_noise_dbc(1.5, 1e-4, F0, 5e3, 10.0, temperature=300)
    assert near - far == pytest.approx(20.0, abs=0.01)


def test_more_power_and_more_q_lower_the_noise():
    base = phase_noise_dbc(1.5, 1e-4, F0, 5e3, 1e4)
    assert phase_noise_dbc(1.5, 2e-4, F0, 5e3, 1e4) == pytest.approx(base - 3.010, abs=0.01)
    assert phase_noise_dbc(1.5, 1e-4, F0, 1e4, 1e4) < base
    assert phase_noise_dbc(3.0, 1e-4, F0, 5e3, 1e4) == pytest.approx(base + 3.010, abs=0.01)


@pytest.mark.parametrize("arguments", [(0.5, 1e-3, F0, 1e4, 1e4), (1.0, 0.0, F0, 1e4, 1e4),
                                       (1.0, 1e-3, F0, -1e4, 1e4), (1.0, 1e-3, F0, 1e4, 0.0),
                                       (1.0, 1e-3, math.nan, 1e4, 1e4)])
def test_impossible_arguments_fail(arguments):
    with pytest.raises(ValueError):
        phase_noise_dbc(*arguments)


def test_noise_factor_from_densities():
    assert noise_factor(3e-9, 2e-9, density="amplitude") == pytest.approx(2.25)
    assert noise_factor(9e-18, 4e-18, density="power") == pytest.approx(2.25)
    assert noise_factor(2e-9, 2e-9, density="amplitude") == pytest.approx(1.0)


def test_noise_factor_below_one_fails():
    # swapped arguments
    with pytest.raises(ValueError):
        noise_factor(2e-9, 3e-9, density="amplitude")
    with pytest.raises(ValueError):
        noise_factor(3e-9, 0.0, density="amplitude")
    with pytest.raises(ValueError):
        noise_factor(3e-9, 2e-9, density="volts")
