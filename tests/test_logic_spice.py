import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_spice"
sys.path.insert(0, str(ROOT / "flow"))

import logic_spice  # noqa: E402

PORTS = ["EN", "CLK", "Q"]


def type_out(name, ports=PORTS, cells="cells.spice"):
    pins = logic_spice.cell_pins((CASES / cells).read_text())
    return logic_spice.type_out((CASES / name).read_text(), pins, ports)


# A KNOWN SMALL NETLIST
def test_small_netlist():
    assert type_out("small.v") == (CASES / "small.spice").read_text()


def test_pins_follow_the_spice_order_not_the_verilog_order():
    flip_flop = [line for line in type_out("small.v").splitlines() if line.endswith("sg13g2_dfrbpq_1")]
    # Verilog lists RESET_B, D, Q, CLK; the cell's SPICE wants Q CLK D RESET_B
    assert flip_flop == ["Xq__DFF_PN0_ Q CLK d_0_ EN VDD VSS sg13g2_dfrbpq_1"]


def test_ports_in_the_order_asked():
    assert type_out("small.v", ["Q", "EN", "CLK"]).splitlines()[1] == ".subckt small Q EN CLK VDD VSS"


# WHAT MUST FAIL
@pytest.mark.parametrize("name, message", [
    ("assign.v", "not a cell instance"),
    ("constant.v", "a constant"),
    ("unknown_cell.v", "sg13g2_inv_8 is not in"),
    ("open_pin.v", "open"),
    ("extra_pin.v", "has no pin B"),
    ("case_clash.v", "one SPICE node"),
    ("name_clash.v", "one SPICE node"),
    ("truncated.v", "no module"),
])
def test_broken_netlist_fails(name, message):
    with pytest.raises(logic_spice.NetlistError, match=message):
        type_out(name)


@pytest.mark.parametrize("ports", [["EN", "CLK"], ["EN", "CLK", "Q", "X"], ["EN", "CLK", "CLK"]])
def test_wrong_port_list_fails(ports):
    with pytest.raises(logic_spice.NetlistError, match="ports"):
        type_out("small.v", ports)


def test_continued_subckt_line_fails():
    text = (CASES / "cells.spice").read_text().replace("Q CLK D RESET_B VDD VSS", "Q CLK D\n+ RESET_B VDD VSS")
    with pytest.raises(logic_spice.NetlistError, match="continues"):
        logic_spice.cell_pins(text)


def test_cells_without_subckt_fail():
    with pytest.raises(logic_spice.NetlistError):
        logic_spice.cell_pins("* nothing here\n")


# THE SCRIPT
def run(tmp_path, verilog, ports="EN,CLK,Q"):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_spice.py"), str(CASES / verilog),
                           str(CASES / "cells.spice"), str(out), ports],
                          capture_output=True, text=True, timeout=60)
    return done, out


def test_script_writes_the_netlist(tmp_path):
    done, out = run(tmp_path, "small.v")
    assert done.returncode == 0
    assert out.read_text() == (CASES / "small.spice").read_text()


@pytest.mark.parametrize("verilog", ["assign.v", "missing.v"])
def test_script_fails_and_writes_nothing(tmp_path, verilog):
    done, out = run(tmp_path, verilog)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert not out.exists()
