# ---------------------------------------------------------------------------
# test_logic_bench.py : tap decode, lock check and case summary of the logic bench
# ---------------------------------------------------------------------------
import pytest

from tb import logic_bench, run_logic


def therm(units):
    return (1 << units) - 1


def test_taps_decode_sign_and_units():
    lines = therm(3) | therm(15) << 15 | therm(0) << 30 | therm(7) << 45 | therm(1) << 60
    codes = logic_bench.decode_taps(0b10001, lines)
    assert codes == [-3, 15, 0, 7, -1]


def test_taps_decode_sign_swap():
    lines = therm(5) | therm(2) << 15
    assert logic_bench.decode_taps(0b00001, lines)[:2] == [-5, 2]
    assert logic_bench.decode_taps(0b00010, lines)[:2] == [5, -2]


def test_broken_thermometer_fails():
    with pytest.raises(ValueError):
        logic_bench.decode_taps(0, 0b101)
    with pytest.raises(ValueError):
        logic_bench.decode_taps(0, 0b110 << 15)


def test_signed5():
    assert [logic_bench.signed5(v) for v in (0, 15, 16, 17, 31)] == [0, 15, -16, -15, -1]


class LinearCells:
    def __init__(self, code0, step):
        self.code0, self.step = code0, step

    def cell_ps(self, code):
        return self.code0 + self.step * code


def test_lock_error_known_answer():
    error, step = logic_bench.lock_error(LinearCells(50.0, 0.5), 25)
    assert error == pytest.approx(0.0) and step == pytest.approx(0.5)
    error, step = logic_bench.lock_error(LinearCells(50.0, 0.5), 29)
    assert error == pytest.approx(2.0)


def test_lock_check_names_the_code_that_is_off():
    cells = LinearCells(50.0, 0.5)
    assert logic_bench.check_lock(cells, {"dcode_rep": 25, "dcode_main": 26}) == []
    off_main = logic_bench.check_lock(cells, {"dcode_rep": 25, "dcode_main": 28})
    off_rep = logic_bench.check_lock(cells, {"dcode_rep": 28, "dcode_main": 25})
    assert len(off_main) == 1 and off_main[0].startswith("main code 28")
    assert len(off_rep) == 1 and off_rep[0].startswith("replica code 28")
    assert logic_bench.check_lock(cells, {"dcode_rep": 23, "dcode_main": 25})[0].startswith("replica")


def test_summary_fails_a_case_without_a_record_or_against_cocotb():
    expected = ["a", "b", "c", "d"]
    outcomes = {"a": True, "b": True, "c": False}
    records = {"a": {"passed": True, "reason": "ok"}, "c": {"passed": True, "reason": "ok"},
               "d": {"passed": True, "reason": "ok"}}
    lines, failures = run_logic.summarise(expected, outcomes, records)
    assert failures == 3
    assert lines[0].startswith("case a: pass")
    assert "did not finish" in lines[1]
    assert lines[2].startswith("case c: fail") and lines[3].startswith("case d: fail")


def test_summary_keeps_a_failed_record():
    lines, failures = run_logic.summarise(["a"], {"a": True}, {"a": {"passed": False, "reason": "no lock"}})
    assert failures == 1 and "no lock" in lines[0]
