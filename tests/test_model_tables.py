# ---------------------------------------------------------------------------
# test_model_tables.py : committed tables against a run's own
# ---------------------------------------------------------------------------
import copy
import json

import pytest

from model import tables

CORNER = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0, "dlwire": 1.0}
TABLE = {"generated_by": "run A", "corner": CORNER, "reference_code": 21,
         "main_delay_ps": [50.0, 62.5, 75.0], "pd_offset_sigma_mv": 1.9, "delay_kind": "phase delay",
         "line_over_pad": {"0": [[1.0, -0.5], [0.25, 0.0]]}}


def test_same_table_other_run_has_no_change():
    fresh = copy.deepcopy(TABLE) | {"generated_by": "run B"}
    assert tables.changed_entries(fresh, TABLE) == []


def test_a_moved_number_is_named_in_both_orders():
    fresh = copy.deepcopy(TABLE)
    fresh["main_delay_ps"][1] = 62.5 * 1.001
    assert tables.changed_entries(fresh, TABLE) == ["main_delay_ps[1]"]
    assert tables.changed_entries(TABLE, fresh) == ["main_delay_ps[1]"]


def test_tolerance_is_relative_to_the_value():
    fresh = copy.deepcopy(TABLE)
    fresh["main_delay_ps"][2] = 75.0 * (1 + 0.5 * tables.RELATIVE)
    assert tables.changed_entries(fresh, TABLE) == []
    fresh["main_delay_ps"][2] = 75.0 * (1 + 2 * tables.RELATIVE)
    assert tables.changed_entries(fresh, TABLE) == ["main_delay_ps[2]"]


def test_sign_of_a_nested_value_counts():
    fresh = copy.deepcopy(TABLE)
    fresh["line_over_pad"]["0"][0][1] = 0.5
    assert tables.changed_entries(fresh, TABLE) == ["line_over_pad.0[0][1]"]


def test_code_text_length_and_missing_entries_count():
    fresh = copy.deepcopy(TABLE)
    fresh["reference_code"] = 22
    fresh["delay_kind"] = "sine delay"
    fresh["main_delay_ps"].append(80.0)
    del fresh["pd_offset_sigma_mv"]
    fresh["extra"] = 1
    assert tables.changed_entries(fresh, TABLE) == ["delay_kind", "extra", "main_delay_ps",
                                                    "pd_offset_sigma_mv", "reference_code"]


def test_non_finite_entry_fails():
    fresh = copy.deepcopy(TABLE)
    fresh["pd_offset_sigma_mv"] = float("nan")
    with pytest.raises(tables.TableError):
        tables.changed_entries(fresh, TABLE)


def test_read_checks_file_and_corner(tmp_path):
    with pytest.raises(tables.TableError, match="no committed"):
        tables.read(CORNER, tmp_path)
    tables.path("tt", tmp_path).write_text("{ not json")
    with pytest.raises(tables.TableError, match="not a table"):
        tables.read(CORNER, tmp_path)
    tables.path("tt", tmp_path).write_text(json.dumps(TABLE | {"corner": CORNER | {"dlwire": 2.0}}))
    with pytest.raises(tables.TableError, match="fitted at"):
        tables.read(CORNER, tmp_path)
    assert tables.read(CORNER | {"temp": -10.0, "dlwire": 2.0}, tmp_path, exact=False)["reference_code"] == 21
    tables.path("tt", tmp_path).write_text(json.dumps(TABLE | {"corner": CORNER | {"name": "ss"}}))
    with pytest.raises(tables.TableError, match="fitted at"):
        tables.read(CORNER, tmp_path, exact=False)
    tables.path("tt", tmp_path).write_text(json.dumps(TABLE))
    assert tables.read(CORNER, tmp_path)["reference_code"] == 21


def test_committed_tables_hold_their_corners():
    for name in ("tt", "ss", "ff"):
        table = json.loads(tables.path(name).read_text())
        assert table["corner"]["name"] == name
        assert table["corner"]["dlwire"] == 1
