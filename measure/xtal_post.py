"""Ring-down frequency of the crystal and its loads alone, against the loaded series resonance."""

import math
import os

from waveform import frequency, main, midline, read_wrdata, report, run_dir

# CRYSTAL AND LOADS
L1 = 6.9e-3
C1 = 0.02e-12
C0 = 6e-12 + 1e-12  # shunt plus the XG pad
CA = 10e-12
CB = 60e-12 + 1e-12  # XS to ground plus the XS pad
CL = CA * CB / (CA + CB)

F_SERIES = 1 / (2 * math.pi * math.sqrt(L1 * C1))
F_EXPECTED = F_SERIES * (1 + C1 / (2 * (C0 + CL)))


def measure():
    path = os.path.join(run_dir(), "xtal.txt")
    time, data = read_wrdata(path, 1)
    xg = data[:, 0]
    # XG drifts as the kick's charge leaks away
    f = frequency(time, xg, midline(time, xg), min_periods=10)
    report({"f_mhz": f / 1e6, "err_ppm": (f / F_EXPECTED - 1) * 1e6})


if __name__ == "__main__":
    main(measure)
