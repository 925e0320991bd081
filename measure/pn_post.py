"""Phase noise at 10 kHz, an estimate in Leeson's form from the .noise run at rest."""

import math
import os

from leeson import BOLTZMANN, noise_factor, phase_noise_dbc
from waveform import MeasureError, main, read_columns, report, run_dir

F_CARRIER = 13.56e6
OFFSET = 10e3

# CRYSTAL
R1 = 35.0
L1 = 6.9e-3


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        return float(text) + 273.15
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def measure():
    kelvin = temperature()
    noise = read_columns(os.path.join(run_dir(), "pn.txt"), 2, min_rows=1)
    power = read_columns(os.path.join(run_dir(), "pn_power.txt"), 2, min_rows=1)
    if abs(noise[0, 0] / F_CARRIER - 1) > 1e-6:
        raise MeasureError(f"the noise run is at {noise[0, 0]:.6g} Hz, not at the carrier")
    resistor_alone = math.sqrt(4 * BOLTZMANN * kelvin * R1)
    try:
        factor = noise_factor(noise[0, 1], resistor_alone, "amplitude")
        # The crystal's own Q stands for the loaded one, so the close-in term is a floor.
        loaded_q = 2 * math.pi * F_CARRIER * L1 / R1
        estimate = phase_noise_dbc(factor, power[0, 1], F_CARRIER, loaded_q, OFFSET, kelvin)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    report({"noise_factor": factor, "pn10k_dbc": estimate})


if __name__ == "__main__":
    main(measure)
