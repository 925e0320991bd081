"""Run a bench's post on a folder of test inputs and read back the figures it prints."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_post(script, folder, vdd="1.2", args=()):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt")
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, f"measure/{script}", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done, figures


def write(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
