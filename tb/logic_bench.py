#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/marxo_ctl.sv", "tb/marxo_ctl_tb.sv"]
CELLS = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]
SHORT_COUNT = 16
FIGURES = ("failures", "unknown_outputs")
SUMMARY = re.compile(r"^(edges|failures|unknown_outputs) = (\S+)\s*$")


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


def simulate(work, label, defines, cells):
    binary = work / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-s", "marxo_ctl_tb", "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    command += [str(ROOT / source) for source in SOURCES] + [str(cell) for cell in cells]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (work / f"{label}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for the {label} run:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (work / f"{label}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} in the {label} run:\n{ran.stderr}")
    return ran.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}", file=sys.stderr)
            return 2
    cells = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / path for path in CELLS]
    for path in cells:
        if not path.is_file():
            print(f"missing cell models: {path}", file=sys.stderr)
            return 2
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    runs = []
    try:
        for label, defines in (("short", [f"SHORT_COUNT={SHORT_COUNT}"]), ("own", [])):
            output = simulate(work, label, defines, cells)
            run = summary(output)
            for line in output.splitlines():
                if not SUMMARY.match(line.strip()):
                    print(f"{label}: {line}")
            print(f"{label} count of {run['edges']} edges: {run['failures']} failed checks, "
                  f"{run['unknown_outputs']} unknown outputs")
            runs.append(run)
        figures = total(runs)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    if runs[0]["edges"] != SHORT_COUNT:
        print(f"logic bench error: the short run counted {runs[0]['edges']} edges", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
