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
