import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    return tmp_path


# PRINTED FIGURES
def test_read_printed():
    text = "Circuit: x\nxg_op_v = 7.210000e-01\nnoise\nxs_op_v = 2.9e-01\n"
    assert bench.read_printed(text, ["xg_op_v", "xs_op_v"]) == {"xg_op_v": 0.721, "xs_op_v": 0.29}


@pytest.mark.parametrize("text", [
    "xg_op_v = 0.72\n",
    "xg_op_v = 0.72\nxs_op_v = nan\n",
    "xg_op_v = 0.72\nxs_op_v = 0.3\nxs_op_v = 0.31\n",
    "xg_op_v = 0.72\nxs_op_v = 0,3\n",
])
def test_read_printed_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_printed(text, ["xg_op_v", "xs_op_v"])


# DECKS
def test_prepare_transistor_deck(corner):
    text = bench.prepare(bench.DECKS / "sweep_transistors.sp", {"xg0": 0.7, "xs0": 0.25, "step": 0.03})
    lines = text.splitlines()
    assert lines[0].startswith("MARXO model bench")
    assert lines[1] == f".include {corner / 'header.spice'}"
    assert lines[2] == f".include {bench.STDCELLS}"
    assert lines[3] == f".include {corner / 'netlist.spice'}"
    assert f".include {ROOT / 'benches' / 'fixture.inc'}" in lines
    assert not any("cells/" in line for line in lines)
    assert ".param xg0=0.7 xs0=0.25 step=0.03" in lines


def test_prepare_unknown_param_fails(corner):
    with pytest.raises(bench.BenchError):
        bench.prepare(bench.DECKS / "sweep_transistors.sp", {"xg1": 0.7})


def test_prepare_model_deck(corner):
    card = ".model amp marxo_amp ispec=0.001 n=1.3"
    text = bench.prepare(bench.DECKS / "rn_model.sp", model_card=card, transistors=False)
    lines = text.splitlines()
    assert card in lines
    assert ".model amp marxo_amp" not in lines
    assert f"pre_osdi {ROOT / 'build' / 'marxo_amp.osdi'}" in lines
    assert not any("netlist.spice" in line for line in lines)


def test_prepare_without_model_line_fails(corner):
    with pytest.raises(bench.BenchError):
        bench.prepare(bench.DECKS / "rn_transistors.sp", model_card=".model amp marxo_amp n=1.3")


# TABLES
def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    np.savetxt(path, np.arange(40.0).reshape(20, 2))
    assert bench.read_table(path, 2).shape == (20, 2)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "none.txt", 2)


def test_read_table_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_growth_garbled.txt", 6)


def test_read_table_wrong_width_fails(tmp_path):
    path = tmp_path / "table.txt"
    np.savetxt(path, np.arange(40.0).reshape(20, 2))
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 6)


# WHOLE BENCH
def run_bench(tmp_path, extra):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(extra)
    return subprocess.run([sys.executable, "model/bench.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=300)


def test_bench_without_its_environment_fails(tmp_path):
    done = run_bench(tmp_path, {})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


def test_bench_with_a_failing_simulation_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n", encoding="utf-8")
    done = run_bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                                "SIGNOFF_HEADER": str(CASES / "model_header_missing_lib.spice"),
                                "SIGNOFF_NETLIST": str(netlist)})
    assert done.returncode == 1
    assert "rn_transistors" in done.stderr
    assert "rn_err_pct" not in done.stdout


@pytest.mark.parametrize("line, fails", [
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: Source stepping completed", False),
    ("Warning: source stepping failed", True),
    ("Note: Transient op started", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.03e-04", True),
    ("Error: no such vector i(vxs)", True),
])
def test_log_lines_that_fail_a_run(line, fails):
    assert bool(bench.FAILURES.search(line)) == fails


def test_pause_of_a_stop_passes():
    bench.check_log("3 : condition met: stop  when v(clkraw) < 0.12\n"
                    "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n")


def test_failure_without_a_stop_fails():
    with pytest.raises(bench.BenchError):
        bench.check_log("Doing analysis at TEMP = 27.0\ndoAnalyses: Too many iterations without convergence\n")
    with pytest.raises(bench.BenchError):
        bench.check_log("3 : condition met: stop  when v(clkraw) < 0.12\ndoAnalyses: pause requested\n"
                        "doAnalyses: TRAN:  Timestep too small; time = 5e-06\n")


def test_logic_without_its_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOGIC", [bench.DECKS / "marxo_ctl_cosim.sv", tmp_path / "marxo_ctl.sv"])
    with pytest.raises(bench.BenchError, match="missing"):
        bench.compile_logic(tmp_path)


# TRANSIENT OPERATING POINT
FALLBACK_LOG = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")


def test_transient_operating_point_fails_a_deck_without_fallback():
    with pytest.raises(bench.BenchError, match="source stepping failed"):
        bench.check_log(FALLBACK_LOG)


def test_finished_transient_operating_point_passes_with_fallback():
    bench.check_log(FALLBACK_LOG + FALLBACK_LOG, fallback=True)


def test_unfinished_transient_operating_point_fails_even_with_fallback():
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.check_log(FALLBACK_LOG + "Warning: source stepping failed\nNote: Transient op started\n",
                        fallback=True)


def test_fallback_lets_no_other_failure_pass():
    with pytest.raises(bench.BenchError, match="singular"):
        bench.check_log(FALLBACK_LOG + "Error: singular matrix\n", fallback=True)


# START-UP
def clkok_time_limit():
    """clkok_time's bound from the locked limits file, in ms."""
    text = (ROOT / "signoff" / "marxo.limits.toml").read_text(encoding="utf-8")
    block = text[text.index('name = "clkok_time"'):]
    return float(re.search(r"^max\s*=\s*(\S+)", block, re.MULTILINE).group(1))


def test_read_startup_with_clkok():
    output = (CASES / "model_startup_clkok.txt").read_text(encoding="utf-8")
    figures, bound = bench.read_startup(output, bench.STARTUP_END)
    assert not bound
    assert figures == {"t_clkok_ms": 1.294998, "t_edge10_ms": 0.69053, "im_clkok_ua": 473.09, "xg_clkok_mv": 352.865}


def test_read_startup_with_clkok_rounded_past_the_run_end():
    # meas prints 2.706839 ms for a CLKOK that stopped the run at 2.7068388 ms
    output = (CASES / "model_startup_clkok_rounded.txt").read_text(encoding="utf-8")
    figures, bound = bench.read_startup(output, bench.STARTUP_END)
    assert not bound
    assert figures["t_clkok_ms"] == 2.706839
    late = output.replace("t_clkok_ms = 2.7068390000e+00", "t_clkok_ms = 2.7068500000e+00")
    with pytest.raises(bench.BenchError):
        bench.read_startup(late, bench.STARTUP_END)


def test_read_startup_without_clkok_is_a_bound_that_fails_clkok_time():
    output = (CASES / "model_startup_never.txt").read_text(encoding="utf-8")
    figures, bound = bench.read_startup(output, 3.05e-3)
    assert bound
    assert figures == {"t_clkok_ms": 3.05}
    assert figures["t_clkok_ms"] > clkok_time_limit()


def test_startup_run_ends_past_the_limit():
    assert bench.STARTUP_END * 1e3 > clkok_time_limit()


@pytest.mark.parametrize("case", ["model_startup_short.txt", "model_startup_garbled.txt"])
def test_read_startup_short_or_garbled_fails(case):
    output = (CASES / case).read_text(encoding="utf-8")
    with pytest.raises(bench.BenchError):
        bench.read_startup(output, 3.05e-3)


@pytest.mark.parametrize("old, new", [
    ("clkok_rose = 0.0000000000e+00", "clkok_rose = 1.0000000000e+00"),   # CLKOK rose, but no figure
    ("clkok_rose = 0.0000000000e+00", "clkok_rose = 5.0000000000e-01"),
    ("clkok_rose = 0.0000000000e+00\n", ""),
])
def test_read_startup_inconsistent_fails(old, new):
    output = (CASES / "model_startup_never.txt").read_text(encoding="utf-8").replace(old, new)
    with pytest.raises(bench.BenchError):
        bench.read_startup(output, 3.05e-3)


def test_bound_is_printed_with_its_line(monkeypatch, tmp_path, capsys):
    notes = ["CLKOK never rose within the start-up run's 3.05 ms: t_clkok_ms is that bound"]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run_bench", lambda folder: ({"t_clkok_ms": 3.05, "t_clkok_bound": 1.0}, notes))
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert "model bench: CLKOK never rose" in out
    assert "t_clkok_ms = 3.05" in out
    assert "t_clkok_bound = 1" in out


# LOGIC REPLAY
def test_read_vcd_known():
    text = (CASES / "model_startup.vcd").read_text(encoding="utf-8")
    events = bench.read_vcd(text, ["en_d", "clkraw"])
    times = [time for time, _ in events]
    assert times == pytest.approx([0.0, 101.515e-9, 277.442e-9, 687.979827e-6, 688.015203e-6], rel=1e-12)
    assert [levels for _, levels in events] == [(0, 0), (1, 0), (1, 1), (1, 0), (1, 1)]
    # the order of the names, not of the file, sets the order of the levels
    assert bench.read_vcd(text, ["clkraw", "en_d"])[1][1] == (0, 1)


@pytest.mark.parametrize("old, new", [
    ("#68801520x", "#688015203"),        # the garbled case file, then variants of the good one
    ("1!\n#277442", "x!\n#277442"),
    ("$var wire 1 \" clkraw $end\n", ""),
    ("#687979827", "#1000"),
    ("$timescale 1 ps $end\n", ""),
])
def test_read_vcd_garbled_fails(old, new):
    if old == "#68801520x":
        text = (CASES / "model_startup_garbled.vcd").read_text(encoding="utf-8")
    else:
        text = (CASES / "model_startup.vcd").read_text(encoding="utf-8").replace(old, new)
    with pytest.raises(bench.BenchError):
        bench.read_vcd(text, ["en_d", "clkraw"])


def clkraw_events(edges, period=73.75e-9, en_at=101.5e-9, first=277.4e-9):
    """EN rising, then CLKRAW's rising edges every period from `first`, as the start-up's events."""
    events = [(0.0, (0, 0)), (en_at, (1, 0))]
    for index in range(edges):
        rise = first + index * period
        events += [(rise, (1, 1)), (rise + period / 2, (1, 0))]
    return events


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    bench.compile_logic(folder)
    return folder


def test_logic_replay_known(logic):
    count = bench.logic_edges()
    events = clkraw_events(count + 5)
    # CLKOK rises on the (EDGES + 2)th rising edge of CLKRAW after EN
    assert bench.run_logic(logic, events) == pytest.approx(277.4e-9 + (count + 1) * 73.75e-9, abs=2e-12)
    assert bench.run_logic(logic, clkraw_events(count)) is None


def test_logic_replay_of_bad_events_fails(logic):
    events = clkraw_events(20)
    with pytest.raises(bench.BenchError):
        bench.run_logic(logic, [(0.0, (1, 0))] + events[1:])
    with pytest.raises(bench.BenchError):
        bench.run_logic(logic, events[:5] + [(1e-9, (1, 1))] + events[5:])


def test_logic_edges_from_the_rtl(tmp_path):
    assert bench.logic_edges() == 8192
    rtl = tmp_path / "rtl.sv"
    rtl.write_text("module m #(parameter int EDGES = 16, parameter int EDGES = 32) ();\nendmodule\n")
    with pytest.raises(bench.BenchError):
        bench.logic_edges(rtl)
