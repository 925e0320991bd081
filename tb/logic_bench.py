#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "marxo_ctl.sv"
TESTBENCH = ROOT / "tb" / "marxo_ctl_tb.sv"
CELLS = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]
SHORT_COUNT = 16
# ENL's rise after EN or after VDD returns, 12.6 to 20.6 us in hand runs of marxo_pwr at the four corners, widened
CLEAR_US = (10, 60)
FIGURES = ("failures", "unknown_outputs")
SUMMARY = re.compile(r"^(edges|failures|unknown_outputs) = (\S+)\s*$")
USAGE = "usage: logic_bench.py [--netlist ROUTED_V]"


class BenchError(Exception):
    pass


def summary(text):
    """Figures of one testbench run; each summary line must appear exactly once and hold an integer."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in ("edges",) + FIGURES if name not in found]
    if missing:
        raise BenchError("no summary line for " + ", ".join(missing))
    return found


def total(runs):
    """Sum of the figures over runs; an empty list is no result."""
    if not runs:
        raise BenchError("no run to sum")
    return {name: sum(run[name] for run in runs) for name in FIGURES}


def rtl_count(text):
    """The RTL's own count, EDGES, from its parameter line."""
    match = re.search(r"\bparameter\s+int\s+EDGES\s*=\s*(\d+)\s*[,)]", text)
    if not match:
        raise BenchError("no EDGES parameter in the RTL")
    return int(match.group(1))


def runs_of(netlist, count):
    """Labels and defines of the testbench runs: the RTL at a count of 16 and at its own, or the routed
    netlist at the RTL's count; each also in the power-up case at both ends of the clear's delay."""
    if netlist is None:
        counts = [("short", [f"SHORT_COUNT={SHORT_COUNT}"]), ("own", [])]
    else:
        counts = [("netlist", [f"NETLIST_EDGES={count}"])]
    runs = list(counts)
    for label, defines in counts:
        for clear_us in CLEAR_US:
            runs.append((f"{label}_powerup_{clear_us}us", defines + [f"POWERUP={clear_us * 1000}"]))
    return runs


def simulate(work, label, defines, design, cells):
    binary = work / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-s", "marxo_ctl_tb", "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    command += [str(design), str(TESTBENCH)] + [str(cell) for cell in cells]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (work / f"{label}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for the {label} run:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (work / f"{label}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} in the {label} run:\n{ran.stderr}")
    return ran.stdout


def main(argv):
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--netlist"):
        print(USAGE, file=sys.stderr)
        return 2
    netlist = Path(argv[2]) if len(argv) == 3 else None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}", file=sys.stderr)
            return 2
    cells = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / path for path in CELLS]
    for path in cells + ([netlist] if netlist else []):
        if not path.is_file():
            print(f"missing file: {path}", file=sys.stderr)
            return 2
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    results = []
    try:
        count = rtl_count(RTL.read_text())
        for label, defines in runs_of(netlist, count):
            output = simulate(work, label, defines, netlist or RTL, cells)
            run = summary(output)
            for line in output.splitlines():
                if not SUMMARY.match(line.strip()):
                    print(f"{label}: {line}")
            print(f"{label} count of {run['edges']} edges: {run['failures']} failed checks, "
                  f"{run['unknown_outputs']} unknown outputs")
            expected = SHORT_COUNT if label.startswith("short") else count
            if run["edges"] != expected:
                raise BenchError(f"the {label} run counted {run['edges']} edges, not {expected}")
            results.append(run)
        figures = total(results)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    prefix = "netlist_" if netlist else ""
    for name in FIGURES:
        print(f"{prefix}{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
