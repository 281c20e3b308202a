# ---------------------------------------------------------------------------
# test_logic_bench.py : tap decode, lock check and case summary of the logic bench
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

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


class VotePlant:
    """Two-cell delay of 100 + 1.0 ps a code, votes 1 between 125 and 250 ps, optional mixed codes."""

    def __init__(self, mixed=()):
        self.mixed = set(mixed)
        self.flip = 0

    def word(self, main, rep, taps, dlev, ctle):
        loop_ps = 100.0 + 1.0 * rep
        if rep in self.mixed:
            self.flip ^= 1
            return 0, 0, 0b0011 if self.flip else 0b0111
        return 0, 0, 0b1111 if 125.0 < loop_ps < 250.0 else 0


def test_lock_codes_bracket_the_crossing():
    allowed, fractions = logic_bench.lock_codes(VotePlant(), words=2)
    assert allowed == {25, 26}
    assert fractions[25] == 0.0 and fractions[26] == 1.0


def test_lock_codes_take_mixed_codes():
    allowed, _ = logic_bench.lock_codes(VotePlant(mixed=(25, 26)), words=2)
    assert allowed == {24, 25, 26}


def test_lock_codes_without_crossing():
    class Short(VotePlant):
        def word(self, *args):
            return 0, 0, 0
    assert logic_bench.lock_codes(Short(), words=1)[0] == set()
    assert "never" in logic_bench.check_lock(set(), {"dcode_rep": 1, "dcode_main": 1})[0]


def test_lock_check_names_the_code_that_is_off():
    allowed = {24, 25}
    assert logic_bench.check_lock(allowed, {"dcode_rep": 25, "dcode_main": 24}) == []
    off_main = logic_bench.check_lock(allowed, {"dcode_rep": 25, "dcode_main": 27})
    off_rep = logic_bench.check_lock(allowed, {"dcode_rep": 27, "dcode_main": 25})
    assert len(off_main) == 1 and off_main[0].startswith("main code 27")
    assert len(off_rep) == 1 and off_rep[0].startswith("replica code 27")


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


class WordPlant:
    def __init__(self, words):
        self.words = list(words)

    def word(self, main, rep, taps, dlev, ctle):
        return self.words.pop(0)


def test_above_full_scale_needs_most_data_ones_above():
    assert logic_bench.above_full_scale(WordPlant([(0b1011, 0b1011, 0)] * 2), 20, words=2)
    assert logic_bench.above_full_scale(WordPlant([(0b1011, 0b1111, 0)] * 2), 20, words=2)
    many = (0xFFFFFFFF, 0xFFFFFFFE, 0)
    assert logic_bench.above_full_scale(WordPlant([many, many]), 20, words=2)
    assert not logic_bench.above_full_scale(WordPlant([(0b1011, 0b1011, 0), (0b1011, 0b0001, 0)]), 20, words=2)
    assert not logic_bench.above_full_scale(WordPlant([(0xFFFF, 0xFF, 0), (0xFFFF, 0xFFF, 0)]), 20, words=2)
    assert logic_bench.above_full_scale(WordPlant([(0xFFFF, 0xFF, 0), (0xFFFF, 0xFFFF, 0)]), 20, words=2)
    assert not logic_bench.above_full_scale(WordPlant([(0, 0, 0), (0, 0, 0)]), 20, words=2)


def test_vote_fractions_count_each_code():
    plant = WordPlant([(0, 0, 0b0001), (0, 0, 0b0011), (0, 0, 0b1111), (0, 0, 0b0000)])
    assert logic_bench.vote_fractions(plant, [5, 6], words=2) == [3 / 8, 4 / 8]


def test_declared_cases_hold_the_calibration_failures():
    names = run_logic.declared_tests("logic_cases")
    for name in ("bringup_tt", "bringup_ss", "bringup_ff", "replica_unreachable", "cells_too_slow",
                 "cursor_above_full_scale", "odd_stream_shifted", "dlev_stale", "prbs31_lock"):
        assert name in names
    assert len(names) == len(set(names))


def test_bench_without_plant_fails(tmp_path):
    env = dict(os.environ, LOGIC_PLANT="missing_plant_module")
    run = subprocess.run([sys.executable, str(run_logic.TB / "run_logic.py"), "--work", str(tmp_path)],
                         capture_output=True, text=True, env=env, timeout=120)
    assert run.returncode != 0
    assert "could not run" in run.stdout
    assert "failures =" not in run.stdout


def test_bringup_without_table_fails(tmp_path):
    run = subprocess.run([sys.executable, str(run_logic.TB / "bringup.py"), "--table", str(tmp_path / "none.json"),
                          "--out", str(tmp_path / "result.json")], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert not (tmp_path / "result.json").exists()


def test_bench_without_tables_fails(tmp_path):
    env = dict(os.environ, LOGIC_TABLES=str(tmp_path))
    env.pop("LOGIC_PLANT", None)
    run = subprocess.run([sys.executable, str(run_logic.TB / "run_logic.py"), "--work", str(tmp_path)],
                         capture_output=True, text=True, env=env, timeout=120)
    assert run.returncode != 0
    assert "could not run" in run.stdout
