import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

RULES = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")
DBU = 0.001


def write_gds(folder, shapes, name="case.gds"):
    """shapes: (layer, (left, bottom, right, top) in um), in the order given."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = str(folder / name)
    layout.write(path)
    return path


def tie(left, bottom, right, top):
    box = (left, bottom, right, top)
    return [(rules.ACTIV, box), (rules.PSD, box)]


def nplus(left, bottom, right, top):
    return [(rules.ACTIV, (left, bottom, right, top))]


def lub(path):
    return rules.lub_max_distance(*rules.read_layout(path))


def errors(path):
    return sum(rules.wide_space_errors(*rules.read_layout(path)).values())


# LU.B
def test_lub_farthest_corner_straight(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + nplus(15, 0, 20.9, 1))
    assert lub(path) == pytest.approx(19.9, abs=0.01)


def test_lub_just_outside(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + nplus(15, 0, 21.1, 1))
    assert lub(path) == pytest.approx(20.1, abs=0.01)


def test_lub_diagonal_is_euclidean(tmp_path):
    # farthest corner of the N+ box is 12 um right and 16 um up of the tie's corner: 20 um, not 28 or 16
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + nplus(9, 13, 13, 17))
    assert lub(path) == pytest.approx(20.0, abs=0.01)


def test_lub_interior_point_between_two_ties(tmp_path):
    # a long N+ strip between ties at both ends: the worst part is its middle, 20.5 um from each
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + tie(42, 0, 43, 1) + nplus(1, 0, 42, 1))
    assert lub(path) == pytest.approx(20.5, abs=0.04)


@pytest.mark.parametrize("order", [0, 1])
def test_lub_worst_of_two_areas_in_both_orders(tmp_path, order):
    areas = [nplus(5, 0, 6, 1), nplus(0, 24, 1, 25)]
    if order:
        areas.reverse()
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1])
    assert lub(path) == pytest.approx(24.0, abs=0.01)


def test_lub_ignores_nwell(tmp_path):
    # an N+ tap inside NWell is no N+ area outside a well, and a tie inside NWell ties no substrate
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 6, 1) + nplus(50, 0, 51, 1) + tie(40, 0, 41, 1)
    shapes += [(rules.NWELL, (39, -1, 52, 2))]
    assert lub(write_gds(tmp_path, shapes)) == pytest.approx(5.0, abs=0.01)


def test_lub_without_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        lub(write_gds(tmp_path, nplus(0, 0, 1, 1)))


def test_lub_without_nplus_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no N\\+ active"):
        lub(write_gds(tmp_path, tie(0, 0, 1, 1)))


# WIDE-LINE SPACING
def lines(layer, width, length, space, other_width=0.2):
    """A line of `width` and a parallel one of `other_width`, `space` apart over `length`."""
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, length, width + space + other_width))]


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, space, expected):
    assert errors(write_gds(tmp_path, lines(rules.METALS["Metal1"], 0.5, 2.0, space))) == expected


def test_metal1_narrow_lines_are_not_wide(tmp_path):
    assert errors(write_gds(tmp_path, lines(rules.METALS["Metal1"], 0.29, 2.0, 0.19))) == 0


def test_metal1_short_run_is_exempt(tmp_path):
    assert errors(write_gds(tmp_path, lines(rules.METALS["Metal1"], 0.5, 0.9, 0.19))) == 0


@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_metal3_beside_wide_line(tmp_path, space, expected):
    assert errors(write_gds(tmp_path, lines(rules.METALS["Metal3"], 0.4, 2.0, space))) == expected


def test_metal2_line_below_its_width_threshold(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    assert errors(write_gds(tmp_path, lines(rules.METALS["Metal2"], 0.35, 2.0, 0.21))) == 0


@pytest.mark.parametrize("space, expected", [(0.59, 1), (0.61, 0)])
def test_metal5_very_wide_line(tmp_path, space, expected):
    assert errors(write_gds(tmp_path, lines(rules.METALS["Metal5"], 10.5, 11.0, space))) == expected


@pytest.mark.parametrize("space, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, space, expected):
    shapes = lines(rules.METALS["TopMetal2"], 5.5, 51.0, space, other_width=2.0)
    assert errors(write_gds(tmp_path, shapes)) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_errors_add_up_in_both_orders(tmp_path, order):
    groups = [lines(rules.METALS["Metal1"], 0.5, 2.0, 0.21),
              [(layer, (left, bottom + 10, right, top + 10))
               for layer, (left, bottom, right, top) in lines(rules.METALS["Metal2"], 0.5, 2.0, 0.22)]]
    if order:
        groups.reverse()
    assert errors(write_gds(tmp_path, groups[0] + groups[1])) == 2


# INPUT
def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, RULES, str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lub_max_um" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = subprocess.run([sys.executable, RULES, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lub_max_um" not in result.stdout


def test_command_prints_both_figures(tmp_path):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + nplus(15, 0, 20.9, 1) + lines(rules.METALS["Metal1"], 0.5, 2.0, 0.21))
    result = subprocess.run([sys.executable, RULES, path, "TOP"], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lub_max_um"]) == pytest.approx(19.9, abs=0.01)
    assert figures["wide_space_errors"] == "1"


# SAME CIRCUIT AS EXTRACTED
def labelled_layout(folder, labels=("A", "VSS"), gates=2):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    for number in range(gates):
        x = 2.0 * number
        top.shapes(layout.layer(*rules.ACTIV)).insert(db.DBox(x, 0, x + 1, 1))
        top.shapes(layout.layer(*rules.GATPOLY)).insert(db.DBox(x + 0.4, -0.2, x + 0.6, 1.2))
    for number, text in enumerate(labels):
        top.shapes(layout.layer(8, 2)).insert(db.DText(text, db.DTrans(db.DVector(number, 3))))
    path = str(folder / "labelled.gds")
    layout.write(path)
    return rules.read_layout(path)


NETLIST = """* extracted
.subckt TOP A VSS
X0 A g VSS VSS sg13_lv_nmos w=1u l=0.2u
X1 VSS g A VSS sg13_lv_pmos w=1u l=0.2u
XR1 A VSS VSS rhigh w=0.5u l=10u
.ends
"""


def write_netlist(folder, text=NETLIST):
    path = folder / "cells.spice"
    path.write_text(text)
    return str(path)


def test_extracted_netlist_of_the_same_layout(tmp_path):
    rules.check_extracted(*labelled_layout(tmp_path), write_netlist(tmp_path))


def test_extracted_netlist_with_other_ports_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="ports"):
        rules.check_extracted(*labelled_layout(tmp_path, labels=("B", "VSS")), write_netlist(tmp_path))


@pytest.mark.parametrize("gates", [1, 3])
def test_extracted_netlist_with_other_gate_count_fails(tmp_path, gates):
    with pytest.raises(rules.RuleError, match="gates"):
        rules.check_extracted(*labelled_layout(tmp_path, gates=gates), write_netlist(tmp_path))


def test_missing_or_garbled_netlist_fails(tmp_path):
    layout = labelled_layout(tmp_path)
    with pytest.raises(rules.RuleError, match="can't read netlist"):
        rules.check_extracted(*layout, str(tmp_path / "none.spice"))
    with pytest.raises(rules.RuleError, match="no .subckt TOP"):
        rules.check_extracted(*layout, write_netlist(tmp_path, "* nothing\n.subckt OTHER A\n.ends\n"))
