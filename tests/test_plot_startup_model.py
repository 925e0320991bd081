import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

import plot_startup_model as plot  # noqa: E402
from waveform import MeasureError  # noqa: E402

F = 13.56e6


def growing(time, rate=8e3, start=1e-6):
    return start * np.exp(rate * time)


def write_run(folder, rise=1.2e-3, log="im_run_ma = 0.679\nt_clkok_ms = 1.2\n"):
    time = np.arange(0, 6e-3, 100e-9)
    current = growing(time) * np.sin(2 * np.pi * F * time)
    current[time > rise + 1e-6] = 0
    clkok = np.where((time >= rise) & (time <= rise + 1e-6), 1.2, 0.0)
    np.savetxt(folder / "startup.txt", np.column_stack([time, current, time, clkok]))
    (folder / "command.log").write_text(log)


def test_envelope_known_growth():
    time = np.arange(0, 1e-3, 100e-9)
    centres, amplitudes = plot.envelope(time, 0.7 + growing(time) * np.sin(2 * np.pi * F * time))
    rate = np.polyfit(centres, np.log(amplitudes), 1)[0]
    assert rate == pytest.approx(8e3, rel=0.02)
    assert amplitudes[0] == pytest.approx(growing(centres[0]), rel=0.05)


def test_printed_figure_read_once():
    assert plot.printed("a = 1\nim_run_ma = 0.636\n", "im_run_ma") == pytest.approx(0.636)
    for text in ["", "im_run_ma = 1\nim_run_ma = 2\n", "im_run_ma = nan\n", "im_run_ma = -3\n",
                 "im_run_ma = many\n"]:
        with pytest.raises(MeasureError):
            plot.printed(text, "im_run_ma")


def test_corner_curve_cuts_at_clkok(tmp_path):
    write_run(tmp_path)
    centres, amplitudes, rise, running = plot.corner_curve(str(tmp_path))
    assert rise == pytest.approx(1.2e-3, abs=1e-9)
    assert running == pytest.approx(0.679e-3)
    assert centres[-1] <= rise
    assert amplitudes[-1] == pytest.approx(growing(1.2e-3), rel=0.05)


def test_writes_a_png(tmp_path):
    for name in ("tt", "ss_hot"):
        (tmp_path / name).mkdir()
        write_run(tmp_path / name)
    out = tmp_path / "startup.png"
    plot.plot([str(tmp_path / "tt"), str(tmp_path / "ss_hot")], ["tt", "ss_hot"], str(out))
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        plot.corner_curve(str(tmp_path))
    write_run(tmp_path, log="nothing printed\n")
    with pytest.raises(MeasureError):
        plot.corner_curve(str(tmp_path))
    write_run(tmp_path, log="im_run_ma = 0.679\nt_clkok_ms = 7\n")
    with pytest.raises(MeasureError):
        plot.corner_curve(str(tmp_path))
    write_run(tmp_path)
    (tmp_path / "startup.txt").write_text("0 1 0\n1 2\n")
    with pytest.raises(MeasureError):
        plot.corner_curve(str(tmp_path))
