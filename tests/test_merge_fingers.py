import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

HEAD = "* case\n.subckt cell A B G VDD VSS\n"
TAIL = "C1 A VSS 1.5e-15\n.ends cell\n"


def finger(name, drain, source, gate="G", w="10u", l="0.2u", ad="1.9p", as_="3.4p", pd="10.38u", ps="20.68u",
           model="sg13_lv_nmos", bulk="VSS"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"
            f" pre_layout=0\n")


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], {key: float(value) if key != "pre_layout" else value
                                               for key, value in params.items()})
    return found


def test_fingers_either_way_round_become_one_finger_times_m_with_each_side_on_its_net():
    # one finger drawn A->B and one B->A: their A sides (1.9p and 3.4p) meet on net A
    text = HEAD + finger("X1", "A", "B") + finger("X2", "B", "A") + TAIL
    merged, counts = merge_fingers.merge(text)
    found = devices(merged)
    assert counts == (2, 1, 0)
    assert list(found) == ["X1"]
    nets, params = found["X1"]
    assert nets == ["A", "G", "B", "VSS"]
    assert params["w"] == pytest.approx(10e-6)
    assert params["m"] == 2
    assert "ng" not in params
    assert params["ad"] == pytest.approx((1.9e-12 + 3.4e-12) / 2)
    assert params["as"] == pytest.approx((3.4e-12 + 1.9e-12) / 2)
    assert params["pd"] == pytest.approx((10.38e-6 + 20.68e-6) / 2)
    assert params["l"] == pytest.approx(0.2e-6)
    assert params["pre_layout"] == "0"


def test_unequal_sides_keep_their_own_nets_in_both_orders():
    # drain side small, source side large: the merged drain area must be the small ones' mean
    one = finger("X1", "B", "A", ad="1p", as_="5p", pd="1u", ps="5u")
    two = finger("X2", "B", "A", ad="2p", as_="7p", pd="2u", ps="7u")
    for text in (HEAD + one + two + TAIL, HEAD + two + one + TAIL):
        nets, params = next(iter(devices(merge_fingers.merge(text)[0]).values()))
        # name order puts A first, so A's side (the source here) becomes the drain
        assert nets[0] == "A" and nets[2] == "B"
        assert params["ad"] == pytest.approx(6e-12)
        assert params["as"] == pytest.approx(1.5e-12)
        assert params["pd"] == pytest.approx(6e-6)
        assert params["ps"] == pytest.approx(1.5e-6)
        assert params["m"] == 2


def test_a_lone_finger_keeps_no_multiplier():
    merged = merge_fingers.merge(HEAD + finger("X1", "A", "B") + TAIL)[0]
    params = devices(merged)["X1"][1]
    assert "m" not in params and params["w"] == pytest.approx(10e-6)


def test_fingers_that_differ_stay_apart():
    text = (HEAD + finger("X1", "A", "B") + finger("X2", "A", "B", l="0.3u") + finger("X3", "A", "B", gate="VDD")
            + finger("X4", "A", "B", w="5u") + finger("X5", "A", "B", model="sg13_lv_pmos", bulk="VDD")
            + finger("X6", "A", "VSS") + TAIL)
    merged, counts = merge_fingers.merge(text)
    assert counts == (6, 6, 0)
    assert sorted(devices(merged)) == ["X1", "X2", "X3", "X4", "X5", "X6"]


def test_shorted_dummy_is_left_out_and_other_lines_kept():
    text = HEAD + finger("X1", "VSS", "VSS", gate="VSS") + finger("X2", "A", "B") + "R9 A B 1k\n" + TAIL
    merged, counts = merge_fingers.merge(text)
    assert counts == (2, 1, 1)
    assert "X1 " not in merged
    assert "R9 A B 1k" in merged
    assert "C1 A VSS 1.5e-15" in merged
    assert ".ends cell" in merged


def test_continuation_lines_are_read():
    text = HEAD + "X1 A G B VSS sg13_lv_nmos ad=1p pd=1u\n+ as=1p ps=1u w=10u l=0.2u pre_layout=0\n" + finger("X2", "A", "B") + TAIL
    params = devices(merge_fingers.merge(text)[0])["X1"][1]
    assert params["m"] == 2


@pytest.mark.parametrize("line", [
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=0.2u\n",        # no w
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=ten l=0.2u\n",  # garbled number
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.2u m=2\n",  # a multiplier it does not read
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p w=1u l=0.2u junk\n",    # a field that is no parameter
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.2u ng=2\n",  # fingers it would have to split
])
def test_garbled_transistor_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + line + TAIL)


def test_netlist_without_subcircuit_or_transistor_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(finger("X1", "A", "B"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + TAIL)


def test_command_writes_the_merged_netlist_and_fails_on_a_missing_file(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + finger("X1", "A", "B") + finger("X2", "A", "B") + TAIL)
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert target.read_text().startswith("* Generated by layout/merge_fingers.py")
    assert devices(target.read_text())["X1"][1]["m"] == 2
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(target)],
                             capture_output=True, text=True)
    assert missing.returncode != 0
