"""Leeson's phase noise estimate and the noise factor from .noise densities."""

import math

BOLTZMANN = 1.380649e-23


def phase_noise_dbc(noise_factor, signal_power, f0, loaded_q, offset, temperature=300.15):
    """L(df) = 10 log10(2 F k T / P_s (1 + (f0 / (2 Q_L df))^2)) in dBc/Hz.

    signal_power is the power in the resonator's loss (W), f0 and offset in Hz, temperature in K.
    """
    for name, value in (("signal_power", signal_power), ("f0", f0), ("loaded_q", loaded_q),
                        ("offset", offset), ("temperature", temperature)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    if not (math.isfinite(noise_factor) and noise_factor >= 1):
        raise ValueError(f"a noise factor is at least 1, not {noise_factor!r}")
    floor = 2 * noise_factor * BOLTZMANN * temperature / signal_power
    return 10 * math.log10(floor * (1 + (f0 / (2 * loaded_q * offset)) ** 2))


def noise_factor(total, resistor_alone, density):
    """F = total noise at XG over the noise R1 alone gives there.

    density is "amplitude" for V/sqrt(Hz), as ngspice's onoise_spectrum, or "power" for V^2/Hz.
    """
    for name, value in (("total", total), ("resistor_alone", resistor_alone)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    if density == "amplitude":
        ratio = (total / resistor_alone) ** 2
    elif density == "power":
        ratio = total / resistor_alone
    else:
        raise ValueError(f"density must be 'amplitude' or 'power', not {density!r}")
    if ratio < 1:
        raise ValueError(f"total noise {total!r} is below R1's alone {resistor_alone!r}")
    return ratio
