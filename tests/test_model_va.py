import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "marxo_amp.osdi"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import size_core  # noqa: E402

UT = 1.380649e-23 * 300.15 / 1.602176634e-19
VDD = 1.2
PARAMS = {"ispec": 2e-3, "v0": 0.35, "n": 1.25, "lambda": 0.05, "cgs": 0.3e-12, "cgd": 0.5e-12, "rgd": 2e3,
          "csb": 1.1e-12, "itail": 120e-6, "gtail": 40e-6, "vs0": 0.3, "vsat": 0.1, "kdiv": 0.6, "rg": 370e3,
          "iclamp": 1e-3, "vtclamp": 0.4, "roff": 1e9}

DECK = """marxo_amp known answer
.model amp marxo_amp {card}
Vdd vdd 0 1.2
Ven en 0 1.2
Namp xg xs en vdd 0 amp
C0 xg 0 6p
Ca xg xs 10p
Cb xs 0 60p
Cpadg xg 0 1p
Cpads xs 0 1p
Iin 0 xg dc 0 ac 1
.temp 27
.control
pre_osdi {osdi}
op
let xg_v = v(xg)
let xs_v = v(xs)
print xg_v xs_v
ac lin 5 13.54meg 13.58meg
let rn_ohm = -real(v(xg)[2])
print rn_ohm
.endc
.end
"""


def t1_current(vg, vs):
    p = PARAMS
    return fit.ekv_current(vg, vs, p["ispec"], p["v0"], p["n"], UT, vd=VDD) * (1 + p["lambda"] * (VDD - vs))


def tail_current(vs):
    p = PARAMS
    return (p["itail"] + p["gtail"] * (vs - p["vs0"])) * fit.headroom(vs, p["vsat"]) + vs / p["roff"]


def expected():
    """Operating point by bisection, then R_n from the plan's admittance with the model's own elements."""
    p = PARAMS
    g0 = 1 / p["rg"] + 1 / p["roff"]
    vg = p["kdiv"] * VDD / (1 + p["rg"] / p["roff"])
    low, high = 0.0, vg
    for _ in range(200):
        vs = 0.5 * (low + high)
        if t1_current(vg, vs) > tail_current(vs):
            low = vs
        else:
            high = vs
    h = 1e-6
    gm = (t1_current(vg + h, vs) - t1_current(vg - h, vs)) / (2 * h)
    # T1's source and the tail together, against XS
    g_source = -(t1_current(vg, vs + h) - t1_current(vg, vs - h)) / (2 * h)
    g_tail = (tail_current(vs + h) - tail_current(vs - h)) / (2 * h)
    gs = g_source - gm + g_tail
    # C_gd's branch with its series loss, as a capacitance and a conductance at 13.56 MHz
    w = 2 * math.pi * 13.56e6
    branch = 1 / (p["rgd"] + 1 / (1j * w * p["cgd"]))
    rn = size_core.rn(float(gm), float(gs), 7e-12 + branch.imag / w, 10e-12 + p["cgs"], 61e-12 + p["csb"],
                      g0 + branch.real)
    return vg, vs, rn, float(gs / gm)


def test_model_matches_its_equations(tmp_path):
    assert OSDI.is_file(), "build/marxo_amp.osdi is missing: run make build"
    card = " ".join(f"{name}={value!r}" for name, value in PARAMS.items())
    deck = tmp_path / "known.sp"
    deck.write_text(DECK.format(card=card, osdi=OSDI), encoding="utf-8")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    vg, vs, rn, body = expected()
    # the body effect and the tail must matter here, or the case would not catch their loss
    assert body > 0.2
    assert float(found["xg_v"]) == pytest.approx(vg, abs=1e-6)
    assert float(found["xs_v"]) == pytest.approx(vs, abs=1e-5)
    assert float(found["rn_ohm"]) == pytest.approx(rn, rel=1e-3)
    assert 100 < rn < 400 and math.isfinite(rn)
