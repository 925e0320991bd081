import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

import plot_start  # noqa: E402
from waveform import MeasureError  # noqa: E402


def write_osc(folder, rows):
    time = np.linspace(20e-6, 20e-6 + 2e-6, rows)
    xg = 0.85 + 0.45 * np.sin(2 * np.pi * 13.56e6 * time)
    clock = np.where(xg > 0.85, 1.2, 0.0)
    columns = [time, clock, time, xg, time, xg, time, xg]
    np.savetxt(folder / "osc.txt", np.column_stack(columns))


def test_writes_a_png(tmp_path):
    write_osc(tmp_path, 4000)
    out = tmp_path / "start.png"
    plot_start.plot(str(tmp_path), str(out))
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_start.plot(str(tmp_path), str(tmp_path / "start.png"))


def test_too_short_a_run_fails(tmp_path):
    write_osc(tmp_path, 40)
    with pytest.raises(MeasureError):
        plot_start.plot(str(tmp_path), str(tmp_path / "start.png"))
