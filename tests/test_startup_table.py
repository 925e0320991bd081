import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from startup_table import main, read_run, table  # noqa: E402
import pytest  # noqa: E402

GOOD = """Doing analysis at TEMP = 27.000000
xg_amp_v = 4.500000e-01
xg_amp_before_v = 4.400000e-01
im_run_ma = 8.500000e-01
idd_ua = 3.300000e+02
edge20_us = 9.200000e+02
"""


def write_run(folder, corner, text):
    (folder / corner).mkdir()
    (folder / corner / "run.log").write_text(text)


def test_good_run_reads_every_figure(tmp_path):
    write_run(tmp_path, "tt", GOOD)
    found, problem = read_run(tmp_path / "tt" / "run.log")
    assert problem == ""
    assert found["im_run_ma"] == pytest.approx(0.85)
    assert found["xg_amp_v"] == pytest.approx(0.45)
    assert found["edge20_us"] == pytest.approx(920)


def test_rows_keep_corner_order_and_mark_failures(tmp_path):
    write_run(tmp_path, "tt", GOOD)
    write_run(tmp_path, "ss_hot", GOOD.replace("idd_ua = 3.300000e+02", "idd_ua = 2.900000e+02")
              + "doAnalyses: TRAN:  Timestep too small\n")
    lines = table(tmp_path, ["ss_hot", "tt", "ff_hot"]).splitlines()
    assert lines[1].startswith("ss_hot") and "FAILED" in lines[1] and "Timestep too small" in lines[1]
    assert "290" not in lines[1]
    assert lines[2].startswith("tt") and lines[2].endswith("ok") and "330" in lines[2]
    assert lines[3].startswith("ff_hot") and "FAILED: no run log" in lines[3]


def test_missing_figure_is_a_failure(tmp_path):
    write_run(tmp_path, "tt", GOOD.replace("edge20_us = 9.200000e+02\n", ""))
    found, problem = read_run(tmp_path / "tt" / "run.log")
    assert "edge20_us" not in found
    assert problem == "missing edge20_us"


def test_garbled_figure_is_a_failure(tmp_path):
    write_run(tmp_path, "tt", GOOD.replace("8.500000e-01", "8.5x"))
    found, problem = read_run(tmp_path / "tt" / "run.log")
    assert "im_run_ma" not in found and "im_run_ma" in problem


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["startup_table.py", str(tmp_path / "absent"), "tt"])


def test_recovered_operating_point_is_not_a_failure(tmp_path):
    write_run(tmp_path, "tt", "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n" + GOOD)
    found, problem = read_run(tmp_path / "tt" / "run.log")
    assert problem == "" and found["idd_ua"] == pytest.approx(330)


def test_abort_after_a_gmin_warning_names_the_abort(tmp_path):
    write_run(tmp_path, "tt", "Warning: Dynamic gmin stepping failed\n" + GOOD
              + "doAnalyses: TRAN:  Timestep too small; time = 0.00051672\nrun simulation(s) aborted\n")
    found, problem = read_run(tmp_path / "tt" / "run.log")
    assert found == {} and problem.startswith("doAnalyses: TRAN:  Timestep too small; time = 0.00051672")
