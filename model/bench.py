"""The model bench: transistor runs of the macro, the fit of model/marxo_amp.va, and the model against them.

Run by signoff as a command bench at one corner; prints `name = number` and exits non-zero on any failure.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from bufsense_post import toggle_amplitude  # noqa: E402
from waveform import MeasureError  # noqa: E402

DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "marxo_amp.osdi"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RTL = ROOT / "rtl" / "marxo_ctl.sv"
LOGIC = [DECKS / "marxo_ctl_replay.sv", RTL,
         KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v", KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]
EDGES_PARAMETER = re.compile(r"parameter\s+int\s+EDGES\s*=\s*(\d+)")
VCD_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
LOGIC_AGREEMENT = 10e-9  # the deck's count against the logic's CLKOK: the digital models' delays, s
F_CARRIER = 13.56e6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# SWEEPS
SOURCE_STEP = 0.03     # XS step between the two gate sweeps, V
DRAIN_STEP = 0.02      # VDD step of sweep_transistors.sp, V
CLAMP_TEST_V = 0.05    # XG above VSS where the clamp's resistance is read, V
PUMP_TEST_V = 0.1      # XG above VSS where the pump's fall is read, V
ENABLE_STEP = 3e-6     # EN's rise in enable_transistors.sp, s
BIAS_SEARCH = (1e-9, 1e-4)  # bounds of the divider's time constant, s
BIAS_TOLERANCE = 1e-4      # the divider's time constant is searched to this share of itself

# KICK
# EN rises at KICK_STEP from power-down in the kick decks, enable_model.sp and the start-up. The EN step rings the
# crystal up before it grows: its motional current KICK_AT after EN (and KICK_EARLY, for the record) is read as
# sqrt 2 times its RMS over KICK_PERIODS periods centred there, on the transistors and on the model alike.
KICK_STEP = 100e-9
KICK_AT = 20e-6
KICK_EARLY = 5e-6
KICK_PERIODS = 27

# GROWTH WINDOW
# The kick at t = 0 starts the arm with the bias at rest; the window begins once the load network's own
# transients are gone and is cut in two halves, whose rates show that it has settled.
GROWTH_START = 10e-6
GROWTH_STOP = 60e-6

# START-UP
START_CURRENT = 1e-9    # motional current at EN's rise, A
# The run ends at CLKOK, or at STARTUP_END, just past clkok_time's limit of 3 ms. A run that ends there without
# CLKOK prints its end as t_clkok_ms, a bound below EN to CLKOK that fails the row, and says so.
STARTUP_END = 3.05e-3
STARTUP_FIGURES = ["t_clkok_ms", "t_edge10_ms", "im_clkok_ua", "xg_clkok_mv"]
MEAS_ROUNDING = 1e-6   # share of a figure that meas's seven printed digits may add

# RUNNING AMPLITUDE
# Seeds on either side of the running motional current (0.26 and 0.78 V on XG), then the zero of the growth
# on a straight line in 1/A, as osc finds it on the transistors. The window starts once the gate bias has
# followed the seeded swing through Rg; the search stops at a drift of 0.1% of the envelope per 100 us.
RUNNING_SEEDS = (0.35e-3, 1.05e-3)
RUNNING_WINDOW = (20e-6, 40e-6)
RUNNING_TAIL = 2e-6     # XG's amplitude is read over the window's last 2 us
RUNNING_RUNS = 8
RUNNING_DRIFT = 10.0    # growth, 1/s

PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
# A failed gmin stepping is a warning only when another stepping then completes; the transient operating
# point that ngspice falls back on after the last one fails can leave the buffer's latches metastable.
FAILURES = re.compile(r"(^error|timestep too small|doanalyses|simulation\(s\) aborted|no such vector|"
                      r"cannot open|could not find|unknown|not found|singular matrix|source stepping failed|"
                      r"transient op started)", re.IGNORECASE)

# The power-down sweeps start from EN low, where the buffer is off and holds no latch, so an operating point
# found only by the transient fallback is sound there.
TRANSIENT_OP = re.compile(r"(source stepping failed|transient op started)", re.IGNORECASE)


class BenchError(Exception):
    """A run or a figure of the bench that failed."""


# DECKS
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def prepare(template, params=None, model_card=None, transistors=True):
    """The deck to run: the template with absolute paths, the corner's header (and the netlist of the macro for
    transistor decks) in place of its own cell includes, its .param lines and model card replaced."""
    lines = template.read_text(encoding="utf-8").splitlines()
    head = [lines[0], f".include {environment('SIGNOFF_HEADER')}"]
    if transistors:
        head.append(f".include {STDCELLS}")
        head.append(f".include {environment('SIGNOFF_NETLIST')}")
    params = dict(params or {})
    body = []
    replaced_card = False
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = (template.parent / words[1]).resolve()
            if target.parent.name == "cells":
                continue
            line = f".include {target}"
        elif words[:1] == ["pre_osdi"]:
            line = f"pre_osdi {(template.parent / words[1]).resolve()}"
        elif words[:1] == [".param"]:
            pairs = dict(word.split("=", 1) for word in words[1:])
            for name in list(pairs):
                if name in params:
                    pairs[name] = repr(float(params.pop(name)))
            line = ".param " + " ".join(f"{name}={value}" for name, value in pairs.items())
        elif words[:2] == [".model", "amp"] and model_card is not None:
            line = model_card
            replaced_card = True
        body.append(line)
    if params:
        raise BenchError(f"{template.name} has no .param for {', '.join(params)}")
    if model_card is not None and not replaced_card:
        raise BenchError(f"{template.name} has no .model amp line")
    return "\n".join(head + body) + "\n"


def run_deck(folder, name, text, expect, fallback=False):
    """Run one deck in batch mode and read the figures it prints; any error or missing figure fails."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text, encoding="utf-8")
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(encoding="utf-8", errors="replace")
    check_log(output, f"{name} (see {log})", fallback)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {done.returncode} (see {log})")
    return read_printed(output, expect, name)


def check_log(output, name="log", fallback=False):
    """Fail on any line of a failed run. A run that a `stop when` interrupts reports the pause on the next
    line, with the last message of its operating point when that needed stepping, so that line is let pass.
    With fallback, an operating point that only ngspice's transient one found is let pass too, provided that
    every one of them finished."""
    previous = ""
    for line in output.splitlines():
        if fallback and TRANSIENT_OP.search(line):
            continue
        if FAILURES.search(line) and "condition met" not in previous:
            raise BenchError(f"{name}: {line.strip()}")
        if line.strip():
            previous = line
    if fallback and output.count("Transient op started") != output.count("Transient op finished successfully"):
        raise BenchError(f"{name}: a transient operating point did not finish")


def read_printed(output, expect, name="log"):
    """The values printed as `name = number` for each expected name, each exactly once and finite."""
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in expect:
            continue
        key, raw = match.groups()
        if key in found:
            raise BenchError(f"{name}: {key} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"{name}: {key} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {key} is not finite")
        found[key] = value
    missing = [key for key in expect if key not in found]
    if missing:
        raise BenchError(f"{name}: missing {', '.join(missing)}")
    return found


def read_table(path, columns, min_rows=10):
    """Numeric table of wrdata, `columns` wide, every value finite."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < min_rows:
        raise BenchError(f"garbled {path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"garbled {path}: nan or inf")
    return data


def read_runs(path, vectors, min_rows=10):
    """Table of wrdata with `vectors` vectors, each behind a time column of its own; the time columns must
    all be the same."""
    data = read_table(path, 2 * vectors, min_rows)
    if any(not np.array_equal(data[:, column], data[:, 0]) for column in range(2, 2 * vectors, 2)):
        raise BenchError(f"{path.name}: the time columns differ")
    return data


# FIT
def fit_parameters(folder, pins, sweep, vdd, ut):
    """Every parameter of marxo_amp from the pin run and the sweeps."""
    xg0, xs0 = pins["xg_free_v"], pins["xs_free_v"]
    w = 2 * math.pi * F_CARRIER
    y = np.array([[pins["y11_re"] + 1j * pins["y11_im"], pins["y12_re"] + 1j * pins["y12_im"]],
                  [pins["y21_re"] + 1j * pins["y21_im"], pins["y22_re"] + 1j * pins["y22_im"]]])

    # tail: the source at XS takes the tail's current with T1 off
    tail = read_table(folder / "sweep_tail.txt", 2)
    v_tail, i_tail = tail[:, 0], -tail[:, 1]
    itail, gtail, vsat = fit.fit_tail(v_tail, i_tail, xs0)

    # T1: tail current less what the source at XS takes
    gate = read_table(folder / "sweep_gate.txt", 4)
    gate_step = read_table(folder / "sweep_gate_step.txt", 2)
    vg = gate[:, 0]
    if not np.array_equal(gate_step[:, 0], vg) or not np.array_equal(gate[:, 2], vg):
        raise BenchError("the gate sweeps differ in their points")
    tail_at = float(np.interp(xs0, v_tail, i_tail))
    tail_at_step = float(np.interp(xs0 + SOURCE_STEP, v_tail, i_tail))
    i_t1 = gate[:, 1] + tail_at
    i_t1_step = gate_step[:, 1] + tail_at_step

    # output conductance from the drain step, then forward currents
    gds = (sweep["ixs_at_vdd_step"] - sweep["ixs_at_vdd"]) / DRAIN_STEP
    i_op = sweep["ixs_at_vdd"] + tail_at
    lam = fit.drain_lambda(i_op, gds, vdd - xs0)
    forward = i_t1 / (1 + lam * (vdd - xs0))
    forward_step = i_t1_step / (1 + lam * (vdd - xs0 - SOURCE_STEP))
    centre = i_op / (1 + lam * (vdd - xs0))
    rising = forward > centre / 100
    n = fit.slope_factor(vg[rising], forward[rising], forward_step[rising], SOURCE_STEP, centre)
    ispec, v0, residual = fit.fit_ekv(vg[rising], forward[rising], xs0, n, ut, centre)
    spread = fit.ekv_error(vg[rising], forward[rising], xs0, ispec, v0, n, ut, centre, 10)

    # gate bias: the source at XG takes the divider's current through Rg
    kdiv, rg = fit.fit_bias(vg, -gate[:, 3], xg0, vdd)

    # enable and the clamp in power-down
    enable = read_table(folder / "sweep_enable.txt", 2)
    ven, venwidth = fit.fit_enable(enable[:, 0], enable[:, 1])
    clamp = read_table(folder / "sweep_clamp.txt", 2)
    rclamp = fit.fit_clamp(clamp[::-1, 0], -clamp[::-1, 1], CLAMP_TEST_V)

    # capacitances at the operating point
    cgs, cgd, rgd, csb = fit.capacitances(y, w, 1 / rg)

    params = {"ispec": ispec, "v0": v0, "n": n, "lambda": lam, "cgs": cgs, "cgd": cgd, "rgd": rgd, "csb": csb,
              "itail": itail, "gtail": gtail, "vs0": xs0, "vsat": vsat, "kdiv": kdiv, "rg": rg,
              "ven": ven, "venwidth": venwidth}
    checks = {
        "t1_id_ua": i_op * 1e6,
        "t1_gm_ac_ms": -y[1, 0].real * 1e3,
        "t1_gm_model_ms": float(fit.ekv_gm(xg0, xs0, ispec, v0, n, ut)) * (1 + lam * (vdd - xs0)) * 1e3,
        "fit_residual_mv": residual * 1e3,
        "t1_decade_err_pct": spread,
        "rclamp_ohm": rclamp,
    }
    return params, checks


def buffer_toggle(folder, xg0, vdd):
    """Smallest 13.56 MHz amplitude at XG that toggles CLKRAW, on the macro's own buffer."""
    run_deck(folder, "toggle_transistors", prepare(DECKS / "toggle_transistors.sp", {"xg0": xg0}), [])
    data = read_runs(folder / "toggle.txt", 2, min_rows=1000)
    try:
        return toggle_amplitude(data[:, 0], data[:, 1], data[:, 3], vdd)
    except MeasureError as error:
        raise BenchError(f"toggle: {error}") from None


def compile_logic(folder):
    """marxo_ctl with its replay testbench, compiled into the run folder."""
    for source in LOGIC:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    command = ["iverilog", "-g2012", "-s", "marxo_ctl_replay", "-o", str(folder / "marxo_ctl.vvp")]
    done = subprocess.run(command + [str(source) for source in LOGIC], capture_output=True, text=True)
    (folder / "marxo_ctl.compile.log").write_text(done.stdout + done.stderr, encoding="utf-8")
    if done.returncode != 0:
        raise BenchError(f"iverilog exit status {done.returncode} (see {folder / 'marxo_ctl.compile.log'})")


def logic_edges(path=RTL):
    """The count of marxo_ctl, its parameter EDGES as the RTL sets it."""
    found = EDGES_PARAMETER.findall(path.read_text(encoding="utf-8"))
    if len(found) != 1:
        raise BenchError(f"{path.name}: {len(found)} defaults of EDGES, not one")
    return int(found[0])


def read_vcd(text, names):
    """The levels of one-bit signals from eprvcd's file, as a list of (time in s, levels in the order of names)
    after each time stamp, from the initial one on. An unknown level, a missing signal or a garbled line fails."""
    header, marker, body = text.partition("$enddefinitions $end")
    if not marker:
        raise BenchError("VCD: no end of definitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", header)
    if not scale:
        raise BenchError("VCD: no time scale")
    unit = int(scale.group(1)) * VCD_UNITS[scale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", header):
        codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise BenchError(f"VCD: no signal {', '.join(missing)}")
    index = {code: names.index(name) for code, name in codes.items() if name in names}
    levels = [None] * len(names)
    events = []
    time = 0.0
    for word in body.split():
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise BenchError(f"VCD: garbled time {word!r}")
            stamp = int(word[1:]) * unit
            if stamp < time:
                raise BenchError("VCD: time runs backwards")
            if stamp > time:
                events.append((time, tuple(levels)))
                time = stamp
            continue
        level, code = word[0], word[1:]
        if level not in "01" or code not in codes:
            raise BenchError(f"VCD: garbled or unknown value {word!r}")
        if code in index:
            levels[index[code]] = int(level)
    events.append((time, tuple(levels)))
    if any(level is None for level in events[0][1]):
        raise BenchError("VCD: a signal has no initial level")
    return events


def run_logic(folder, events):
    """marxo_ctl replayed on the start-up's EN and CLKRAW: CLKOK's first rise (s), or None when it stays low.
    The events after the initial levels, which must be low, are written for the testbench."""
    if events[0][1] != (0, 0):
        raise BenchError(f"the start-up's EN and CLKRAW start at {events[0][1]}, not low")
    lines = [f"{time * 1e9:.3f} {en} {clkraw}\n" for time, (en, clkraw) in events[1:]]
    (folder / "start_events.txt").write_text("".join(lines), encoding="utf-8")
    done = subprocess.run(["vvp", "-n", "marxo_ctl.vvp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "marxo_ctl.log").write_text(output, encoding="utf-8")
    if done.returncode != 0 or "FATAL" in output:
        raise BenchError(f"vvp exit status {done.returncode} (see {folder / 'marxo_ctl.log'})")
    found = read_printed(output, ["replay_events", "clkok_end"], "marxo_ctl")
    if found["replay_events"] != len(lines):
        raise BenchError(f"marxo_ctl replayed {found['replay_events']:.0f} of {len(lines)} events")
    rises = re.findall(r"^t_clkok_ns = (\S+)$", output, re.MULTILINE)
    if found["clkok_end"] not in (0, 1) or len(rises) > 1 or (len(rises) == 1) != (found["clkok_end"] == 1):
        raise BenchError(f"marxo_ctl: CLKOK rose {len(rises)} times and ends at {found['clkok_end']:.4g}")
    return float(rises[0]) * 1e-9 if rises else None


def model_card(params):
    return ".model amp marxo_amp " + " ".join(f"{name}={value:.9g}" for name, value in params.items())


def fit_enable_times(folder, params, xg0, xs0, kick, vdd, ut):
    """The tail's, the pump's and the clamp's times after EN rises from the pinned transistor run, then the
    divider's time constant that gives the model XG's rise from power-down of the transistors' kick run: the time
    to 1 - 1/e of its way to XG's running bias."""
    run_deck(folder, "enable_transistors",
             prepare(DECKS / "enable_transistors.sp", {"xg0": xg0, "xs0": xs0, "pumptest": PUMP_TEST_V}), [])
    data = read_runs(folder / "enable_transistors.txt", 3, min_rows=300)
    time = data[:, 0]
    times = {"tautail": fit.settle_time(time, data[:, 1], ENABLE_STEP)}
    times["ipump"], times["vppump"], times["tpump"] = fit.fit_pump(
        time, data[:, 3], data[:, 5], PUMP_TEST_V, ENABLE_STEP, ut)
    # The pin at PUMP_TEST_V takes the clamp's current less the pump's, which is on from EN's rise until its
    # window closes: its highest, with the clamp let go, is the pump's.
    held = data[:, 5]
    pump_on = float(np.max(held[time > ENABLE_STEP]))
    clamp = np.where(time > ENABLE_STEP, pump_on, 0.0) - held
    times["tauclamp"], times["vtclamp"], times["iclamp"], clamp_error = fit.fit_clamp_release(
        time, clamp, ENABLE_STEP, PUMP_TEST_V, vdd, ut, params["n"])
    checks = {
        "clamp_release_err_pct": 100 * clamp_error,
        # the fitted clamp at full gate against the power-down sweep's chord
        "rclamp_model_ohm": CLAMP_TEST_V / float(fit.clamp_current(CLAMP_TEST_V, vdd, times["iclamp"],
                                                                   times["vtclamp"], params["n"], ut)),
    }

    kick_time, kick_xg = kick[:, 0], kick[:, 3]
    start = float(np.interp(KICK_STEP, kick_time, kick_xg))
    level = start + (1 - math.exp(-1)) * (xg0 - start)
    target = fit.reach_time(kick_time, kick_xg, KICK_STEP, level)
    if not math.isfinite(target):
        raise BenchError(f"XG never rises to {level:.4g} V in the transistors' kick run")

    def rise(taubias):
        trial = {**params, **times, "taubias": taubias}
        run_deck(folder, "enable_model",
                 prepare(DECKS / "enable_model.sp", model_card=model_card(trial), transistors=False), [])
        model = read_table(folder / "enable_model.txt", 4, min_rows=100)
        return fit.reach_time(model[:, 0], model[:, 1], KICK_STEP, level)

    # The model's other parts (the clamp, the pump, the tail through C_gs and Ca) may already raise XG as slowly
    # as the transistors do with the divider at once: the divider then follows EN at the search's shortest.
    low, high = BIAS_SEARCH
    fastest = rise(low)
    if not target <= rise(high):
        raise BenchError(f"no divider time constant up to {high:.3g} s gives XG's rise of {target * 1e6:.4g} us")
    if fastest >= target:
        high = low
    while high / low > 1 + BIAS_TOLERANCE:
        middle = math.sqrt(low * high)
        if rise(middle) < target:
            low = middle
        else:
            high = middle
    times["taubias"] = math.sqrt(low * high)

    # the model's XG against the transistors' from EN's rise on, at the fitted time constants
    checks["xg_rise_us"] = target * 1e6
    checks["xg_rise_model_us"] = rise(times["taubias"]) * 1e6
    model = read_table(folder / "enable_model.txt", 4, min_rows=100)
    after = kick_time >= KICK_STEP
    follow = float(np.max(np.abs(np.interp(kick_time[after], model[:, 0], model[:, 1]) - kick_xg[after])))
    checks["xg_enable_err_mv"] = follow * 1e3
    return times, checks


def kick_current(data, after):
    """The crystal's motional current `after` EN's rise, from a kick run's table."""
    return fit.envelope_at(data[:, 0], data[:, 1], KICK_STEP + after, F_CARRIER, KICK_PERIODS)


def read_startup(output, run_end):
    """The start-up's figures from its log, and whether EN to CLKOK is a bound. When CLKOK rose, its time and
    the rest; when it did not, the run must have reached its end, which is then a bound below EN to CLKOK. Any
    other record fails."""
    head = read_printed(output, ["t_run_ms", "clkok_rose"], "startup_model")
    if head["clkok_rose"] == 1:
        figures = read_printed(output, STARTUP_FIGURES, "startup_model")
        # meas prints CLKOK's time to seven digits, which may round it past the run's end where CLKOK ends it
        if not 0 < figures["t_clkok_ms"] <= head["t_run_ms"] * (1 + MEAS_ROUNDING):
            raise BenchError(f"startup_model: CLKOK at {figures['t_clkok_ms']:.4g} ms lies outside the run's "
                             f"{head['t_run_ms']:.4g} ms")
        return figures, False
    if head["clkok_rose"] != 0:
        raise BenchError(f"startup_model: clkok_rose is {head['clkok_rose']:.4g}, neither 0 nor 1")
    if head["t_run_ms"] < run_end * 1e3 * (1 - 1e-6):
        raise BenchError(f"startup_model: the run stopped at {head['t_run_ms']:.4g} ms without CLKOK, short of "
                         f"its end at {run_end * 1e3:.4g} ms")
    return {"t_clkok_ms": head["t_run_ms"]}, True


def running_point(folder, card, crystal, seed):
    """The model's envelope, its growth and XG's amplitude over the window, from a seeded motional current."""
    run_deck(folder, "running_model",
             prepare(DECKS / "running_model.sp", {"seed": seed}, model_card=card, transistors=False), [])
    data = read_runs(folder / "running.txt", 4, min_rows=1000)
    time = data[:, 0]
    inductance, capacitance = crystal["l1_h"], crystal["c1_f"]
    arm_voltage = data[:, 3] - data[:, 5]
    rate, _, _ = fit.growth_rate(time, data[:, 1], arm_voltage, arm_voltage[0], inductance, capacitance,
                                 *RUNNING_WINDOW)
    window = (time >= RUNNING_WINDOW[0]) & (time <= RUNNING_WINDOW[1])
    energy = fit.arm_energy(data[window, 1], arm_voltage[window], arm_voltage[0], inductance, capacitance)
    envelope = math.sqrt(float(np.mean(energy)) / inductance)
    last = time >= RUNNING_WINDOW[1] - RUNNING_TAIL
    xg_amplitude = float(np.max(data[last, 7]) - np.min(data[last, 7])) / 2
    return {"seed": seed, "envelope": envelope, "growth": rate, "xg": xg_amplitude}


def running_amplitude(folder, card, crystal):
    """The model's running point: the motional current where the envelope neither grows nor decays."""
    low, high = (running_point(folder, card, crystal, seed) for seed in RUNNING_SEEDS)
    points = [low, high]
    # an amplifier far from the design's, as a planted fault makes, may run outside the seeds
    while low["growth"] <= 0 and len(points) < RUNNING_RUNS:
        low = running_point(folder, card, crystal, low["seed"] / 3)
        points.append(low)
    while high["growth"] >= 0 and len(points) < RUNNING_RUNS:
        high = running_point(folder, card, crystal, high["seed"] * 3)
        points.append(high)
    if not low["growth"] > 0 > high["growth"]:
        raise BenchError(f"the envelope does not change sign from {low['seed']:.3g} to {high['seed']:.3g} A: "
                         f"growth {low['growth']:.4g} and {high['growth']:.4g} per second")
    try:
        for _ in range(RUNNING_RUNS - len(points)):
            best = min(points, key=lambda point: abs(point["growth"]))
            if abs(best["growth"]) <= RUNNING_DRIFT:
                return best
            seed = 1 / fit.zero_in_inverse(points)
            points.append(running_point(folder, card, crystal, seed))
    except fit.FitError as error:
        raise BenchError(f"running amplitude: {error}") from None
    best = min(points, key=lambda point: abs(point["growth"]))
    if abs(best["growth"]) > RUNNING_DRIFT:
        raise BenchError(f"no running amplitude within {RUNNING_RUNS} runs: growth {best['growth']:.4g} per "
                         f"second at {best['envelope']:.4g} A")
    return best


# BENCH
def run_bench(folder):
    """Every figure of the bench, and the lines that say how to read them."""
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    ut = BOLTZMANN * (temp + 273.15) / CHARGE
    if not OSDI.is_file():
        raise BenchError(f"missing {OSDI}: run make build")
    notes = []

    # TRANSISTORS
    rn_tr = run_deck(folder, "rn_transistors", prepare(DECKS / "rn_transistors.sp"),
                     ["xg_op_v", "xs_op_v", "rn_transistors_ohm"])
    pins = run_deck(folder, "pins_transistors", prepare(DECKS / "pins_transistors.sp"),
                    ["xg_free_v", "xs_free_v", "y11_re", "y11_im", "y12_re", "y12_im",
                     "y21_re", "y21_im", "y22_re", "y22_im"])
    sweep = run_deck(folder, "sweep_transistors",
                     prepare(DECKS / "sweep_transistors.sp",
                             {"xg0": pins["xg_free_v"], "xs0": pins["xs_free_v"], "step": SOURCE_STEP}),
                     ["ixs_at_vdd", "ixs_at_vdd_step"])
    run_deck(folder, "sweep_powerdown",
             prepare(DECKS / "sweep_powerdown.sp", {"xg0": pins["xg_free_v"], "xs0": pins["xs_free_v"]}), [],
             fallback=True)
    # The kick starts from EN low, as the power-down sweeps do, so a transient operating point passes there too
    # (ss_cold needs it).
    run_deck(folder, "kick_transistors", prepare(DECKS / "kick_transistors.sp"), [], fallback=True)
    kick_tr = read_runs(folder / "kick_transistors.txt", 3, min_rows=1000)

    # FIT
    try:
        params, checks = fit_parameters(folder, pins, sweep, vdd, ut)
    except fit.FitError as error:
        raise BenchError(f"fit: {error}") from None
    try:
        times, enable_checks = fit_enable_times(
            folder, params, pins["xg_free_v"], pins["xs_free_v"], kick_tr, vdd, ut)
    except fit.FitError as error:
        raise BenchError(f"enable fit: {error}") from None
    params.update(times)
    checks.update(enable_checks)
    card = model_card(params)
    (folder / "marxo_amp.model").write_text(card + "\n", encoding="utf-8")

    # MODEL
    rn_va = run_deck(folder, "rn_model", prepare(DECKS / "rn_model.sp", model_card=card, transistors=False),
                     ["xg_model_v", "xs_model_v", "rn_model_ohm"])
    crystal = run_deck(folder, "growth_model", prepare(DECKS / "growth_model.sp", model_card=card, transistors=False),
                       ["l1_h", "c1_f", "r1_ohm"])
    growth = read_runs(folder / "growth.txt", 4, min_rows=1000)
    run_deck(folder, "kick_model", prepare(DECKS / "kick_model.sp", model_card=card, transistors=False), [])
    kick_va = read_runs(folder / "kick_model.txt", 3, min_rows=1000)
    try:
        # C1 holds XG's bias at rest, from the operating point at t = 0
        arm_voltage = growth[:, 3] - growth[:, 5]
        rate, rate_early, rate_late = fit.growth_rate(
            growth[:, 0], growth[:, 1], arm_voltage, arm_voltage[0], crystal["l1_h"], crystal["c1_f"],
            GROWTH_START, GROWTH_STOP)
        expected = fit.expected_growth(rn_va["rn_model_ohm"], crystal["r1_ohm"], crystal["l1_h"])
        kick = {name: kick_current(data, after) for name, data, after in (
            ("tr", kick_tr, KICK_AT), ("va", kick_va, KICK_AT), ("tr_early", kick_tr, KICK_EARLY),
            ("va_early", kick_va, KICK_EARLY))}
        figures = {
            "rn_transistors_ohm": rn_tr["rn_transistors_ohm"],
            "rn_model_ohm": rn_va["rn_model_ohm"],
            # the row bounds the size of the disagreement, either way
            "rn_err_pct": abs(fit.error_pct(rn_va["rn_model_ohm"], rn_tr["rn_transistors_ohm"])),
            "rn_diff_pct": fit.error_pct(rn_va["rn_model_ohm"], rn_tr["rn_transistors_ohm"]),
            "growth_per_ms": rate * 1e-3,
            "growth_expected_per_ms": expected * 1e-3,
            "growth_drift_pct": fit.error_pct(rate_late, rate_early),
            "growth_err_pct": fit.error_pct(rate, expected),
            "xs_model_err_mv": (rn_va["xs_model_v"] - rn_tr["xs_op_v"]) * 1e3,
            "xg_model_err_mv": (rn_va["xg_model_v"] - rn_tr["xg_op_v"]) * 1e3,
            "kick_err_pct": fit.error_pct(kick["va"], kick["tr"]),
            "im_kick_transistors_na": kick["tr"] * 1e9,
            "im_kick_model_na": kick["va"] * 1e9,
            "im_kick5_transistors_na": kick["tr_early"] * 1e9,
            "im_kick5_model_na": kick["va_early"] * 1e9,
        }
    except fit.FitError as error:
        raise BenchError(f"growth and kick: {error}") from None

    # START-UP
    toggle = buffer_toggle(folder, pins["xg_free_v"], vdd)
    figures["toggle_mv"] = toggle * 1e3
    edges = logic_edges()
    compile_logic(folder)
    text = prepare(DECKS / "startup_model.sp",
                   {"toggle": toggle, "im_start": START_CURRENT, "tstop": STARTUP_END, "edges": edges},
                   model_card=card, transistors=False)
    run_deck(folder, "startup_model", text, [])
    output = (folder / "startup_model.log").read_text(encoding="utf-8", errors="replace")
    startup, bound = read_startup(output, STARTUP_END)
    if not (folder / "startup.vcd").is_file():
        raise BenchError("the start-up wrote no startup.vcd")
    rise = run_logic(folder, read_vcd((folder / "startup.vcd").read_text(encoding="utf-8"), ["en_d", "clkraw"]))
    if bound and rise is not None:
        raise BenchError(f"marxo_ctl raised CLKOK at {rise * 1e3:.6g} ms, where the deck's count did not")
    if not bound:
        if rise is None:
            raise BenchError(f"marxo_ctl did not raise CLKOK, where the deck's count did at "
                             f"{startup['t_clkok_ms']:.6g} ms")
        figures["clkok_count_diff_ns"] = (startup["t_clkok_ms"] * 1e-3 - rise) * 1e9
        if abs(figures["clkok_count_diff_ns"]) > LOGIC_AGREEMENT * 1e9:
            raise BenchError(f"marxo_ctl raised CLKOK at {rise * 1e3:.6g} ms, the deck's count at "
                             f"{startup['t_clkok_ms']:.6g} ms")
        startup["t_clkok_ms"] = rise * 1e3
    figures.update(startup)
    figures["t_clkok_bound"] = 1.0 if bound else 0.0
    if bound:
        notes.append(f"CLKOK never rose within the start-up run's {STARTUP_END * 1e3:.3g} ms: t_clkok_ms is "
                     f"that bound, and EN to CLKOK is longer; clkok_amplitude has no figure")
    else:
        running = running_amplitude(folder, card, crystal)
        figures["im_run_ma"] = running["envelope"] * 1e3
        figures["xg_run_mv"] = running["xg"] * 1e3
        figures["run_drift_pct_100us"] = running["growth"] * 1e-4 * 100
        figures["xg_clkok_pct"] = 100 * startup["xg_clkok_mv"] / figures["xg_run_mv"]
    figures.update(checks)
    figures.update({
        "ispec_ua": params["ispec"] * 1e6, "v0_v": params["v0"], "n": params["n"], "lambda_per_v": params["lambda"],
        "cgs_ff": params["cgs"] * 1e15, "cgd_ff": params["cgd"] * 1e15, "rgd_kohm": params["rgd"] * 1e-3, "csb_ff": params["csb"] * 1e15,
        "itail_ua": params["itail"] * 1e6, "gtail_us": params["gtail"] * 1e6, "vsat_v": params["vsat"],
        "kdiv": params["kdiv"], "rg_kohm": params["rg"] * 1e-3,
        "ven_v": params["ven"], "venwidth_mv": params["venwidth"] * 1e3,
        "tautail_ns": params["tautail"] * 1e9, "tauclamp_ns": params["tauclamp"] * 1e9,
        "vtclamp_v": params["vtclamp"], "iclamp_ua": params["iclamp"] * 1e6, "taubias_ns": params["taubias"] * 1e9,
        "ipump_ua": params["ipump"] * 1e6, "vppump_mv": params["vppump"] * 1e3, "tpump_us": params["tpump"] * 1e6,
    })
    return figures, notes


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        figures, notes = run_bench(folder)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
    for note in notes:
        print(f"model bench: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
