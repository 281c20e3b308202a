# ---------------------------------------------------------------------------
# test_flow.py : report parsers of the flow bench
# ---------------------------------------------------------------------------
import importlib.util
import os
import re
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


# ---------------------------------------------------------------------------
# Split of the kit's deck and merge of the parts' reports
# ---------------------------------------------------------------------------
def load_drc_split():
    spec = importlib.util.spec_from_file_location("drc_split", Path(flow.ROOT) / "flow" / "drc_split.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drc_split = load_drc_split()
DECK = (CASES / "flow_deck.lydrc").read_text()
PART_REPORTS = [(CASES / f"flow_drc_part{number}.lyrdb").read_text() for number in (1, 2)]


def part_checks(deck):
    start, end = drc_split.deck_text(deck)
    return [name for kind, name, _ in drc_split.units(deck[start:end]) if kind == "check"]


MEASURED = {"ACTIVE.LUP.1": 300, "V2.M2.EN.1": 200, "V3.M3.EN.1": 100}


def test_split_balances_the_measured_checks():
    decks, loads = drc_split.split(DECK, measured=MEASURED)
    assert [part_checks(deck) for deck in decks] == [
        ["V2.M2.EN.1"], ["ACTIVE.LUP.1"], ["ACTIVE.LUP.1"],
        ["ACTIVE.W.1", "M3.S.2", "V2.M3.AUX.2", "V2.AUX.1V2.AUX.1 : V2 must be inside M2 and M3", "V3.M3.EN.1",
         "V3.M4.EN.2", "V3.M4.AUX.2", "  ", "block at line 46"]]
    assert loads == pytest.approx([200, 150, 150, 108])


def test_every_part_runs_flat_on_one_thread_with_the_whole_setup():
    for deck in drc_split.split(DECK, measured=MEASURED)[0]:
        assert "\nflat\n" in deck and "\nthreads(1)\n" in deck
        assert "\ndeep\n" not in deck and "threads(8)" not in deck
        for line in ("m3s2 = m3.space(40.nm, projection).edges.with_angle(90)", "m3s2.forget", "v3 = input(35, 0)",
                     "    DRC::DRCLayer::new(@engine, new_data)", 'report("typed-in runset", $report_file)'):
            assert line + "\n" in deck


def test_split_of_the_kit_deck_holds_each_check_once():
    text = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / flow.KIT_DECK).read_text()
    decks, loads = drc_split.split(text)
    start, end = drc_split.deck_text(text)
    def checks(text):
        return [line for line in text.splitlines() if ".output(" in line and not line.lstrip().startswith("#")]

    assert len(checks(text[start:end])) == 271
    assert sorted(line for deck in decks for line in checks(deck)) == sorted(checks(text[start:end]))
    assert len(decks) == 4 and max(loads) < 1.1 * min(loads)


@pytest.mark.parametrize("old, new", [
    ("m3s2.forget\n", "m3s2.frobnicate\n"),
    ("m3s2.forget\n", "m3.sized(1.nm)\n"),
    ("  end\nend\n</text>", "  end\n</text>"),
    ("verbose(true)\n", "verbose(true)\nend\n"),
    ("\ndeep\n", "\n"),
    ("threads(8)\n", "threads(8)\nthreads(4)\n"),
    ("m3s2 = m3.space(40.nm, projection)", "m3s2 = m3.space(40.nm, projection) +\n m3"),
    ("m3s2 = m3.space(40.nm, projection).edges.with_angle(90)", "m3s2 = m3.space(40.nm).output(\"M3.S.1\")"),
    ("v3.interacting(m3.enclosing(v3, 5.nm, projection).edges).output(\"V3.M3.EN.1\"", "v3.output(\"V3.M3.EN.9\""),
    (" <text>", " <body>"),
])
def test_deck_of_unknown_form_raises(old, new):
    assert old in DECK
    with pytest.raises(drc_split.DeckError):
        drc_split.split(DECK.replace(old, new, 1), measured=MEASURED)


def test_split_check_finds_a_check_twice_or_lost():
    decks, _ = drc_split.split(DECK, measured=MEASURED)
    line = next(line for line in decks[3].splitlines(keepends=True) if "ACTIVE.W.1" in line)
    twice = [decks[0].replace("m3s2.forget\n", "m3s2.forget\n" + line)] + decks[1:]
    lost = decks[:3] + [decks[3].replace(line, "")]
    no_setup = decks[:3] + [decks[3].replace("m4 = input(40, 0)\n", "")]
    run = drc_split.run_copy(DECK)
    for parts in (twice, lost, no_setup):
        with pytest.raises(drc_split.DeckError):
            drc_split.check_split(run, parts)
    drc_split.check_split(run, decks)


def test_merge_holds_every_part_item():
    text, count = drc_split.merge(PART_REPORTS)
    assert count == 5
    assert flow.drc_rule_counts(text) == {"V2.M3.AUX.2": 2, "V2.AUX.1": 1, "M4.W.1": 2}
    assert flow.drc_rule_counts(drc_split.merge(PART_REPORTS[::-1])[0]) == flow.drc_rule_counts(text)
    assert text.count("<name>top</name>") == 1


def test_merge_keeps_a_category_of_two_parts_once():
    text, count = drc_split.merge([PART_REPORTS[0], PART_REPORTS[0]])
    assert count == 4
    assert flow.drc_rule_counts(text) == {"V2.M3.AUX.2": 4}
    assert text.count("<name>V2.M3.AUX.2</name>") == 1


def test_merge_of_garbled_reports_raises():
    first, second = PART_REPORTS
    for reports in ([first, second[: len(second) // 2]], [first, ""],
                    [first, second.replace("<top-cell>top", "<top-cell>other")],
                    [first, re.sub(r"<items>.*</items>", "", second, flags=re.S)], []):
        with pytest.raises(drc_split.ReportError):
            drc_split.merge(reports)
