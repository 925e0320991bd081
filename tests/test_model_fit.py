import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

UT = 0.02585
W = 2 * math.pi * 13.56e6


# EKV
def test_ekv_limits():
    assert fit.ekv_f(-20.0) == pytest.approx(math.exp(-20.0), rel=1e-3)
    assert fit.ekv_f(40.0) == pytest.approx(400.0, rel=1e-6)


@pytest.mark.parametrize("x", [-12.0, -3.0, 0.0, 2.5, 30.0])
def test_ekv_inverse(x):
    assert fit.ekv_f_inverse(fit.ekv_f(x)) == pytest.approx(x, abs=1e-9)


def test_ekv_inverse_refuses_zero():
    with pytest.raises(fit.FitError):
        fit.ekv_f_inverse(np.array([1.0, 0.0]))


def test_ekv_gm_weak_inversion():
    current = fit.ekv_current(0.5, 0.3, 1e-3, 0.6, 1.3, UT)
    gm = fit.ekv_gm(0.5, 0.3, 1e-3, 0.6, 1.3, UT)
    assert gm == pytest.approx(current / (1.3 * UT), rel=0.01)


# T1
def t1_sweep(vs, ispec=2e-3, v0=0.35, n=1.25):
    vg = np.arange(0.3, 0.9, 0.002)
    return vg, fit.ekv_current(vg, vs, ispec, v0, n, UT)


def test_slope_factor_known():
    vg, current = t1_sweep(0.3)
    _, current_step = t1_sweep(0.33)
    assert fit.slope_factor(vg, current, current_step, 0.03, 120e-6) == pytest.approx(1.25, rel=1e-3)


def test_slope_factor_swapped_sweeps_fail():
    vg, current = t1_sweep(0.3)
    _, current_step = t1_sweep(0.33)
    with pytest.raises(fit.FitError):
        fit.slope_factor(vg, current_step, current, 0.03, 120e-6)


def test_slope_factor_centre_outside_sweep_fails():
    vg, current = t1_sweep(0.3)
    _, current_step = t1_sweep(0.33)
    with pytest.raises(fit.FitError):
        fit.slope_factor(vg, current, current_step, 0.03, 1.0)


def test_fit_ekv_known():
    vg, current = t1_sweep(0.3)
    ispec, v0, residual = fit.fit_ekv(vg, current, 0.3, 1.25, UT, 120e-6)
    assert ispec == pytest.approx(2e-3, rel=0.02)
    assert v0 == pytest.approx(0.35, abs=2e-3)
    assert residual < 1e-4


def test_fit_ekv_gm_at_operating_point():
    vg, current = t1_sweep(0.3, ispec=5e-3, v0=0.4, n=1.3)
    ispec, v0, _ = fit.fit_ekv(vg, current, 0.3, 1.3, UT, 150e-6)
    vg_op = np.interp(math.log(150e-6), np.log(current), vg)
    gm = fit.ekv_gm(vg_op, 0.3, ispec, v0, 1.3, UT)
    assert gm == pytest.approx(fit.ekv_gm(vg_op, 0.3, 5e-3, 0.4, 1.3, UT), rel=0.005)


def test_fit_ekv_garbled_sweep_fails():
    vg, current = t1_sweep(0.3)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(vg[::-1], current[::-1], 0.3, 1.25, UT, 120e-6)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(vg, current, 0.3, 1.25, UT, 10.0)


def test_drain_lambda():
    lam = fit.drain_lambda(122e-6, 20e-6, 0.9)
    forward = 122e-6 / (1 + lam * 0.9)
    assert forward * lam == pytest.approx(20e-6, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.drain_lambda(122e-6, -1e-6, 0.9)


# TAIL
def tail_curve(itail, gtail, vsat, vs0=0.3):
    v = np.arange(0.0, 0.5, 0.002)
    return v, (itail + gtail * (v - vs0)) * fit.headroom(v, vsat)


def test_fit_tail_known():
    v, current = tail_curve(120e-6, 40e-6, 0.1)
    itail, gtail, vsat = fit.fit_tail(v, current, 0.3)
    assert itail == pytest.approx(120e-6, rel=0.01)
    assert gtail == pytest.approx(40e-6, rel=0.05)
    assert vsat == pytest.approx(0.1, rel=0.02)


def test_fit_tail_matches_operating_point():
    v, current = tail_curve(100e-6, 10e-6, 0.16, vs0=0.22)
    itail, gtail, vsat = fit.fit_tail(v, current, 0.22)
    model = (itail + gtail * (v - 0.22)) * fit.headroom(v, vsat)
    assert np.interp(0.22, v, model) == pytest.approx(np.interp(0.22, v, current), rel=1e-3)


def test_fit_tail_without_current_fails():
    v, current = tail_curve(120e-6, 40e-6, 0.1)
    with pytest.raises(fit.FitError):
        fit.fit_tail(v, -current, 0.3)
    with pytest.raises(fit.FitError):
        fit.fit_tail(v, current, 0.6)


# GATE BIAS
def test_fit_bias_known():
    vg = np.arange(0.5, 0.9, 0.002)
    kdiv, rg = fit.fit_bias(vg, (vg - 0.6 * 1.2) / 370e3, 0.72, 1.2)
    assert kdiv == pytest.approx(0.6, rel=1e-6)
    assert rg == pytest.approx(370e3, rel=1e-6)


def test_fit_bias_wrong_sign_fails():
    vg = np.arange(0.5, 0.9, 0.002)
    with pytest.raises(fit.FitError):
        fit.fit_bias(vg, -(vg - 0.72) / 370e3, 0.72, 1.2)


# CAPACITANCES
def test_capacitances_known():
    gm, gs, cgs, cgd, rgd, csb, gbias = 3.5e-3, 0.8e-3, 0.3e-12, 0.5e-12, 2e3, 1.1e-12, 2.5e-6
    branch = 1 / (rgd + 1 / (1j * W * cgd))
    y = np.array([[gbias + 1j * W * cgs + branch, -1j * W * cgs],
                  [-gm - 1j * W * cgs, gm + gs + 1j * W * (cgs + csb)]])
    assert fit.capacitances(y, W, gbias) == pytest.approx((cgs, cgd, rgd, csb), rel=1e-9)


def test_capacitances_swapped_ports_fail():
    y = np.array([[3e-6 + 1j * W * 0.8e-12, +1j * W * 0.3e-12], [-3.5e-3, 4e-3 + 1j * W * 1.4e-12]])
    with pytest.raises(fit.FitError):
        fit.capacitances(y, W, 2.5e-6)
    with pytest.raises(fit.FitError):
        fit.capacitances(np.zeros((2, 3)), W, 2.5e-6)


def test_capacitances_bias_beyond_the_loss_fails():
    y = np.array([[2e-6 + 1j * W * 0.8e-12, -1j * W * 0.3e-12], [-3.5e-3, 4e-3 + 1j * W * 1.4e-12]])
    with pytest.raises(fit.FitError):
        fit.capacitances(y, W, 2.5e-6)


# GROWTH
def arm(rate, inductance=6.9e-3, capacitance=0.02e-12, stop=60.1e-6):
    time = np.arange(0.0, stop, 0.1e-9)
    w = 1 / math.sqrt(inductance * capacitance)
    envelope = 1e-6 * np.exp(rate * time)
    current = envelope * np.cos(w * time)
    voltage = envelope * np.sin(w * time) * math.sqrt(inductance / capacitance)
    return time, current, voltage


@pytest.mark.parametrize("rate", [11450.0, -2500.0])
def test_growth_rate_known(rate):
    time, current, voltage = arm(rate)
    total, early, late = fit.growth_rate(time, current, voltage + 0.72, 0.72, 6.9e-3, 0.02e-12, 10e-6, 60e-6)
    assert total == pytest.approx(rate, rel=1e-3)
    assert early == pytest.approx(rate, rel=1e-3)
    assert late == pytest.approx(rate, rel=1e-3)


def test_growth_rate_needs_the_rest_level():
    # 1 uA in the arm swings C1 by about 0.6 V, so XG's bias of 0.72 V left on it skews the growth
    time, current, voltage = arm(11450.0)
    total, early, late = fit.growth_rate(time, current, voltage + 0.72, 0.0, 6.9e-3, 0.02e-12, 10e-6, 60e-6)
    assert abs(total - 11450.0) > 0.05 * 11450.0
    assert abs(late - early) > 0.1 * 11450.0


def test_growth_rate_window_outside_run_fails():
    time, current, voltage = arm(11450.0, stop=30e-6)
    with pytest.raises(fit.FitError):
        fit.growth_rate(time, current, voltage, 0.0, 6.9e-3, 0.02e-12, 10e-6, 60e-6)


def test_expected_growth():
    assert fit.expected_growth(193.0, 35.0, 6.9e-3) == pytest.approx(11449.3, rel=1e-4)
    assert fit.expected_growth(20.0, 35.0, 6.9e-3) < 0


def test_error_pct_sign():
    assert fit.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert fit.error_pct(100.0, 110.0) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.error_pct(1.0, 0.0)


# ENABLE
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_enable_known(sign):
    v = np.arange(0.0, 1.2, 0.002)
    current = 50e-6 + sign * 120e-6 * 0.5 * (1 + np.tanh((v - 0.55) / 0.03))
    middle, width = fit.fit_enable(v, current)
    assert middle == pytest.approx(0.55, abs=1e-3)
    assert width == pytest.approx(0.03, rel=0.02)


def test_fit_enable_flat_fails():
    v = np.arange(0.0, 1.2, 0.002)
    with pytest.raises(fit.FitError):
        fit.fit_enable(v, np.full_like(v, 1e-4))


# CLAMP
def test_fit_clamp_known():
    vg = np.arange(0.0, 0.721, 0.005)
    assert fit.fit_clamp(vg, vg / 40.0 + 1e-9, 0.05) == pytest.approx(40.0, rel=1e-6)


def test_fit_clamp_wrong_sign_or_span_fails():
    vg = np.arange(0.0, 0.721, 0.005)
    with pytest.raises(fit.FitError):
        fit.fit_clamp(vg, -vg / 40.0, 0.05)
    with pytest.raises(fit.FitError):
        fit.fit_clamp(vg[::-1], vg[::-1] / 40.0, 0.05)
    with pytest.raises(fit.FitError):
        fit.fit_clamp(vg[20:], vg[20:] / 40.0, 0.05)


def test_ekv_error_known():
    vg, current = t1_sweep(0.3)
    assert fit.ekv_error(vg, current, 0.3, 2e-3, 0.35, 1.25, UT, 120e-6, 10) < 1e-9
    error = fit.ekv_error(vg, 1.2 * current, 0.3, 2e-3, 0.35, 1.25, UT, 120e-6, 10)
    assert error == pytest.approx(100 / 6, rel=1e-6)


# ENABLE TRANSIENTS
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_known(sign):
    time = np.arange(0.0, 10e-6, 1e-9)
    values = 0.3 + sign * 0.5 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 0.8e-6), 0.0)
    assert fit.settle_time(time, values, 1e-6) == pytest.approx(0.8e-6, rel=1e-3)
    assert fit.settle_time(time, values, 1e-6, 0.5) == pytest.approx(0.8e-6 * math.log(2), rel=1e-3)


def test_settle_time_flat_fails():
    time = np.arange(0.0, 10e-6, 1e-9)
    with pytest.raises(fit.FitError):
        fit.settle_time(time, np.ones_like(time), 1e-6)
    with pytest.raises(fit.FitError):
        fit.settle_time(time, time, 20e-6)


def pump_record(ipump=300e-6, vp=0.09, tpump=0.7e-6, level=0.1, start=1e-6):
    time = np.arange(0.0, 5e-6, 1e-9)
    window = np.where((time > start) & (time < start + tpump), 1.0, 0.0)
    low = ipump * window - 1.7e-6
    high = ipump * float(fit.pump_share(level, vp, UT)) * window - 1.4e-6
    return time, low, high


@pytest.mark.parametrize("vp", [0.09, -0.05, 0.4])
def test_fit_pump_known(vp):
    time, low, high = pump_record(vp=vp)
    ipump, fitted, tpump = fit.fit_pump(time, low, high, 0.1, 1e-6, UT)
    assert ipump == pytest.approx(300e-6, rel=1e-6)
    assert fitted == pytest.approx(vp, abs=1e-6)
    assert tpump == pytest.approx(0.7e-6, abs=2e-9)


def test_pump_share_limits():
    # strong inversion: the square of V_P - v; weak: e for each U_T
    assert fit.pump_share(0.1, 1.0, UT) == pytest.approx(0.81, rel=0.01)
    assert fit.pump_share(0.3, -0.1, UT) / fit.pump_share(0.3 + UT, -0.1, UT) == pytest.approx(math.e, rel=1e-3)
    assert fit.pump_share(0.0, 0.2, UT) == pytest.approx(1.0)


def test_fit_pump_faster_than_weak_inversion_fails():
    time, low, high = pump_record()
    high = np.where(high > 0, 300e-6 * math.exp(-0.1 / (0.8 * UT)), 0.0) * (low > 0) - 1.4e-6
    with pytest.raises(fit.FitError):
        fit.fit_pump(time, low, high, 0.1, 1e-6, UT)


def test_fit_pump_swapped_pins_fail():
    time, low, high = pump_record()
    with pytest.raises(fit.FitError):
        fit.fit_pump(time, high, low, 0.1, 1e-6, UT)


def test_fit_pump_open_window_fails():
    time, low, high = pump_record(tpump=10e-6)
    with pytest.raises(fit.FitError):
        fit.fit_pump(time, low, high, 0.1, 1e-6, UT)


def release_record(tau, vt, n, ispec=2e-3, vdd=1.2, level=0.1, start=1e-6):
    """The clamp's current at XG = level after EN rises at `start`, as fit_clamp_release reads it."""
    time = np.arange(0.0, 3e-6, 0.5e-9)
    after = np.clip(time - start, 0, None)
    gate = vdd * np.exp(-after / tau)
    return time, fit.clamp_current(level, gate, ispec, vt, n, UT)


@pytest.mark.parametrize("tau, vt, n", [(0.25e-6, 0.45, 1.2), (0.6e-6, 0.8, 1.1), (0.4e-6, 0.6, 1.3)])
def test_fit_clamp_release_known(tau, vt, n):
    time, current = release_record(tau, vt, n)
    fitted_tau, fitted_vt, ispec, error = fit.fit_clamp_release(time, current, 1e-6, 0.1, 1.2, UT, n)
    assert fitted_tau == pytest.approx(tau, rel=1e-3)
    assert fitted_vt == pytest.approx(vt, abs=1e-3)
    assert ispec == pytest.approx(2e-3, rel=1e-3)
    assert error < 1e-3


def test_fit_clamp_release_that_never_lets_go_fails():
    time, current = release_record(0.25e-6, 0.45, 1.2)
    with pytest.raises(fit.FitError):
        fit.fit_clamp_release(time, np.maximum(current, 0.05 * current[0]), 1e-6, 0.1, 1.2, UT, 1.2)


def test_fit_clamp_release_of_another_shape_fails():
    # a current that falls in steps is no transistor's release
    time = np.arange(0.0, 3e-6, 0.5e-9)
    current = 2e-3 * np.where(time < 1.2e-6, 1.0, np.where(time < 1.4e-6, 0.1, 1e-5))
    with pytest.raises(fit.FitError):
        fit.fit_clamp_release(time, current, 1e-6, 0.1, 1.2, UT, 1.2)


def test_clamp_current_ends():
    # a resistor at full gate, nothing once released, e for each n U_T of the gate below threshold
    small = fit.clamp_current(np.array([1e-4, 2e-4]), 1.2, 2e-3, 0.4, 1.2, UT)
    assert small[1] / small[0] == pytest.approx(2.0, rel=1e-3)
    assert fit.clamp_current(0.1, 0.0, 2e-3, 0.4, 1.2, UT) == 0.0
    tail = fit.clamp_current(0.1, np.array([0.25, 0.25 + 1.2 * UT]), 2e-3, 0.6, 1.2, UT)
    assert tail[1] / tail[0] == pytest.approx(math.e, rel=0.01)
    assert fit.clamp_current(-0.1, 1.2, 2e-3, 0.4, 1.2, UT) < 0


# KICK
def test_envelope_at_known():
    time = np.arange(0.0, 25e-6, 1.4e-9)
    current = 17e-9 * np.exp(1e4 * (time - 20e-6)) * np.sin(W * time + 0.3) + 1e-12
    assert fit.envelope_at(time, current, 20e-6, 13.56e6, 27) == pytest.approx(17e-9, rel=0.002)


def test_envelope_at_outside_the_run_fails():
    time = np.arange(0.0, 21e-6, 1.4e-9)
    with pytest.raises(fit.FitError):
        fit.envelope_at(time, np.sin(W * time), 20.5e-6, 13.56e6, 27)


def test_reach_time_known():
    time = np.arange(0.0, 10e-6, 1e-9)
    values = 0.7 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 2e-6), 0.0)
    assert fit.reach_time(time, values, 1e-6, 0.7 * (1 - math.exp(-1))) == pytest.approx(2e-6, rel=1e-3)
    assert fit.reach_time(time, values, 1e-6, 0.8) == math.inf


# ZERO OF THE GROWTH
def growth_in_inverse(envelope, running=0.7e-3, slope=3.0):
    """A growth rate falling as 1/A, zero at the running envelope (1/s)."""
    return slope * (1 / envelope - 1 / running)


def test_zero_in_inverse_known():
    points = [{"envelope": amp, "growth": growth_in_inverse(amp)} for amp in (0.35e-3, 1.05e-3)]
    assert 1 / fit.zero_in_inverse(points) == pytest.approx(0.7e-3, rel=1e-9)


def test_zero_in_inverse_takes_the_nearest_of_each_sign_in_either_order():
    amplitudes = (0.2e-3, 0.6e-3, 0.8e-3, 2e-3)
    points = [{"envelope": amp, "growth": growth_in_inverse(amp) + (5e-3 / amp) ** 2} for amp in amplitudes]
    nearest = [points[1], points[2]]
    expected = fit.zero_in_inverse(nearest)
    assert fit.zero_in_inverse(points) == pytest.approx(expected, rel=1e-12)
    assert fit.zero_in_inverse(points[::-1]) == pytest.approx(expected, rel=1e-12)
    assert fit.zero_in_inverse(points) != pytest.approx(fit.zero_in_inverse([points[0], points[3]]), rel=1e-3)


def test_zero_in_inverse_needs_both_signs():
    growing = [{"envelope": amp, "growth": growth_in_inverse(amp)} for amp in (0.3e-3, 0.5e-3)]
    with pytest.raises(fit.FitError):
        fit.zero_in_inverse(growing)


def test_zero_in_inverse_refuses_a_swapped_sign():
    # a growth rising with the amplitude has no stable running point
    points = [{"envelope": 0.35e-3, "growth": -100.0}, {"envelope": 1.05e-3, "growth": 100.0}]
    with pytest.raises(fit.FitError):
        fit.zero_in_inverse(points)
