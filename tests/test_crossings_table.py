import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import crossings_table as ct  # noqa: E402

CONFIG = """include = "signoff/marxo.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.32
temp = -40

[[corner]]
name = "third"
process = "ss"
vdd = 1.32
temp = 85
"""


def write_config(folder, text=CONFIG):
    path = folder / "crossings.toml"
    path.write_text(text)
    return str(path)


def write_run(folder, bench, crossing, deck="", post=None, group="blocks"):
    run = folder / group / "spec" / bench / crossing
    run.mkdir(parents=True)
    (run / "run.log").write_text(deck)
    if post is not None:
        (run / "post.log").write_text(post)
    return run


def test_conditions_from_config(tmp_path):
    crossings = ct.read_crossings(write_config(tmp_path))
    assert crossings[0] == ("hot", "ff 1.08 V 85 C, res bcs, cap bcs")
    assert crossings[1] == ("cold", "sf 1.32 V -40 C, res typical, cap typical")


def test_missing_or_garbled_config_fails(tmp_path):
    with pytest.raises(ct.TableError, match="no crossings configuration"):
        ct.read_crossings(str(tmp_path / "none.toml"))
    with pytest.raises(ct.TableError, match="garbled"):
        ct.read_crossings(write_config(tmp_path, "[[corner]\nname = "))
    with pytest.raises(ct.TableError, match="garbled corner"):
        ct.read_crossings(write_config(tmp_path, '[[corner]]\nname = "x"\n'))


def test_run_figures_from_deck_and_post(tmp_path):
    run = write_run(tmp_path, "pd", "hot", "ivdd  =  1e-7 from= 2e-6 to= 3e-6\nipd_ua = 2.1e-01\n", "drift = -3\n")
    figures, failure = ct.read_run(run)
    assert failure == ""
    assert figures == {"ipd_ua": pytest.approx(0.21), "drift": -3.0}


@pytest.mark.parametrize("text, reason", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\nxg_min_v = -0.1\n", "Timestep too small"),
    ("Error: no such vector v(xg)\n", "Error"),
    ("Note: nothing here\n", "no figure printed"),
])
def test_failed_run(tmp_path, text, reason):
    figures, failure = ct.read_run(write_run(tmp_path, "osc", "hot", text))
    assert figures == {}
    assert reason in failure


def test_missing_run_log(tmp_path):
    run = tmp_path / "blocks" / "spec" / "rn" / "hot"
    run.mkdir(parents=True)
    assert ct.read_run(run) == ({}, "no run log")


def test_crashed_post_fails(tmp_path):
    run = write_run(tmp_path, "rn", "hot", "rn_deck_ohm = 200\n", "Traceback (most recent call last):\n")
    assert "Traceback" in ct.read_run(run)[1]


def write_rn_and_duty(folder, rn, duty, names):
    """rn and bufduty runs at each crossing, written in the order of `names`."""
    for name in names:
        write_run(folder, "rn", name, post=f"rn_ohm = {rn[name]}\n")
        write_run(folder, "bufduty", name, post=f"duty_pct = {duty[name]}\n")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_least_rn_then_widest_duty(tmp_path, order):
    rn = {"hot": 180.0, "cold": 250.0, "third": 210.0}
    duty = {"hot": 58.0, "cold": 44.0, "third": 50.5}
    write_rn_and_duty(tmp_path, rn, duty, list(rn) if order == 0 else list(reversed(rn)))
    crossings = ct.read_crossings(write_config(tmp_path))
    # hot has the least rn; of the others cold's duty is 6 from 50, further than third's 0.5
    assert ct.worst(str(tmp_path), crossings) == ["hot", "cold"]


def test_worst_duty_on_either_side(tmp_path):
    rn = {"hot": 300.0, "cold": 250.0, "third": 210.0}
    duty = {"hot": 53.0, "cold": 46.0, "third": 50.0}
    write_rn_and_duty(tmp_path, rn, duty, list(rn))
    crossings = ct.read_crossings(write_config(tmp_path))
    assert ct.worst(str(tmp_path), crossings) == ["third", "cold"]


def test_worst_fails_on_a_failed_run(tmp_path):
    for name in ("hot", "cold", "third"):
        write_run(tmp_path, "rn", name, post=f"rn_ohm = 200\n")
        write_run(tmp_path, "bufduty", name, "Error: timestep\n" if name == "cold" else "", "duty_pct = 50\n")
    with pytest.raises(ct.TableError, match="bufduty at cold"):
        ct.worst(str(tmp_path), ct.read_crossings(write_config(tmp_path)))


def test_table_lists_failures_and_verdicts(tmp_path):
    write_run(tmp_path, "rn", "hot", post="rn_ohm = 201.5\n")
    write_run(tmp_path, "osc", "cold", "doAnalyses: Timestep too small\n", group="osc")
    log = tmp_path / "blocks.log"
    log.write_text("rn hot: rn_ohm=201.5\nrow rn, met on the schematic: 201.5 ohm (at least 140) at hot\n")
    text = ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), ct.read_verdicts([str(log)]))
    assert "rn          hot               ok      rn_ohm=201.5" in text
    assert "osc         cold              FAILED  doAnalyses: Timestep too small" in text
    assert text.rstrip().endswith("row rn, met on the schematic: 201.5 ohm (at least 140) at hot")


def test_table_refuses_an_unknown_crossing(tmp_path):
    write_run(tmp_path, "rn", "tt", post="rn_ohm = 201.5\n")
    with pytest.raises(ct.TableError, match="no crossing"):
        ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])


def test_table_without_runs_or_log_fails(tmp_path):
    with pytest.raises(ct.TableError, match="no runs"):
        ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])
    with pytest.raises(ct.TableError, match="no sim log"):
        ct.read_verdicts([str(tmp_path / "none.log")])


def test_table_names_the_osc_crossings_and_a_missing_osc_run(tmp_path):
    rn = {"hot": 180.0, "cold": 250.0, "third": 210.0}
    write_rn_and_duty(tmp_path, rn, {"hot": 50.0, "cold": 47.0, "third": 51.0}, list(rn))
    write_run(tmp_path, "osc", "hot", post="freq_mhz = 13.557\n", group="osc")
    text = ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])
    assert "# osc at hot and cold" in text
    assert "osc         hot               ok      freq_mhz=13.557" in text
    assert "osc         cold              FAILED  no run log" in text


def test_table_says_why_osc_was_not_run(tmp_path):
    write_run(tmp_path, "rn", "hot", post="rn_ohm = 201.5\n")
    text = ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])
    assert "# osc not run: rn at cold: no run log" in text


def test_table_names_each_cells_netlist(tmp_path):
    run = write_run(tmp_path, "rn", "hot", post="rn_ohm = 201.5\n")
    (run / "cells.spice").write_text("* The cells of bench rn\n* marxo_ana, extracted by the project\n"
                                     "* marxo_ana\n.subckt marxo_ana A\n.ends\n* sg13g2_inv_4\n"
                                     ".SUBCKT sg13g2_inv_4 A Y\n.ends\n")
    other = write_run(tmp_path, "bufsense", "hot", post="toggle_mv = 13\n")
    (other / "cells.spice").write_text("* The cells of bench bufsense\n* marxo_buf\n.subckt marxo_buf A\n.ends\n"
                                       "* sg13g2_inv_4\n.subckt sg13g2_inv_4 A Y\n.ends\n* remark\n")
    text = ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])
    assert "\n# netlist: marxo_ana extracted by the project; marxo_buf, sg13g2_inv_4 schematic\n" in text


def test_table_ignores_a_comment_that_names_no_cell(tmp_path):
    run = write_run(tmp_path, "rn", "hot", post="rn_ohm = 201.5\n")
    (run / "cells.spice").write_text("* The cells of bench rn\n* marxo_ana\n.subckt marxo_ana A\n.ends\n"
                                     "* flattened\n* corner, extracted by nobody\n")
    text = ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])
    assert "\n# netlist: marxo_ana schematic\n" in text


def test_table_without_cells_says_so(tmp_path):
    write_run(tmp_path, "rn", "hot", post="rn_ohm = 201.5\n")
    text = ct.table(str(tmp_path), ct.read_crossings(write_config(tmp_path)), [])
    assert "\n# netlist: not stated (no cells.spice)\n" in text
