import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# SUMMARY OF ONE RUN
def test_passing_run():
    assert logic_bench.summary(case("logic_pass.txt")) == {"edges": 16, "failures": 0, "unknown_outputs": 0}


def test_failing_run_keeps_each_count_under_its_name():
    run = logic_bench.summary(case("logic_fail.txt"))
    assert run["failures"] == 3
    assert run["unknown_outputs"] == 2
    assert run["edges"] == 4096


@pytest.mark.parametrize("name", ["logic_truncated.txt", "logic_garbled.txt", "logic_twice.txt"])
def test_broken_output_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(case(name))


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary("")


# SUM OVER RUNS
def test_sum_in_both_orders():
    short = {"edges": 16, "failures": 3, "unknown_outputs": 0}
    own = {"edges": 4096, "failures": 0, "unknown_outputs": 5}
    expected = {"failures": 3, "unknown_outputs": 5}
    assert logic_bench.total([short, own]) == expected
    assert logic_bench.total([own, short]) == expected


def test_no_run_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.total([])


# MISSING SIMULATOR
def test_missing_iverilog_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "logic_bench.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing tool: iverilog" in done.stderr
    assert "failures =" not in done.stdout


# RUNS AND THE RTL'S COUNT
def test_rtl_count():
    assert logic_bench.rtl_count("module m #(\n    parameter int EDGES = 8192\n) (") == 8192
    assert logic_bench.rtl_count("module m #(parameter int EDGES = 256, parameter int W = 3) (") == 256


@pytest.mark.parametrize("text", ["module m #(parameter int COUNT = 8192) (", "parameter int EDGES = 8k)", ""])
def test_rtl_without_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.rtl_count(text)


def test_rtl_runs_hold_every_case():
    runs = dict(logic_bench.runs_of(None, 8192))
    low, high = (f"POWERUP={delay * 1000}" for delay in logic_bench.CLEAR_US)
    assert runs["short"] == ["SHORT_COUNT=16"]
    assert runs["own"] == []
    assert runs[f"short_powerup_{logic_bench.CLEAR_US[0]}us"] == ["SHORT_COUNT=16", low]
    assert runs[f"own_powerup_{logic_bench.CLEAR_US[1]}us"] == [high]
    assert len(runs) == 6


def test_netlist_runs_at_the_rtl_count():
    runs = dict(logic_bench.runs_of(Path("6_final.v"), 8192))
    assert runs["netlist"] == ["NETLIST_EDGES=8192"]
    assert len(runs) == 3
    assert all("SHORT_COUNT=16" not in defines for defines in runs.values())


def test_clear_delays_are_a_range_in_microseconds():
    low, high = logic_bench.CLEAR_US
    assert 1 <= low < high <= 1000


# THE POWER-UP CASE CATCHES A BLOCK THAT NOTHING CLEARS
# The block's EN tied to the IP's EN, high from time 0: the flip-flops stay unknown.
def test_powerup_without_clear_fails(tmp_path):
    testbench = (ROOT / "tb" / "marxo_ctl_tb.sv").read_text()
    assert testbench.count("#0 EN = 1'b0;") == 1
    (tmp_path / "tb.sv").write_text(testbench.replace("#0 EN = 1'b0;", "#0 EN = 1'b1;"))
    cells = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / path for path in logic_bench.CELLS]
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "marxo_ctl_tb", "-DSHORT_COUNT=16", "-DPOWERUP=20000",
                    "-o", str(binary), str(ROOT / "rtl" / "marxo_ctl.sv"), str(tmp_path / "tb.sv")]
                   + [str(cell) for cell in cells], check=True, capture_output=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    run = logic_bench.summary(done.stdout)
    assert run["failures"] > 0
    assert "powerup" in done.stdout


def test_netlist_missing_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "logic_bench.py"), "--netlist",
                           str(tmp_path / "6_final.v")], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "missing file" in done.stderr
    assert "failures =" not in done.stdout
