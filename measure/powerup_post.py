"""CLK and CLKOK on VDD's ramp, and the logic's clear against its supply, over the power-up bench's two runs."""

import os

import numpy as np

from waveform import MeasureError, crossings, main, read_wrdata, report, run_dir, supply_voltage

# one table a ramp: VDD, EN, VDDL, ENL, CLK, CLKOK
RAMPS = ("10u", "1u")
VECTORS = 6
STOP = 85e-6


def first_after(times, start, stop=np.inf):
    """The first time in [start, stop), or None."""
    later = [t for t in times if start <= t < stop]
    return later[0] if later else None


def measure_run(time, data, vdd, label):
    """Figures of one run: the highest CLK and CLKOK in % of VDD, and ENL's rise through VDD/2 against
    VDDL's first reaching 90% of VDD, after the ramp and after EN rises again."""
    supply, enable, vddl, enl, clk, clkok = data.T
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the {label} run stops at {time[-1] * 1e6:.3g} us, before {STOP * 1e6:g} us")
    if abs(supply[-1] - vdd) > 0.01 * vdd:
        raise MeasureError(f"VDD ends at {supply[-1]:.4g} V in the {label} run, not at {vdd:.4g} V")

    falls = crossings(time, enable, vdd / 2, "falling")
    rises = crossings(time, enable, vdd / 2, "rising")
    if len(falls) != 1 or len(rises) != 2 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"EN in the {label} run is not high, low and high again")
    fall, again = falls[0], rises[1]

    vddl_up = first_after(crossings(time, vddl, 0.9 * vdd, "rising"), 0, fall)
    enl_up = first_after(crossings(time, enl, vdd / 2, "rising"), 0, fall)
    vddl_again = first_after(crossings(time, vddl, 0.9 * vdd, "rising"), again)
    enl_again = first_after(crossings(time, enl, vdd / 2, "rising"), again)
    low = (time > fall) & (time <= again)
    if not low.any() or enl[low][-1] > 0.1 * vdd:
        raise MeasureError(f"ENL is not low when EN rises again in the {label} run")
    for name, value in (("VDDL never reaches 90% of VDD after the ramp", vddl_up),
                        ("ENL never rises after the ramp", enl_up),
                        ("VDDL never reaches 90% of VDD after EN rises again", vddl_again),
                        ("ENL never rises after EN rises again", enl_again)):
        if value is None:
            raise MeasureError(f"{name} in the {label} run")

    return {
        f"clk_pct_{label}": 100 * clk.max() / vdd,
        f"clkok_pct_{label}": 100 * clkok.max() / vdd,
        f"enl_up_us_{label}": 1e6 * enl_up,
        f"margin_up_us_{label}": 1e6 * (enl_up - vddl_up),
        f"margin_again_us_{label}": 1e6 * (enl_again - vddl_again),
        f"clear_delay_us_{label}": 1e6 * (enl_again - again),
    }


def worst(runs):
    """The highest CLK and CLKOK, the least margin and the longest clear's delay over the runs."""
    if not runs:
        raise MeasureError("no run to judge")
    return {
        "clk_peak_pct": max(run["clk_pct"] for run in runs),
        "clkok_peak_pct": max(run["clkok_pct"] for run in runs),
        "clear_margin_us": min(min(run["margin_up_us"], run["margin_again_us"]) for run in runs),
        "clear_delay_us": max(run["clear_delay_us"] for run in runs),
    }


def measure():
    vdd = supply_voltage()
    figures = {}
    runs = []
    for ramp in RAMPS:
        label = f"{ramp}s"
        path = os.path.join(run_dir(), f"powerup_{ramp}.txt")
        time, data = read_wrdata(path, VECTORS)
        run = measure_run(time, data, vdd, label)
        figures.update(run)
        runs.append({name[:-len(label) - 1]: value for name, value in run.items()})
    figures.update(worst(runs))
    report(figures)


if __name__ == "__main__":
    main(measure)
