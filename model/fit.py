"""Parameters of model/marxo_amp.va from the transistor runs of one corner, and the model's known-answer figures."""

import math

import numpy as np


class FitError(Exception):
    """A parameter that can't be fitted from the data."""


# EKV
def softplus(u):
    """ln(1 + exp(u)) without overflow."""
    u = np.asarray(u, dtype=float)
    return np.maximum(u, 0) + np.log1p(np.exp(-np.abs(u)))


def ekv_f(x):
    """Normalised EKV current, ln^2(1 + exp(x/2)): exp(x) in weak inversion, x^2/4 in strong."""
    return softplus(np.asarray(x, dtype=float) / 2) ** 2


def ekv_f_inverse(current):
    """x with ekv_f(x) = current, for current > 0."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise FitError("the EKV inverse needs positive currents")
    root = np.sqrt(current)
    # ln(exp(s) - 1) = s + ln(1 - exp(-s))
    return 2 * (root + np.log(-np.expm1(-root)))


def ekv_current(vg, vs, ispec, v0, n, ut, vd=None):
    """Forward current of T1 referred to the bulk, less the reverse one when the drain is given."""
    vp = (np.asarray(vg, dtype=float) - v0) / n
    current = ispec * ekv_f((vp - vs) / ut)
    if vd is not None:
        current = current - ispec * ekv_f((vp - vd) / ut)
    return current


def ekv_gm(vg, vs, ispec, v0, n, ut):
    """dI/dv_g of the forward current."""
    x = ((np.asarray(vg, dtype=float) - v0) / n - vs) / ut
    # d/dx ln^2(1 + e^(x/2)) = ln(1 + e^(x/2)) / (1 + e^(-x/2))
    derivative = softplus(x / 2) / (1 + np.exp(-x / 2))
    return ispec * derivative / (n * ut)


# CHECKS
def monotonic_rising(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 3:
        raise FitError(f"{name}: fewer than three points")
    if not np.all(np.isfinite(x)):
        raise FitError(f"{name}: not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: does not rise")
    return x


def band(current, centre, ratio):
    """Points whose current lies within a factor `ratio` of `centre`."""
    return (current >= centre / ratio) & (current <= centre * ratio)


# T1
def slope_factor(vg, current, current_step, step, centre, ratio=2.0):
    """n from two sweeps of the gate at source voltages `step` apart: at equal current the gate moves n times
    the source, so g_mb = (n - 1) g_m. Averaged over currents within `ratio` of `centre`."""
    vg = monotonic_rising(vg, "gate sweep")
    if step <= 0:
        raise FitError("the source step must be positive")
    current = np.asarray(current, dtype=float)
    current_step = np.asarray(current_step, dtype=float)
    shifts = []
    for level in np.geomspace(centre / ratio, centre * ratio, 9):
        shifts.append(gate_at(vg, current_step, level) - gate_at(vg, current, level))
    n = float(np.mean(shifts)) / step
    if not 1.0 <= n <= 3.0:
        raise FitError(f"slope factor {n:.4g} lies outside 1 to 3")
    return n


def gate_at(vg, current, level):
    """Gate voltage where the swept current reaches `level`, interpolated in log current."""
    if not np.all(current[1:] > current[:-1]):
        raise FitError("T1's current does not rise with its gate")
    if not current[0] < level < current[-1]:
        raise FitError(f"{level:.4g} A lies outside the sweep, {current[0]:.4g} to {current[-1]:.4g} A")
    return float(np.interp(math.log(level), np.log(np.maximum(current, 1e-30)), vg))


def fit_ekv(vg, current, vs, n, ut, centre, ratio=4.0):
    """Specific current I_S and threshold V_0 of T1 for a given n, from a sweep of the gate at source voltage vs.

    The residual is the gate voltage that the model needs for each measured current, over currents within
    `ratio` of `centre`; V_0 is its mean for each I_S, and I_S is searched in log scale."""
    vg = monotonic_rising(vg, "gate sweep")
    current = np.asarray(current, dtype=float)
    keep = band(current, centre, ratio)
    if np.count_nonzero(keep) < 5:
        raise FitError(f"fewer than five points within a factor {ratio} of {centre:.4g} A")
    gate = vg[keep]
    level = current[keep]

    def residual(log_ispec):
        shape = n * vs + n * ut * ekv_f_inverse(level / math.exp(log_ispec))
        v0 = float(np.mean(gate - shape))
        return v0, gate - shape - v0

    def cost(log_ispec):
        return float(np.sqrt(np.mean(residual(log_ispec)[1] ** 2)))

    low, high = math.log(centre / 1e3), math.log(centre * 1e4)
    grid = np.linspace(low, high, 141)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise FitError("the specific current lies at the edge of its search")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(80):
        a = low + 0.382 * (high - low)
        b = low + 0.618 * (high - low)
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    log_ispec = 0.5 * (low + high)
    v0, error = residual(log_ispec)
    return math.exp(log_ispec), v0, float(np.sqrt(np.mean(error ** 2)))


def ekv_error(vg, current, vs, ispec, v0, n, ut, centre, ratio):
    """Largest error of the model's current against the swept one, in percent of the swept, over currents
    within `ratio` of `centre`."""
    current = np.asarray(current, dtype=float)
    keep = band(current, centre, ratio)
    if np.count_nonzero(keep) < 5:
        raise FitError(f"fewer than five points within a factor {ratio} of {centre:.4g} A")
    model = ekv_current(np.asarray(vg, dtype=float)[keep], vs, ispec, v0, n, ut)
    return float(100 * np.max(np.abs(model / current[keep] - 1)))


def drain_lambda(current, gds, vds):
    """lambda of I = I_f (1 + lambda v_ds) from the current and g_ds at v_ds."""
    if current <= 0:
        raise FitError("T1 carries no current at the operating point")
    if gds < 0:
        raise FitError(f"negative output conductance {gds:.4g} S")
    forward = current - gds * vds
    if forward <= 0:
        raise FitError("the output conductance exceeds the current's own scale")
    return gds / forward


# TAIL
def headroom(v, vsat):
    """Tail's share of its saturated current at v_xs: tanh(v |v| / vsat^2)."""
    v = np.asarray(v, dtype=float)
    return np.tanh(v * np.abs(v) / vsat ** 2)


def headroom_slope(v, vsat):
    return 2 * abs(v) / vsat ** 2 / math.cosh(v * abs(v) / vsat ** 2) ** 2


def fit_tail(v, current, v_op, span=0.02):
    """I_T, g_tail at v_op and the headroom vsat, from the tail's current against XS with T1 off.

    vsat is where the current is tanh(1) of the straight line through the operating point; I_T and g_tail are
    then set so that the model's current and slope at v_op are the measured ones."""
    v = monotonic_rising(v, "tail sweep")
    current = np.asarray(current, dtype=float)
    if not (v[0] <= v_op - span and v_op + span <= v[-1]):
        raise FitError(f"the tail sweep does not span {v_op:.4g} V +- {span} V")
    i_op = float(np.interp(v_op, v, current))
    if i_op <= 0:
        raise FitError("the tail sinks no current at the operating point")
    slope = (float(np.interp(v_op + span, v, current)) - float(np.interp(v_op - span, v, current))) / (2 * span)
    below = v <= v_op
    share = current[below] / (i_op + slope * (v[below] - v_op))
    target = math.tanh(1.0)
    index = np.nonzero((share[:-1] < target) & (share[1:] >= target))[0]
    if index.size == 0:
        raise FitError("the tail's current never crosses its knee below the operating point")
    k = int(index[-1])
    vsat = float(np.interp(target, share[k:k + 2], v[below][k:k + 2]))
    h = float(headroom(v_op, vsat))
    itail = i_op / h
    gtail = (slope - itail * headroom_slope(v_op, vsat)) / h
    return itail, gtail, vsat


# GATE BIAS
def fit_bias(vg, current_in, v_op, vdd, span=0.05):
    """Divider ratio and the resistance behind XG, from the current into XG near its operating point:
    i = (v_g - kdiv VDD) / R_g on a straight line."""
    vg = monotonic_rising(vg, "gate sweep")
    keep = np.abs(vg - v_op) <= span
    if np.count_nonzero(keep) < 5:
        raise FitError(f"fewer than five points within {span} V of {v_op:.4g} V")
    slope, intercept = np.polyfit(vg[keep], np.asarray(current_in, dtype=float)[keep], 1)
    if slope <= 0:
        raise FitError("the gate bias has no positive conductance")
    rg = 1 / slope
    kdiv = -intercept * rg / vdd
    if not 0 < kdiv < 1:
        raise FitError(f"divider ratio {kdiv:.4g} lies outside 0 to 1")
    return kdiv, rg


# ENABLE
def fit_enable(v_en, current):
    """Enable threshold and width of 0.5 (1 + tanh((v - ven)/width)) from the tail's current against EN.

    The share runs from the current at EN low (0) to the one at EN high (1); ven is where it is one half, and
    width the mean distance from there to the shares 0.119 and 0.881."""
    v_en = monotonic_rising(v_en, "enable sweep")
    current = np.asarray(current, dtype=float)
    span = current[-1] - current[0]
    if span == 0:
        raise FitError("the enable sweep moves no current")
    share = (current - current[0]) / span

    def level(target):
        index = np.nonzero((share[:-1] < target) & (share[1:] >= target))[0]
        if index.size != 1:
            raise FitError(f"the enable share crosses {target:.3g} {index.size} times, not once")
        k = int(index[0])
        return float(np.interp(target, share[k:k + 2], v_en[k:k + 2]))

    middle = level(0.5)
    low = level(0.5 * (1 - math.tanh(1.0)))
    high = level(0.5 * (1 + math.tanh(1.0)))
    return middle, 0.5 * (high - low)


# CLAMP
def fit_clamp(vg, current_in, level):
    """Resistance of the power-down clamp from the current into XG: the chord from XG at VSS to `level`."""
    vg = monotonic_rising(vg, "clamp sweep")
    if not vg[0] <= 0 < level <= vg[-1]:
        raise FitError(f"the clamp sweep does not span 0 to {level} V")
    current_in = np.asarray(current_in, dtype=float)
    step = float(np.interp(level, vg, current_in) - np.interp(0.0, vg, current_in))
    if step <= 0:
        raise FitError("the clamp sinks no current from XG")
    return level / step


# ENABLE TRANSIENTS
def settle_time(time, values, start, share=1 - math.exp(-1)):
    """Time from `start` until values have moved `share` of the way from their level at start to their
    last level: a first-order lag's time constant for the default share."""
    time = monotonic_rising(time, "time")
    values = np.asarray(values, dtype=float)
    if not time[0] < start < time[-1]:
        raise FitError(f"{start:.4g} s lies outside the run")
    first = float(np.interp(start, time, values))
    span = values[-1] - first
    if span == 0:
        raise FitError("the record does not move after the step")
    moved = (values - first) / span
    after = time > start
    index = np.nonzero(after[1:] & (moved[:-1] < share) & (moved[1:] >= share))[0]
    if index.size == 0:
        raise FitError(f"the record never moves {share:.3g} of its way")
    k = int(index[0])
    return float(np.interp(share, moved[k:k + 2], time[k:k + 2])) - start


def reach_time(time, values, start, level):
    """Time from `start` until values first rise to `level`; infinite if they never do."""
    time = monotonic_rising(time, "time")
    values = np.asarray(values, dtype=float)
    if not time[0] < start < time[-1]:
        raise FitError(f"{start:.4g} s lies outside the run")
    after = time > start
    index = np.nonzero(after[1:] & (values[:-1] < level) & (values[1:] >= level))[0]
    if index.size == 0:
        return math.inf
    k = int(index[0])
    return float(np.interp(level, values[k:k + 2], time[k:k + 2])) - start


def clamp_current(v, gate, ispec, vt, n, ut):
    """The power-down clamp, an NMOS from XG (its drain) to VSS (its source and bulk), with its gate at `gate`:
    I_S (F(x) - F(x - v/U_T)) with x = (gate - V_T)/(n U_T), so that it conducts as a resistor at full gate,
    saturates as its gate nears threshold and fades exponentially below it; less its current with the gate at
    VSS, its leak once released, which the gate bias's fit already holds. The same as in model/marxo_amp.va."""
    v = np.asarray(v, dtype=float)

    def drain(gate_level):
        x = (gate_level - vt) / (n * ut)
        return ekv_f(x) - ekv_f(x - v / ut)
    return ispec * (drain(np.asarray(gate, dtype=float)) - drain(0.0))


def release_share(after, tau, vt, n, ut, vdd, level):
    """The clamp's current at XG = level, `after` EN's rise, over its current at full gate: its gate falls from
    VDD as exp(-t/tau) through its RC."""
    gate = vdd * np.exp(-np.asarray(after, dtype=float) / tau)
    return clamp_current(level, gate, 1.0, vt, n, ut) / clamp_current(level, vdd, 1.0, vt, n, ut)


RELEASE_SPAN = (0.002, 0.8)   # shares of the clamp's current over which its release is fitted


def nelder_mead(cost, start, steps, tolerance=1e-10, iterations=2000):
    """Minimum of cost near start by the simplex of Nelder and Mead."""
    points = [np.asarray(start, dtype=float)]
    for index, step in enumerate(steps):
        point = points[0].copy()
        point[index] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_clamp_release(time, current, start, level, vdd, ut, n):
    """The clamp's gate time constant tau and threshold V_T, for a slope factor n (T1's: the same device), and
    its specific current, from its current after EN rises with XG held at `level` (the pump's current taken off
    by the caller): the least squares of ln(share) against release_share, over shares from 0.8 down to 0.002 and
    before the record's lowest point, past which the pump's closing window shows. Its tail below threshold
    shapes XG's rise as the clamp lets go, and with it the crystal's kick from EN. Returns tau, V_T, I_S and the
    RMS error of ln(share)."""
    time = monotonic_rising(time, "time")
    current = np.asarray(current, dtype=float)
    if not time[0] < start < time[-1]:
        raise FitError(f"{start:.4g} s lies outside the run")
    full = float(np.interp(start, time, current))
    if full <= 0:
        raise FitError("the clamp sinks no current when EN rises")
    after = time > start
    lowest = time[after][int(np.argmin(current[after]))]
    share = current / full
    keep = after & (time < lowest) & (share > RELEASE_SPAN[0]) & (share < RELEASE_SPAN[1])
    if np.count_nonzero(keep) < 10 or float(np.min(share[after])) > 2 * RELEASE_SPAN[0]:
        raise FitError(f"the clamp's current does not fall to {2 * RELEASE_SPAN[0]:.3g} of its level")
    t, measured = time[keep] - start, np.log(share[keep])
    below = np.nonzero(after & (share <= 0.5))[0]
    k = int(below[0])
    half = float(np.interp(0.5, [share[k], share[k - 1]], [time[k], time[k - 1]])) - start

    def cost(x):
        tau, vt = math.exp(x[0]), x[1]
        if not 0 < vt < vdd:
            return math.inf
        model = release_share(t, tau, vt, n, ut, vdd, level)
        if np.any(model <= 0):
            return math.inf
        return float(np.sqrt(np.mean((np.log(model) - measured) ** 2)))

    def tau_at(vt):
        """tau that puts the half of the release where the record has it, for a threshold vt: the gate
        level that halves the current, by bisection, reached at the half's time."""
        low, high = 0.0, vdd
        for _ in range(60):
            gate = 0.5 * (low + high)
            if float(clamp_current(level, gate, 1.0, vt, n, ut) / clamp_current(level, vdd, 1.0, vt, n, ut)) < 0.5:
                low = gate
            else:
                high = gate
        return half / math.log(vdd / (0.5 * (low + high)))

    # thresholds on a grid, each with the tau that meets the half, then the simplex from the best of them
    grid = []
    for vt in np.linspace(0.02, 0.98, 97) * vdd:
        x = (math.log(tau_at(vt)), vt)
        grid.append((cost(x), x))
    best_cost, best = min(grid)
    if not math.isfinite(best_cost):
        raise FitError("no clamp release fits the record")
    point, error = nelder_mead(cost, best, (0.02, 0.005))
    if error > 0.15:
        raise FitError(f"the clamp's release misses its record by {error:.3g} in ln(share)")
    tau, vt = math.exp(point[0]), float(point[1])
    ispec = full / float(clamp_current(level, vdd, 1.0, vt, n, ut))
    return tau, vt, ispec, error


def pump_share(v, vp, ut):
    """The pump's current at XG = v over its current at VSS. The pump is an NMOS from VDD with XG for its source
    and its gate held: F((V_P - v)/U_T) / F(V_P/U_T) with its pinch-off V_P above VSS, so that its current falls
    as (V_P - v)^2 in strong inversion and by e for each U_T in weak. The same as in model/marxo_amp.va."""
    return ekv_f((vp - np.asarray(v, dtype=float)) / ut) / ekv_f(vp / ut)


def fit_pump(time, low, high, level, start, ut):
    """Re-enable pump from the current that XG sources into a pin held at VSS (`low`) and at `level` above
    (`high`), both less their last value, the grid resistor's: its current at VSS, the time from `start` until it
    halves, and its pinch-off V_P (pump_share at U_T), from the two currents read late in the window, where the
    clamp has let go."""
    time = monotonic_rising(time, "time")
    low = np.asarray(low, dtype=float) - low[-1]
    high = np.asarray(high, dtype=float) - high[-1]
    after = time > start
    ipump = float(np.max(low[after]))
    if ipump <= 0:
        raise FitError("the pump sources no current at VSS")
    on = after & (low >= 0.9 * ipump)
    last = int(np.nonzero(on)[0][-1])
    falling = np.nonzero(after & (np.arange(time.size) > last) & (low < 0.5 * ipump))[0]
    if falling.size == 0:
        raise FitError("the pump's window never closes in the run")
    k = int(falling[0])
    tpump = float(np.interp(0.5 * ipump, [low[k], low[k - 1]], [time[k], time[k - 1]])) - start
    if not 0 < high[last] < low[last]:
        raise FitError("the pump's current does not fall as XG rises")
    ratio = high[last] / low[last]
    # the share at `level` rises with V_P, from exp(-level/U_T) in weak inversion towards 1 in strong
    bottom, top = -1.0, 2.0
    if not float(pump_share(level, bottom, ut)) < ratio < float(pump_share(level, top, ut)):
        raise FitError(f"the pump's current at {level} V, {ratio:.4g} of its current at VSS, falls faster than "
                       "a transistor's in weak inversion or not at all")
    for _ in range(100):
        middle = 0.5 * (bottom + top)
        if float(pump_share(level, middle, ut)) < ratio:
            bottom = middle
        else:
            top = middle
    return ipump, 0.5 * (bottom + top), tpump


# CAPACITANCES
def capacitances(y, w, g_bias):
    """C_gs, C_gd (XG to AC ground), its series loss R_gd and C_sb from the macro's admittance matrix
    [[y11, y12], [y21, y22]] at w; g_bias is the conductance of the gate bias, the rest of Re(y11) is R_gd's:
    Re = (w C)^2 R / (1 + (w C R)^2) and Im = w C / (1 + (w C R)^2) of the series branch."""
    y = np.asarray(y, dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise FitError("the admittance matrix is not a finite 2 x 2")
    cgs = -y[0, 1].imag / w
    branch = y[0, 0] - g_bias - 1j * w * cgs
    if branch.real <= 0 or branch.imag <= 0:
        raise FitError(f"XG's admittance beyond C_gs and the bias is not a lossy capacitance: {branch:.4g} S")
    impedance = 1 / branch
    rgd = impedance.real
    cgd = -1 / (w * impedance.imag)
    csb = y[1, 1].imag / w - cgs
    for name, value in (("C_gs", cgs), ("C_sb", csb)):
        if value < 0:
            raise FitError(f"{name} from the admittance matrix is negative: {value:.4g} F")
    return cgs, cgd, rgd, csb


# KNOWN ANSWERS
def growth_rate(time, current, voltage, rest, inductance, capacitance, start, stop):
    """Growth rate (1/s) of the motional arm's envelope over [start, stop], with its rates over each half.

    The arm's stored energy L i^2 + C v^2, with v the capacitor's voltage from its rest level (XG's bias),
    holds the squared envelope without the carrier's ripple, so half the slope of its logarithm is the
    envelope's growth."""
    time = monotonic_rising(time, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    energy = arm_energy(current, voltage, rest, inductance, capacitance)
    if np.any(energy[(time >= start) & (time <= stop)] <= 0):
        raise FitError("the arm holds no energy in the window")

    def rate(begin, end):
        keep = (time >= begin) & (time <= end)
        if np.count_nonzero(keep) < 10:
            raise FitError("fewer than ten samples in the window")
        return float(np.polyfit(time[keep], np.log(energy[keep]), 1)[0]) / 2

    middle = 0.5 * (start + stop)
    return rate(start, stop), rate(start, middle), rate(middle, stop)


def arm_energy(current, voltage, rest, inductance, capacitance):
    """Energy stored in the motional arm, L i^2 + C v^2, with v the capacitor's voltage from its rest level."""
    swing = np.asarray(voltage, dtype=float) - rest
    return inductance * np.asarray(current, dtype=float) ** 2 + capacitance * swing ** 2


def expected_growth(rn, r1, l1):
    """(R_n - R1) / (2 L1)."""
    if l1 <= 0:
        raise FitError("the motional inductance must be positive")
    return (rn - r1) / (2 * l1)


def error_pct(value, reference):
    """Signed error of value against reference, in percent of the reference's size."""
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(value):
        raise FitError("no reference to compare with")
    return 100.0 * (value - reference) / abs(reference)


def zero_in_inverse(points):
    """1/A where the growth crosses zero, on the straight line in 1/A through the nearest growing and the
    nearest decaying point (dicts with "envelope" in A and "growth" in 1/s)."""
    growing = [point for point in points if point["growth"] > 0]
    decaying = [point for point in points if point["growth"] < 0]
    if not growing or not decaying:
        raise FitError("the growth has no change of sign to interpolate")
    below = min(growing, key=lambda point: point["growth"])
    above = max(decaying, key=lambda point: point["growth"])
    if not 0 < below["envelope"] < above["envelope"]:
        raise FitError("the growing envelope is not the smaller one")
    inverse_below, inverse_above = 1 / below["envelope"], 1 / above["envelope"]
    share = below["growth"] / (below["growth"] - above["growth"])
    return inverse_below + (inverse_above - inverse_below) * share


def envelope_at(time, current, centre, frequency, periods):
    """Amplitude of a sinusoid about `centre`: sqrt 2 times its RMS about its mean over `periods` whole periods at
    `frequency` centred there, resampled evenly. The crystal's motional current at a time after EN."""
    time = monotonic_rising(time, "time")
    if periods < 1 or frequency <= 0:
        raise FitError("the window needs a period or more at a positive frequency")
    half = 0.5 * periods / frequency
    if not time[0] <= centre - half < centre + half <= time[-1]:
        raise FitError(f"the window about {centre:.4g} s lies outside the run")
    points = 200 * int(periods)
    even = np.linspace(centre - half, centre + half, points, endpoint=False)
    values = np.interp(even, time, np.asarray(current, dtype=float))
    if not np.all(np.isfinite(values)):
        raise FitError("the current is not finite in the window")
    return float(math.sqrt(2) * np.std(values))
