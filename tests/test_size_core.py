import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import size_core  # noqa: E402

W = 2 * math.pi * 13.56e6


def nodal_rn(gm, gs, c0, ca, cb, g0=0.0):
    """R_n from the two nodal equations of the small-signal circuit, 1 A into XG."""
    s = 1j * W
    matrix = np.array([[s * (c0 + ca) + g0, -s * ca],
                       [-s * ca - gm, s * (ca + cb) + gs + gm]])
    vg, _ = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    return -vg.real


def closed_form_rn(gm, c0, ca, cb):
    """Colpitts with Gs = 0: gm*Ca*Cb / (w^2*S^2 + gm^2*C0^2), S = C0*(Ca + Cb) + Ca*Cb."""
    s = c0 * (ca + cb) + ca * cb
    return gm * ca * cb / (W ** 2 * s ** 2 + gm ** 2 * c0 ** 2)


def run(path):
    return subprocess.run([sys.executable, "model/size_core.py", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# SPECIFICATION CASE, GS = 0, C0 = 6 PF
def test_specification_case_gm_for_140_ohm():
    gm = size_core.gm_for(140, 0.0, 6e-12, 10e-12, 60e-12)
    assert 1.75e-3 < gm < 1.85e-3


def test_specification_case_peak():
    gm, value = size_core.peak(0.0, 6e-12, 10e-12, 60e-12)
    assert value == pytest.approx(575.3, abs=1.0)
    assert gm == pytest.approx(14.48e-3, rel=0.01)


@pytest.mark.parametrize("gm", [0.5e-3, 1.8e-3, 4.2e-3, 14.5e-3, 30e-3])
def test_admittance_matches_closed_form(gm):
    value = size_core.rn(gm, 0.0, 6e-12, 10e-12, 60e-12)
    assert value == pytest.approx(closed_form_rn(gm, 6e-12, 10e-12, 60e-12), rel=1e-9)
    assert value > 0


# CONDUCTANCE AT XS
@pytest.mark.parametrize("gm, gs", [(2.7e-3, 0.5e-3), (4.2e-3, 0.63e-3), (3.6e-3, 0.9e-3)])
def test_admittance_matches_nodal_solution(gm, gs):
    value = size_core.rn(gm, gs, 8e-12, 10e-12, 61e-12)
    assert value == pytest.approx(nodal_rn(gm, gs, 8e-12, 10e-12, 61e-12), rel=1e-9)


def test_conductance_at_xs_lowers_rn():
    plain = size_core.rn(4.2e-3, 0.0, 8e-12, 10e-12, 61e-12)
    loaded = size_core.rn(4.2e-3, 0.25 * 4.2e-3, 8e-12, 10e-12, 61e-12)
    assert plain == pytest.approx(closed_form_rn(4.2e-3, 8e-12, 10e-12, 61e-12), rel=1e-9)
    assert loaded == pytest.approx(191.5, abs=1.0)
    assert plain - loaded == pytest.approx(37.2, abs=1.0)


def test_plan_case_with_body_effect():
    gm = size_core.gm_for(140, 0.25 * 2.68e-3, 8e-12, 10e-12, 61e-12)
    assert gm == pytest.approx(2.68e-3, rel=0.02)
    assert size_core.rn(3.6e-3, 0.25 * 3.6e-3, 8e-12, 10e-12, 61e-12) == pytest.approx(174.1, abs=1.0)


def test_loss_at_xg_raises_critical_gm():
    plain = size_core.gm_for(35, 0.6e-3, 7.4e-12, 10.2e-12, 61.2e-12)
    lossy = size_core.gm_for(35, 0.6e-3, 7.4e-12, 10.2e-12, 61.2e-12, g0=5e-6)
    assert nodal_rn(lossy, 0.6e-3, 7.4e-12, 10.2e-12, 61.2e-12, g0=5e-6) == pytest.approx(35, abs=0.01)
    assert nodal_rn(plain, 0.6e-3, 7.4e-12, 10.2e-12, 61.2e-12) == pytest.approx(35, abs=0.01)
    assert lossy == pytest.approx(plain * 1.066, rel=0.01)


def test_out_of_reach_target():
    assert size_core.gm_for(1000, 0.0, 6e-12, 10e-12, 60e-12) is None


# RUN LOGS
def test_op_log_gives_figures():
    done = run(CASES / "size_core_op_tt.log")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert 0.5 < float(figures["gm_crit_ms"]) < 1.0
    assert 2.0 < float(figures["gm_140_ms"]) < 3.0
    assert 140 < float(figures["rn_model_ohm"]) < 400
    assert float(figures["it_ua"]) == pytest.approx(157.1, abs=0.1)


def test_missing_file_fails():
    done = run(CASES / "no_such_run.log")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_garbled_number_fails():
    done = run(CASES / "size_core_garbled.log")
    assert done.returncode != 0
    assert "t1_gm_ms is not a number" in done.stderr


def test_missing_figure_fails():
    done = run(CASES / "size_core_missing_figure.log")
    assert done.returncode != 0
    assert "missing figures: tail_gds_ms" in done.stderr


def test_unsettled_operating_point_fails():
    done = run(CASES / "size_core_unsettled.log")
    assert done.returncode != 0
    assert "disagrees" in done.stderr


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.log"
    path.write_bytes(bytes(range(256)))
    done = run(path)
    assert done.returncode != 0
    assert "size_core:" in done.stderr
