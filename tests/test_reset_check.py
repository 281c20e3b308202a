# ---------------------------------------------------------------------------
# test_reset_check.py : unknown-bit count of the reset test
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from tb import reset_check

CASES = Path(__file__).parent / "cases"
PORTS = [("input", 1, "clk2g"), ("input", 1, "rst_n"), ("output", 4, "bus"), ("output", 1, "flag")]


def samples(bus="0101", flag="1"):
    lines = []
    for index in range(1 + len(reset_check.WORD_SAMPLES)):
        lines += [f"sample {index} bus {bus}", f"sample {index} flag {flag}"]
    return "\n".join(lines + [reset_check.END_MARK])


def test_known_outputs_count_nothing():
    unknown, checked, _ = reset_check.count_unknown(samples(), PORTS)
    assert (unknown, checked) == (0, 5 * len(reset_check.WORD_SAMPLES) + 5)


def test_x_and_z_bits_are_counted_and_named():
    unknown, _, names = reset_check.count_unknown(samples(bus="0x1z"), PORTS)
    assert unknown == 2 * (1 + len(reset_check.WORD_SAMPLES))
    assert "sample 0 bus[2]=x" in names and "sample 0 bus[0]=z" in names


def test_missing_end_fails():
    with pytest.raises(ValueError):
        reset_check.count_unknown(samples().replace(reset_check.END_MARK, ""), PORTS)


def test_garbled_and_short_samples_fail():
    with pytest.raises(ValueError):
        reset_check.count_unknown(samples().replace("sample 1 bus 0101", "sample 1 bus 01?1"), PORTS)
    with pytest.raises(ValueError):
        reset_check.count_unknown(samples().replace("sample 1 bus 0101", "sample 1 bus 011"), PORTS)


def test_missing_sample_fails():
    text = samples().replace("sample 2 flag 1\n", "")
    with pytest.raises(ValueError):
        reset_check.count_unknown(text, PORTS)


def test_ports_of_top_are_read():
    ports = reset_check.parse_ports((Path(reset_check.ROOT) / "rtl" / "top.sv").read_text())
    outputs = {name: width for direction, width, name in ports if direction == "output"}
    assert outputs["tap_therm"] == 75 and outputs["prdata"] == 32 and outputs["ready"] == 1


def test_output_left_x_is_counted(tmp_path):
    ports, text = reset_check.simulate([CASES / "reset_bad_top.sv"], tmp_path)
    unknown, checked, names = reset_check.count_unknown(text, ports)
    samples_taken = 1 + len(reset_check.WORD_SAMPLES)
    assert checked == 8 * samples_taken
    assert unknown == 4 * samples_taken
    assert not any("known_out" in name for name in names)


def test_rtl_passes_reset(tmp_path):
    sources = [reset_check.ROOT / "rtl" / f"{name}.sv" for name in reset_check.RTL_ORDER]
    ports, text = reset_check.simulate(sources, tmp_path)
    unknown, checked, names = reset_check.count_unknown(text, ports)
    assert unknown == 0, names[:5]
    assert checked > 100
