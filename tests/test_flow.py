# ---------------------------------------------------------------------------
# test_flow.py : report parsers of the flow bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
GARBLED = (CASES / "flow_timing_garbled.rpt").read_text()


def test_worst_slacks_in_ns_keep_their_sign():
    assert flow.worst_slack_ns(SLOW, "max") == pytest.approx(0.04225)
    assert flow.worst_slack_ns(SLOW, "min") == pytest.approx(-0.0075)


@pytest.mark.parametrize("first, second", [(12.5, -3.0), (-3.0, 12.5)])
def test_worst_slack_is_the_least_in_either_order(first, second):
    text = f" time 1ps\nworst slack max {first}\nworst slack max {second}\n"
    assert flow.worst_slack_ns(text, "max") == pytest.approx(-0.003)


def test_clock_periods():
    periods = flow.clock_periods_ns(SLOW)
    assert periods == pytest.approx({"clk2g": 0.5, "clk_word": 2.0})


def test_area_cells_and_power():
    assert flow.design_area_um2(SLOW) == 1036
    assert flow.logic_cells(SLOW) == 8125
    assert flow.total_power_w(SLOW) == pytest.approx(2.10e-3)


def test_derate_read_back():
    assert flow.derate_pct((CASES / "flow_derate.sdc").read_text()) == pytest.approx(5.0)
    assert flow.derate_pct((CASES / "flow_derate_split.sdc").read_text()) == pytest.approx(3.0)


def test_derate_missing_side_raises():
    with pytest.raises(flow.ReportError):
        flow.derate_pct("set_timing_derate -early 0.9500\n")


def test_violation_counts():
    assert flow.route_drc_count((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.route_drc_count("") == 0
    assert flow.antenna_count((CASES / "flow_antennas.log").read_text()) == 3
    assert flow.drc_count("17\n") == 17


@pytest.mark.parametrize("parser", [
    lambda text: flow.worst_slack_ns(text, "max"),
    lambda text: flow.worst_slack_ns(text, "min"),
    flow.clock_periods_ns,
    flow.total_power_w,
    flow.design_area_um2,
    flow.logic_cells,
])
def test_garbled_or_missing_report_raises(parser):
    with pytest.raises(flow.ReportError):
        parser(GARBLED)
    with pytest.raises(flow.ReportError):
        parser("")


def test_other_garbled_reports_raise(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "absent.rpt")
    with pytest.raises(flow.ReportError):
        flow.route_drc_count("DRC report truncated\n")
    with pytest.raises(flow.ReportError):
        flow.antenna_count("")
    with pytest.raises(flow.ReportError):
        flow.drc_count("many")


def layout_tree(root):
    for name in flow.LAYOUT_INPUTS[:-1] + ["flow/timing.tcl", "rtl/top.sv", "rtl/seq.sv"]:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{name}\n")
    deck = root / "home" / flow.KIT_DECK
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("deck\n")
    return root / "home"


def test_layout_stamp_follows_the_layout_inputs_only(tmp_path):
    home = layout_tree(tmp_path)
    first = flow.layout_stamp(tmp_path, home)
    assert flow.layout_stamp(tmp_path, home) == first
    (tmp_path / "flow" / "timing.tcl").write_text("changed\n")
    assert flow.layout_stamp(tmp_path, home) == first
    for name in ("flow/constraint.sdc", "rtl/seq.sv", "home/" + flow.KIT_DECK):
        (tmp_path / name).write_text("changed\n")
        changed = flow.layout_stamp(tmp_path, home)
        assert changed != first
        first = changed


def test_layout_stamp_without_an_input_raises(tmp_path):
    home = layout_tree(tmp_path)
    (tmp_path / "flow" / "pre_cts.tcl").unlink()
    with pytest.raises(flow.ReportError):
        flow.layout_stamp(tmp_path, home)
    layout_tree(tmp_path)
    (home / flow.KIT_DECK).unlink()
    with pytest.raises(flow.ReportError):
        flow.layout_stamp(tmp_path, home)


def test_layout_mode(tmp_path):
    stamp = tmp_path / "layout.stamp"
    assert flow.layout_mode(stamp, "abc") == "build"
    stamp.write_text("abc\n")
    assert flow.layout_mode(stamp, "abc") == "reuse"
    assert flow.layout_mode(stamp, "abd") == "build"


def test_derate_with_early_and_late_swapped_reads_negative():
    text = ("set_timing_derate -cell_delay -early 1.0500\nset_timing_derate -cell_delay -late 0.9500\n"
            "set_timing_derate -net_delay -early 1.0500\nset_timing_derate -net_delay -late 0.9500\n")
    assert flow.derate_pct(text) == pytest.approx(-5.0)


def test_drc_rule_counts_name_each_rule_once():
    counts = flow.drc_rule_counts((CASES / "flow_drc.lyrdb").read_text())
    assert counts == {"V1.S.4": 3, "LIG.SDT.S.8": 1, "M1.S.2": 2}


@pytest.mark.parametrize("name, description, rule", [
    ("M4.S.5", "M4.S.5 : Min. parallel run length : 44nm", "M4.S.5"),
    ("LIG.LISD.S.9ALIG.LISD.S.9A : Min. vertical spacing : 14nm", "", "LIG.LISD.S.9A"),
    ("  ", "M1.S.2 : Min. spacing : 25nm", "M1.S.2"),
])
def test_drc_rule(name, description, rule):
    assert flow.drc_rule(name, description) == rule


def test_garbled_drc_reports_raise():
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(flow.ReportError):
        flow.drc_rule_counts(text.replace("<category>'  '", "<category>'X.Y'"))
    with pytest.raises(flow.ReportError):
        flow.drc_rule_counts(text[: len(text) // 2])
    with pytest.raises(flow.ReportError):
        flow.drc_rule_counts("")
    with pytest.raises(flow.ReportError):
        flow.drc_rule("no rule here", "")
