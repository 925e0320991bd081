"""Critical-transconductance sizing of the MARXO core from one operating-point run.

    python3 model/size_core.py RUNLOG

RUNLOG holds the op bench's `name = number` lines (its run.log, or a text file of those lines).
"""

import math
import re
import sys

import numpy as np

# CRYSTAL AND LOADS
F0 = 13.56e6
W0 = 2 * math.pi * F0
R1 = 35.0
SAFETY = 4.0
C_SHUNT = 6e-12
C_XG_XS = 10e-12
C_XS = 60e-12
C_PAD = 1e-12

# AMPLITUDE
# Tail-limited fundamental 1.9*I_T against 0.85*G_m,crit, the share of V_XG across gate and source.
FUNDAMENTAL = 1.9
GATE_SHARE = 0.85
AMPLITUDE_BUDGET_V = (0.35, 0.60)
UNIT_CURRENT = 25e-6

# FIGURES OF THE OP BENCH, WITH THEIR SCALE TO SI
FIGURES = {
    "t1_id_ua": 1e-6,
    "t1_gm_ms": 1e-3,
    "t1_gmb_ms": 1e-3,
    "t1_gds_ms": 1e-3,
    "t1_cgs_ff": 1e-15,
    "t1_cgd_ff": 1e-15,
    "tail_gds_ms": 1e-3,
    "xg_c_pf": 1e-12,
    "xg_g_us": 1e-6,
    "xs_c_pf": 1e-12,
    "xs_g_ms": 1e-3,
}

# XS's conductance from the .ac run must equal gm + Gs from the operating point; a transient
# operating point that never settled, or figures of two different runs, break it.
CONSISTENCY = 0.05

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def admittance(gm, gs, c0, ca, cb, g0=0.0, w=W0):
    """Y at the crystal terminals: jwC0 + jwCa(Gs + jwCb)/(gm + Gs + jw(Ca + Cb)), plus the loss G0 at XG."""
    return g0 + 1j * w * c0 + 1j * w * ca * (gs + 1j * w * cb) / (gm + gs + 1j * w * (ca + cb))


def rn(gm, gs, c0, ca, cb, g0=0.0, w=W0):
    """Negative resistance -Re(1/Y) in ohm."""
    return -(1.0 / admittance(gm, gs, c0, ca, cb, g0, w)).real


def peak(gs, c0, ca, cb, g0=0.0):
    """Largest R_n over gm and the gm where it lies."""
    grid = np.logspace(-6, 0, 6001)
    values = rn(grid, gs, c0, ca, cb, g0)
    i = int(np.argmax(values))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
    for _ in range(200):
        a = lo + (hi - lo) * 0.382
        b = lo + (hi - lo) * 0.618
        if rn(a, gs, c0, ca, cb, g0) < rn(b, gs, c0, ca, cb, g0):
            lo = a
        else:
            hi = b
    gm = 0.5 * (lo + hi)
    return gm, rn(gm, gs, c0, ca, cb, g0)


def gm_for(target, gs, c0, ca, cb, g0=0.0):
    """Least gm that gives R_n = target, on the rising side below the peak; None if out of reach."""
    gm_peak, rn_peak = peak(gs, c0, ca, cb, g0)
    if rn_peak < target:
        return None
    lo, hi = 0.0, gm_peak
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if rn(mid, gs, c0, ca, cb, g0) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def read_figures(path):
    """The op bench's figures in SI units; InputError if the file is missing or garbled."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise InputError(f"{path} is not text") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise InputError(f"{path}:{number}: {name} is not a number: {raw!r}") from error
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: {name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise InputError(f"{path}:{number}: {name} given twice with different values")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise InputError(f"{path}: missing figures: {', '.join(missing)}")
    si = {name: found[name] * scale for name, scale in FIGURES.items()}
    for name in ("t1_id_ua", "t1_gm_ms", "xg_c_pf", "xs_c_pf"):
        if si[name] <= 0:
            raise InputError(f"{path}: {name} must be positive, got {found[name]}")
    for name in ("t1_gmb_ms", "t1_gds_ms", "t1_cgs_ff", "t1_cgd_ff", "tail_gds_ms", "xg_g_us"):
        if si[name] < 0:
            raise InputError(f"{path}: {name} must not be negative, got {found[name]}")
    if si["xg_c_pf"] < si["t1_cgs_ff"] or si["xs_c_pf"] < si["t1_cgs_ff"]:
        raise InputError(f"{path}: the pin capacitances are smaller than T1's C_gs")
    expected = si["t1_gm_ms"] + si["t1_gmb_ms"] + si["t1_gds_ms"] + si["tail_gds_ms"]
    if abs(si["xs_g_ms"] - expected) > CONSISTENCY * expected:
        raise InputError(
            f"{path}: XS conductance {found['xs_g_ms']} mS disagrees with gm + Gs = {expected * 1e3:.4g} mS"
        )
    return si


def circuit(fig):
    """Plan's elements from the op figures: the pin capacitances other than C_gs go to C_0 and C_b."""
    cgs = fig["t1_cgs_ff"]
    return {
        "gm": fig["t1_gm_ms"],
        "gs": fig["t1_gmb_ms"] + fig["t1_gds_ms"] + fig["tail_gds_ms"],
        "c0": C_SHUNT + C_PAD + fig["xg_c_pf"] - cgs,
        "ca": C_XG_XS + cgs,
        "cb": C_XS + C_PAD + fig["xs_c_pf"] - cgs,
        "g0": fig["xg_g_us"],
    }


def sizing(fig):
    """Critical gm, gm for 4*R1, R_n at the bench's gm, and the tail current that follows."""
    c = circuit(fig)
    args = (c["gs"], c["c0"], c["ca"], c["cb"], c["g0"])
    gm_crit = gm_for(R1, *args)
    gm_safe = gm_for(SAFETY * R1, *args)
    if gm_crit is None or gm_safe is None:
        raise InputError("the loads allow no R_n of 4*R1 at any gm")
    gm_peak, rn_peak = peak(*args)
    it = fig["t1_id_ua"]
    gm_per_amp = c["gm"] / it
    amplitude = FUNDAMENTAL * it / (GATE_SHARE * gm_crit)
    return {
        "rn_model_ohm": rn(c["gm"], *args),
        "gm_crit_ms": gm_crit * 1e3,
        "gm_140_ms": gm_safe * 1e3,
        "gm_margin": c["gm"] / gm_safe,
        "rn_peak_ohm": rn_peak,
        "gm_peak_ms": gm_peak * 1e3,
        "gs_ms": c["gs"] * 1e3,
        "c0_pf": c["c0"] * 1e12,
        "ca_pf": c["ca"] * 1e12,
        "cb_pf": c["cb"] * 1e12,
        "gm_over_id": gm_per_amp,
        "it_ua": it * 1e6,
        "it_140_ua": gm_safe / gm_per_amp * 1e6,
        "xg_amp_mv": amplitude * 1e3,
        "it_amp_lo_ua": AMPLITUDE_BUDGET_V[0] * GATE_SHARE * gm_crit / FUNDAMENTAL * 1e6,
        "it_amp_hi_ua": AMPLITUDE_BUDGET_V[1] * GATE_SHARE * gm_crit / FUNDAMENTAL * 1e6,
        "tail_units": it / UNIT_CURRENT,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: size_core.py RUNLOG", file=sys.stderr)
        return 2
    try:
        result = sizing(read_figures(argv[1]))
    except InputError as error:
        print(f"size_core: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
