# ---------------------------------------------------------------------------
# test_corners_crossed.py : crossed-corner header and netlist assembly
# ---------------------------------------------------------------------------
import pytest

import corners_crossed


def kit(tmp_path, processes=("SS", "FF")):
    folder = tmp_path / "asap7" / "models" / "ngspice"
    folder.mkdir(parents=True)
    for process in processes:
        (folder / f"7nm_{process}.pm").write_text("* models\n")
    return tmp_path


# ---------------------------------------------------------------------------
# header_text
# ---------------------------------------------------------------------------
def test_header_takes_process_and_values_of_the_crossing(tmp_path):
    root = kit(tmp_path)
    text = corners_crossed.header_text("ss_cold", corners_crossed.CROSSINGS["ss_cold"], root)
    assert "7nm_SS.pm" in text and "7nm_FF.pm" not in text
    assert ".temp -10" in text
    assert ".param vdd=0.665" in text
    assert ".param rscale=1.15" in text and ".param cscale=1.1" in text


def test_header_of_passives_against_transistors(tmp_path):
    root = kit(tmp_path)
    text = corners_crossed.header_text("ff_slow_rc", corners_crossed.CROSSINGS["ff_slow_rc"], root)
    assert "7nm_FF.pm" in text
    assert ".param rscale=1.15" in text and ".temp -10" in text


def test_header_fails_without_the_model_file(tmp_path):
    root = kit(tmp_path, processes=("FF",))
    with pytest.raises(FileNotFoundError):
        corners_crossed.header_text("ss_cold", corners_crossed.CROSSINGS["ss_cold"], root)
    with pytest.raises(FileNotFoundError):
        corners_crossed.header_text("ss_cold", corners_crossed.CROSSINGS["ss_cold"], tmp_path / "nokit")


# ---------------------------------------------------------------------------
# netlist_text and the figure pattern
# ---------------------------------------------------------------------------
def test_netlist_fails_for_a_cell_without_netlist():
    with pytest.raises(FileNotFoundError):
        corners_crossed.netlist_text(["nocell"])


@pytest.mark.parametrize("line, expected", [
    ("vds_margin_mv = 72.8", ("vds_margin_mv", "72.8")),
    ("dc_gain_db = -7.411", ("dc_gain_db", "-7.411")),
    ("  step = 1.5e-12", ("step", "1.5e-12")),
])
def test_value_pattern_reads_figures(line, expected):
    assert corners_crossed.VALUE.match(line).groups() == expected


@pytest.mark.parametrize("line", ["note: least margin on nm2", "vds_margin_mv = nan", "ctle bench failed: x = 1"])
def test_value_pattern_skips_other_lines(line):
    assert corners_crossed.VALUE.match(line) is None
