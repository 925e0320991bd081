"""CLK and CLKOK on a VDD ramp, and the logic's clear against its supply, in one power-up run.

Usage: powerup_post.py RAMP, with RAMP 10u (bench powerup) or 1u (bench powerup_fast); the deck writes
powerup_RAMP.txt. Each run ramps VDD from 0 with EN high, then takes EN low and high again; the 10 us run
then loses VDD for 10 us with EN high.
"""

import os
import sys

import numpy as np

from waveform import MeasureError, crossings, main, read_wrdata, report, run_dir, supply_voltage

# one table a run: VDD, EN, VDDL, ENL, CLK, CLKOK
VECTORS = 6
# the run's end, and whether it holds the loss of VDD after the second release
RUNS = {
    "10u": {"stop": 93e-6, "brownout": True},
    "1u": {"stop": 62e-6, "brownout": False},
}


def first_after(times, start, stop=np.inf):
    """The first time in [start, stop), or None."""
    later = [t for t in times if start <= t < stop]
    return later[0] if later else None


def brownout(time, supply, enl, vdd, after, stop):
    """VDD's loss after `after`: the time from VDD's return through 90% to ENL's next rise through VDD/2,
    or to the run's end if ENL stays low (then a bound); zero if ENL is high when VDD returns."""
    lost = first_after(crossings(time, supply, 0.1 * vdd, "falling"), after)
    if lost is None:
        raise MeasureError("VDD never falls below 10% after the second release")
    back = first_after(crossings(time, supply, 0.9 * vdd, "rising"), lost)
    if back is None:
        raise MeasureError("VDD never returns to 90% after its loss")
    if not (enl[(time > lost) & (time <= back)] < vdd / 2).any():
        return 0.0, False
    at_back = np.interp(back, time, enl)
    if at_back >= vdd / 2:
        return 0.0, False
    rise = first_after(crossings(time, enl, vdd / 2, "rising"), back)
    if rise is None:
        return 1e6 * (stop - back), True
    return 1e6 * (rise - back), False


def measure_run(time, data, vdd, ramp):
    """Figures of one run: the highest CLK and CLKOK in % of VDD; ENL's rise through VDD/2 against VDDL's
    first reaching 90% of VDD, after the ramp and after EN rises again; the room between each release and
    the next event, which shows the release fell inside the run; and the loss of VDD where the run has one."""
    setting = RUNS[ramp]
    stop = setting["stop"]
    supply, enable, vddl, enl, clk, clkok = data.T
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the {ramp}s run stops at {time[-1] * 1e6:.4g} us, before {stop * 1e6:g} us")
    if abs(supply[-1] - vdd) > 0.01 * vdd:
        raise MeasureError(f"VDD ends at {supply[-1]:.4g} V in the {ramp}s run, not at {vdd:.4g} V")

    falls = crossings(time, enable, vdd / 2, "falling")
    rises = crossings(time, enable, vdd / 2, "rising")
    if len(rises) < 2 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"EN in the {ramp}s run is not high, low and high again")
    fall, again = falls[0], rises[1]
    # the end of the window for the second release: VDD's loss, or the run's end
    lost = first_after(crossings(time, supply, 0.9 * vdd, "falling"), again)
    if setting["brownout"] and lost is None:
        raise MeasureError(f"VDD is never lost after EN rises again in the {ramp}s run")
    if not setting["brownout"] and (lost is not None or len(falls) != 1 or len(rises) != 2):
        raise MeasureError(f"EN or VDD in the {ramp}s run moves again after EN rises again")
    window_end = lost if setting["brownout"] else time[-1]

    vddl_up = first_after(crossings(time, vddl, 0.9 * vdd, "rising"), 0, fall)
    enl_up = first_after(crossings(time, enl, vdd / 2, "rising"), 0, fall)
    vddl_again = first_after(crossings(time, vddl, 0.9 * vdd, "rising"), again, window_end)
    enl_again = first_after(crossings(time, enl, vdd / 2, "rising"), again, window_end)
    low = (time > fall) & (time <= again)
    if not low.any() or enl[low][-1] > 0.1 * vdd:
        raise MeasureError(f"ENL is not low when EN rises again in the {ramp}s run")
    for name, value in (("VDDL never reaches 90% of VDD after the ramp", vddl_up),
                        ("ENL never rises after the ramp", enl_up),
                        ("VDDL never reaches 90% of VDD after EN rises again", vddl_again),
                        ("ENL never rises after EN rises again", enl_again)):
        if value is None:
            raise MeasureError(f"{name} in the {ramp}s run")

    figures = {
        "clk_peak_pct": 100 * clk.max() / vdd,
        "clkok_peak_pct": 100 * clkok.max() / vdd,
        "enl_up_us": 1e6 * enl_up,
        "margin_up_us": 1e6 * (enl_up - vddl_up),
        "margin_again_us": 1e6 * (enl_again - vddl_again),
        "clear_delay_us": 1e6 * (enl_again - again),
        "room_up_us": 1e6 * (fall - enl_up),
        "room_again_us": 1e6 * (window_end - enl_again),
    }
    figures["clear_margin_us"] = min(figures["margin_up_us"], figures["margin_again_us"])
    if setting["brownout"]:
        held, bound = brownout(time, supply, enl, vdd, enl_again, time[-1])
        figures["brownout_low_us"] = held
        if bound:
            print(f"powerup: ENL was still low when the run ended, {held:.3g} us after VDD returned: "
                  "brownout_low_us is that bound")
    return figures


def measure(ramp):
    vdd = supply_voltage()
    time, data = read_wrdata(os.path.join(run_dir(), f"powerup_{ramp}.txt"), VECTORS)
    report(measure_run(time, data, vdd, ramp))


def ramp_argument(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        raise MeasureError(f"usage: powerup_post.py RAMP, with RAMP one of {', '.join(RUNS)}")
    return argv[1]


if __name__ == "__main__":
    main(lambda: measure(ramp_argument(sys.argv)))
